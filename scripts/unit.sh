#!/usr/bin/env bash
# Runs the unit tests. A failing test fails the step unless signoff/pending lists it as
# zoset:test:SUITE.NAME; a listed test that passes fails it too, so the row gets removed.
set -u
binary=${1:-build/cmake/zoset_tests}
log=build/ci/unit.log
mkdir -p build/ci

"$binary" 2>&1 | tee "$log"
status=${PIPESTATUS[0]}
if ! grep -q '^\[==========\] [0-9]* tests\? from .* ran' "$log"; then
    echo "unit.sh: the test binary did not finish (status $status)" >&2
    exit 1
fi

failed=$(sed -n 's/^\[  FAILED  \] \([A-Za-z0-9_./]*\) (.*/\1/p' "$log" | sort -u)
listed=$(awk '$1 ~ /^zoset:test:/ { sub("zoset:test:", "", $1); print $1 }' signoff/pending | sort -u)

bad=0
for test in $failed; do
    if ! grep -qx "$test" <<< "$listed"; then
        echo "unit.sh: $test failed and is not listed in signoff/pending" >&2
        bad=1
    else
        echo "unit.sh: $test failed, listed in signoff/pending"
    fi
done
for test in $listed; do
    if ! grep -q "^\[       OK \] $test \|^\[  FAILED  \] $test " "$log"; then
        echo "unit.sh: $test is listed in signoff/pending but did not run" >&2
        bad=1
    elif ! grep -qx "$test" <<< "$failed"; then
        echo "unit.sh: $test passes; remove its row from signoff/pending" >&2
        bad=1
    fi
done
if [ $status -ne 0 ] && [ -z "$failed" ]; then
    echo "unit.sh: the test binary failed with no failed test named" >&2
    bad=1
fi
exit $bad

#!/usr/bin/env bash
# Runs scripts/unit.sh on every case of tests/cases/unit and checks its verdict and message
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/unit
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

count=0
wrong=0
for folder in "$cases"/*/; do
    folder=${folder%/}
    name=$(basename "$folder")
    count=$((count + 1))

    # each case runs in its own folder, with its pending list as signoff/pending and the
    # report of an earlier run, if it has one
    work=$scratch/$name
    mkdir -p "$work/signoff"
    if [ -f "$folder/pending" ]; then
        cp "$folder/pending" "$work/signoff/pending"
    fi
    if [ -f "$folder/earlier.xml" ]; then
        mkdir -p "$work/build/ci"
        cp "$folder/earlier.xml" "$work/build/ci/unit.xml"
    fi
    binary=$cases/fake_tests
    if [ -f "$folder/binary" ]; then
        binary=$(cat "$folder/binary")
    fi
    (cd "$work" && ZOSET_UNIT_CASE=$folder "$root/scripts/unit.sh" "$binary" unit) > "$work/output" 2>&1
    status=$?

    expected=$(cat "$folder/verdict" 2> /dev/null)
    verdict=$([ $status -eq 0 ] && echo pass || echo fail)
    message=$(cat "$folder/message" 2> /dev/null)
    if [ "$expected" != pass ] && [ "$expected" != fail ]; then
        echo "unit_sh_test: $name has no verdict file saying pass or fail"
        wrong=$((wrong + 1))
    elif [ "$expected" = fail ] && [ -z "$message" ]; then
        echo "unit_sh_test: $name must fail but names no message to look for"
        wrong=$((wrong + 1))
    elif [ "$verdict" != "$expected" ]; then
        echo "unit_sh_test: $name: unit.sh gave $verdict, expected $expected"
        sed 's/^/    /' "$work/output"
        wrong=$((wrong + 1))
    elif [ -n "$message" ] && ! grep -qF -- "$message" "$work/output"; then
        echo "unit_sh_test: $name: unit.sh gave $verdict without the message \"$message\""
        sed 's/^/    /' "$work/output"
        wrong=$((wrong + 1))
    else
        echo "unit_sh_test: $name: $verdict as expected"
    fi
done

if [ $count -eq 0 ]; then
    echo "unit_sh_test: no cases under $cases"
    exit 1
fi
echo "unit_sh_test: $((count - wrong)) of $count cases right"
[ $wrong -eq 0 ]

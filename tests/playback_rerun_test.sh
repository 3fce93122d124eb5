#!/usr/bin/env bash
# A playback that fails must leave no report behind, so that running the step again
# simulates again and fails again. Uses the delivered library of the sample, with one
# setup value moved in a copy, at grid point 0-0.
set -u
cd "$(dirname "$0")/.."
library=zoset_sky130_fd_sc_hdll__ss_125C_1v60.lib
built=build/lib/sample/$library
work=build/ci/playback-rerun
report=$work/playback/sky130_fd_sc_hdll/ss_125C_1v60/dfrtp_2.0-0.txt
fail() { echo "playback_rerun_test: $*" >&2; exit 1; }

[ -f "$built" ] || fail "$built is missing; run make sample first"
rm -rf "$work"
mkdir -p "$work/lib"
cp "$built" "$work/lib/$library"
python3 tests/cases/playback/move_setup.py "$work/lib/$library" || fail "could not move a value"

playback() {
    make --no-print-directory LIBS="$work/lib" PLAYBACK="$work/playback" "$report" > "$work/make-$1.log" 2>&1
}

# Moved value, twice
for attempt in 1 2; do
    if playback "moved-$attempt"; then
        fail "attempt $attempt: playback of the moved library passed"
    fi
    grep -q "zoset playback" "$work/make-moved-$attempt.log" || fail "attempt $attempt: playback did not run"
    grep -q "1 failed\|[2-9] failed\|FAIL" "$work/make-moved-$attempt.log" ||
        fail "attempt $attempt: make failed without a failed point; see $work/make-moved-$attempt.log"
    [ ! -e "$report" ] || fail "attempt $attempt: the failed playback left $report"
    echo "playback_rerun_test: attempt $attempt with the moved value failed and left no report"
done

# Library as written
cp "$built" "$work/lib/$library"
playback written || fail "playback of the library as written failed; see $work/make-written.log"
[ -f "$report" ] || fail "the passing playback wrote no report"
grep -q "^# [0-9]* points, 0 failed" "$report" || fail "the report does not say 0 failed"
echo "playback_rerun_test: the library as written played back and its report stayed"

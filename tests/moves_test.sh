#!/usr/bin/env bash
# Runs scripts/moves.py on every case of tests/cases/moves: two runs of one point whose endpoint
# move (1.25 ps) and polyline distance (1 ps: the new ends (0, 11) and (11, 0) lie 1 ps from the
# ends of the old segment from (0, 10) to (10, 0), which is 1 / sqrt(2) ps from the new one) are
# written in its expected file, and broken copies (no old result, a garbled new
# result, a contour without points), which must fail
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
count=0
wrong=0
for folder in "$root"/tests/cases/moves/*/; do
    name=$(basename "$folder")
    count=$((count + 1))
    expected=$(cat "$folder/expected")
    output=$(python3 "$root/scripts/moves.py" "$folder/old" "$folder/new" 2>&1)
    status=$?
    if [ "$expected" = fail ]; then
        [ $status -ne 0 ] || { echo "moves_test: $name passed: $output"; wrong=$((wrong + 1)); }
    elif [ $status -ne 0 ] || [ "$output" != "$expected" ]; then
        echo "moves_test: $name exited $status with: $output"
        wrong=$((wrong + 1))
    fi
done
[ $count -gt 0 ] || { echo "moves_test: no case found"; exit 1; }
echo "moves_test: $((count - wrong)) of $count cases as expected"
[ $wrong -eq 0 ]

#!/usr/bin/env bash
# Runs scripts/moves.py on every case of tests/cases/moves: two runs of one point whose endpoint
# move (1.25 ps) and polyline distance are written in its expected file. The new contour runs
# from (0, 11) to (11, 0), the old one from (0, 10) to (10, 0); over their common extent only the
# old ends count, each 1 / sqrt(2) ps from the new line. In the arc case both contours lie on a
# circle of radius 100 ps, the old at 90, 60, 30 and 0 degrees and the new at 75, 45 and 15, so
# each new point is 100 (1 - cos 15 deg) = 3.407 ps off the old chord it faces, and a curve that
# turns 30 degrees across a 51.76 ps chord lies up to 25.88 tan 15 deg = 6.935 ps off it. Broken
# copies (no old result, a garbled new result, a contour without points) must fail.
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

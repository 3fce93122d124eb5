#!/usr/bin/env bash
# Runs scripts/split.py on every case of tests/cases/split: a good job whose sums are written in
# its expected file, and broken copies of it (a garbled result, a playback report without its
# CPU line, no delay result, a result without its split, negative seconds), which must fail
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
count=0
wrong=0
for folder in "$root"/tests/cases/split/*/; do
    name=$(basename "$folder")
    count=$((count + 1))
    expected=$(cat "$folder/expected")
    output=$(python3 "$root/scripts/split.py" "$folder/results" c "$folder/playback" 2>&1)
    status=$?
    if [ "$expected" = fail ]; then
        [ $status -ne 0 ] || { echo "split_test: $name passed: $output"; wrong=$((wrong + 1)); }
    elif [ $status -ne 0 ] || [ "$output" != "$expected" ]; then
        echo "split_test: $name exited $status with: $output"
        wrong=$((wrong + 1))
    fi
done
[ $count -gt 0 ] || { echo "split_test: no case found"; exit 1; }
echo "split_test: $((count - wrong)) of $count cases as expected"
[ $wrong -eq 0 ]

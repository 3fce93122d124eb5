#!/usr/bin/env bash
# Runs scripts/left_out.py on every case of tests/cases/left_out and checks its exit status
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
count=0
wrong=0
for folder in "$root"/tests/cases/left_out/*/; do
    name=$(basename "$folder")
    count=$((count + 1))
    expected=$(cat "$folder/expected" 2> /dev/null)
    output=$(cd "$folder" && python3 "$root/scripts/left_out.py" kit sample 2>&1)
    status=$?
    if [ -z "$expected" ] || [ "$status" != "$expected" ]; then
        echo "left_out_test: $name exited $status, expected ${expected:-nothing}: $output"
        wrong=$((wrong + 1))
    fi
done
[ $count -gt 0 ] || { echo "left_out_test: no case found"; exit 1; }
echo "left_out_test: $((count - wrong)) of $count cases as expected"
[ $wrong -eq 0 ]

#!/usr/bin/env bash
# Runs scripts/pairs.py on every case of tests/cases/pairs, with the case's other run when it has one.
# The expected figures follow from the cases. The good dfxtp_1 has window excesses of
# 3.5, 1.25, 7 and 2 ps, whose median is (2 + 3.5) / 2 = 2.75 ps. In the moves case the largest move
# is 65.5 - 63 = 2.5 ps of setup on the first point of dfxtp_1 and 47.5 - 45 = 2.5 ps of hold on the
# last point of dfrtp_2. In the just_past case the setup at rise 0.01/0.5 ns moves 64.001 - 63 = 1.001 ps,
# just past the 1 ps hold move at rise 0.01/0.01 ns, so 1.000 in the output means the wrong point won.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
count=0
wrong=0
for folder in "$root"/tests/cases/pairs/*/; do
    name=$(basename "$folder")
    count=$((count + 1))
    expected=$(cat "$folder/expected")
    runs=("$folder/run")
    [ -d "$folder/other" ] && runs+=("$folder/other")
    output=$(python3 "$root/scripts/pairs.py" "${runs[@]}" 2>&1)
    status=$?

    # A broken case must stop with the script's own message, not with a traceback
    if [ "$expected" = fail ]; then
        if [ $status -eq 0 ] || [ "${output#pairs.py: }" = "$output" ]; then
            echo "pairs_test: $name exited $status with: $output"
            wrong=$((wrong + 1))
        fi
    elif [ $status -ne 0 ] || [ "$output" != "$expected" ]; then
        echo "pairs_test: $name exited $status with: $output"
        wrong=$((wrong + 1))
    fi
done
[ $count -gt 0 ] || { echo "pairs_test: no case found"; exit 1; }
echo "pairs_test: $((count - wrong)) of $count cases as expected"
[ $wrong -eq 0 ]

#!/usr/bin/env bash
# Cuts the D-falling contour at both slews 0.01 ns out of two committed sample contour files
# of commit 94c866c, for the pair rule's unit cases
set -euo pipefail
cd "$(dirname "$0")"
commit=94c866c
for spec in "hd__ss_125C_1v60.dfxtp_1:hd_ss_125C_1v60_dfxtp_1_fall" \
            "hdll__tt_025C_1v60.dfrtp_2:hdll_tt_025C_1v60_dfrtp_2_fall"; do
    source=contours/sample/zoset_sky130_fd_sc_${spec%%:*}.csv
    {
        echo "# Cut by tests/cases/pick/cut.sh from $source at commit $commit: D falling, both slews 0.01 ns."
        echo "# setup_ns,hold_ns,kind"
        git show "$commit:$source" | grep "^D,fall,[^,]*,0.01,0.01," | awk -F, '{ print $6 "," $7 "," $11 }'
    } > "${spec##*:}.csv"
done

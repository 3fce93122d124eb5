#!/usr/bin/env bash
# magic/extract.tcl must write the same bytes on every run, and must fail on a cell that is not
# in the kit
set -u
cd "$(dirname "$0")/.."
: "${PDK_ROOT:?PDK_ROOT is not set}"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
extract() {
    CELLS="$1" OUT="$2" magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
        magic/extract.tcl > "$2.log" 2>&1
}
fail() { echo "extract_test: $*" >&2; exit 1; }

for run in first second; do
    extract dfrtp_2 "$work/$run" || fail "the $run extraction of dfrtp_2 failed: $(tail -3 "$work/$run.log")"
done
netlist=sky130_fd_sc_hd__dfrtp_2.spice
cmp "$work/first/$netlist" "$work/second/$netlist" || fail "two extractions of dfrtp_2 differ"
grep -q '^\.subckt sky130_fd_sc_hd__dfrtp_2 CLK D RESET_B VGND VNB VPB VPWR Q$' "$work/first/$netlist" ||
    fail "the .subckt line does not take the schematic's port order"

if extract nosuch_1 "$work/missing"; then
    fail "a cell that is not in the kit was extracted"
fi
grep -q "nosuch_1 is not in" "$work/missing.log" || fail "the missing cell failed without naming it"
echo "extract_test: two extractions equal, missing cell refused"

#!/usr/bin/env bash
# Steps of make check
set -u
cd "$(dirname "$0")/.."
if [ -z "${PDK_ROOT:-}" ]; then
    export PDK_ROOT=/opt/pdk
    echo "check.sh: PDK_ROOT is unset, using $PDK_ROOT"
fi
jobs=$(nproc)
rm -rf build/ci build/signoff
mkdir -p build/ci
commit=$(git rev-parse --short HEAD 2> /dev/null || echo "no commit")
[ -z "$(git status --porcelain 2> /dev/null)" ] || commit="$commit with uncommitted changes"
echo "$commit" > build/ci/commit.txt
started=$(date +%s)
failed=()

step() {
    local name=$1
    shift
    echo "=== $name"
    if ! scripts/step "$name" "$@"; then
        failed+=("$name")
    fi
}

step build make zoset
step inventory make inventory
step "unit.sh cases" tests/unit_sh_test.sh
step "left_out.py cases" tests/left_out_test.sh
step "split.py cases" tests/split_test.sh
step "moves.py cases" tests/moves_test.sh
step "pairs.py cases" tests/pairs_test.sh
step "extract.tcl cases" tests/extract_test.sh
step "stale.py cases" tests/stale_test.sh
step "stale cells" scripts/stale.py

# Suppress only leaks with a libngspice frame in their allocation stack. libngspice is not
# built with the sanitizers, and every leak LeakSanitizer reported in it came from a deck's
# source command (the run is in the Design notes, section Checks). A leak in our own code
# still fails the step.
echo "leak:libngspice.so" > build/ci/leak-suppressions.txt

# The unit tests, plain and under the sanitizers, run beside the sample, which keeps every core
# busy to its end
echo "=== unit and unit sanitizer (beside the sample, logs in build/ci/unit.log and unit-sanitizer.log)"
{
    scripts/step unit scripts/unit.sh > build/ci/unit.log 2>&1
    unit_status=$?
    scripts/step "unit sanitizer" bash -c "make sanitize && UBSAN_OPTIONS=halt_on_error=1:print_stacktrace=1 \
        LSAN_OPTIONS=suppressions=$PWD/build/ci/leak-suppressions.txt:print_suppressions=1 \
        scripts/unit.sh build/sanitize/zoset_tests unit-sanitize" > build/ci/unit-sanitizer.log 2>&1
    sanitizer_status=$?
    echo "$unit_status $sanitizer_status" > build/ci/unit-status.txt
} &
units=$!

# signoff needs the netlist of every cell of the full set
step netlists make SET=full netlists
step "sample and playback" make -j "$jobs" sample playback
wait $units
read -r unit_status sanitizer_status < build/ci/unit-status.txt || { unit_status=1; sanitizer_status=1; }
[ "$unit_status" = 0 ] || failed+=("unit")
[ "$sanitizer_status" = 0 ] || failed+=("unit sanitizer")
echo "=== unit"
cat build/ci/unit.log
echo "=== unit sanitizer"
cat build/ci/unit-sanitizer.log
step "playback rerun" tests/playback_rerun_test.sh

# A configuration has no set file while every cell of its library is left out, and
# left_out.py then says so in place of a verdict
configs=(hdll hdll-kit hd hd-kit)
for set in sample full; do
    for config in "${configs[@]}"; do
        if [ -f "signoff/sets/$config-$set.toml" ]; then
            step "signoff $config $set" bash -c "signoff run signoff/$config.toml -D set=$set 2>&1 | \
                tee build/ci/signoff-$config-$set.log; exit \${PIPESTATUS[0]}"
        else
            step "signoff $config $set" bash -c "scripts/left_out.py $config $set 2>&1 | \
                tee build/ci/signoff-$config-$set.log; exit \${PIPESTATUS[0]}"
        fi
    done
done

# The kit medians of the committed left-out cells, from signoff's reference check alone. Its
# verdict is PARTIAL, which signs nothing off.
left_out_figures=()
for config in "${configs[@]}"; do
    [ -f "signoff/sets/$config-full-left-out.toml" ] || continue
    step "left out $config" bash -c "signoff run signoff/$config.toml -D set=full-left-out --only reference 2>&1 | \
        tee build/ci/left-out-$config.log; [ \${PIPESTATUS[0]} -eq 0 ] && \
        grep -q '^SIGNOFF PARTIAL' build/ci/left-out-$config.log"
    figures=$(python3 -c "import json, sys
report = json.load(open('build/signoff/$config-full-left-out/report.json'))
figures = {k: v for k, v in report['figures'].items() if k.startswith('kit_median_error_')}
if not figures:
    sys.exit('no kit median in the report')
print(', '.join(f'{k} {v:.2f}' for k, v in sorted(figures.items())))") || { failed+=("left out $config"); continue; }
    left_out_figures+=("$config left out ($(grep -o 'cells = .*' "signoff/sets/$config-full-left-out.toml")): $figures")
done

echo
echo "=== signoff verdicts"
for set in sample full; do
    for config in "${configs[@]}"; do
        printf '%-10s %-7s %s\n' "$config" "$set" "$(tail -n 1 build/ci/signoff-$config-$set.log 2> /dev/null || echo 'no log')"
    done
done
echo
echo "=== kit medians of the left-out cells (signoff's reference check, not a sign-off)"
printf '%s\n' "${left_out_figures[@]:-none}"
echo
echo "=== playback, per job over its grid points"
awk '/^# [0-9]+ points, [0-9]+ failed, worst error/ {
         job = FILENAME; sub(/\.[0-9]+-[0-9]+\.txt$/, "", job); sub(/^build\/playback\/sample\//, "", job)
         files[job]++; points[job] += $2; failed[job] += $4; share = $8; sub(/%$/, "", share)
         if (!(job in worst) || share + 0 > worst[job]) worst[job] = share + 0 }
     END { for (job in files) printf "%s: %d grid points, %d points, %d failed, worst error %.1f%% of its bound\n",
                                     job, files[job], points[job], failed[job], worst[job] }' \
    build/playback/sample/*/*/*.txt 2> /dev/null | sort | grep . || echo "no playback report"
echo
echo "=== signoff/pending"
cat signoff/pending
echo
echo "=== core-minutes per step (cores: $jobs)"
printf '%-24s %8s %8s %s\n' step core-min wall-min verdict
cat build/ci/steps.txt
awk '{ cpu += $(NF-2); wall += $(NF-1) } END { printf "%-24s %8.1f %8.1f\n", "total", cpu, wall }' \
    <(grep -v '^step' build/ci/steps.txt | sed 's/ FAIL (.*)$/ FAIL/')

# Wall minutes from the first step to the last, the unit steps running beside the sample
awk -v s="$started" -v e="$(date +%s)" 'BEGIN { printf "%.1f\n", (e - s) / 60 }' > build/ci/elapsed.txt
echo "elapsed: $(cat build/ci/elapsed.txt) minutes"

if [ ${#failed[@]} -gt 0 ]; then
    echo
    echo "check failed: ${failed[*]}"
    exit 1
fi
echo
echo "check passed"

#!/usr/bin/env bash
# The project's test command: build, kit inventory, unit tests (also under the sanitizers), the
# CI sample, playback and both signoff configurations, each run whole. Prints signoff/pending
# and the core-minutes of each step.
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
step unit scripts/unit.sh

# Unit tests under the address and undefined-behaviour sanitizers. libngspice is not built
# with them. In the run of `scripts/unit.sh build/sanitize/zoset_tests unit-sanitize` on
# 2026-12-20 at commit b874938, every leak that LeakSanitizer reported was allocated by calloc
# inside libngspice.so under a deck's source command: 8125 bytes in 119 allocations, of which
# 8113 bytes in 113 came from the deck whose models are missing and 12 bytes in 6 from the
# ConstraintDeck bench. We suppress only leaks with a libngspice frame in their allocation
# stack, so a leak in our own code still fails the step.
echo "leak:libngspice.so" > build/ci/leak-suppressions.txt
step "unit sanitizer" bash -c "make sanitize && UBSAN_OPTIONS=halt_on_error=1:print_stacktrace=1 \
    LSAN_OPTIONS=suppressions=$PWD/build/ci/leak-suppressions.txt:print_suppressions=1 \
    scripts/unit.sh build/sanitize/zoset_tests unit-sanitize"
step sample make -j "$jobs" sample
step playback make -j "$jobs" playback
step "playback rerun" tests/playback_rerun_test.sh
for config in hdll hdll-kit; do
    step "signoff $config" bash -c "signoff run signoff/$config.toml 2>&1 | tee build/ci/signoff-$config.log; exit \${PIPESTATUS[0]}"
done

echo
echo "=== signoff verdicts"
for config in hdll hdll-kit; do
    printf '%-10s %s\n' "$config" "$(tail -n 1 build/ci/signoff-$config.log 2> /dev/null || echo 'no log')"
done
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

if [ ${#failed[@]} -gt 0 ]; then
    echo
    echo "check failed: ${failed[*]}"
    exit 1
fi
echo
echo "check passed"

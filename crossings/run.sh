#!/usr/bin/env bash
# Corner crossings: each block's shortest bench, bias, loop and startup at every crossing corner,
# then the table of their figures against the rows and the blocks' budgets (crossings/summary.py).
# Usage: bash crossings/run.sh [JOBS]   (from the project root; runs and logs in build/crossings/)
set -u -o pipefail
config=${CROSSINGS_CONFIG:-crossings/dewmix_crossings.toml}
jobs=${1:-2}
out=build/crossings
ends=(--at vdd=3.135,3.465 --at temp=-40,85)
rm -rf "$out"
mkdir -p "$out"
status=0

run() {
    local corner=$1 bench=$2
    shift 2
    echo "== $bench at $corner $*"
    signoff sim "$config" "$bench" --corner "$corner" --out "$out/$corner/$bench" -j "$jobs" "$@" \
        > "$out/$corner.$bench.log" 2>&1 || status=1
    grep -E "^($bench|row) " "$out/$corner.$bench.log"
}

# device and passive corners pulled apart, at both supply and both temperature ends
for corner in slow_hbt_fast_rc fast_hbt_slow_rc; do
    for bench in block_gm block_quad block_ifamp block_buf block_bias loop; do
        run $corner $bench "${ends[@]}"
    done
    # bias takes its points from its rows (3.135 V and 3.465 V, -40 and 85 C)
    run $corner bias
    run $corner startup --at vdd=3.135,3.465
done

# fast and hot at the low supply, slow and cold at the high supply
for corner in fast_hot_low_vdd slow_cold_high_vdd; do
    for bench in block_gm block_quad block_ifamp block_buf block_bias loop startup; do
        run $corner $bench
    done
done

python3 crossings/summary.py | tee "$out/table.md" || status=1
exit $status

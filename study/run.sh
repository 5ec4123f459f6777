#!/usr/bin/env bash
# Strong-driver study: build each pad, run the tran bench under each playback, summarise
# Usage: study/run.sh [JOBS] [PAD ...]   (pads default to the four below; reports in build/study/)
set -euo pipefail
cd "$(dirname "$0")/.."
jobs=${1:-2}
shift || true
pads=("$@")
[ ${#pads[@]} -gt 0 ] || pads=(sg13g2_iopadinout4ma sg13g2_iopadinout16ma sg13g2_iopadinout30ma sky130_fd_io__top_gpiov2)
methods=(nodes surface nodes+slope surface+slope)
mkdir -p build/study
cargo build --release --offline
labels=()
for pad in "${pads[@]}"; do
    [ -f "pads/$pad.toml" ] || { echo "study: no pads/$pad.toml"; exit 1; }
    start=$(date +%s)
    target/release/wedge-ibis build "pads/$pad.toml" --jobs "$jobs"
    echo "study: build $pad $(( $(date +%s) - start )) s on $jobs workers"
    stem=$(sed -n 's/^ibis_file = "\(.*\)\.ibs"$/\1/p' "pads/$pad.toml")
    stem=${stem:-$pad}
    for method in "${methods[@]}"; do
        start=$(date +%s)
        # the first method fills build/cache with the transistor runs, the others reuse them
        target/release/wedge-ibis verify "pads/$pad.toml" --bench tran --ibs "build/candidates/$stem.ibs" \
            --playback "$method" --reuse --jobs "$jobs" > "build/study/$pad.$method.md"
        echo "study: tran $pad $method $(( $(date +%s) - start )) s on $jobs workers"
        labels+=("$pad $method=build/study/$pad.$method.md")
    done
done
python3 study/summarise.py "${labels[@]}" | tee build/study/summary.md

#!/usr/bin/env bash
# Strong-driver study: build each pad, run the tran bench under each playback, summarise
# Usage: study/run.sh [JOBS] [PAD ...]
# The pads default to the four of the study. Each pad is built, then its candidate model runs the
# tran bench under each playback; the IHP 16 mA and 30 mA pads also run with two capacitive
# fixtures added (study/capacitive.py). Reports go to build/study/, the tables to stdout.
set -euo pipefail
cd "$(dirname "$0")/.."
jobs=${1:-2}
shift || true
pads=("$@")
[ ${#pads[@]} -gt 0 ] || pads=(sg13g2_iopadinout4ma sg13g2_iopadinout16ma sg13g2_iopadinout30ma sky130_fd_io__top_gpiov2)
methods=(nodes surface nodes+slope surface+slope nodes+gate)
mkdir -p build/study
cargo build --release --offline
labels=()

# build one description into a build folder, then run each playback on its candidate
study() {
    local label=$1 description=$2 build=$3
    shift 3
    local start stem method
    start=$(date +%s)
    target/release/wedge-ibis build "$description" --build "$build" --jobs "$jobs" --candidate
    echo "study: build $label $(( $(date +%s) - start )) s on $jobs workers" >&2
    stem=$(sed -n 's/^ibis_file = "\(.*\)\.ibs"$/\1/p' "$description")
    for method in "$@"; do
        start=$(date +%s)
        # the first playback fills build/cache with the transistor runs, the others reuse them
        target/release/wedge-ibis verify "$description" --build "$build" --bench tran --ibs "$build/candidates/$stem.ibs" \
            --playback "$method" --reuse --jobs "$jobs" > "build/study/$label.$method.md"
        echo "study: tran $label $method $(( $(date +%s) - start )) s on $jobs workers" >&2
        labels+=("$label $method=build/study/$label.$method.md")
    done
}

for pad in "${pads[@]}"; do
    [ -f "pads/$pad.toml" ] || { echo "study: no pads/$pad.toml"; exit 1; }
    study "$pad" "pads/$pad.toml" build "${methods[@]}"
    case $pad in
        sg13g2_iopadinout16ma | sg13g2_iopadinout30ma)
            python3 study/capacitive.py build/study/capacitive "pads/$pad.toml"
            study "${pad}_capacitive" "build/study/capacitive/$pad.toml" build/study/capacitive nodes nodes+slope surface+slope nodes+gate
            ;;
    esac
done
python3 study/summarise.py --compact "${labels[@]}"
echo
python3 study/summarise.py "${labels[@]}"

#!/usr/bin/env bash
# Peer IBIS parser check
set -euo pipefail
cd "$(dirname "$0")/../.."
started=$(date +%s)

# toolchain and environment
export HOME=${HOME:-/tmp/peer-home}
mkdir -p "$HOME"
export RUSTUP_HOME=${RUSTUP_HOME:-/root/.rustup}
export CARGO_HOME=${CARGO_HOME:-$HOME/.cargo}
export PATH="/root/.cargo/bin:$CARGO_HOME/bin:$PATH"
export PIP_DISABLE_PIP_VERSION_CHECK=1

# install the peer parsers
echo "peer: venv build/peer-venv"
python3 -m venv build/peer-venv
echo "peer: pip install -r tests/peer/requirements.txt"
build/peer-venv/bin/pip install --quiet -r tests/peer/requirements.txt

# build the own reader example
echo "peer: cargo build --release --offline --example ibis_dump"
cargo fetch --locked --quiet
cargo build --release --offline --example ibis_dump

# run the comparison; any pytest failure, exit 5 (no tests) included, fails the check
echo "peer: pytest -v tests/peer"
status=0
build/peer-venv/bin/python -m pytest -v -s -p no:cacheprovider tests/peer || status=$?
echo "peer: pytest exit $status after $(( $(date +%s) - started )) s"
exit "$status"

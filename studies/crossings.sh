#!/usr/bin/env bash
# the neuron's benches once at each crossing that the specification's ranges allow,
# on the extracted netlist, outside CI; prints one line per bench and crossing
set -euo pipefail
cd "$(dirname "$0")/.."
config=studies/lif_neuron_crossings.toml

crossings=(
    "ss_cold"
    "ff_hot --at vdd=3.0"
    "ss_hot --at vdd=3.6"
    "sf_cold"
    "fs_hot"
    "ss_low_rc"
    "ff_high_rc"
)

for crossing in "${crossings[@]}"; do
    for bench in supply rate threshold ripple refractory; do
        # shellcheck disable=SC2086
        signoff sim "$config" "$bench" --corner $crossing --samples 0 | grep -E "^($bench |row )"
    done
done

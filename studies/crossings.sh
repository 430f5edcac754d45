#!/usr/bin/env bash
# the neuron's benches once at each crossing that the specification's ranges allow,
# on the extracted netlist, outside CI; prints one line per bench and crossing
set -euo pipefail
cd "$(dirname "$0")/.."
config=studies/lif_neuron_crossings.toml

crossings=(
    "ss_cold"
    "ss_cold --at vdd=3.0"
    "ff_hot --at vdd=3.0"
    "ff_hot --at vdd=3.6"
    "ss_hot --at vdd=3.6"
    "sf_cold"
    "fs_hot"
    "ss_low_rc"
    "ff_high_rc"
)

# a missed row makes signoff sim exit 1; the runs go on and the script exits 1 at the end
status=0
for crossing in "${crossings[@]}"; do
    for bench in supply rate threshold ripple refractory pulse rest; do
        # shellcheck disable=SC2086
        output=$(signoff sim "$config" "$bench" --corner $crossing --samples 0) || status=1
        grep -E "^($bench |row )" <<<"$output" || { echo "$bench $crossing: no figures"; status=1; }
    done
done
exit "$status"

#!/usr/bin/env bash
# the synapse's benches once at each crossing that the specification's ranges allow,
# on the extracted netlist, outside CI; prints one line per bench and crossing
set -euo pipefail
cd "$(dirname "$0")/.."
config=studies/dpi_synapse_crossings.toml
jobs=${JOBS:-2}
read -r -a benches <<<"${BENCHES:-decay rate drive supply rest power_up}"

crossings=(
    "ss_cold --at vdd=3.0"
    "ss_cold --at vdd=3.6"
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
    # shellcheck disable=SC2086
    output=$(signoff sim "$config" "${benches[@]}" --corner $crossing --samples 0 -j "$jobs") || status=1
    for bench in "${benches[@]}"; do
        grep -E "^$bench " <<<"$output" || { echo "$bench $crossing: no figures"; status=1; }
    done
    grep -E "^row " <<<"$output" || true
done
exit "$status"

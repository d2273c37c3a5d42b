#!/bin/bash
# usage: benches/probes/replica_offset.sh [CORNER LO MILLIVOLTS]
# Runs the gain bench on a copy of the block's schematic whose replica gates sit MILLIVOLTS above
# VG, so that the loop sets VG as for a replica whose threshold is that much low. Needs `make views`.
set -euo pipefail
cd "$(dirname "$0")/../.."
corner=${1:-ff_hot}
lo=${2:-0.35}
millivolts=${3:-12}
netlist=build/probes/qpmixer_replica_${millivolts}mv.spice
mkdir -p build/probes
awk -v shift="$millivolts" '
    /^\.subckt qpmixer_replica_pair/ { inside = 1; print; printf "VSHIFTA GA_SHIFT GA %g\nVSHIFTB GB_SHIFT GB %g\n", shift / 1e3, shift / 1e3; next }
    inside && /^XA/ { sub(/ GA /, " GA_SHIFT ") }
    inside && /^XB/ { sub(/ GB /, " GB_SHIFT ") }
    /^\.ends qpmixer_replica_pair/ { inside = 0 }
    { print }' build/spice/qpmixer.spice > "$netlist"
[ "$(grep -c '_SHIFT' "$netlist")" -eq 6 ] || { echo "replica_offset.sh: the replica pair was not found in $netlist" >&2; exit 1; }
target/release/rxbuild bench "$corner" "$lo" "* replica gates ${millivolts} mV above VG" "$netlist"

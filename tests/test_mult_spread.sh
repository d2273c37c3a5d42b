#!/bin/bash
# The quad's device line as the SPICE writer prints it must spread 1/sqrt(m) of one unit under the
# kit's mismatch. A copy without mult, a missing netlist, a netlist with no quad and a quad line
# that ngspice cannot run must each fail. Needs `make views`.
set -u
cd "$(dirname "$0")/.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
rxbuild=target/release/rxbuild
netlist=build/spice/qpmixer.spice
failures=0

expect_failure() {
    local label=$1 says=$2 input=$3
    if "$rxbuild" check-mult "$input" > "$work/out" 2>&1; then
        echo "test_mult_spread: $label: passed, and should have failed"
        failures=$((failures + 1))
    elif ! grep -q "$says" "$work/out"; then
        echo "test_mult_spread: $label: failed without saying '$says': $(tail -2 "$work/out")"
        failures=$((failures + 1))
    fi
}

[ -f "$netlist" ] || { echo "test_mult_spread: no $netlist; run make views first"; exit 1; }
grep -q ' m=40 mult=40 ' "$netlist" || { echo "test_mult_spread: $netlist has no quad line with m=40 mult=40"; exit 1; }

if "$rxbuild" check-mult "$netlist" > "$work/out" 2>&1; then
    cat "$work/out"
else
    echo "test_mult_spread: the written netlist failed: $(tail -3 "$work/out")"
    failures=$((failures + 1))
fi

sed 's/ mult=[0-9]*//' "$netlist" > "$work/no_mult.spice"
expect_failure "the quad line without mult" "past 30%" "$work/no_mult.spice"
expect_failure "a missing netlist" "missing.spice" "$work/missing.spice"
grep -v '^XM1 ' "$netlist" > "$work/no_quad.spice"
expect_failure "a quad with no XM1" "no instance XM1" "$work/no_quad.spice"
sed '/^\.subckt rx_quad_/,/^\.ends/s/sky130_fd_pr__nfet_01v8_lvt/sky130_fd_pr__nfet_nokit/' "$netlist" > "$work/nokit.spice"
expect_failure "a quad line with no such model" "ngspice" "$work/nokit.spice"

if [ $failures -ne 0 ]; then
    echo "test_mult_spread: $failures failures"
    exit 1
fi
echo "test_mult_spread: 5 cases passed"

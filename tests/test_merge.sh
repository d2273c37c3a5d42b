#!/bin/bash
# rxbuild merge on hand-written flat netlists in Magic's format, and its check. A merged line
# reversed without its junctions and a dropped wiring capacitor must each fail the check by
# name, and a missing file, a truncated line, a device with no w and an unknown element must
# each be refused by name. Needs `cargo build --release`.
set -euo pipefail
cd "$(dirname "$0")/.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
rxbuild=target/release/rxbuild
cases=tests/cases/merge
failures=0
count=0

pass() {
    echo "test_merge: $1: ok"
    count=$((count + 1))
}

fail() {
    echo "test_merge: $1"
    failures=$((failures + 1))
    count=$((count + 1))
}

expect_failure() {
    local label=$1 says=$2
    shift 2
    if "$rxbuild" merge "$@" > "$work/out" 2>&1; then
        fail "$label: passed, and should have failed"
    elif ! grep -qF -- "$says" "$work/out"; then
        fail "$label: failed without saying '$says': $(tail -2 "$work/out")"
    else
        pass "$label fails naming '$says'"
    fi
}

[ -x "$rxbuild" ] || { echo "test_merge: no $rxbuild; run cargo build --release first"; exit 1; }

# MERGE AND CHECK
for flat in "$cases"/*.spice; do
    name=$(basename "$flat" .spice)
    merged=$work/${name}_merged.spice
    if ! "$rxbuild" merge "$flat" "$merged" > "$work/out" 2>&1; then
        fail "$name: merge failed: $(tail -2 "$work/out")"
        continue
    fi
    if "$rxbuild" merge --check "$flat" "$merged" > "$work/out" 2>&1; then
        pass "$name: $(sed 's/^rxbuild: //' "$work/out")"
    else
        fail "$name: the check failed on the merge's own output: $(tail -3 "$work/out")"
    fi
done

# PLANTED FAULTS
flat=$cases/tub.spice
merged=$work/tub_merged.spice

# a merged line of several fingers and unequal ad and as, with drain and source swapped
line=$(awk '$1 ~ /^X/ && $2 != $4 && / m=[2-9]/ {
    for (i = 7; i <= NF; i++) { split($i, pair, "="); value[pair[1]] = pair[2] }
    if (value["ad"] != value["as"]) { print NR; exit }
}' "$merged")
if [ -z "$line" ]; then
    fail "a reversed line: $merged has no line of several fingers with unequal ad and as"
else
    drain=$(awk -v n="$line" 'NR == n { print $2 }' "$merged")
    awk -v n="$line" 'NR == n { swap = $2; $2 = $4; $4 = swap } { print }' "$merged" > "$work/reversed.spice"
    expect_failure "a reversed line without its junctions exchanged" "net $drain in rx_tub_test: junction area" \
        --check "$flat" "$work/reversed.spice"
fi

# a wiring capacitor left out
read -r capacitor first_net _ < <(grep -m 1 '^Cw' "$merged")
grep -v "^$capacitor " "$merged" > "$work/dropped.spice"
expect_failure "a dropped $capacitor" "net $first_net in rx_tub_test: wiring capacitance" --check "$flat" "$work/dropped.spice"

# REFUSALS
expect_failure "a missing flat netlist" "$work/missing.spice" "$work/missing.spice" "$work/out.spice"
expect_failure "a missing merged netlist" "$work/missing.spice" --check "$flat" "$work/missing.spice"

sed '5s/^\(.\{20\}\).*/\1/' "$flat" > "$work/truncated.spice"
expect_failure "a truncated line" "truncated.spice, line 5: truncated or garbled" "$work/truncated.spice" "$work/out.spice"

sed '6s/ w=[^ ]*//' "$flat" > "$work/no_w.spice"
expect_failure "a device with no w" "no_w.spice, line 6: the transistor X3 has no w" "$work/no_w.spice" "$work/out.spice"

sed 's/^\.ends/R1 LOP IFN 1k\n.ends/' "$flat" > "$work/resistor.spice"
expect_failure "an R line" "unknown element R1" "$work/resistor.spice" "$work/out.spice"

sed 's/^\.ends/X20 LOP IFN SUB sky130_fd_pr__res_high_po_0p35 l=3\n.ends/' "$flat" > "$work/high_po.spice"
expect_failure "an X line of another model" "unknown element X20" "$work/high_po.spice" "$work/out.spice"

if [ $failures -ne 0 ]; then
    echo "test_merge: $failures of $count cases failed"
    exit 1
fi
echo "test_merge: $count cases passed"

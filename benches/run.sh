#!/bin/bash
# usage: benches/run.sh DECK
# Runs a bench deck under signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST,
# SIGNOFF_CORNER and, for rows that give it, SIGNOFF_LO. The deck's VG and IF starts and IBIAS
# come from benches/vg_start.tsv, which `rxbuild size --starts` writes.
set -euo pipefail

deck=$1
starts=${STARTS:-benches/vg_start.tsv}
lo=${SIGNOFF_LO:-0.40}
[ -f "$deck" ] || { echo "run.sh: no deck $deck" >&2; exit 1; }
[ -f "$starts" ] || { echo "run.sh: no VG start table $starts" >&2; exit 1; }

start() {
    awk -v kind="$1" -v corner="$SIGNOFF_CORNER" -v lo="$lo" '$1 == kind && $2 == corner && $3 + 0 == lo + 0 { print $4 }' "$starts"
}
vg_start=$(start vg_start)
if_start=$(start if_start)
ibias=$(awk '$1 == "ibias" { print $2 }' "$starts")
[ "$(wc -w <<< "$vg_start")" -eq 1 ] || { echo "run.sh: $starts has no single VG start for $SIGNOFF_CORNER at $lo V of LO" >&2; exit 1; }
[ "$(wc -w <<< "$if_start")" -eq 1 ] || { echo "run.sh: $starts has no single IF start for $SIGNOFF_CORNER at $lo V of LO" >&2; exit 1; }
[ "$(wc -w <<< "$ibias")" -eq 1 ] || { echo "run.sh: $starts has no single ibias line" >&2; exit 1; }

# The deck's own .param lines come first, so the corner's and these win.
run="$SIGNOFF_DIR/run.sp"
{
    head -n 1 "$deck"
    tail -n +2 "$deck" | grep -iv '^\.end *$'
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    echo ".param lo=$lo vg_start=$vg_start if_start=$if_start ibias=$ibias"
    echo ".end"
} > "$run"

# START-UP FILE
# ngspice 45 starts two OpenMP threads unless num_threads is set, and OMP_NUM_THREADS does not
# override it. Each run gets one thread, after the lines of signoff's own start-up file (the kit's
# HSPICE behaviour among them), which must be kept.
init=""
if [ -n "${SPICE_USERINIT_DIR:-}" ]; then
    [ -f "$SPICE_USERINIT_DIR/.spiceinit" ] || { echo "run.sh: SPICE_USERINIT_DIR has no .spiceinit" >&2; exit 1; }
    init=$(cat "$SPICE_USERINIT_DIR/.spiceinit")
fi
printf '%s\nset num_threads=1\n' "$init" > "$SIGNOFF_DIR/.spiceinit"

cd "$SIGNOFF_DIR"
status=0
SPICE_USERINIT_DIR="$PWD" ngspice -b run.sp > run.log 2>&1 || status=$?
cat run.log
if [ $status -ne 0 ]; then
    echo "run.sh: ngspice exited with $status" >&2
    exit 1
fi
if grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small|failed!' run.log; then
    echo "run.sh: ngspice reported an error, see $SIGNOFF_DIR/run.log" >&2
    exit 1
fi

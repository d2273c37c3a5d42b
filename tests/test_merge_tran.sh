#!/bin/bash
set -euo pipefail
cd "$(dirname "$0")/.."

first=${1:-build/extracted/qpmixer.spice}
second=${2:-build/extracted/qpmixer_merged.spice}
out=${MERGE_TRAN_DIR:-build/merge_tran}
deck=benches/merge_tran.sp
starts=benches/vg_start.tsv
limits=signoff/qpmixer.limits.toml
corner=tt
lo=0.40

fail() {
    echo "test_merge_tran: $1" >&2
    exit 1
}

# INPUTS
for tool in ngspice python3; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
library=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
for file in "$first" "$second" "$deck" "$starts" "$limits" "$library"; do
    [ -f "$file" ] || fail "no $file"
done

# CORNER AND STARTS
corner_value() {
    awk -v corner="$corner" -v key="$1" '
        function finish() { if (name == corner) print value }
        /^\[/ { finish(); inside = ($0 ~ /^\[\[corner\]\]/); name = ""; value = ""; next }
        inside {
            sub(/#.*/, "")
            split($0, pair, "=")
            field = pair[1]; gsub(/[ \t"]/, "", field)
            entry = pair[2]; gsub(/[ \t"]/, "", entry)
            if (field == "name") name = entry
            if (field == key) value = entry
        }
        END { finish() }' "$limits"
}
start() {
    awk -v kind="$1" -v corner="$corner" -v lo="$lo" '$1 == kind && $2 == corner && $3 + 0 == lo + 0 { print $4 }' "$starts"
}
temp=$(corner_value temp)
vdd=$(corner_value vdd)
vg_start=$(start vg_start)
if_start=$(start if_start)
ibias=$(awk '$1 == "ibias" { print $2 }' "$starts")
for name in temp vdd vg_start if_start ibias; do
    [[ ${!name} =~ ^-?[0-9.]+(e-?[0-9]+)?$ ]] || fail "no single $name for $corner at $lo V of LO in $limits or $starts (read '${!name}')"
done

# MODELS
# The tt section's files are included one by one, because the .lib line costs about 10 s of CPU
# a run in ngspice 45. A nested .lib in the section would be lost, so it is refused.
header=$(awk -v corner="$corner" -v folder="$(dirname "$library")" '
    $1 == ".lib" && $2 == corner { inside = 1; next }
    !inside { next }
    $1 == ".endl" { closed = 1; exit }
    $1 == ".lib" { nested = 1; exit }
    $1 == ".include" { gsub(/["\047]/, "", $2); print ".include " folder "/" $2; next }
    /^\./ { print }
    END { if (!closed || nested) exit 1 }' "$library") || fail "$library has no plain section $corner"

# RUNS
run() {
    local netlist=$1 folder=$2
    rm -rf "$folder"
    mkdir -p "$folder"
    printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > "$folder/.spiceinit"
    {
        head -n 1 "$deck"
        tail -n +2 "$deck" | grep -iv '^\.end *$'
        echo "$header"
        echo ".temp $temp"
        echo ".param vdd=$vdd"
        echo ".include \"$(realpath "$netlist")\""
        echo ".param lo=$lo vg_start=$vg_start if_start=$if_start ibias=$ibias"
        echo ".end"
    } > "$folder/run.sp"
    cd "$folder"
    SPICE_USERINIT_DIR="$PWD" OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1
    times > times.txt
}

first_status=0
second_status=0
run "$first" "$out/first" & first_pid=$!
run "$second" "$out/second" & second_pid=$!
wait $first_pid || first_status=$?
wait $second_pid || second_status=$?
[ $first_status -eq 0 ] || fail "ngspice exited with $first_status on $first, see $out/first/run.log"
[ $second_status -eq 0 ] || fail "ngspice exited with $second_status on $second, see $out/second/run.log"

for side in first second; do
    if grep -qiE 'error|aborted|timestep too small|failed!' "$out/$side/run.log"; then
        fail "ngspice reported an error, see $out/$side/run.log"
    fi
    [ -s "$out/$side/merge_tran.txt" ] || fail "the $side run wrote no $out/$side/merge_tran.txt"
done

# COMPARISON
for side in first second; do
    netlist=$first
    [ $side = first ] || netlist=$second
    echo "$side: $netlist, $(awk 'NR == 2 { print $1 " user and " $2 " system CPU" }' "$out/$side/times.txt")"
done
if cmp -s "$out/first/merge_tran.txt" "$out/second/merge_tran.txt"; then
    echo "the two waveform files are identical"
fi
# A disagreement of two good runs prints a miss line for each signal past the bound and exits 3,
# and `rxbuild listed merge_tran` holds those lines to signoff/pending. Magic puts the LO nets'
# whole junction on one dummy finger, behind that finger's own body resistors.
status=0
python3 tests/merge_tran_compare.py "$out/first/merge_tran.txt" "$out/second/merge_tran.txt" || status=$?
case $status in
    0) echo "test_merge_tran: the two netlists agree" ;;
    3) echo "test_merge_tran: the runs disagree (design review, findings from the block layout, row 9)"
       exit 3 ;;
    *) fail "a waveform is unusable" ;;
esac

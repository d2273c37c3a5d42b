#!/bin/bash
# benches/run.sh must refuse a corner or amplitude that its table lacks, a table that is missing
# or names a corner twice or leaves out its IF start, a missing deck, and a deck that ngspice cannot run.
# Every run it starts must use one thread, and must keep the lines of signoff's own start-up file.
set -u
cd "$(dirname "$0")/.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

expect_failure() {
    local label=$1 says=$2
    shift 2
    if env "$@" bash benches/run.sh "${deck:-tests/cases/bench/tiny.sp}" > "$work/out" 2>&1; then
        echo "test_run_sh: $label: passed, and should have failed"
        failures=$((failures + 1))
    elif ! grep -q "$says" "$work/out"; then
        echo "test_run_sh: $label: failed without saying '$says': $(tail -2 "$work/out")"
        failures=$((failures + 1))
    fi
}

expect_value() {
    local label=$1 name=$2 value=$3
    shift 3
    if ! env "$@" bash benches/run.sh tests/cases/bench/tiny.sp > "$work/out" 2>&1; then
        echo "test_run_sh: $label: failed: $(tail -3 "$work/out")"
        failures=$((failures + 1))
    elif ! awk -v name="$name" -v value="$value" '$1 == name && $2 == "=" && $3 + 0 == value + 0 { found = 1 } END { exit !found }' "$work/out"; then
        echo "test_run_sh: $label: no line '$name = $value' in $(grep ' = ' "$work/out")"
        failures=$((failures + 1))
    fi
}

touch "$work/header.spice"
printf '* netlist\n' > "$work/netlist.spice"
base=(SIGNOFF_DIR="$work" SIGNOFF_HEADER="$work/header.spice" SIGNOFF_NETLIST="$work/netlist.spice" STARTS=tests/cases/bench/vg_start.tsv)

expect_value "a corner and amplitude of the table" vg_start_v 0.15 "${base[@]}" SIGNOFF_CORNER=tt SIGNOFF_LO=0.35
expect_value "0.40 V when the row gives no amplitude" vg_start_v 0.10 "${base[@]}" SIGNOFF_CORNER=tt
expect_value "IBIAS from the table" ibias_ua 20 "${base[@]}" SIGNOFF_CORNER=tt
expect_failure "a corner that the table lacks" "no single VG start" "${base[@]}" SIGNOFF_CORNER=nocorner SIGNOFF_LO=0.40
expect_failure "an amplitude that the table lacks" "no single VG start" "${base[@]}" SIGNOFF_CORNER=tt SIGNOFF_LO=0.30
expect_failure "a corner named twice" "no single VG start" "${base[@]}" SIGNOFF_CORNER=ss_cold SIGNOFF_LO=0.40
expect_failure "a corner with no IF start" "no single IF start" "${base[@]}" SIGNOFF_CORNER=sf SIGNOFF_LO=0.40
expect_failure "a missing table" "no VG start table" "${base[@]}" STARTS="$work/none.tsv" SIGNOFF_CORNER=tt
deck="$work/none.sp" expect_failure "a missing deck" "no deck" "${base[@]}" SIGNOFF_CORNER=tt
deck=tests/cases/bench/broken.sp expect_failure "a deck that ngspice cannot run" "ngspice" "${base[@]}" SIGNOFF_CORNER=tt

# THREADS
# ngspice's thread count as the deck prints it; none, two or a word is no count
thread_count() {
    local counts
    counts=$(awk '$1 == "Threads:" { print $2 }' "$1")
    [ "$(wc -l <<< "$counts")" -eq 1 ] && [[ $counts =~ ^[0-9]+$ ]] || return 1
    echo "$counts"
}

# a fresh run folder each, so that no start-up file is left from another case
expect_threads() {
    local label=$1 script=$2 wanted=$3 count folder
    folder=$(mktemp -d -p "$work")
    if ! env -u SPICE_USERINIT_DIR "${base[@]}" SIGNOFF_DIR="$folder" SIGNOFF_CORNER=tt bash "$script" tests/cases/bench/threads.sp > "$work/out" 2>&1; then
        echo "test_run_sh: $label: the run failed: $(tail -3 "$work/out")"
        failures=$((failures + 1))
    elif ! count=$(thread_count "$work/out"); then
        echo "test_run_sh: $label: no thread count in the run's output"
        failures=$((failures + 1))
    elif [ "$wanted" = one ] && [ "$count" -ne 1 ]; then
        echo "test_run_sh: $label: ngspice ran $count threads"
        failures=$((failures + 1))
    elif [ "$wanted" = more ] && [ "$count" -le 1 ]; then
        echo "test_run_sh: $label: ngspice ran $count thread, so the check cannot tell"
        failures=$((failures + 1))
    fi
}

expect_no_count() {
    local label=$1
    printf '%b' "$2" > "$work/out"
    if thread_count "$work/out" > /dev/null; then
        echo "test_run_sh: $label: read as a thread count"
        failures=$((failures + 1))
    fi
}

mkdir -p "$work/planted/benches"
cp benches/run.sh "$work/planted/benches/run.sh"
(cd "$work/planted" && patch -p1 -s) < tests/faults/run_sh_two_threads.patch

expect_threads "a bench run" benches/run.sh one
expect_threads "the planted run.sh without num_threads" "$work/planted/benches/run.sh" more
expect_no_count "output with no thread count" 'vg_start_v = 0.1\n'
expect_no_count "two thread counts" 'Threads:\t1\nThreads:\t1\n'
expect_no_count "a garbled thread count" 'Threads:\tone\n'

# signoff's start-up file, here with two threads, keeps its lines under run.sh's one thread
signoff_init=$(mktemp -d -p "$work")
printf 'set start_up_marker=7\nset num_threads=2\n' > "$signoff_init/.spiceinit"
folder=$(mktemp -d -p "$work")
if ! env "${base[@]}" SIGNOFF_DIR="$folder" SPICE_USERINIT_DIR="$signoff_init" SIGNOFF_CORNER=tt bash benches/run.sh tests/cases/bench/start_up.sp > "$work/out" 2>&1; then
    echo "test_run_sh: signoff's start-up file: the run failed: $(tail -3 "$work/out")"
    failures=$((failures + 1))
elif ! grep -qE '^start_up_marker = 7(\.0+e\+00)?$' "$work/out"; then
    echo "test_run_sh: signoff's start-up file: its variable was lost: $(grep start_up "$work/out")"
    failures=$((failures + 1))
elif [ "$(thread_count "$work/out")" != 1 ]; then
    echo "test_run_sh: signoff's start-up file: ngspice ran $(thread_count "$work/out") threads"
    failures=$((failures + 1))
fi
folder=$(mktemp -d -p "$work")
expect_failure "a start-up folder with no start-up file" "has no .spiceinit" "${base[@]}" SIGNOFF_DIR="$folder" SPICE_USERINIT_DIR="$work/none" SIGNOFF_CORNER=tt

if [ $failures -ne 0 ]; then
    echo "test_run_sh: $failures failures"
    exit 1
fi
echo "test_run_sh: 17 cases passed"

#!/bin/bash
# Tests of `rxbuild listed`, which runs a check written outside Rust and holds the misses it
# prints to the list of what is not met. The checks here are one-line shell commands; the lists
# are tests/cases/pending.
set -uo pipefail
cd "$(dirname "$0")/.."

rxbuild=${RXBUILD:-target/release/rxbuild}
cases=tests/cases/pending
out=build/test_listed
rm -rf "$out"
mkdir -p "$out"
[ -x "$rxbuild" ] || { echo "test_listed: no $rxbuild; run make views first" >&2; exit 1; }

lop='check:miss:geometry.lo.LOP 1.210 ohm, at most 1.000 ohm, margin 0.02000 ohm: LOP path'
loss='check:miss:geometry.rf_loss 0.6050 dB, at most 0.5000 dB, margin 0.02000 dB: RFP at tt'
failures=0

# expect NAME STATUS TEXT LIST COMMAND...: the exit status of rxbuild listed, and a text that its
# output must hold
expect() {
    local name=$1 want=$2 text=$3 list=$4
    shift 4
    local status=0
    "$rxbuild" listed --pending "$list" geometry -- "$@" > "$out/$name.txt" 2>&1 || status=$?
    if [ "$status" -ne "$want" ]; then
        echo "FAIL $name: exit $status, expected $want"; sed 's/^/    /' "$out/$name.txt"
        failures=$((failures + 1))
    elif ! grep -qF -- "$text" "$out/$name.txt"; then
        echo "FAIL $name: no '$text' in the output"; sed 's/^/    /' "$out/$name.txt"
        failures=$((failures + 1))
    else
        echo "pass $name"
    fi
}

list=$cases/list.txt
expect both_listed 0 "2 misses, each listed" "$list" sh -c "echo '$lop'; echo '$loss'; exit 3"
expect both_listed_reversed 0 "2 misses, each listed" "$list" sh -c "echo '$loss'; echo '$lop'; exit 3"
expect one_row_left 1 "check:miss:geometry.rf_loss ($list line 4) lists a miss that the check no longer has; remove the row" \
    "$list" sh -c "echo '$lop'; exit 3"
expect no_miss_two_rows 1 "remove the row" "$list" sh -c "echo PASS; exit 0"
expect unlisted 1 "check:miss:geometry.pair.RFP_RFN: 5.200%, at most 5.000%, and $list has no row for it" "$list" \
    sh -c "echo '$lop'; echo '$loss'; echo 'check:miss:geometry.pair.RFP_RFN 5.2%, at most 5%, margin 0.2%: pair'; exit 3"
expect worse 1 "worse than the 1.200 ohm the row gives" "$list" \
    sh -c "echo 'check:miss:geometry.lo.LOP 1.230 ohm, at most 1.000 ohm, margin 0.02000 ohm: LOP'; echo '$loss'; exit 3"
expect better 1 "write the new figure in the row" "$list" \
    sh -c "echo 'check:miss:geometry.lo.LOP 1.170 ohm, at most 1.000 ohm, margin 0.02000 ohm: LOP'; echo '$loss'; exit 3"
expect other_bound 1 "states the bound as 'at most 1.000 ohm', the check holds 'at most 1.100 ohm'" "$list" \
    sh -c "echo 'check:miss:geometry.lo.LOP 1.210 ohm, at most 1.100 ohm, margin 0.02000 ohm: LOP'; echo '$loss'; exit 3"
expect exit3_without_lines 1 "exited 3 and printed no miss line" "$list" sh -c "exit 3"
expect exit0_with_lines 1 "exited 0 but printed 2 misses" "$list" sh -c "echo '$lop'; echo '$loss'; exit 0"
expect crashed 1 "exited 1" "$list" sh -c "echo '$lop'; echo '$loss'; exit 1"
expect garbled_line 1 "printed miss lines that cannot be read" "$list" sh -c "echo 'check:miss:geometry.lo.LOP too high'; exit 3"
expect no_command 1 "cannot run tests/cases/pending/nokit" "$list" tests/cases/pending/nokit
expect missing_list 1 "$cases/absent.txt: cannot be read" "$cases/absent.txt" sh -c "exit 0"
expect empty_list 1 "$cases/empty.txt: is empty" "$cases/empty.txt" sh -c "exit 0"
expect garbled_list 1 "$cases/garbled.txt: line 3: the reason of 'check:miss:geometry.lo.LOP' is not" "$cases/garbled.txt" sh -c "exit 0"
# the list is read before the check runs, so a bad list fails a check that would pass
expect garbled_list_first 1 "$cases/garbled.txt: line 3" "$cases/garbled.txt" sh -c "echo '$lop'; exit 3"

# a passing check beside a list that holds rows of another check only
expect other_check 0 "PASS" "$cases/other.txt" sh -c "echo PASS; exit 0"

if [ "$failures" -gt 0 ]; then
    echo "test_listed: $failures cases failed"
    exit 1
fi
echo "test_listed: every case passed"

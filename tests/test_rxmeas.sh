#!/bin/bash
# rxmeas on behavioural decks whose figures are known by hand: a cubic behind an ideal multiplier
# for IIP3 (within 0.5 dB) and an ideal multiplier with a fixed offset for the conversion gain
# (within 0.1 dB) and the DC bin. Then missing, truncated, garbled and incoherent copies of their
# waveforms, two runs that disagree, and a cubic with no cubic term must each be refused.
# Needs `cargo build --release`.
set -u
cd "$(dirname "$0")/.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
rxmeas=$PWD/target/release/rxmeas
failures=0

fail() {
    echo "test_rxmeas: $1"
    failures=$((failures + 1))
}

simulate() {
    local deck=$1 folder=$2
    mkdir -p "$folder"
    cp "$deck" "$folder/deck.sp"
    (cd "$folder" && ngspice -b deck.sp > ngspice.log 2>&1) || fail "ngspice failed on $deck: $(tail -2 "$folder/ngspice.log")"
}

value() {
    awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$2"
}

param() {
    grep -o "\b$1=[-0-9.e]*" "$2" | head -n 1 | cut -d= -f2
}

expect_refusal() {
    local label=$1 says=$2 kind=$3 folder=$4
    if "$rxmeas" "$kind" "$folder" > "$work/out" 2>&1; then
        fail "$label: passed, and should have been refused"
    elif ! grep -q "$says" "$work/out"; then
        fail "$label: refused without saying '$says': $(tail -1 "$work/out")"
    fi
}

[ -x "$rxmeas" ] || { echo "test_rxmeas: no $rxmeas; run cargo build --release first"; exit 1; }

# CUBIC
cubic=tests/cases/meas/cubic.sp
simulate "$cubic" "$work/cubic"
if "$rxmeas" iip3 "$work/cubic" > "$work/cubic/meas.txt" 2> "$work/cubic/error.txt"; then
    hand=$(awk -v a1="$(param a1 "$cubic")" -v a3="$(param a3 "$cubic")" \
        'BEGIN { a3 = a3 < 0 ? -a3 : a3; print 10 * log(4 * a1 / (3 * a3) / (8 * 50) / 1e-3) / log(10) }')
    measured=$(value iip3_dbm "$work/cubic/meas.txt")
    awk -v m="$measured" -v h="$hand" 'BEGIN { exit !(m - h < 0.5 && h - m < 0.5) }' \
        || fail "cubic: IIP3 $measured dBm against $hand dBm by hand, more than 0.5 dB apart"
    echo "test_rxmeas: cubic IIP3 $measured dBm, by hand $hand dBm"
else
    fail "cubic: refused: $(cat "$work/cubic/error.txt")"
fi

# MULTIPLIER
multiplier=tests/cases/meas/multiplier.sp
simulate "$multiplier" "$work/multiplier"
if "$rxmeas" offset "$work/multiplier" > "$work/multiplier/meas.txt" 2> "$work/multiplier/error.txt"; then
    hand=$(awk -v k="$(param k "$multiplier")" 'BEGIN { print 20 * log(k / 2) / log(10) }')
    offset=$(param offset "$multiplier" | sed 's/m$//')
    gain=$(value conv_gain_db "$work/multiplier/meas.txt")
    read_offset=$(value if_offset_mv "$work/multiplier/meas.txt")
    awk -v m="$gain" -v h="$hand" 'BEGIN { exit !(m - h < 0.1 && h - m < 0.1) }' \
        || fail "multiplier: gain $gain dB against $hand dB by hand, more than 0.1 dB apart"
    awk -v m="$read_offset" -v h="$offset" 'BEGIN { exit !(m - h < 0.01 * h && h - m < 0.01 * h) }' \
        || fail "multiplier: offset $read_offset mV against $offset mV, more than 1% apart"
    echo "test_rxmeas: multiplier gain $gain dB, by hand $hand dB; offset $read_offset mV against $offset mV"
else
    fail "multiplier: refused: $(cat "$work/multiplier/error.txt")"
fi

# REFUSALS
copy() {
    rm -rf "$work/$2"
    cp -r "$work/$1" "$work/$2"
}

copy cubic missing
rm "$work/missing/iip3_high.txt"
expect_refusal "a missing waveform" "iip3_high.txt" iip3 "$work/missing"

copy cubic short
head -n 40000 "$work/cubic/iip3_low.txt" > "$work/short/iip3_low.txt"
expect_refusal "a waveform that ends inside the window" "truncated" iip3 "$work/short"

copy cubic cut
head -c -30 "$work/cubic/iip3_low.txt" > "$work/cut/iip3_low.txt"
expect_refusal "a waveform cut inside a line" "truncated or garbled" iip3 "$work/cut"

copy cubic garbled
sed '20000s/^ *[^ ]*  *[^ ]*/ 1.0e-07 volts/' "$work/cubic/iip3_low.txt" > "$work/garbled/iip3_low.txt"
expect_refusal "a waveform with a word for a number" "garbled" iip3 "$work/garbled"

copy cubic no_setup
rm "$work/no_setup/iip3_setup.txt"
expect_refusal "a missing setup" "iip3_setup.txt" iip3 "$work/no_setup"

copy cubic incoherent
sed 's/^t1 = .*/t1 = 6.010000000000e-07/' "$work/cubic/iip3_setup.txt" > "$work/incoherent/iip3_setup.txt"
expect_refusal "a window that is not whole cycles" "not a whole number" iip3 "$work/incoherent"

copy cubic disagree
cp "$work/cubic/iip3_low.txt" "$work/disagree/iip3_high.txt"
expect_refusal "two runs 5 dB apart with the same waveform" "differ by more than" iip3 "$work/disagree"

sed 's/^\.param k=9.36 a1=1 a3=.*/.param k=9.36 a1=1 a3=0/' "$cubic" > "$work/linear.sp"
simulate "$work/linear.sp" "$work/linear"
expect_refusal "a multiplier with no cubic term" "noise floor" iip3 "$work/linear"

copy multiplier no_wave
rm "$work/no_wave/offset.txt"
expect_refusal "a missing offset waveform" "offset.txt" offset "$work/no_wave"

if [ $failures -ne 0 ]; then
    echo "test_rxmeas: $failures failures"
    exit 1
fi
echo "test_rxmeas: 11 cases passed"

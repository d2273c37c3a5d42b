#!/usr/bin/env bash
# Tests of lef_openroad.sh: every committed LEF under views/ must load, and copies of the first one
# with one fault each (the MACRO semicolon that lef21 3.0.0-pre.2 writes put back, a layer the
# technology does not have, a truncated file, a macro named unlike its file) must fail, as must a
# missing file and an empty command line.
set -uo pipefail
cd "$(dirname "$0")/.."
check=tests/lef_openroad.sh
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT
failures=0

expect() {
    local want="$1" name="$2"
    shift 2
    "$check" "$@" >"$work/out" 2>&1
    local rc=$?
    if { [ "$want" = pass ] && [ $rc -eq 0 ]; } || { [ "$want" = fail ] && [ $rc -ne 0 ]; }; then
        echo "test_lef_openroad: ok   $name ($want)"
    else
        echo "test_lef_openroad: MISS $name: wanted $want, exit $rc"
        sed 's/^/    /' "$work/out"
        failures=$((failures + 1))
    fi
}

shopt -s nullglob
views=(views/*.lef)
[ ${#views[@]} -gt 0 ] || { echo "test_lef_openroad: no LEF under views/" >&2; exit 1; }
for lef in "${views[@]}"; do
    expect pass "committed $lef" "$lef"
done

first="${views[0]}"
macro="$(basename "$first" .lef)"
grep -qx "MACRO $macro" "$first" || { echo "test_lef_openroad: $first has no bare MACRO line" >&2; exit 1; }
for case in semicolon layer truncated named; do
    mkdir -p "$work/$case"
done
sed "s/^MACRO $macro\$/MACRO $macro ; /" "$first" >"$work/semicolon/$macro.lef"
sed '0,/LAYER met1 ;/s//LAYER nokit_metal ;/' "$first" >"$work/layer/$macro.lef"
head -n 20 "$first" >"$work/truncated/$macro.lef"
cp "$first" "$work/named/nokit_cell.lef"
for case in semicolon layer; do
    cmp -s "$first" "$work/$case/$macro.lef" && { echo "test_lef_openroad: the $case case equals its source" >&2; exit 1; }
done
expect fail "MACRO line with its semicolon put back" "$work/semicolon/$macro.lef"
expect fail "unknown layer, a warning only" "$work/layer/$macro.lef"
expect fail "truncated after 20 lines" "$work/truncated/$macro.lef"
expect fail "macro not named as its file" "$work/named/nokit_cell.lef"
expect fail "missing file" "$work/none/$macro.lef"
expect fail "no file named"

[ $failures -eq 0 ] || { echo "test_lef_openroad: $failures case(s) missed"; exit 1; }

#!/usr/bin/env bash
# Loads each LEF named on the command line in OpenROAD after the kit's technology LEF, and fails
# on any OpenROAD warning or error, on a macro that is not read back under the file's name, and on
# a missing tool, kit or file.
set -uo pipefail
here="$(cd "$(dirname "$0")" && pwd)"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
tech="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
command -v openroad >/dev/null 2>&1 || { echo "lef_openroad: openroad is not on PATH" >&2; exit 1; }
[ -f "$tech" ] || { echo "lef_openroad: no technology LEF $tech" >&2; exit 1; }
[ $# -gt 0 ] || { echo "lef_openroad: no LEF named" >&2; exit 1; }
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT
status=0
for lef in "$@"; do
    if [ ! -f "$lef" ]; then
        echo "lef_openroad: FAIL $lef: no such file"
        status=1
        continue
    fi
    macro="$(basename "$lef" .lef)"
    log="$work/$macro.out"
    TECH_LEF="$tech" VIEW_LEF="$lef" MACRO="$macro" \
        timeout 120 openroad -no_init -no_splash -threads 1 -exit "$here/lef_openroad.tcl" >"$log" 2>&1
    rc=$?
    problems="$(grep -E '\[(WARNING|ERROR)|^Error' "$log")"
    if [ $rc -ne 0 ] || [ -n "$problems" ] || ! grep -q "^lef_openroad: macro $macro " "$log"; then
        echo "lef_openroad: FAIL $lef (exit $rc)"
        sed 's/^/    /' "$log"
        status=1
    else
        echo "lef_openroad: pass $lef: $(grep "^lef_openroad: macro" "$log" | cut -d' ' -f3-)"
    fi
done
exit $status

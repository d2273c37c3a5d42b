#!/usr/bin/env python3
"""Compares the extracted resistor and capacitor pairs, simulated in ngspice, with hand values."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# BENCHES
# Each deck prints `name = value` lines for its cell; the hand values come from `rxbuild hand`.
BENCHES = {
    "rx_pair_res": ("benches/prims/pair_res.sp", ["r_a", "r_b"]),
    "rx_pair_cap": ("benches/prims/pair_cap.sp", ["c_a", "c_b"]),
}

# Within 5% for resistance, whose model is the hand formula itself, and 10% for capacitance,
# where the extracted wiring and the inversion charge add to the oxide's share.
TOLERANCE = {"r": 0.05, "c": 0.10}

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")


class Failure(Exception):
    pass


def parse(text, names, source):
    """The value of each wanted name, which must be printed exactly once as a finite number."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise Failure(f"{source}: {name} printed twice")
        try:
            value = float(word)
        except ValueError:
            raise Failure(f"{source}: {name} = {word} is not a number") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise Failure(f"{source}: {name} = {word} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise Failure(f"{source}: no line for {', '.join(missing)}")
    return found


def compare(name, measured, hand):
    """Relative error of a measured value against its hand value, failing past the tolerance."""
    kind = name.split(".")[-1].split("_")[0]
    if kind not in TOLERANCE:
        raise Failure(f"{name}: no tolerance for a figure of kind {kind}")
    if hand <= 0 or measured <= 0:
        raise Failure(f"{name}: measured {measured:.6g} and hand {hand:.6g} must both be positive")
    error = measured / hand - 1
    if abs(error) > TOLERANCE[kind]:
        raise Failure(f"{name}: measured {measured:.6g} against hand {hand:.6g} ({error:+.2%}), over {TOLERANCE[kind]:.0%}")
    return error


def run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if result.returncode != 0:
        raise Failure(f"{' '.join(command)} exited {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout + result.stderr


def main():
    if "PDK_ROOT" not in os.environ:
        raise Failure("PDK_ROOT is not set")
    hand_text = run([str(ROOT / "target/release/rxbuild"), "hand"], ROOT)
    wanted = [f"{cell}.{name}" for cell, (_, names) in BENCHES.items() for name in names]
    hand = parse(hand_text, wanted, "rxbuild hand")

    failures = 0
    print(f"{'figure':<20} {'extracted':>12} {'hand':>12} {'error':>8}")
    for cell, (deck, names) in BENCHES.items():
        netlist = ROOT / "build/extracted" / f"{cell}.spice"
        if not netlist.is_file():
            raise Failure(f"{netlist} is missing; run signoff extract first")
        measured = parse(run(["ngspice", "-b", deck], ROOT), names, deck)
        for name in names:
            figure = f"{cell}.{name}"
            try:
                error = compare(figure, measured[name], hand[figure])
                print(f"{figure:<20} {measured[name]:>12.6g} {hand[figure]:>12.6g} {error:>+8.2%}")
            except Failure as failure:
                print(f"FAIL {failure}")
                failures += 1
    if failures:
        raise Failure(f"{failures} figure(s) outside their tolerance")


if __name__ == "__main__":
    try:
        main()
    except Failure as failure:
        print(f"pair_values: {failure}", file=sys.stderr)
        sys.exit(1)

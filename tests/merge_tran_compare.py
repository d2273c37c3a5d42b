#!/usr/bin/env python3
import argparse
import bisect
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "checks"))
from misses import miss_line  # noqa: E402

COLUMNS = ["time", "if_diff", "v(vg)"]
SIGNALS = {"if_diff": "differential IF", "v(vg)": "VG"}
ITEMS = {"if_diff": "if", "v(vg)": "vg"}  # rows check:miss:merge_tran.ITEM of signoff/pending
LIMIT = 1e-4  # V, either signal
MARGIN = 5e-5  # V that a listed miss may stray from the figure of its row
START = 0.0
STOP = 30e-9
STEP = 10e-12


class Failure(Exception):
    pass


class Disagreement(Failure):
    """Both waveforms were read, and they differ by more than the limit. `lines` holds a miss line
    for each signal past it, in the form that `rxbuild listed` holds to signoff/pending."""

    def __init__(self, message, lines):
        super().__init__(message)
        self.lines = lines



def read(path):
    """Time and signal columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise Failure(f"{path}: {error.strerror}") from None
    if not lines:
        raise Failure(f"{path}: empty")
    if lines[0].split() != COLUMNS:
        raise Failure(f"{path}: header '{lines[0].strip()}' is not '{' '.join(COLUMNS)}'")

    columns = {name: [] for name in COLUMNS}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(COLUMNS):
            raise Failure(f"{path} line {number}: {len(words)} columns, expected {len(COLUMNS)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise Failure(f"{path} line {number}: '{line.strip()}' is not numbers") from None
        if not all(math.isfinite(value) for value in row):
            raise Failure(f"{path} line {number}: '{line.strip()}' is not finite")
        for name, value in zip(COLUMNS, row):
            columns[name].append(value)

    times = columns["time"]
    if len(times) < 2:
        raise Failure(f"{path}: {len(times)} rows, expected at least 2")
    for number, (earlier, later) in enumerate(zip(times, times[1:]), start=3):
        if later < earlier:
            raise Failure(f"{path} line {number}: time {later:.6e} runs back from {earlier:.6e}")
    return columns


def grid(start, stop, step):
    count = round((stop - start) / step)
    if count < 1 or abs(count * step - (stop - start)) > 1e-6 * step:
        raise Failure(f"the window {start:.6e} to {stop:.6e} s is not a whole number of {step:.6e} s steps")
    return [start + (stop - start) * index / count for index in range(count + 1)]


def sample(columns, name, points, path):
    """Linear interpolation of one signal at every point of the grid, which the file must cover."""
    times, values = columns["time"], columns[name]
    slack = 1e-3 * (points[1] - points[0])
    if times[0] > points[0] + slack or times[-1] < points[-1] - slack:
        raise Failure(f"{path}: covers {times[0]:.6e} to {times[-1]:.6e} s, not the window {points[0]:.6e} to {points[-1]:.6e} s")
    out = []
    for point in points:
        index = min(max(bisect.bisect_right(times, point), 1), len(times) - 1)
        before, after = times[index - 1], times[index]
        if after == before:
            out.append(values[index])
            continue
        fraction = min(max((point - before) / (after - before), 0.0), 1.0)
        out.append(values[index - 1] + fraction * (values[index] - values[index - 1]))
    return out


def compare(first_path, second_path, start=START, stop=STOP, step=STEP):
    """Greatest |difference| of each signal on the grid, with its time, and the first run's IF peak."""
    first, second = read(first_path), read(second_path)
    points = grid(start, stop, step)
    result = {}
    for name in SIGNALS:
        first_values = sample(first, name, points, first_path)
        second_values = sample(second, name, points, second_path)
        differences = [abs(a - b) for a, b in zip(first_values, second_values)]
        worst = max(range(len(points)), key=differences.__getitem__)
        result[name] = (differences[worst], points[worst])
        if name == "if_diff":
            result["if_peak"] = max(abs(value) for value in first_values)
    result["rows"] = (len(first["time"]), len(second["time"]))
    result["shared_times"] = first["time"] == second["time"]
    return result


def check(result, limit=LIMIT):
    past = [name for name in SIGNALS if result[name][0] > limit]
    misses = [f"{SIGNALS[name]} differs by {result[name][0] * 1e3:.4f} mV at {result[name][1] * 1e9:.3f} ns" for name in past]
    lines = [miss_line(f"merge_tran.{ITEMS[name]}", result[name][0] * 1e3, limit * 1e3, "mV", MARGIN * 1e3,
                       f"{SIGNALS[name]}, greatest difference at {result[name][1] * 1e9:.3f} ns")
             for name in past]
    if misses:
        raise Disagreement(f"{' and '.join(misses)}, over {limit * 1e3:.1f} mV", lines)


def main():
    parser = argparse.ArgumentParser(description="Compare two merge_tran waveforms on a uniform grid.")
    parser.add_argument("first")
    parser.add_argument("second")
    parser.add_argument("--start", type=float, default=START, help="s")
    parser.add_argument("--stop", type=float, default=STOP, help="s")
    parser.add_argument("--step", type=float, default=STEP, help="s")
    arguments = parser.parse_args()

    result = compare(arguments.first, arguments.second, arguments.start, arguments.stop, arguments.step)
    shared = "the same time points" if result["shared_times"] else "different time points"
    print(f"time points: {result['rows'][0]} and {result['rows'][1]}, {shared}")
    print(f"grid: {arguments.step * 1e12:g} ps from {arguments.start * 1e9:g} to {arguments.stop * 1e9:g} ns")
    print(f"{'signal':<16} {'greatest |difference|':>22} {'at':>10}")
    for name, label in SIGNALS.items():
        difference, time = result[name]
        print(f"{label:<16} {difference * 1e3:>19.6f} mV {time * 1e9:>7.3f} ns")
    print(f"differential IF peak {result['if_peak'] * 1e3:.3f} mV")
    check(result)


if __name__ == "__main__":
    try:
        main()
    except Failure as failure:
        for line in getattr(failure, "lines", []):
            print(line)
        sys.stdout.flush()
        print(f"merge_tran_compare: {failure}", file=sys.stderr)
        sys.exit(3 if isinstance(failure, Disagreement) else 1)

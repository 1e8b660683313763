#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_tuning.py    Generates doc/tuning_curves.png from line bench runs
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

DEFAULT_OUTPUT = Path(__file__).resolve().parent.parent / "doc" / "tuning_curves.png"
TAPS = 64
FINE_CODES = 33

FIGURE = re.compile(r"^(coarse_delay_ps|fine_delay_ps|line_delay0_ns)(?:_(\d+))? = (\S+)\s*$")


class TuningError(Exception):
    pass


def read_curves(log):
    """Added delay at each tap and each fine code, in ps, and the tap 0 delay in ns."""
    log = Path(log)
    if not log.is_file():
        raise TuningError(f"{log}: no such file")

    values = {"coarse_delay_ps": {}, "fine_delay_ps": {}, "line_delay0_ns": {}}
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            if line.startswith(("coarse_delay_ps", "fine_delay_ps", "line_delay0_ns")):
                raise TuningError(f"{log}:{number}: unreadable figure: {line!r}")
            continue
        name, index, text = match.groups()
        index = 0 if index is None else int(index)
        try:
            value = float(text)
        except ValueError:
            raise TuningError(f"{log}:{number}: not a number: {line!r}") from None
        if not math.isfinite(value):
            raise TuningError(f"{log}:{number}: not a finite number: {line!r}")
        if index in values[name]:
            raise TuningError(f"{log}:{number}: {name} {index} printed twice")
        values[name][index] = value

    # Each curve must be whole, so a run that stopped early never plots.
    for name, count in (("coarse_delay_ps", TAPS), ("fine_delay_ps", FINE_CODES),
                        ("line_delay0_ns", 1)):
        missing = sorted(set(range(count)) - set(values[name]))
        extra = sorted(set(values[name]) - set(range(count)))
        if missing or extra:
            raise TuningError(f"{log}: {name} missing at {missing[:5]}, unexpected at {extra[:5]}")

    coarse = [values["coarse_delay_ps"][tap] for tap in range(TAPS)]
    fine = [values["fine_delay_ps"][code] for code in range(FINE_CODES)]
    return coarse, fine, values["line_delay0_ns"][0]


def netlist_of(values, corner):
    """The netlist (schematic or extracted) that the run's rows at a corner were judged on."""
    values = Path(values)
    if not values.is_file():
        raise TuningError(f"{values}: no such file")
    with values.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    try:
        netlists = {row["netlist"] for row in rows if row["where"] == corner}
    except KeyError as error:
        raise TuningError(f"{values}: no column {error}") from None
    if len(netlists) != 1 or not all(netlists):
        raise TuningError(f"{values}: {corner} has netlists {sorted(netlists)}, not one")
    return netlists.pop()


def find_runs(folder):
    """(run name, corner, source, run.log) for each corner of the line bench in a signoff out folder."""
    folder = Path(folder)
    logs = sorted(folder.glob("spec/line/*/run.log"))
    if not logs:
        raise TuningError(f"{folder}: no line bench run (spec/line/CORNER/run.log)")
    return [(folder.name, log.parent.name, netlist_of(folder / "spec" / "values.csv", log.parent.name),
             log) for log in logs]


def plot_tuning(folders, output):
    runs = [run for folder in folders for run in find_runs(folder)]
    curves = [(name, corner, source, *read_curves(log)) for name, corner, source, log in runs]

    figure, (coarse_axes, fine_axes) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100)
    for name, corner, source, coarse, fine, delay0 in curves:
        label = f"{corner} ({name}, {source}), {delay0:.3f} ns at tap 0, code 0"
        coarse_axes.plot(range(TAPS), [value / 1000 for value in coarse], linewidth=1,
                         label=label)
        fine_axes.plot(range(FINE_CODES), fine, marker=".", markersize=3, linewidth=1)

    coarse_axes.set_xlabel("Coarse code (tap)")
    coarse_axes.set_ylabel("Delay over tap 0 (ns)")
    coarse_axes.grid(alpha=0.3)
    coarse_axes.legend(fontsize=7, loc="upper left")

    fine_axes.set_xlabel("Fine code, on tap 0")
    fine_axes.set_ylabel("Delay over code 0 (ps)")
    fine_axes.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)
    return curves


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the line's delay against its codes.")
    parser.add_argument("runs", nargs="+", help="signoff sim out folders of the line bench")
    parser.add_argument("--out", default=str(DEFAULT_OUTPUT))
    args = parser.parse_args(argv)

    try:
        curves = plot_tuning(args.runs, args.out)
    except TuningError as error:
        print(f"plot_tuning.py: {error}", file=sys.stderr)
        return 1
    for name, corner, source, coarse, fine, delay0 in curves:
        print(f"{name} {corner} {source}: tap 63 {coarse[-1]:.1f} ps, code 32 {fine[-1]:.2f} ps "
              f"over {delay0:.4f} ns")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

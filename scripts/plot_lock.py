#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_lock.py    Generates doc/lock_transient.png from a loop run
# ------------------------------------------------------------------------------
"""Plot the phase error at the pins and the combined code of a closed-loop run.

The input is the loop deck's wrdata file. The combined code is read from the
voltage node that the deck writes it to, scaled by --volts-per-code. Edges
are taken at half the run's supply, which comes from --vdd or from the
settling_start.json that the loop bench leaves beside the waveforms.
"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from waveform import WaveformError, crossings, phase_errors, read_waveforms

DEFAULT_OUTPUT = Path(__file__).resolve().parent.parent / "doc" / "lock_transient.png"


def run_supply(path, vdd=None):
    """The run's supply in V: vdd if given, else the loop bench's record."""
    if vdd is not None:
        supply = float(vdd)
    else:
        record = Path(path).parent / "settling_start.json"
        if not record.is_file():
            raise WaveformError(f"{record}: no such file, and no --vdd given")
        try:
            supply = float(json.loads(record.read_text())["vdd"])
        except (ValueError, KeyError, TypeError) as error:
            raise WaveformError(f"{record}: no supply in it ({error})") from error
    if not 0.5 < supply < 3.0:
        raise WaveformError(f"supply of {supply} V is not a SKY130 core supply")
    return supply


def lock_errors(waves, level, start, ref="v(clk_in)", fb="v(clk_fb)"):
    """Every clk_fb rise from start on and its error against clk_in, in s."""
    time = waves["time"]
    errors = phase_errors(time, waves[ref], waves[fb], level, start, time[-1])
    edges = crossings(time, waves[fb], level, "rise")
    edges = edges[(edges >= start) & (edges <= time[-1])]
    return edges, errors


def plot_lock(path, output, vdd=None, ref="v(clk_in)", fb="v(clk_fb)", code="v(code_mon)",
              volts_per_code=1.0, start=None):
    level = run_supply(path, vdd) / 2
    waves = read_waveforms(path, [ref, fb, code])
    time = waves["time"]
    start = time[0] if start is None else start
    edges, errors = lock_errors(waves, level, start, ref, fb)
    shown = time >= start

    figure, (phase_axes, code_axes) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)
    phase_axes.plot(edges * 1e6, errors * 1e12, ".", markersize=2)
    phase_axes.axhline(0, color="grey", linewidth=0.5)
    phase_axes.set_ylabel("Phase error (ps)")
    phase_axes.grid(alpha=0.3)

    code_axes.plot(time[shown] * 1e6, waves[code][shown] / volts_per_code, linewidth=1)
    code_axes.set_ylabel("Combined code")
    code_axes.set_xlabel("Time (us)")
    code_axes.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the lock transient of a loop run.")
    parser.add_argument("file", help="wrdata output of the loop deck")
    parser.add_argument("--ref", default="v(clk_in)")
    parser.add_argument("--fb", default="v(clk_fb)")
    parser.add_argument("--code", default="v(code_mon)", help="node holding the combined code")
    parser.add_argument("--volts-per-code", type=float, default=1.0, help="code monitor scale")
    parser.add_argument("--vdd", type=float, help="the run's supply in V")
    parser.add_argument("--out", default=str(DEFAULT_OUTPUT))
    parser.add_argument("--from", dest="start", type=float, help="first time shown, in s")
    args = parser.parse_args(argv)

    try:
        plot_lock(args.file, args.out, args.vdd, args.ref, args.fb, args.code,
                  args.volts_per_code, args.start)
    except WaveformError as error:
        print(f"plot_lock.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# waveform.py    Phase, pulse and power figures from ngspice wrdata
# ------------------------------------------------------------------------------
"""Measure ngspice transient output written by wrdata.

The deck must set wr_singlescale and wr_vecnames, so the file holds one header
line of vector names followed by rows of numbers with time in the first column.
Vector names are matched without regard to case, and v(node) matches node and
i(source) matches source#branch.
"""

import argparse
import operator
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np


class WaveformError(Exception):
    """Input that cannot give a trustworthy figure."""


class Pulses(NamedTuple):
    high: float
    low: float
    period: float


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def _canonical(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    if name.startswith("i(") and name.endswith(")"):
        return name[2:-1] + "#branch"
    return name


def read_waveforms(path, names):
    """Return {"time": t, name: values, ...} for the requested vectors."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")

    with path.open() as stream:
        header = stream.readline().split()
        if not header:
            raise WaveformError(f"{path}: empty file")
        if header[0].lower() != "time":
            raise WaveformError(f"{path}: first vector is {header[0]}, not time "
                                "(set wr_singlescale and wr_vecnames)")

        rows = []
        for number, line in enumerate(stream, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise WaveformError(f"{path} line {number}: {len(fields)} columns, "
                                    f"header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise WaveformError(f"{path} line {number}: not a number: "
                                    f"{line.strip()[:80]}") from None

    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two rows of data")
    data = np.array(rows)

    # reject nan and inf as garbled
    finite = np.isfinite(data).all(axis=1)
    if not finite.all():
        raise WaveformError(f"{path}: non-finite value in data row {np.argmin(finite) + 1}")

    time = data[:, 0]
    steps = np.diff(time)
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0)) + 2
        raise WaveformError(f"{path}: time does not increase at data row {row}")

    columns = {_canonical(name): index for index, name in enumerate(header)}
    result = {"time": time}
    for name in names:
        index = columns.get(_canonical(name))
        if index is None:
            raise WaveformError(f"{path}: no vector {name} (has {' '.join(header[1:])})")
        result[name] = data[:, index]
    return result


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

def worst(values, key):
    """Return the value whose key is largest."""
    values = list(values)
    if not values:
        raise WaveformError("nothing to pick a worst from")
    return max(values, key=key)


def _check_window(t, t_start, t_end):
    if not t_start < t_end:
        raise WaveformError(f"window start {t_start:g} s is not before its end {t_end:g} s")
    if t_start < t[0] or t_end > t[-1]:
        raise WaveformError(f"window {t_start:g} to {t_end:g} s is outside the record "
                            f"({t[0]:g} to {t[-1]:g} s)")


def crossings(t, v, level, edge):
    """Return the linearly interpolated times at which v crosses level."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v > level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def phase_errors(t, ref, fb, level, t_start, t_end):
    """Return fb minus the nearest ref rising edge for every fb rise in the window.

    A late fb gives a positive error. The static phase error is the mean.
    """
    _check_window(t, t_start, t_end)
    ref_edges = crossings(t, ref, level, "rise")
    fb_edges = crossings(t, fb, level, "rise")
    fb_edges = fb_edges[(fb_edges >= t_start) & (fb_edges <= t_end)]
    if ref_edges.size == 0:
        raise WaveformError(f"reference never rises through {level} V")
    if fb_edges.size == 0:
        raise WaveformError(f"feedback never rises through {level} V in the window")

    # nearest reference edge on either side
    index = np.searchsorted(ref_edges, fb_edges)
    last = ref_edges.size - 1
    before = ref_edges[np.clip(index - 1, 0, last)]
    after = ref_edges[np.clip(index, 0, last)]
    nearest = np.where(after - fb_edges < fb_edges - before, after, before)
    return fb_edges - nearest


def pulse_widths(t, v, level, t_start, t_end):
    """Return the narrowest high pulse, low pulse and rise-to-rise period in the window."""
    _check_window(t, t_start, t_end)
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    rises = rises[(rises >= t_start) & (rises <= t_end)]
    falls = falls[(falls >= t_start) & (falls <= t_end)]
    if rises.size < 2:
        raise WaveformError(f"fewer than two rising edges through {level} V in the window")

    # rises and falls alternate, so each edge pairs with the next one of the other kind
    first_fall = np.searchsorted(falls, rises[0], side="right")
    falls = falls[first_fall:]
    highs = falls[:rises.size] - rises[:falls.size]
    lows = rises[1:][:falls.size] - falls[:rises.size - 1]
    periods = np.diff(rises)
    return Pulses(high=worst(highs, key=operator.neg),
                  low=worst(lows, key=operator.neg),
                  period=worst(periods, key=operator.neg))


def mean_power(t, i_supply, vdd, t_start, t_end):
    """Return the mean power in mW delivered by a supply source in the window.

    ngspice gives a source that delivers power a negative branch current.
    """
    _check_window(t, t_start, t_end)
    t = np.asarray(t, dtype=float)
    i_supply = np.asarray(i_supply, dtype=float)

    inside = (t > t_start) & (t < t_end)
    times = np.concatenate(([t_start], t[inside], [t_end]))
    currents = np.interp(times, t, i_supply)
    charge = np.sum(0.5 * (currents[1:] + currents[:-1]) * np.diff(times))
    return -vdd * charge / (t_end - t_start) * 1e3


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _window(args, time):
    t_start = time[0] if args.t_start is None else args.t_start
    t_end = time[-1] if args.t_end is None else args.t_end
    return t_start, t_end


def _phase(args):
    waves = read_waveforms(args.file, [args.ref, args.fb])
    errors = phase_errors(waves["time"], waves[args.ref], waves[args.fb], args.level,
                          *_window(args, waves["time"]))
    static = float(np.mean(errors))
    return [("static_phase_error_ps", static * 1e12, 2),
            ("static_phase_error_abs_ps", abs(static) * 1e12, 2),
            ("worst_phase_error_ps", worst(errors, key=abs) * 1e12, 2),
            ("phase_cycles", errors.size, 0)]


def _power(args):
    waves = read_waveforms(args.file, [args.supply])
    power = mean_power(waves["time"], waves[args.supply], args.vdd,
                       *_window(args, waves["time"]))
    return [("power_mw", power, 3)]


def _pulses(args):
    waves = read_waveforms(args.file, [args.node])
    pulses = pulse_widths(waves["time"], waves[args.node], args.level,
                          *_window(args, waves["time"]))
    return [("min_pulse_ps", min(pulses.high, pulses.low) * 1e12, 2),
            ("min_high_ps", pulses.high * 1e12, 2),
            ("min_low_ps", pulses.low * 1e12, 2),
            ("min_period_ps", pulses.period * 1e12, 2)]


def _parser():
    parser = argparse.ArgumentParser(description="Figures from ngspice wrdata output.")
    commands = parser.add_subparsers(dest="command", required=True)

    phase = commands.add_parser("phase", help="static phase error of fb against ref")
    phase.add_argument("--ref", required=True)
    phase.add_argument("--fb", required=True)
    phase.add_argument("--level", type=float, required=True, help="threshold in V")
    phase.set_defaults(measure=_phase)

    power = commands.add_parser("power", help="mean power of a supply source")
    power.add_argument("--supply", required=True, help="branch current, e.g. i(vdd)")
    power.add_argument("--vdd", type=float, required=True, help="supply in V")
    power.set_defaults(measure=_power)

    pulses = commands.add_parser("pulses", help="narrowest pulse and period of a node")
    pulses.add_argument("--node", required=True)
    pulses.add_argument("--level", type=float, required=True, help="threshold in V")
    pulses.set_defaults(measure=_pulses)

    for command in (phase, power, pulses):
        command.add_argument("file")
        command.add_argument("--from", dest="t_start", type=float, help="window start in s")
        command.add_argument("--to", dest="t_end", type=float, help="window end in s")
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        figures = args.measure(args)
    except WaveformError as error:
        print(f"waveform.py: {error}", file=sys.stderr)
        return 1

    for name, value, decimals in figures:
        print(f"{name} = {value:.{decimals}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

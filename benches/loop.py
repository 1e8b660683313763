#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py    Closed-loop bench at 800 MHz
# ------------------------------------------------------------------------------
"""Closed-loop bench of Aegdel at 800 MHz, run by signoff at each corner."""

import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model  # noqa: E402
import model_measure  # noqa: E402
import numpy as np  # noqa: E402
import waveform  # noqa: E402
from ngspice_run import BenchError, figures_from, fill, run_ngspice, wait_cpu  # noqa: E402,F401

FREQUENCY = 800e6
PERIOD = 1.0 / FREQUENCY
DIVIDE = 8
HEADROOM_TAPS = 4
DEAD_ZONE_PS = 8.0
SETTLE_US = 1.2
WINDOW_CYCLES = 11
RESET_NS = 5.0

# start of the settling run, in fine steps beyond the wider side's edge,
# and the tree trim of the probe run that sets it
START_STEPS = 3
START_FROM = 2.5
START_TO = 3.0
START_BEST = 2.75
TRIM_PROBE = 20e-15

# check codes lie this many fine steps beyond each side's edge
CHECK_MARGIN_STEPS = 2

# open-loop holds, in input periods: the first covers the gate's opening,
# the first load toggle and its capture, a tap move the path up to tap 16 at
# ss (about 5 ns), a fine move the path at the lock tap
FIRST_HOLD = 12
TAP_HOLD = 7
FINE_HOLD = 5
CURVE_CODES = [0, 8, 16, 24, 32]

# The tap select captures use_odd and the fine bus two or three periods
# after a load toggle, so the first code is loaded by a toggle once the line
# runs, and every later code launches its latched pins and the toggle
# LATCH_LEAD periods before its hold starts. The capture then falls in the
# hold's first period, after the last phase of the code before it was read.
FIRST_LOAD = 6
LATCH_LEAD = 2

# check run: two cases in one transient, two decisions each; the second
# case's code crosses the path (about 3 ns at ss) in CHECK_SETTLE periods
CHECK_HOLDS = [29, 24]
CHECK_FIRST_CLEAR = 5
CHECK_SETTLE = 7

# dead-zone sweep: errors at the pins from late to early across the whole
# zone, each held three periods after a start-up of eight
SIDE_ERRORS = list(range(22, -23, -1))
SIDE_HOLD = 3
SIDE_START = 8


def bus(name, width):
    return [f"{name}{index}" for index in range(width)]


def common_fields(setup):
    return {"header": setup.header, "netlist": setup.netlist, "root": ROOT, "vdd": setup.vdd}


CODE_PINS = bus("even", 5) + bus("odd", 5) + ["use_odd", "gate_en"] + bus("fine", 6)
LATCHED_PINS = ["use_odd"] + bus("fine", 6)


def fine_bits(fine_count):
    """Fine bus of a code: binary on bits 0 to 4, all six bits at 32."""
    if not 0 <= fine_count <= 32:
        raise BenchError(f"fine code {fine_count} outside 0 to 32")
    return 0b111111 if fine_count == 32 else fine_count


def code_levels(tap, fine_count, vdd):
    """DC levels of every code pin for an open-loop run."""
    even = tap // 2
    odd = tap // 2 if tap % 2 else max(tap // 2 - 1, 0)
    levels = {"gate_en": vdd, "use_odd": vdd if tap % 2 else 0.0}
    for bit in range(5):
        levels[f"even{bit}"] = vdd if (even >> bit) & 1 else 0.0
        levels[f"odd{bit}"] = vdd if (odd >> bit) & 1 else 0.0
    bits = fine_bits(fine_count)
    for bit in range(6):
        levels[f"fine{bit}"] = vdd if (bits >> bit) & 1 else 0.0
    return levels


# ------------------------------------------------------------------------------
# Open loop: phase at the pins for a static code
# ------------------------------------------------------------------------------

def code_holds(codes, first=FIRST_HOLD):
    """Periods to hold each code: long at start, longer after a tap move."""
    holds = [first]
    for (tap_before, _), (tap, _) in zip(codes, codes[1:]):
        holds.append(TAP_HOLD if tap != tap_before else FINE_HOLD)
    return holds


def code_sources(codes, holds, vdd):
    """A PWL source on every code pin stepping through the codes, and the
    load toggle: once after the line runs, then with every later code."""
    ramp = 50e-12
    if holds[0] < FIRST_LOAD + 6 or min(holds[1:], default=LATCH_LEAD + 1) <= LATCH_LEAD:
        raise BenchError(f"holds {holds} leave no time to capture a code")
    changes = np.cumsum(holds)[:-1] * PERIOD + PERIOD / 2
    launches = changes - LATCH_LEAD * PERIOD
    lines = ["* stepped codes"]
    levels = [code_levels(tap, fine_count, vdd) for tap, fine_count in codes]
    for pin in levels[0]:
        times = launches if pin in LATCHED_PINS else changes
        points = [(0.0, levels[0][pin])]
        for time, before, after in zip(times, levels, levels[1:]):
            if after[pin] != before[pin]:
                points += [(time, before[pin]), (time + ramp, after[pin])]
        if len(points) == 1:
            lines.append(f"Vcode_{pin} {pin}_src 0 {points[0][1]}")
        else:
            pwl = " ".join(f"{time:.4e} {level}" for time, level in points)
            lines.append(f"Vcode_{pin} {pin}_src 0 pwl({pwl})")

    level = 0.0
    points = [(0.0, level)]
    for time in [FIRST_LOAD * PERIOD] + list(launches):
        points += [(time, level), (time + ramp, vdd - level)]
        level = vdd - level
    pwl = " ".join(f"{time:.4e} {value}" for time, value in points)
    lines.append(f"Vcode_load load_src 0 pwl({pwl})")
    return "\n".join(lines) + "\n"


def segment_phases(t, clk_in, clk_fb, level, ends):
    """clk_fb minus clk_in at the last clk_fb rise before each end, in [0, T).

    Each hold must end with a feedback edge inside its last period and a
    clk_in edge before it, otherwise the code's phase was never seen."""
    inputs = waveform.crossings(t, clk_in, level, "rise")
    leaves = waveform.crossings(t, clk_fb, level, "rise")
    phases = []
    for end in ends:
        last = leaves[leaves < end]
        if last.size == 0 or last[-1] < end - 1.5 * PERIOD:
            raise BenchError(f"open loop: no clk_fb edge in the period before {end * 1e9:.2f} ns")
        before = inputs[inputs <= last[-1]]
        if before.size == 0:
            raise BenchError(f"open loop: no clk_in edge before {last[-1] * 1e9:.2f} ns")
        phases.append(((last[-1] - before[-1]) % PERIOD) * 1e12)
    return phases


CODE_VECTORS = ["v(clk_in)", "v(clk_fb)", "v(clk_out)", "v(clk_div)", "v(lead)", "v(lag)", "i(vdd)"]


def run_codes(setup, codes, holds, name, clear):
    """One transient of the whole IP stepping through the codes, with the
    first clear toggle at clear seconds; the waveforms and the hold ends."""
    ends = np.cumsum(holds) * PERIOD + PERIOD / 2
    sources = setup.folder / f"{name}_codes.spice"
    sources.write_text(code_sources(codes, holds, setup.vdd))
    deck = fill("loop_codes.sp", **common_fields(setup), codes=sources, clear=f"{clear:.4e}",
                stop=f"{ends[-1]:.4e}", waves=f"{name}.txt")
    text = run_ngspice(setup, deck, name)
    figures_from(text, ["codes_done"], name)
    return waveform.read_waveforms(setup.folder / f"{name}.txt", CODE_VECTORS), ends


def open_loop_phases(setup, codes, name):
    """Phase at the pins, in [0, T) ps, for each (tap, fine) code, from one
    transient of the whole transistor path that steps through the codes."""
    data, ends = run_codes(setup, codes, code_holds(codes), name, clear=1.0)
    phases = segment_phases(data["time"], data["v(clk_in)"], data["v(clk_fb)"], setup.vdd / 2, ends)
    return dict(zip(codes, phases))


def fold(value_ps):
    period_ps = PERIOD * 1e12
    return (value_ps + period_ps / 2) % period_ps - period_ps / 2


def fit_line(setup):
    """Delay at fine code 0 along the line, unwrapped, and the fine step."""
    period_ps = PERIOD * 1e12
    taps = [0, 4, 16]
    codes = [(0, 0), (0, 32)] + [(tap, 0) for tap in taps[1:]]
    phases = open_loop_phases(setup, codes, "open_loop")

    fine_step = (phases[(0, 32)] - phases[(0, 0)]) % period_ps / 32
    coarse_step = (phases[(4, 0)] - phases[(0, 0)]) % period_ps / 4
    if not (0.5 < fine_step < 20 and 20 < coarse_step < 250):
        raise BenchError(f"open loop: fine step {fine_step:.2f} ps, coarse step "
                         f"{coarse_step:.2f} ps out of any sane range")

    # unwrap the phase along the line with the local step as a guide
    delay = {0: phases[(0, 0)]}
    for before, tap in zip(taps, taps[1:]):
        guess = delay[before] + (tap - before) * coarse_step
        delay[tap] = guess + fold(phases[(tap, 0)] - guess)
        coarse_step_here = (delay[tap] - delay[before]) / (tap - before)
        if not 20 < coarse_step_here < 250:
            raise BenchError(f"open loop: coarse step {coarse_step_here:.1f} ps between taps "
                             f"{before} and {tap}")
    print("# open loop: delay at fine 0, " + ", ".join(f"tap {tap} {value:.1f} ps" for tap, value in delay.items())
          + f"; fine step {fine_step:.3f} ps")
    return {"delay": delay, "fine_step": fine_step, "coarse_step": coarse_step}


def delay_at(fit, tap, fine):
    """Fitted delay at the pins, piecewise linear in the tap."""
    delay = fit["delay"]
    taps = sorted(delay)
    low, high = taps[-2], taps[-1]
    for left, right in zip(taps, taps[1:]):
        if tap <= right:
            low, high = left, right
            break
    slope = (delay[high] - delay[low]) / (high - low)
    return delay[low] + (tap - low) * slope + fine * fit["fine_step"]


def lock_code(fit):
    """Lock code (tap, fine) at the first whole period that keeps the headroom."""
    period_ps = PERIOD * 1e12
    fine_step, coarse_step = fit["fine_step"], fit["coarse_step"]

    # first whole period reached with the headroom kept at tap 0
    for periods in range(1, 10):
        target = periods * period_ps
        tap = max(t for t in range(64) if delay_at(fit, t, 16) <= target + 0.5 * coarse_step) \
            if delay_at(fit, 0, 16) <= target + 0.5 * coarse_step else 0
        if tap >= HEADROOM_TAPS:
            break
    if tap > 63 - HEADROOM_TAPS:
        raise BenchError(f"open loop: lock tap {tap} beyond the line")
    fine = 16 + (target - delay_at(fit, tap, 16)) / fine_step

    # The run starts early of the lock point, so a point too near fine 0 is
    # taken one tap lower, where the fine code has room on both sides.
    margin = START_STEPS + math.ceil(DEAD_ZONE_PS / fine_step)
    if fine < margin and tap - 1 >= HEADROOM_TAPS:
        lower = fine + (delay_at(fit, tap, 0) - delay_at(fit, tap - 1, 0)) / fine_step
        if lower <= 32:
            tap, fine = tap - 1, lower
    if not 0 <= fine <= 32:
        raise BenchError(f"open loop: fine lock point {fine:.1f} outside the range at tap {tap}")
    return tap, fine


# ------------------------------------------------------------------------------
# Fine curves at the lock point
# ------------------------------------------------------------------------------

class FineCurve:
    """Measured phase at the pins against fine code at one tap.

    The phases are unwrapped along the code and placed within half a period
    of the lock point, so a negative phase means clk_fb early at the pins."""

    def __init__(self, tap, codes, phases):
        period_ps = PERIOD * 1e12
        unwrapped = [fold(phases[0])]
        for before, value in zip(phases, phases[1:]):
            unwrapped.append(unwrapped[-1] + fold(value - before))
        middle = (unwrapped[0] + unwrapped[-1]) / 2
        shift = middle - fold(middle)
        self.tap = tap
        self.codes = np.asarray(codes, dtype=float)
        self.phases = np.asarray(unwrapped) - shift
        steps = np.diff(self.phases)
        if (steps <= 0).any() or self.phases[-1] - self.phases[0] > period_ps / 2:
            raise BenchError(f"open loop: fine curve at tap {tap} is not monotonic "
                             f"({', '.join(f'{value:.1f}' for value in self.phases)} ps)")

    def phase(self, fine):
        return float(np.interp(fine, self.codes, self.phases))

    def step(self, fine):
        """Local fine step in ps, from the measured segment around the code."""
        index = int(np.clip(np.searchsorted(self.codes, fine, side="right") - 1, 0, len(self.codes) - 2))
        return float((self.phases[index + 1] - self.phases[index])
                     / (self.codes[index + 1] - self.codes[index]))

    def lock_fine(self):
        """Fine code at which the phase at the pins is zero, or None."""
        if not self.phases[0] <= 0.0 <= self.phases[-1]:
            return None
        return float(np.interp(0.0, self.phases, self.codes))


def lock_curves(setup, tap, fine_estimate):
    """Fine curves at the fitted lock tap and at its neighbour on the side the
    lock point leans to, from one stepped open-loop transient."""
    other = tap + 1 if fine_estimate > 16 else tap - 1
    other = min(max(other, 0), 63)
    codes = [(tap, fine) for fine in CURVE_CODES] + [(other, fine) for fine in CURVE_CODES]
    phases = open_loop_phases(setup, codes, "lock_curves")
    curves = {}
    for curve_tap in (tap, other):
        curves[curve_tap] = FineCurve(curve_tap, CURVE_CODES,
                                      [phases[(curve_tap, fine)] for fine in CURVE_CODES])
        print(f"# fine curve at tap {curve_tap}: "
              + ", ".join(f"{int(fine)} {value:+.1f}" for fine, value
                          in zip(curves[curve_tap].codes, curves[curve_tap].phases)) + " ps")
    return curves




# ------------------------------------------------------------------------------
# Start, check codes and K from the fine curves
# ------------------------------------------------------------------------------

def settling_start(curves, sides):
    """Start code on the side where the offset widens the zone, so the loop
    makes exactly START_STEPS moves. The edge is the innermost error that
    still decides, so a start d steps beyond it moves while d - moves >= 0.
    Integer codes rarely lie START_BEST steps out, so the code is taken
    whose distance a later tree (clk_fb later at the pins) brings to
    START_BEST with less than one step of trim, the least trim first."""
    name = "lead" if abs(sides["lead"]) >= abs(sides["lag"]) else "lag"
    sign = 1 if name == "lead" else -1
    edge = sides[name]
    choices = []
    for tap, curve in curves.items():
        if curve.lock_fine() is None:
            continue
        for fine in range(33):
            step = curve.step(fine)
            distance = sign * (curve.phase(fine) - edge) / step
            trim_ps = sign * (START_BEST - distance) * step
            final = fine - sign * START_STEPS
            if 0.0 <= trim_ps < step and 0 <= final <= 32:
                choices.append((trim_ps, tap, fine, distance, step))
    if not choices:
        raise BenchError(f"open loop: no code lies within one fine step of {START_BEST} steps "
                         f"beyond the {name} edge at a tap with its lock point in range")
    trim_ps, tap, fine, distance, step = min(choices)
    return {"tap": tap, "fine": fine, "untrimmed": distance, "trim_ps": trim_ps, "step": step,
            "sign": sign, "side": name, "lock_fine": curves[tap].lock_fine()}


def trimmed_distance(start, added_ps):
    """Start distance in fine steps once the tree is later by added_ps."""
    return start["untrimmed"] + start["sign"] * added_ps / start["step"]


def check_codes(curves, tap, fine_lock, sides):
    """Nearest codes whose measured phase lies CHECK_MARGIN_STEPS fine steps
    beyond each side's edge, and the two bounds they were placed by."""
    margin = CHECK_MARGIN_STEPS * curves[tap].step(fine_lock)
    bounds = (sides["lag"] - margin, sides["lead"] + margin)
    candidates = [(curve.phase(fine), curve_tap, fine)
                  for curve_tap, curve in curves.items() for fine in range(33)]
    early = [candidate for candidate in candidates if candidate[0] <= bounds[0]]
    late = [candidate for candidate in candidates if candidate[0] >= bounds[1]]
    if not early or not late:
        raise BenchError(f"open loop: no measured code below {bounds[0]:.1f} ps and above "
                         f"{bounds[1]:.1f} ps")
    return [max(early), min(late)], bounds


def handoff_k(curves):
    """Fine steps in one coarse step: the phase between the two measured taps
    at fine 0 over the mean fine step of the lower tap. The tap select's
    delay depends on the tap's place in its gates, so this holds for this
    pair of taps alone."""
    low, high = sorted(curves)
    if high - low != 1:
        raise BenchError(f"open loop: curves at taps {low} and {high} are not neighbours")
    coarse = fold(curves[high].phase(0) - curves[low].phase(0))
    fine_range = curves[low].phase(32) - curves[low].phase(0)
    k_value = int(round(32 * coarse / fine_range))
    if not 4 <= k_value <= 60:
        raise BenchError(f"open loop: K of {k_value} from a coarse step of {coarse:.1f} ps "
                         f"and a fine range of {fine_range:.1f} ps")
    return k_value


def fine_at_tap(curve, shape_ps=None):
    """Fine curve at the curve's tap, relative to code 0, at every code.
    Between the measured codes it follows the shape of an every-code curve
    (measured at another tap) scaled to each measured segment, or a straight
    line where no shape is given or the shape is flat."""
    codes = [int(code) for code in curve.codes]
    fine_ps = []
    for code in range(33):
        index = min(max(np.searchsorted(codes, code, side="right") - 1, 0), len(codes) - 2)
        low, high = codes[index], codes[index + 1]
        rise = curve.phases[index + 1] - curve.phases[index]
        if shape_ps is not None and shape_ps[high] != shape_ps[low]:
            part = (shape_ps[code] - shape_ps[low]) / (shape_ps[high] - shape_ps[low])
        else:
            part = (code - low) / (high - low)
        fine_ps.append(curve.phases[index] + part * rise - curve.phases[0])
    return fine_ps


def fit_with_curve(fit, curves, tap, shape_ps=None):
    """The fit with the measured delays at the curve taps and the measured
    fine curve at the settling tap."""
    delay = dict(fit["delay"])
    for curve_tap, curve in curves.items():
        guess = delay_at(fit, curve_tap, 0)
        delay[curve_tap] = guess + fold(curve.phase(0) - guess)
    return {**fit, "delay": delay, "fine_ps": fine_at_tap(curves[tap], shape_ps)}


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

def compile_logic(setup, name, tap, fine, k_value, top):
    """Compile the co-simulated logic with this run's preset."""
    preset = setup.folder / f"{name}_preset.svh"
    preset.write_text("// Preset written by loop.py for this run\n"
                      f"`define PRESET_COARSE {tap}\n"
                      f"`define PRESET_FINE   {fine}\n"
                      f"`define PRESET_K      {k_value}\n")
    sources = [str(ROOT / path) for path in top]
    sources += sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    command = (["iverilog", "-g2012", f"-I{ROOT / 'tb'}", f"-I{setup.folder}",
                f"-DPRESET_FILE=\"{preset}\""]
               + ["-o", str(setup.folder / f"{name}.vvp")] + sources)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog: " + result.stderr.strip())




def tree_delay(setup, trim):
    """Tree delay from the start of a driver's input ramp, the same with
    trim farads on the tree's first branch, and the first clk_in edge."""
    deck = fill("loop_tree.sp", **common_fields(setup), trim=f"{trim:.4e}")
    text = run_ngspice(setup, deck, "tree_delay")
    values = figures_from(text, ["tree_ps", "trimmed_ps", "edge0_ps"], "tree_delay")
    return values["tree_ps"], values["trimmed_ps"], values["edge0_ps"]


def tree_trim(setup, wanted_ps):
    """Trim capacitance that makes the tree later by wanted_ps, from the
    slope of one probe run, and the delay it adds in a second run."""
    tree_ps, probe_ps, edge0_ps = tree_delay(setup, TRIM_PROBE)
    slope = (probe_ps - tree_ps) / TRIM_PROBE
    if slope <= 0:
        raise BenchError(f"tree trim: {TRIM_PROBE * 1e15:.0f} fF moved the tree by "
                         f"{probe_ps - tree_ps:+.2f} ps")
    trim = wanted_ps / slope
    tree_ps, trimmed_ps, edge0_ps = tree_delay(setup, trim)
    return trim, tree_ps, trimmed_ps - tree_ps, edge0_ps


LOGIC_TOP = ["tb/settling_cosim.sv", "tb/logic_cosim.sv", "model/line_fit_model.sv",
             "model/divider_model.sv"]
LOOP_VECTORS = ["v(clk_in)", "v(clk_fb)", "v(code_mon)", "v(tap_mon)", "v(locked_a)", "v(clk_div)", "i(vdd)"]


def settling_run(setup, tap, fine, k_value, stop, trim):
    compile_logic(setup, "settling", tap, fine, k_value, LOGIC_TOP)
    deck = fill("loop_settling.sp", **common_fields(setup), half=setup.vdd / 2, trim=f"{trim:.4e}",
                reset=f"{RESET_NS}n", released=f"{RESET_NS + 0.1}n", vvp="settling.vvp",
                stop=f"{stop:.4e}", window=f"{WINDOW_CYCLES * DIVIDE * PERIOD:.4e}",
                waves="settling.txt")
    text = run_ngspice(setup, deck, "settling")
    figures_from(text, ["settling_done"], "settling")
    return waveform.read_waveforms(setup.folder / "settling.txt", LOOP_VECTORS)

def write_line_fit(setup, fit, tree_ps, edge0_ps):
    """line_fit.svh: the forward path from the open-loop runs, less the tree."""
    period_ps = PERIOD * 1e12
    taps = sorted(fit["delay"])
    shifted = {tap: fit["delay"][tap] - tree_ps for tap in taps}
    lowest = min(shifted.values())
    lift = period_ps * math.ceil(max(0.0, -lowest + 50.0) / period_ps)
    shifted = {tap: value + lift for tap, value in shifted.items()}

    pieces = []
    for low, high in zip(taps, taps[1:]):
        slope = (shifted[high] - shifted[low]) / (high - low)
        pieces.append((high, f"({shifted[low] / 1000:.6f} + ((tap) - {low}) * {slope / 1000:.7f})"))
    expression = pieces[-1][1]
    for high, piece in reversed(pieces[:-1]):
        expression = f"((tap) < {high} ? {piece} : {expression})"
    (setup.folder / "line_fit.svh").write_text(
        "// Forward path fitted by loop.py to this corner's open-loop runs\n"
        f"`define FIT_PERIOD_NS {PERIOD * 1e9:.6f}\n"
        f"`define FIT_EDGE0_NS {edge0_ps / 1000:.6f}\n"
        f"`define FIT_FINE_NS(count) {fine_expression(fit['fine_ps'])}\n"
        f"`define FIT_DELAY_NS(tap) {expression}\n")


def fine_expression(fine_ps):
    """Measured fine curve as a nested conditional on the unit count."""
    expression = f"{fine_ps[-1] / 1000:.7f}"
    for count in reversed(range(len(fine_ps) - 1)):
        expression = f"((count) == {count} ? {fine_ps[count] / 1000:.7f} : {expression})"
    return expression


def settled(setup, data, k_value):
    """Lock, code and phase error over the run's last window."""
    t = data["time"]
    stop = float(t[-1])
    start = stop - WINDOW_CYCLES * DIVIDE * PERIOD
    level = setup.vdd / 2
    window = (t >= start) & (t <= stop)
    codes = data["v(code_mon)"][window]
    code_moved = float(codes.max() - codes.min())
    lock_flag = data["v(locked_a)"][-1] > level
    errors = waveform.phase_errors(t, data["v(clk_in)"], data["v(clk_fb)"], level, start, stop)
    final_code = int(round(float(data["v(code_mon)"][-1])))
    final_tap = int(round(float(data["v(tap_mon)"][-1])))
    return {
        "locked": 1 if lock_flag and code_moved <= 1.5 else 0,
        "lock_flag": int(lock_flag),
        "code_moved": code_moved,
        "signed_error_ps": float(errors.mean()) * 1e12,
        "static_error_ps": abs(float(errors.mean())) * 1e12,
        "tap": final_tap,
        "fine": final_code - final_tap * k_value,
        "end_ns": stop * 1e9,
        "power_mw": waveform.mean_power(t, data["i(vdd)"], setup.vdd, start, stop),
    }



# ------------------------------------------------------------------------------
# Dead-zone sides at the pins
# ------------------------------------------------------------------------------

SIDE_VECTORS = ["v(clk_in)", "v(clk_fb)", "v(lead)", "v(lag)"]


def side_shifts():
    """PWL points of the feedback shift: each error from its first period on,
    changed a quarter period before that period's edges."""
    points = [(0.0, SIDE_ERRORS[0])]
    for index, (before, after) in enumerate(zip(SIDE_ERRORS, SIDE_ERRORS[1:]), start=1):
        change = (SIDE_START + SIDE_HOLD * index - 0.25) * PERIOD
        points += [(change, before), (change + 20e-12, after)]
    return points


def side_records(data, level):
    """Mean error at the pins and decision (+1 lead, -1 lag, 0 neither or
    both) of each swept error. The latches are cleared at the start of each
    error's first period and read at the end of its third."""
    t = data["time"]
    records = []
    for index in range(len(SIDE_ERRORS)):
        first = SIDE_START + SIDE_HOLD * index
        start, read = first * PERIOD, (first + 2.9) * PERIOD
        errors = waveform.phase_errors(t, data["v(clk_in)"], data["v(clk_fb)"], level, start, read)
        lead = np.interp(read, t, data["v(lead)"]) > level
        lag = np.interp(read, t, data["v(lag)"]) > level
        records.append((float(errors.mean()) * 1e12, int(lead and not lag) - int(lag and not lead)))
    return records


def side_edges(records):
    """Edge of each side at the pins: the innermost error of the run of lead
    decisions from the late end of the sweep, and of lag decisions from the
    early end, with the count of decisions found between them."""
    if len(records) != len(SIDE_ERRORS):
        raise BenchError(f"dead-zone sweep: {len(records)} records for {len(SIDE_ERRORS)} errors")
    decisions = [decision for _, decision in records]
    lead_run = next((index for index, value in enumerate(decisions) if value != 1), len(records))
    lag_run = next((index for index, value in enumerate(reversed(decisions)) if value != -1), len(records))
    if lead_run == 0 or lag_run == 0:
        raise BenchError("dead-zone sweep: no decision at an end of the sweep "
                         f"({records[0][0]:+.1f} or {records[-1][0]:+.1f} ps)")
    # A marginal decision next to an edge can flip from cycle to cycle, so
    # decisions between the two runs are counted, not taken as the edge.
    middle = decisions[lead_run:len(records) - lag_run]
    edges = {"lead": records[lead_run - 1][0], "lag": records[len(records) - lag_run][0],
             "stray": sum(1 for value in middle if value != 0)}
    if edges["lead"] <= edges["lag"]:
        raise BenchError(f"dead-zone sweep: lead edge {edges['lead']:+.1f} ps not above "
                         f"lag edge {edges['lag']:+.1f} ps")
    return edges


def dead_zone_sides(setup):
    """Both sides of the dead zone at the pins, with fb through the tree's leaf."""
    stop = (SIDE_START + SIDE_HOLD * len(SIDE_ERRORS)) * PERIOD
    points = " ".join(f"{time:.4e} {value}" for time, value in side_shifts())
    deck = fill("loop_sides.sp", **common_fields(setup), shifts=points,
                clear=f"{SIDE_START * PERIOD:.4e}", stop=f"{stop:.4e}", waves="sides.txt")
    text = run_ngspice(setup, deck, "sides")
    figures_from(text, ["sides_done"], "sides")
    data = waveform.read_waveforms(setup.folder / "sides.txt", SIDE_VECTORS)
    edges = side_edges(side_records(data, setup.vdd / 2))
    print(f"# dead zone at the pins: lead from {edges['lead']:+.1f} ps, lag from {edges['lag']:+.1f} ps, "
          f"{edges['stray']} decisions between them")
    return edges



# ------------------------------------------------------------------------------
# Step response for the model's agreement
# ------------------------------------------------------------------------------

MOVE_MERGE = 1e-9
PHASE_SETTLE = 4e-9
PHASE_SPAN = 8e-9


def settling_response(setup, data, preset_code):
    """Code moves after the preset is loaded, and the phase at the pins at
    every clk_fb edge, with time counted from the load. The code bits reach
    the monitor through bridges of their own, so changes within MOVE_MERGE
    of each other are one move."""
    t = data["time"]
    code = data["v(code_mon)"]
    loaded = np.flatnonzero(np.abs(code - preset_code) < 0.5)
    if loaded.size == 0:
        raise BenchError(f"settling run: the preset code {preset_code} never reached the monitor")
    t_load = t[loaded[0]]
    after = t >= t_load
    times = t[after]
    rounded = np.round(code[after])
    moves = merged_moves(times[np.flatnonzero(np.diff(rounded) != 0) + 1])
    level = setup.vdd / 2
    edges = waveform.crossings(t, data["v(clk_fb)"], level, "rise")
    edges = edges[(edges >= t_load) & (edges <= t[-1])]
    errors = waveform.phase_errors(t, data["v(clk_in)"], data["v(clk_fb)"], level, t_load, t[-1])
    return np.asarray(moves) - t_load, edges - t_load, errors


def merged_moves(changes):
    """Code changes closer than MOVE_MERGE to the one before are one move."""
    moves = []
    for change in changes:
        if not moves or change - moves[-1] > MOVE_MERGE:
            moves.append(change)
    return moves


def step_response(moves, phase_times, phases, count=START_STEPS):
    """Time of the count-th move, and the change of the phase at the pins
    from after the preset has crossed the path to after the count-th move
    has, with time counted from the load."""
    moves = np.asarray(moves)
    phase_times = np.asarray(phase_times)
    phases = np.asarray(phases)
    if len(moves) < count:
        raise BenchError(f"step response: {len(moves)} code moves, {count} wanted")
    first, last = moves[0], moves[count - 1]
    before = phases[(phase_times > PHASE_SETTLE) & (phase_times < first)]
    after = phases[(phase_times > last + PHASE_SETTLE) & (phase_times < last + PHASE_SETTLE + PHASE_SPAN)]
    if before.size == 0 or after.size == 0:
        raise BenchError("step response: no clk_fb edge before the first move or after the last")
    return float(last), float(after.mean() - before.mean())


def model_error(transistor, model):
    """Errors of the model against the transistors, in percent, in the time
    of the third move and in the phase change up to it, and the larger."""
    (time_t, change_t), (time_m, change_m) = transistor, model
    if time_t <= 0 or change_t == 0:
        raise BenchError("model agreement: the transistor run made no step")
    time_pct = abs(time_m - time_t) / time_t * 100
    phase_pct = abs(change_m - change_t) / abs(change_t) * 100
    return {"model_error_pct": max(time_pct, phase_pct), "model_time_error_pct": time_pct,
            "model_phase_error_pct": phase_pct}


def model_blocks(setup):
    """The model bench's block runs at this corner, in a folder of their own.
    The phase step has no drift, so the runs at 40 C either side are left
    out."""
    blocks = model.Setup(header=setup.header, netlist=setup.netlist,
                         folder=setup.folder / "model_blocks", vdd=setup.vdd,
                         temperature=os.environ.get("SIGNOFF_TEMP"),
                         corner=os.environ.get("SIGNOFF_CORNER"), drift=False)
    parameters = model.block_runs(blocks)
    setup.cpu.update({f"model_{name}": seconds for name, seconds in blocks.cpu.items()})
    return parameters


def model_agreement(setup, parameters, tap, fine, k_value, response):
    """The model on the settling run's phase step. Its tree is first shifted
    so that the phase at the pins at the preset equals the transistor run's,
    then the time of the third move and the phase change up to it are
    compared."""
    moves, times, errors = response
    phases = errors * 1e12
    transistor = step_response(moves, times, phases)
    settled = (times > PHASE_SETTLE) & (times < moves[0])
    folder = setup.folder / "model_step"
    folder.mkdir(exist_ok=True)
    tree_ns = parameters["tree_ns"][1]

    probe = model.model_phase_step(folder, parameters, tap, fine, k_value, tree_ns,
                                   stop_ns=moves[0] * 1e9)
    probe_times = np.array([time for time, _ in probe["phases"]]) * 1e-9
    probe_phases = np.array([phase for _, phase in probe["phases"]])
    probe_settled = probe_phases[probe_times > PHASE_SETTLE]
    if probe_settled.size == 0:
        raise BenchError("model agreement: no model clk_fb edge before the first move")
    shift_ps = float(phases[settled].mean() - probe_settled.mean())

    stop = transistor[0] + PHASE_SETTLE + PHASE_SPAN + 10e-9
    record = model.model_phase_step(folder, parameters, tap, fine, k_value,
                                    tree_ns + shift_ps / 1000, stop_ns=stop * 1e9)
    model_moves = merged_moves([time * 1e-9 for time, _, _ in record["moves"] if time > 0])
    model_times = np.array([time for time, _ in record["phases"]]) * 1e-9
    model_phases = np.array([phase for _, phase in record["phases"]])
    modelled = step_response(model_moves, model_times, model_phases)
    return {**model_error(transistor, modelled),
            "settling_third_move_ns": transistor[0] * 1e9,
            "settling_phase_change_ps": transistor[1],
            "model_third_move_ns": modelled[0] * 1e9,
            "model_phase_change_ps": modelled[1],
            "model_tree_shift_ps": shift_ps}


# ------------------------------------------------------------------------------
# Check run
# ------------------------------------------------------------------------------

def check_schedule():
    """Window and decision reads of each check case, in seconds. The clear
    toggles every divided cycle from CHECK_FIRST_CLEAR; a case's window opens
    at the first toggle after its code has crossed the path, and it reads the
    latches before every toggle up to the end of its hold."""
    clears = CHECK_FIRST_CLEAR + DIVIDE * np.arange(0, sum(CHECK_HOLDS) // DIVIDE + 2)
    schedule = []
    begin = 0
    for index, hold in enumerate(CHECK_HOLDS):
        settle = FIRST_HOLD if index == 0 else CHECK_SETTLE
        end = begin + hold
        opens = clears[clears >= begin + 0.5 + settle]
        reads = clears[(clears > opens[0]) & (clears <= end)]
        schedule.append((opens[0] * PERIOD, end * PERIOD, reads * PERIOD))
        begin = end
    return schedule


def checked(setup, data, start, stop, reads, sides):
    """Counts, decisions and power of one check case in its window.

    The expected decision follows the case's own phase error at the pins
    against the measured edges: lead at or beyond the lead edge (clk_fb late,
    the line must shorten), lag at or beyond the lag edge. A case between
    the edges lies in the dead zone, shows nothing and is not right."""
    t = data["time"]
    level = setup.vdd / 2

    # every input edge reaches the output and the leaf
    inputs = waveform.crossings(t, data["v(clk_in)"], level, "rise")
    outputs = waveform.crossings(t, data["v(clk_out)"], level, "rise")
    leaves = waveform.crossings(t, data["v(clk_fb)"], level, "rise")
    window = lambda edges: int(((edges >= start) & (edges <= stop - PERIOD)).sum())
    counted = window(inputs) == window(outputs) == window(leaves) and window(inputs) > 0

    divided = waveform.crossings(t, data["v(clk_div)"], level, "rise")
    divided = divided[(divided >= start) & (divided <= stop)]
    if len(divided) < 2:
        raise BenchError("check run: fewer than two clk_div edges in the window")
    ratio = float(np.mean(np.diff(divided)) / PERIOD)

    # decisions as the logic samples them, just before each clear
    if len(reads) == 0:
        raise BenchError("check run: no decision read in the window")
    sample = np.asarray(reads) - 0.1e-9
    lead = np.interp(sample, t, data["v(lead)"]) > level
    lag = np.interp(sample, t, data["v(lag)"]) > level
    decisions = np.where(lead & ~lag, 1, np.where(lag & ~lead, -1, 0))

    errors = waveform.phase_errors(t, data["v(clk_in)"], data["v(clk_fb)"], level, start, stop)
    error_ps = float(errors.mean()) * 1e12
    expected = 1 if error_ps >= sides["lead"] else -1 if error_ps <= sides["lag"] else 0
    outside = expected != 0
    right = counted and outside and abs(ratio - DIVIDE) < 0.01 and bool((decisions == expected).all())
    return {
        "counted": int(counted),
        "ratio": ratio,
        "decisions": decisions.tolist(),
        "expected": expected,
        "outside": int(outside),
        "right": int(right),
        "error_ps": error_ps,
        "power_mw": waveform.mean_power(t, data["i(vdd)"], setup.vdd, start, stop),
    }


def check_run(setup, cases, sides):
    """Every block on transistors at the two placed codes, in one transient."""
    codes = [(tap, fine) for _, tap, fine in cases]
    data, _ = run_codes(setup, codes, CHECK_HOLDS, "check", clear=CHECK_FIRST_CLEAR * PERIOD)
    results = []
    return [checked(setup, data, start, stop, reads, sides) for start, stop, reads in check_schedule()]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

class Setup:
    def __init__(self, arguments):
        self.header = arguments.header or os.environ.get("SIGNOFF_HEADER")
        self.netlist = arguments.netlist or os.environ.get("SIGNOFF_NETLIST")
        folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
        vdd = arguments.vdd or os.environ.get("SIGNOFF_VDD")
        if not (self.header and self.netlist and folder and vdd):
            raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD must be set")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = float(vdd)
        self.timeout = arguments.timeout_minutes * 60
        self.cpu = {}
        self.reversals = {}


def two_runs(setup, arguments):
    # The sweep of the dead zone and the model's block runs need nothing
    # else, so they run beside the open-loop runs.
    pool = ThreadPoolExecutor(max_workers=2)
    sides_job = pool.submit(dead_zone_sides, setup)
    blocks_job = pool.submit(model_blocks, setup)
    fit = fit_line(setup)
    sides = sides_job.result()
    fit_tap, fit_fine = lock_code(fit)
    curves = lock_curves(setup, fit_tap, fit_fine)
    start = settling_start(curves, sides)
    tap, fine_lock = start["tap"], start["lock_fine"]
    step = curves[tap].step(fine_lock)
    k_value = handoff_k(curves)
    cases, bounds = check_codes(curves, tap, fine_lock, sides)

    # The fitted line is the forward path less the untrimmed tree, so the
    # trimmed tree of the settling run adds its trim to every phase.
    trim, tree_ps, added_ps, edge0_ps = tree_trim(setup, start["trim_ps"])
    distance = trimmed_distance(start, added_ps)

    # The fitted line takes the shape of the model's every-code fine curve
    # between the codes measured at the settling tap. Without the model's
    # block runs it is straight between them.
    try:
        shape_ps = [value * 1000 for value in blocks_job.result()["fine_ns"][1]]
    except (BenchError, model.BenchError, model_measure.MeasureError, waveform.WaveformError,
            KeyError, IndexError) as error:
        shape_ps = None
        print(f"# fitted fine curve straight between measured codes: {error}")
    write_line_fit(setup, fit_with_curve(fit, curves, tap, shape_ps), tree_ps, edge0_ps)
    if not START_FROM <= distance <= START_TO:
        print(f"# note: the trimmed start lies {distance:.2f} steps beyond the edge, "
              f"outside {START_FROM} to {START_TO}")
    print(f"# settling run: preset tap {tap}, fine {start['fine']}, K {k_value}, "
          f"{start['untrimmed']:.2f} fine steps beyond the {start['side']} edge untrimmed, "
          f"{distance:.2f} with {trim * 1e15:.1f} fF of tree trim ({added_ps:+.2f} ps) (fit put the lock "
          f"point at tap {fit_tap} fine {fit_fine:.1f}, the measured curve at fine {fine_lock:.1f})")
    print("# check run: " + ", ".join(f"tap {case_tap} fine {case_fine} ({phase:+.1f} ps open loop)"
                                      for phase, case_tap, case_fine in cases)
          + f", placed beyond {bounds[0]:+.1f} and {bounds[1]:+.1f} ps")

    # The check run needs only the fine curves, so it runs beside the
    # settling run, which sets the bench's wall time.
    stop = arguments.settle_us * 1e-6
    with ThreadPoolExecutor(max_workers=2) as pool:
        check = pool.submit(check_run, setup, cases, sides)
        settling = settling_run(setup, tap, start["fine"], k_value, stop, trim)
        settle = settled(setup, settling, k_value)
        early, late = check.result()

    # A model that cannot run leaves model_error_pct unprinted, so its row
    # fails as not measured, while the lock figures stand.
    agreement = {}
    try:
        parameters = blocks_job.result()
        response = settling_response(setup, settling, tap * k_value + start["fine"])
        agreement = model_agreement(setup, parameters, tap, start["fine"], k_value, response)
    except (BenchError, model.BenchError, model_measure.MeasureError, waveform.WaveformError,
            KeyError, IndexError) as error:
        print(f"# model agreement not measured: {error}")
    pool.shutdown()

    print("# locked: settling run lock flag and code, and check run counts and decisions")
    print("# static_phase_error_ps: settling run, at the pins over its last window")
    print("# power_mw: check run, IP supply, every block on transistors, early case")
    return {
        "locked": 1 if settle["locked"] and early["right"] and late["right"] else 0,
        "static_phase_error_ps": settle["static_error_ps"],
        "power_mw": early["power_mw"],
        "settling_locked": settle["locked"],
        "settling_lock_flag": settle["lock_flag"],
        "settling_code_moved_steps": settle["code_moved"],
        "settling_signed_error_ps": settle["signed_error_ps"],
        "settling_tap": settle["tap"],
        "settling_fine": settle["fine"],
        "settling_end_ns": settle["end_ns"],
        "settling_power_mw": settle["power_mw"],
        "check_divide_ratio": early["ratio"],
        "check_early_tap": cases[0][1],
        "check_early_fine": cases[0][2],
        "check_early_open_ps": cases[0][0],
        "check_early_error_ps": early["error_ps"],
        "check_early_right": early["right"],
        "check_late_tap": cases[1][1],
        "check_late_fine": cases[1][2],
        "check_late_open_ps": cases[1][0],
        "check_late_error_ps": late["error_ps"],
        "check_late_right": late["right"],
        "check_late_power_mw": late["power_mw"],
        "check_early_bound_ps": bounds[0],
        "check_late_bound_ps": bounds[1],
        "side_lead_ps": sides["lead"],
        "side_lag_ps": sides["lag"],
        "side_stray_decisions": sides["stray"],
        "start_side": 1 if start["side"] == "lead" else -1,
        "start_steps": distance,
        "start_steps_untrimmed": start["untrimmed"],
        "tree_trim_ps": added_ps,
        "preset_tap": tap,
        "preset_fine": start["fine"],
        "preset_k": k_value,
        "lock_fine_measured": fine_lock,
        "open_fine_step_ps": step,
        "open_coarse_step_ps": fit["coarse_step"],
        "tree_ps": tree_ps,
        **agreement,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--dir")
    parser.add_argument("--vdd")
    parser.add_argument("--timeout-minutes", type=float, default=100)
    parser.add_argument("--settle-us", type=float, default=SETTLE_US)
    arguments = parser.parse_args()

    try:
        setup = Setup(arguments)
        figures = two_runs(setup, arguments)
    except (BenchError, waveform.WaveformError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    for name, count in setup.reversals.items():
        print(f"cosim_time_reversals_{name} = {count}")
    for name, seconds in setup.cpu.items():
        print(f"cpu_{name.replace(' ', '_')}_s = {seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

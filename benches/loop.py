#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py    Closed-loop bench at 800 MHz
# ------------------------------------------------------------------------------
"""Closed-loop bench of Aegdel at 800 MHz, run by signoff at each corner."""

import argparse
import json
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
from ngspice_run import (PEAKS, Admission, BenchError, figures_from, fill,  # noqa: E402,F401
                         run_ngspice)

FREQUENCY = 800e6
PERIOD = 1.0 / FREQUENCY
DIVIDE = 8
HEADROOM_TAPS = 4
DEAD_ZONE_PS = 8.0
SETTLE_US = 1.2
WINDOW_CYCLES = 12
RESET_NS = 5.0

# Maximum step of each run, set by what its figure needs (design notes,
# time-step convergence), and the one trtol that every deck shares; the
# decks with XSPICE devices set it as xtrtol, since ngspice would cut it to 1.
#   fit       the tap of the lock point, within one code: 10 ps
#   curves    differences along the fine code, and placement with one code
#             of slack, the check bound widened by the measured step error
#   codes     phases carried into the settling run: 10 ps, anchored at one
#             code that the curves ran at 5 ps (ANCHOR_FACTOR)
#   check     signs only
#   path      the whole IP in closed loop, outside CI: absolute phases
#             unanchored, where halving 2.5 ps moves them by under 0.5 ps
STEPS = {"fit": 10e-12, "curves": 5e-12, "codes": 10e-12, "check": 5e-12, "path": 2.5e-12,
         "settling": 10e-12, "tree": 10e-12, "sides": 10e-12}
TRTOL = 7

# The trapezoidal rule's error goes as the step squared, so from phases p10
# and p5 at 10 and 5 ps the converged phase is p10 + 4/3 (p5 - p10), and the
# 5 ps phase lies (p10 - p5) / 3 from it.
ANCHOR_FACTOR = 4.0 / 3.0

# start of the settling run, in moves beyond the wider side's edge, and
# the tree trim of the probe run that sets it
START_STEPS = 3
START_FROM = 2.5
START_TO = 3.0
START_BEST = 2.75
TRIM_PROBE = 20e-15

# check codes lie this many fine steps beyond each side's edge
CHECK_MARGIN_STEPS = 2

# open-loop holds, in input periods: the first covers the gate's opening,
# the first load toggle and its capture, a tap move the path up to tap 16 at
# ss (about 5 ns), a fine move the path from the fine stage to the leaf. The
# phase is read on the hold's last clk_fb rise. After a fine move at ss the
# third rise is the first to carry the new code and is up to 4.4 ps off, and
# the fourth agrees with the fifth within 0.05 ps (run new_loop_ss, design
# notes, time-step convergence), so a fine move holds four periods.
FIRST_HOLD = 12
TAP_HOLD = 7
FINE_HOLD = 4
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


def common_fields(setup, deck_class):
    return {"header": setup.header, "netlist": setup.netlist, "root": ROOT, "vdd": setup.vdd,
            "step": f"{STEPS[deck_class]:.4e}", "trtol": TRTOL}


# Every ngspice run of the bench, the model's block runs included, is
# admitted by cores and memory, the serial chain (fit, curves, step codes,
# tree, settling) ahead of the rest.
ADMISSION = Admission()
model.ADMISSION = ADMISSION


def run_deck(setup, deck, name, peak="whole", chain=False):
    """run_ngspice once the bench admits it."""
    return ADMISSION.run(setup, deck, name, PEAKS[peak], chain=chain)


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


def run_codes(setup, codes, holds, name, clear, deck_class, chain):
    """One transient of the whole IP stepping through the codes at the step
    of deck_class, with the first clear toggle at clear seconds; the
    waveforms and the hold ends."""
    ends = np.cumsum(holds) * PERIOD + PERIOD / 2
    sources = setup.folder / f"{name}_codes.spice"
    sources.write_text(code_sources(codes, holds, setup.vdd))
    deck = fill("loop_codes.sp", **common_fields(setup, deck_class), codes=sources, clear=f"{clear:.4e}",
                stop=f"{ends[-1]:.4e}", waves=f"{name}.txt")
    text = run_deck(setup, deck, name, chain=chain)
    figures_from(text, ["codes_done"], name)
    return waveform.read_waveforms(setup.folder / f"{name}.txt", CODE_VECTORS), ends


def open_loop_phases(setup, codes, name, deck_class, parts=2):
    """Phase at the pins, in [0, T) ps, for each (tap, fine) code, from
    transients of the whole transistor path that step through the codes at
    the step of deck_class. The codes are split into parts run side by
    side, since these runs lie on the bench's serial chain."""
    size = math.ceil(len(codes) / parts)
    groups = [codes[index:index + size] for index in range(0, len(codes), size)]

    def measure(index):
        group = groups[index]
        data, ends = run_codes(setup, group, code_holds(group), f"{name}_{index + 1}", clear=1.0,
                               deck_class=deck_class, chain=True)
        level = setup.vdd / 2
        return segment_phases(data["time"], data["v(clk_in)"], data["v(clk_fb)"], level, ends)

    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        phases = [phase for part in pool.map(measure, range(len(groups))) for phase in part]
    return dict(zip(codes, phases))


def fold(value_ps):
    period_ps = PERIOD * 1e12
    return (value_ps + period_ps / 2) % period_ps - period_ps / 2


FIT_CODES = [(0, 0), (0, 32), (4, 0), (16, 0)]


def fit_line(setup):
    """Delay at fine code 0 along the line, unwrapped, and the fine step,
    from one open-loop transient."""
    return fit_from_phases(open_loop_phases(setup, FIT_CODES, "open_loop", "fit"))


def fit_from_phases(phases):
    """The piecewise-linear fit of phases measured at FIT_CODES."""
    period_ps = PERIOD * 1e12
    missing = [code for code in FIT_CODES if code not in phases]
    if missing:
        raise BenchError(f"open loop: no phase at codes {missing}")
    taps = sorted({tap for tap, fine in FIT_CODES if fine == 0})

    fine_step = (phases[(0, 32)] - phases[(0, 0)]) % period_ps / 32
    coarse_step = (phases[(taps[1], 0)] - phases[(0, 0)]) % period_ps / taps[1]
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
    lock point leans to, from one stepped open-loop transient, and the
    phases they were made from."""
    other = tap + 1 if fine_estimate > 16 else tap - 1
    other = min(max(other, 0), 63)
    codes = [(tap, fine) for fine in CURVE_CODES] + [(other, fine) for fine in CURVE_CODES]
    phases = open_loop_phases(setup, codes, "lock_curves", "curves")
    curves = {}
    for curve_tap in (tap, other):
        curves[curve_tap] = FineCurve(curve_tap, CURVE_CODES,
                                      [phases[(curve_tap, fine)] for fine in CURVE_CODES])
        print(f"# fine curve at tap {curve_tap}: "
              + ", ".join(f"{int(fine)} {value:+.1f}" for fine, value
                          in zip(curves[curve_tap].codes, curves[curve_tap].phases)) + " ps")
    return curves, phases


# ------------------------------------------------------------------------------
# Anchor of the step codes
# ------------------------------------------------------------------------------

def anchor_code(tap, fine):
    """The curve code at the tap nearest the fine code (the lower of two),
    which the curves ran at 5 ps and the step codes run again at 10 ps."""
    return tap, min(CURVE_CODES, key=lambda code: (abs(code - fine), code))


def anchored(phases, anchor, phase10, phase5):
    """Phases run at 10 ps moved by the anchor's extrapolated error: each
    becomes p10 + 4/3 (p5 - p10) with p5 and p10 the anchor's phases at 5
    and 10 ps. Returns the moved phases in [0, T), the shift, and the 5 ps
    phase's own error against the extrapolation (p5 - p0), which the
    curves carry."""
    period_ps = PERIOD * 1e12
    for value in (phase10, phase5):
        if not 0.0 <= value < period_ps:
            raise BenchError(f"anchor at tap {anchor[0]} fine {anchor[1]}: phase {value:.2f} ps "
                             "outside one period")
    difference = fold(phase5 - phase10)
    shift = ANCHOR_FACTOR * difference
    moved = {code: (value + shift) % period_ps for code, value in phases.items()}
    return moved, shift, difference - shift


# ------------------------------------------------------------------------------
# Start, check codes and K from the fine curves
# ------------------------------------------------------------------------------

def settling_start(curves, sides):
    """Estimated start on the side where the offset widens the zone, from
    the fine curves, which places the codes of the phase step that are then
    timed (placed_start). The edge is the innermost error that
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


def check_codes(curves, tap, fine_lock, sides, widen_ps=0.0):
    """Nearest codes whose measured phase lies CHECK_MARGIN_STEPS fine steps
    and widen_ps (the curves' own step error) beyond each side's edge, and
    the two bounds they were placed by."""
    if widen_ps < 0:
        raise BenchError(f"check codes: bound widened by {widen_ps:.2f} ps")
    margin = CHECK_MARGIN_STEPS * curves[tap].step(fine_lock) + widen_ps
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


def fine_at_tap(curve):
    """Fine curve at the curve's tap, relative to code 0, at every code,
    straight between the measured codes."""
    codes = [int(code) for code in curve.codes]
    fine_ps = []
    for code in range(33):
        index = min(max(np.searchsorted(codes, code, side="right") - 1, 0), len(codes) - 2)
        low, high = codes[index], codes[index + 1]
        rise = curve.phases[index + 1] - curve.phases[index]
        fine_ps.append(curve.phases[index] + (code - low) / (high - low) * rise - curve.phases[0])
    return fine_ps


def fit_with_curve(fit, curves, tap):
    """The fit with the measured delays at the curve taps and the measured
    fine curve at the settling tap, for codes the phase step never visits."""
    delay = dict(fit["delay"])
    for curve_tap, curve in curves.items():
        guess = delay_at(fit, curve_tap, 0)
        delay[curve_tap] = guess + fold(curve.phase(0) - guess)
    return {**fit, "delay": delay, "fine_ps": fine_at_tap(curves[tap])}


def path_delay(fit, tap, fine):
    """Delay of the fit with its fine curve, in ps."""
    return delay_at(fit, tap, 0) + fit["fine_ps"][fine]


def measured_delays(fit, phases):
    """Measured phases at the pins of whole codes, unwrapped to delays by the
    fit with its fine curve."""
    delays = {}
    for (tap, fine), phase in phases.items():
        guess = path_delay(fit, tap, fine)
        delays[(tap, fine)] = guess + fold(phase - guess)
    return delays


# ------------------------------------------------------------------------------
# Codes of the phase step
# ------------------------------------------------------------------------------

def step_codes(tap, fine, direction, k_value, moves):
    """Codes the loop sits on from (tap, fine) over moves of the combined
    code (direction +1 for more delay), with the count of moves made at
    each. A move past either end of the fine range first flips to the next
    tap with the fine code K the other way, as the handoff does, which
    leaves the combined code where it was."""
    codes, counts = [(tap, fine)], [0]
    for count in range(1, moves + 1):
        if not 0 <= fine + direction <= 32:
            tap, fine = tap + direction, fine - direction * k_value
            if not (0 <= tap <= 63 and 0 <= fine + direction <= 32):
                raise BenchError(f"phase step: handoff to tap {tap} fine {fine} leaves the line")
            codes.append((tap, fine))
            counts.append(count - 1)
        fine += direction
        codes.append((tap, fine))
        counts.append(count)
    return codes, counts


def step_window(start, k_value):
    """Codes timed for the phase step: one code before the estimated start
    and START_STEPS + 2 moves after it, so a start one code either side of
    the estimate has its own codes and the rest code one more."""
    direction = -start["sign"]
    tap, fine = start["tap"], start["fine"]
    moves = START_STEPS + 2
    if 0 <= fine - direction <= 32:
        fine -= direction
        moves += 1
    return step_codes(tap, fine, direction, k_value, moves)


def phase_along(values, position):
    """Phase at a fractional move count along measured phases, straight
    between them and past either end."""
    index = int(np.clip(math.floor(position), 0, len(values) - 2))
    return values[index] + (position - index) * (values[index + 1] - values[index])


def edge_position(values, edge):
    """Move count along measured phases at which the phase reaches the edge.
    The phases run towards the edge, so the count is the start's distance
    from it in moves of the codes it visits."""
    steps = np.diff(values)
    if len(values) < 2 or not ((steps > 0).all() or (steps < 0).all()):
        raise BenchError("phase step: measured phases "
                         f"({', '.join(f'{value:+.1f}' for value in values)} ps) are not monotonic")
    parts = [(edge - values[index]) / step for index, step in enumerate(steps)]
    if parts[0] < 0.0:
        return parts[0]
    index = next((index for index, part in enumerate(parts) if part <= 1.0), len(parts) - 1)
    return index + parts[index]


def placed_start(codes, counts, phases, edge, sign, side):
    """Start of the settling run from phases measured at the window's codes.

    A candidate start is a code from which START_STEPS moves stay on its
    tap. Its tree trim (clk_fb later by trim_ps) puts the edge START_BEST
    moves along its own measured codes, so an odd step at a carry counts as
    what it is. The least trim that is not negative is taken."""
    choices = []
    for index in range(len(codes) - START_STEPS):
        run = codes[index:index + START_STEPS + 1]
        if counts[index + START_STEPS] - counts[index] != START_STEPS or len({tap for tap, _ in run}) != 1:
            continue
        values = [fold(phases[code]) for code in run]
        if not all(sign * (after - before) < 0 for before, after in zip(values, values[1:])):
            raise BenchError(f"phase step: phases {values} from tap {run[0][0]} fine {run[0][1]} "
                             f"do not move towards the {side} edge")
        trim_ps = edge - phase_along(values, START_BEST)
        if trim_ps >= 0.0:
            choices.append((trim_ps, index, values))
    if not choices:
        raise BenchError(f"phase step: no start in the measured codes lies {START_BEST} moves or more "
                         f"beyond the {side} edge at {edge:+.1f} ps")
    trim_ps, index, values = min(choices)
    tap, fine = codes[index]
    return {"tap": tap, "fine": fine, "trim_ps": trim_ps, "sign": sign, "side": side,
            "phases": values, "untrimmed": edge_position(values, edge), "edge": edge,
            "visited": codes[index:]}


def trimmed_distance(start, added_ps):
    """Start distance in moves once the tree is later by added_ps."""
    return edge_position([value + added_ps for value in start["phases"]], start["edge"])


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
    deck = fill("loop_tree.sp", **common_fields(setup, "tree"), trim=f"{trim:.4e}")
    text = run_deck(setup, deck, "tree_delay", peak="small", chain=True)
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
    """The settling run from the preset; line_fit.svh must be written."""
    compile_logic(setup, "settling", tap, fine, k_value, LOGIC_TOP)
    deck = fill("loop_settling.sp", **common_fields(setup, "settling"), half=setup.vdd / 2, trim=f"{trim:.4e}",
                reset=f"{RESET_NS}n", released=f"{RESET_NS + 0.1}n", vvp="settling.vvp",
                stop=f"{stop:.4e}", window=f"{WINDOW_CYCLES * DIVIDE * PERIOD:.4e}",
                waves="settling.txt")
    text = run_deck(setup, deck, "settling", peak="small", chain=True)
    figures_from(text, ["settling_done"], "settling")
    return waveform.read_waveforms(setup.folder / "settling.txt", LOOP_VECTORS)

def line_fit_text(fit, measured, tree_ps, edge0_ps, divider):
    """line_fit.svh: the forward path less the tree, as measured at the
    codes of the phase step and from the fit at every other code, and the
    divider's measured delay and edge."""
    period_ps = PERIOD * 1e12
    taps = sorted(fit["delay"])
    shifted = {tap: fit["delay"][tap] - tree_ps for tap in taps}
    lowest = min(list(shifted.values()) + [value - tree_ps for value in measured.values()])
    lift = period_ps * math.ceil(max(0.0, -lowest + 50.0) / period_ps)
    shifted = {tap: value + lift for tap, value in shifted.items()}

    pieces = []
    for low, high in zip(taps, taps[1:]):
        slope = (shifted[high] - shifted[low]) / (high - low)
        pieces.append((high, f"({shifted[low] / 1000:.6f} + ((tap) - {low}) * {slope / 1000:.7f})"))
    expression = pieces[-1][1]
    for high, piece in reversed(pieces[:-1]):
        expression = f"((tap) < {high} ? {piece} : {expression})"

    path = "(`FIT_DELAY_NS(tap) + `FIT_FINE_NS(count))"
    for (tap, fine), value in sorted(measured.items(), reverse=True):
        path = (f"((tap) == {tap} && (count) == {fine} ? {(value - tree_ps + lift) / 1000:.7f} "
                f": {path})")
    divider_ns, divider_edge = divider
    return ("// line_fit.svh written by benches/loop.py from this corner's open-loop runs\n"
            f"`define FIT_PERIOD_NS {PERIOD * 1e9:.6f}\n"
            f"`define FIT_EDGE0_NS {edge0_ps / 1000:.6f}\n"
            f"`define FIT_DIVIDER_NS {divider_ns:.6f}\n"
            f"`define FIT_DIVIDER_EDGE {int(divider_edge)}\n"
            f"`define FIT_FINE_NS(count) {fine_expression(fit['fine_ps'])}\n"
            f"`define FIT_DELAY_NS(tap) {expression}\n"
            f"`define FIT_PATH_NS(tap, count) {path}\n")


def write_line_fit(setup, fit, measured, tree_ps, edge0_ps, divider):
    (setup.folder / "line_fit.svh").write_text(line_fit_text(fit, measured, tree_ps, edge0_ps, divider))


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
    raised = np.flatnonzero(data["v(locked_a)"] > level)
    return {
        "flag_ns": float(t[raised[0]]) * 1e9 if raised.size else float("nan"),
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



def static_phase_error(settled_ps, sides):
    """The larger of the settled error and the wider edge of the dead zone
    at the pins, because the loop can rest anywhere inside the zone."""
    edge = max(abs(sides["lead"]), abs(sides["lag"]))
    return {"static_phase_error_ps": max(abs(settled_ps), edge),
            "static_error_settled_ps": abs(settled_ps), "static_error_edge_ps": edge}


def visited_codes(data, k_value, t_from):
    """(tap, fine) codes at every clk_in rise from t_from on, in order of
    first visit."""
    t = data["time"]
    level = float(np.max(data["v(clk_in)"])) / 2
    edges = waveform.crossings(t, data["v(clk_in)"], level, "rise")
    edges = edges[edges >= t_from]
    codes = np.round(np.interp(edges, t, data["v(code_mon)"])).astype(int)
    taps = np.round(np.interp(edges, t, data["v(tap_mon)"])).astype(int)
    visited = []
    for code, tap in zip(codes, taps):
        pair = (int(tap), int(code - tap * k_value))
        if pair not in visited:
            visited.append(pair)
    return visited


def phases_by_code(data, k_value, t_from, settle=10e-9):
    """Mean phase at the pins, in ps, of the clk_fb rises under each (tap,
    fine) code from t_from on, counting only rises settle seconds or more
    after the code changed, so the path holds one code."""
    t = data["time"]
    level = float(np.max(data["v(clk_in)"])) / 2
    edges = waveform.crossings(t, data["v(clk_fb)"], level, "rise")
    edges = edges[edges >= t_from]
    errors = waveform.phase_errors(t, data["v(clk_in)"], data["v(clk_fb)"], level, t_from, t[-1])
    now = np.round(np.interp(edges, t, data["v(code_mon)"]))
    before = np.round(np.interp(edges - settle, t, data["v(code_mon)"]))
    taps = np.round(np.interp(edges, t, data["v(tap_mon)"]))
    taps_before = np.round(np.interp(edges - settle, t, data["v(tap_mon)"]))
    held = (now == before) & (taps == taps_before)
    result = {}
    for code, tap, error in zip(now[held], taps[held], errors[held]):
        result.setdefault((int(tap), int(code - tap * k_value)), []).append(error * 1e12)
    return {code: float(np.mean(values)) for code, values in result.items()}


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
    deck = fill("loop_sides.sp", **common_fields(setup, "sides"), shifts=points,
                clear=f"{SIDE_START * PERIOD:.4e}", stop=f"{stop:.4e}", waves="sides.txt")
    text = run_deck(setup, deck, "sides", peak="small", chain=True)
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
    setup.memory.update({f"model_{name}": peak for name, peak in blocks.memory.items()})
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

    # The model runs to twice the transistors' third move, so a late third
    # move gives a figure rather than no move at all.
    stop = 2 * transistor[0] + PHASE_SETTLE + PHASE_SPAN + 10e-9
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
    data, _ = run_codes(setup, codes, CHECK_HOLDS, "check", clear=CHECK_FIRST_CLEAR * PERIOD,
                        deck_class="check", chain=False)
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
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = float(vdd)
        self.timeout = arguments.timeout_minutes * 60
        self.cpu = {}
        self.memory = {}
        self.reversals = {}


def two_runs(setup, arguments):
    # The dead-zone sweep and the model's block runs need nothing else, so
    # they run beside the open-loop runs.
    pool = ThreadPoolExecutor(max_workers=3)
    sides_job = pool.submit(dead_zone_sides, setup)
    blocks_job = pool.submit(model_blocks, setup)
    fit = fit_line(setup)
    fit_tap, fit_fine = lock_code(fit)
    curves, curve_phases = lock_curves(setup, fit_tap, fit_fine)
    sides = sides_job.result()
    estimate = settling_start(curves, sides)
    k_value = handoff_k(curves)

    # codes of the phase step, timed on transistors at 10 ps with the anchor
    # code that the curves ran at 5 ps
    window, counts = step_window(estimate, k_value)
    anchor = anchor_code(estimate["tap"], estimate["fine"])
    timed = window + ([anchor] if anchor not in window else [])
    raw = open_loop_phases(setup, timed, "step_codes", "codes")
    phases, anchor_shift, curve_error = anchored({code: raw[code] for code in window}, anchor,
                                                 raw[anchor], curve_phases[anchor])
    print(f"# step codes anchored at tap {anchor[0]} fine {anchor[1]}: {fold(raw[anchor]):+.2f} ps at "
          f"10 ps, {fold(curve_phases[anchor]):+.2f} ps at 5 ps, every phase moved by "
          f"{anchor_shift:+.2f} ps; the curves' 5 ps step error {curve_error:+.2f} ps")
    print("# phase step codes: " + ", ".join(f"tap {tap} fine {fine} {fold(phases[(tap, fine)]):+.1f} ps"
                                             for tap, fine in window))

    # The check run needs the curves and their step error, and runs beside
    # the rest of the chain.
    cases, bounds = check_codes(curves, estimate["tap"], estimate["lock_fine"], sides,
                                abs(curve_error))
    check_job = pool.submit(check_run, setup, cases, sides)
    start = placed_start(window, counts, phases, sides[estimate["side"]], estimate["sign"],
                         estimate["side"])
    tap, fine = start["tap"], start["fine"]

    # The fitted line is the forward path less the untrimmed tree, so the
    # trimmed tree of the settling run adds its trim to every phase.
    trim, tree_ps, added_ps, edge0_ps = tree_trim(setup, start["trim_ps"])
    distance = trimmed_distance(start, added_ps)

    # A failed block run fails the bench, since the divider model takes its
    # delay and edge from it.
    parameters = blocks_job.result()
    divider = (parameters["divider_ns"][1], parameters["divider_edge"])
    fallback = fit_with_curve(fit, curves, estimate["tap"])
    measured = measured_delays(fallback, phases)
    write_line_fit(setup, fallback, measured, tree_ps, edge0_ps, divider)
    if not START_FROM <= distance <= START_TO:
        print(f"# note: the trimmed start lies {distance:.2f} moves beyond the edge, "
              f"outside {START_FROM} to {START_TO}")
    print(f"# settling run: preset tap {tap}, fine {fine}, K {k_value}, "
          f"{start['untrimmed']:.2f} moves beyond the {start['side']} edge untrimmed, "
          f"{distance:.2f} with {trim * 1e15:.1f} fF of tree trim ({added_ps:+.2f} ps); divider "
          f"{divider[0] * 1000:.1f} ps after the clk_gated {'rise' if divider[1] else 'fall'} "
          f"(fit put the lock point at tap {fit_tap} fine {fit_fine:.1f})")
    print("# check run: " + ", ".join(f"tap {case_tap} fine {case_fine} ({phase:+.1f} ps open loop)"
                                      for phase, case_tap, case_fine in cases)
          + f", placed beyond {bounds[0]:+.1f} and {bounds[1]:+.1f} ps")
    (setup.folder / "settling_start.json").write_text(json.dumps({
        "header": setup.header, "netlist": setup.netlist, "vdd": setup.vdd, "tap": tap,
        "fine": fine, "k": k_value, "trim": trim, "steps": STEPS, "trtol": TRTOL,
        "spice_init": os.environ.get("SPICE_USERINIT_DIR")}, indent=1))

    stop = arguments.settle_us * 1e-6
    settling = settling_run(setup, tap, fine, k_value, stop, trim)
    settle = settled(setup, settling, k_value)
    early, late = check_job.result()
    pool.shutdown()

    response = settling_response(setup, settling, tap * k_value + fine)
    t_load = float(settling["time"][np.flatnonzero(
        np.abs(settling["v(code_mon)"] - (tap * k_value + fine)) < 0.5)[0]])
    unmeasured = [code for code in visited_codes(settling, k_value, t_load + 3 * PERIOD)
                  if code not in measured]
    print("# settling run at the pins: " + ", ".join(
        f"tap {code_tap} fine {code_fine} {value:+.1f} ps (open loop {fold(phases[(code_tap, code_fine)]) + added_ps:+.1f})"
        if (code_tap, code_fine) in phases else f"tap {code_tap} fine {code_fine} {value:+.1f} ps"
        for (code_tap, code_fine), value in phases_by_code(settling, k_value, t_load).items()))
    if unmeasured:
        print("# settling run visited codes not timed in the open loop: "
              + ", ".join(f"tap {code_tap} fine {code_fine}" for code_tap, code_fine in unmeasured))

    # A model step run that fails leaves model_error_pct unprinted, so its
    # row fails as not measured.
    agreement = {}
    try:
        agreement = model_agreement(setup, parameters, tap, fine, k_value, response)
    except (BenchError, model_measure.MeasureError, waveform.WaveformError) as error:
        print(f"# model agreement not measured: {error}")

    static = static_phase_error(settle["signed_error_ps"], sides)
    print("# locked: settling run lock flag and code, and check run counts and decisions")
    print("# static_phase_error_ps: the larger of the settling run's error at the pins over its "
          "last window and the wider dead-zone edge at the pins of the sweep")
    print("# settling run: receivers, detector and tree on transistors (schematic); line and "
          "divider modelled from transistor runs; logic in d_cosim")
    print("# power_mw: check run, IP supply, every block on transistors, early case")
    return {
        "locked": 1 if settle["locked"] and early["right"] and late["right"] else 0,
        **static,
        "power_mw": early["power_mw"],
        "settling_locked": settle["locked"],
        "settling_lock_flag": settle["lock_flag"],
        "settling_flag_ns": settle["flag_ns"],
        "settling_moves": len(response[0]),
        "settling_code_moved_steps": settle["code_moved"],
        "settling_signed_error_ps": settle["signed_error_ps"],
        "settling_tap": settle["tap"],
        "settling_fine": settle["fine"],
        "settling_end_ns": settle["end_ns"],
        "settling_power_mw": settle["power_mw"],
        "settling_unmeasured_codes": len(unmeasured),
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
        "preset_fine": fine,
        "preset_k": k_value,
        "divider_ps": divider[0] * 1000,
        "open_fine_step_ps": curves[estimate["tap"]].step(estimate["lock_fine"]),
        "open_coarse_step_ps": fit["coarse_step"],
        "tree_ps": tree_ps,
        "anchor_shift_ps": anchor_shift,
        "curve_step_error_ps": curve_error,
        **agreement,
    }


# ------------------------------------------------------------------------------
# Whole IP in closed loop
# ------------------------------------------------------------------------------

def whole_run(setup, start, stop):
    """Every block on transistors with the logic in d_cosim, from the
    settling run's preset codes, K and tree trim."""
    compile_logic(setup, "whole", start["tap"], start["fine"], start["k"], ["tb/logic_cosim.sv"])
    deck = fill("loop_whole.sp", **common_fields(setup, "path"), half=setup.vdd / 2,
                trim=f"{start['trim']:.4e}", reset=f"{RESET_NS}n", released=f"{RESET_NS + 0.1}n",
                vvp="whole.vvp", stop=f"{stop:.4e}",
                window=f"{WINDOW_CYCLES * DIVIDE * PERIOD:.4e}", waves="whole.txt")
    text = run_deck(setup, deck, "whole")
    figures_from(text, ["whole_done"], "whole")
    data = waveform.read_waveforms(setup.folder / "whole.txt", LOOP_VECTORS)
    settle = settled(setup, data, start["k"])
    preset = start["tap"] * start["k"] + start["fine"]
    moves, _, _ = settling_response(setup, data, preset)
    t_load = float(data["time"][np.flatnonzero(np.abs(data["v(code_mon)"] - preset) < 0.5)[0]])
    print("# whole IP at the pins: " + ", ".join(
        f"tap {tap} fine {fine} {value:+.1f} ps"
        for (tap, fine), value in phases_by_code(data, start["k"], t_load).items()))
    return {
        "whole_locked": settle["locked"],
        "whole_lock_flag": settle["lock_flag"],
        "whole_flag_ns": settle["flag_ns"],
        "whole_moves": len(moves),
        "whole_move_ns": [move * 1e9 for move in moves],
        "whole_signed_error_ps": settle["signed_error_ps"],
        "whole_tap": settle["tap"],
        "whole_fine": settle["fine"],
        "whole_end_ns": settle["end_ns"],
        "whole_power_mw": settle["power_mw"],
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--dir")
    parser.add_argument("--vdd")
    parser.add_argument("--timeout-minutes", type=float, default=100)
    parser.add_argument("--settle-us", type=float, default=SETTLE_US)
    parser.add_argument("--whole", metavar="LOOP_RUN",
                        help="run the whole IP in closed loop from this loop run's settling preset")
    arguments = parser.parse_args()

    try:
        if arguments.whole:
            start_file = Path(arguments.whole) / "settling_start.json"
            if not start_file.is_file():
                raise BenchError(f"{start_file}: no such file")
            start = json.loads(start_file.read_text())
            arguments.header = arguments.header or start["header"]
            arguments.netlist = arguments.netlist or start["netlist"]
            arguments.vdd = arguments.vdd or str(start["vdd"])
            if start.get("steps") != STEPS or start.get("trtol") != TRTOL:
                raise BenchError(f"{start_file}: steps {start.get('steps')} and trtol "
                                 f"{start.get('trtol')}, this bench {STEPS} and {TRTOL}")
            # the kit's reading as signoff set it for the loop run
            if start.get("spice_init"):
                os.environ["SPICE_USERINIT_DIR"] = start["spice_init"]
            setup = Setup(arguments)
            figures = whole_run(setup, start, arguments.settle_us * 1e-6)
        else:
            setup = Setup(arguments)
            figures = two_runs(setup, arguments)
    except (BenchError, waveform.WaveformError, model_measure.MeasureError, KeyError,
            json.JSONDecodeError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if isinstance(value, list):
            print(f"# {name}: " + ", ".join(f"{item:.1f}" for item in value))
        else:
            print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    for name, count in setup.reversals.items():
        print(f"cosim_time_reversals_{name} = {count}")
    for name, seconds in setup.cpu.items():
        print(f"cpu_{name.replace(' ', '_')}_s = {seconds:.0f}")
    print(f"cpu_total_s = {sum(setup.cpu.values()):.0f}")
    for name, peak in setup.memory.items():
        print(f"peak_memory_{name.replace(' ', '_')}_gb = {peak / 2**30:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

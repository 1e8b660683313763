#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py    Closed-loop bench: preset codes, settle, measure at the pins
# ------------------------------------------------------------------------------
"""Closed-loop bench of Aegdel at 800 MHz, run by signoff at each corner."""

import argparse
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import numpy as np  # noqa: E402
import waveform  # noqa: E402

FREQUENCY = 800e6
PERIOD = 1.0 / FREQUENCY
STEPS_PER_CYCLE = 50
DIVIDE = 8
K_NOMINAL = 21
HEADROOM_TAPS = 4
START_STEPS = 3
DEAD_ZONE_PS = 8.0
SETTLE_US = 1.2
CHECK_CYCLES = 36
WINDOW_CYCLES = 11
RESET_NS = 20.0

# Each side of the dead zone at the pins is taken as 20 ps until the bench
# measures the sides itself; the detector bench's largest side is 16.3 ps (ss).
DEAD_ZONE_SIDE_PS = 20.0
CHECK_MARGIN_STEPS = 2

# open-loop holds, in input periods: the first covers start-up from uic, a
# tap move covers the whole path at ss, a fine move a few periods
FIRST_HOLD = 10
TAP_HOLD = 8
FINE_HOLD = 4
CURVE_CODES = [0, 8, 16, 24, 32]

# bring-up steps: which blocks stay behavioural, as defines of loop_steps_cosim
STEPS = {
    "behavioural": ["DETECTOR_MODEL", "DIVIDER_MODEL"],
    "line":        ["DETECTOR_MODEL", "DIVIDER_MODEL"],
    "detector":    ["DIVIDER_MODEL"],
}

# nominal behavioural line (line_model defaults)
MODEL_FIXED_PS = 700.0
MODEL_COARSE_PS = 70.0
MODEL_FINE_PS = 3.3


class BenchError(Exception):
    """A run that cannot give a figure."""


def bus(name, width):
    return [f"{name}{index}" for index in range(width)]


def wrap(words, per_line=16):
    lines = []
    for start in range(0, len(words), per_line):
        lines.append("+ " + " ".join(words[start:start + per_line]))
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

IP_PORTS = (["clk_in", "clk_fb", "clk_out", "gate_en", "pd_clear"]
            + bus("even", 5) + bus("odd", 5) + ["use_odd"] + bus("fine", 32)
            + ["lead", "lag", "clk_div", "closed", "vdd", "vss"])

CODE_PINS = ["pd_clear"] + bus("even", 5) + bus("odd", 5) + ["use_odd", "gate_en"] + bus("fine", 32)


def deck_head(setup, title):
    vdd = setup.vdd
    rise = 40e-12
    return f"""{title}
.include {setup.header}
.include {setup.netlist}
.include {ROOT}/circuits/coarse_line.spice
.include {ROOT}/circuits/aegdel_analog.spice
.include {ROOT}/benches/fixtures.spice

* supplies: IP, fixtures and the logic's output drivers apart
Vdd     vdd       0 {vdd}
Vfix    vdd_fix   0 {vdd}
Vlogic  vdd_logic 0 {vdd}
Vss     vss       0 0

* clock source and tree
Vgen  gen 0 pulse(0 {vdd} 0 {rise} {rise} {PERIOD / 2 - rise} {PERIOD})
Xsource gen clk_in vdd_fix vss clock_source
Xtree clk_out clk_fb vdd_fix vss clock_tree
"""


def ip_instance():
    return "Xip\n" + wrap(IP_PORTS) + "\n+ aegdel_analog\n"


def logic_drivers(source_suffix):
    """Kit buffers from the logic's outputs into the IP's code pins."""
    lines = ["* logic output drivers"]
    for pin in CODE_PINS:
        lines.append(f"Xdrive_{pin} {pin}{source_suffix} vss vss vdd_logic vdd_logic {pin} "
                     "sky130_fd_sc_hd__buf_2")
    return "\n".join(lines) + "\n"


def ip_loads():
    """Next stages of the IP's outputs: the logic's input cells."""
    return """* logic inputs as loads
Xload_lead  lead    vss vss vdd_logic vdd_logic lead_load  sky130_fd_sc_hd__buf_2
Xload_lag   lag     vss vss vdd_logic vdd_logic lag_load   sky130_fd_sc_hd__buf_2
Xload_clock clk_div vss vss vdd_logic vdd_logic clock_load sky130_fd_sc_hd__buf_2
Cwire_lead  lead    vss 5f
Cwire_lag   lag     vss 5f
Cwire_clock clk_div vss 10f
"""


def code_levels(tap, fine_count, vdd):
    """DC levels of every code pin for an open-loop run."""
    even = tap // 2
    odd = tap // 2 if tap % 2 else max(tap // 2 - 1, 0)
    levels = {"pd_clear": 0.0, "gate_en": vdd, "use_odd": vdd if tap % 2 else 0.0}
    for bit in range(5):
        levels[f"even{bit}"] = vdd if (even >> bit) & 1 else 0.0
        levels[f"odd{bit}"] = vdd if (odd >> bit) & 1 else 0.0
    for bit in range(32):
        levels[f"fine{bit}"] = vdd if bit < fine_count else 0.0
    return levels


# ------------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------------

def wait_cpu(process, timeout, name):
    """Wait for a child and return its CPU seconds, killing it at the time-out."""
    deadline = time.monotonic() + timeout
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return usage.ru_utime + usage.ru_stime
        if time.monotonic() > deadline:
            process.kill()
            _, status, _ = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
            raise BenchError(f"{name}: stopped after {timeout / 60:.0f} minutes")
        time.sleep(0.5)


def run_ngspice(setup, deck, name):
    """Run one deck and return its log and CPU seconds."""
    path = setup.folder / f"{name}.sp"
    log = setup.folder / f"{name}.log"
    path.write_text(deck)
    with log.open("w") as stream:
        process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=setup.folder,
                                   stdout=stream, stderr=subprocess.STDOUT)
        cpu = wait_cpu(process, setup.timeout, name)
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise BenchError(f"{name}: ngspice exit {process.returncode}, see {log}")
    # The Icarus shim reports a time reversal whenever ngspice steps back
    # after a rejected time point; those lines are counted, not fatal.
    lines = [line for line in text.splitlines() if "time reversal" not in line]
    for marker in ("Error", "error:", "Timestep too small", "could not find a valid modelname"):
        if any(marker in line for line in lines):
            raise BenchError(f"{name}: '{marker}' in {log}")
    setup.reversals[name] = text.count("time reversal")
    return text, cpu


def figures_from(text, names, run):
    values = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            try:
                values[parts[0].strip()] = float(parts[1].split()[0])
            except (ValueError, IndexError) as error:
                raise BenchError(f"{run}: unparsed line '{line}'") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{run}: no value for {', '.join(missing)}")
    return values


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
    """A PWL source on every code pin stepping through the codes."""
    ramp = 50e-12
    changes = np.cumsum(holds)[:-1] * PERIOD + PERIOD / 2
    lines = ["* stepped codes"]
    levels = [code_levels(tap, fine_count, vdd) for tap, fine_count in codes]
    for pin in levels[0]:
        points = [(0.0, levels[0][pin])]
        for change, before, after in zip(changes, levels, levels[1:]):
            if after[pin] != before[pin]:
                points += [(change, before[pin]), (change + ramp, after[pin])]
        if len(points) == 1:
            lines.append(f"Vcode_{pin} {pin}_src 0 {points[0][1]}")
        else:
            pwl = " ".join(f"{time:.4e} {level}" for time, level in points)
            lines.append(f"Vcode_{pin} {pin}_src 0 pwl({pwl})")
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


def open_loop_phases(setup, codes, name):
    """Phase at the pins, in [0, T) ps, for each (tap, fine) code, from one
    transient of the whole transistor path that steps through the codes."""
    vdd = setup.vdd
    holds = code_holds(codes)
    ends = np.cumsum(holds) * PERIOD + PERIOD / 2
    stop = ends[-1]
    deck = (deck_head(setup, "Aegdel open loop at stepped codes")
            + ip_instance() + code_sources(codes, holds, vdd) + logic_drivers("_src") + ip_loads()
            + transient_head(stop, ["v(clk_in)", "v(clk_fb)"]) + f"""run
wrdata {name}.txt v(clk_in) v(clk_fb)
echo "{name}_done = 1"
.endc
.end
""")
    text, cpu = run_ngspice(setup, deck, name)
    setup.cpu[name.replace("_", " ")] = cpu
    figures_from(text, [f"{name}_done"], name)
    data = waveform.read_waveforms(setup.folder / f"{name}.txt", ["v(clk_in)", "v(clk_fb)"])
    phases = segment_phases(data["time"], data["v(clk_in)"], data["v(clk_fb)"], vdd / 2, ends)
    return dict(zip(codes, phases))


def fold(value_ps):
    period_ps = PERIOD * 1e12
    return (value_ps + period_ps / 2) % period_ps - period_ps / 2


def fit_line(setup):
    """Delay at fine code 0 along the line, unwrapped, and the fine step."""
    period_ps = PERIOD * 1e12
    taps = [0, 4, 16, 32]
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


def start_margin(step_ps):
    """Fine steps between the lock point and the start, on the early side."""
    return START_STEPS + math.ceil(DEAD_ZONE_PS / step_ps)


def settling_code(curves):
    """Measured lock point that leaves room for the early start, nearest the
    middle of the fine range."""
    choices = []
    for tap, curve in curves.items():
        fine = curve.lock_fine()
        if fine is not None and fine - start_margin(curve.step(fine)) >= 0:
            choices.append((abs(fine - 16), tap, fine))
    if not choices:
        raise BenchError("open loop: no measured lock point leaves room for the early start")
    _, tap, fine = min(choices)
    return tap, fine


def check_codes(curves, tap, fine_lock):
    """Nearest codes whose measured phase lies CHECK_MARGIN_STEPS fine steps
    beyond each side of the dead zone, and the bound they were placed by."""
    bound = DEAD_ZONE_SIDE_PS + CHECK_MARGIN_STEPS * curves[tap].step(fine_lock)
    candidates = [(curve.phase(fine), curve_tap, fine)
                  for curve_tap, curve in curves.items() for fine in range(33)]
    early = [candidate for candidate in candidates if candidate[0] <= -bound]
    late = [candidate for candidate in candidates if candidate[0] >= bound]
    if not early or not late:
        raise BenchError(f"open loop: no measured code {bound:.1f} ps on each side of lock")
    nearest_early = max(early)
    nearest_late = min(late)
    return [nearest_early, nearest_late], bound


def fit_with_curve(fit, curves, tap):
    """The fit with the measured delays at the curve taps and the measured
    fine curve at the settling tap."""
    delay = dict(fit["delay"])
    for curve_tap, curve in curves.items():
        guess = delay_at(fit, curve_tap, 0)
        delay[curve_tap] = guess + fold(curve.phase(0) - guess)
    curve = curves[tap]
    fine_ps = [curve.phase(fine) - curve.phase(0) for fine in range(33)]
    return {**fit, "delay": delay, "fine_ps": fine_ps}


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

def compile_logic(setup, name, tap, fine, top, defines=()):
    """Compile the co-simulated logic with this run's preset."""
    preset = setup.folder / f"{name}_preset.svh"
    preset.write_text("// Preset written by loop.py for this run\n"
                      f"`define PRESET_COARSE {tap}\n"
                      f"`define PRESET_FINE   {fine}\n"
                      f"`define PRESET_K      {K_NOMINAL}\n")
    sources = [str(ROOT / path) for path in top]
    sources += sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    command = (["iverilog", "-g2012", f"-I{ROOT / 'tb'}", f"-I{setup.folder}",
                f"-DPRESET_FILE=\"{preset}\""] + [f"-D{define}" for define in defines]
               + ["-o", str(setup.folder / f"{name}.vvp")] + sources)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog: " + result.stderr.strip())


def tree_delay(setup):
    """Tree delay from the start of a driver's input ramp, and the first clk_in edge."""
    vdd = setup.vdd
    ramp = 50e-12
    deck = f"""Aegdel tree delay behind a modelled line
.include {setup.header}
.include {setup.netlist}
.include {ROOT}/benches/fixtures.spice
Vfix    vdd_fix   0 {vdd}
Vlogic  vdd_logic 0 {vdd}
Vss     vss       0 0
Vgen gen 0 pulse(0 {vdd} 0 40p 40p {PERIOD / 2 - 40e-12} {PERIOD})
Xsource gen clk_in vdd_fix vss clock_source
Vevent event 0 pulse(0 {vdd} 0 {ramp} {ramp} {PERIOD / 2 - ramp} {PERIOD})
Xedge event vss vss vdd_logic vdd_logic clk_out sky130_fd_sc_hd__clkbuf_16
Xtree clk_out clk_fb vdd_fix vss clock_tree
.tran {PERIOD / STEPS_PER_CYCLE} {6 * PERIOD} 0 {PERIOD / STEPS_PER_CYCLE}
.control
set num_threads=1
run
meas tran t_in when v(clk_in)={vdd / 2} rise=3
meas tran t_fb when v(clk_fb)={vdd / 2} rise=3
let tree_ps = (t_fb - {2 * PERIOD}) * 1e12
let edge0_ps = (t_in - {2 * PERIOD}) * 1e12
echo "tree_ps = $&tree_ps"
echo "edge0_ps = $&edge0_ps"
.endc
.end
"""
    text, _ = run_ngspice(setup, deck, "tree_delay")
    values = figures_from(text, ["tree_ps", "edge0_ps"], "tree_delay")
    return values["tree_ps"], values["edge0_ps"]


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


def model_lock_code(setup):
    """Lock code of line_model's nominal line, from the tree's measured delay."""
    tree_ps, _ = tree_delay(setup)
    period_ps = PERIOD * 1e12
    fixed = MODEL_FIXED_PS + tree_ps
    for periods in range(1, 10):
        tap = int(round((periods * period_ps - fixed - 16 * MODEL_FINE_PS) / MODEL_COARSE_PS))
        if tap >= HEADROOM_TAPS:
            break
    fine = (periods * period_ps - fixed - tap * MODEL_COARSE_PS) / MODEL_FINE_PS
    print(f"# behavioural line: tree {tree_ps:.1f} ps, lock at tap {tap}, fine {fine:.1f}")
    return tap, fine, MODEL_FINE_PS


# ------------------------------------------------------------------------------
# Closed-loop decks
# ------------------------------------------------------------------------------

LOGIC_TOPS = {
    "transistor":  ["tb/logic_cosim.sv"],
    "settling":    ["tb/settling_cosim.sv", "tb/logic_cosim.sv", "model/line_fit_model.sv",
                    "model/divider_model.sv"],
    "behavioural": ["tb/loop_steps_cosim.sv", "tb/logic_cosim.sv", "model/line_model.sv",
                    "model/detector_model.sv", "model/divider_model.sv"],
}
LOGIC_TOPS["line"] = LOGIC_TOPS["behavioural"]
LOGIC_TOPS["detector"] = LOGIC_TOPS["behavioural"]


def settling_blocks():
    """Receivers and detector on transistors, loaded as in the analog top."""
    return """* receivers and detector
Xgate_in  clk_in gate_en clk_gated closed    vdd vss clock_gate
Xgate_fb  clk_fb vdd     fb_gated  fb_closed vdd vss clock_gate
Xdetector clk_gated fb_gated pd_clear lead lag vdd vss detector
Xline_load     clk_gated vss load_line vdd vss delay_cell
Xdivider_load  clk_gated vdd load_div  vdd vss divider
Xline_dummy    fb_gated  vss dummy_line vdd vss delay_cell
Xdivider_dummy fb_gated  vdd dummy_div  vdd vss divider
Xdrive_pd_clear pd_clear_l vss vss vdd_logic vdd_logic pd_clear sky130_fd_sc_hd__buf_2
Xdrive_gate_en  gate_en_l  vss vss vdd_logic vdd_logic gate_en  sky130_fd_sc_hd__buf_2
Xload_lead lead vss vss vdd_logic vdd_logic lead_load sky130_fd_sc_hd__buf_2
Xload_lag  lag  vss vss vdd_logic vdd_logic lag_load  sky130_fd_sc_hd__buf_2
Cwire_lead lead vss 5f
Cwire_lag  lag  vss 5f

* modelled line into the tree through a real edge
Xedge clk_out_model_a vss vss vdd_logic vdd_logic clk_out sky130_fd_sc_hd__clkbuf_16
"""


def loop_deck(setup, kind, stop):
    vdd = setup.vdd
    half = vdd / 2
    control = list(reversed(["pd_clear"] + bus("even", 5) + bus("odd", 5)
                            + ["use_odd", "gate_en", "locked", "cal_fail", "stby_ack"]))
    fine = list(reversed(bus("fine", 32)))
    code = list(reversed(bus("code", 18)))
    names = control + fine + code
    inputs = ["stby_a", "lag", "lead", "rst_a", "clk_div"]
    if kind == "settling":
        names += ["clk_div", "clk_out_model"]
        inputs = ["stby_a", "lag", "lead", "rst_a"]
    elif kind != "transistor":
        names += ["clk_div_used", "clk_out_model"]
        inputs = ["clk_fb", "clk_in"] + inputs

    drives = CODE_PINS if kind != "settling" else ["pd_clear", "gate_en"]
    outputs = [f"{name}_d" for name in names]
    analog_out = []
    for name in names:
        if name in drives:
            analog_out.append(f"{name}_l")
        elif kind == "settling" and name == "clk_div":
            analog_out.append("clk_div")
        else:
            analog_out.append(f"{name}_a")
    combined = " + ".join(f"{2 ** (bit - 6)}*v(code{bit}_a)" for bit in range(6, 18))
    tap = " + ".join(f"{2 ** bit}*v(code{bit}_a)" for bit in range(6))

    if kind == "behavioural":
        analog = """* no IP: the modelled line drives the tree through a real edge
Vlead lead 0 0
Vlag  lag  0 0
Vdiv  clk_div 0 0
Xedge clk_out_model_a vss vss vdd_logic vdd_logic clk_out sky130_fd_sc_hd__clkbuf_16
"""
    elif kind == "settling":
        analog = settling_blocks()
    else:
        analog = ip_instance() + logic_drivers("_l") + ip_loads()

    module = {"transistor": "logic_cosim", "settling": "settling_cosim"}.get(kind, "loop_steps_cosim")
    return (deck_head(setup, f"Aegdel closed loop at 800 MHz, {kind} run")
            + analog
            + f"""
* logic in d_cosim ({module})
Vreset rst_a 0 pwl(0 0 {RESET_NS}n 0 {RESET_NS + 0.1}n {vdd})
Vstandby stby_a 0 0
Aadc [{' '.join(inputs)}] [{' '.join(name + '_d' for name in inputs)}] adc
.model adc adc_bridge(in_low={half} in_high={half} rise_delay=1p fall_delay=1p)
Alogic [{' '.join(name + '_d' for name in inputs)}]
+ [{' '.join(outputs)}] logic
.model logic d_cosim simulation="ivlng" sim_args=["{kind}.vvp"] delay=1p
Adac [{' '.join(outputs)}]
+ [{' '.join(analog_out)}] dac
.model dac dac_bridge(out_low=0 out_high={vdd} out_undef={half} input_load=1f t_rise=50p t_fall=50p)

* monitors
Bcode code_mon 0 V = ({combined}) / {vdd}
Btap  tap_mon  0 V = ({tap}) / {vdd}
""" + transient_head(stop, LOOP_VECTORS) + until_locked(half) + f"""wrdata {kind}.txt {' '.join(LOOP_VECTORS)}
echo "{kind}_done = 1"
.endc
.end
""")


def until_locked(half):
    """Control lines that end the run one window after the lock flag rises,
    or at the stop time if it never does."""
    hold = WINDOW_CYCLES * DIVIDE * PERIOD
    return f"""stop when v(locked_a) > {half}
run
let t_flag = time[length(time) - 1]
echo "flag_ns = $&t_flag"
delete all
let t_end = t_flag + {hold:.4e}
stop when time > $&t_end
resume
"""


LOOP_VECTORS = ["v(clk_in)", "v(clk_fb)", "v(code_mon)", "v(tap_mon)", "v(locked_a)", "v(clk_div)", "i(vdd)"]


def run_loop(setup, kind, tap, fine, stop):
    compile_logic(setup, kind, tap, fine, LOGIC_TOPS[kind], STEPS.get(kind, []))
    text, cpu = run_ngspice(setup, loop_deck(setup, kind, stop), kind)
    setup.cpu[kind] = cpu
    figures_from(text, [f"{kind}_done"], kind)
    return waveform.read_waveforms(setup.folder / f"{kind}.txt", LOOP_VECTORS)


def settled(setup, data):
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
        "fine": final_code - final_tap * K_NOMINAL,
        "end_ns": stop * 1e9,
        "power_mw": waveform.mean_power(t, data["i(vdd)"], setup.vdd, start, stop),
    }


def transient_head(stop, vectors):
    """Transient line and the start of the control block, saving only vectors."""
    return f"""
.tran {PERIOD / STEPS_PER_CYCLE} {stop} 0 {PERIOD / STEPS_PER_CYCLE} uic
.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
save {' '.join(vectors)}
"""


def check_deck(setup, cases):
    """Every block on transistors at static codes, with the logic's clear."""
    vdd = setup.vdd
    first = code_levels(*cases[0], vdd)
    sources = ["* static codes"] + [f"Vcode_{pin} {pin}_src 0 {level}"
                                    for pin, level in first.items() if pin != "pd_clear"]
    # pd_clear toggles once a divided cycle, as the logic drives it
    half = DIVIDE * PERIOD
    sources.append(f"Vcode_pd_clear pd_clear_src 0 pulse(0 {vdd} {half} 50p 50p {half - 50e-12} {2 * half})")
    stop = CHECK_CYCLES * PERIOD
    control = []
    for tap, fine_count in cases:
        for pin, level in code_levels(tap, fine_count, vdd).items():
            if pin != "pd_clear":
                control.append(f"alter Vcode_{pin} dc = {level}")
        control += ["run",
                    f"wrdata check_t{tap}_f{fine_count}.txt v(clk_in) v(clk_fb) v(clk_out) v(clk_div) "
                    "v(lead) v(lag) i(vdd)",
                    "destroy all"]
    return (deck_head(setup, "Aegdel check run, every block on transistors")
            + ip_instance() + "\n".join(sources) + "\n" + logic_drivers("_src") + ip_loads()
            + transient_head(stop, CHECK_VECTORS) + "\n".join(control) + """
echo "check_done = 1"
.endc
.end
""")


CHECK_VECTORS = ["v(clk_in)", "v(clk_fb)", "v(clk_out)", "v(clk_div)", "v(lead)", "v(lag)", "i(vdd)"]


def checked(setup, data, side_ps):
    """Counts, decision and power of one check case.

    The expected decision follows the sign of the case's own phase error at
    the pins: lead where clk_fb is late (the line must shorten), lag where it
    is early. A case within side_ps of zero may lie in the dead zone, shows
    nothing and is not right."""
    t = data["time"]
    stop = t[-1]
    level = setup.vdd / 2
    settle = 2 * DIVIDE * PERIOD

    # every input edge reaches the output and the leaf
    inputs = waveform.crossings(t, data["v(clk_in)"], level, "rise")
    outputs = waveform.crossings(t, data["v(clk_out)"], level, "rise")
    leaves = waveform.crossings(t, data["v(clk_fb)"], level, "rise")
    window = lambda edges: int(((edges >= settle) & (edges <= stop - PERIOD)).sum())
    counted = window(inputs) == window(outputs) == window(leaves) and window(inputs) > 0

    divided = waveform.crossings(t, data["v(clk_div)"], level, "rise")
    divided = divided[divided >= settle / 2]
    if len(divided) < 2:
        raise BenchError("check run: fewer than two clk_div edges after start-up")
    ratio = float(np.mean(np.diff(divided)) / PERIOD)

    # decisions as the logic samples them, just before each clear
    clears = np.arange(3, int(stop / (DIVIDE * PERIOD)) + 1) * DIVIDE * PERIOD
    clears = clears[clears < stop]
    if len(clears) == 0:
        raise BenchError("check run: too short for a decision")
    sample = clears - 0.1e-9
    lead = np.interp(sample, t, data["v(lead)"]) > level
    lag = np.interp(sample, t, data["v(lag)"]) > level
    decisions = np.where(lead & ~lag, 1, np.where(lag & ~lead, -1, 0))

    errors = waveform.phase_errors(t, data["v(clk_in)"], data["v(clk_fb)"], level, settle, stop)
    error_ps = float(errors.mean()) * 1e12
    expected = 1 if error_ps > 0 else -1
    outside = abs(error_ps) >= side_ps
    right = counted and outside and abs(ratio - DIVIDE) < 0.01 and bool((decisions == expected).all())
    return {
        "counted": int(counted),
        "ratio": ratio,
        "decisions": decisions.tolist(),
        "expected": expected,
        "outside": int(outside),
        "right": int(right),
        "error_ps": error_ps,
        "power_mw": waveform.mean_power(t, data["i(vdd)"], setup.vdd, settle, stop),
    }


def check_run(setup, cases):
    """Every block on transistors at the two placed codes."""
    text, cpu = run_ngspice(setup, check_deck(setup, cases), "check")
    setup.cpu["check"] = cpu
    figures_from(text, ["check_done"], "check")
    results = []
    for tap, fine in cases:
        data = waveform.read_waveforms(setup.folder / f"check_t{tap}_f{fine}.txt", CHECK_VECTORS)
        results.append(checked(setup, data, DEAD_ZONE_SIDE_PS))
    return results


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


def start_fine(fine_lock, fine_step):
    """Three fine steps beyond an 8 ps dead-zone side, on the early side."""
    return max(0, int(round(fine_lock)) - start_margin(fine_step))


def two_runs(setup, arguments):
    fit = fit_line(setup)
    fit_tap, fit_fine = lock_code(fit)
    curves = lock_curves(setup, fit_tap, fit_fine)
    tap, fine_lock = settling_code(curves)
    step = curves[tap].step(fine_lock)
    cases, bound = check_codes(curves, tap, fine_lock)

    tree_ps, edge0_ps = tree_delay(setup)
    write_line_fit(setup, fit_with_curve(fit, curves, tap), tree_ps, edge0_ps)
    fine = start_fine(fine_lock, step)
    print(f"# settling run: preset tap {tap}, fine {fine} (fit put the lock point at tap {fit_tap} "
          f"fine {fit_fine:.1f}, the measured curve at fine {fine_lock:.1f})")

    print("# check run: " + ", ".join(f"tap {case_tap} fine {case_fine} ({phase:+.1f} ps open loop)"
                                      for phase, case_tap, case_fine in cases)
          + f", placed {bound:.1f} ps beyond lock")

    # The check run needs only the fine curves, so it runs beside the
    # settling run, which sets the bench's wall time.
    stop = arguments.settle_us * 1e-6
    with ThreadPoolExecutor(max_workers=2) as pool:
        check = pool.submit(check_run, setup, [(case_tap, case_fine) for _, case_tap, case_fine in cases])
        settle = settled(setup, run_loop(setup, "settling", tap, fine, stop))
        early, late = check.result()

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
        "check_placed_ps": bound,
        "check_side_ps": DEAD_ZONE_SIDE_PS,
        "preset_tap": tap,
        "preset_fine": fine,
        "lock_fine_measured": fine_lock,
        "open_fine_step_ps": step,
        "open_coarse_step_ps": fit["coarse_step"],
        "tree_ps": tree_ps,
    }


def full_run(setup, arguments):
    if arguments.preset:
        tap, fine = arguments.preset
    else:
        fit = fit_line(setup)
        tap, fine_lock = lock_code(fit)
        fine = start_fine(fine_lock, fit["fine_step"])
    print(f"# full run: preset tap {tap}, fine {fine}")
    stop = arguments.settle_us * 1e-6
    result = settled(setup, run_loop(setup, "transistor", tap, fine, stop))
    return {
        "locked": result["locked"],
        "static_phase_error_ps": result["static_error_ps"],
        "power_mw": result["power_mw"],
        "full_lock_flag": result["lock_flag"],
        "full_code_moved_steps": result["code_moved"],
        "full_signed_error_ps": result["signed_error_ps"],
        "preset_tap": tap,
        "preset_fine": fine,
    }


def step_run(setup, arguments):
    if arguments.step == "behavioural":
        tap, fine_lock, fine_step = model_lock_code(setup)
    else:
        fit = fit_line(setup)
        tap, fine_lock = lock_code(fit)
        fine_step = fit["fine_step"]
    fine = start_fine(fine_lock, fine_step)
    stop = arguments.settle_us * 1e-6
    result = settled(setup, run_loop(setup, arguments.step, tap, fine, stop))
    return {"locked": result["locked"], "static_phase_error_ps": result["static_error_ps"],
            "code_moved_steps": result["code_moved"], "preset_tap": tap, "preset_fine": fine}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--dir")
    parser.add_argument("--vdd")
    parser.add_argument("--timeout-minutes", type=float, default=100)
    parser.add_argument("--run", choices=["two", "full"], default="two")
    parser.add_argument("--step", choices=["behavioural", "line", "detector"])
    parser.add_argument("--settle-us", type=float, default=SETTLE_US)
    parser.add_argument("--preset", type=int, nargs=2, metavar=("TAP", "FINE"),
                        help="preset code of a full run, in place of its open-loop runs")
    arguments = parser.parse_args()

    try:
        setup = Setup(arguments)
        if arguments.step:
            figures = step_run(setup, arguments)
        elif arguments.run == "full":
            figures = full_run(setup, arguments)
        else:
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

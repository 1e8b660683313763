#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py    Closed-loop bench: preset codes, settle, measure at the pins
# ------------------------------------------------------------------------------
"""Closed-loop bench of Aegdel at 800 MHz.

signoff runs this once a corner with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_VDD set. Open-loop runs of the whole transistor path
find the lock code and fit the forward path first. A whole closed loop on
transistors takes over 30 minutes a corner, so two runs stand in its place:

  settling run   receivers, detector and tree on transistors, the forward line
                 and the divider modelled from the open-loop fit, the real
                 logic in d_cosim, started a few fine steps outside the dead
                 zone and run until it has settled and locked
  check run      every block on transistors at static codes three fine steps
                 early and six late of the settling run's lock code, with the
                 logic's clear, for the edge and divide counts, the sign of
                 each decision and the power

--run full makes the whole closed loop on transistors instead (make loop-full),
and --step the bring-up steps in which blocks were swapped in one at a time.
"""

import argparse
import math
import os
import subprocess
import sys
import time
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
START_STEPS = 4
DEAD_ZONE_PS = 8.0
SETTLE_US = 1.2
CHECK_CYCLES = 36
WINDOW_CYCLES = 16
RESET_NS = 20.0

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

def run_ngspice(setup, deck, name):
    path = setup.folder / f"{name}.sp"
    log = setup.folder / f"{name}.log"
    path.write_text(deck)
    start = time.time()
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=setup.folder,
                                stdout=stream, stderr=subprocess.STDOUT, timeout=setup.timeout)
    elapsed = time.time() - start
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exit {result.returncode}, see {log}")
    # The Icarus shim reports a time reversal whenever ngspice steps back
    # after a rejected time point; those lines are counted, not fatal.
    lines = [line for line in text.splitlines() if "time reversal" not in line]
    for marker in ("Error", "error:", "Timestep too small", "could not find a valid modelname"):
        if any(marker in line for line in lines):
            raise BenchError(f"{name}: '{marker}' in {log}")
    setup.reversals[name] = text.count("time reversal")
    return text, elapsed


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

def open_loop_phases(setup, codes):
    """clk_fb edge minus clk_in edge at the pins, folded into [0, T), for each
    (tap, fine) code, from one ngspice session that alters the code sources."""
    vdd = setup.vdd
    first = code_levels(*codes[0], vdd)
    sources = ["* static codes"] + [f"Vcode_{pin} {pin}_src 0 {level}" for pin, level in first.items()]
    stop = 10 * PERIOD
    control = []
    for tap, fine_count in codes:
        for pin, level in code_levels(tap, fine_count, vdd).items():
            control.append(f"alter Vcode_{pin} dc = {level}")
        control += ["run",
                    f"meas tran t_in when v(clk_in)={vdd / 2} rise=2",
                    f"meas tran t_fb when v(clk_fb)={vdd / 2} rise=last",
                    "let phase_ps = (t_fb - t_in) * 1e12",
                    f'echo "phase_t{tap}_f{fine_count} = $&phase_ps"',
                    "destroy all"]
    deck = (deck_head(setup, "Aegdel open loop at static codes")
            + ip_instance() + "\n".join(sources) + "\n" + logic_drivers("_src") + ip_loads()
            + f"""
.tran {PERIOD / STEPS_PER_CYCLE} {stop} 0 {PERIOD / STEPS_PER_CYCLE} uic
.control
set num_threads=1
save v(clk_in) v(clk_fb)
""" + "\n".join(control) + """
.endc
.end
""")
    text, elapsed = run_ngspice(setup, deck, "open_loop")
    setup.cpu["open loop"] = elapsed
    names = [f"phase_t{tap}_f{fine_count}" for tap, fine_count in codes]
    values = figures_from(text, names, "open_loop")
    period_ps = PERIOD * 1e12
    return {code: values[name] % period_ps for code, name in zip(codes, names)}


def fold(value_ps):
    period_ps = PERIOD * 1e12
    return (value_ps + period_ps / 2) % period_ps - period_ps / 2


def fit_line(setup):
    """Delay at fine code 0 along the line, unwrapped, and the fine step."""
    period_ps = PERIOD * 1e12
    taps = [0, 4, 16, 32]
    codes = [(tap, 0) for tap in taps] + [(0, 32)]
    phases = open_loop_phases(setup, codes)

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


def lock_code(fit):
    """Lock code (tap, fine) at the first whole period that keeps the headroom."""
    period_ps = PERIOD * 1e12
    delay, fine_step, coarse_step = fit["delay"], fit["fine_step"], fit["coarse_step"]
    taps = sorted(delay)

    def delay_at(tap, fine):
        for low, high in zip(taps, taps[1:] + [63]):
            if tap <= high:
                break
        if high == 63:
            low, high = taps[-2], taps[-1]
        slope = (delay[high] - delay[low]) / (high - low)
        return delay[low] + (tap - low) * slope + fine * fine_step

    # first whole period reached with the headroom kept at tap 0
    for periods in range(1, 10):
        target = periods * period_ps
        tap = max(t for t in range(64) if delay_at(t, 16) <= target + 0.5 * coarse_step) \
            if delay_at(0, 16) <= target + 0.5 * coarse_step else 0
        if tap >= HEADROOM_TAPS:
            break
    if tap > 63 - HEADROOM_TAPS:
        raise BenchError(f"open loop: lock tap {tap} beyond the line")
    fine = 16 + (target - delay_at(tap, 16)) / fine_step

    # The run starts early of the lock point, so a point too near fine 0 is
    # taken one tap lower, where the fine code has room on both sides.
    margin = START_STEPS + math.ceil(DEAD_ZONE_PS / fine_step)
    if fine < margin and tap - 1 >= HEADROOM_TAPS:
        lower = fine + (delay_at(tap, 0) - delay_at(tap - 1, 0)) / fine_step
        if lower <= 32:
            tap, fine = tap - 1, lower
    if not 0 <= fine <= 32:
        raise BenchError(f"open loop: fine lock point {fine:.1f} outside the range at tap {tap}")
    return tap, fine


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
        f"`define FIT_FINE_NS {fit['fine_step'] / 1000:.7f}\n"
        f"`define FIT_DELAY_NS(tap) {expression}\n")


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
""" + transient_head(stop, LOOP_VECTORS) + f"""run
wrdata {kind}.txt {' '.join(LOOP_VECTORS)}
echo "{kind}_done = 1"
.endc
.end
""")


LOOP_VECTORS = ["v(clk_in)", "v(clk_fb)", "v(code_mon)", "v(tap_mon)", "v(locked_a)", "v(clk_div)", "i(vdd)"]


def run_loop(setup, kind, tap, fine, stop):
    compile_logic(setup, kind, tap, fine, LOGIC_TOPS[kind], STEPS.get(kind, []))
    text, elapsed = run_ngspice(setup, loop_deck(setup, kind, stop), kind)
    setup.cpu[kind] = elapsed
    figures_from(text, [f"{kind}_done"], kind)
    return waveform.read_waveforms(setup.folder / f"{kind}.txt", LOOP_VECTORS)


def settled(setup, data, stop):
    """Lock, code and phase error over the last 16 divided cycles."""
    t = data["time"]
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


def checked(setup, data, expected):
    """Counts, decision and power of one check case.

    expected is +1 where clk_fb is late (lead, the line must shorten) and -1
    where it is early (lag)."""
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
    right = counted and abs(ratio - DIVIDE) < 0.01 and bool((decisions == expected).all())

    errors = waveform.phase_errors(t, data["v(clk_in)"], data["v(clk_fb)"], level, settle, stop)
    return {
        "counted": int(counted),
        "ratio": ratio,
        "decisions": decisions.tolist(),
        "right": int(right),
        "error_ps": float(errors.mean()) * 1e12,
        "power_mw": waveform.mean_power(t, data["i(vdd)"], setup.vdd, settle, stop),
    }


def check_run(setup, tap, fine_rest):
    """The settling run's code three steps early and six steps late."""
    cases = [(tap, max(0, fine_rest - 3)), (tap, min(32, fine_rest + 6))]
    text, elapsed = run_ngspice(setup, check_deck(setup, cases), "check")
    setup.cpu["check"] = elapsed
    figures_from(text, ["check_done"], "check")
    results = []
    for (case_tap, fine), expected in zip(cases, (-1, +1)):
        data = waveform.read_waveforms(setup.folder / f"check_t{case_tap}_f{fine}.txt", CHECK_VECTORS)
        results.append(checked(setup, data, expected))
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
    """Four fine steps outside the dead zone, on the early side."""
    offset = START_STEPS + math.ceil(DEAD_ZONE_PS / fine_step)
    return max(0, int(round(fine_lock)) - offset)


def two_runs(setup, arguments):
    fit = fit_line(setup)
    tap, fine_lock = lock_code(fit)
    tree_ps, edge0_ps = tree_delay(setup)
    write_line_fit(setup, fit, tree_ps, edge0_ps)
    fine = start_fine(fine_lock, fit["fine_step"])
    print(f"# settling run: preset tap {tap}, fine {fine} (lock point estimated at {fine_lock:.1f})")

    stop = arguments.settle_us * 1e-6
    settle = settled(setup, run_loop(setup, "settling", tap, fine, stop), stop)

    print(f"# check run: tap {settle['tap']}, fine {settle['fine']} less 3 and plus 6")
    early, late = check_run(setup, settle["tap"], settle["fine"])

    print("# locked: settling run lock flag and code, and check run counts and decisions")
    print("# static_phase_error_ps: settling run, at the pins over its last 16 divided cycles")
    print("# power_mw: check run, IP supply, every block on transistors, three steps from lock")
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
        "settling_power_mw": settle["power_mw"],
        "check_divide_ratio": early["ratio"],
        "check_early_error_ps": early["error_ps"],
        "check_early_right": early["right"],
        "check_late_error_ps": late["error_ps"],
        "check_late_right": late["right"],
        "check_late_power_mw": late["power_mw"],
        "preset_tap": tap,
        "preset_fine": fine,
        "open_fine_step_ps": fit["fine_step"],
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
    result = settled(setup, run_loop(setup, "transistor", tap, fine, stop), stop)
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
    result = settled(setup, run_loop(setup, arguments.step, tap, fine, stop), stop)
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
    except (BenchError, waveform.WaveformError, subprocess.TimeoutExpired) as error:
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

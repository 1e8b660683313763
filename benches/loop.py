#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py    Closed-loop bench: preset codes, settle, measure at the pins
# ------------------------------------------------------------------------------
"""Closed-loop bench of Aegdel at 800 MHz.

signoff runs this once a corner with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_VDD set. Open-loop runs of the whole transistor path
find the lock code first; the logic is then preset a few fine steps outside the
dead zone and the closed loop runs with the real logic in d_cosim.

--step keeps some blocks behavioural (models in model/), as the loop was
closed before every block was on transistors.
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

import waveform  # noqa: E402

FREQUENCY = 800e6
PERIOD = 1.0 / FREQUENCY
STEPS_PER_CYCLE = 50
DIVIDE = 8
K_NOMINAL = 21
HEADROOM_TAPS = 4
START_STEPS = 4
DEAD_ZONE_PS = 8.0
SETTLE_US = 0.9
WINDOW_CYCLES = 16
RESET_NS = 20.0

# loop steps: which blocks stay behavioural, as defines of loop_steps_cosim
STEPS = {
    "behavioural": ["DETECTOR_MODEL", "DIVIDER_MODEL"],
    "line":        ["DETECTOR_MODEL", "DIVIDER_MODEL"],
    "detector":    ["DIVIDER_MODEL"],
    "transistor":  [],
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
    stop = 12 * PERIOD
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
.tran {PERIOD / STEPS_PER_CYCLE} {stop} 0 {PERIOD / STEPS_PER_CYCLE}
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


def find_lock_code(setup):
    """Lock code (tap, fine) from open-loop phases at a few codes."""
    period_ps = PERIOD * 1e12
    taps = [0, 4, 16, 32, 48]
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
    print("open loop: delay at fine 0, " + ", ".join(f"tap {tap} {value:.1f} ps" for tap, value in delay.items())
          + f"; fine step {fine_step:.3f} ps")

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
    if not 0 <= fine <= 32:
        raise BenchError(f"open loop: fine lock point {fine:.1f} outside the range at tap {tap}")
    return tap, fine, fine_step, coarse_step


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

def compile_logic(setup, tap, fine):
    """Compile the co-simulated logic with this run's preset."""
    preset = setup.folder / "preset.svh"
    preset.write_text("// Preset written by loop.py for this run\n"
                      f"`define PRESET_COARSE {tap}\n"
                      f"`define PRESET_FINE   {fine}\n"
                      f"`define PRESET_K      {K_NOMINAL}\n")
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    top = [str(ROOT / "tb" / "logic_cosim.sv")]
    defines = []
    if setup.step != "transistor":
        top = [str(ROOT / "tb" / "loop_steps_cosim.sv"), top[0]]
        top += sorted(str(path) for path in (ROOT / "model").glob("*_model.sv"))
        defines = [f"-D{name}" for name in STEPS[setup.step]]
    command = (["iverilog", "-g2012", f"-I{ROOT / 'tb'}", f"-DPRESET_FILE=\"{preset}\""] + defines
               + ["-o", str(setup.folder / "logic.vvp")] + top + sources)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog: " + result.stderr.strip())


def closed_loop_deck(setup, stop):
    vdd = setup.vdd
    half = vdd / 2
    control = list(reversed(["pd_clear"] + bus("even", 5) + bus("odd", 5)
                            + ["use_odd", "gate_en", "locked", "cal_fail", "stby_ack"]))
    fine = list(reversed(bus("fine", 32)))
    code = list(reversed(bus("code", 18)))
    names = control + fine + code
    inputs = ["stby_a", "lag", "lead", "rst_a", "clk_div"]
    if setup.step != "transistor":
        names += ["clk_div_used", "clk_out_model"]
        inputs = ["clk_fb", "clk_in"] + inputs
    outputs = [f"{name}_d" for name in names]
    analog_out = [f"{name}_l" if name in CODE_PINS else f"{name}_a" for name in names]
    combined = " + ".join(f"{2 ** (bit - 6)}*v(code{bit}_a)" for bit in range(6, 18))

    if setup.step == "behavioural":
        # no IP: the model's clk_out drives the tree through a real edge
        analog = f"""* behavioural line into the tree
Vlead lead 0 0
Vlag  lag  0 0
Vdiv  clk_div 0 0
Xedge clk_out_model_a vss vss vdd_logic vdd_logic clk_out sky130_fd_sc_hd__clkbuf_16
"""
    else:
        analog = ip_instance() + logic_drivers("_l") + ip_loads()

    return (deck_head(setup, f"Aegdel closed loop at 800 MHz, step {setup.step}")
            + analog
            + f"""
* logic in d_cosim
Vreset rst_a 0 pwl(0 0 {RESET_NS}n 0 {RESET_NS + 0.1}n {vdd})
Vstandby stby_a 0 0
Aadc [{' '.join(inputs)}] [{' '.join(name + '_d' for name in inputs)}] adc
.model adc adc_bridge(in_low={half} in_high={half} rise_delay=1p fall_delay=1p)
Alogic [{' '.join(name + '_d' for name in inputs)}]
+ [{' '.join(outputs)}] logic
.model logic d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay=1p
Adac [{' '.join(outputs)}]
+ [{' '.join(analog_out)}] dac
.model dac dac_bridge(out_low=0 out_high={vdd} out_undef={half} input_load=1f t_rise=50p t_fall=50p)

* monitors
Bcode code_mon 0 V = ({combined}) / {vdd}

.tran {PERIOD / STEPS_PER_CYCLE} {stop} 0 {PERIOD / STEPS_PER_CYCLE}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_in) v(clk_fb) v(clk_out) v(code_mon) v(locked_a) v(clk_div) v(lead) v(lag) i(vdd)
run
wrdata loop.txt v(clk_in) v(clk_fb) v(code_mon) v(locked_a) i(vdd)
echo "closed_loop_done = 1"
.endc
.end
""")


def closed_loop(setup, tap, fine_start):
    stop = setup.stop
    compile_logic(setup, tap, fine_start)
    text, elapsed = run_ngspice(setup, closed_loop_deck(setup, stop), "closed_loop")
    setup.cpu["closed loop"] = elapsed
    figures_from(text, ["closed_loop_done"], "closed_loop")

    names = ["v(clk_in)", "v(clk_fb)", "v(code_mon)", "v(locked_a)", "i(vdd)"]
    data = waveform.read_waveforms(setup.folder / "loop.txt", names)
    t = data["time"]
    start = stop - WINDOW_CYCLES * DIVIDE * PERIOD
    level = setup.vdd / 2

    window = (t >= start) & (t <= stop)
    codes = data["v(code_mon)"][window]
    code_moved = float(codes.max() - codes.min())
    lock_flag = data["v(locked_a)"][-1] > level
    locked = 1 if lock_flag and code_moved <= 1.5 else 0

    errors = waveform.phase_errors(t, data["v(clk_in)"], data["v(clk_fb)"], level, start, stop)
    static_error = abs(float(errors.mean())) * 1e12
    power = waveform.mean_power(t, data["i(vdd)"], setup.vdd, start, stop)
    return {
        "locked": locked,
        "lock_flag": int(lock_flag),
        "code_moved_steps": code_moved,
        "static_phase_error_ps": static_error,
        "signed_phase_error_ps": float(errors.mean()) * 1e12,
        "power_mw": power,
    }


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
        self.step = arguments.step
        self.cpu = {}
        self.reversals = {}
        self.stop = arguments.stop_us * 1e-6


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--dir")
    parser.add_argument("--vdd")
    parser.add_argument("--timeout-minutes", type=float, default=55)
    parser.add_argument("--stop-us", type=float, default=SETTLE_US)
    parser.add_argument("--step", choices=list(STEPS), default="transistor",
                        help="blocks kept behavioural while the loop was built up")
    arguments = parser.parse_args()

    try:
        setup = Setup(arguments)
        if setup.step == "behavioural":
            tap, fine_lock, fine_step, coarse_step = model_lock_code(setup)
        else:
            tap, fine_lock, fine_step, coarse_step = find_lock_code(setup)

        # start late by the dead zone and four steps, so the loop must shorten the line
        offset = START_STEPS + math.ceil(DEAD_ZONE_PS / fine_step)
        fine_start = min(32, int(round(fine_lock)) + offset)
        print(f"preset: tap {tap}, fine lock point {fine_lock:.1f}, start at fine {fine_start}")

        figures = closed_loop(setup, tap, fine_start)
    except (BenchError, waveform.WaveformError, subprocess.TimeoutExpired) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    print(f"preset_tap = {tap}")
    print(f"preset_fine = {fine_start}")
    print(f"open_fine_step_ps = {fine_step:.3f}")
    print(f"open_coarse_step_ps = {coarse_step:.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cosim_time_reversals = {setup.reversals.get('closed_loop', 0)}")
    for name, seconds in setup.cpu.items():
        print(f"cpu_{name.replace(' ', '_')}_s = {seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

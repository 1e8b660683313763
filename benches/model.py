#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py    Model bench: block runs, parameters, cold lock and relock
# ------------------------------------------------------------------------------
"""Model bench of Aegdel, run by signoff at each corner."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import model_measure as measure  # noqa: E402
from ngspice_run import PEAKS, Admission, BenchError, fill  # noqa: E402

PERIOD_NS = 1.25

# Largest time step of the line and fine decks. The model takes differences
# of edges from them (tap and fine steps, the select and divider delays),
# which move by under 0.5 ps when 10 ps is halved, and the loop bench moves
# the model's tree onto the transistor phase, so the forward path's common
# offset drops out. The step divides the period, so a static deck repeats its
# grid every cycle.
STEP_PS = 10

DRIFT_C = 40.0
TEMPERATURE_RANGE = (-40.0, 125.0)
HEADROOM_TAPS = 4
FINE_START_PERIODS = 8
FINE_SHORT_PERIODS = 12

# Each fine code is held one period and timed on the first rise that carries
# it. On the stage that holds its off plates the first and second rises after
# a change agree within 0.13, 0.45 and 0.03 ps at tt, ss and ff (2.5 ps step),
# so the second period that the first stage needed is left out.
FINE_HOLD_PERIODS = 1
LOCK_LIMIT_PS = 25.0

# The line runs select tap SELECT_TAP, with the idle tree on the tap below as
# in operation, and time the fine stage LOAD_PERIODS after the retiming edge
# of the second gated edge, once the tap select has captured fine code 32.
SELECT_TAP = 32
LOAD_PERIODS = 4

# The fine curve is swept at each of FINE_TAPS at the corner's temperature,
# and the model interpolates it between them. The first tap also gives the
# curve's drift and the divider. The loop locks at taps 5 to 17 at every
# corner, and each sweep costs about 1,000 CPU s at the converged step.
FINE_TAPS = (4, 20)

# detector search brackets in ps of shift, each end checked before the search
LEAD_BRACKET = (-10, 40)
LAG_BRACKET = (10, -40)

LINE_VECTORS = (["v(clk_in)", "v(xip.clk_gated)"] + [f"v(xip.tap{tap})" for tap in range(64)]
                + ["v(xip.retime)", "v(xip.capture)", "v(xip.xselect.even_out)", "v(xip.line_out)",
                   "v(xip.fine_out)", "v(clk_out)", "v(clk_fb)"])
FINE_VECTORS = ["v(clk_in)", "v(clk_gated)", "v(retime)", "v(fine_out)", "v(clk_out)", "v(clk_div)"]

MODEL_SOURCES = ["tb/model_tb.sv", "model/aegdel_model.sv"]

# Every ngspice run is admitted by cores and memory (benches/ngspice_run.py);
# the loop bench puts its own admission here, so the block runs it makes
# share it. The line runs hold the whole line.
ADMISSION = Admission()
RUN_PEAKS = {"line": "line", "fine": "block", "detector": "small"}


def run_deck(setup, deck, name):
    """run_ngspice once the bench admits it, with the peak of its kind."""
    kind = name.split("_")[0]
    if kind not in RUN_PEAKS:
        raise BenchError(f"{name}: no memory peak for runs of kind {kind}")
    return ADMISSION.run(setup, deck, name, PEAKS[RUN_PEAKS[kind]])


# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

class Setup:
    """Run folder, kit files and supply from signoff's environment."""

    def __init__(self, header=None, netlist=None, folder=None, vdd=None, temperature=None,
                 corner=None, timeout_minutes=25.0, drift=True):
        self.header = header or os.environ.get("SIGNOFF_HEADER")
        self.netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
        folder = folder or os.environ.get("SIGNOFF_DIR")
        vdd = vdd or os.environ.get("SIGNOFF_VDD")
        temperature = temperature if temperature is not None else os.environ.get("SIGNOFF_TEMP")
        if not (self.header and self.netlist and folder and vdd and temperature is not None):
            raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and "
                             "SIGNOFF_TEMP must be set")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = float(vdd)
        self.temperature = float(temperature)
        self.corner = corner or os.environ.get("SIGNOFF_CORNER", "unnamed")
        self.timeout = timeout_minutes * 60
        self.drift = drift
        self.cpu = {}
        self.memory = {}
        self.reversals = {}


def temperatures(corner_temperature, drift=True):
    """The corner's temperature, then 40 C below and above where the range
    allows and drift is wanted."""
    cold = corner_temperature - DRIFT_C
    hot = corner_temperature + DRIFT_C
    return {
        "nominal": corner_temperature,
        "cold": cold if drift and cold >= TEMPERATURE_RANGE[0] else None,
        "hot": hot if drift and hot <= TEMPERATURE_RANGE[1] else None,
    }


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def line_run(setup, side, value):
    """Tap nodes, select, buffer and tree at fine code 32, at one temperature."""
    waves = f"line_{side}.txt"
    run = f"""option temp={value}
stop when time > 8n
tran {STEP_PS}p 40n 0 {STEP_PS}p uic
let t_gated = -1
let t_tap3 = -1
meas tran t_gated when v(xip.clk_gated)={setup.vdd / 2} rise=2
meas tran t_tap3 when v(xip.tap3)={setup.vdd / 2} rise=1 td=$&t_gated
if (t_gated lt 0) or (t_tap3 lt 0)
  echo "line run: no second edge at tap 3 by 8 ns"
  quit 1
end
let t_stop = t_gated + 17 * (t_tap3 - t_gated) + 0.3e-9
let t_path = t_gated + 14 * (t_tap3 - t_gated) + {(LOAD_PERIODS + 3) * PERIOD_NS * 1e-9:.4e} + 0.3e-9
if t_path gt t_stop
  let t_stop = t_path
end
delete all
if t_stop gt 8e-9
  stop when time > $&t_stop
  resume
end
wrdata {waves} {' '.join(LINE_VECTORS)}
destroy all"""
    deck = fill("model_line.sp", header=setup.header, netlist=setup.netlist, root=ROOT,
                vdd=setup.vdd, runs=run)
    run_deck(setup, deck, f"line_{side}")
    data = measure.read_waves(setup.folder / waves, LINE_VECTORS)
    return measure.line_delays(data, setup.vdd / 2, PERIOD_NS, SELECT_TAP, LOAD_PERIODS)


def fine_codes(sweep):
    """Codes after each change: 31 down to 0 in a sweep, else 16 and 0."""
    return list(range(31, -1, -1)) if sweep else [16, 0]


def fine_drivers():
    """B-sources for the six fine bits and load. The bits step from code 32
    through the codes of fine_codes, one change every FINE_HOLD_PERIODS from
    v(start); load toggles every period, with every change and between
    them, so the tap select captures the bus on each retiming edge."""
    def ramp(index):
        return (f"min(max((time - v(start) - {index * FINE_HOLD_PERIODS} * {{period}}) / {{ramp}}, 0)"
                ", 1)")

    def bit_expression(bit, sweep):
        codes = [32] + fine_codes(sweep)
        levels = [(0b111111 if code == 32 else code) >> bit & 1 for code in codes]
        terms = [str(levels[0])]
        for index, (before, after) in enumerate(zip(levels, levels[1:])):
            if after != before:
                terms.append(f"{'+' if after > before else '-'} {ramp(index)}")
        return "(" + " ".join(terms) + ")"

    lines = []
    for bit in range(6):
        lines.append(f"Bfine{bit} fine{bit}_src 0 V = {{vdd}} * (v(sweep) * {bit_expression(bit, True)}"
                     f" + (1 - v(sweep)) * {bit_expression(bit, False)})")
    lines.append("Bload load_src 0 V = {vdd} / 2 * (1 + tanh(20 * sin(pi * (time - v(start)) "
                 "/ {period})))")
    return "\n".join(lines)


def line_head(tap):
    """Delay cells up to the one after the timed tap, and the tap select
    pointed at it with the idle tree on the tap below. Every placed tap node
    drives its select input."""
    cells = [f"Xcell{index} {'clk_gated' if index == 0 else f'tap{index - 1}'} group{index // 16} "
             f"tap{index} vdd vss delay_cell" for index in range(tap + 2)]
    idle = (tap - 1) % 64
    inputs = [f"tap{index}" if index <= tap + 1 else "vss" for index in range(64)]
    even, odd = (tap, idle) if tap % 2 == 0 else (idle, tap)

    def index_pins(selected):
        return ["vdd" if (selected // 2) >> bit & 1 else "vss" for bit in range(5)]

    pins = inputs + index_pins(even) + index_pins(odd) + ["vdd" if tap % 2 else "vss"]
    rows = [" ".join(pins[start:start + 16]) for start in range(0, len(pins), 16)]
    select = ("Xselect " + "\n+ ".join(rows)
              + "\n+ load line_out retime capture group0 group1 group2 group3 vdd vss tap_select")
    return "\n".join(cells), select


def fine_deck(setup, tap, runs):
    head, select = line_head(tap)
    return fill("model_fine.sp", header=setup.header, netlist=setup.netlist, root=ROOT,
                vdd=setup.vdd, line_head=head, select=select, fine_drivers=fine_drivers(),
                runs="\n".join(runs))


def fine_run(setup, line, tap, sides):
    """Fine curve at one tap and the divider's delay, one transient for each
    side (temperature) given: every code at the corner's temperature, codes
    32, 16 and 0 at 40 C either side."""
    name = f"fine_tap{tap}" + ("" if "nominal" in sides else "_drift")
    runs = []
    plans = {}
    for side in sides:
        value = temperatures(setup.temperature, setup.drift)[side]
        sweep = side == "nominal"
        shift = line[side]["tap_ns"][tap] - line[side]["tap_ns"][0]
        start = measure.change_time(line[side]["input_ns"], line[side]["retime_ns"] + shift,
                                    PERIOD_NS, FINE_START_PERIODS)
        changes = len(fine_codes(sweep))
        stop = start + (changes * FINE_HOLD_PERIODS + 3) * PERIOD_NS
        stop = max(stop, FINE_SHORT_PERIODS * PERIOD_NS)
        plans[side] = (start, sweep, line[side]["out32_ns"] + shift)
        runs.append(f"""option temp={value}
alter vstart dc = {start * 1e-9:.6e}
alter vsweep dc = {1 if sweep else 0}
tran {STEP_PS}p {stop:.4f}n 0 {STEP_PS}p uic
wrdata fine_tap{tap}_{side}.txt {' '.join(FINE_VECTORS)}
destroy all""")
    run_deck(setup, fine_deck(setup, tap, runs), name)
    results = {}
    for side, (start, sweep, guide) in plans.items():
        data = measure.read_waves(setup.folder / f"fine_tap{tap}_{side}.txt", FINE_VECTORS)
        codes = [32] + fine_codes(sweep)
        changes = measure.code_changes(start, PERIOD_NS, sweep, FINE_HOLD_PERIODS)
        windows = measure.capture_windows(data, setup.vdd / 2, PERIOD_NS, changes,
                                          FINE_HOLD_PERIODS - 1)
        delays = measure.slot_delays(data, setup.vdd / 2, PERIOD_NS, windows, guide)
        results[side] = {
            "fine": dict(zip(codes, delays)),
            "divider_ns": measure.divider_delay(data, setup.vdd / 2, PERIOD_NS),
        }
    return results


def detector_run(setup):
    """Lead and lag decision edges at the pins and the latch delay."""
    deck = fill("model_detector.sp", header=setup.header, netlist=setup.netlist, root=ROOT,
                vdd=setup.vdd, half=setup.vdd / 2, high=0.8 * setup.vdd, low=0.2 * setup.vdd,
                lead_low=LEAD_BRACKET[0], lead_high=LEAD_BRACKET[1],
                lag_low=LAG_BRACKET[0], lag_high=LAG_BRACKET[1])
    text = run_deck(setup, deck, "detector")
    values = measure.figures(text, ["pin_lead_ps", "pin_lag_ps", "detector_ns", "detector_runs"])
    return measure.detector_sides(values["pin_lead_ps"], values["pin_lag_ps"],
                                  values["detector_ns"])


def block_runs(setup):
    """Every block run at the corner, one deck a temperature and at most two
    decks at a time. The line runs come first, the corner's temperature
    ahead of the detector, and each fine run follows the line runs it is
    timed from: the sweeps at FINE_TAPS, then codes 32, 16 and 0 at 40 C
    either side at the first of them."""
    sides = [side for side, value in temperatures(setup.temperature, setup.drift).items()
             if value is not None]
    drift_sides = [side for side in sides if side != "nominal"]
    with ThreadPoolExecutor(max_workers=2) as pool:
        line_jobs = {"nominal": pool.submit(line_run, setup, "nominal", setup.temperature)}
        detector = pool.submit(detector_run, setup)
        for side in drift_sides:
            line_jobs[side] = pool.submit(line_run, setup, side,
                                          temperatures(setup.temperature, setup.drift)[side])
        line = {"nominal": line_jobs["nominal"].result()}
        sweeps = {tap: pool.submit(fine_run, setup, line, tap, ["nominal"]) for tap in FINE_TAPS}
        line.update({side: line_jobs[side].result() for side in drift_sides})
        drift = (pool.submit(fine_run, setup, line, FINE_TAPS[0], drift_sides) if drift_sides
                 else None)
        fine = {tap: job.result() for tap, job in sweeps.items()}
        if drift:
            fine[FINE_TAPS[0]].update(drift.result())
        sides_found = detector.result()
    curves = {tap: fine[tap]["nominal"]["fine"] for tap in FINE_TAPS}
    return measure.parameters(line, fine[FINE_TAPS[0]], sides_found, setup.corner, setup.drift,
                              curves, FINE_TAPS[0])


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def compile_model(folder, name="model"):
    """Compile the model bench against this run's parameter include."""
    sources = [str(ROOT / path) for path in MODEL_SOURCES]
    sources += sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    output = Path(folder) / f"{name}.vvp"
    command = (["iverilog", "-g2012", f"-I{folder}", f"-I{ROOT / 'model'}", "-o", str(output)]
               + sources)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog: " + result.stderr.strip())
    return output


def run_model(compiled, arguments):
    """One case of model_tb; its printed lines, with the assertion count checked."""
    result = subprocess.run(["vvp", "-n", str(compiled)] + [f"+{key}={value}" for key, value
                                                            in arguments.items()],
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        raise BenchError(f"vvp exit {result.returncode}: {text[-400:]}")
    failures = measure.figures(text, ["assertion_failures"])["assertion_failures"]
    return text, int(failures)


def tree_arguments(parameters, tree_ns):
    """Tree delay at the corner and its drift, scaled from the measured tree."""
    tree = parameters["tree_ns"]
    return {"tree_ns": f"{tree_ns:.5f}",
            "tree_cold_ns": f"{tree_ns * tree[0] / tree[1]:.5f}",
            "tree_hot_ns": f"{tree_ns * tree[2] / tree[1]:.5f}"}


def corner_tree_ns(parameters):
    """Tree delay at the corner's temperature, in ns."""
    return parameters["tree_ns"][1]


def cold_lock(compiled, parameters, period_ns, figure):
    arguments = {"scenario": "cold", "period_ns": period_ns,
                 **tree_arguments(parameters, corner_tree_ns(parameters))}
    text, failures = run_model(compiled, arguments)
    value, note = measure.lock_figure(text, "cold_lock_us", figure, "us")
    return value, note, failures, text


def relock(compiled, parameters, period_ns, tap, drift_c, figure):
    """Relock after standby with a drift, lock point placed at the tap."""
    tree_ns, fine, k_value = measure.place_lock(parameters, period_ns, tap)
    arguments = {"scenario": "relock", "period_ns": period_ns, "tap": tap,
                 "fine": int(round(fine)), "k": k_value, "drift_c": drift_c,
                 **tree_arguments(parameters, tree_ns)}
    text, failures = run_model(compiled, arguments)
    value, note = measure.lock_figure(text, "relock_ns", figure, "ns")
    return value, note, failures, text


def model_phase_step(folder, parameters, tap, fine, k_value, tree_ns, stop_ns,
                     period_ns=PERIOD_NS):
    """The model on a phase step from preset codes.

    Returns the code moves as (t_ns, coarse, fine) and the phase at the pins
    as (t_ns, error_ps) at every clk_fb edge, with time counted from the
    override write that loads the preset, as tb/logic_cosim.sv makes it."""
    folder = Path(folder)
    measure.write_include(folder / "model_params.svh", parameters)
    compiled = compile_model(folder, "model_step")
    arguments = {"scenario": "step", "period_ns": period_ns, "tap": tap, "fine": fine,
                 "k": k_value, "stop_ns": stop_ns, **tree_arguments(parameters, tree_ns)}
    text, failures = run_model(compiled, arguments)
    if failures:
        raise BenchError(f"model step run: {failures} assertion failures")
    return measure.step_records(text)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def model_cases(setup, parameters):
    """Cold lock at 400 and 800 MHz, relock at both with each drift the
    range allows and the lock point near each end of the line.

    A case that never raises the lock flag, or raises it while a model
    assertion fails, gives the length of its wait as its figure, with a
    note."""
    compiled = compile_model(setup.folder)
    figures = {}
    notes = []
    total_failures = 0

    for frequency, period_ns in (("400", 2.5), ("800", 1.25)):
        figure = f"cold_lock_{frequency}_us"
        value, note, failures, _ = cold_lock(compiled, parameters, period_ns, figure)
        total_failures += failures
        figures[figure] = value
        if note:
            notes.append(note)

    drifts = [side * DRIFT_C for side, name in ((1, "hot"), (-1, "cold"))
              if temperatures(setup.temperature)[name] is not None]
    relocks = []
    for frequency, period_ns in (("400", 2.5), ("800", 1.25)):
        for tap in (HEADROOM_TAPS, 63 - HEADROOM_TAPS):
            for drift in drifts:
                figure = f"relock_{frequency}_tap{tap}_{'plus' if drift > 0 else 'minus'}40_ns"
                value, note, failures, _ = relock(compiled, parameters, period_ns, tap, drift,
                                                  figure)
                total_failures += failures
                figures[figure] = value
                relocks.append(value)
                if note:
                    notes.append(note)
    figures["relock_ns"] = measure.worst(relocks, 2 * 2 * len(drifts))
    figures["model_assertion_failures"] = total_failures
    return figures, notes


def write_params(folder, design=None, target=ROOT / "model" / "model_params.svh"):
    """Copy the include of a model bench run at the remake corner to
    model/model_params.svh, with the design named in its header."""
    source = Path(folder) / "model_params.svh"
    try:
        text = source.read_text()
    except OSError as error:
        raise BenchError(f"no parameter include in {folder}: {error}") from error
    corner = f'`define MODEL_CORNER        "{measure.REMAKE_CORNER}"'
    if corner not in text.splitlines() or "`define MODEL_FINE_TAP_NS" not in text:
        raise BenchError(f"{source} is not a complete include made at {measure.REMAKE_CORNER}")
    header, rest = text.split("\n\n", 1)
    if design:
        header = "\n".join(line for line in header.splitlines() if not line.startswith("// Design:"))
        header += f"\n// Design: {design}"
    target = Path(target)
    target.write_text(header + "\n\n" + rest)
    return target


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--timeout-minutes", type=float, default=25)
    parser.add_argument("--write-params", metavar="FOLDER",
                        help="copy the include of a run folder at tt to model/model_params.svh")
    parser.add_argument("--design", help="the circuits the run was made on, for the header")
    arguments = parser.parse_args()

    if arguments.write_params:
        try:
            print(f"wrote {write_params(arguments.write_params, arguments.design)}")
        except BenchError as error:
            print(f"model bench: {error}", file=sys.stderr)
            return 1
        return 0

    try:
        setup = Setup(timeout_minutes=arguments.timeout_minutes)
        parameters = block_runs(setup)
        measure.write_include(setup.folder / "model_params.svh", parameters)
        figures, notes = model_cases(setup, parameters)
    except (BenchError, measure.MeasureError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        for name, seconds in getattr(locals().get("setup"), "cpu", {}).items():
            print(f"cpu_{name}_s = {seconds:.0f}")
        return 1

    print("# cold_lock and relock: model, parameters from this corner's schematic block runs")
    for note in notes:
        print(f"# {note}")
    for name, value in measure.parameter_figures(parameters).items():
        print(f"{name} = {value:.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    for name, seconds in setup.cpu.items():
        print(f"cpu_{name}_s = {seconds:.0f}")
    print(f"cpu_total_s = {sum(setup.cpu.values()):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

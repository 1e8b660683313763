#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# convergence.py    Time-step convergence of the phase figures
# ------------------------------------------------------------------------------
"""Time-step convergence runs of Aegdel's phase figures, one corner."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import numpy as np  # noqa: E402
import waveform  # noqa: E402
from ngspice_run import BenchError, figures_from, fill, run_ngspice  # noqa: E402

PERIOD = 1.25e-9

# whole path and fine stage: read over eight periods once the loaded code
# has settled; tree: the same number of edges after a start-up
PATH_FROM = 14
FINE_FROM = 12
TREE_FROM = 2
CYCLES = 8

# detector brackets of the model bench, searched to 0.2 ps
LEAD_BRACKET = (-10, 40)
LAG_BRACKET = (10, -40)
RESOLUTION_PS = 0.2


def fine_levels(fine, vdd):
    if not 0 <= fine <= 32:
        raise BenchError(f"fine code {fine} outside 0 to 32")
    bits = 0b111111 if fine == 32 else fine
    return {f"fine{bit}": vdd if (bits >> bit) & 1 else 0 for bit in range(6)}


def step_text(step_ps):
    return f"{step_ps:g}p"


def run_name(kind, step_ps, trtol, *fine):
    """Run and figure prefix: path_2p5ps_trtol7_fine19 for a 2.5 ps step."""
    name = f"{kind}_{step_ps:g}ps_trtol{trtol}".replace(".", "p")
    return name + "".join(f"_fine{code}" for code in fine)


# ------------------------------------------------------------------------------
# Figures from waveforms
# ------------------------------------------------------------------------------

def phase_figures(path, level, start, cycles):
    """Mean phase at the pins and its peak-to-peak spread over the first
    cycles clk_fb rises after start, both in ps."""
    data = waveform.read_waveforms(path, ["v(clk_in)", "v(clk_fb)"])
    errors = waveform.phase_errors(data["time"], data["v(clk_in)"], data["v(clk_fb)"],
                                   level, start, data["time"][-1]) * 1e12
    if errors.size < cycles:
        raise BenchError(f"{path}: {errors.size} clk_fb edges after {start * 1e9:.2f} ns, "
                         f"{cycles} needed")
    errors = errors[:cycles]
    return float(np.mean(errors)), float(np.ptp(errors))


def edge_delays(path, source, target, level, start, cycles, edges=("rise", "rise")):
    """Delays in ps from the last source edge before each of the first cycles
    target edges after start: their mean and peak-to-peak spread."""
    data = waveform.read_waveforms(path, [source, target])
    time = data["time"]
    if start >= time[-1]:
        raise BenchError(f"{path}: record ends at {time[-1] * 1e9:.2f} ns, before {start * 1e9:.2f} ns")
    sources = waveform.crossings(time, data[source], level, edges[0])
    targets = waveform.crossings(time, data[target], level, edges[1])
    targets = targets[targets >= start][:cycles]
    if targets.size < cycles:
        raise BenchError(f"{path}: {targets.size} {target} edges after {start * 1e9:.2f} ns, "
                         f"{cycles} needed")
    index = np.searchsorted(sources, targets) - 1
    if index[0] < 0:
        raise BenchError(f"{path}: no {source} edge before {targets[0] * 1e9:.2f} ns")
    delays = (targets - sources[index]) * 1e12
    return float(np.mean(delays)), float(np.ptp(delays))


def paired_delays(path, source, target, level, first, cycles):
    """Delays in ps from the k-th source rise to the k-th target rise for k
    from first on, for a target that follows every source edge from the
    start however long its delay: their mean and peak-to-peak spread."""
    data = waveform.read_waveforms(path, [source, target])
    sources = waveform.crossings(data["time"], data[source], level, "rise")
    targets = waveform.crossings(data["time"], data[target], level, "rise")
    last = first + cycles
    if sources.size < last or targets.size < last:
        raise BenchError(f"{path}: {sources.size} {source} and {targets.size} {target} rises, "
                         f"{last} needed")
    delays = (targets[first:last] - sources[first:last]) * 1e12
    return float(np.mean(delays)), float(np.ptp(delays))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Setup:
    def __init__(self, arguments):
        self.header = os.environ.get("SIGNOFF_HEADER")
        self.netlist = os.environ.get("SIGNOFF_NETLIST")
        folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
        vdd = os.environ.get("SIGNOFF_VDD")
        if not (self.header and self.netlist and folder and vdd):
            raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD must be set")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = float(vdd)
        self.timeout = arguments.timeout_minutes * 60
        self.cpu = {}
        self.reversals = {}

    def fields(self):
        return {"header": self.header, "netlist": self.netlist, "root": ROOT, "vdd": self.vdd}


def run_deck(setup, deck, name, done, **fields):
    text = run_ngspice(setup, fill(deck, **setup.fields(), **fields), name)
    return text, figures_from(text, done, name)


def run_path(setup, step_ps, trtol, fine=19):
    """Phase at the pins of the whole IP at tap 14."""
    name = run_name("path", step_ps, trtol, fine)
    start = PATH_FROM * PERIOD
    stop = start + (CYCLES + 1) * PERIOD
    run_deck(setup, "convergence_path.sp", name, ["path_done"], **fine_levels(fine, setup.vdd),
             step=step_text(step_ps), trtol=trtol, stop=f"{stop:.4e}", waves=f"{name}.txt")
    phase, spread = phase_figures(setup.folder / f"{name}.txt", setup.vdd / 2, start, CYCLES)
    return {"name": name, "phase_ps": phase, "spread_ps": spread, "cpu_s": setup.cpu[name]}


def run_fine(setup, step_ps, trtol, fine):
    """clk_out's phase after the last clk_in rise at tap 0, whose difference
    between two codes is a fine step, and the fine stage's own delay from the
    rise at line_out to the fall at fine_out."""
    name = run_name("fine", step_ps, trtol, fine)
    start = FINE_FROM * PERIOD
    stop = start + (CYCLES + 1) * PERIOD
    run_deck(setup, "convergence_fine.sp", name, ["fine_done"], **fine_levels(fine, setup.vdd),
             step=step_text(step_ps), trtol=trtol, stop=f"{stop:.4e}", waves=f"{name}.txt")
    waves = setup.folder / f"{name}.txt"
    level = setup.vdd / 2
    path, spread = edge_delays(waves, "v(clk_in)", "v(clk_out)", level, start, CYCLES)
    stage, _ = edge_delays(waves, "v(line_out)", "v(fine_out)", level, start, CYCLES, ("rise", "fall"))
    return {"name": name, "out_phase_ps": path, "spread_ps": spread, "stage_ps": stage,
            "cpu_s": setup.cpu[name]}


def run_tree(setup, step_ps, trtol):
    """Delay from the start of the ramp into the tree's driver to clk_fb,
    which exceeds a period at ss."""
    name = run_name("tree", step_ps, trtol)
    stop = (TREE_FROM + CYCLES + 2) * PERIOD
    run_deck(setup, "convergence_tree.sp", name, ["tree_done"],
             step=step_text(step_ps), trtol=trtol, stop=f"{stop:.4e}", waves=f"{name}.txt")
    delay, spread = paired_delays(setup.folder / f"{name}.txt", "v(event)", "v(clk_fb)",
                                  setup.vdd / 2, TREE_FROM, CYCLES)
    # the ramp's midpoint is half its 50 ps after its start
    return {"name": name, "tree_ps": delay + 25.0, "spread_ps": spread, "cpu_s": setup.cpu[name]}


def run_detector(setup, step_ps, trtol):
    """Lead and lag decision edges at the pins."""
    name = run_name("detector", step_ps, trtol)
    _, values = run_deck(setup, "convergence_detector.sp", name,
                         ["pin_lead_ps", "pin_lag_ps", "detector_runs"],
                         step=step_text(step_ps), trtol=trtol, half=setup.vdd / 2,
                         high=0.8 * setup.vdd, low=0.2 * setup.vdd, resolution=RESOLUTION_PS,
                         lead_low=LEAD_BRACKET[0], lead_high=LEAD_BRACKET[1],
                         lag_low=LAG_BRACKET[0], lag_high=LAG_BRACKET[1])
    return {"name": name, "lead_ps": values["pin_lead_ps"], "lag_ps": values["pin_lag_ps"],
            "cpu_s": setup.cpu[name]}


RUNS = {"path": run_path, "fine": run_fine, "tree": run_tree, "detector": run_detector}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
# Steps of the table. The forward path also runs at 2.5 ps, the project's
# step for it, and at half that. The detector's coarsest step is its own
# bench's 20 ps. The costliest runs are listed first.
TABLE_TRTOL = 7
PATH_STEPS = [1.25, 2, 2.5, 5, 10, 25]
TREE_STEPS = [2, 5, 10, 25]
DETECTOR_STEPS = [2, 5, 10, 20]
TABLE_FINE = (19, 20)


def table_jobs(trtol=TABLE_TRTOL):
    jobs = [("path", step, trtol, TABLE_FINE[0]) for step in PATH_STEPS]
    jobs += [("fine", step, trtol, fine) for step in PATH_STEPS for fine in TABLE_FINE]
    jobs += [("detector", step, trtol) for step in DETECTOR_STEPS]
    jobs += [("tree", step, trtol) for step in TREE_STEPS]
    return jobs


def table_rows(results):
    """Rows of (figure, {step_ps: value}) from finished runs, keyed by job.
    A fine step is the delay at the upper fine code less that at the lower,
    and a kind's CPU is the sum of its runs at that step."""
    low, high = TABLE_FINE
    rows = {}

    def put(figure, step, value):
        rows.setdefault(figure, {})[step] = value

    for job, row in results.items():
        kind, step = job[0], job[1]
        if kind == "path":
            put("phase at the pins, ps", step, row["phase_ps"])
            put("phase spread, ps", step, row["spread_ps"])
        elif kind == "fine" and job[3] == low:
            put("fine stage delay, ps", step, row["stage_ps"])
            upper = results.get(job[:3] + (high,))
            if upper is not None:
                put("fine step, ps", step, upper["out_phase_ps"] - row["out_phase_ps"])
        elif kind == "tree":
            put("tree delay, ps", step, row["tree_ps"])
        elif kind == "detector":
            put("lead edge at the pins, ps", step, row["lead_ps"])
            put("lag edge at the pins, ps", step, row["lag_ps"])
            put("dead zone at the pins, ps", step, row["lead_ps"] - row["lag_ps"])
    for job, row in results.items():
        cpu = rows.setdefault(f"{job[0]} CPU, s", {})
        cpu[job[1]] = cpu.get(job[1], 0.0) + row["cpu_s"]
    return rows


def row_lines(rows):
    lines = []
    for figure, values in rows.items():
        cells = "  ".join(f"{step:g} ps: {value:.2f}" for step, value in sorted(values.items(), reverse=True))
        lines.append(f"row {figure:28s} {cells}")
    return lines


def parse_job(text):
    """A job written KIND:STEP_PS:TRTOL[:FINE]."""
    parts = text.split(":")
    if len(parts) not in (3, 4) or parts[0] not in RUNS or (len(parts) == 4) != (parts[0] in ("path", "fine")):
        raise BenchError(f"job '{text}' is not KIND:STEP_PS:TRTOL, or :FINE for path and fine")
    try:
        return (parts[0], float(parts[1]), int(parts[2])) + tuple(int(part) for part in parts[3:])
    except ValueError as error:
        raise BenchError(f"job '{text}': {error}") from error


def figure_lines(row):
    return [f"{row['name']}_{key} = {value:.3f}" for key, value in row.items() if key != "name"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("jobs", nargs="*", metavar="KIND:STEP_PS:TRTOL[:FINE]")
    parser.add_argument("--table", action="store_true", help="the design notes' table runs")
    parser.add_argument("--dir")
    parser.add_argument("--processes", type=int, default=2)
    parser.add_argument("--timeout-minutes", type=float, default=120)
    arguments = parser.parse_args(argv)
    jobs = [parse_job(text) for text in arguments.jobs]
    if arguments.table:
        jobs += table_jobs()
    if not jobs:
        raise BenchError("no runs asked for")
    setup = Setup(arguments)

    results = {}
    failed = 0
    with ThreadPoolExecutor(max_workers=arguments.processes) as pool:
        futures = [pool.submit(RUNS[job[0]], setup, *job[1:]) for job in jobs]
        for job, future in zip(jobs, futures):
            try:
                results[job] = future.result()
            except (BenchError, waveform.WaveformError) as error:
                print(f"{run_name(*job)}: failed, {error}", flush=True)
                failed += 1
                continue
            print("\n".join(figure_lines(results[job])), flush=True)
    print("\n".join(row_lines(table_rows(results))))
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, waveform.WaveformError) as error:
        print(f"convergence: {error}", file=sys.stderr)
        sys.exit(1)

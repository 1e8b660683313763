#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# jitter_budget.py    Random-jitter estimate from .noise and edge slopes
# ------------------------------------------------------------------------------
"""Random-jitter budget of the Aegdel forward path at 800 MHz.

ngspice has no periodic noise analysis and its devices are silent in
transient, so every figure here is an estimate: each gate's own output noise
at its switching point, integrated over BAND_HZ, over its output slope."""

import argparse
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ngspice_run  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

PERIOD_NS = 1.25
EDGE_PS = 40

# The band starts at 10 kHz, the inverse of a 100 us record, because slower
# device noise is wander and not cycle jitter, and it ends a decade above the
# slowest roll-off of any stage, which ROLL_OFF checks.
BAND_HZ = (1e4, 1e11)
POINTS_PER_DECADE = 10
ROLL_OFF = 0.01

# The search passes over brackets below tap 8, and the next whole period lies
# at most one period of taps above, so the budget takes that tap as the lock
# tap because the tree delay, which sets the real one, is the user's.
SEARCH_FLOOR_TAP = 8
SELECT_INVERTERS = 4

# The slope at a crossing is the mean over the middle fifth of the swing,
# which a numerical derivative of the transient would only make noisier.
SLOPE_SPAN = 0.2
STEP_PS = 2

# 16 steps on each source leave a bracket of 1.8 V / 2^32, about 0.4 nV
BISECTIONS = 16
TRAN_NS = 6
JOBS = 2

GROUPS = ("receiver", "line", "select", "fine", "buffer")

# fine code 16 (bit 4 alone), the middle of the range where the loop parks
FINE_PINS = "vss vss vss vss vdd vss"
FINE_NODESETS = {f"held{bit}": bit == 4 for bit in range(6)}


# ------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------
# Each block is placed twice: copy n on the bias sources for .noise, copy t
# behind a real driver for the transient. A gate is (label, group, node,
# device prefixes, count key); the node and prefixes take the copy's name.

def receiver_body(p):
    return f"""X{p}_g {p}_in vdd {p}_gated {p}_closed vdd vss clock_gate
X{p}_c0 {p}_gated vdd {p}_tap0 vdd vss delay_cell
X{p}_div {p}_gated vdd vss divider_input
X{p}_det {p}_gated vss vss {p}_closed {p}_lead {p}_lag vdd vss detector"""


def cell_body(p):
    return f"""X{p}_c {p}_in vdd {p}_out vdd vss delay_cell
X{p}_next {p}_out vdd {p}_next vdd vss delay_cell
X{p}_tap {p}_out vdd vdd {p}_first vdd vss select_nand3"""


def tree_body(p):
    """The selected tap's branch of one select tree, with the wire loads of
    select_tree. The other inputs rest as in the tree: high into the eight-way
    merge, low into the two-way one, and every enable but the branch's off."""
    high7 = " ".join(["vdd"] * 7)
    low7 = " ".join(["vss"] * 7)
    return f"""X{p}_first {p}_in vdd vdd {p}_first vdd vss select_nand3
X{p}_second {p}_first {high7} vdd {low7} {p}_second vdd vss select_merge_high8
X{p}_third {p}_second vss vss vdd {p}_third vdd vss select_merge_low2
X{p}_fourth {p}_third vdd vss vdd {p}_out vdd vss select_merge_high2
C{p}_second {p}_second vss 2f
C{p}_third {p}_third vss 2f
C{p}_out {p}_out vss 4f
X{p}_inv {p}_out {p}_d1 vdd vss select_inv
X{p}_retime {p}_out vss {p}_retime vdd vss select_retime"""


def inverter_body(p):
    return f"""X{p}_i {p}_in {p}_out vdd vss select_inv
X{p}_l1 {p}_out {p}_l1 vdd vss select_inv
X{p}_l2 {p}_l1 {p}_l2 vdd vss select_inv"""


def join_body(p):
    return f"""X{p}_nand {p}_in vdd {p}_n vdd vss select_nand2
X{p}_join {p}_n vdd {p}_out vdd vss select_join
X{p}_fine {p}_out {FINE_PINS} vss vss {p}_fine vdd vss fine_stage"""


def fine_body(p):
    return f"""X{p}_fine {p}_in {FINE_PINS} vss vss {p}_fine vdd vss fine_stage
X{p}_buf {p}_fine {p}_clk vdd vss output_buffer
C{p}_near {p}_clk vss 120f
R{p}_wire {p}_clk {p}_root 40
C{p}_far {p}_root vss 120f
X{p}_s1 {p}_root {p}_node1 vdd_fix vss tree_stage
X{p}_s2 {p}_node1 {p}_node2 vdd_fix vss tree_stage"""


def fine_nodesets(p, vdd):
    sets = []
    for name, high in FINE_NODESETS.items():
        sets.append(f"v(x{p}_fine.{name})={vdd if high else 0}")
        sets.append(f"v(x{p}_fine.{name}_n)={0 if high else vdd}")
    return sets


BLOCKS = {
    "receiver": {
        "body": receiver_body,
        "driver": "",
        "nodesets": lambda p, vdd: [f"v(x{p}_g.open1)={vdd}", f"v(x{p}_g.open2)={vdd}"],
        "gates": [("rx_b", "receiver", "x{p}_g.rx_b", ["x{p}_g.xmrx_"], 1),
                  ("rx", "receiver", "x{p}_g.rx", ["x{p}_g.xmrx2_"], 1),
                  ("gate_b", "receiver", "x{p}_g.gate_b", ["x{p}_g.xmgate_"], 1),
                  ("gated", "receiver", "{p}_gated", ["x{p}_g.xmout_"], 1)],
    },
    "cell": {
        "body": cell_body,
        "driver": "Xt_drive t_src vdd t_in vdd vss delay_cell",
        "nodesets": lambda p, vdd: [],
        "gates": [("mid", "line", "x{p}_c.mid",
                   ["x{p}_c.xmp1.", "x{p}_c.xmp2.", "x{p}_c.xmn1.", "x{p}_c.xmn2.", "x{p}_c.xmd"],
                   "cells"),
                  ("out", "line", "{p}_out",
                   ["x{p}_c.xmp3.", "x{p}_c.xmp4.", "x{p}_c.xmn3.", "x{p}_c.xmn4."], "cells")],
    },
    "tree": {
        "body": tree_body,
        "driver": "Xt_drive t_src vdd t_in vdd vss delay_cell",
        "nodesets": lambda p, vdd: [],
        "gates": [("first", "select", "{p}_first", ["x{p}_first."], 1),
                  ("second", "select", "{p}_second", ["x{p}_second."], 1),
                  ("third", "select", "{p}_third", ["x{p}_third."], 1),
                  ("fourth", "select", "{p}_out", ["x{p}_fourth."], 1)],
    },
    "inverter": {
        "body": inverter_body,
        "driver": "Xt_drive t_src t_in vdd vss select_inv",
        "nodesets": lambda p, vdd: [],
        "gates": [("slow_inv", "select", "{p}_out", ["x{p}_i."], SELECT_INVERTERS)],
    },
    "join": {
        "body": join_body,
        "driver": "Xt_drive t_src t_in vdd vss select_inv",
        "nodesets": fine_nodesets,
        "gates": [("nand2", "select", "{p}_n", ["x{p}_nand."], 1),
                  ("join", "select", "{p}_out", ["x{p}_join."], 1)],
    },
    "fine": {
        "body": fine_body,
        "driver": "Xt_drive1 t_src vdd t_mid vdd vss select_nand2\n"
                  "Xt_drive2 t_mid vdd t_in vdd vss select_join",
        "nodesets": fine_nodesets,
        "gates": [("fine", "fine", "{p}_fine", ["x{p}_fine."], 1),
                  ("stage1", "buffer", "x{p}_buf.stage1", ["x{p}_buf.xmp1.", "x{p}_buf.xmn1."], 1),
                  ("stage2", "buffer", "x{p}_buf.stage2", ["x{p}_buf.xmp2.", "x{p}_buf.xmn2."], 1),
                  ("clk_out", "buffer", "{p}_clk", ["x{p}_buf.xmp3.", "x{p}_buf.xmn3."], 1)],
    },
}


# ------------------------------------------------------------------------------
# Parsers and arithmetic
# ------------------------------------------------------------------------------

def read_raw(path, wanted=None):
    """Vectors of an ngspice ASCII raw file, as {name: [values]}. With wanted
    (a function of the name), only those vectors and the scale are kept."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no noise output")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        if ":" in lines[index]:
            key, _, value = lines[index].partition(":")
            header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"{path}: no variable or point count") from error
    if header.get("Flags", "real") != "real" or index >= len(lines):
        raise BenchError(f"{path}: not a real ASCII raw file")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2 or not fields[0].isdigit():
            raise BenchError(f"{path}: unparsed variable line '{line}'")
        names.append(fields[1])
    index += 1 + count
    if index >= len(lines) or lines[index].strip() != "Values:":
        raise BenchError(f"{path}: no Values section")
    keep = [i for i, name in enumerate(names) if i == 0 or wanted is None or wanted(name)]
    vectors = {names[i]: [] for i in keep}
    values = [line for line in lines[index + 1:] if line.strip()]
    if len(values) < points * count:
        raise BenchError(f"{path}: {len(values)} value lines for {points} points")
    for point in range(points):
        block = values[point * count:(point + 1) * count]
        first = block[0].split()
        if len(first) != 2 or first[0] != str(point):
            raise BenchError(f"{path}: point {point} garbled")
        for i in keep:
            text = first[1] if i == 0 else block[i].strip()
            try:
                vectors[names[i]].append(float(text))
            except ValueError as error:
                raise BenchError(f"{path}: unparsed value '{text}'") from error
    return vectors


def device_totals(vectors):
    """Output-noise vectors of whole devices, keyed by device path (type
    letter and dot removed). A vector is a component of a device when
    another vector's name followed by a dot begins it."""
    names = [name for name in vectors if name.startswith("onoise.")]
    name_set = set(names)
    totals = {}
    for name in names:
        parts = name.split(".")
        if any(".".join(parts[:cut]) in name_set for cut in range(2, len(parts))):
            continue
        device = name[len("onoise."):]
        totals[device.partition(".")[2] if "." in device else device] = vectors[name]
    return totals


def gate_density(vectors, prefixes):
    """Summed output noise power density (V^2/Hz) of the devices whose path
    starts with one of prefixes."""
    totals = device_totals(vectors)
    chosen = [density for device, density in totals.items()
              if any(device.startswith(prefix) for prefix in prefixes)]
    if not chosen:
        raise BenchError(f"no noise vector for {', '.join(prefixes)}")
    return [sum(density[i] ** 2 for density in chosen) for i in range(len(chosen[0]))]


def integrate(frequency, power, band):
    """Integral of a power density over band, piecewise power law between
    the points, which is exact for white and 1/f segments."""
    low, high = band
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise BenchError(f"band {low:g} to {high:g} Hz outside the analysis "
                         f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    total = 0.0
    for (f1, s1), (f2, s2) in zip(zip(frequency, power), zip(frequency[1:], power[1:])):
        a, b = max(f1, low), min(f2, high)
        if b <= a:
            continue
        if s1 <= 0 or s2 <= 0:
            raise BenchError(f"non-positive noise density between {f1:g} and {f2:g} Hz")
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        at_a = s1 * (a / f1) ** slope
        if abs(slope + 1) < 1e-9:
            total += at_a * a * math.log(b / a)
        else:
            total += at_a * a / (slope + 1) * ((b / a) ** (slope + 1) - 1)
    return total


def check_roll_off(frequency, power, label):
    """The density at the top of the band must have fallen below ROLL_OFF
    of its peak, else the band cuts off noise that the node still carries."""
    if power[-1] > ROLL_OFF * max(power):
        raise BenchError(f"{label}: noise density at {frequency[-1]:g} Hz is "
                         f"{power[-1] / max(power):.3f} of its peak")


def timing_jitter(variance, slope):
    """Rms timing jitter (s) of an edge with noise variance (V^2) and slope
    (V/s) at its crossing."""
    if slope == 0 or not math.isfinite(slope):
        raise BenchError(f"slope {slope} V/s at the crossing")
    if variance < 0 or not math.isfinite(variance):
        raise BenchError(f"noise variance {variance} V^2")
    return math.sqrt(variance) / abs(slope)


def edge_slope(vdd, span_s):
    """Slope (V/s) of an edge that crosses SLOPE_SPAN of the supply in span_s."""
    if not span_s > 0:
        raise BenchError(f"edge took {span_s} s across the middle of the swing")
    return SLOPE_SPAN * vdd / span_s


def worst_slope(rise, fall):
    """The shallower of the two edges, which gives the larger jitter."""
    return min(abs(rise), abs(fall))


def quadrature(values):
    """Root of the sum of squares."""
    return math.sqrt(sum(value * value for value in values))


def lock_tap(cell_delay_ps, period_ps=PERIOD_NS * 1e3):
    """Latest tap at which the search can park: the floor, a period of
    cells and one more for the two-tap stride."""
    if cell_delay_ps <= 0:
        raise BenchError(f"cell delay {cell_delay_ps} ps")
    return SEARCH_FLOOR_TAP + math.ceil(period_ps / cell_delay_ps) + 1


def budget(gates, cells):
    """Per-group rms jitter (s), total and shares (%) from the gate results
    [(label, group, sigma_s, count)], where count "cells" takes cells."""
    power = {group: 0.0 for group in GROUPS}
    for _, group, sigma, count in gates:
        repeat = cells if count == "cells" else count
        power[group] += repeat * sigma * sigma
    total = math.sqrt(sum(power.values()))
    shares = {group: 100 * value / total ** 2 if total else 0.0 for group, value in power.items()}
    return {group: math.sqrt(value) for group, value in power.items()}, total, shares


def figures(text, names, run):
    """Values printed as 'name = number' in a log, each required."""
    values = {}
    for line in text.splitlines():
        key, sep, rest = line.partition("=")
        if sep and key.strip() in names:
            try:
                values[key.strip()] = float(rest.split()[0])
            except (ValueError, IndexError) as error:
                raise BenchError(f"{run}: unparsed line '{line}'") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{run}: no value for {', '.join(missing)}")
    return values


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def bias_search(node, half, vdd, label):
    """Puts the node at half supply by bisection on the input: BISECTIONS
    steps on the coarse source over the supply, then as many on the fine
    source over the bracket left. Two sources in series keep the precision,
    because a value passed through a control variable keeps six digits."""
    def halve(source):
        return f"""repeat {BISECTIONS}
let m = ($lo + $hi) / 2
set mid = "$&m"
alter {source} dc=$mid
op
let s = (v({node}) - {half}) * ($sign)
if s gt 0
set lo = "$mid"
else
set hi = "$mid"
end
destroy all
end"""
    return f"""alter vbase dc=0
alter vfine dc=0
op
let s = v({node}) - {half}
set sign = "$&s"
destroy all
set lo = 0
set hi = {vdd}
{halve("vbase")}
alter vbase dc=$lo
let w = $hi - $lo
set lo = 0
set hi = "$&w"
{halve("vfine")}
alter vfine dc=$lo
op
let bias = v({node})
echo "{label}_bias_v = $&bias"
destroy all"""


def deck_head(name, setup, kind):
    return f"""Aegdel jitter budget: {name}, {kind}
.include {setup.header}
.include {setup.netlist}
.include {ROOT}/circuits/tap_select.spice
.include {ROOT}/circuits/fine_stage.spice
.include {ROOT}/benches/fixtures.spice

.param vdd = {setup.vdd}

Vdd   vdd     0 {setup.vdd}
Vfix  vdd_fix 0 {setup.vdd}
Vss   vss     0 0
"""


def noise_deck(name, setup):
    """The block on the bias sources: per gate the bias search and .noise."""
    block = BLOCKS[name]
    half = setup.vdd / 2
    controls = []
    for label, _, node, _, _ in block["gates"]:
        node_n = node.format(p="n")
        controls.append(bias_search(node_n, half, setup.vdd, label))
        controls.append(f"noise v({node_n}) vdelta dec {POINTS_PER_DECADE} {BAND_HZ[0]:g} "
                        f"{BAND_HZ[1]:g} 1\nsetplot noise1\nwrite {name}_{label}.raw\ndestroy all")
    nodesets = block["nodesets"]("n", setup.vdd)
    nodeset = ".nodeset " + " ".join(nodesets) if nodesets else ""
    return f"""{deck_head(name, setup, "noise")}
Vbase  n_bias1 0 dc 0
Vfine  n_bias2 n_bias1 dc 0
Vdelta n_in n_bias2 dc 0 ac 1
{block['body']('n')}
{nodeset}

* The bias search needs tight tolerances, because four gates in a row
* multiply an error of the first by about ten thousand.
.control
set num_threads=1
set filetype=ascii
option reltol=1e-6 vntol=1e-9
{chr(10).join(controls)}
echo "noise_done = 1"
.endc

.end
"""


def tran_deck(name, setup):
    """The block behind the clock source and a driver: the time each gate's
    output takes across SLOPE_SPAN of the supply around half, both edges."""
    block = BLOCKS[name]
    half = setup.vdd / 2
    measures = []
    for label, _, node, _, _ in block["gates"]:
        node_t = node.format(p="t")
        low, high = (0.5 - SLOPE_SPAN / 2) * setup.vdd, (0.5 + SLOPE_SPAN / 2) * setup.vdd
        measures.append(f"meas tran {label}_rise trig v({node_t}) val={low} rise=2 "
                        f"targ v({node_t}) val={high} rise=2")
        measures.append(f"meas tran {label}_fall trig v({node_t}) val={high} fall=2 "
                        f"targ v({node_t}) val={low} fall=2")
    if name == "cell":
        measures.append(f"meas tran cell_delay trig v(t_in) val={half} rise=2 "
                        f"targ v(t_out) val={half} rise=2")
    nodesets = block["nodesets"]("t", setup.vdd)
    nodeset = ".nodeset " + " ".join(nodesets) if nodesets else ""
    source_out = "t_src" if block["driver"] else "t_in"
    return f"""{deck_head(name, setup, "transient")}
Vgen    gen 0 pulse(0 {setup.vdd} 0 {EDGE_PS}p {EDGE_PS}p {PERIOD_NS * 1e3 / 2 - EDGE_PS}p {PERIOD_NS}n)
Xsource gen {source_out} vdd_fix vss clock_source
{block['driver']}
{block['body']('t')}
{nodeset}

.control
set num_threads=1
tran {STEP_PS}p {TRAN_NS}n 0 {STEP_PS}p
{chr(10).join(measures)}
echo "tran_done = 1"
.endc

.end
"""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Setup:
    """Run folder, kit files and supply, from signoff's environment or the
    command line."""

    def __init__(self, args):
        self.header = args.header or os.environ.get("SIGNOFF_HEADER")
        self.netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
        folder = args.folder or os.environ.get("SIGNOFF_DIR")
        vdd = args.vdd or os.environ.get("SIGNOFF_VDD")
        if not (self.header and self.netlist and folder and vdd):
            raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD "
                             "must be set")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = float(vdd)
        self.corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        self.timeout = 10 * 60
        self.cpu = {}
        self.reversals = {}


# A failed gmin or source step is only a warning when the operating point
# then converges by another route, which these decks often need at ff.
FAILURE_MARKERS = ("Error", "error:", "aborted", "Timestep too small",
                   "could not find a valid modelname")


def run_ngspice(setup, deck, name):
    """A deck run with this budget's own failure lines."""
    return ngspice_run.run_ngspice(setup, deck, name, FAILURE_MARKERS)


def failure_line(text):
    """The first line of an ngspice log that marks a failed run, or None."""
    return ngspice_run.failure_line(text, FAILURE_MARKERS)


def run_block(setup, name):
    """Bias search, .noise and transient of one block; per gate its label,
    group, rms jitter (s) and count, with the cell delay for the line."""
    text = run_ngspice(setup, noise_deck(name, setup), f"noise_{name}")
    text += run_ngspice(setup, tran_deck(name, setup), f"tran_{name}")
    gates = BLOCKS[name]["gates"]
    names = [f"{label}_{edge}" for label, *_ in gates for edge in ("rise", "fall")]
    names += [f"{label}_bias_v" for label, *_ in gates]
    names += ["cell_delay"] if name == "cell" else []
    values = figures(text, names, name)
    results = []
    spectra = {}
    for label, group, _, prefixes, count in gates:
        bias = values[f"{label}_bias_v"]
        if abs(bias - setup.vdd / 2) > 0.05 * setup.vdd:
            raise BenchError(f"{name}: {label} biased at {bias:.3f} V, not at half supply")
        path = setup.folder / f"{name}_{label}.raw"
        wanted = [prefix.format(p="n") for prefix in prefixes]
        vectors = read_raw(path, lambda vector: vector.startswith("onoise."))
        frequency = vectors["frequency"]
        power = gate_density(vectors, wanted)
        check_roll_off(frequency, power, f"{name} {label}")
        variance = integrate(frequency, power, BAND_HZ)
        slope = worst_slope(edge_slope(setup.vdd, values[f"{label}_rise"]),
                            edge_slope(setup.vdd, values[f"{label}_fall"]))
        sigma = timing_jitter(variance, slope)
        results.append((label, group, sigma, count))
        spectra[label] = {"group": group, "frequency": frequency, "power": power,
                          "sigma_v": math.sqrt(variance), "slope_v_per_ps": slope * 1e-12,
                          "sigma_fs": sigma * 1e15, "count": count}
        path.unlink()
    return results, spectra, values.get("cell_delay")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--folder")
    parser.add_argument("--vdd")
    args = parser.parse_args()
    try:
        setup = Setup(args)
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            jobs = {name: pool.submit(run_block, setup, name) for name in BLOCKS}
            outcome = {name: job.result() for name, job in jobs.items()}
    except BenchError as error:
        print(f"jitter_budget.py: {error}", file=sys.stderr)
        return 1

    gates = [gate for results, _, _ in outcome.values() for gate in results]
    cell_delay_ps = outcome["cell"][2] * 1e12
    tap = lock_tap(cell_delay_ps)
    by_group, total, shares = budget(gates, tap + 1)
    receiver = by_group["receiver"]

    print("Estimate, not a simulation of random jitter: each gate's .noise at its "
          "switching point over its simulated output slope, summed in quadrature.")
    print(f"Band {BAND_HZ[0]:g} to {BAND_HZ[1]:g} Hz, lock tap {tap} "
          f"(cell delay {cell_delay_ps:.1f} ps), corner {setup.corner}")
    for label, group, sigma, count in gates:
        repeat = tap + 1 if count == "cells" else count
        print(f"  {group:9s} {label:9s} {sigma * 1e15:8.1f} fs x {repeat}")
    print(f"rj_ps = {total * 1e12:.4f}")
    for group in GROUPS:
        print(f"rj_{group}_ps = {by_group[group] * 1e12:.4f}")
    for group in GROUPS:
        print(f"share_{group}_pct = {shares[group]:.1f}")
    print(f"rj_detector_inputs_ps = {math.sqrt(2) * receiver * 1e12:.4f}")
    print(f"lock_tap = {tap}")
    print(f"jitter_cpu_s = {sum(setup.cpu.values()):.1f}")

    summary = {"corner": setup.corner, "band_hz": BAND_HZ, "lock_tap": tap,
               "cell_delay_ps": cell_delay_ps, "rj_ps": total * 1e12,
               "rj_by_group_ps": {group: value * 1e12 for group, value in by_group.items()},
               "share_pct": shares, "cpu_s": setup.cpu,
               "gates": {f"{name}.{label}": data for name, (_, spectra, _) in outcome.items()
                         for label, data in spectra.items()}}
    (setup.folder / "jitter_budget.json").write_text(json.dumps(summary, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())

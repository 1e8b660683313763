#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_measure.py    Block delays and model parameters from the model bench
# ------------------------------------------------------------------------------
"""Measures of the model bench's block runs, and the parameter include."""

import re
from pathlib import Path

import numpy as np

import waveform


class MeasureError(Exception):
    """Input that cannot give a trustworthy figure."""


SIDES = ("cold", "nominal", "hot")


def read_waves(path, names):
    try:
        return waveform.read_waveforms(path, names)
    except waveform.WaveformError as error:
        raise MeasureError(str(error)) from error


def figures(text, names):
    """Values printed as 'name = number'; a missing or garbled one fails."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise MeasureError(f"unparsed line '{line.strip()}'") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    return values


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def edges_ns(data, name, level, edge="rise"):
    if name not in data:
        raise MeasureError(f"no vector {name}")
    return waveform.crossings(data["time"], data[name], level, edge) * 1e9


def first_after(edges, after, within, what):
    """The first edge after a time, which must come within a limit."""
    later = edges[edges > after]
    if later.size == 0 or later[0] - after > within:
        raise MeasureError(f"no {what} within {within:.3f} ns of {after:.3f} ns")
    return float(later[0])


def last_before(edges, before, within, what):
    earlier = edges[edges < before]
    if earlier.size == 0 or before - earlier[-1] > within:
        raise MeasureError(f"no {what} within {within:.3f} ns before {before:.3f} ns")
    return float(earlier[-1])


def line_delays(data, level, period_ns, select_tap=32, load_periods=4):
    """Follow the second gated input edge down the line. The select, fine
    stage, buffer and tree are timed on the first edge at the selected tap
    that comes load_periods after the retiming edge of the second gated edge,
    once the tap select has captured fine code 32, and the capture must be
    seen. The selected tap must be even, on the even tree. Edges before the second gated one may come from the start-up. The
    select is timed from the selected tap, and the retiming edge and the path
    to clk_out at code 32 are given for tap 0."""
    gated = edges_ns(data, "v(xip.clk_gated)", level)
    if gated.size < 2:
        raise MeasureError("fewer than two clk_gated edges")
    gated_at = float(gated[1])
    input_at = last_before(edges_ns(data, "v(clk_in)", level), gated_at, period_ns, "clk_in rise")

    taps = []
    before = gated_at
    for tap in range(64):
        before = first_after(edges_ns(data, f"v(xip.tap{tap})", level), before, period_ns / 2,
                             f"rise at tap {tap}")
        taps.append(before)

    selected = edges_ns(data, f"v(xip.tap{select_tap})", level)
    # The retiming edge follows the later tap's fall through the select, which
    # at ss is more than a period after the tap's rise.
    first_retime = first_after(edges_ns(data, "v(xip.retime)", level), taps[select_tap],
                               2 * period_ns, "retiming edge")
    measured = first_after(selected, first_retime + load_periods * period_ns, period_ns,
                           f"rise at tap {select_tap}")
    time_ns = data["time"] * 1e9
    window = (time_ns > first_retime) & (time_ns < measured)
    if not np.any(data["v(xip.capture)"][window] > level):
        raise MeasureError(f"no capture within {load_periods} periods of the first retiming edge")
    retime = first_after(edges_ns(data, "v(xip.retime)", level), measured, 2 * period_ns,
                         "retiming edge")
    # The path from the tap to the fine node is longer than a period at ss, so
    # it is followed through the selected tree's output and the select's
    # output, each part within a period.
    tree_rise = first_after(edges_ns(data, "v(xip.xselect.even_out)", level), measured,
                            period_ns, "select tree output rise")
    line_rise = first_after(edges_ns(data, "v(xip.line_out)", level), tree_rise, period_ns,
                            "select output rise")
    fine_fall = first_after(edges_ns(data, "v(xip.fine_out)", level, "fall"), line_rise,
                            period_ns, "fine node fall")
    output = first_after(edges_ns(data, "v(clk_out)", level), fine_fall, period_ns / 2,
                         "clk_out rise")
    leaf = first_after(edges_ns(data, "v(clk_fb)", level), output, period_ns, "clk_fb rise")
    receiver = gated_at - input_at
    return {
        "input_ns": input_at,
        "receiver_ns": receiver,
        "tap_ns": [value - gated_at for value in taps],
        "retime_ns": receiver + taps[0] - gated_at + retime - measured,
        "select32_ns": fine_fall - measured,
        "buffer_ns": output - fine_fall,
        "out32_ns": receiver + taps[0] - gated_at + output - measured,
        "tree_ns": leaf - output,
    }


# ------------------------------------------------------------------------------
# Fine curve
# ------------------------------------------------------------------------------

def change_time(input_ns, retime_ns, period_ns, periods):
    """Time of the first code change, after the given number of input
    periods, half a period before a retiming edge, so that the bus settles
    well before the tap select captures it."""
    phase = (input_ns + retime_ns - period_ns / 2) % period_ns
    return periods * period_ns + phase


def code_changes(start_ns, period_ns, sweep, hold=1):
    """Times of the code changes, one every hold periods from start_ns. A
    sweep runs 32 down to 0, otherwise the codes are 32, 16 and 0."""
    return [start_ns + index * hold * period_ns for index in range(32 if sweep else 2)]


def capture_windows(data, level, period_ns, changes, settle=0):
    """Windows, one a code from 32 on, in which the clk_out rise carries that
    code, settle periods after the first rise that does. Load toggles with
    every change, so each code is captured on the first retiming edge after
    its change and reaches the first fine node fall after that edge. Code 32
    is carried by the rise a period before the first change reaches the
    line."""
    retimes = edges_ns(data, "v(retime)", level)
    falls = edges_ns(data, "v(fine_out)", level, "fall")
    windows = []
    for change in changes:
        edge = first_after(retimes, change, period_ns, "retiming edge")
        if edge - change < period_ns / 4:
            raise MeasureError(f"code change at {change:.3f} ns only {(edge - change) * 1000:.0f} ps "
                               "before the retiming edge")
        fall = first_after(falls, edge, period_ns, "fine node fall")
        if fall - edge < period_ns / 8:
            raise MeasureError(f"fine node fall at {fall:.3f} ns only {(fall - edge) * 1000:.0f} ps "
                               "after the retiming edge")
        windows.append((fall + settle * period_ns, fall + (settle + 1) * period_ns))
    if not windows:
        raise MeasureError("no code change")
    first = windows[0][0] - settle * period_ns
    return [(first - period_ns, first)] + windows


def slot_delays(data, level, period_ns, windows, guide_ns):
    """clk_in to clk_out for each window's clk_out rise, unwrapped to lie
    within half a period of the guide delay."""
    inputs = edges_ns(data, "v(clk_in)", level)
    outputs = edges_ns(data, "v(clk_out)", level)
    delays = []
    for low, high in windows:
        inside = outputs[(outputs >= low) & (outputs < high)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} clk_out rises between {low:.3f} and {high:.3f} ns")
        raw = (inside[0] - last_before(inputs, inside[0], period_ns, "clk_in rise")) % period_ns
        delays.append(float(raw + period_ns * round((guide_ns - raw) / period_ns)))
    return delays


def divider_delay(data, level, period_ns):
    """clk_div rise after the nearest clk_gated edge before it, and which edge."""
    divided = edges_ns(data, "v(clk_div)", level)
    divided = divided[divided > 2 * period_ns]
    if divided.size == 0:
        raise MeasureError("no clk_div rise after start-up")
    rise = last_before(edges_ns(data, "v(clk_gated)", level), divided[-1], 2 * period_ns,
                       "clk_gated rise")
    fall = last_before(edges_ns(data, "v(clk_gated)", level, "fall"), divided[-1],
                       2 * period_ns, "clk_gated fall")
    if rise > fall:
        return float(divided[-1] - rise), 1
    return float(divided[-1] - fall), 0


# ------------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------------

def detector_sides(pin_lead_ps, pin_lag_ps, decision_ns, period_ns=1.25):
    """Offset and the two dead-zone sides from the decision edges at the pins.
    decision_ns runs from the first feedback edge after a clear to the
    decision at the latch, which must come within a divided cycle."""
    if not pin_lead_ps > pin_lag_ps:
        raise MeasureError(f"lead edge {pin_lead_ps:.1f} ps not above lag edge {pin_lag_ps:.1f} ps")
    if not 0.0 < decision_ns < 8 * period_ns:
        raise MeasureError(f"decision delay {decision_ns:.3f} ns outside a divided cycle")
    offset = (pin_lead_ps + pin_lag_ps) / 2.0
    return {"pin_lead_ps": pin_lead_ps, "pin_lag_ps": pin_lag_ps, "offset_ps": offset,
            "lead_side_ps": pin_lead_ps - offset, "lag_side_ps": offset - pin_lag_ps,
            "detector_ns": decision_ns}


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def three(values, name, drift=True):
    """Cold, nominal and hot values; a side not measured is extrapolated from
    the other, so the model stays linear through the corner. Without drift
    only the corner's temperature is run, and its value stands for all three."""
    nominal = values["nominal"]
    cold = values.get("cold")
    hot = values.get("hot")
    if not drift:
        if cold is not None or hot is not None:
            raise MeasureError(f"{name}: runs 40 C from the corner where no drift was asked")
        return [nominal, nominal, nominal]
    if cold is None and hot is None:
        raise MeasureError(f"{name}: no run 40 C from the corner")
    if cold is None:
        cold = 2 * nominal - hot
    if hot is None:
        hot = 2 * nominal - cold
    return [cold, nominal, hot]


def relative_curve(points, what):
    """A measured every-code curve against code 0, in ns."""
    if sorted(points) != list(range(33)):
        raise MeasureError(f"the fine curve {what} lacks codes")
    curve = [points[code] - points[0] for code in range(33)]
    if curve[32] <= 0:
        raise MeasureError(f"fine range {what} of {curve[32] * 1000:.1f} ps is not positive")
    return curve


def parameters(line, fine, sides, corner, drift=True, curves=None, fine_tap=0):
    """Model parameters at the corner from the line, fine and detector runs;
    without drift, from runs at the corner's temperature alone. fine holds
    the runs at fine_tap, and curves the every-code curve at the corner's
    temperature by tap (fine_tap's from fine when not given). Each tap's
    curve takes the range change with temperature measured at fine_tap."""
    measured = [side for side in SIDES if side in line]
    nominal_fine = fine["nominal"]["fine"]
    curve = relative_curve(nominal_fine, f"at tap {fine_tap}")
    curves = dict(curves or {fine_tap: nominal_fine})
    if curves.get(fine_tap, nominal_fine) != nominal_fine:
        raise MeasureError(f"the curve given for tap {fine_tap} is not that tap's run")
    curves[fine_tap] = nominal_fine
    tap_curves = {tap: relative_curve(curves[tap], f"at tap {tap}") for tap in sorted(curves)}

    scales = {}
    middle_error = {}
    for side in measured:
        points = fine[side]["fine"]
        scales[side] = (points[32] - points[0]) / curve[32]
        middle_error[side] = (points[16] - points[0]) - curve[16] * scales[side]

    def per_side(getter):
        return {side: getter(side) for side in measured}

    def rows(values):
        table = [three({side: values[code] * scales[side] for side in measured},
                       f"fine {code}", drift) for code in range(33)]
        return [[row[index] for row in table] for index in range(3)]

    tap_rows = {side: line[side]["tap_ns"] for side in measured}
    taps = [three({side: tap_rows[side][tap] for side in measured}, f"tap {tap}", drift)
            for tap in range(64)]
    fine_by_tap = {tap: rows(values) for tap, values in tap_curves.items()}
    edges = {fine[side]["divider_ns"][1] for side in measured}
    if len(edges) != 1:
        raise MeasureError("the divider switches on different clk_gated edges across temperature")

    # The line run times the select at tap 32 and code 32, so the select is
    # taken with the fine stage at code 0 through the curve at tap 32.
    anchor = {"fine_taps": sorted(fine_by_tap), "fine_tap_ns": fine_by_tap}
    select_range = {side: fine_at_tap(anchor, 32, 32, SIDES.index(side)) for side in measured}

    return {
        "corner": corner,
        "measured": measured,
        "receiver_ns": three(per_side(lambda side: line[side]["receiver_ns"]), "receiver", drift),
        "select_ns": three(per_side(lambda side: line[side]["select32_ns"] - select_range[side]),
                           "select", drift),
        "buffer_ns": three(per_side(lambda side: line[side]["buffer_ns"]), "buffer", drift),
        "tree_ns": three(per_side(lambda side: line[side]["tree_ns"]), "tree", drift),
        "divider_ns": three(per_side(lambda side: fine[side]["divider_ns"][0]), "divider", drift),
        "divider_edge": edges.pop(),
        "tap_ns": [[row[index] for row in taps] for index in range(3)],
        "fine_ns": fine_by_tap[fine_tap],
        "fine_tap": fine_tap,
        "fine_taps": sorted(fine_by_tap),
        "fine_tap_ns": fine_by_tap,
        "fine_middle_error_ps": {side: value * 1000 for side, value in middle_error.items()},
        **sides,
    }


def fine_at_tap(parameters, tap, fine, index=1):
    """Fine curve value at a tap and a whole code, linear in the tap between
    the taps measured and held at the nearest one outside them."""
    taps = parameters.get("fine_taps", [parameters.get("fine_tap", 0)])
    tables = parameters.get("fine_tap_ns", {taps[0]: parameters.get("fine_ns")})
    if tap <= taps[0]:
        return tables[taps[0]][index][fine]
    if tap >= taps[-1]:
        return tables[taps[-1]][index][fine]
    upper = next(position for position, value in enumerate(taps) if value >= tap)
    low, high = taps[upper - 1], taps[upper]
    weight = (tap - low) / (high - low)
    return (tables[low][index][fine] * (1 - weight) + tables[high][index][fine] * weight)


def line_delay(parameters, tap, fine, index=1):
    """Model delay from the clk_in pin to clk_out, in ns, at a code."""
    low = int(np.clip(np.floor(fine), 0, 31))
    below = fine_at_tap(parameters, tap, low, index)
    fine_part = below + (fine - low) * (fine_at_tap(parameters, tap, low + 1, index) - below)
    return (parameters["receiver_ns"][index] + parameters["tap_ns"][index][tap]
            + parameters["select_ns"][index] + fine_part + parameters["buffer_ns"][index])


def tap_curve(parameters, tap, index=1):
    return [fine_at_tap(parameters, tap, code, index) for code in range(33)]


def handoff_k(parameters, tap, index=1):
    """Fine code whose delay matches one coarse step at the tap."""
    taps = parameters["tap_ns"][index]
    step = taps[tap + 1] - taps[tap] if tap < 63 else taps[tap] - taps[tap - 1]
    table = tap_curve(parameters, tap, index)
    if step <= table[32]:
        return int(round(float(np.interp(step, table, np.arange(33)))))
    if table[32] <= table[31]:
        raise MeasureError(f"the last fine step at tap {tap} is not positive, so K cannot be "
                           "extrapolated past code 32")
    return int(round(32 + (step - table[32]) / (table[32] - table[31])))


def place_lock(parameters, period_ns, tap):
    """Tree delay that puts the lock point at the tap with fine code 16,
    the smallest one no shorter than the measured tree; and K there."""
    delay = line_delay(parameters, tap, 16)
    periods = int(np.ceil((delay + parameters["tree_ns"][1]) / period_ns))
    return periods * period_ns - delay, 16.0, handoff_k(parameters, tap)


def sv_list(values, digits=6):
    return "'{" + ", ".join(f"{value:.{digits}f}" for value in values) + "}"


REMAKE_CORNER = "tt_025C_1v80"


def write_include(path, parameters, design=None):
    """The parameter include that aegdel_model reads, one define a quantity.
    design, when given, names the circuits the runs were made on."""
    temperatures = ", ".join(parameters["measured"])
    taps = parameters["fine_taps"]
    rows = [
        "// " + "-" * 78,
        "// model_params.svh    Model parameters at one corner",
        "// " + "-" * 78,
        f"// Generated by benches/model.py from its block runs at {parameters['corner']}",
        "// (schematic). Each triple is 40 C below the corner, at it, and 40 C above;",
        f"// runs were made at {temperatures}, and a side not run is extrapolated.",
        "// The committed model/model_params.svh is the copy made at",
        f"// {REMAKE_CORNER} and is remade, never edited, with",
        f"//   signoff sim signoff/aegdel.toml model --corner {REMAKE_CORNER} --out build/params",
        f"//   python3 benches/model.py --write-params build/params/spec/model/{REMAKE_CORNER}",
    ]
    if design:
        rows.append(f"// Design: {design}")
    rows += [
        "",
        f"`define MODEL_CORNER        \"{parameters['corner']}\"",
        f"`define MODEL_RECEIVER_NS   {sv_list(parameters['receiver_ns'])}",
        f"`define MODEL_SELECT_NS     {sv_list(parameters['select_ns'])}",
        f"`define MODEL_BUFFER_NS     {sv_list(parameters['buffer_ns'])}",
        f"`define MODEL_DIVIDER_NS    {sv_list(parameters['divider_ns'])}",
        f"`define MODEL_DIVIDER_EDGE  {parameters['divider_edge']}",
        f"`define MODEL_TREE_NS       {sv_list(parameters['tree_ns'])}",
        f"`define MODEL_DETECTOR_NS   {parameters['detector_ns']:.6f}",
        f"`define MODEL_LEAD_SIDE_NS  {parameters['lead_side_ps'] / 1000:.6f}",
        f"`define MODEL_LAG_SIDE_NS   {parameters['lag_side_ps'] / 1000:.6f}",
        f"`define MODEL_OFFSET_NS     {parameters['offset_ps'] / 1000:.6f}",
        "",
        "// clk_gated to each tap node",
        "`define MODEL_TAP_NS '{ \\",
        ", \\\n".join("  " + sv_list(row) for row in parameters["tap_ns"]) + " }",
        "",
        f"// fine curve at clk_out at tap {parameters['fine_tap']}, each code against code 0",
        "`define MODEL_FINE_NS '{ \\",
        ", \\\n".join("  " + sv_list(row) for row in parameters["fine_ns"]) + " }",
        "",
        "// fine curves at the taps swept, in the same form",
        f"`define MODEL_FINE_TAP_COUNT {len(taps)}",
        "`define MODEL_FINE_TAPS '{" + ", ".join(str(tap) for tap in taps) + "}",
        "`define MODEL_FINE_TAP_NS '{ \\",
        ", \\\n".join("  '{ \\\n" + ", \\\n".join("    " + sv_list(row) for row in
                                                  parameters["fine_tap_ns"][tap]) + " }"
                      for tap in taps) + " }",
        "",
    ]
    Path(path).write_text("\n".join(rows))


def parameter_figures(parameters):
    """Printed figures of the block runs, at the corner's temperature."""
    taps = parameters["tap_ns"][1]
    fine = parameters["fine_ns"][1]
    steps = np.diff(fine)
    figures = {
        "receiver_ps": parameters["receiver_ns"][1] * 1000,
        "select_ps": parameters["select_ns"][1] * 1000,
        "buffer_ps": parameters["buffer_ns"][1] * 1000,
        "tree_ps": parameters["tree_ns"][1] * 1000,
        "divider_ps": parameters["divider_ns"][1] * 1000,
        "divider_edge": parameters["divider_edge"],
        "tap63_ns": taps[63],
        "coarse_step_mean_ps": (taps[63] - taps[0]) / 63 * 1000,
        "coarse_step_max_ps": float(np.max(np.diff(taps))) * 1000,
        "fine_range_ps": fine[32] * 1000,
        "fine_step_max_ps": float(np.max(steps)) * 1000,
        "fine_steps_wrong_way": int(np.sum(steps <= 0)),
        "pin_lead_ps": parameters["pin_lead_ps"],
        "pin_lag_ps": parameters["pin_lag_ps"],
        "detector_offset_ps": parameters["offset_ps"],
        "detector_decision_ps": parameters["detector_ns"] * 1000,
    }
    for side, index in (("cold", 0), ("hot", 2)):
        if side in parameters["measured"]:
            figures[f"delay_tap32_{side}_change_ps"] = (line_delay(parameters, 32, 16, index)
                                                        - line_delay(parameters, 32, 16)) * 1000
            figures[f"fine_middle_error_{side}_ps"] = parameters["fine_middle_error_ps"][side]
    for tap in parameters["fine_taps"]:
        if tap != parameters["fine_tap"]:
            curve = np.array(parameters["fine_tap_ns"][tap][1])
            figures[f"fine_range_tap{tap}_ps"] = curve[32] * 1000
            figures[f"fine_tap{tap}_shift_max_ps"] = float(np.max(np.abs(curve - fine))) * 1000
            figures[f"fine_tap{tap}_steps_wrong_way"] = int(np.sum(np.diff(curve) <= 0))
    return figures


def worst(values, expected):
    """The largest of the cases, which must all be present."""
    if len(values) != expected:
        raise MeasureError(f"{len(values)} of {expected} cases gave a value")
    return max(values)


LENGTH_UNITS = {"us": 1000.0, "ns": 1.0}


def lock_figure(text, printed, figure, unit):
    """A model case's lock time in the figure's unit, and a note when the
    case never raised the lock flag, or raised it while a model assertion
    failed: such a case counts as not locked, and the length of its wait
    stands in."""
    failures = figures(text, ["assertion_failures"])["assertion_failures"]
    if failures:
        wait = re.search(r"^\s*case_wait\s*=\s*(\S+)\s+(\w+)", text, re.M)
        if not wait:
            raise MeasureError("no case_wait line in the model case's output")
        value = printed_length(wait, unit)
        return value, (f"{figure}: {failures:.0f} model assertion failures, so the case counts "
                       f"as not locked and its wait of {float(wait.group(1)):g} {wait.group(2)} "
                       "is printed")
    found = re.search(rf"^\s*{printed}\s*=\s*(\S+)", text, re.M)
    if found:
        try:
            return float(found.group(1)), None
        except ValueError as error:
            raise MeasureError(f"unparsed line '{found.group(0).strip()}'") from error
    missing = re.search(r"no lock flag within (\S+) (\w+)([^,\n]*)", text)
    if not missing:
        raise MeasureError(f"{figure}: neither a lock time nor a run without lock")
    value = printed_length(missing, unit)
    words = f"no lock within {missing.group(1)} {missing.group(2)}{missing.group(3)}"
    return value, f"{figure}: {words}, the run's length is printed"


def printed_length(found, unit):
    """A length matched as number (group 1) and unit (group 2), in the unit
    given; a garbled number or an unknown unit fails."""
    try:
        return float(found.group(1)) * LENGTH_UNITS[found.group(2)] / LENGTH_UNITS[unit]
    except (ValueError, KeyError) as error:
        raise MeasureError(f"unparsed line '{found.group(0).strip()}'") from error


def step_records(text):
    """Code moves and pin phases of a model phase-step run."""
    moves = []
    phases = []
    done = False
    for line in text.splitlines():
        fields = line.split()
        try:
            if fields[:1] == ["move"]:
                moves.append((float(fields[1]), int(fields[2]), int(fields[3])))
            elif fields[:1] == ["phase"]:
                phases.append((float(fields[1]), float(fields[2])))
        except (IndexError, ValueError) as error:
            raise MeasureError(f"unparsed line '{line.strip()}'") from error
        if line.strip() == "step_done = 1":
            done = True
    if not done or not moves:
        raise MeasureError("the step run did not finish")
    return {"moves": moves, "phases": phases}

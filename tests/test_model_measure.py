# ------------------------------------------------------------------------------
# test_model_measure.py    Known answers for the model bench's measures
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import model_measure as measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = 1.25
LEVEL = 0.9


def square(t, first_rise, period=PERIOD, count=None, ramp=0.02, invert=False):
    """Clock of 1.8 V with linear edges, rising at first_rise + k period."""
    phase = (t - first_rise) % period
    high = np.clip(phase / ramp, 0, 1) * np.clip((period / 2 + ramp - phase) / ramp, 0, 1)
    wave = 1.8 * high
    wave[t < first_rise] = 0.0
    if count is not None:
        wave[t >= first_rise + count * period - ramp / 2] = 0.0
    return 1.8 - wave if invert else wave


# ------------------------------------------------------------------------------
# Line
# ------------------------------------------------------------------------------

def line_data(receiver=0.15, tap0=0.05, step=0.07, select=0.3, buffer=0.1, tree=0.7,
              retime=0.2, capture_at=None, select_out=0.1, tree_out=None):
    """Waves of a line run that selects tap 32: every tap node, the retiming
    clock after tap 32, one capture pulse and the path through the select's
    output (select_out after the tap, through the tree's output at tree_out)
    to the fine node (select after it)."""
    t = np.arange(0.0, 24.0, 0.001)
    data = {"time": t * 1e-9, "v(clk_in)": square(t, 0.1)}
    gated_first = 0.1 + 2 * PERIOD + receiver
    data["v(xip.clk_gated)"] = square(t, gated_first)
    for tap in range(64):
        data[f"v(xip.tap{tap})"] = square(t, gated_first + tap0 + step * tap)
    selected = gated_first + tap0 + step * 32
    data["v(xip.retime)"] = square(t, selected + retime)
    capture_at = selected + retime + 2 * PERIOD if capture_at is None else capture_at
    data["v(xip.capture)"] = square(t, capture_at, count=1)
    data["v(xip.xselect.even_out)"] = square(t, selected + (select_out / 2 if tree_out is None
                                                            else tree_out))
    data["v(xip.line_out)"] = square(t, selected + select_out)
    fine_at = selected + select
    data["v(xip.fine_out)"] = square(t, fine_at, invert=True)
    data["v(clk_out)"] = square(t, fine_at + buffer)
    data["v(clk_fb)"] = square(t, fine_at + buffer + tree)
    return data


def test_line_delays_known_answer():
    result = measure.line_delays(line_data(), LEVEL, PERIOD)
    assert result["receiver_ns"] == pytest.approx(0.15, abs=2e-3)
    assert result["tap_ns"][0] == pytest.approx(0.05, abs=2e-3)
    assert result["tap_ns"][40] == pytest.approx(0.05 + 40 * 0.07, abs=2e-3)
    assert result["retime_ns"] == pytest.approx(0.15 + 0.05 + 0.2, abs=2e-3)
    assert result["select32_ns"] == pytest.approx(0.3, abs=2e-3)
    assert result["buffer_ns"] == pytest.approx(0.1, abs=2e-3)
    assert result["tree_ns"] == pytest.approx(0.7, abs=2e-3)
    assert result["out32_ns"] == pytest.approx(0.15 + 0.05 + 0.3 + 0.1, abs=2e-3)
    assert result["input_ns"] == pytest.approx(0.1 + 3 * PERIOD + 0.01, abs=2e-3)


def test_line_delays_time_the_fine_stage_after_the_capture():
    data = line_data()
    selected = 0.1 + 2 * PERIOD + 0.15 + 0.05 + 0.07 * 32
    late = data["time"] > (selected + 4.5 * PERIOD) * 1e-9
    data["v(xip.fine_out)"] = np.where(late, data["v(xip.fine_out)"],
                                       square(data["time"] * 1e9, selected + 0.6, invert=True))
    result = measure.line_delays(data, LEVEL, PERIOD)
    assert result["select32_ns"] == pytest.approx(0.3, abs=2e-3)


def test_line_delays_follow_a_select_path_longer_than_a_period():
    result = measure.line_delays(line_data(select=1.4, select_out=0.7), LEVEL, PERIOD)
    assert result["select32_ns"] == pytest.approx(1.4, abs=2e-3)
    assert result["buffer_ns"] == pytest.approx(0.1, abs=2e-3)


def test_line_delays_follow_a_tap_to_select_output_longer_than_a_period():
    result = measure.line_delays(line_data(select=1.5, select_out=1.3, tree_out=0.5), LEVEL,
                                 PERIOD)
    assert result["select32_ns"] == pytest.approx(1.5, abs=2e-3)


@pytest.mark.parametrize("name", ["v(xip.line_out)", "v(xip.xselect.even_out)"])
def test_line_delays_fail_without_the_select_output(name):
    data = line_data()
    del data[name]
    with pytest.raises(measure.MeasureError):
        measure.line_delays(data, LEVEL, PERIOD)


def test_line_delays_follow_a_line_longer_than_a_period():
    result = measure.line_delays(line_data(step=0.12), LEVEL, PERIOD)
    assert result["tap_ns"][63] == pytest.approx(0.05 + 63 * 0.12, abs=2e-3)


def test_line_delays_fail_without_a_tap_edge():
    data = line_data()
    data["v(xip.tap30)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        measure.line_delays(data, LEVEL, PERIOD)


def test_line_delays_fail_without_a_capture():
    data = line_data()
    data["v(xip.capture)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        measure.line_delays(data, LEVEL, PERIOD)


def test_line_delays_fail_on_a_capture_after_the_timed_edge():
    with pytest.raises(measure.MeasureError):
        measure.line_delays(line_data(capture_at=20.0), LEVEL, PERIOD)


def test_line_delays_fail_without_a_retiming_clock():
    data = line_data()
    data["v(xip.retime)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        measure.line_delays(data, LEVEL, PERIOD)


# ------------------------------------------------------------------------------
# Fine curve and divider
# ------------------------------------------------------------------------------

RETIME_AT = 0.2 + 0.45    # first retiming edge, about half a period before the fine node falls
BUFFER = 0.1              # fine node fall to clk_out rise


def sweep_data(start, delays, sweep=True, hold=2, first_edge_ps=0.0):
    """clk_in, retiming clock, fine node and clk_out of the fine run. The bus
    steps one code every hold periods from start and is latched on every
    retiming edge; each rise carries the code latched before its fine node
    fall, and the first rise after a change is late by first_edge_ps."""
    t = np.arange(0.0, start + (33 * hold + 4) * PERIOD, 0.001)
    codes = [32] + (list(range(31, -1, -1)) if sweep else [16, 0])
    changes = [start + index * hold * PERIOD for index in range(len(codes) - 1)]

    def latched(at):
        retimes = [RETIME_AT + k * PERIOD for k in range(80) if RETIME_AT + k * PERIOD < at]
        if not retimes:
            return 32
        count = sum(1 for change in changes if change <= retimes[-1])
        return codes[count]

    out = np.zeros_like(t)
    low = np.zeros_like(t)
    before = 32
    for edge in 0.2 + PERIOD * np.arange(int(t[-1] / PERIOD)):
        code = latched(edge + delays[32] - BUFFER)
        rise = edge + delays[code] + (first_edge_ps / 1000 if code != before else 0.0)
        before = code
        out = np.maximum(out, square(t, rise, count=1))
        low = np.maximum(low, square(t, rise - BUFFER, count=1))
    return {"time": t * 1e-9, "v(clk_in)": square(t, 0.2), "v(retime)": square(t, RETIME_AT),
            "v(fine_out)": 1.8 - low, "v(clk_out)": out}


def fine_curve(delays, sweep=True, shift=0.0, hold=2, first_edge_ps=0.0):
    start = measure.change_time(0.21, RETIME_AT - 0.21, PERIOD, 8) + shift
    data = sweep_data(start, delays, sweep, hold, first_edge_ps)
    windows = measure.capture_windows(data, LEVEL, PERIOD,
                                      measure.code_changes(start, PERIOD, sweep, hold), hold - 1)
    return measure.slot_delays(data, LEVEL, PERIOD, windows, delays[32])


def test_change_time_half_a_period_before_the_retiming_edge():
    start = measure.change_time(0.21, 0.9, PERIOD, 8)
    assert start == pytest.approx(8 * PERIOD + (1.11 - PERIOD / 2) % PERIOD)


def test_capture_windows_recover_the_fine_curve():
    delays = {code: 0.9 + 0.004 * code + 0.00005 * code ** 2 for code in range(33)}
    found = fine_curve(delays)
    assert len(found) == 33
    for code, value in zip(range(32, -1, -1), found):
        assert value == pytest.approx(delays[code], abs=2e-3)


def test_capture_windows_skip_the_first_edge_after_a_change():
    delays = {code: 0.9 + 0.004 * code for code in range(33)}
    found = fine_curve(delays, first_edge_ps=20.0)
    assert found == pytest.approx([delays[code] for code in range(32, -1, -1)], abs=2e-3)
    first = fine_curve(delays, hold=1, first_edge_ps=20.0)
    assert first[1] == pytest.approx(delays[31] + 0.02, abs=2e-3)


def test_capture_windows_short_sweep():
    delays = {code: 0.8 + 0.005 * code for code in range(33)}
    assert fine_curve(delays, sweep=False) == pytest.approx([delays[32], delays[16], delays[0]],
                                                            abs=2e-3)


def test_capture_windows_fail_on_a_change_at_the_retiming_edge():
    delays = {code: 0.9 + 0.004 * code for code in range(33)}
    with pytest.raises(measure.MeasureError):
        fine_curve(delays, shift=PERIOD / 2 - 0.1)


def test_capture_windows_fail_on_a_fall_at_the_retiming_edge():
    delays = {code: 0.9 + 0.004 * code for code in range(33)}
    start = measure.change_time(0.21, RETIME_AT - 0.21, PERIOD, 8)
    data = sweep_data(start, delays)
    data["v(retime)"] = square(data["time"] * 1e9, 0.2 + 0.85)
    with pytest.raises(measure.MeasureError):
        measure.capture_windows(data, LEVEL, PERIOD, measure.code_changes(start, PERIOD, True, 2), 1)


def test_slot_delays_fail_on_a_missing_rise():
    delays = {code: 0.9 for code in range(33)}
    start = measure.change_time(0.21, RETIME_AT - 0.21, PERIOD, 8)
    data = sweep_data(start, delays)
    windows = measure.capture_windows(data, LEVEL, PERIOD,
                                      measure.code_changes(start, PERIOD, True, 2), 1)
    data["v(clk_out)"][data["time"] > (start + 5 * PERIOD) * 1e-9] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.slot_delays(data, LEVEL, PERIOD, windows, 0.9)


def pin_levels(sweep, time_ns, start_ns=10.0):
    """Fine code and load level from the bench's B-source lines."""
    import math

    import model

    levels = {}
    for line in model.fine_drivers().splitlines():
        name, expression = line.split()[1], line.split("V = ", 1)[1]
        for key, value in (("{vdd}", "1.8"), ("{period}", "1.25e-9"), ("{ramp}", "40e-12"),
                           ("v(sweep)", str(sweep)), ("v(start)", f"{start_ns}e-9"),
                           ("time", f"{time_ns}e-9")):
            expression = expression.replace(key, value)
        levels[name] = eval(expression, {"min": min, "max": max, "tanh": math.tanh,
                                         "sin": math.sin, "pi": math.pi})
    bits = [levels[f"fine{bit}_src"] > 0.9 for bit in range(6)]
    for bit in range(6):
        assert levels[f"fine{bit}_src"] == pytest.approx(1.8 if bits[bit] else 0.0, abs=1e-6)
    if bits[5]:
        assert all(bits), "bit 5 without code 32"
    return sum(1 << bit for bit in range(5) if bits[bit]) + int(bits[5]), levels["load_src"]


def test_fine_pins_count_down_one_code_a_hold():
    import model

    hold = model.FINE_HOLD_PERIODS * PERIOD
    assert pin_levels(1, 9.9)[0] == 32
    assert pin_levels(1, 10.0 + 0.1)[0] == 31
    assert pin_levels(1, 10.0 + hold - 0.1)[0] == 31
    assert pin_levels(1, 10.0 + 10 * hold + 0.1)[0] == 21
    assert pin_levels(1, 10.0 + 16 * hold + 0.1)[0] == 15
    assert pin_levels(1, 10.0 + 31 * hold + 0.1)[0] == 0
    assert pin_levels(1, 10.0 + 40 * hold)[0] == 0


def test_fine_pins_short_sweep_gives_16_then_0():
    import model

    hold = model.FINE_HOLD_PERIODS * PERIOD
    assert pin_levels(0, 9.9)[0] == 32
    assert pin_levels(0, 10.0 + 0.1)[0] == 16
    assert pin_levels(0, 10.0 + hold - 0.1)[0] == 16
    assert pin_levels(0, 10.0 + hold + 0.1)[0] == 0


def test_load_toggles_with_every_change():
    levels = [pin_levels(1, 10.0 + (index + 0.5) * PERIOD)[1] for index in range(-3, 4)]
    for before, after in zip(levels, levels[1:]):
        assert abs(after - before) == pytest.approx(1.8, abs=0.01)


@pytest.mark.parametrize("edge", [1, 0])
def test_divider_delay_and_edge(edge):
    t = np.arange(0.0, 30.0, 0.001)
    gated = square(t, 1.0)
    first = 1.0 + 3 * PERIOD + (0 if edge else PERIOD / 2)
    divided = square(t, first + 0.2, period=8 * PERIOD)
    data = {"time": t * 1e-9, "v(clk_gated)": gated, "v(clk_div)": divided}
    delay, found_edge = measure.divider_delay(data, LEVEL, PERIOD)
    assert found_edge == edge
    assert delay == pytest.approx(0.2, abs=2e-3)


# ------------------------------------------------------------------------------
# Detector, parameters and worst case
# ------------------------------------------------------------------------------

def test_detector_sides_split_offset():
    sides = measure.detector_sides(10.0, -6.0, 0.3)
    assert sides["offset_ps"] == pytest.approx(2.0)
    assert sides["lead_side_ps"] == pytest.approx(8.0)
    assert sides["lag_side_ps"] == pytest.approx(8.0)


def test_detector_sides_fail_when_swapped():
    with pytest.raises(measure.MeasureError):
        measure.detector_sides(-6.0, 10.0, 0.3)


@pytest.mark.parametrize("values", [[410.0, 730.0], [730.0, 410.0]])
def test_worst_relock_either_order(values):
    assert measure.worst(values, 2) == 730.0


def test_worst_relock_fails_on_a_missing_case():
    with pytest.raises(measure.MeasureError):
        measure.worst([410.0], 2)


def test_three_holds_the_corner_value_without_drift():
    assert measure.three({"nominal": 1.0}, "x", drift=False) == pytest.approx([1.0, 1.0, 1.0])
    with pytest.raises(measure.MeasureError):
        measure.three({"nominal": 1.0, "hot": 1.2}, "x", drift=False)


def test_three_extrapolates_the_missing_side():
    assert measure.three({"nominal": 1.0, "hot": 1.2}, "x") == pytest.approx([0.8, 1.0, 1.2])
    assert measure.three({"nominal": 1.0, "cold": 1.1}, "x") == pytest.approx([1.1, 1.0, 0.9])
    with pytest.raises(measure.MeasureError):
        measure.three({"nominal": 1.0}, "x")


def toy_parameters():
    line = {side: {"receiver_ns": 0.15, "tap_ns": [0.05 + 0.07 * tap for tap in range(64)],
                   "select32_ns": 0.4, "buffer_ns": 0.1, "tree_ns": 0.7, "out32_ns": 0.7,
                   "input_ns": 2.0}
            for side in ("nominal", "hot")}
    line["hot"]["tree_ns"] = 0.75
    curve = {code: 0.0033 * code for code in range(33)}
    fine = {"nominal": {"fine": curve, "divider_ns": (0.3, 1)},
            "hot": {"fine": {code: curve[code] * 1.1 for code in (32, 16, 0)},
                    "divider_ns": (0.32, 1)}}
    sides = measure.detector_sides(8.0, -8.0, 0.2)
    return measure.parameters(line, fine, sides, "test")


def tap_parameters(scale_at_10=2.0):
    """The toy line with its every-code curve swept at taps 0 and 10, the
    curve at tap 10 scale_at_10 times that at tap 0."""
    line = {side: {"receiver_ns": 0.15, "tap_ns": [0.05 + 0.07 * tap for tap in range(64)],
                   "select32_ns": 0.4, "buffer_ns": 0.1, "tree_ns": 0.7, "out32_ns": 0.7,
                   "input_ns": 2.0}
            for side in ("nominal", "hot")}
    curve = {code: 0.0033 * code for code in range(33)}
    fine = {"nominal": {"fine": curve, "divider_ns": (0.3, 1)},
            "hot": {"fine": {code: curve[code] * 1.1 for code in (32, 16, 0)},
                    "divider_ns": (0.32, 1)}}
    curves = {10: {code: 1.0 + 0.0033 * scale_at_10 * code for code in range(33)}, 0: curve}
    return measure.parameters(line, fine, measure.detector_sides(8.0, -8.0, 0.2), "test",
                              curves=curves)


def test_fine_curve_by_tap_interpolates_and_holds_the_nearest():
    parameters = tap_parameters()
    assert parameters["fine_taps"] == [0, 10]
    assert parameters["fine_ns"] == parameters["fine_tap_ns"][0]
    assert parameters["fine_ns"][1][32] == pytest.approx(32 * 0.0033)
    assert measure.fine_at_tap(parameters, 0, 20) == pytest.approx(20 * 0.0033)
    assert measure.fine_at_tap(parameters, 5, 20) == pytest.approx(20 * 0.0033 * 1.5)
    assert measure.fine_at_tap(parameters, 10, 20) == pytest.approx(20 * 0.0066)
    assert measure.fine_at_tap(parameters, 40, 20) == pytest.approx(20 * 0.0066)
    assert measure.fine_at_tap(parameters, 10, 20, 2) == pytest.approx(20 * 0.0066 * 1.1)


def test_fine_curve_drift_tap_need_not_be_tap_0(tmp_path):
    line = {side: {"receiver_ns": 0.15, "tap_ns": [0.05 + 0.07 * tap for tap in range(64)],
                   "select32_ns": 0.4, "buffer_ns": 0.1, "tree_ns": 0.7}
            for side in ("nominal", "hot")}
    curve = {code: 0.0033 * code for code in range(33)}
    fine = {"nominal": {"fine": curve, "divider_ns": (0.3, 1)},
            "hot": {"fine": {code: curve[code] * 1.1 for code in (32, 16, 0)},
                    "divider_ns": (0.32, 1)}}
    doubled = {code: 0.0066 * code for code in range(33)}
    sides = measure.detector_sides(8.0, -8.0, 0.2)
    parameters = measure.parameters(line, fine, sides, "test", True, {20: doubled, 4: curve}, 4)
    assert parameters["fine_taps"] == [4, 20]
    assert parameters["fine_ns"] == parameters["fine_tap_ns"][4]
    assert measure.fine_at_tap(parameters, 0, 32) == pytest.approx(32 * 0.0033)
    assert measure.fine_at_tap(parameters, 12, 32) == pytest.approx(32 * 0.0033 * 1.5)
    assert measure.fine_at_tap(parameters, 20, 32, 2) == pytest.approx(32 * 0.0066 * 1.1)
    measure.write_include(tmp_path / "model_params.svh", parameters)
    text = (tmp_path / "model_params.svh").read_text()
    assert "// fine curve at clk_out at tap 4, each code against code 0" in text
    assert "`define MODEL_FINE_TAPS '{4, 20}" in text
    with pytest.raises(measure.MeasureError):
        measure.parameters(line, fine, sides, "test", True, {4: doubled, 20: curve}, 4)


def test_select_is_taken_through_the_curve_at_tap_32():
    parameters = tap_parameters()
    assert parameters["select_ns"][1] == pytest.approx(0.4 - 32 * 0.0066)
    assert measure.line_delay(parameters, 32, 32) == pytest.approx(0.15 + 0.05 + 0.07 * 32 + 0.4
                                                                   + 0.1)


def test_k_follows_the_curve_at_its_tap():
    assert measure.handoff_k(tap_parameters(), 0) == 21
    assert measure.handoff_k(tap_parameters(), 5) == 14
    assert measure.handoff_k(tap_parameters(), 12) == 11
    assert measure.handoff_k(tap_parameters(0.5), 12) == 42


def test_fine_curve_by_tap_fails_on_a_missing_code():
    line = {"nominal": {"receiver_ns": 0.15, "tap_ns": [0.07 * tap for tap in range(64)],
                        "select32_ns": 0.4, "buffer_ns": 0.1, "tree_ns": 0.7}}
    curve = {code: 0.0033 * code for code in range(33)}
    fine = {"nominal": {"fine": curve, "divider_ns": (0.3, 1)}}
    sides = measure.detector_sides(8.0, -8.0, 0.2)
    gapped = {code: value for code, value in curve.items() if code != 7}
    with pytest.raises(measure.MeasureError):
        measure.parameters(line, fine, sides, "test", False, {0: curve, 10: gapped})
    with pytest.raises(measure.MeasureError):
        measure.parameters(line, fine, sides, "test", False, {0: gapped})
    flat = {code: 0.2 for code in range(33)}
    with pytest.raises(measure.MeasureError):
        measure.parameters(line, fine, sides, "test", False, {0: curve, 10: flat})


def test_fine_deck_points_the_select_at_its_tap():
    import model

    assert list(model.FINE_TAPS) == sorted(set(model.FINE_TAPS))
    cells, select = model.line_head(5)
    assert cells.splitlines()[0] == "Xcell0 clk_gated group0 tap0 vdd vss delay_cell"
    assert cells.splitlines()[-1] == "Xcell6 tap5 group0 tap6 vdd vss delay_cell"
    pins = select.replace("\n+", " ").split()[1:]
    assert pins[:8] == [f"tap{index}" for index in range(7)] + ["vss"]
    assert pins[64:75] == ["vss", "vdd", "vss", "vss", "vss", "vss", "vdd", "vss", "vss", "vss",
                           "vdd"]
    cells, select = model.line_head(20)
    assert cells.splitlines()[-1] == "Xcell21 tap20 group1 tap21 vdd vss delay_cell"
    pins = select.replace("\n+", " ").split()[1:]
    assert pins[64:75] == ["vss", "vdd", "vss", "vdd", "vss", "vdd", "vss", "vss", "vdd", "vss",
                           "vss"]
    assert pins[-2:] == ["vss", "tap_select"]


def test_parameters_and_lock_placement():
    parameters = toy_parameters()
    assert parameters["select_ns"][1] == pytest.approx(0.4 - 32 * 0.0033)
    assert parameters["fine_ns"][2][32] == pytest.approx(32 * 0.0033 * 1.1)
    assert parameters["tree_ns"] == pytest.approx([0.65, 0.7, 0.75])
    tree, fine, k_value = measure.place_lock(parameters, PERIOD, 10)
    loop = measure.line_delay(parameters, 10, fine) + tree
    assert loop / PERIOD == pytest.approx(round(loop / PERIOD), abs=1e-9)
    assert tree >= 0.7
    assert k_value == 21


def test_figures_fail_on_missing_or_garbled():
    assert measure.figures("a = 1.5\nb = -2", ["a", "b"]) == {"a": 1.5, "b": -2.0}
    with pytest.raises(measure.MeasureError):
        measure.figures("a = 1.5", ["a", "b"])
    with pytest.raises(measure.MeasureError):
        measure.figures("a = 1.5x\nb = 2", ["a", "b"])


# ------------------------------------------------------------------------------
# Lock times and runs without lock
# ------------------------------------------------------------------------------

def test_lock_figure_reads_a_lock_time():
    text = "cold_lock_us = 2.8134 coarse 17 fine 20\nassertion_failures = 0\n"
    assert measure.lock_figure(text, "cold_lock_us", "cold_lock_400_us", "us") == (2.8134, None)


def test_lock_figure_gives_the_run_length_without_lock():
    text = (CASES / "model_cold_no_lock.txt").read_text()
    value, note = measure.lock_figure(text, "cold_lock_us", "cold_lock_800_us", "us")
    assert value == pytest.approx(40.0)
    assert note == "cold_lock_800_us: no lock within 40.0 us, the run's length is printed"


def test_lock_figure_converts_the_run_length_to_the_figure_unit():
    text = (CASES / "model_relock_no_wake_lock.txt").read_text()
    value, note = measure.lock_figure(text, "relock_ns", "relock_800_tap59_minus40_ns", "ns")
    assert value == pytest.approx(5000.0)
    assert note.startswith("relock_800_tap59_minus40_ns: no lock within 5000 ns of wake")
    cold = (CASES / "model_cold_no_lock.txt").read_text()
    assert measure.lock_figure(cold, "cold_lock_us", "x", "ns")[0] == pytest.approx(40000.0)


def test_lock_figure_counts_a_lock_with_assertion_failures_as_not_locked():
    cold = (CASES / "model_cold_lock_with_failures.txt").read_text()
    value, note = measure.lock_figure(cold, "cold_lock_us", "cold_lock_400_us", "us")
    assert value == pytest.approx(40.0)
    assert note.startswith("cold_lock_400_us: 3 model assertion failures")
    relock = (CASES / "model_relock_lock_with_failures.txt").read_text()
    value, note = measure.lock_figure(relock, "relock_ns", "relock_400_tap4_plus40_ns", "ns")
    assert value == pytest.approx(5000.0)
    assert measure.lock_figure(relock, "relock_ns", "x", "us")[0] == pytest.approx(5.0)


@pytest.mark.parametrize("wait", ["", "case_wait = forty us\n", "case_wait = 40.0 ms\n"])
def test_lock_figure_fails_without_a_readable_wait_when_assertions_failed(wait):
    text = f"cold_lock_us = 2.1530 coarse 20 fine 14\n{wait}assertion_failures = 2\n"
    with pytest.raises(measure.MeasureError):
        measure.lock_figure(text, "cold_lock_us", "cold_lock_400_us", "us")


@pytest.mark.parametrize("text", [
    "cold_lock_us = 2.8x coarse 17 fine 20\n",
    "cold_lock: no lock flag within forty us, coarse 16 fine 10\n",
    "cold_lock: no lock flag within 40.0 ms, coarse 16 fine 10\n",
    "assertion_failures = 0\ncal_fail = 1\n",
    "",
])
def test_lock_figure_fails_on_garbled_or_missing_lines(text):
    with pytest.raises(measure.MeasureError):
        measure.lock_figure(text, "cold_lock_us", "cold_lock_400_us", "us")


def test_handoff_k_fails_on_a_flat_end_of_the_fine_curve():
    parameters = toy_parameters()
    for row in parameters["fine_ns"]:
        row[:] = [min(value, row[16]) for value in row]
    with pytest.raises(measure.MeasureError):
        measure.handoff_k(parameters, 10)


def test_step_records_parse_and_fail():
    text = "move 0.0 12 10\nphase 1.2 -9.5\nmove 110.0 12 11\nstep_done = 1\n"
    records = measure.step_records(text)
    assert records["moves"] == [(0.0, 12, 10), (110.0, 12, 11)]
    assert records["phases"] == [(1.2, -9.5)]
    with pytest.raises(measure.MeasureError):
        measure.step_records("move 0.0 12 10\n")
    with pytest.raises(measure.MeasureError):
        measure.step_records("move 0.0 twelve 10\nstep_done = 1\n")


def test_garbled_wave_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_waves(CASES / "model_garbled.txt", ["v(clk_in)"])
    with pytest.raises(measure.MeasureError):
        measure.read_waves(CASES / "model_missing.txt", ["v(clk_in)"])


# ------------------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------------------

def test_model_phase_at_the_pins(tmp_path):
    """Three fine steps below the lock point, feedback arrives three steps early."""
    import model

    parameters = toy_parameters()
    tree, _, k_value = measure.place_lock(parameters, PERIOD, 10)
    records = model.model_phase_step(tmp_path, parameters, 10, 13, k_value, tree, 60.0)
    assert records["moves"][0][1:] == (10, 13)
    settled = [error for moment, error in records["phases"] if moment > 20.0]
    assert settled
    assert np.mean(settled) == pytest.approx(-3 * 3.3, abs=0.5)


@pytest.mark.parametrize("tap, step_ps", [(10, 6.6), (5, 4.95), (20, 6.6)])
def test_model_phase_follows_the_curve_at_its_tap(tmp_path, tap, step_ps):
    """Three fine steps below the lock point at a tap whose curve is twice
    tap 0's, and halfway between."""
    import model

    parameters = tap_parameters()
    tree, _, k_value = measure.place_lock(parameters, PERIOD, tap)
    records = model.model_phase_step(tmp_path, parameters, tap, 13, k_value, tree, 60.0)
    assert records["moves"][0][1:] == (tap, 13)
    settled = [error for moment, error in records["phases"] if moment > 20.0]
    assert settled
    assert np.mean(settled) == pytest.approx(-3 * step_ps, abs=0.5)


def test_cold_case_without_lock_prints_the_run_length(tmp_path):
    """A unit fine step over a ninth of the coarse step fails calibration."""
    import model

    parameters = toy_parameters()
    parameters["fine_ns"] = [[value * 2.4 for value in row] for row in parameters["fine_ns"]]
    parameters["fine_tap_ns"] = {0: parameters["fine_ns"]}
    measure.write_include(tmp_path / "model_params.svh", parameters)
    compiled = model.compile_model(tmp_path)
    value, note, failures, text = model.cold_lock(compiled, parameters, 1.25, "cold_lock_800_us")
    assert "cal_fail = 1" in text
    assert (value, failures) == (40.0, 0)
    assert note == "cold_lock_800_us: no lock within 40.0 us, the run's length is printed"


def test_cold_case_with_lock_prints_its_time(tmp_path):
    import model

    parameters = toy_parameters()
    measure.write_include(tmp_path / "model_params.svh", parameters)
    compiled = model.compile_model(tmp_path)
    value, note, failures, _ = model.cold_lock(compiled, parameters, 1.25, "cold_lock_800_us")
    assert note is None and failures == 0
    assert 0.1 < value < 20.0


def test_write_params_copies_the_tt_include_with_its_design(tmp_path):
    import model

    parameters = tap_parameters()
    parameters["corner"] = "tt_025C_1v80"
    measure.write_include(tmp_path / "model_params.svh", parameters)
    target = tmp_path / "committed.svh"
    model.write_params(tmp_path, "circuits of a test", target)
    text = target.read_text()
    assert text.count("// Design: circuits of a test") == 1
    assert text.index("// Design:") < text.index("`define MODEL_CORNER")
    assert "`define MODEL_FINE_TAPS '{0, 10}" in text
    assert text.replace("// Design: circuits of a test\n", "") == (
        tmp_path / "model_params.svh").read_text()
    model.write_params(tmp_path, "another", target)
    assert "circuits of a test" not in target.read_text()


def test_write_params_fails_on_another_corner_or_no_include(tmp_path):
    import model

    measure.write_include(tmp_path / "model_params.svh", tap_parameters())
    with pytest.raises(model.BenchError):
        model.write_params(tmp_path, None, tmp_path / "committed.svh")
    with pytest.raises(model.BenchError):
        model.write_params(tmp_path / "none", None, tmp_path / "committed.svh")
    parameters = tap_parameters()
    parameters["corner"] = "tt_025C_1v80"
    measure.write_include(tmp_path / "model_params.svh", parameters)
    text = (tmp_path / "model_params.svh").read_text()
    (tmp_path / "model_params.svh").write_text(text[:text.index("// fine curves at the taps")])
    with pytest.raises(model.BenchError):
        model.write_params(tmp_path, None, tmp_path / "committed.svh")
    assert not (tmp_path / "committed.svh").exists()


def test_corner_tree_is_the_middle_value():
    import model

    assert model.corner_tree_ns(toy_parameters()) == pytest.approx(0.7)


def test_model_compiles_with_the_committed_include(tmp_path):
    result = subprocess.run(["iverilog", "-g2012", f"-I{ROOT / 'model'}", "-o",
                             str(tmp_path / "model.vvp"), str(ROOT / "tb" / "model_tb.sv"),
                             str(ROOT / "model" / "aegdel_model.sv")]
                            + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("temperature, drift, expected", [(25.0, True, ["cold", "hot"]),
                                                          (-40.0, True, ["hot"]),
                                                          (25.0, False, [])])
def test_block_runs_time_each_fine_run_from_its_line_runs(tmp_path, monkeypatch, temperature,
                                                          drift, expected):
    import model

    calls = []

    def line_run(setup, side, value):
        calls.append(("line", side, value))
        return {"side": side}

    def fine_run(setup, line, tap, sides):
        assert all(line[side]["side"] == side for side in sides)
        calls.append(("fine", tap, tuple(sides)))
        return {side: {"fine": {"tap": tap}} for side in sides}

    def parameters(line, fine, sides, corner, drift_wanted, curves, fine_tap):
        return {"line": sorted(line), "fine": sorted(fine), "curves": curves,
                "fine_tap": fine_tap, "sides": sides}

    monkeypatch.setattr(model, "line_run", line_run)
    monkeypatch.setattr(model, "fine_run", fine_run)
    monkeypatch.setattr(model, "detector_run", lambda setup: "edges")
    monkeypatch.setattr(model.measure, "parameters", parameters)
    setup = model.Setup(header="h", netlist="n", folder=tmp_path, vdd=1.8,
                        temperature=temperature, drift=drift)
    result = model.block_runs(setup)
    assert sorted(result["line"]) == sorted(["nominal"] + expected)
    assert sorted(result["fine"]) == sorted(["nominal"] + expected)
    assert result["curves"] == {tap: {"tap": tap} for tap in model.FINE_TAPS}
    assert result["fine_tap"] == model.FINE_TAPS[0] and result["sides"] == "edges"
    lines = [call for call in calls if call[0] == "line"]
    assert ("line", "nominal", temperature) in lines and len(lines) == 1 + len(expected)
    fines = [call for call in calls if call[0] == "fine"]
    assert sorted(fines) == sorted([("fine", tap, ("nominal",)) for tap in model.FINE_TAPS]
                                   + ([("fine", model.FINE_TAPS[0], tuple(expected))]
                                      if expected else []))

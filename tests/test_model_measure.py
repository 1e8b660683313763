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

def line_data(receiver=0.15, tap0=0.05, step=0.07, select=0.3, buffer=0.1, tree=0.7):
    t = np.arange(0.0, 12.0, 0.001)
    data = {"time": t * 1e-9, "v(clk_in)": square(t, 0.1)}
    gated_first = 0.1 + 2 * PERIOD + receiver
    data["v(xip.clk_gated)"] = square(t, gated_first)
    for tap in range(64):
        data[f"v(xip.tap{tap})"] = square(t, gated_first + tap0 + step * tap)
    fine_at = gated_first + tap0 + select
    data["v(xip.fine_out)"] = square(t, fine_at, invert=True)
    data["v(clk_out)"] = square(t, fine_at + buffer)
    data["v(clk_fb)"] = square(t, fine_at + buffer + tree)
    return data


def test_line_delays_known_answer():
    result = measure.line_delays(line_data(), LEVEL, PERIOD)
    assert result["receiver_ns"] == pytest.approx(0.15, abs=2e-3)
    assert result["tap_ns"][0] == pytest.approx(0.05, abs=2e-3)
    assert result["tap_ns"][40] == pytest.approx(0.05 + 40 * 0.07, abs=2e-3)
    assert result["select32_ns"] == pytest.approx(0.3, abs=2e-3)
    assert result["buffer_ns"] == pytest.approx(0.1, abs=2e-3)
    assert result["tree_ns"] == pytest.approx(0.7, abs=2e-3)
    assert result["out32_ns"] == pytest.approx(0.15 + 0.05 + 0.3 + 0.1, abs=2e-3)
    assert result["input_ns"] == pytest.approx(0.1 + 3 * PERIOD + 0.01, abs=2e-3)


def test_line_delays_follow_a_line_longer_than_a_period():
    result = measure.line_delays(line_data(step=0.12), LEVEL, PERIOD)
    assert result["tap_ns"][63] == pytest.approx(0.05 + 63 * 0.12, abs=2e-3)


def test_line_delays_fail_without_a_tap_edge():
    data = line_data()
    data["v(xip.tap30)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        measure.line_delays(data, LEVEL, PERIOD)


# ------------------------------------------------------------------------------
# Fine curve and divider
# ------------------------------------------------------------------------------

def sweep_data(start, delays, sweep=True):
    """clk_out whose delay follows the codes of each slot."""
    t = np.arange(0.0, start + 36 * PERIOD, 0.001)
    inputs = 0.2 + PERIOD * np.arange(60)
    out = np.zeros_like(t)
    for edge in inputs:
        slot = int(np.floor((edge + delays[32] - start) / PERIOD)) + 1
        code = 32 if slot <= 0 else (32 - slot if sweep else (16 if slot == 1 else 0))
        rise = edge + delays[max(code, 0)]
        out = np.maximum(out, square(t, rise, count=1))
    return {"time": t * 1e-9, "v(clk_in)": square(t, 0.2), "v(clk_out)": out}


def test_slot_delays_recover_the_fine_curve():
    delays = {code: 0.9 + 0.004 * code + 0.00005 * code ** 2 for code in range(33)}
    start = measure.change_time(0.2, delays[32], PERIOD, 4, 0.15)
    data = sweep_data(start, delays)
    windows = measure.code_slots(start, PERIOD, True)
    found = measure.slot_delays(data, LEVEL, PERIOD, windows, delays[32])
    assert len(found) == 33
    for code, value in zip(range(32, -1, -1), found):
        assert value == pytest.approx(delays[code], abs=2e-3)


def test_slot_delays_short_sweep():
    delays = {code: 0.6 + 0.005 * code for code in range(33)}
    start = measure.change_time(0.2, delays[32], PERIOD, 4, 0.15)
    found = measure.slot_delays(sweep_data(start, delays, sweep=False), LEVEL, PERIOD,
                                measure.code_slots(start, PERIOD, False), delays[32])
    assert found == pytest.approx([delays[32], delays[16], delays[0]], abs=2e-3)


def test_slot_delays_fail_on_a_missing_rise():
    delays = {code: 0.9 for code in range(33)}
    start = measure.change_time(0.2, 0.9, PERIOD, 4, 0.15)
    data = sweep_data(start, delays)
    data["v(clk_out)"][data["time"] > (start + 5 * PERIOD) * 1e-9] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.slot_delays(data, LEVEL, PERIOD, measure.code_slots(start, PERIOD, True), 0.9)


def pin_levels(sweep, time_ns, start_ns=5.0):
    """Levels of the fine pins from the bench's B-source lines."""
    import model

    levels = []
    for line in model.fine_drivers().splitlines():
        expression = line.split("V = ", 1)[1]
        for name, value in (("{vdd}", "1.8"), ("{period}", "1.25e-9"), ("{ramp}", "40e-12"),
                            ("v(sweep)", str(sweep)), ("v(start)", f"{start_ns}e-9"),
                            ("time", f"{time_ns}e-9")):
            expression = expression.replace(name, value)
        levels.append(eval(expression, {"min": min, "max": max}))
    return np.array(levels)


def test_fine_pins_count_down_one_unit_a_period():
    assert np.all(pin_levels(1, 4.9) == pytest.approx(1.8))
    assert int(np.sum(pin_levels(1, 5.0 + 0.1) > 0.9)) == 31
    assert int(np.sum(pin_levels(1, 5.0 + 10 * PERIOD + 0.1) > 0.9)) == 21
    assert np.all(pin_levels(1, 5.0 + 32 * PERIOD) == pytest.approx(0.0))
    low = pin_levels(1, 5.0 + 10 * PERIOD + 0.1) < 0.9
    assert np.all(low[21:]) and not np.any(low[:21])


def test_fine_pins_short_sweep_gives_16_then_0():
    assert int(np.sum(pin_levels(0, 5.0 + 0.1) > 0.9)) == 16
    assert np.all(pin_levels(0, 5.0 + 0.1)[:16] > 0.9)
    assert np.all(pin_levels(0, 5.0 + PERIOD + 0.1) < 0.9)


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


def test_cold_case_without_lock_prints_the_run_length(tmp_path):
    """A unit fine step over a ninth of the coarse step fails calibration."""
    import model

    parameters = toy_parameters()
    parameters["fine_ns"] = [[value * 2.4 for value in row] for row in parameters["fine_ns"]]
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

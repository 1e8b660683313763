# ------------------------------------------------------------------------------
# test_waveform.py    Known-answer tests of the waveform measures
# ------------------------------------------------------------------------------

import operator
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from waveform import (WaveformError, crossings, mean_power, phase_errors, pulse_widths,
                      read_waveforms, worst)

VDD = 1.8
LEVEL = 0.9
PERIOD = 1250e-12
EDGE = 50e-12
PS = 1e-12


# ------------------------------------------------------------------------------
# Synthetic signals
# ------------------------------------------------------------------------------

def time_grid(stop, step=3.7e-12):
    # the step shares no factor with the edge times, so no sample lands on a crossing
    return np.arange(0, stop, step)


def pulse_train(t, rises, falls):
    """Trapezoid clock crossing mid-supply at the given rise and fall times."""
    corners = [(-1.0, 0.0)]
    for rise in rises:
        corners += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD)]
    for fall in falls:
        corners += [(fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    corners.sort()
    times, values = zip(*corners)
    return np.interp(t, times, values)


def clock(t, delay=200e-12, high=PERIOD / 2, cycles=None):
    cycles = cycles or int(t[-1] / PERIOD)
    rises = delay + PERIOD * np.arange(cycles)
    return pulse_train(t, rises, rises + high)


def write_wrdata(path, columns):
    """Write columns in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write("".join(f" {name:<15}" for name in names) + "\n")
        for row in data:
            stream.write("".join(f" {value: .8e}" for value in row) + " \n")
    return path


@pytest.fixture
def clocks_file(tmp_path):
    t = time_grid(10 * PERIOD)
    return write_wrdata(tmp_path / "clocks.txt", {
        "time": t,
        "v(clk_in)": clock(t),
        "v(clk_fb)": clock(t, delay=200e-12 + 17 * PS, high=0.4 * PERIOD),
        "i(vdd)": np.full(t.shape, -2e-3),
    })


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_reads_ngspice_output():
    waves = read_waveforms(ROOT / "tests" / "cases" / "wrdata_clocks.txt",
                           ["v(clk_in)", "CLK_FB", "i(vdd)"])
    assert set(waves) == {"time", "v(clk_in)", "CLK_FB", "i(vdd)"}
    assert waves["time"][-1] == pytest.approx(3e-9)
    assert np.all(np.diff(waves["time"]) > 0)
    assert waves["i(vdd)"] == pytest.approx(-2e-3)
    assert waves["v(clk_in)"].max() == pytest.approx(VDD)


def test_reads_columns_by_name(tmp_path):
    path = write_wrdata(tmp_path / "w.txt", {"time": [0, 1, 2], "v(a)": [5, 6, 7],
                                              "vdd#branch": [-1, -2, -3]})
    waves = read_waveforms(path, ["i(vdd)", "v(a)"])
    assert list(waves["v(a)"]) == [5, 6, 7]
    assert list(waves["i(vdd)"]) == [-1, -2, -3]


BAD_FILES = {
    "empty": "",
    "header only": " time v(a)\n",
    "not a number": " time v(a)\n 0 1\n 1 abc\n 2 3\n",
    "short row": " time v(a)\n 0 1\n 1\n 2 3\n",
    "long row": " time v(a)\n 0 1\n 1 2 3\n 2 3\n",
    "nan": " time v(a)\n 0 1\n 1 nan\n 2 3\n",
    "time repeats": " time v(a)\n 0 1\n 1 2\n 1 3\n",
    "time goes back": " time v(a)\n 0 1\n 2 2\n 1 3\n",
    "no time column": " v(a) v(b)\n 0 1\n 1 2\n",
    "missing vector": " time v(b)\n 0 1\n 1 2\n",
}


@pytest.mark.parametrize("case", BAD_FILES)
def test_rejects_bad_file(tmp_path, case):
    path = tmp_path / "bad.txt"
    path.write_text(BAD_FILES[case])
    with pytest.raises(WaveformError):
        read_waveforms(path, ["v(a)"])


def test_rejects_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read_waveforms(tmp_path / "absent.txt", ["v(a)"])


# ------------------------------------------------------------------------------
# Crossings and worst
# ------------------------------------------------------------------------------

def test_crossings_keep_rise_and_fall_apart():
    t = np.linspace(0, 2, 201)
    triangle = 1 - np.abs(t - 1)
    assert crossings(t, triangle, 0.3, "rise") == pytest.approx([0.3])
    assert crossings(t, triangle, 0.3, "fall") == pytest.approx([1.7])


def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.0, 1.0, 1.0])
    assert crossings(t, v, 0.25, "rise") == pytest.approx([1.25])
    assert crossings(t, v, 0.25, "fall").size == 0


def test_crossings_reject_unknown_edge():
    with pytest.raises(ValueError):
        crossings([0, 1], [0, 1], 0.5, "both")


@pytest.mark.parametrize("values", [[3.0, -7.0], [-7.0, 3.0]])
def test_worst_by_magnitude_keeps_sign(values):
    assert worst(values, key=abs) == -7.0


@pytest.mark.parametrize("values", [[500.0, 200.0], [200.0, 500.0]])
def test_worst_of_widths_is_narrowest(values):
    assert worst(values, key=operator.neg) == 200.0


def test_worst_of_nothing_fails():
    with pytest.raises(WaveformError):
        worst([], key=abs)


# ------------------------------------------------------------------------------
# Phase error
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset_ps", [17, -17, 0.3 * PERIOD / PS, -0.3 * PERIOD / PS])
def test_phase_error_sign_and_size(offset_ps):
    t = time_grid(12 * PERIOD)
    ref = clock(t, delay=500e-12)
    fb = clock(t, delay=500e-12 + offset_ps * PS)
    errors = phase_errors(t, ref, fb, LEVEL, 2 * PERIOD, 10 * PERIOD)
    assert errors.size == 8
    assert np.mean(errors) / PS == pytest.approx(offset_ps, abs=0.5)


def test_phase_error_per_cycle_in_order():
    t = time_grid(8 * PERIOD)
    ref_rises = 300e-12 + PERIOD * np.arange(8)
    fb_rises = ref_rises + np.tile([10, 30], 4) * PS
    ref = pulse_train(t, ref_rises, ref_rises + PERIOD / 2)
    fb = pulse_train(t, fb_rises, fb_rises + PERIOD / 2)
    errors = phase_errors(t, ref, fb, LEVEL, PERIOD, 5 * PERIOD)
    assert errors / PS == pytest.approx([30, 10, 30, 10], abs=0.5)
    assert np.mean(errors) / PS == pytest.approx(20, abs=0.5)
    assert worst(errors, key=abs) / PS == pytest.approx(30, abs=0.5)


def test_phase_error_needs_feedback_edges():
    t = time_grid(4 * PERIOD)
    with pytest.raises(WaveformError):
        phase_errors(t, clock(t), np.zeros_like(t), LEVEL, 0, t[-1])


def test_phase_error_needs_reference_edges():
    t = time_grid(4 * PERIOD)
    with pytest.raises(WaveformError):
        phase_errors(t, np.zeros_like(t), clock(t), LEVEL, 0, t[-1])


def test_phase_error_window_inside_record():
    t = time_grid(4 * PERIOD)
    with pytest.raises(WaveformError):
        phase_errors(t, clock(t), clock(t), LEVEL, 0, 2 * t[-1])


# ------------------------------------------------------------------------------
# Pulse widths
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("duty", [0.4, 0.6])
def test_pulse_widths_follow_duty(duty):
    t = time_grid(8 * PERIOD)
    pulses = pulse_widths(t, clock(t, high=duty * PERIOD), LEVEL, 0, t[-1])
    assert pulses.high / PS == pytest.approx(duty * 1250, abs=0.5)
    assert pulses.low / PS == pytest.approx((1 - duty) * 1250, abs=0.5)
    assert pulses.period / PS == pytest.approx(1250, abs=0.5)


@pytest.mark.parametrize("runt", [1, 6])
def test_narrow_high_pulse_found_early_or_late(runt):
    t = time_grid(8 * PERIOD)
    rises = 200e-12 + PERIOD * np.arange(8)
    highs = np.full(8, 600e-12)
    highs[runt] = 150e-12
    pulses = pulse_widths(t, pulse_train(t, rises, rises + highs), LEVEL, 0, t[-1])
    assert pulses.high / PS == pytest.approx(150, abs=0.5)
    assert pulses.low / PS == pytest.approx(650, abs=0.5)


@pytest.mark.parametrize("runt", [1, 6])
def test_narrow_low_pulse_and_period_found_early_or_late(runt):
    t = time_grid(8 * PERIOD)
    rises = 200e-12 + PERIOD * np.arange(8)
    rises[runt:] -= 400e-12
    pulses = pulse_widths(t, pulse_train(t, rises, rises + 600e-12), LEVEL, 0, t[-1])
    assert pulses.high / PS == pytest.approx(600, abs=0.5)
    assert pulses.low / PS == pytest.approx(250, abs=0.5)
    assert pulses.period / PS == pytest.approx(850, abs=0.5)


def test_pulse_widths_ignore_edges_outside_window():
    t = time_grid(8 * PERIOD)
    rises = 200e-12 + PERIOD * np.arange(8)
    highs = np.full(8, 600e-12)
    highs[0] = 150e-12
    # the window opens inside the second high pulse
    pulses = pulse_widths(t, pulse_train(t, rises, rises + highs), LEVEL, 1.2 * PERIOD, t[-1])
    assert pulses.high / PS == pytest.approx(600, abs=0.5)
    assert pulses.low / PS == pytest.approx(650, abs=0.5)


def test_pulse_widths_need_a_period():
    t = time_grid(4 * PERIOD)
    with pytest.raises(WaveformError):
        pulse_widths(t, clock(t, cycles=1), LEVEL, 0, t[-1])


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def test_power_of_constant_current():
    t = time_grid(4 * PERIOD)
    assert mean_power(t, np.full(t.shape, -2e-3), VDD, 0, t[-1]) == pytest.approx(3.6)
    assert mean_power(t, np.full(t.shape, 2e-3), VDD, 0, t[-1]) == pytest.approx(-3.6)


def test_power_weights_by_time():
    # dense samples early, sparse late, on a ramp from -1 mA to -3 mA
    t = np.concatenate((np.linspace(0, 10e-9, 1001), np.linspace(10.5e-9, 100e-9, 180)))
    current = -1e-3 - 2e-3 * t / 100e-9
    assert mean_power(t, current, VDD, 0, 100e-9) == pytest.approx(3.6, rel=1e-6)
    assert mean_power(t, current, VDD, 0, 50.25e-9) == pytest.approx(
        VDD * (1 + 50.25 / 100), rel=1e-6)


def test_power_counts_only_the_window():
    t = np.concatenate((np.linspace(0, 10e-9, 1001), np.linspace(10.5e-9, 100e-9, 180)))
    current = np.where(t < 50e-9, -1e-3, -3e-3)
    assert mean_power(t, current, VDD, 5.25e-9, 40.25e-9) == pytest.approx(1.8, rel=1e-6)
    assert mean_power(t, current, VDD, 60.25e-9, 99.75e-9) == pytest.approx(5.4, rel=1e-6)


def test_power_window_inside_record():
    t = time_grid(4 * PERIOD)
    with pytest.raises(WaveformError):
        mean_power(t, np.full(t.shape, -2e-3), VDD, -1e-9, t[-1])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run_cli(*args):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "waveform.py"), *args],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


def test_cli_phase(clocks_file):
    result, figures = run_cli("phase", str(clocks_file), "--ref", "v(clk_in)",
                              "--fb", "v(clk_fb)", "--level", "0.9",
                              "--from", "2e-9", "--to", "10e-9")
    assert result.returncode == 0
    assert figures["static_phase_error_ps"] == pytest.approx(17, abs=0.5)
    assert figures["static_phase_error_abs_ps"] == pytest.approx(17, abs=0.5)


def test_cli_power(clocks_file):
    result, figures = run_cli("power", str(clocks_file), "--supply", "i(vdd)", "--vdd", "1.8")
    assert result.returncode == 0
    assert figures["power_mw"] == pytest.approx(3.6, abs=1e-3)


def test_cli_pulses(clocks_file):
    result, figures = run_cli("pulses", str(clocks_file), "--node", "v(clk_fb)", "--level", "0.9")
    assert result.returncode == 0
    assert figures["min_pulse_ps"] == pytest.approx(500, abs=0.5)
    assert figures["min_high_ps"] == pytest.approx(500, abs=0.5)
    assert figures["min_low_ps"] == pytest.approx(750, abs=0.5)


@pytest.mark.parametrize("case", ["missing file", "garbled", "missing vector"])
def test_cli_fails_without_number(tmp_path, clocks_file, case):
    path = clocks_file
    node = "v(clk_fb)"
    if case == "missing file":
        path = tmp_path / "absent.txt"
    elif case == "garbled":
        lines = clocks_file.read_text().splitlines()
        lines[5] = lines[5].replace("e-", "x-", 1)
        path.write_text("\n".join(lines))
    else:
        node = "v(clk_out)"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "waveform.py"), "pulses",
                             str(path), "--node", node, "--level", "0.9"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr


# ------------------------------------------------------------------------------
# Lock plot
# ------------------------------------------------------------------------------

def test_lock_plot_size(tmp_path):
    pytest.importorskip("matplotlib")
    from matplotlib.image import imread
    from plot_lock import main

    t = np.arange(0, 100 * PERIOD, 10e-12)
    settle = 40e-12 * np.exp(-np.arange(100) / 20)
    ref_rises = 200e-12 + PERIOD * np.arange(100)
    fb_rises = ref_rises + settle
    source = write_wrdata(tmp_path / "loop.txt", {
        "time": t,
        "v(clk_in)": pulse_train(t, ref_rises, ref_rises + PERIOD / 2),
        "v(clk_fb)": pulse_train(t, fb_rises, fb_rises + PERIOD / 2),
        "v(code_mon)": np.floor(300 + 20 * (1 - np.exp(-t / 30e-9))),
    })
    output = tmp_path / "lock.png"
    assert main([str(source), "--vdd", "1.8", "--out", str(output)]) == 0
    assert imread(output).shape[:2] == (500, 800)

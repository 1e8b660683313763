# ------------------------------------------------------------------------------
# test_loop_measure.py    Known-answer tests of the loop bench's measures
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402

VDD = 1.8
PERIOD = loop.PERIOD
EDGE = 40e-12
STEP = 3.3e-12


class Bench:
    vdd = VDD


def clock(t, delay, period=PERIOD):
    """Square clock crossing mid-supply at delay + k*period, ramps of EDGE."""
    phase = np.mod(t - delay + EDGE / 2, period)
    rising = np.clip(phase / EDGE, 0, 1)
    falling = np.clip((phase - period / 2) / EDGE, 0, 1)
    return VDD * (rising - falling)


def record(stop, fb_delay, codes, lock_rise, tap=15, current=-2e-3, divide=8):
    """Waveforms of a loop run: codes is a list of (time, combined code)."""
    # ngspice ends a transient exactly at its stop time
    t = np.append(np.arange(0, stop, STEP), stop)
    code = np.full_like(t, 16.0)
    for start, value in codes:
        code[t >= start] = value
    return {
        "time": t,
        "v(clk_in)": clock(t, 100e-12),
        "v(clk_fb)": clock(t, 100e-12 + fb_delay),
        "v(code_mon)": code,
        "v(tap_mon)": np.where(code > 20, tap, 0.0),
        "v(locked_a)": np.where(t >= lock_rise, VDD, 0.0),
        "v(clk_div)": clock(t, 100e-12, divide * PERIOD),
        "i(vdd)": np.full_like(t, current),
    }


STOP = 0.5e-6
SETTLED_CODES = [(50e-9, 330), (150e-9, 331), (250e-9, 332)]


# ------------------------------------------------------------------------------
# Settling run
# ------------------------------------------------------------------------------

def test_settled_known_answer():
    data = record(STOP, -7e-12, SETTLED_CODES, lock_rise=0.4e-6)
    result = loop.settled(Bench(), data, STOP)
    assert result["locked"] == 1
    assert result["signed_error_ps"] == pytest.approx(-7.0, abs=0.3)
    assert result["static_error_ps"] == pytest.approx(7.0, abs=0.3)
    assert result["tap"] == 15
    assert result["fine"] == 332 - 15 * loop.K_NOMINAL
    assert result["power_mw"] == pytest.approx(3.6, rel=1e-3)


def test_settled_late_feedback_is_positive():
    data = record(STOP, +11e-12, SETTLED_CODES, lock_rise=0.4e-6)
    result = loop.settled(Bench(), data, STOP)
    assert result["signed_error_ps"] == pytest.approx(11.0, abs=0.3)
    assert result["static_error_ps"] == pytest.approx(11.0, abs=0.3)


def test_settled_not_locked_without_flag():
    data = record(STOP, -7e-12, SETTLED_CODES, lock_rise=1.0)
    assert loop.settled(Bench(), data, STOP)["locked"] == 0


def test_settled_not_locked_when_code_moves_in_window():
    moving = SETTLED_CODES + [(0.45e-6, 334)]
    data = record(STOP, -7e-12, moving, lock_rise=0.4e-6)
    result = loop.settled(Bench(), data, STOP)
    assert result["locked"] == 0
    assert result["code_moved"] == pytest.approx(2.0)


def test_settled_one_step_in_window_still_locked():
    dither = SETTLED_CODES + [(0.45e-6, 333)]
    data = record(STOP, -7e-12, dither, lock_rise=0.4e-6)
    assert loop.settled(Bench(), data, STOP)["locked"] == 1


# ------------------------------------------------------------------------------
# Check run
# ------------------------------------------------------------------------------

CHECK_STOP = loop.CHECK_CYCLES * PERIOD


def check_record(fb_delay, lead_high, lag_high, divide=8, drop_output_edge=False):
    t = np.append(np.arange(0, CHECK_STOP, STEP), CHECK_STOP)
    output = clock(t, 600e-12)
    if drop_output_edge:
        output[(t > 24.9e-9) & (t < 27.4e-9)] = 0.0
    return {
        "time": t,
        "v(clk_in)": clock(t, 100e-12),
        "v(clk_fb)": clock(t, 100e-12 + fb_delay),
        "v(clk_out)": output,
        "v(clk_div)": clock(t, 100e-12, divide * PERIOD),
        "v(lead)": np.full_like(t, VDD if lead_high else 0.0),
        "v(lag)": np.full_like(t, VDD if lag_high else 0.0),
        "i(vdd)": np.full_like(t, -2.5e-3),
    }


def test_checked_early_feedback_gives_lag():
    result = loop.checked(Bench(), check_record(-18e-12, False, True), expected=-1)
    assert result["right"] == 1
    assert result["error_ps"] == pytest.approx(-18.0, abs=0.3)
    assert result["ratio"] == pytest.approx(8.0, abs=1e-3)
    assert result["power_mw"] == pytest.approx(4.5, rel=1e-3)


def test_checked_late_feedback_gives_lead():
    result = loop.checked(Bench(), check_record(+23e-12, True, False), expected=+1)
    assert result["right"] == 1
    assert result["error_ps"] == pytest.approx(23.0, abs=0.3)


def test_checked_wrong_sign_fails():
    result = loop.checked(Bench(), check_record(-18e-12, True, False), expected=-1)
    assert result["right"] == 0


def test_checked_both_or_neither_fails():
    assert loop.checked(Bench(), check_record(-18e-12, True, True), expected=-1)["right"] == 0
    assert loop.checked(Bench(), check_record(-18e-12, False, False), expected=-1)["right"] == 0


def test_checked_wrong_divide_count_fails():
    result = loop.checked(Bench(), check_record(-18e-12, False, True, divide=4), expected=-1)
    assert result["ratio"] == pytest.approx(4.0, abs=1e-3)
    assert result["right"] == 0


def test_checked_lost_output_edge_fails():
    result = loop.checked(Bench(), check_record(-18e-12, False, True, drop_output_edge=True),
                          expected=-1)
    assert result["counted"] == 0
    assert result["right"] == 0


def test_checked_stopped_divider_fails():
    data = check_record(-18e-12, False, True)
    data["v(clk_div)"] = np.zeros_like(data["time"])
    with pytest.raises(loop.BenchError):
        loop.checked(Bench(), data, expected=-1)


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def test_figures_from_reads_named_values():
    text = "noise\nphase_t0_f0 = 768.25\nother = 1\n"
    assert loop.figures_from(text, ["phase_t0_f0"], "run") == {"phase_t0_f0": 768.25}


def test_figures_from_missing_value_fails():
    with pytest.raises(loop.BenchError):
        loop.figures_from("phase_t0_f0 = 768.25\n", ["phase_t0_f0", "phase_t4_f0"], "run")


def test_figures_from_garbled_value_fails():
    with pytest.raises(loop.BenchError):
        loop.figures_from("phase_t0_f0 = nonsense\n", ["phase_t0_f0"], "run")


def test_lock_code_known_line():
    # 100 ps a tap and 4 ps a fine step from 700 ps at tap 0: one period is
    # reached at tap 5 with fine 12.5, which keeps four taps of headroom
    fit = {"delay": {0: 700.0, 4: 1100.0, 16: 2300.0, 32: 3900.0},
           "fine_step": 4.0, "coarse_step": 100.0}
    tap, fine = loop.lock_code(fit)
    assert tap == 5
    assert fine == pytest.approx(12.5)


def test_lock_code_skips_a_period_without_headroom():
    # one period would need tap 1, so the next period is taken
    fit = {"delay": {0: 1100.0, 4: 1500.0, 16: 2700.0, 32: 4300.0},
           "fine_step": 4.0, "coarse_step": 100.0}
    tap, fine = loop.lock_code(fit)
    assert tap == 13
    assert 1100.0 + tap * 100.0 + fine * 4.0 == pytest.approx(2500.0)


def test_lock_code_moves_down_a_tap_near_fine_zero():
    # one period falls at tap 5 with fine 3.75, too close to fine 0 for an
    # early start, so tap 4 with fine 28.75 is taken
    fit = {"delay": {0: 735.0, 4: 1135.0, 16: 2335.0, 32: 3935.0},
           "fine_step": 4.0, "coarse_step": 100.0}
    tap, fine = loop.lock_code(fit)
    assert tap == 4
    assert fine == pytest.approx(28.75)
    assert 735.0 + tap * 100.0 + fine * 4.0 == pytest.approx(1250.0)

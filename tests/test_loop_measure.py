# ------------------------------------------------------------------------------
# test_loop_measure.py    Known-answer tests of the loop bench's measures
# ------------------------------------------------------------------------------

import subprocess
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
    result = loop.settled(Bench(), data)
    assert result["locked"] == 1
    assert result["signed_error_ps"] == pytest.approx(-7.0, abs=0.3)
    assert result["static_error_ps"] == pytest.approx(7.0, abs=0.3)
    assert result["tap"] == 15
    assert result["fine"] == 332 - 15 * loop.K_NOMINAL
    assert result["power_mw"] == pytest.approx(3.6, rel=1e-3)


def test_settled_late_feedback_is_positive():
    data = record(STOP, +11e-12, SETTLED_CODES, lock_rise=0.4e-6)
    result = loop.settled(Bench(), data)
    assert result["signed_error_ps"] == pytest.approx(11.0, abs=0.3)
    assert result["static_error_ps"] == pytest.approx(11.0, abs=0.3)


def test_settled_not_locked_without_flag():
    data = record(STOP, -7e-12, SETTLED_CODES, lock_rise=1.0)
    assert loop.settled(Bench(), data)["locked"] == 0


def test_settled_not_locked_when_code_moves_in_window():
    moving = SETTLED_CODES + [(0.45e-6, 334)]
    data = record(STOP, -7e-12, moving, lock_rise=0.4e-6)
    result = loop.settled(Bench(), data)
    assert result["locked"] == 0
    assert result["code_moved"] == pytest.approx(2.0)


def test_settled_one_step_in_window_still_locked():
    dither = SETTLED_CODES + [(0.45e-6, 333)]
    data = record(STOP, -7e-12, dither, lock_rise=0.4e-6)
    assert loop.settled(Bench(), data)["locked"] == 1


# ------------------------------------------------------------------------------
# Check run
# ------------------------------------------------------------------------------

CHECK_STOP = loop.CHECK_CYCLES * PERIOD
SIDE = 15.0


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
    result = loop.checked(Bench(), check_record(-18e-12, False, True), side_ps=SIDE)
    assert result["right"] == 1
    assert result["error_ps"] == pytest.approx(-18.0, abs=0.3)
    assert result["ratio"] == pytest.approx(8.0, abs=1e-3)
    assert result["power_mw"] == pytest.approx(4.5, rel=1e-3)


def test_checked_late_feedback_gives_lead():
    result = loop.checked(Bench(), check_record(+23e-12, True, False), side_ps=SIDE)
    assert result["right"] == 1
    assert result["error_ps"] == pytest.approx(23.0, abs=0.3)


def test_checked_wrong_sign_fails():
    result = loop.checked(Bench(), check_record(-18e-12, True, False), side_ps=SIDE)
    assert result["expected"] == -1
    assert result["right"] == 0
    result = loop.checked(Bench(), check_record(+18e-12, False, True), side_ps=SIDE)
    assert result["expected"] == +1
    assert result["right"] == 0


def test_checked_case_inside_the_dead_zone_side_fails():
    # right decision, but 9 ps is inside a 15 ps side, so it shows nothing
    result = loop.checked(Bench(), check_record(-9e-12, False, True), side_ps=SIDE)
    assert result["outside"] == 0
    assert result["right"] == 0
    # half the side passes the same record
    assert loop.checked(Bench(), check_record(-9e-12, False, True), side_ps=7.5)["right"] == 1


def test_checked_both_or_neither_fails():
    assert loop.checked(Bench(), check_record(-18e-12, True, True), side_ps=SIDE)["right"] == 0
    assert loop.checked(Bench(), check_record(-18e-12, False, False), side_ps=SIDE)["right"] == 0


def test_checked_wrong_divide_count_fails():
    result = loop.checked(Bench(), check_record(-18e-12, False, True, divide=4), side_ps=SIDE)
    assert result["ratio"] == pytest.approx(4.0, abs=1e-3)
    assert result["right"] == 0


def test_checked_lost_output_edge_fails():
    result = loop.checked(Bench(), check_record(-18e-12, False, True, drop_output_edge=True),
                          side_ps=SIDE)
    assert result["counted"] == 0
    assert result["right"] == 0


def test_checked_stopped_divider_fails():
    data = check_record(-18e-12, False, True)
    data["v(clk_div)"] = np.zeros_like(data["time"])
    with pytest.raises(loop.BenchError):
        loop.checked(Bench(), data, side_ps=SIDE)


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


# ------------------------------------------------------------------------------
# Stepped open loop and fine curves
# ------------------------------------------------------------------------------

def stepped_record(delays, holds):
    """clk_fb behind clk_in by delays[k] (ps, may exceed a period) during hold k."""
    ends = np.cumsum(holds) * PERIOD + PERIOD / 2
    stop = ends[-1] + PERIOD
    t = np.append(np.arange(0, stop, STEP / 4), stop)
    fb = np.zeros_like(t)
    starts = np.concatenate(([0.0], ends[:-1]))
    for start, end, delay in zip(starts, ends, delays):
        inside = (t >= start) & (t < end)
        fb[inside] = clock(t[inside], 100e-12 + delay * 1e-12)
    return t, clock(t, 100e-12), fb, ends


def test_segment_phases_known_answer():
    delays = [1400.0, 1520.0, 1900.0]
    t, clk_in, clk_fb, ends = stepped_record(delays, [10, 4, 8])
    phases = loop.segment_phases(t, clk_in, clk_fb, VDD / 2, ends)
    period_ps = PERIOD * 1e12
    for phase, delay in zip(phases, delays):
        assert phase == pytest.approx(delay % period_ps, abs=0.5)


def test_segment_phases_missing_feedback_fails():
    t, clk_in, clk_fb, ends = stepped_record([1400.0, 1520.0], [10, 4])
    clk_fb[t > ends[0]] = 0.0
    with pytest.raises(loop.BenchError):
        loop.segment_phases(t, clk_in, clk_fb, VDD / 2, ends)


def test_segment_phases_swapped_pins_change_sign():
    t, clk_in, clk_fb, ends = stepped_record([1300.0], [10])
    forward = loop.segment_phases(t, clk_in, clk_fb, VDD / 2, ends)[0]
    swapped = loop.segment_phases(t, clk_fb, clk_in, VDD / 2, ends)[0]
    assert loop.fold(forward) == pytest.approx(50.0, abs=0.5)
    assert loop.fold(swapped) == pytest.approx(-50.0, abs=0.5)


def test_code_holds_follow_tap_moves():
    assert loop.code_holds([(0, 0), (0, 32), (4, 0), (4, 8)]) == [
        loop.FIRST_HOLD, loop.FINE_HOLD, loop.TAP_HOLD, loop.FINE_HOLD]


def test_fine_curve_unwraps_through_the_period():
    # lock at fine 12 with 5 ps steps; the raw phases wrap at 1250 ps
    raw = [(1250.0 - 60.0 + 5.0 * code) % 1250.0 for code in loop.CURVE_CODES]
    curve = loop.FineCurve(7, loop.CURVE_CODES, raw)
    assert curve.lock_fine() == pytest.approx(12.0)
    assert curve.phase(0) == pytest.approx(-60.0)
    assert curve.step(20) == pytest.approx(5.0)


def test_fine_curve_out_of_order_fails():
    raw = [100.0, 140.0, 130.0, 170.0, 200.0]
    with pytest.raises(loop.BenchError):
        loop.FineCurve(7, loop.CURVE_CODES, raw)


def test_fine_curve_without_lock_point():
    curve = loop.FineCurve(7, loop.CURVE_CODES, [20.0 + 4.0 * code for code in loop.CURVE_CODES])
    assert curve.lock_fine() is None


def curve(tap, lock, step):
    return loop.FineCurve(tap, loop.CURVE_CODES,
                          [(step * (code - lock)) % (PERIOD * 1e12) for code in loop.CURVE_CODES])


def test_check_codes_nearest_each_side():
    curves = {7: curve(7, 16.0, 4.0), 8: curve(8, -9.0, 4.0)}
    cases, bound = loop.check_codes(curves, 7, 16.0)
    assert bound == pytest.approx(loop.DEAD_ZONE_SIDE_PS + loop.CHECK_MARGIN_STEPS * 4.0)
    (early_phase, early_tap, early_fine), (late_phase, late_tap, late_fine) = cases
    assert (early_tap, early_fine) == (7, 9)
    assert early_phase == pytest.approx(-28.0)
    assert (late_tap, late_fine) == (7, 23)
    assert late_phase == pytest.approx(28.0)


def test_check_codes_take_the_neighbour_tap_when_the_range_ends():
    # lock at fine 29: the late case lies on the next tap, where lock is at 4
    curves = {7: curve(7, 29.0, 4.0), 8: curve(8, 4.0, 4.0)}
    cases, _ = loop.check_codes(curves, 7, 29.0)
    assert cases[0][1:] == (7, 22)
    assert cases[1][1:] == (8, 11)


def test_settling_code_prefers_room_for_the_start():
    # tap 7 locks at fine 3, too near 0 for an early start; tap 6 at fine 24
    curves = {7: curve(7, 3.0, 4.0), 6: curve(6, 24.0, 4.0)}
    assert loop.settling_code(curves) == (6, pytest.approx(24.0))


def test_settling_code_without_room_fails():
    curves = {7: curve(7, 3.0, 4.0), 6: curve(6, 40.0, 4.0)}
    with pytest.raises(loop.BenchError):
        loop.settling_code(curves)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_wait_cpu_counts_the_child_alone():
    burn = "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end: pass\n"
    process = subprocess.Popen([sys.executable, "-c", burn])
    cpu = loop.wait_cpu(process, 30, "burn")
    assert process.returncode == 0
    assert 0.3 < cpu < 2.0


def test_wait_cpu_stops_a_run_at_its_time_out():
    process = subprocess.Popen(["sleep", "30"])
    with pytest.raises(loop.BenchError):
        loop.wait_cpu(process, 1, "sleeper")
    assert process.returncode != 0


class Folder:
    def __init__(self, path):
        self.folder = path
        self.timeout = 60
        self.reversals = {}


def test_run_ngspice_fails_on_a_broken_deck(tmp_path):
    deck = "broken deck\nR1 a 0 1k\nXmissing a b nosuchcell\n.tran 1n 10n\n.end\n"
    with pytest.raises(loop.BenchError):
        loop.run_ngspice(Folder(tmp_path), deck, "broken")

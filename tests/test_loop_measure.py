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
import ngspice_run  # noqa: E402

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
K = 21
SETTLED_CODES = [(50e-9, 330), (150e-9, 331), (250e-9, 332)]


# ------------------------------------------------------------------------------
# Settling run
# ------------------------------------------------------------------------------

def test_settled_known_answer():
    data = record(STOP, -7e-12, SETTLED_CODES, lock_rise=0.4e-6)
    result = loop.settled(Bench(), data, K)
    assert result["locked"] == 1
    assert result["signed_error_ps"] == pytest.approx(-7.0, abs=0.3)
    assert result["static_error_ps"] == pytest.approx(7.0, abs=0.3)
    assert result["tap"] == 15
    assert result["fine"] == 332 - 15 * K
    assert result["power_mw"] == pytest.approx(3.6, rel=1e-3)


def test_settled_late_feedback_is_positive():
    data = record(STOP, +11e-12, SETTLED_CODES, lock_rise=0.4e-6)
    result = loop.settled(Bench(), data, K)
    assert result["signed_error_ps"] == pytest.approx(11.0, abs=0.3)
    assert result["static_error_ps"] == pytest.approx(11.0, abs=0.3)


def test_settled_not_locked_without_flag():
    data = record(STOP, -7e-12, SETTLED_CODES, lock_rise=1.0)
    assert loop.settled(Bench(), data, K)["locked"] == 0


def test_settled_not_locked_when_code_moves_in_window():
    moving = SETTLED_CODES + [(0.45e-6, 334)]
    data = record(STOP, -7e-12, moving, lock_rise=0.4e-6)
    result = loop.settled(Bench(), data, K)
    assert result["locked"] == 0
    assert result["code_moved"] == pytest.approx(2.0)


def test_settled_one_step_in_window_still_locked():
    dither = SETTLED_CODES + [(0.45e-6, 333)]
    data = record(STOP, -7e-12, dither, lock_rise=0.4e-6)
    assert loop.settled(Bench(), data, K)["locked"] == 1


# ------------------------------------------------------------------------------
# Check run
# ------------------------------------------------------------------------------

SIDES = {"lead": 15.0, "lag": -15.0}
START, END, READS = loop.check_schedule()[0]


def check_record(fb_delay, lead_high, lag_high, divide=8, drop_output_edge=False):
    stop = END + PERIOD / 2
    t = np.append(np.arange(0, stop, STEP), stop)
    output = clock(t, 600e-12)
    if drop_output_edge:
        output[(t > START + 3e-9) & (t < START + 5.5e-9)] = 0.0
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


def check(data, sides=SIDES):
    return loop.checked(Bench(), data, START, END, READS, sides)


def test_check_schedule_reads_two_decisions_a_case():
    (start1, end1, reads1), (start2, end2, reads2) = loop.check_schedule()
    assert start1 / PERIOD == pytest.approx(13)
    assert list(reads1 / PERIOD) == pytest.approx([21, 29])
    assert end1 / PERIOD == pytest.approx(29)
    assert start2 / PERIOD == pytest.approx(37)
    assert list(reads2 / PERIOD) == pytest.approx([45, 53])
    assert end2 / PERIOD == pytest.approx(sum(loop.CHECK_HOLDS))


def test_checked_early_feedback_gives_lag():
    result = check(check_record(-18e-12, False, True))
    assert result["right"] == 1
    assert result["error_ps"] == pytest.approx(-18.0, abs=0.3)
    assert result["ratio"] == pytest.approx(8.0, abs=1e-3)
    assert result["power_mw"] == pytest.approx(4.5, rel=1e-3)


def test_checked_late_feedback_gives_lead():
    result = check(check_record(+23e-12, True, False))
    assert result["right"] == 1
    assert result["error_ps"] == pytest.approx(23.0, abs=0.3)


def test_checked_wrong_sign_fails():
    result = check(check_record(-18e-12, True, False))
    assert result["expected"] == -1
    assert result["right"] == 0
    result = check(check_record(+18e-12, False, True))
    assert result["expected"] == +1
    assert result["right"] == 0


def test_checked_case_inside_the_dead_zone_side_fails():
    # right decision, but 9 ps is inside a 15 ps side, so it shows nothing
    result = check(check_record(-9e-12, False, True))
    assert result["outside"] == 0
    assert result["right"] == 0
    # half the side passes the same record
    assert check(check_record(-9e-12, False, True), {"lead": 15.0, "lag": -7.5})["right"] == 1


def test_checked_zone_offset_to_one_side():
    # both edges early: a case at -5 ps lies inside, one at +3 ps decides lead
    sides = {"lead": -1.0, "lag": -16.0}
    assert check(check_record(-5e-12, False, True), sides)["right"] == 0
    result = check(check_record(+3e-12, True, False), sides)
    assert result["expected"] == 1
    assert result["right"] == 1
    assert check(check_record(-18e-12, False, True), sides)["right"] == 1


def test_checked_both_or_neither_fails():
    assert check(check_record(-18e-12, True, True))["right"] == 0
    assert check(check_record(-18e-12, False, False))["right"] == 0


def test_checked_wrong_divide_count_fails():
    result = check(check_record(-18e-12, False, True, divide=4))
    assert result["ratio"] == pytest.approx(4.0, abs=1e-3)
    assert result["right"] == 0


def test_checked_lost_output_edge_fails():
    result = check(check_record(-18e-12, False, True, drop_output_edge=True))
    assert result["counted"] == 0
    assert result["right"] == 0


def test_checked_stopped_divider_fails():
    data = check_record(-18e-12, False, True)
    data["v(clk_div)"] = np.zeros_like(data["time"])
    with pytest.raises(loop.BenchError):
        check(data)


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


# ------------------------------------------------------------------------------
# Code sources
# ------------------------------------------------------------------------------

def pwl_points(text, pin):
    """(time, level) points of one code source line."""
    line = next(line for line in text.splitlines() if line.startswith(f"Vcode_{pin} "))
    if "pwl(" not in line:
        return [(0.0, float(line.split()[-1]))]
    values = [float(value) for value in line.split("pwl(")[1].rstrip(")").split()]
    return list(zip(values[0::2], values[1::2]))


def level_at(points, time):
    return float(np.interp(time, [point[0] for point in points], [point[1] for point in points]))


def test_fine_bits_binary_with_bit_5_at_32():
    assert loop.fine_bits(21) == 0b010101
    assert loop.fine_bits(31) == 0b011111
    assert loop.fine_bits(32) == 0b111111
    assert loop.fine_bits(0) == 0
    with pytest.raises(loop.BenchError):
        loop.fine_bits(33)


def test_code_levels_of_an_odd_tap_and_fine_21():
    levels = loop.code_levels(17, 21, VDD)
    assert [levels[f"fine{bit}"] for bit in range(6)] == [VDD, 0.0, VDD, 0.0, VDD, 0.0]
    assert levels["use_odd"] == VDD
    assert [levels[f"even{bit}"] for bit in range(5)] == [0.0, 0.0, 0.0, VDD, 0.0]


def test_code_sources_launch_the_latched_pins_early_and_toggle_load():
    codes = [(0, 0), (0, 32), (5, 32)]
    holds = loop.code_holds(codes)
    text = loop.code_sources(codes, holds, VDD)
    changes = (np.cumsum(holds)[:-1] + 0.5) * PERIOD
    launches = changes - loop.LATCH_LEAD * PERIOD

    fine5 = pwl_points(text, "fine5")
    assert level_at(fine5, launches[0] - 1e-12) == 0.0
    assert level_at(fine5, launches[0] + 0.1e-9) == VDD

    use_odd = pwl_points(text, "use_odd")
    assert level_at(use_odd, launches[1] - 1e-12) == 0.0
    assert level_at(use_odd, launches[1] + 0.1e-9) == VDD
    even1 = pwl_points(text, "even1")
    assert level_at(even1, launches[1] + 0.1e-9) == 0.0
    assert level_at(even1, changes[1] + 0.1e-9) == VDD

    load = pwl_points(text, "load")
    toggles = [loop.FIRST_LOAD * PERIOD] + list(launches)
    moments = [0.5 * PERIOD] + [time + 0.1e-9 for time in toggles]
    seen = [level_at(load, time) for time in moments]
    assert seen == [0.0, VDD, 0.0, VDD]


def test_code_sources_refuse_holds_too_short_to_capture():
    with pytest.raises(loop.BenchError):
        loop.code_sources([(0, 0), (0, 8)], [loop.FIRST_LOAD + 2, loop.FINE_HOLD], VDD)
    with pytest.raises(loop.BenchError):
        loop.code_sources([(0, 0), (0, 8)], [loop.FIRST_HOLD, loop.LATCH_LEAD], VDD)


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


def test_check_codes_beyond_each_measured_side():
    curves = {7: curve(7, 16.0, 4.0), 8: curve(8, -9.0, 4.0)}
    cases, bounds = loop.check_codes(curves, 7, 16.0, {"lead": 12.0, "lag": -20.0})
    assert bounds == pytest.approx((-20.0 - 8.0, 12.0 + 8.0))
    assert cases[0] == (pytest.approx(-28.0), 7, 9)
    assert cases[1] == (pytest.approx(20.0), 7, 21)
    # the sides the other way round
    cases, bounds = loop.check_codes(curves, 7, 16.0, {"lead": 20.0, "lag": -12.0})
    assert bounds == pytest.approx((-20.0, 28.0))
    assert cases[0][1:] == (7, 11)
    assert cases[1][1:] == (7, 23)


def test_check_codes_widened_by_the_step_error():
    # 2 steps of 4 ps and 3 ps of step error beyond each edge
    curves = {7: curve(7, 16.0, 4.0), 8: curve(8, -9.0, 4.0)}
    cases, bounds = loop.check_codes(curves, 7, 16.0, {"lead": 12.0, "lag": -20.0}, 3.0)
    assert bounds == pytest.approx((-31.0, 23.0))
    assert cases[0][1:] == (7, 8)
    assert cases[1][1:] == (7, 22)
    with pytest.raises(loop.BenchError):
        loop.check_codes(curves, 7, 16.0, {"lead": 12.0, "lag": -20.0}, -3.0)


def test_check_codes_take_the_neighbour_tap_when_the_range_ends():
    # lock at fine 29: the late case lies on the next tap, where lock is at 4
    curves = {7: curve(7, 29.0, 4.0), 8: curve(8, 4.0, 4.0)}
    cases, _ = loop.check_codes(curves, 7, 29.0, {"lead": 20.0, "lag": -20.0})
    assert cases[0][1:] == (7, 22)
    assert cases[1][1:] == (8, 11)


def moves(curves, start, sides):
    """Fine moves of an ideal loop from the start until it enters the zone,
    with the start's tree trim added to every phase."""
    curve = curves[start["tap"]]
    sign = 1 if start["side"] == "lead" else -1
    fine, count = start["fine"], 0
    while sign * (curve.phase(fine) + start["trim_ps"] - sides[start["side"]]) >= 0:
        fine -= sign
        count += 1
    return count


def test_settling_start_on_the_wider_side():
    curves = {7: curve(7, 16.0, 4.0), 8: curve(8, -9.0, 4.0)}
    sides = {"lead": 12.0, "lag": -20.0}
    start = loop.settling_start(curves, sides)
    assert (start["side"], start["tap"], start["fine"]) == ("lag", 7, 8)
    assert start["untrimmed"] == pytest.approx(3.0)
    assert start["trim_ps"] == pytest.approx(1.0)
    assert moves(curves, start, sides) == loop.START_STEPS
    sides = {"lead": 20.0, "lag": -12.0}
    start = loop.settling_start(curves, sides)
    assert (start["side"], start["tap"], start["fine"]) == ("lead", 7, 23)
    assert start["untrimmed"] == pytest.approx(2.0)
    assert start["trim_ps"] == pytest.approx(3.0)
    assert moves(curves, start, sides) == loop.START_STEPS


def test_settling_start_takes_the_least_trim():
    # tap 7 needs 3 ps of trim, tap 6 lies 2.75 steps out already
    curves = {7: curve(7, 16.0, 4.0), 6: curve(6, 10.25, 4.0)}
    sides = {"lead": 20.0, "lag": -12.0}
    start = loop.settling_start(curves, sides)
    assert (start["tap"], start["fine"]) == (6, 18)
    assert start["trim_ps"] == pytest.approx(0.0)
    assert moves(curves, start, sides) == loop.START_STEPS
    # the same the other way round
    start = loop.settling_start({6: curves[6], 7: curves[7]}, sides)
    assert (start["tap"], start["fine"]) == (6, 18)


def test_settling_start_off_a_whole_step():
    # every code lies 0.1 step past a whole step, which would make four
    # moves untrimmed; the trim brings the start to 2.75 steps
    curves = {7: curve(7, 15.9, 4.0)}
    sides = {"lead": 20.0, "lag": -12.0}
    start = loop.settling_start(curves, sides)
    assert start["untrimmed"] == pytest.approx(2.1)
    assert start["trim_ps"] == pytest.approx(2.6)
    assert moves(curves, start, sides) == loop.START_STEPS


def test_settling_start_without_room_fails():
    curves = {7: curve(7, 30.0, 4.0), 8: curve(8, 40.0, 4.0)}
    with pytest.raises(loop.BenchError):
        loop.settling_start(curves, {"lead": 20.0, "lag": -12.0})


def test_fine_at_tap_straight_between_measured_codes():
    measured = loop.FineCurve(7, loop.CURVE_CODES, [-60.0, -20.0, 20.0, 70.0, 100.0])
    fine = loop.fine_at_tap(measured)
    assert len(fine) == 33
    assert fine[0] == pytest.approx(0.0)
    assert fine[4] == pytest.approx(20.0)
    assert fine[8] == pytest.approx(40.0)
    assert fine[20] == pytest.approx(80.0 + 50.0 / 2)
    assert fine[32] == pytest.approx(160.0)


def test_handoff_k_known_line():
    # 100 ps between the taps over 4 ps steps: K is 25, whatever the order
    curves = {7: curve(7, 16.0, 4.0), 8: curve(8, -9.0, 4.0)}
    assert loop.handoff_k(curves) == 25
    assert loop.handoff_k({8: curves[8], 7: curves[7]}) == 25
    # 200 ps over 2 ps steps is 100, beyond any line the stage can give
    with pytest.raises(loop.BenchError):
        loop.handoff_k({7: curve(7, 16.0, 2.0), 8: curve(8, -84.0, 2.0)})


def test_handoff_k_needs_neighbour_taps():
    with pytest.raises(loop.BenchError):
        loop.handoff_k({7: curve(7, 16.0, 4.0), 9: curve(9, -34.0, 4.0)})


# ------------------------------------------------------------------------------
# Dead-zone sweep
# ------------------------------------------------------------------------------

def sweep_record(lead_edge, lag_edge, swap=False):
    """The sweep's waveforms for a detector with the given sides at the pins."""
    count = len(loop.SIDE_ERRORS)
    stop = (loop.SIDE_START + loop.SIDE_HOLD * count) * PERIOD
    t = np.append(np.arange(0, stop, STEP / 4), stop)
    fb = clock(t, 100e-12 + loop.SIDE_ERRORS[0] * 1e-12)
    lead = np.zeros_like(t)
    lag = np.zeros_like(t)
    for index, error in enumerate(loop.SIDE_ERRORS):
        first = loop.SIDE_START + loop.SIDE_HOLD * index
        inside = (t >= (first - 0.25) * PERIOD) & (t < (first + 2.75) * PERIOD)
        fb[inside] = clock(t[inside], 100e-12 + error * 1e-12)
        cleared = (t >= first * PERIOD) & (t < (first + 3) * PERIOD)
        lead[cleared] = VDD if error >= lead_edge else 0.0
        lag[cleared] = VDD if error <= lag_edge else 0.0
    reference = clock(t, 100e-12)
    if swap:
        reference, fb = fb, reference
    return {"time": t, "v(clk_in)": reference, "v(clk_fb)": fb, "v(lead)": lead, "v(lag)": lag}


def test_side_edges_known_answer():
    records = loop.side_records(sweep_record(7, -11), VDD / 2)
    assert records[0] == (pytest.approx(22.0, abs=0.3), 1)
    assert records[-1] == (pytest.approx(-22.0, abs=0.3), -1)
    edges = loop.side_edges(records)
    assert edges["lead"] == pytest.approx(7.0, abs=0.3)
    assert edges["lag"] == pytest.approx(-11.0, abs=0.3)
    # unequal sides the other way round
    edges = loop.side_edges(loop.side_records(sweep_record(13, -4), VDD / 2))
    assert edges["lead"] == pytest.approx(13.0, abs=0.3)
    assert edges["lag"] == pytest.approx(-4.0, abs=0.3)
    # the whole zone on the early side
    edges = loop.side_edges(loop.side_records(sweep_record(-2, -16), VDD / 2))
    assert edges["lead"] == pytest.approx(-2.0, abs=0.3)
    assert edges["lag"] == pytest.approx(-16.0, abs=0.3)


def test_side_edges_count_a_stray_decision_inside():
    records = loop.side_records(sweep_record(3, -16), VDD / 2)
    index = next(i for i, (error, _) in enumerate(records) if abs(error) < 0.5)
    records[index] = (records[index][0], 1)
    edges = loop.side_edges(records)
    assert edges["lead"] == pytest.approx(3.0, abs=0.3)
    assert edges["lag"] == pytest.approx(-16.0, abs=0.3)
    assert edges["stray"] == 1


def test_side_edges_swapped_pins_fail():
    records = loop.side_records(sweep_record(7, -11, swap=True), VDD / 2)
    with pytest.raises(loop.BenchError):
        loop.side_edges(records)


def test_side_edges_beyond_the_sweep_fail():
    for lead_edge, lag_edge in ((25, -11), (7, -25)):
        records = loop.side_records(sweep_record(lead_edge, lag_edge), VDD / 2)
        with pytest.raises(loop.BenchError):
            loop.side_edges(records)


def test_side_edges_short_or_missing_records_fail():
    records = loop.side_records(sweep_record(7, -11), VDD / 2)
    with pytest.raises(loop.BenchError):
        loop.side_edges(records[:-1])
    data = sweep_record(7, -11)
    data["v(clk_fb)"] = np.zeros_like(data["time"])
    with pytest.raises(loop.waveform.WaveformError):
        loop.side_records(data, VDD / 2)


def test_side_shifts_change_before_each_first_edge():
    points = loop.side_shifts()
    assert points[0] == (0.0, loop.SIDE_ERRORS[0])
    change, value = points[1]
    assert change == pytest.approx((loop.SIDE_START + loop.SIDE_HOLD - 0.25) * PERIOD)
    assert value == loop.SIDE_ERRORS[0]
    assert points[2][1] == loop.SIDE_ERRORS[1]


# ------------------------------------------------------------------------------
# Step response and model agreement
# ------------------------------------------------------------------------------

def step_record(fb_delays, move_times, preset=200, stop=1.0e-6):
    """A settling record: the code loads at 60 ns and moves at move_times,
    clk_fb lags by fb_delays[k] after move k takes effect 3 ns later."""
    t = np.append(np.arange(0, stop, STEP * 4), stop)
    code = np.full_like(t, 16.0)
    code[t >= 60e-9] = preset
    fb = clock(t, 100e-12 + fb_delays[0])
    for index, move in enumerate(move_times, start=1):
        code[t >= move] = preset + index
        # a bit of the monitor changes 30 ps ahead of the rest
        code[(t >= move - 30e-12) & (t < move)] = preset + 8
        fb[t >= move + 3e-9] = clock(t[t >= move + 3e-9], 100e-12 + fb_delays[index])
    return {"time": t, "v(clk_in)": clock(t, 100e-12), "v(clk_fb)": fb, "v(code_mon)": code}


def test_settling_response_known_answer():
    moves_at = [170e-9, 280e-9, 390e-9]
    data = step_record([-20e-12, -16e-12, -12e-12, -8e-12], moves_at)
    moves, times, errors = loop.settling_response(Bench(), data, 200)
    assert moves == pytest.approx(np.asarray(moves_at) - 60e-9, abs=0.1e-9)
    t_third, change = loop.step_response(moves, times, errors * 1e12)
    assert t_third == pytest.approx(330e-9, abs=0.1e-9)
    assert change == pytest.approx(12.0, abs=0.3)


def test_settling_response_without_the_preset_fails():
    data = step_record([-20e-12, -16e-12], [170e-9])
    with pytest.raises(loop.BenchError):
        loop.settling_response(Bench(), data, 150)


def test_step_response_needs_three_moves():
    with pytest.raises(loop.BenchError):
        loop.step_response([100e-9, 210e-9], [50e-9, 400e-9], [-20.0, -12.0])


def test_step_response_skips_edges_of_the_code_before_the_load():
    # the first edge after the load still carries the old code's phase
    times = [1e-9, 20e-9, 50e-9, 340e-9]
    phases = [-600.0, -20.0, -20.0, -8.0]
    assert loop.step_response([110e-9, 220e-9, 330e-9], times, phases) == (
        pytest.approx(330e-9), pytest.approx(12.0))


def test_model_error_takes_the_larger_in_either_order():
    transistor = (330e-9, 12.0)
    result = loop.model_error(transistor, (363e-9, 12.6))
    assert result["model_time_error_pct"] == pytest.approx(10.0)
    assert result["model_phase_error_pct"] == pytest.approx(5.0)
    assert result["model_error_pct"] == pytest.approx(10.0)
    result = loop.model_error(transistor, (346.5e-9, 15.0))
    assert result["model_time_error_pct"] == pytest.approx(5.0)
    assert result["model_phase_error_pct"] == pytest.approx(25.0)
    assert result["model_error_pct"] == pytest.approx(25.0)


def test_model_error_of_a_negative_step():
    result = loop.model_error((330e-9, -12.0), (330e-9, -6.0))
    assert result["model_phase_error_pct"] == pytest.approx(50.0)


def test_model_error_without_a_step_fails():
    with pytest.raises(loop.BenchError):
        loop.model_error((330e-9, 0.0), (330e-9, 6.0))


# ------------------------------------------------------------------------------
# Deck fields
# ------------------------------------------------------------------------------

def test_fill_leaves_no_field():
    text = loop.fill("loop_tree.sp", header="h.spice", netlist="n.spice", root="/r", vdd=1.8, trim=0,
                     step="5e-12", trtol=1)
    assert "{{" not in text and ".include h.spice" in text
    assert ".tran 5e-12 7.5n 0 5e-12" in text and "trtol=1" in text


def test_fill_missing_or_unknown_field_fails():
    with pytest.raises(loop.BenchError):
        loop.fill("loop_tree.sp", header="h.spice", netlist="n.spice", root="/r", trim=0, step=1,
                  trtol=1)
    with pytest.raises(loop.BenchError):
        loop.fill("loop_tree.sp", header="h", netlist="n", root="/r", vdd=1.8, trim=0, step=1,
                  trtol=1, colour="red")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_wait_usage_counts_the_child_alone():
    burn = "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end: pass\n"
    process = subprocess.Popen([sys.executable, "-c", burn])
    cpu, peak = ngspice_run.wait_usage(process, 30, "burn")
    assert process.returncode == 0
    assert 0.3 < cpu < 2.0
    assert peak > 0


def test_wait_usage_stops_a_run_at_its_time_out():
    process = subprocess.Popen(["sleep", "30"])
    with pytest.raises(loop.BenchError):
        ngspice_run.wait_usage(process, 1, "sleeper")
    assert process.returncode != 0


class Folder:
    def __init__(self, path):
        self.folder = path
        self.timeout = 60
        self.cpu = {}
        self.reversals = {}


def test_run_ngspice_fails_on_a_broken_deck(tmp_path):
    deck = "broken deck\nR1 a 0 1k\nXmissing a b nosuchcell\n.tran 1n 10n\n.end\n"
    with pytest.raises(loop.BenchError):
        loop.run_ngspice(Folder(tmp_path), deck, "broken")


# ------------------------------------------------------------------------------
# Fitted line
# ------------------------------------------------------------------------------

PERIOD_PS = PERIOD * 1e12


def line_phase(tap, fine, base=400.0, coarse=75.0, fine_step=3.1):
    return (base + coarse * tap + fine_step * fine) % PERIOD_PS


def test_fit_from_phases_known_line():
    phases = {code: line_phase(*code) for code in loop.FIT_CODES}
    fit = loop.fit_from_phases(phases)
    assert fit["fine_step"] == pytest.approx(3.1)
    assert fit["coarse_step"] == pytest.approx(75.0)
    # tap 16 lies 1,600 ps out, past one period, and is unwrapped
    assert fit["delay"] == {0: pytest.approx(400.0), 4: pytest.approx(700.0), 16: pytest.approx(1600.0)}


def test_fit_from_phases_line_running_backwards_fails():
    phases = {(tap, fine): (1000.0 - 75.0 * tap - 3.1 * fine) % PERIOD_PS for tap, fine in loop.FIT_CODES}
    with pytest.raises(loop.BenchError):
        loop.fit_from_phases(phases)


def test_fit_from_phases_missing_code_fails():
    phases = {code: line_phase(*code) for code in loop.FIT_CODES[:-1]}
    with pytest.raises(loop.BenchError):
        loop.fit_from_phases(phases)


def test_delay_at_piecewise_in_the_tap():
    fit = {"delay": {0: 400.0, 4: 700.0, 16: 1660.0}, "fine_step": 3.0}
    assert loop.delay_at(fit, 2, 0) == pytest.approx(550.0)
    assert loop.delay_at(fit, 10, 0) == pytest.approx(700.0 + 6 * 80.0)
    # past the last tap the last segment goes on
    assert loop.delay_at(fit, 20, 0) == pytest.approx(1660.0 + 4 * 80.0)
    assert loop.delay_at(fit, 10, 5) - loop.delay_at(fit, 10, 0) == pytest.approx(15.0)


def fallback_fit():
    fit = {"delay": {0: 400.0, 4: 700.0, 16: 1600.0}, "fine_step": 3.0, "coarse_step": 75.0}
    curves = {7: loop.FineCurve(7, loop.CURVE_CODES, [line_phase(7, code, fine_step=3.0) + 5.0
                                                      for code in loop.CURVE_CODES])}
    return loop.fit_with_curve(fit, curves, 7)


def test_fit_with_curve_takes_the_measured_tap():
    fit = fallback_fit()
    # tap 7 measured 5 ps later than the fit, unwrapped past one period
    assert fit["delay"][7] == pytest.approx(400.0 + 7 * 75.0 + 5.0)
    assert fit["fine_ps"][10] == pytest.approx(30.0)
    assert loop.path_delay(fit, 7, 10) == pytest.approx(960.0)


def test_measured_delays_unwrap_near_the_fit():
    fit = fallback_fit()
    # 1,290 ps is past a period: the phase reads 40 ps and is unwrapped
    delays = loop.measured_delays(fit, {(7, 20): 1290.0 % PERIOD_PS, (7, 19): 1000.0})
    assert delays[(7, 20)] == pytest.approx(1290.0)
    assert delays[(7, 19)] == pytest.approx(1000.0)


def test_fine_expression_picks_each_count():
    text = loop.fine_expression([0.0, 4.0, 9.0])
    assert text.startswith("((count) == 0 ? 0.0000000")
    assert "((count) == 1 ? 0.0040000" in text
    assert text.endswith("0.0090000))")


SV_PROBE = """`timescale 1ns/1ps
`include "line_fit.svh"
module probe;
  integer tap;
  integer count;
  initial begin
    $display("divider %.6f %0d edge0 %.6f period %.6f", `FIT_DIVIDER_NS, `FIT_DIVIDER_EDGE,
             `FIT_EDGE0_NS, `FIT_PERIOD_NS);
    for (tap = 0; tap < 20; tap = tap + 1)
      for (count = 0; count <= 32; count = count + 1)
        $display("path %0d %0d %.7f", tap, count, `FIT_PATH_NS(tap, count));
  end
endmodule
"""


def evaluate_line_fit(tmp_path, text):
    (tmp_path / "line_fit.svh").write_text(text)
    (tmp_path / "probe.sv").write_text(SV_PROBE)
    compiled = tmp_path / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", f"-I{tmp_path}", "-o", str(compiled), str(tmp_path / "probe.sv")],
                   check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True,
                            text=True).stdout
    paths = {}
    header = None
    for line in output.splitlines():
        words = line.split()
        if words[0] == "path":
            paths[(int(words[1]), int(words[2]))] = float(words[3]) * 1000
        elif words[0] == "divider":
            header = words
    return paths, header


def test_line_fit_include_gives_the_delays(tmp_path):
    fit = fallback_fit()
    measured = {(7, 20): 1083.0, (7, 19): 1081.5, (8, 0): 1004.0}
    text = loop.line_fit_text(fit, measured, tree_ps=600.0, edge0_ps=31.0, divider=(0.4125, 0))
    paths, header = evaluate_line_fit(tmp_path, text)
    assert header[1:] == ["0.412500", "0", "edge0", "0.031000", "period", "1.250000"]

    # less the tree, lifted by whole periods to stay positive
    lift = paths[(0, 0)] - (400.0 - 600.0)
    assert lift == pytest.approx(PERIOD_PS, abs=1e-3)
    for code, value in measured.items():
        assert paths[code] == pytest.approx(value - 600.0 + lift, abs=1e-3)

    # every other code from the fit and its fine curve
    assert paths[(7, 18)] == pytest.approx(loop.path_delay(fit, 7, 18) - 600.0 + lift, abs=1e-3)
    assert paths[(2, 5)] == pytest.approx(550.0 + 15.0 - 600.0 + lift, abs=1e-3)
    assert paths[(19, 32)] == pytest.approx(loop.path_delay(fit, 19, 32) - 600.0 + lift, abs=1e-3)
    assert paths[(8, 1)] == pytest.approx(loop.path_delay(fit, 8, 1) - 600.0 + lift, abs=1e-3)


def test_line_fit_include_without_a_lift(tmp_path):
    fit = fallback_fit()
    text = loop.line_fit_text(fit, {}, tree_ps=100.0, edge0_ps=31.0, divider=(0.4, 1))
    paths, header = evaluate_line_fit(tmp_path, text)
    assert header[2] == "1"
    assert paths[(0, 0)] == pytest.approx(300.0, abs=1e-3)


# ------------------------------------------------------------------------------
# Codes of the phase step
# ------------------------------------------------------------------------------

def test_step_codes_inside_the_range():
    codes, counts = loop.step_codes(7, 20, -1, 25, 3)
    assert codes == [(7, 20), (7, 19), (7, 18), (7, 17)]
    assert counts == [0, 1, 2, 3]
    codes, _ = loop.step_codes(7, 20, +1, 25, 2)
    assert codes == [(7, 20), (7, 21), (7, 22)]


def test_step_codes_cross_a_handoff_each_way():
    codes, counts = loop.step_codes(7, 1, -1, 25, 3)
    assert codes == [(7, 1), (7, 0), (6, 25), (6, 24), (6, 23)]
    assert counts == [0, 1, 1, 2, 3]
    codes, counts = loop.step_codes(7, 31, +1, 25, 3)
    assert codes == [(7, 31), (7, 32), (8, 7), (8, 8), (8, 9)]
    assert counts == [0, 1, 1, 2, 3]


def test_step_window_starts_one_code_before_the_estimate():
    codes, _ = loop.step_window({"tap": 7, "fine": 20, "sign": 1}, 25)
    assert codes[0] == (7, 21) and codes[1] == (7, 20)
    assert codes[-1] == (7, 15)
    codes, _ = loop.step_window({"tap": 7, "fine": 8, "sign": -1}, 25)
    assert codes[0] == (7, 7) and codes[-1] == (7, 13)
    # no code before a start at the end of the range
    codes, _ = loop.step_window({"tap": 7, "fine": 32, "sign": 1}, 25)
    assert codes[0] == (7, 32)


def test_edge_position_known_answer():
    # 4 ps steps and an odd 9 ps step at a carry between moves 1 and 2
    values = [-30.0, -26.0, -17.0, -13.0]
    assert loop.edge_position(values, -26.0) == pytest.approx(1.0)
    assert loop.edge_position(values, -14.0) == pytest.approx(2.75)
    assert loop.edge_position(values, -21.5) == pytest.approx(1.5)
    assert loop.edge_position(values, -9.0) == pytest.approx(4.0)
    assert loop.edge_position(values, -34.0) == pytest.approx(-1.0)
    # the same steps falling towards a lead edge
    assert loop.edge_position([30.0, 26.0, 17.0, 13.0], 14.0) == pytest.approx(2.75)
    with pytest.raises(loop.BenchError):
        loop.edge_position([30.0, 26.0, 27.0, 13.0], 14.0)


def window_phases(codes, phase_of):
    return {code: phase_of(code) % PERIOD_PS for code in codes}


def carry_phase(offset):
    """4 ps fine steps with a 9 ps step from fine 15 to 16."""
    return lambda code: offset + 4.0 * code[1] + (5.0 if code[1] >= 16 else 0.0)


def test_placed_start_counts_the_odd_step_at_a_carry_lag_side():
    # From fine 13 the codes read -30, -26, -22 and -13 ps, so the lag edge at
    # -15 ps lies 2.78 moves out, where 4 ps steps would put it at 3.75. From
    # 12 the trim would be 8 ps, and from 14 or 15 it would have to be negative.
    estimate = {"tap": 7, "fine": 13, "sign": -1}
    codes, counts = loop.step_window(estimate, 25)
    assert codes[0] == (7, 12)
    start = loop.placed_start(codes, counts, window_phases(codes, carry_phase(-82.0)), -15.0, -1, "lag")
    assert (start["tap"], start["fine"]) == (7, 13)
    assert start["phases"] == pytest.approx([-30.0, -26.0, -22.0, -13.0])
    assert start["trim_ps"] == pytest.approx(0.25)
    assert start["untrimmed"] == pytest.approx(2.0 + 7.0 / 9.0)
    assert loop.trimmed_distance(start, start["trim_ps"]) == pytest.approx(loop.START_BEST)
    assert start["visited"][:4] == [(7, 13), (7, 14), (7, 15), (7, 16)]


def test_placed_start_counts_the_odd_step_at_a_carry_lead_side():
    # the mirror case: fine 18 down to 15 reads 24.5, 20.5, 16.5 and 7.5 ps
    # against a lead edge at +15 ps; fine 17 needs 5.5 ps and fine 19 a
    # negative trim
    estimate = {"tap": 7, "fine": 18, "sign": 1}
    codes, counts = loop.step_window(estimate, 25)
    start = loop.placed_start(codes, counts, window_phases(codes, carry_phase(-47.5)), 15.0, 1, "lead")
    assert (start["tap"], start["fine"]) == (7, 18)
    assert start["trim_ps"] == pytest.approx(0.25)
    assert loop.trimmed_distance(start, start["trim_ps"]) == pytest.approx(loop.START_BEST)
    # a tree 1 ps short of its trim leaves the edge nearer the start
    assert loop.trimmed_distance(start, start["trim_ps"] - 1.0) == pytest.approx(2.75 - 1.0 / 9.0)


def test_placed_start_skips_a_run_across_a_handoff():
    # the runs from fine 2 and 1 cross the handoff to tap 6 and are passed
    # over, so only starts whose three moves stay on tap 7 count
    codes, counts = loop.step_codes(7, 4, -1, 25, 5)
    phases = {code: (40.0 + 4.0 * code[1] - 100.0 * (7 - code[0])) % PERIOD_PS for code in codes}
    start = loop.placed_start(codes, counts, phases, 45.0, 1, "lead")
    assert (start["tap"], start["fine"]) == (7, 4)
    with pytest.raises(loop.BenchError):
        loop.placed_start(codes[2:], counts[2:], phases, 45.0, 1, "lead")


def test_placed_start_out_of_reach_fails():
    estimate = {"tap": 7, "fine": 13, "sign": -1}
    codes, counts = loop.step_window(estimate, 25)
    with pytest.raises(loop.BenchError):
        loop.placed_start(codes, counts, window_phases(codes, carry_phase(-40.0)), -15.0, -1, "lag")


def test_placed_start_wrong_direction_fails():
    # phases that move away from the edge: a swapped sign
    estimate = {"tap": 7, "fine": 13, "sign": -1}
    codes, counts = loop.step_window(estimate, 25)
    with pytest.raises(loop.BenchError):
        loop.placed_start(codes, counts, window_phases(codes, carry_phase(-82.0)), 15.0, 1, "lead")


# ------------------------------------------------------------------------------
# Tree trim, static phase error and codes visited
# ------------------------------------------------------------------------------

def linear_tree(slope_ps_per_ff, calls):
    def tree_delay(setup, trim):
        calls.append(trim)
        return 800.0, 800.0 + slope_ps_per_ff * trim * 1e15, 31.0
    return tree_delay


def test_tree_trim_known_slope(monkeypatch):
    calls = []
    monkeypatch.setattr(loop, "tree_delay", linear_tree(0.25, calls))
    trim, tree_ps, added_ps, edge0_ps = loop.tree_trim(Bench(), 2.0)
    assert calls[0] == pytest.approx(loop.TRIM_PROBE)
    assert trim == pytest.approx(8e-15)
    assert added_ps == pytest.approx(2.0)
    assert (tree_ps, edge0_ps) == (800.0, 31.0)


def test_tree_trim_probe_moving_the_wrong_way_fails(monkeypatch):
    monkeypatch.setattr(loop, "tree_delay", linear_tree(-0.25, []))
    with pytest.raises(loop.BenchError):
        loop.tree_trim(Bench(), 2.0)


def test_static_phase_error_larger_part_either_way():
    result = loop.static_phase_error(-7.0, {"lead": 3.0, "lag": -16.5})
    assert result["static_phase_error_ps"] == pytest.approx(16.5)
    assert result["static_error_settled_ps"] == pytest.approx(7.0)
    assert result["static_error_edge_ps"] == pytest.approx(16.5)
    result = loop.static_phase_error(+21.0, {"lead": 16.5, "lag": -3.0})
    assert result["static_phase_error_ps"] == pytest.approx(21.0)
    assert result["static_error_edge_ps"] == pytest.approx(16.5)
    assert result["static_error_settled_ps"] == pytest.approx(21.0)


def test_settled_flag_time():
    data = record(STOP, -7e-12, SETTLED_CODES, lock_rise=0.4e-6)
    assert loop.settled(Bench(), data, K)["flag_ns"] == pytest.approx(400.0, abs=0.01)
    data = record(STOP, -7e-12, SETTLED_CODES, lock_rise=1.0)
    assert np.isnan(loop.settled(Bench(), data, K)["flag_ns"])


def test_visited_codes_in_order():
    # tap 15 with K 21: combined 330 to 332 are fine 15 to 17
    data = record(STOP, -7e-12, SETTLED_CODES, lock_rise=0.4e-6)
    assert loop.visited_codes(data, K, 40e-9) == [(0, 16), (15, 15), (15, 16), (15, 17)]
    assert loop.visited_codes(data, K, 60e-9) == [(15, 15), (15, 16), (15, 17)]


# ------------------------------------------------------------------------------
# Model agreement
# ------------------------------------------------------------------------------

def model_step_of(third_ns, change_ps, calls, tree0_ns=2.0):
    """A model whose phase at the pins is -20 ps plus its tree's change,
    stepping by a third of change_ps 3 ns after each of its three moves."""
    def model_phase_step(folder, parameters, tap, fine, k_value, tree_ns, stop_ns, period_ns=1.25):
        calls.append(tree_ns)
        moves = [110.0, 220.0, third_ns]
        phases = []
        for time in np.arange(1.0, stop_ns, 1.25):
            done = sum(1 for move in moves if time > move + 3.0)
            phases.append((float(time), -20.0 + (tree_ns - tree0_ns) * 1000 + done * change_ps / 3))
        return {"moves": [(move, 7, fine + index + 1) for index, move in enumerate(moves)
                          if move < stop_ns],
                "phases": phases}
    return model_phase_step


def transistor_response(offset_ps=-25.0):
    moves = np.array([110e-9, 220e-9, 330e-9])
    times = np.arange(1e-9, 400e-9, PERIOD)
    done = np.array([np.sum(time > moves + 3e-9) for time in times])
    return moves, times, (offset_ps + 4.0 * done) * 1e-12


@pytest.mark.parametrize("third_ns, change_ps, time_pct, phase_pct", [
    (363.0, 10.5, 10.0, 12.5),
    (396.0, 11.4, 20.0, 5.0),
])
def test_model_agreement_known_answer(tmp_path, monkeypatch, third_ns, change_ps, time_pct, phase_pct):
    calls = []
    monkeypatch.setattr(loop.model, "model_phase_step", model_step_of(third_ns, change_ps, calls))
    bench = Folder(tmp_path)
    result = loop.model_agreement(bench, {"tree_ns": [2.0, 2.0, 2.0]}, 7, 20, 25, transistor_response())
    # the model's tree is moved 5 ps earlier to meet the transistors' -25 ps
    assert result["model_tree_shift_ps"] == pytest.approx(-5.0, abs=0.01)
    assert calls[-1] == pytest.approx(2.0 - 0.005)
    assert result["settling_phase_change_ps"] == pytest.approx(12.0)
    assert result["model_phase_change_ps"] == pytest.approx(change_ps)
    assert result["model_third_move_ns"] == pytest.approx(third_ns)
    assert result["model_time_error_pct"] == pytest.approx(time_pct)
    assert result["model_phase_error_pct"] == pytest.approx(phase_pct)
    assert result["model_error_pct"] == pytest.approx(max(time_pct, phase_pct))


def test_model_agreement_with_a_failed_model_run_fails(tmp_path, monkeypatch):
    def broken(*arguments, **keywords):
        raise loop.BenchError("model step run: 2 assertion failures")
    monkeypatch.setattr(loop.model, "model_phase_step", broken)
    with pytest.raises(loop.BenchError):
        loop.model_agreement(Folder(tmp_path), {"tree_ns": [2.0, 2.0, 2.0]}, 7, 20, 25,
                             transistor_response())


def test_model_agreement_with_two_model_moves_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(loop.model, "model_phase_step", model_step_of(900.0, 10.5, []))
    with pytest.raises(loop.BenchError):
        loop.model_agreement(Folder(tmp_path), {"tree_ns": [2.0, 2.0, 2.0]}, 7, 20, 25,
                             transistor_response())


def test_phases_by_code_known_answer():
    # fine 15 at -7 ps from 60 ns, fine 16 at +4 ps from the move at 150 ns
    data = record(STOP, -7e-12, SETTLED_CODES[:2], lock_rise=0.4e-6)
    late = data["time"] >= 150e-9 + 3e-9
    data["v(clk_fb)"][late] = clock(data["time"][late], 100e-12 + 4e-12)
    result = loop.phases_by_code(data, K, 60e-9)
    assert sorted(result) == [(15, 15), (15, 16)]
    assert result[(15, 15)] == pytest.approx(-7.0, abs=0.3)
    assert result[(15, 16)] == pytest.approx(4.0, abs=0.3)


def test_open_loop_phases_in_parts_keep_each_code(monkeypatch):
    # each part's record holds its own codes; a code's delay is 20 ps a fine
    # unit and 100 ps a tap, so a swapped part shows
    runs = []

    def run_codes(setup, codes, holds, name, clear, deck_class, chain):
        runs.append((name, list(codes), deck_class, chain))
        delays = [300.0 + 100.0 * tap + 20.0 * fine for tap, fine in codes]
        t, clk_in, clk_fb, ends = stepped_record(delays, holds)
        return {"time": t, "v(clk_in)": clk_in, "v(clk_fb)": clk_fb}, ends

    monkeypatch.setattr(loop, "run_codes", run_codes)
    codes = [(7, 0), (7, 8), (7, 16), (8, 0), (8, 8)]
    phases = loop.open_loop_phases(Bench(), codes, "curves", "curves")
    # both parts run at the curves' step, as chain runs
    assert sorted(runs) == [("curves_1", codes[:3], "curves", True),
                            ("curves_2", codes[3:], "curves", True)]
    for (tap, fine), phase in phases.items():
        assert phase == pytest.approx((300.0 + 100.0 * tap + 20.0 * fine) % PERIOD_PS, abs=0.5)


# ------------------------------------------------------------------------------
# Divider model
# ------------------------------------------------------------------------------

DIVIDER_PROBE = """`timescale 1ns/1ps
module probe;
  logic clk = 1'b0;
  logic hold = 1'b0;
  logic clk_div;
  divider_model #(.DELAY_NS(0.4125), .EDGE(1'b{edge})) u_divider (.clk(clk), .hold(hold), .clk_div(clk_div));
  // rises at 1.0 + 1.25 k ns, falls 0.625 ns later
  initial begin
    #1.0;
    repeat (40) begin
      clk = 1'b1;
      #0.625;
      clk = 1'b0;
      #0.625;
    end
    $finish;
  end
  always @(posedge clk_div) $display("rise %.4f", $realtime);
endmodule
"""


@pytest.mark.parametrize("edge, first_ns", [(1, 1.0 + 3 * 1.25 + 0.4125), (0, 1.625 + 3 * 1.25 + 0.4125)])
def test_divider_model_counts_on_its_edge_with_its_delay(tmp_path, edge, first_ns):
    (tmp_path / "probe.sv").write_text(DIVIDER_PROBE.replace("{edge}", str(edge)))
    compiled = tmp_path / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(tmp_path / "probe.sv"),
                    str(ROOT / "model" / "divider_model.sv")], check=True, capture_output=True)
    output = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True,
                            text=True).stdout
    rises = [float(line.split()[1]) for line in output.splitlines() if line.startswith("rise")]
    # the fourth counted edge sets bit 2, then every eighth
    assert rises[0] == pytest.approx(first_ns, abs=1e-3)
    assert np.diff(rises) == pytest.approx([8 * 1.25] * (len(rises) - 1), abs=1e-3)


# ------------------------------------------------------------------------------
# Anchor of the step codes
# ------------------------------------------------------------------------------

def trap_phase(converged, step_ps, coefficient=0.06):
    """A phase whose error goes as the step squared, as the trapezoidal rule's."""
    return (converged + coefficient * step_ps ** 2) % PERIOD_PS


@pytest.mark.parametrize("coefficient", [0.06, -0.06])
def test_anchor_recovers_the_converged_phases(coefficient):
    # step codes at 10 ps, the anchor also at 5 ps: every phase moves by the
    # anchor's extrapolated error, 6 ps here (1.5 ps at 5 ps), either sign
    converged = {(7, 20): 300.0, (7, 19): 294.5, (8, 0): 1240.0}
    at10 = {code: trap_phase(value, 10.0, coefficient) for code, value in converged.items()}
    anchor = (7, 20)
    moved, shift, error5 = loop.anchored(at10, anchor, at10[anchor],
                                         trap_phase(converged[anchor], 5.0, coefficient))
    assert shift == pytest.approx(-coefficient * 100.0)
    assert error5 == pytest.approx(coefficient * 25.0)
    for code, value in converged.items():
        assert loop.fold(moved[code] - value) == pytest.approx(0.0, abs=1e-9)
    assert all(0.0 <= value < PERIOD_PS for value in moved.values())


def test_anchor_across_the_period_wrap():
    # the 5 ps phase just past 0, the 10 ps one just under T
    moved, shift, error5 = loop.anchored({(7, 0): PERIOD_PS - 2.0}, (7, 0), PERIOD_PS - 2.0, 1.0)
    assert shift == pytest.approx(4.0)
    assert error5 == pytest.approx(-1.0)
    assert moved[(7, 0)] == pytest.approx(2.0)


def test_anchor_phase_outside_a_period_fails():
    with pytest.raises(loop.BenchError):
        loop.anchored({(7, 0): 10.0}, (7, 0), 10.0, -3.0)
    with pytest.raises(loop.BenchError):
        loop.anchored({(7, 0): 10.0}, (7, 0), PERIOD_PS + 1.0, 10.0)


@pytest.mark.parametrize("fine, nearest", [(0, 0), (3, 0), (4, 0), (5, 8), (13, 16), (20, 16),
                                           (21, 24), (31, 32), (32, 32)])
def test_anchor_code_is_the_nearest_curve_code(fine, nearest):
    assert loop.anchor_code(9, fine) == (9, nearest)


def test_every_run_has_a_step_and_compared_runs_one_trtol():
    assert loop.STEPS["codes"] == pytest.approx(2 * loop.STEPS["curves"])
    assert loop.STEPS["check"] <= loop.STEPS["curves"]
    assert loop.ANCHOR_FACTOR == pytest.approx(4.0 / 3.0)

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
    assert loop.trimmed_distance(start, start["trim_ps"]) == pytest.approx(loop.START_BEST)
    assert moves(curves, start, sides) == loop.START_STEPS
    sides = {"lead": 20.0, "lag": -12.0}
    start = loop.settling_start(curves, sides)
    assert (start["side"], start["tap"], start["fine"]) == ("lead", 7, 23)
    assert start["untrimmed"] == pytest.approx(2.0)
    assert start["trim_ps"] == pytest.approx(3.0)
    assert loop.trimmed_distance(start, start["trim_ps"]) == pytest.approx(loop.START_BEST)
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
    # a tree that came out 1 ps short of the trim leaves the start at 2.5
    assert loop.trimmed_distance(start, start["trim_ps"] - 1.0) == pytest.approx(2.5)


def test_settling_start_without_room_fails():
    curves = {7: curve(7, 30.0, 4.0), 8: curve(8, 40.0, 4.0)}
    with pytest.raises(loop.BenchError):
        loop.settling_start(curves, {"lead": 20.0, "lag": -12.0})


def test_fine_at_tap_follows_the_shape_between_measured_codes():
    # measured 40 ps per segment at the tap; the shape puts three quarters of
    # each segment in its first half
    measured = loop.FineCurve(7, loop.CURVE_CODES, [-60.0, -20.0, 20.0, 60.0, 100.0])
    shape = []
    for code in range(33):
        low, offset = divmod(code, 8)
        shape.append(20.0 * low + (offset * 3.75 if offset <= 4 else 15.0 + (offset - 4) * 1.25))
    shape[32] = 80.0
    fine = loop.fine_at_tap(measured, shape)
    assert fine[0] == pytest.approx(0.0)
    assert fine[8] == pytest.approx(40.0)
    assert fine[32] == pytest.approx(160.0)
    assert fine[4] == pytest.approx(30.0)
    assert fine[12] == pytest.approx(70.0)
    # no shape, or a flat one, gives a straight line between measured codes
    assert loop.fine_at_tap(measured)[4] == pytest.approx(20.0)
    assert loop.fine_at_tap(measured, [0.0] * 33)[4] == pytest.approx(20.0)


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
    text = loop.fill("loop_tree.sp", header="h.spice", netlist="n.spice", root="/r", vdd=1.8, trim=0)
    assert "{{" not in text and ".include h.spice" in text


def test_fill_missing_or_unknown_field_fails():
    with pytest.raises(loop.BenchError):
        loop.fill("loop_tree.sp", header="h.spice", netlist="n.spice", root="/r", trim=0)
    with pytest.raises(loop.BenchError):
        loop.fill("loop_tree.sp", header="h", netlist="n", root="/r", vdd=1.8, trim=0, colour="red")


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
        self.cpu = {}
        self.reversals = {}


def test_run_ngspice_fails_on_a_broken_deck(tmp_path):
    deck = "broken deck\nR1 a 0 1k\nXmissing a b nosuchcell\n.tran 1n 10n\n.end\n"
    with pytest.raises(loop.BenchError):
        loop.run_ngspice(Folder(tmp_path), deck, "broken")

# ------------------------------------------------------------------------------
# test_jitter_budget.py    Parsers and arithmetic of the jitter budget
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import jitter_budget as budget  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"
BAND = (1e4, 1e11)

# The known gate: x1.xmn at 30 nV/rtHz and x1.xmp at 40 nV/rtHz, white to
# 1 GHz and falling as 1/f above, so S0 = 2.5e-15 V^2/Hz and the variance
# over the band is S0 * (1e9 - 1e4 + 0.99e9).
KNOWN_VARIANCE = 2.5e-15 * (1e9 - 1e4 + 0.99e9)


def known_vectors():
    return budget.read_raw(CASES / "jitter_known_gate.raw")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_gate_variance():
    vectors = known_vectors()
    power = budget.gate_density(vectors, ["x1."])
    assert power[0] == pytest.approx(2.5e-15, rel=1e-6)
    assert budget.integrate(vectors["frequency"], power, BAND) == pytest.approx(
        KNOWN_VARIANCE, rel=1e-6)


def test_known_gate_jitter():
    vectors = known_vectors()
    power = budget.gate_density(vectors, ["x1."])
    budget.check_roll_off(vectors["frequency"], power, "known")
    variance = budget.integrate(vectors["frequency"], power, BAND)

    # 0.36 V (a fifth of 1.8 V) in 20 ps is 18 V/ns
    slope = budget.edge_slope(1.8, 20e-12)
    assert slope == pytest.approx(1.8e10)
    sigma = budget.timing_jitter(variance, slope)
    assert sigma == pytest.approx(math.sqrt(KNOWN_VARIANCE) / 1.8e10, rel=1e-6)
    assert sigma == pytest.approx(123.9e-15, rel=0.01)


def test_components_and_neighbours_left_out():
    vectors = known_vectors()
    assert budget.gate_density(vectors, ["x1.xmn."])[0] == pytest.approx(9e-16, rel=1e-6)
    assert budget.gate_density(vectors, ["x2."])[0] == pytest.approx(1e-12, rel=1e-6)
    assert set(budget.device_totals(vectors)) == {
        "x1.xmn.msky130_fd_pr__nfet_01v8", "x1.xmp.msky130_fd_pr__pfet_01v8",
        "x2.xmn.msky130_fd_pr__nfet_01v8"}


def test_flicker_segment_exact():
    frequency = [1e4, 1e6]
    power = [1e-10, 1e-12]
    assert budget.integrate(frequency, power, (1e4, 1e6)) == pytest.approx(
        1e-6 * math.log(100), rel=1e-9)


def test_band_inside_part_of_a_segment():
    frequency = [1e3, 1e5]
    power = [2e-15, 2e-15]
    assert budget.integrate(frequency, power, (1e4, 5e4)) == pytest.approx(
        2e-15 * 4e4, rel=1e-9)


def test_lock_tap():
    assert budget.lock_tap(104.1) == 8 + 13 + 1
    assert budget.lock_tap(125.0) == 8 + 10 + 1


def test_budget_counts_cells():
    gates = [("mid", "line", 100e-15, "cells"), ("rx", "receiver", 300e-15, 1),
             ("inv", "select", 200e-15, 4)]
    groups, total, shares = budget.budget(gates, 9)
    assert groups["line"] == pytest.approx(300e-15)
    assert groups["select"] == pytest.approx(400e-15)
    assert total == pytest.approx(math.sqrt(9e-26 + 9e-26 + 16e-26))
    assert sum(shares.values()) == pytest.approx(100)
    assert shares["select"] == pytest.approx(100 * 16 / 34)


# ------------------------------------------------------------------------------
# Order
# ------------------------------------------------------------------------------

def test_quadrature_both_orders():
    assert budget.quadrature([3.0, 4.0]) == pytest.approx(5.0)
    assert budget.quadrature([4.0, 3.0]) == pytest.approx(5.0)


def test_budget_both_orders():
    gates = [("mid", "line", 100e-15, "cells"), ("rx", "receiver", 300e-15, 1)]
    forward = budget.budget(gates, 16)
    backward = budget.budget(list(reversed(gates)), 16)
    assert forward[1] == pytest.approx(backward[1])
    assert forward[2] == pytest.approx(backward[2])


def test_worst_slope_both_orders():
    assert budget.worst_slope(2e10, -1e10) == pytest.approx(1e10)
    assert budget.worst_slope(-1e10, 2e10) == pytest.approx(1e10)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_noise_output():
    with pytest.raises(BenchError):
        budget.read_raw(CASES / "jitter_no_such_file.raw")


def test_garbled_value():
    with pytest.raises(BenchError):
        budget.read_raw(CASES / "jitter_garbled_value.raw")


def test_truncated_values():
    with pytest.raises(BenchError):
        budget.read_raw(CASES / "jitter_truncated.raw")


def test_no_gate_devices():
    with pytest.raises(BenchError):
        budget.gate_density(known_vectors(), ["x9."])


def test_band_outside_analysis():
    vectors = known_vectors()
    power = budget.gate_density(vectors, ["x1."])
    with pytest.raises(BenchError):
        budget.integrate(vectors["frequency"], power, (1e3, 1e11))


def test_flat_density_fails_roll_off():
    with pytest.raises(BenchError):
        budget.check_roll_off([1e4, 1e11], [1e-15, 1e-15], "flat")


def test_missing_slope():
    with pytest.raises(BenchError):
        budget.figures("rx_rise = 1e-11\n", ["rx_rise", "rx_fall"], "case")
    with pytest.raises(BenchError):
        budget.figures("rx_rise = failed\n", ["rx_rise"], "case")
    with pytest.raises(BenchError):
        budget.edge_slope(1.8, 0.0)


def test_failure_lines():
    recovered = ("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
                 "Note: Transient op finished successfully\n")
    assert budget.failure_line(recovered) is None
    assert budget.failure_line(recovered + "Error: measure  rx_rise failed:\n")
    assert budget.failure_line("noise simulation(s) aborted\n")

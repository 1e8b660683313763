# ------------------------------------------------------------------------------
# test_convergence.py    Known-answer tests of the convergence figures
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import convergence  # noqa: E402
from ngspice_run import BenchError  # noqa: E402
from waveform import WaveformError  # noqa: E402

# clk_in rises through 0.9 V at 125 ps + k * 1.25 ns; clk_fb rises 58 ps
# early on even cycles and 55 ps early on odd ones, and falls 550 ps later
CLOCKS = ROOT / "tests" / "cases" / "convergence_clocks.txt"
LEVEL = 0.9


def test_phase_mean_and_spread():
    phase, spread = convergence.phase_figures(CLOCKS, LEVEL, 0.0, 6)
    assert phase == pytest.approx(-56.5, abs=0.01)
    assert spread == pytest.approx(3.0, abs=0.01)


def test_phase_takes_the_first_edges_after_start():
    phase, spread = convergence.phase_figures(CLOCKS, LEVEL, 1.0e-9, 1)
    assert phase == pytest.approx(-55.0, abs=0.01)
    assert spread == pytest.approx(0.0, abs=0.01)


def test_delay_to_the_falling_edge():
    delay, spread = convergence.edge_delays(CLOCKS, "v(clk_in)", "v(clk_fb)", LEVEL, 0.2e-9, 4,
                                            ("rise", "fall"))
    assert delay == pytest.approx(493.5, abs=0.01)
    assert spread == pytest.approx(3.0, abs=0.01)


def test_delay_with_the_edges_swapped():
    delay, _ = convergence.edge_delays(CLOCKS, "v(clk_in)", "v(clk_fb)", LEVEL, 1.0e-9, 4,
                                       ("fall", "rise"))
    assert delay == pytest.approx(568.5, abs=0.01)


def test_delay_from_the_last_source_edge():
    delay, _ = convergence.edge_delays(CLOCKS, "v(clk_in)", "v(clk_fb)", LEVEL, 1.0e-9, 4)
    assert delay == pytest.approx(1193.5, abs=0.01)


def test_target_before_any_source_edge_fails():
    with pytest.raises(BenchError):
        convergence.edge_delays(CLOCKS, "v(clk_in)", "v(clk_fb)", LEVEL, 0.0, 4)


def test_too_few_edges_fail():
    with pytest.raises(BenchError):
        convergence.phase_figures(CLOCKS, LEVEL, 5.0e-9, 4)
    with pytest.raises(BenchError):
        convergence.edge_delays(CLOCKS, "v(clk_in)", "v(clk_fb)", LEVEL, 5.0e-9, 4)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        convergence.phase_figures(tmp_path / "none.txt", LEVEL, 0.0, 6)


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(CLOCKS.read_text().replace("e-10", "x-10", 1))
    with pytest.raises(WaveformError):
        convergence.phase_figures(garbled, LEVEL, 0.0, 6)


@pytest.mark.parametrize("text", ["path:5:7", "tree:5:7:19", "detector:five:7", "line:5:7", "fine:5"])
def test_garbled_job_fails(text):
    with pytest.raises(BenchError):
        convergence.parse_job(text)


def test_job_reads_back():
    assert convergence.parse_job("path:2.5:7:19") == ("path", 2.5, 7, 19)
    assert convergence.parse_job("detector:20:7") == ("detector", 20.0, 7)


def test_table_rows_take_differences_with_their_sign():
    results = {
        ("fine", 5.0, 7, 19): {"out_phase_ps": 700.0, "stage_ps": 90.0, "cpu_s": 10.0},
        ("fine", 5.0, 7, 20): {"out_phase_ps": 705.5, "stage_ps": 95.0, "cpu_s": 12.0},
        ("detector", 5.0, 7): {"lead_ps": 2.5, "lag_ps": -7.5, "cpu_s": 40.0},
    }
    rows = convergence.table_rows(results)
    assert rows["fine step, ps"] == {5.0: pytest.approx(5.5)}
    assert rows["fine stage delay, ps"] == {5.0: 90.0}
    assert rows["dead zone at the pins, ps"] == {5.0: pytest.approx(10.0)}
    assert rows["fine CPU, s"] == {5.0: 22.0}


def test_fine_step_needs_both_codes():
    rows = convergence.table_rows({("fine", 5.0, 7, 20): {"out_phase_ps": 705.5, "stage_ps": 95.0, "cpu_s": 12.0}})
    assert "fine step, ps" not in rows


def test_paired_delay_counts_edges_from_the_start():
    delay, spread = convergence.paired_delays(CLOCKS, "v(clk_in)", "v(clk_fb)", LEVEL, 0, 6)
    assert delay == pytest.approx(-56.5, abs=0.01)
    assert spread == pytest.approx(3.0, abs=0.01)
    delay, _ = convergence.paired_delays(CLOCKS, "v(clk_fb)", "v(clk_in)", LEVEL, 1, 2)
    assert delay == pytest.approx(56.5, abs=0.01)


def test_paired_delay_with_too_few_edges_fails():
    with pytest.raises(BenchError):
        convergence.paired_delays(CLOCKS, "v(clk_in)", "v(clk_fb)", LEVEL, 2, 5)

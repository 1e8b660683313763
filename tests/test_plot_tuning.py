# ------------------------------------------------------------------------------
# test_plot_tuning.py    Tests of the tuning curve plot
# ------------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import plot_tuning  # noqa: E402
from plot_tuning import TuningError  # noqa: E402

CORNER = "ss_n40C_1v71"


def coarse_ps(tap):
    return 104.0 * tap + (3.0 if tap % 2 else 0.0)


def fine_ps(code):
    return 5.5 * code + 0.25 * (code // 8)


def log_lines():
    """The line bench's print, in its order: taps up, fine codes down."""
    lines = ["Circuit: * run at ss, 1.71 v, -40 c", "coarse_step_max_ps = 107"]
    lines += [f"coarse_delay_ps_{tap} = {coarse_ps(tap):g}" for tap in range(64)]
    lines += ["fine_range_ps = 177", "smallest fine step, ps: 5.5"]
    lines += [f"fine_delay_ps_{code} = {fine_ps(code):g}" for code in range(32, -1, -1)]
    lines += ["fine_overlap = 1.6", "line_delay0_ns = 1.87512", "range_ns = 6.6", "", "cpu_s = 300"]
    return lines


def write_run(folder, lines=None, netlists=("schematic",)):
    run = folder / "spec" / "line" / CORNER
    run.mkdir(parents=True)
    (run / "run.log").write_text("\n".join(log_lines() if lines is None else lines) + "\n")
    rows = ["row,where,value,unit,netlist"]
    rows += [f"line_range,{CORNER},6.6,ns,{netlist}" for netlist in netlists]
    rows += ["line_range,tt_025C_1v80,6.7,ns,extracted"]
    (folder / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    return run / "run.log"


def test_known_curves(tmp_path):
    coarse, fine, delay0 = plot_tuning.read_curves(write_run(tmp_path / "tune_ss"))
    assert coarse[0] == 0 and coarse[1] == 107.0 and coarse[2] == 208.0
    assert coarse[63] == pytest.approx(6555.0)
    # the bench prints code 32 first; the curve still starts at code 0
    assert fine[0] == 0 and fine[1] == 5.5 and fine[8] == 44.25
    assert fine[32] == pytest.approx(177.0)
    assert delay0 == pytest.approx(1.87512)


def test_run_name_corner_and_source(tmp_path):
    write_run(tmp_path / "tune_ss")
    runs = plot_tuning.find_runs(tmp_path / "tune_ss")
    assert [run[:3] for run in runs] == [("tune_ss", CORNER, "schematic")]


def test_plot_written(tmp_path):
    write_run(tmp_path / "tune_ss")
    output = tmp_path / "curves.png"
    assert plot_tuning.main([str(tmp_path / "tune_ss"), "--out", str(output)]) == 0
    assert output.read_bytes()[:4] == b"\x89PNG"


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    shutil.copy(ROOT / "tests" / "cases" / "line_run_garbled.log", log)
    with pytest.raises(TuningError, match="not a number"):
        plot_tuning.read_curves(log)


@pytest.mark.parametrize("dropped", ["coarse_delay_ps_40 ", "fine_delay_ps_0 ", "line_delay0_ns "])
def test_missing_figure_fails(tmp_path, dropped):
    lines = [line for line in log_lines() if not line.startswith(dropped)]
    with pytest.raises(TuningError, match="missing"):
        plot_tuning.read_curves(write_run(tmp_path / "tune_ss", lines))


def test_figure_printed_twice_fails(tmp_path):
    lines = log_lines() + ["fine_delay_ps_7 = 40"]
    with pytest.raises(TuningError, match="twice"):
        plot_tuning.read_curves(write_run(tmp_path / "tune_ss", lines))


def test_nan_fails(tmp_path):
    lines = [line if not line.startswith("coarse_delay_ps_9 ") else "coarse_delay_ps_9 = nan"
             for line in log_lines()]
    with pytest.raises(TuningError, match="finite"):
        plot_tuning.read_curves(write_run(tmp_path / "tune_ss", lines))


def test_missing_run_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    assert plot_tuning.main([str(tmp_path / "empty"), "--out", str(tmp_path / "x.png")]) == 1
    assert not (tmp_path / "x.png").exists()


def test_mixed_sources_fail(tmp_path):
    write_run(tmp_path / "tune_ss", netlists=("schematic", "extracted"))
    with pytest.raises(TuningError, match="not one"):
        plot_tuning.find_runs(tmp_path / "tune_ss")

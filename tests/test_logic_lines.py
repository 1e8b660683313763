# ------------------------------------------------------------------------------
# test_logic_lines.py    Known answers for the logic bench's lines
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import logic_lines as lines  # noqa: E402

LINEAR = ROOT / "tests" / "cases" / "logic_line_linear.svh"
SS = ROOT / "tests" / "cases" / "logic_params_ss.svh"
LINEAR_K = 32 * 0.100 / 0.120


@pytest.fixture
def linear():
    return lines.read_include(LINEAR.read_text())


def flat(value):
    if isinstance(value, list):
        return [item for part in value for item in flat(part)]
    return [value]


def coarse_step_ps(parameters):
    taps = parameters["TAP_NS"][1]
    return (taps[63] - taps[0]) / 63 * 1000


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_read_known_values(linear):
    assert linear["CORNER"] == "tt_025C_1v80"
    assert linear["RECEIVER_NS"] == pytest.approx([0.196, 0.2, 0.204])
    assert linear["TAP_NS"][1][10] == pytest.approx(1.05)
    assert linear["FINE_NS"][2][32] == pytest.approx(0.1224)
    assert linear["LEAD_SIDE_NS"] == pytest.approx(0.006)
    assert linear["LAG_SIDE_NS"] == pytest.approx(0.005)
    assert linear["OFFSET_NS"] == pytest.approx(-0.002)


def test_mean_k(linear):
    assert lines.mean_k(linear) == pytest.approx(LINEAR_K, rel=1e-5)


def test_committed_include_reads():
    parameters = lines.read_include((ROOT / "model" / "model_params.svh").read_text())
    assert 12 < lines.mean_k(parameters) < 30


def test_committed_ss_include():
    """137.5 ps mean coarse step and 181.6 ps fine range, as the ss model run printed."""
    parameters = lines.read_include(SS.read_text())
    assert parameters["CORNER"] == "ss_n40C_1v71"
    assert coarse_step_ps(parameters) == pytest.approx(137.5, abs=0.05)
    assert parameters["FINE_NS"][1][32] * 1000 == pytest.approx(181.6, abs=0.05)
    assert lines.mean_k(parameters) == pytest.approx(32 * 137.47 / 181.57, rel=1e-3)
    assert parameters["LAG_SIDE_NS"] == pytest.approx(0.008037)
    assert parameters["OFFSET_NS"] == pytest.approx(-0.00794)


# ------------------------------------------------------------------------------
# Transformations
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, target", [("k28", 28.0), ("k40", 40.0), ("k10", 10.0)])
def test_fine_for_k(linear, name, target):
    line = lines.LINES[name][0](linear)
    assert lines.mean_k(line) == pytest.approx(target, rel=1e-5)
    assert line["FINE_NS"][1][32] * 1000 == pytest.approx(100.0 * 32 / target, rel=1e-5)
    assert line["TAP_NS"] == linear["TAP_NS"]


def test_fast_scales_path_only(linear):
    line = lines.fast(linear)
    assert coarse_step_ps(line) == pytest.approx(85.0, rel=1e-5)
    assert line["RECEIVER_NS"][1] == pytest.approx(0.17)
    assert line["TREE_NS"][0] == pytest.approx(0.7 * 0.98 * 0.85)
    assert line["DETECTOR_NS"] == linear["DETECTOR_NS"]
    assert line["LEAD_SIDE_NS"] == linear["LEAD_SIDE_NS"]
    assert lines.mean_k(line) == pytest.approx(LINEAR_K, rel=1e-5)


def test_narrow_sides(linear):
    line = lines.narrow(linear)
    assert line["LEAD_SIDE_NS"] == pytest.approx(0.0015)
    assert line["LAG_SIDE_NS"] == pytest.approx(0.0015)
    assert coarse_step_ps(line) == pytest.approx(85.0, rel=1e-5)


def test_short_coarse_keeps_k(linear):
    line = lines.short_coarse(linear)
    assert coarse_step_ps(line) == pytest.approx(45.0, rel=1e-5)
    assert line["TAP_NS"][1][0] == pytest.approx(0.05)
    assert line["TAP_NS"][2][0] == pytest.approx(0.05 * 1.02)
    assert lines.mean_k(line) == pytest.approx(LINEAR_K, rel=1e-5)


@pytest.mark.parametrize("name, scale, swing, k", [("ss", 1.288, 0.40, 27.2), ("ff", 0.847, 1.68, 23.9)])
def test_corner_line(linear, name, scale, swing, k):
    line = lines.LINES[name][0](linear)
    assert coarse_step_ps(line) == pytest.approx(100.0 * scale, rel=1e-5)
    assert lines.mean_k(line) == pytest.approx(k, rel=1e-5)
    assert line["TAP_NS"][1][10] == pytest.approx(1.05 * scale)
    assert line["TAP_NS"][0][10] == pytest.approx(1.05 * scale * (1 - 0.02 * swing))
    assert line["TAP_NS"][2][10] == pytest.approx(1.05 * scale * (1 + 0.02 * swing))
    assert line["TREE_NS"] == pytest.approx([0.7 * scale * (1 - 0.02 * swing), 0.7 * scale,
                                             0.7 * scale * (1 + 0.02 * swing)])
    assert line["FINE_NS"][1][32] * 1000 == pytest.approx(100.0 * scale * 32 / k, rel=1e-5)
    assert line["LEAD_SIDE_NS"] == line["LAG_SIDE_NS"] == lines.CORNERS[name]["side_ns"]
    assert line["OFFSET_NS"] == lines.CORNERS[name]["offset_ns"]


def test_corner_swing_order():
    """Rows that fall with temperature keep their order, and each side moves on its own."""
    triple = [1.10, 1.00, 0.96]
    assert lines.swung(triple, 0.5) == pytest.approx([1.05, 1.00, 0.98])
    assert lines.swung([0.96, 1.00, 1.10], 0.5) == pytest.approx([0.98, 1.00, 1.05])
    rows = [[0.9, 1.9], [1.0, 2.0], [1.2, 2.4]]
    assert lines.swung(rows, 2.0) == [pytest.approx([0.8, 1.8]), [1.0, 2.0], pytest.approx([1.4, 2.8])]


@pytest.mark.parametrize("name, k", [("ss_k29", 29.0), ("ss_k30", 30.0), ("ss_k31", 31.0), ("k36", 36.0)])
def test_k_variants(linear, name, k):
    line = lines.LINES[name][0](linear)
    assert lines.mean_k(line) == pytest.approx(k, rel=1e-5)


def test_corner_line_is_the_source(linear):
    line = lines.LINES["ss_corner"][0](linear)
    assert line == linear
    assert line is not linear


def test_narrow_k28(linear):
    line = lines.narrow_k28(linear)
    assert lines.mean_k(line) == pytest.approx(28.0, rel=1e-5)
    assert line["LEAD_SIDE_NS"] == line["LAG_SIDE_NS"] == pytest.approx(0.0015)


def test_source_is_not_changed(linear):
    before = LINEAR.read_text()
    for transform, _ in lines.LINES.values():
        transform(linear)
    assert lines.read_include(before) == linear


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(lines.LINES))
def test_written_include_reads_back(tmp_path, linear, name):
    path = tmp_path / name / "model_params.svh"
    written = lines.write_include(path, name, linear, LINEAR.name)
    again = lines.read_include(path.read_text())
    assert again["CORNER"] == f"tt_025C_1v80 {name}"
    for key in lines.ARRAYS + lines.SCALARS:
        assert flat(again[key]) == pytest.approx(flat(written[key]), abs=1e-6)


def test_main_writes_each_line(tmp_path):
    assert lines.main([str(LINEAR), str(tmp_path), "k28", "top"]) == 0
    assert (tmp_path / "k28" / "model_params.svh").is_file()
    assert (tmp_path / "top" / "model_params.svh").is_file()
    assert not (tmp_path / "fast").exists()


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_define_fails():
    text = "\n".join(line for line in LINEAR.read_text().splitlines()
                     if "MODEL_OFFSET_NS" not in line)
    with pytest.raises(lines.LineError, match="OFFSET_NS"):
        lines.read_include(text)


def test_garbled_value_fails():
    text = LINEAR.read_text().replace("'{0.196000, 0.200000", "'{0.196000, 0.2x0000")
    with pytest.raises(lines.LineError, match="RECEIVER_NS"):
        lines.read_include(text)


def test_short_row_fails():
    text = LINEAR.read_text().replace(", 6.350000}", "}", 1)
    with pytest.raises(lines.LineError, match="TAP_NS"):
        lines.read_include(text)


def test_missing_file_fails(tmp_path, capsys):
    assert lines.main([str(tmp_path / "none.svh"), str(tmp_path), "k28"]) == 1
    assert "logic_lines" in capsys.readouterr().err


def test_unknown_line_fails(tmp_path):
    with pytest.raises(SystemExit):
        lines.main([str(LINEAR), str(tmp_path), "nokit"])

# ------------------------------------------------------------------------------
# test_flow_figures.py    Known answers for the flow bench's report reader
# ------------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import flow_figures as flow  # noqa: E402

CASES = ROOT / "tests" / "cases"
STAGE = ("sky130hd", "aegdel_logic", "base")


def run_folder(tmp_path, slow="flow_corner_slow.rpt", fast="flow_corner_fast.rpt",
               typical="flow_corner_typical.rpt", sdc="flow_final.sdc", route="flow_route.json"):
    """A flow run folder holding the named case files, None leaves one out."""
    results = tmp_path.joinpath("results", *STAGE)
    reports = tmp_path.joinpath("reports", *STAGE)
    logs = tmp_path.joinpath("logs", *STAGE)
    for folder in (results, reports, logs):
        folder.mkdir(parents=True)
    placed = {
        results / "6_final.sdc": sdc,
        reports / "7_corner_slow.rpt": slow,
        reports / "7_corner_fast.rpt": fast,
        reports / "7_corner_typical.rpt": typical,
        logs / "5_2_route.json": route,
    }
    for target, case in placed.items():
        if case is not None:
            shutil.copy(CASES / case, target)
    return tmp_path


# ------------------------------------------------------------------------------
# Whole run folder
# ------------------------------------------------------------------------------

def test_known_answers(tmp_path):
    values = flow.figures(run_folder(tmp_path))
    assert values["clock_period_ns"] == pytest.approx(10.0)
    assert values["derate_pct"] == pytest.approx(5.0)
    assert values["setup_slack_slow_ns"] == pytest.approx(1.2345)
    assert values["setup_slack_fast_ns"] == pytest.approx(6.5432)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.3210)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.0876)
    assert values["route_violations"] == 3
    assert values["power_mw"] == pytest.approx(0.6000003)


def test_corners_not_swapped(tmp_path):
    folder = run_folder(tmp_path, slow="flow_corner_fast.rpt", fast="flow_corner_slow.rpt")
    with pytest.raises(flow.ReportError, match="corner"):
        flow.figures(folder)


def test_printed_figures(tmp_path, capsys):
    assert flow.main([str(run_folder(tmp_path))]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "setup_slack_slow_ns = 1.2345" in printed
    assert "route_violations = 3" in printed
    assert "power_mw = 0.6000" in printed
    assert len(printed) == 8


@pytest.mark.parametrize("left_out", ["slow", "fast", "typical", "sdc", "route"])
def test_missing_report_fails(tmp_path, left_out, capsys):
    folder = run_folder(tmp_path, **{left_out: None})
    assert flow.main([str(folder)]) == 1
    assert capsys.readouterr().out == ""


# ------------------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------------------

def test_derate_takes_the_smaller_side():
    late_small = "set_timing_derate -early 0.9000\nset_timing_derate -late 1.0500\n"
    early_small = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.1000\n"
    assert flow.derate_pct(late_small) == pytest.approx(5.0)
    assert flow.derate_pct(early_small) == pytest.approx(5.0)
    assert flow.derate_pct("set_timing_derate -early 0.9800\nset_timing_derate -late 1.1000\n") == pytest.approx(2.0)


def test_derate_with_one_side_fails():
    with pytest.raises(flow.ReportError, match="early or a late"):
        flow.derate_pct("set_timing_derate -late 1.0500\n")


def test_garbled_derate_fails():
    with pytest.raises(flow.ReportError, match="unparsed"):
        flow.derate_pct("set_timing_derate -early 0.95x\nset_timing_derate -late 1.0500\n")


def test_clock_period():
    sdc = (CASES / "flow_final.sdc").read_text()
    assert flow.clock_period_ns(sdc) == pytest.approx(10.0)
    assert flow.clock_period_ns(sdc.replace("-period 10.0000", "-period 5.0000")) == pytest.approx(5.0)
    with pytest.raises(flow.ReportError, match="one create_clock"):
        flow.clock_period_ns(sdc.replace("create_clock", "# create_clock"))
    with pytest.raises(flow.ReportError, match="unparsed"):
        flow.clock_period_ns(sdc.replace("-period 10.0000", "-period ten"))


# ------------------------------------------------------------------------------
# Corner reports
# ------------------------------------------------------------------------------

def test_negative_slack_keeps_its_sign():
    text = (CASES / "flow_corner_slow.rpt").read_text()
    found = flow.sections(text.replace("worst slack max 1.2345", "worst slack max -14.1260"))
    assert flow.worst_slack_ns(found, "max") == pytest.approx(-14.126)
    assert flow.worst_slack_ns(found, "min") == pytest.approx(0.321)


def test_garbled_slack_fails(tmp_path):
    folder = run_folder(tmp_path, slow="flow_corner_garbled.rpt")
    with pytest.raises(flow.ReportError, match="unparsed worst max slack"):
        flow.figures(folder)


def test_missing_section_fails():
    text = (CASES / "flow_corner_typical.rpt").read_text()
    with pytest.raises(flow.ReportError, match="no section 'report_power'"):
        flow.total_power_mw(flow.sections(text.replace("report_power\n", "report_energy\n")))


def test_power_in_milliwatts():
    found = flow.sections((CASES / "flow_corner_slow.rpt").read_text())
    assert flow.total_power_mw(found) == pytest.approx(1.2)


def test_truncated_power_fails():
    text = (CASES / "flow_corner_typical.rpt").read_text()
    cut = text[: text.index("Total                4.1")]
    with pytest.raises(flow.ReportError, match="total"):
        flow.total_power_mw(flow.sections(cut))


def test_activity_must_reach_the_pins():
    text = (CASES / "flow_corner_typical.rpt").read_text()
    with pytest.raises(flow.ReportError, match="no activity"):
        flow.total_power_mw(flow.sections(text.replace("unannotated     1", "unannotated   900")))
    with pytest.raises(flow.ReportError, match="no pin"):
        flow.total_power_mw(flow.sections(text.replace("vcd         11549", "vcd             0")))
    with pytest.raises(flow.ReportError, match="report_activity_annotation"):
        flow.total_power_mw(flow.sections(text.replace("report_activity_annotation\n", "")))


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def test_route_violations():
    assert flow.route_violations('{"detailedroute__route__drc_errors": 0}') == 0
    assert flow.route_violations('{"detailedroute__route__drc_errors": 12}') == 12


@pytest.mark.parametrize("text", [
    '{"detailedroute__route__wirelength": 81234}',
    '{"detailedroute__route__drc_errors": "N/A"}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 3',
])
def test_bad_route_metrics_fail(text):
    with pytest.raises(flow.ReportError):
        flow.route_violations(text)

#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow_figures.py    Figures of the logic flow from its reports
# ------------------------------------------------------------------------------
"""Reads the routed logic's constraints, corner reports and route metrics."""

import argparse
import json
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RULE = "=" * 74


class ReportError(Exception):
    """A report that is missing, incomplete or cannot be read."""


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


# ------------------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------------------

def clock_period_ns(sdc, clock="clk_div"):
    """Period of the named clock in the flow's written SDC."""
    periods = []
    for line in sdc.splitlines():
        if not line.startswith("create_clock"):
            continue
        if not re.search(rf"-name\s+{clock}\b", line):
            continue
        match = re.search(rf"-period\s+({NUMBER})(?:\s|$)", line)
        if not match:
            raise ReportError(f"unparsed clock line '{line.strip()}'")
        periods.append(float(match.group(1)))
    if len(periods) != 1:
        raise ReportError(f"expected one create_clock of {clock}, found {len(periods)}")
    return periods[0]


def derate_pct(sdc):
    """Smaller of the early and late derates, in percent of the delay."""
    early = []
    late = []
    for line in sdc.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        match = re.fullmatch(rf"set_timing_derate((?:\s+-\w+)*)\s+({NUMBER})(\s+.*)?", line.strip())
        if not match:
            raise ReportError(f"unparsed derate line '{line.strip()}'")
        options = match.group(1).split()
        value = float(match.group(2))
        if "-early" in options:
            early.append((1.0 - value) * 100.0)
        elif "-late" in options:
            late.append((value - 1.0) * 100.0)
        else:
            raise ReportError(f"derate without -early or -late '{line.strip()}'")
    if not early or not late:
        raise ReportError("the SDC lacks an early or a late derate")
    return min(early + late)


# ------------------------------------------------------------------------------
# Corner reports
# ------------------------------------------------------------------------------

def sections(text):
    """Report sections as title to body, split at the flow's ruled headers."""
    found = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        if lines[index] == RULE and index + 2 < len(lines) and set(lines[index + 2]) == {"-"}:
            title = lines[index + 1].strip()
            body = []
            index += 3
            while index < len(lines) and lines[index] != RULE:
                body.append(lines[index])
                index += 1
            if title in found:
                raise ReportError(f"section '{title}' appears twice")
            found[title] = "\n".join(body)
        else:
            index += 1
    return found


def section(found, title):
    if title not in found:
        raise ReportError(f"no section '{title}'")
    return found[title]


def worst_slack_ns(found, kind):
    """Worst slack of report_worst_slack -max or -min."""
    body = section(found, f"report_worst_slack -{kind}")
    values = re.findall(rf"^worst slack {kind} ({NUMBER})\s*$", body, re.MULTILINE)
    if len(values) != 1:
        raise ReportError(f"unparsed worst {kind} slack '{body.strip()}'")
    return float(values[0])


def check_activity(found, most_unannotated=0.01):
    """Power counts only if the simulated activity reached nearly every pin."""
    body = section(found, "report_activity_annotation")
    counts = {}
    for line in body.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+)\s+(\d+)", line.strip())
        if not match:
            raise ReportError(f"unparsed annotation line '{line.strip()}'")
        counts[match.group(1)] = int(match.group(2))
    if counts.get("vcd", 0) == 0:
        raise ReportError("no pin has activity from the simulation")
    if counts.get("unannotated", 0) > most_unannotated * sum(counts.values()):
        raise ReportError(f"{counts['unannotated']} of {sum(counts.values())} pins have no activity")


def total_power_mw(found):
    """Total of report_power, which prints watts."""
    check_activity(found)
    body = section(found, "report_power")
    if "(Watts)" not in body:
        raise ReportError("report_power does not give its unit in watts")
    values = re.findall(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+({NUMBER})\s+", body, re.MULTILINE)
    if len(values) != 1:
        raise ReportError("unparsed total of report_power")
    return float(values[0]) * 1e3


def corner_name(found):
    body = section(found, "corner").split()
    if not body:
        raise ReportError("empty corner section")
    return body[0]


def corner_figures(text, corner):
    found = sections(text)
    if corner_name(found) != corner:
        raise ReportError(f"the report is of corner {corner_name(found)}, not {corner}")
    return found


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def route_violations(metrics):
    """Violations left by detailed routing, from the stage's metrics."""
    try:
        data = json.loads(metrics)
    except json.JSONDecodeError as error:
        raise ReportError(f"garbled route metrics: {error}") from error
    key = "detailedroute__route__drc_errors"
    if not isinstance(data, dict) or key not in data:
        raise ReportError(f"route metrics lack {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"route metrics give {key} as {value!r}")
    return value


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def figures(work):
    """Every figure of the flow bench from one run folder."""
    work = Path(work)
    stage = ("sky130hd", "aegdel_logic", "base")
    results = work.joinpath("results", *stage)
    reports = work.joinpath("reports", *stage)
    logs = work.joinpath("logs", *stage)

    sdc = read_text(results / "6_final.sdc")
    slow = corner_figures(read_text(reports / "7_corner_slow.rpt"), "slow")
    fast = corner_figures(read_text(reports / "7_corner_fast.rpt"), "fast")
    typical = corner_figures(read_text(reports / "7_corner_typical.rpt"), "typical")

    return {
        "clock_period_ns": clock_period_ns(sdc),
        "derate_pct": derate_pct(sdc),
        "setup_slack_slow_ns": worst_slack_ns(slow, "max"),
        "setup_slack_fast_ns": worst_slack_ns(fast, "max"),
        "hold_slack_slow_ns": worst_slack_ns(slow, "min"),
        "hold_slack_fast_ns": worst_slack_ns(fast, "min"),
        "route_violations": route_violations(read_text(logs / "5_2_route.json")),
        "power_mw": total_power_mw(typical),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="WORK_HOME of the flow run")
    args = parser.parse_args(argv)
    try:
        values = figures(args.work)
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# ngspice_run.py    Deck fields and ngspice runs of the command benches
# ------------------------------------------------------------------------------
"""Deck fields and ngspice runs shared by the loop and model benches."""

import os
import re
import subprocess
import time
from pathlib import Path

BENCHES = Path(__file__).resolve().parent

# Lines that mark a failed run in an ngspice log. The Icarus shim reports a
# time reversal whenever ngspice steps back after a rejected time point; those
# lines are counted, not taken as failures.
FAILURE_MARKERS = ("Error", "error:", "Timestep too small", "could not find a valid modelname",
                   "failed")
REVERSAL = "time reversal"


class BenchError(Exception):
    """A run that cannot give a figure."""


def fill(deck, **fields):
    """A deck of benches/ with its fields in double braces filled in."""
    text = (BENCHES / deck).read_text()
    for name, value in fields.items():
        if "{{" + name + "}}" not in text:
            raise BenchError(f"{deck}: no field {name}")
        text = text.replace("{{" + name + "}}", str(value))
    left = re.findall(r"\{\{(\w+)\}\}", text)
    if left:
        raise BenchError(f"{deck}: fields {', '.join(sorted(set(left)))} not filled in")
    return text


def wait_cpu(process, timeout, name):
    """Wait for a child and return its CPU seconds, killing it at the time-out."""
    deadline = time.monotonic() + timeout
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return usage.ru_utime + usage.ru_stime
        if time.monotonic() > deadline:
            process.kill()
            _, status, _ = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
            raise BenchError(f"{name}: stopped after {timeout / 60:.0f} minutes")
        time.sleep(0.5)


def failure_line(text, markers=FAILURE_MARKERS):
    """The first line of an ngspice log that marks a failed run, or None;
    time reversals are not failures."""
    for line in text.splitlines():
        if REVERSAL not in line and any(marker in line for marker in markers):
            return line.strip()
    return None


def run_ngspice(setup, deck, name, markers=FAILURE_MARKERS):
    """Run one deck in the run folder, keep its CPU seconds and time
    reversals in setup.cpu and setup.reversals, and return its log."""
    path = setup.folder / f"{name}.sp"
    log = setup.folder / f"{name}.log"
    path.write_text(deck)
    with log.open("w") as stream:
        process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=setup.folder,
                                   stdout=stream, stderr=subprocess.STDOUT)
        setup.cpu[name] = wait_cpu(process, setup.timeout, name)
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise BenchError(f"{name}: ngspice exit {process.returncode}, see {log}")
    failure = failure_line(text, markers)
    if failure:
        raise BenchError(f"{name}: '{failure}' in {log}")
    setup.reversals[name] = text.count(REVERSAL)
    return text


def figures_from(text, names, run):
    """Named values printed as 'name = number' in a log."""
    values = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            try:
                values[parts[0].strip()] = float(parts[1].split()[0])
            except (ValueError, IndexError) as error:
                raise BenchError(f"{run}: unparsed line '{line}'") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{run}: no value for {', '.join(missing)}")
    return values

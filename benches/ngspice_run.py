# ------------------------------------------------------------------------------
# ngspice_run.py    Deck fields and ngspice runs of the command benches
# ------------------------------------------------------------------------------
"""Deck fields and ngspice runs shared by the loop and model benches."""

import heapq
import itertools
import os
import re
import subprocess
import threading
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


def wait_usage(process, timeout, name):
    """Wait for a child and return its CPU seconds and its peak resident
    memory in bytes, killing it at the time-out."""
    deadline = time.monotonic() + timeout
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return usage.ru_utime + usage.ru_stime, usage.ru_maxrss * 1024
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


def run_ngspice(setup, deck, name, markers=FAILURE_MARKERS, started=None):
    """Run one deck in the run folder, keep its CPU seconds and time
    reversals in setup.cpu and setup.reversals (and its peak memory in
    setup.memory where the setup has one), and return its log. started, if
    given, is called with the process id once ngspice runs."""
    path = setup.folder / f"{name}.sp"
    log = setup.folder / f"{name}.log"
    path.write_text(deck)
    with log.open("w") as stream:
        process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=setup.folder,
                                   stdout=stream, stderr=subprocess.STDOUT)
        if started:
            started(process.pid)
        setup.cpu[name], peak = wait_usage(process, setup.timeout, name)
    if hasattr(setup, "memory"):
        setup.memory[name] = peak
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


# ------------------------------------------------------------------------------
# Admission of runs by cores and memory
# ------------------------------------------------------------------------------
# A whole-line ngspice run holds about 2 GB with the kit's models, and free
# memory read as a run starts misses the runs that have not grown yet. Each
# bench therefore admits a run only while fewer ngspice processes run on the
# machine than it has cores, and while the peaks still to come of the runs it
# started fit beside the new run's peak. The runs of a bench's serial chain
# go ahead of its other runs, and those others leave one core free for a
# chain run on a machine of three cores or more.

GIB = 1 << 30
MEMORY_MARGIN = 1 * GIB
PEAKS = {"whole": 2.0 * GIB, "line": 2.1 * GIB, "block": 1.6 * GIB, "small": 0.5 * GIB}


def machine_cores():
    return len(os.sched_getaffinity(0))


def meminfo_bytes(field, meminfo="/proc/meminfo", missing=None):
    """A field given in kB, as in /proc/meminfo or /proc/PID/status, in
    bytes; missing, where given, stands for a field the file lacks."""
    with open(meminfo) as stream:
        for line in stream:
            if line.startswith(field + ":"):
                try:
                    return int(line.split()[1]) * 1024
                except (IndexError, ValueError) as error:
                    raise BenchError(f"{meminfo}: unparsed line '{line.strip()}'") from error
    if missing is not None:
        return missing
    raise BenchError(f"{meminfo}: no {field} line")


def available_memory(meminfo="/proc/meminfo"):
    return meminfo_bytes("MemAvailable", meminfo)


def total_memory(meminfo="/proc/meminfo"):
    return meminfo_bytes("MemTotal", meminfo)


def ngspice_processes(proc="/proc"):
    """ngspice processes running on the machine."""
    count = 0
    for entry in os.scandir(proc):
        if entry.name.isdigit():
            try:
                with open(os.path.join(entry.path, "comm")) as stream:
                    count += stream.read().strip() == "ngspice"
            except OSError:
                pass
    return count


def resident_memory(pid):
    """Resident memory of a process in bytes, 0 once it has ended (an ended
    process that is not yet reaped has no VmRSS line)."""
    try:
        return meminfo_bytes("VmRSS", f"/proc/{pid}/status", missing=0)
    except OSError:
        return 0


def signoff_jobs(cores, memory):
    """Benches that the sign-off runs at once: one a core, and no more than
    the memory less the margin holds at two whole-line runs a bench. A
    deck bench holds one such run and is not admitted by memory, and the
    loop and model benches admit their further runs themselves."""
    return max(1, min(cores, int((memory - MEMORY_MARGIN) // (2 * PEAKS["whole"]))))


def admits(chain, running, cores, available, growth, peak):
    """Whether a run may start: fewer ngspice processes than cores (one core
    kept for a chain run where there are three or more, when this run is
    not one), and its peak beside the growth still to come of this bench's
    runs within the available memory less the margin."""
    limit = cores if chain or cores < 3 else cores - 1
    return running < limit and available - growth - MEMORY_MARGIN >= peak


class Admission:
    """Admits the ngspice runs of one bench, chain runs first, each class in
    the order asked."""

    def __init__(self, cores=None, poll=1.0, probe=None):
        self.cores = cores or machine_cores()
        self.poll = poll
        self.probe = probe or (lambda: (ngspice_processes(), available_memory()))
        self.condition = threading.Condition()
        self.queue = []
        self.order = itertools.count()
        self.running = {}
        self.tokens = itertools.count()

    def growth(self):
        """Peak still to come of this bench's running runs, in bytes."""
        return sum(max(0.0, peak - (resident_memory(pid) if pid else 0))
                   for peak, pid in self.running.values())

    def acquire(self, peak, chain):
        entry = (0 if chain else 1, next(self.order))
        with self.condition:
            heapq.heappush(self.queue, entry)
            while True:
                if self.queue[0] == entry:
                    running, available = self.probe()
                    if admits(chain, running, self.cores, available, self.growth(), peak):
                        heapq.heappop(self.queue)
                        token = next(self.tokens)
                        self.running[token] = (peak, None)
                        self.condition.notify_all()
                        return token
                self.condition.wait(self.poll)

    def started(self, token, pid):
        with self.condition:
            peak, _ = self.running[token]
            self.running[token] = (peak, pid)

    def release(self, token):
        with self.condition:
            self.running.pop(token, None)
            self.condition.notify_all()

    def run(self, setup, deck, name, peak, chain=False, markers=FAILURE_MARKERS):
        """run_ngspice once admitted."""
        token = self.acquire(peak, chain)
        try:
            return run_ngspice(setup, deck, name, markers,
                               started=lambda pid: self.started(token, pid))
        finally:
            self.release(token)


if __name__ == "__main__":
    # benches for the sign-off to run at once on this machine
    print(signoff_jobs(machine_cores(), total_memory()))

# ------------------------------------------------------------------------------
# test_admission.py    Admission of ngspice runs by cores and memory
# ------------------------------------------------------------------------------

import os
import sys
import threading
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ngspice_run  # noqa: E402
from ngspice_run import GIB, Admission, BenchError, admits, signoff_jobs  # noqa: E402


def test_admits_below_the_cores_and_within_memory():
    assert admits(False, 6, 8, 10 * GIB, 0.0, 2 * GIB)
    # the last core is kept for a chain run
    assert not admits(False, 7, 8, 10 * GIB, 0.0, 2 * GIB)
    assert admits(True, 7, 8, 10 * GIB, 0.0, 2 * GIB)
    assert not admits(True, 8, 8, 10 * GIB, 0.0, 2 * GIB)
    # on two cores every run may take either core
    assert admits(False, 1, 2, 10 * GIB, 0.0, 2 * GIB)
    assert not admits(False, 2, 2, 10 * GIB, 0.0, 2 * GIB)


def test_admits_counts_the_growth_still_to_come():
    # 4 GB free, a run started but not grown reserves its 2 GB peak
    assert admits(True, 1, 8, 4 * GIB, 0.0, 2 * GIB)
    assert not admits(True, 1, 8, 4 * GIB, 2 * GIB, 2 * GIB)
    assert admits(True, 1, 8, 5 * GIB, 2 * GIB, 2 * GIB)


def test_signoff_jobs_by_cores_and_memory():
    # two whole-line runs of 2 GB a bench in 24 GB less 1 GB
    assert signoff_jobs(8, 24 * GIB) == 5
    assert signoff_jobs(2, 24 * GIB) == 2
    assert signoff_jobs(8, 9 * GIB) == 2
    assert signoff_jobs(16, 48 * GIB) == 11
    assert signoff_jobs(8, 1 * GIB) == 1


def test_memory_lines(tmp_path):
    meminfo = tmp_path / "meminfo"
    meminfo.write_text("MemTotal:       24000000 kB\nMemFree: 1 kB\nMemAvailable:   12000000 kB\n")
    assert ngspice_run.total_memory(meminfo) == 24000000 * 1024
    assert ngspice_run.available_memory(meminfo) == 12000000 * 1024


def test_memory_line_missing_fails(tmp_path):
    meminfo = tmp_path / "meminfo"
    meminfo.write_text("MemTotal: 24000000 kB\n")
    with pytest.raises(BenchError):
        ngspice_run.available_memory(meminfo)
    meminfo.write_text("garbled\n")
    with pytest.raises(BenchError):
        ngspice_run.total_memory(meminfo)
    meminfo.write_text("MemTotal: lots kB\n")
    with pytest.raises(BenchError):
        ngspice_run.total_memory(meminfo)


def test_resident_memory(tmp_path):
    # a process's own status file, the one of an ended process that is not
    # yet reaped (no VmRSS line), and a process gone
    status = tmp_path / "status"
    status.write_text("Name: ngspice\nVmPeak: 900 kB\nVmRSS:     1500 kB\n")
    assert ngspice_run.meminfo_bytes("VmRSS", status, missing=0) == 1500 * 1024
    status.write_text("Name: ngspice\nState: Z (zombie)\n")
    assert ngspice_run.meminfo_bytes("VmRSS", status, missing=0) == 0
    status.write_text("VmRSS: lots kB\n")
    with pytest.raises(BenchError):
        ngspice_run.meminfo_bytes("VmRSS", status, missing=0)
    assert ngspice_run.resident_memory(os.getpid()) > 0
    assert ngspice_run.resident_memory(2 ** 30) == 0


def test_ngspice_processes_counted_by_name(tmp_path):
    for pid, name in ((11, "ngspice"), (12, "python3"), (13, "ngspice"), (14, "ngspice-tool")):
        (tmp_path / str(pid)).mkdir()
        (tmp_path / str(pid) / "comm").write_text(name + "\n")
    (tmp_path / "self").mkdir()
    assert ngspice_run.ngspice_processes(tmp_path) == 2


# Threads are ordered by what the admission holds, not by sleeps, so the
# tests pass on a loaded machine as on an idle one; the polls and joins only
# bound a hang.
POLLS = 20000
JOIN_S = 60


def wait_queued(admission, count):
    """Return once count runs wait in the admission's queue."""
    for _ in range(POLLS):
        with admission.condition:
            if len(admission.queue) == count:
                return
        time.sleep(0.001)
    raise AssertionError(f"{count} runs never waited in the queue")


def test_chain_runs_go_first():
    # one core and plenty of memory: a waiting other run, then a chain run
    # asked later, and the chain run is admitted first
    state = {"running": 1}
    admission = Admission(cores=1, poll=0.01, probe=lambda: (state["running"], 100 * GIB))
    order = []

    def ask(name, chain):
        token = admission.acquire(GIB, chain)
        order.append(name)
        admission.release(token)

    other = threading.Thread(target=ask, args=("other", False))
    other.start()
    wait_queued(admission, 1)
    chain = threading.Thread(target=ask, args=("chain", True))
    chain.start()
    wait_queued(admission, 2)
    assert order == []
    state["running"] = 0
    other.join(JOIN_S)
    chain.join(JOIN_S)
    assert order == ["chain", "other"]


def test_runs_of_one_class_in_the_order_asked():
    # one core, taken by the runs this admission holds
    admission = Admission(cores=1, poll=0.01)
    admission.probe = lambda: (len(admission.running), 100 * GIB)
    order = []
    lock = threading.Lock()

    def ask(name):
        token = admission.acquire(GIB, False)
        with lock:
            order.append(name)
        admission.release(token)

    first = admission.acquire(GIB, False)
    threads = []
    for count, name in enumerate(("a", "b", "c"), start=1):
        threads.append(threading.Thread(target=ask, args=(name,)))
        threads[-1].start()
        wait_queued(admission, count)
    admission.release(first)
    for thread in threads:
        thread.join(JOIN_S)
    assert order == ["a", "b", "c"]


def test_a_started_run_reserves_its_peak_until_it_grows():
    # 4 GB free; a run admitted and not yet started holds its whole 2 GB
    admission = Admission(cores=8, poll=0.01, probe=lambda: (0, 4 * GIB))
    token = admission.acquire(2 * GIB, True)
    assert admission.growth() == pytest.approx(2 * GIB)
    admission.release(token)
    assert admission.growth() == 0

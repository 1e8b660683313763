# ------------------------------------------------------------------------------
# test_cpu_seconds.py    CPU seconds printed by a deck
# ------------------------------------------------------------------------------
import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "cpu_seconds.sh"

# a fixed count of time points of a lone RC, then the script
DECK = """cpu seconds test
R1 a 0 1k
C1 a 0 1p
V1 a 0 pulse(0 1 0 1n 1n 1n 2n)
.control
set num_threads=1
tran 1p 300n
shell sh {script}
.endc
.end
"""


def run_deck(tmp_path):
    deck = tmp_path / "cpu.sp"
    deck.write_text(DECK.format(script=SCRIPT))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return result, used


def test_matches_the_process_time(tmp_path):
    result, used = run_deck(tmp_path)
    found = re.findall(r"^cpu_s = (\d+)$", result.stdout, re.MULTILINE)
    assert len(found) == 1
    assert used > 0
    assert abs(int(found[0]) - used) <= 0.6 + 0.1 * used


def test_fails_outside_ngspice():
    result = subprocess.run(["sh", str(SCRIPT)], capture_output=True, text=True,
                            env={**os.environ})
    assert result.returncode != 0
    assert "cpu_s" not in result.stdout

# ------------------------------------------------------------------------------
# test_model_assertions.py    Model assertions against planted logic bugs
# ------------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import model  # noqa: E402
import model_measure as measure  # noqa: E402
from test_model_measure import PERIOD, toy_parameters  # noqa: E402

FAULTS = ROOT / "tests" / "faults"


# ------------------------------------------------------------------------------
# Tree copies
# ------------------------------------------------------------------------------

def model_copy(folder, patch=None):
    """The logic, model and testbench copied under folder, with a fault
    patch applied when given, compiled against the toy line's include."""
    tree = folder / "tree"
    for part in ("rtl", "model", "tb"):
        shutil.copytree(ROOT / part, tree / part)
    if patch:
        result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULTS / patch)],
                                cwd=tree, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    measure.write_include(folder / "model_params.svh", toy_parameters())
    output = folder / "model.vvp"
    sources = [tree / "tb" / "model_tb.sv", tree / "model" / "aegdel_model.sv"]
    sources += sorted((tree / "rtl").glob("*.sv"))
    result = subprocess.run(["iverilog", "-g2012", f"-I{folder}", "-o", str(output)]
                            + [str(path) for path in sources], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return output


# Tap 10 of the toy line, its tree set so that the loop locks at fine 24, and
# 40 C of cooling in standby: the wake search crosses to tap 11.
def wake_arguments():
    parameters = toy_parameters()
    tree, fine, _ = measure.place_lock(parameters, PERIOD, 10)
    step = parameters["fine_ns"][1][1]
    return {"scenario": "relock", "period_ns": PERIOD, "tap": 10, "fine": 24, "k": 21,
            "drift_c": -40.0, **model.tree_arguments(parameters, tree - (24 - fine) * step)}


def preset_arguments():
    parameters = toy_parameters()
    tree, _, _ = measure.place_lock(parameters, PERIOD, 10)
    return {"scenario": "step", "period_ns": PERIOD, "tap": 10, "fine": 40, "k": 21,
            "stop_ns": 1000.0, **model.tree_arguments(parameters, tree)}


# ------------------------------------------------------------------------------
# Code range
# ------------------------------------------------------------------------------

def test_preset_beyond_32_is_clamped_without_failures(tmp_path):
    text, failures = model.run_model(model_copy(tmp_path), preset_arguments())
    assert "step_done = 1" in text
    assert failures == 0


def test_unclamped_preset_fires_the_code_range_assertion(tmp_path):
    text, failures = model.run_model(model_copy(tmp_path, "model_preset_unclamped.patch"),
                              preset_arguments())
    assert failures > 0
    assert "model: code out of range or off the bus, coarse 10 fine 40" in text


# ------------------------------------------------------------------------------
# One tap at a time
# ------------------------------------------------------------------------------

def test_wake_across_a_tap_relocks_without_failures(tmp_path):
    text, failures = model.run_model(model_copy(tmp_path), wake_arguments())
    value, note = measure.lock_figure(text, "relock_ns", "relock", "ns")
    assert note is None and failures == 0
    assert "relock_ns" in text and " coarse 11 " in text.split("relock_ns")[1]
    assert value < 1000.0


def test_two_tap_wake_move_fires_the_one_tap_assertion(tmp_path):
    text, failures = model.run_model(model_copy(tmp_path, "model_wake_two_taps.patch"), wake_arguments())
    assert failures > 0
    assert "model: coarse moved from 10 to 12 after the lock" in text


def test_restart_rearms_the_one_tap_check(tmp_path):
    """Run written low and high after a lock restarts the search from tap 0
    in strides, which must not count as moves after the lock."""
    parameters = toy_parameters()
    arguments = {"scenario": "restart", "period_ns": PERIOD,
                 **model.tree_arguments(parameters, model.corner_tree_ns(parameters))}
    text, failures = model.run_model(model_copy(tmp_path), arguments)
    assert "restart: first lock" in text
    assert "after the restart" in text and "cold_lock_us" in text
    assert failures == 0


def test_missing_fault_patch_fails(tmp_path):
    with pytest.raises(AssertionError):
        model_copy(tmp_path, "no_such_fault.patch")

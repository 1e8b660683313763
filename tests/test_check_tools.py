# ------------------------------------------------------------------------------
# test_check_tools.py    Tests of the tool and kit check
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "check_tools.sh"
TOOLS = ["signoff", "ngspice", "iverilog", "vvp", "verilator", "yosys", "magic", "netgen", "openroad"]


def tool_folder(folder, without=()):
    """A PATH folder holding every tool found here, except those named."""
    folder.mkdir()
    for tool in TOOLS:
        found = shutil.which(tool)
        if tool not in without and found:
            (folder / tool).symlink_to(found)
    (folder / "python3").symlink_to(sys.executable)
    return folder


def check(path=None, **changes):
    environment = dict(os.environ)
    if path is not None:
        environment["PATH"] = str(path)
    for name, value in changes.items():
        if value is None:
            environment.pop(name, None)
        else:
            environment[name] = value
    result = subprocess.run(["/bin/sh", str(SCRIPT)], env=environment, capture_output=True,
                            text=True, timeout=60)
    return result.returncode, result.stdout.splitlines()


def test_all_present_passes_quietly():
    code, lines = check()
    assert (code, lines) == (0, [])


@pytest.mark.parametrize("tool", ["ngspice", "netgen", "openroad", "signoff"])
def test_missing_tool_is_named(tmp_path, tool):
    code, lines = check(tool_folder(tmp_path / "bin", without=[tool]))
    assert code == 1
    assert lines == [f"missing tool: {tool} (not found on PATH)"]


def test_every_missing_tool_is_named(tmp_path):
    code, lines = check(tool_folder(tmp_path / "bin", without=["magic", "verilator"]))
    assert code == 1
    assert lines == ["missing tool: verilator (not found on PATH)",
                     "missing tool: magic (not found on PATH)"]


def test_kit_missing_under_pdk_root(tmp_path):
    # a kit of another name where sky130A should be
    (tmp_path / "nokit" / "libs.tech" / "ngspice").mkdir(parents=True)
    (tmp_path / "nokit" / "libs.tech" / "ngspice" / "sky130.lib.spice").write_text("* empty\n")
    code, lines = check(PDK_ROOT=str(tmp_path))
    assert code == 1
    assert lines == [f"missing kit: sky130A is not under PDK_ROOT ({tmp_path})"]


def test_pdk_root_unset():
    code, lines = check(PDK_ROOT=None)
    assert code == 1
    assert lines == ["missing kit: PDK_ROOT is not set (sky130A is looked up under it)"]


def test_klayout_module_missing(tmp_path):
    # both Pythons fail every import
    folder = tool_folder(tmp_path / "bin")
    (folder / "python3").unlink()
    (folder / "python3").symlink_to(shutil.which("false"))
    code, lines = check(folder, PYTHON_EXE=str(folder / "python3"))
    assert code == 1
    assert lines == ["missing tool: the klayout Python module "
                     "(set PYTHON_EXE to a Python that has it)"]

# ------------------------------------------------------------------------------
# test_net_wiring.py    Known answers of the wiring report
# ------------------------------------------------------------------------------

import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "net_wiring.py")


def run(name):
    path = os.path.join(HERE, "cases", name)
    return subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)


def rows(output):
    table = {}
    for line in output.splitlines()[1:-1]:
        fields = line.split()
        table[fields[0]] = (float(fields[1]), float(fields[2]), fields[-1])
    return table


def test_known_answer():
    result = run("wiring_known.spice")
    table = rows(result.stdout)
    assert table["ref"] == (1.5, 2.5, "ok")
    assert table["fb"] == (0.9, 2.5, "ok")
    assert table["up"] == (2.35, 2.5, "ok")
    assert table["dn"] == (2.3, 2.5, "ok")
    assert set(table) == {"ref", "fb", "up", "dn"}
    assert result.returncode == 0


def test_coupling_counts_on_both_nets():
    result = run("wiring_coupling.spice")
    table = rows(result.stdout)
    assert table["lead_b"] == (0.5, 0.8, "ok")
    assert table["lag_b"] == (0.5, 0.8, "ok")


def test_worst_in_either_order():
    first = run("wiring_worst_first.spice")
    last = run("wiring_worst_last.spice")
    assert first.stdout.splitlines()[-1] == "2 of 2 nets over budget, worst up_b 1.60 fF against 1.00 fF"
    assert last.stdout.splitlines()[-1] == "2 of 2 nets over budget, worst up_pc 1.60 fF against 1.00 fF"
    assert first.returncode == 1 and last.returncode == 1


def test_garbled_value_fails():
    result = run("wiring_garbled.spice")
    assert result.returncode == 2
    assert "line 4: 'one' is not a capacitance" in result.stderr
    assert result.stdout == ""


def test_missing_file_fails():
    result = run("no_such_netlist.spice")
    assert result.returncode == 2
    assert "No such file" in result.stderr


def test_netlist_without_capacitors_fails():
    result = run("wiring_no_capacitors.spice")
    assert result.returncode == 2
    assert "no capacitors" in result.stderr

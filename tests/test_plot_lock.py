# ------------------------------------------------------------------------------
# test_plot_lock.py    Tests of the lock transient plot
# ------------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import plot_lock  # noqa: E402
from waveform import WaveformError, read_waveforms  # noqa: E402

PERIOD = 1250e-12
SUPPLY = 1.71


def ramp_clock(t, start, rise, supply=SUPPLY):
    """Clock whose linear edges of rise seconds begin at start + k * PERIOD."""
    phase = np.mod(t - start, PERIOD)
    rising = np.clip(phase / rise, 0, 1)
    falling = np.clip((phase - PERIOD / 2) / rise, 0, 1)
    return supply * (rising - falling)


def write_run(folder, supply=SUPPLY, record=True):
    t = np.arange(0, 40 * PERIOD, 2e-12)
    clk_in = ramp_clock(t, 100e-12, 40e-12, supply)
    # clk_fb begins its slow edge 140 ps before clk_in's: at half supply it
    # crosses 150 - 20 - 140 = -10 ps from clk_in
    clk_fb = ramp_clock(t, 100e-12 - 140e-12, 300e-12, supply)
    code = np.where(t > 20 * PERIOD, 331.0, 330.0)
    path = folder / "settling.txt"
    rows = np.column_stack([t, clk_in, clk_fb, code])
    np.savetxt(path, rows, header="time v(clk_in) v(clk_fb) v(code_mon)", comments="")
    if record:
        (folder / "settling_start.json").write_text(json.dumps({"vdd": supply}))
    return path


def test_errors_at_half_the_run_supply(tmp_path):
    path = write_run(tmp_path)
    level = plot_lock.run_supply(path) / 2
    assert level == pytest.approx(SUPPLY / 2)
    waves = read_waveforms(path, ["v(clk_in)", "v(clk_fb)"])
    edges, errors = plot_lock.lock_errors(waves, level, 2 * PERIOD)
    assert len(edges) == len(errors) > 30
    # a fixed 0.9 V would read -3.2 ps here
    assert errors.mean() * 1e12 == pytest.approx(-10.0, abs=0.3)


def test_supply_given_overrides_the_record(tmp_path):
    path = write_run(tmp_path, supply=1.89)
    assert plot_lock.run_supply(path, 1.89) == pytest.approx(1.89)
    assert plot_lock.run_supply(path) == pytest.approx(1.89)


def test_plot_written(tmp_path):
    path = write_run(tmp_path)
    output = tmp_path / "lock.png"
    assert plot_lock.main([str(path), "--out", str(output)]) == 0
    assert output.stat().st_size > 1000


def test_missing_supply_fails(tmp_path):
    path = write_run(tmp_path, record=False)
    with pytest.raises(WaveformError):
        plot_lock.run_supply(path)
    assert plot_lock.main([str(path), "--out", str(tmp_path / "lock.png")]) == 1


def test_garbled_supply_fails(tmp_path):
    path = write_run(tmp_path)
    (tmp_path / "settling_start.json").write_text(json.dumps({"vdd": "high"}))
    with pytest.raises(WaveformError):
        plot_lock.run_supply(path)
    (tmp_path / "settling_start.json").write_text(json.dumps({"vdd": 18.0}))
    with pytest.raises(WaveformError):
        plot_lock.run_supply(path)


def test_missing_waveform_fails(tmp_path):
    (tmp_path / "settling_start.json").write_text(json.dumps({"vdd": SUPPLY}))
    assert plot_lock.main([str(tmp_path / "settling.txt"), "--out", str(tmp_path / "lock.png")]) == 1

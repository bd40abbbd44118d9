"""Bypass time constant, one-shot length and injection: synthetic records with known answers."""

import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bypass  # noqa: E402
from waves import MeasureError  # noqa: E402

STEP = 50e-12
STOP = 620e-9
SUPPLY = 1.8
DIODE = 0.72
KICK_AT = 100e-9
RESET_AT = 300e-9
ENABLE_AT = 400e-9

# both pins cross half the supply halfway up their 100 ps ramps
RESET_EDGE = RESET_AT + 50e-12
ENABLE_EDGE = ENABLE_AT + 50e-12


def ramp(time, at, rising=True):
    level = np.clip((time - at) / 100e-12, 0, 1)
    return SUPPLY * (level if rising else 1 - level)


def record(tau=7e-9, kick=11e-3, pulse=90e-9, reset_step=0.05e-3, release_step=-0.1e-3,
           stop=STOP, enable_rises=True, bypass_during_reset=True, closes=True):
    """The bench's five vectors: enable, rst_n, gate, gate error and bypass gate."""
    time = np.arange(0.0, stop, STEP)
    enable = ramp(time, ENABLE_AT, rising=enable_rises)
    rst_n = ramp(time, RESET_AT)

    released = ENABLE_EDGE + pulse
    error = np.where(time < RESET_EDGE, 0.0, reset_step)
    error = error + np.where(time < released, 0.0, release_step)
    kicked = np.where(time < KICK_AT, 0.0, kick * np.exp(-(time - KICK_AT) / tau))
    gate = DIODE + kicked + error

    closed = np.where(time < RESET_EDGE, 1.0 if bypass_during_reset else 0.0, 0.0)
    if closes:
        closed = np.where((time > ENABLE_EDGE + 0.3e-9) & (time < released), 1.0, closed)
    return time, enable, rst_n, gate, error, SUPPLY * closed


def test_known_figures():
    result = bypass.measure(*record())
    assert result["tau"] == pytest.approx(7e-9, abs=0.06e-9)
    assert result["pulse"] == pytest.approx(90e-9, abs=0.06e-9)
    assert result["injection_reset"] == pytest.approx(0.05e-3, abs=1e-7)
    assert result["injection"] == pytest.approx(-0.1e-3, abs=1e-7)


def test_slow_and_fast_recoveries_are_told_apart():
    slow = bypass.measure(*record(tau=14e-9))["tau"]
    fast = bypass.measure(*record(tau=3.5e-9))["tau"]
    assert slow == pytest.approx(4 * fast, rel=0.03)


def test_a_negative_kick_gives_the_same_time_constant():
    assert bypass.measure(*record(kick=-11e-3))["tau"] == pytest.approx(7e-9, abs=0.06e-9)


def test_a_long_pulse():
    assert bypass.measure(*record(pulse=140e-9))["pulse"] == pytest.approx(140e-9, abs=0.06e-9)


def test_a_pulse_that_runs_off_the_record_fails():
    with pytest.raises(MeasureError, match="record ends"):
        bypass.measure(*record(pulse=180e-9))


def test_a_bypass_that_never_closes_after_enable_fails():
    with pytest.raises(MeasureError, match="never rises"):
        bypass.measure(*record(closes=False))


def test_a_bypass_open_during_reset_fails():
    with pytest.raises(MeasureError, match="rst_n is low"):
        bypass.measure(*record(bypass_during_reset=False))


def test_a_falling_enable_fails():
    with pytest.raises(MeasureError, match="enable"):
        bypass.measure(*record(enable_rises=False))


def test_no_kick_fails():
    with pytest.raises(MeasureError, match="kick"):
        bypass.measure(*record(kick=0.0))


def test_a_gate_that_does_not_recover_fails():
    with pytest.raises(MeasureError, match="recover"):
        bypass.measure(*record(tau=1e-6))


# the script as the bench runs it

def write(path, columns):
    time = columns[0]
    table = np.column_stack([block for vector in columns[1:] for block in (time, vector)])
    np.savetxt(path, table, fmt="%.10e")


def run_main(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "bypass.py"),
                           "--folder", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_the_script_prints_every_figure(tmp_path):
    write(tmp_path / "bypass.txt", record(tau=8e-9, pulse=100e-9))
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    found = {name.strip(): float(value) for name, value in
             (line.split("=") for line in result.stdout.splitlines())}
    assert found["tau_ns"] == pytest.approx(8, abs=0.06)
    assert found["pulse_ns"] == pytest.approx(100, abs=0.06)
    assert found["pulse_over_tau"] == pytest.approx(12.5, abs=0.1)
    assert found["injection_reset_mv"] == pytest.approx(0.05, abs=1e-4)
    assert found["injection_mv"] == pytest.approx(-0.1, abs=1e-4)


@pytest.mark.parametrize("text", ["", "0 1 2\n3 4 5\n", "0 0 0 0 0 0 0 0 0 0\n1 nan 1 0 1 0 1 0 1 0\n"])
def test_a_garbled_record_fails(tmp_path, text):
    (tmp_path / "bypass.txt").write_text(text)
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "tau_ns" not in result.stdout


def test_a_missing_record_fails(tmp_path):
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_no_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "bypass.py")], cwd=ROOT,
                            capture_output=True, text=True, timeout=60, env=environment)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr

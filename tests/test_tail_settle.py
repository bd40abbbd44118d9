"""Tail gate error and frequency drift: synthetic settle records with known answers, and broken ones."""

import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import tail_settle  # noqa: E402
from waves import MeasureError  # noqa: E402

STEP = 20e-12
STOP = 1010e-9
ENABLE_AT = 5e-9
SUPPLY = 1.8
TANK_HZ = 2.44e9

# enable crosses half the supply halfway up its 100 ps ramp
ENABLED_AT = ENABLE_AT + 50e-12


def after(delay):
    return ENABLED_AT + delay


def record(stop=STOP, release=100e-9, error=None, frequency=None, closes=True, ripple=2e-3,
           enable_rises=True, dies_at=None):
    """The bench's four vectors: enable, tank swing, gate error and bypass gate.

    error and frequency are functions of time; the swing's phase is the running integral of
    frequency, and the gate error carries a ripple at twice the carrier on top of error.
    """
    time = np.arange(0.0, stop, STEP)
    ramp = np.clip((time - ENABLE_AT) / 100e-12, 0, 1)
    enable = SUPPLY * (ramp if enable_rises else 1 - ramp)

    hertz = np.full_like(time, TANK_HZ) if frequency is None else frequency(time)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum((hertz[1:] + hertz[:-1]) / 2) * STEP))
    swing = 1.2 * np.sin(phase + 0.3)
    if dies_at is not None:
        swing = np.where(time < dies_at, swing, 0.0)

    base = np.zeros_like(time) if error is None else error(time)
    gate_error = base + ripple * np.sin(2 * phase)

    bypass = np.zeros_like(time)
    if closes:
        closed = np.clip((time - after(0.5e-9)) / 200e-12, 0, 1)
        if release is not None:
            closed = closed * np.clip((after(release) + 100e-12 - time) / 200e-12, 0, 1)
        bypass = SUPPLY * closed
    return time, enable, swing, gate_error, bypass


def step_in_time(before, at, later):
    return lambda time: np.where(time < at, before, later)


def test_known_gate_error_drift_and_release():
    result = tail_settle.measure(*record(
        error=step_in_time(0.0, after(100e-9), 0.3e-3),
        frequency=step_in_time(TANK_HZ * 1.002, after(500e-9), TANK_HZ)))
    assert result["gate_error"] == pytest.approx(0.3e-3, abs=0.02e-3)
    assert result["drift"] == pytest.approx(0.002, abs=1e-5)
    assert result["frequency"] == pytest.approx(TANK_HZ, rel=1e-5)
    assert result["release"] == pytest.approx(100e-9, abs=0.02e-9)


def test_signs_are_kept():
    result = tail_settle.measure(*record(
        error=step_in_time(0.0, after(100e-9), -0.4e-3),
        frequency=step_in_time(TANK_HZ * 0.997, after(500e-9), TANK_HZ)))
    assert result["gate_error"] == pytest.approx(-0.4e-3, abs=0.02e-3)
    assert result["drift"] == pytest.approx(-0.003, abs=1e-5)


def test_gate_error_is_read_from_150_ns():
    # 1 mV until 140 ns, 0.2 mV from 140 to 170 ns, 5 mV after
    def error(time):
        return np.select([time < after(140e-9), time < after(170e-9)], [1e-3, 0.2e-3], 5e-3)
    result = tail_settle.measure(*record(error=error))
    assert result["gate_error"] == pytest.approx(0.2e-3, abs=0.02e-3)


def test_decaying_gate_error_is_averaged_over_its_window():
    # 2 mV at release, decaying with 40 ns: the mean from 150 to 160 ns is known in closed form
    tau = 40e-9
    error = lambda time: np.where(time < after(100e-9), 0.0,  # noqa: E731
                                  2e-3 * np.exp(-(time - after(100e-9)) / tau))
    expected = 2e-3 * tau / 10e-9 * (np.exp(-50e-9 / tau) - np.exp(-60e-9 / tau))
    result = tail_settle.measure(*record(error=error, ripple=0.0))
    assert result["gate_error"] == pytest.approx(expected, rel=1e-3)


def test_settled_frequency_is_read_just_before_1_us():
    # 2.44 GHz until 900 ns after enable, then 2.45 GHz: the late window sees only the latter
    result = tail_settle.measure(*record(
        frequency=step_in_time(TANK_HZ, after(900e-9), 2.45e9)))
    assert result["frequency"] == pytest.approx(2.45e9, rel=1e-5)
    assert result["drift"] == pytest.approx(TANK_HZ / 2.45e9 - 1, abs=1e-5)


def test_a_bypass_still_closed_at_150_ns_fails():
    with pytest.raises(MeasureError, match="still closed"):
        tail_settle.measure(*record(release=160e-9))


def test_a_bypass_that_never_releases_fails():
    with pytest.raises(MeasureError, match="never releases"):
        tail_settle.measure(*record(release=None))


def test_a_bypass_that_never_closes_fails():
    with pytest.raises(MeasureError, match="never closes"):
        tail_settle.measure(*record(closes=False))


def test_a_falling_enable_fails():
    with pytest.raises(MeasureError, match="enable"):
        tail_settle.measure(*record(enable_rises=False))


def test_a_short_record_fails():
    with pytest.raises(MeasureError, match="short of"):
        tail_settle.measure(*record(stop=900e-9))


def test_an_oscillator_that_dies_fails():
    with pytest.raises(MeasureError, match="crossings"):
        tail_settle.measure(*record(dies_at=after(600e-9)))


# the script as the bench runs it

def write(path, columns):
    time = columns[0]
    table = np.column_stack([block for vector in columns[1:] for block in (time, vector)])
    np.savetxt(path, table, fmt="%.10e")


def run_main(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "tail_settle.py"),
                           "--folder", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines())}


def settled_record(gate_mv, drift):
    return record(error=step_in_time(0.0, after(100e-9), gate_mv * 1e-3),
                  frequency=step_in_time(TANK_HZ * (1 + drift), after(500e-9), TANK_HZ))


@pytest.mark.parametrize("code0, code31", [((0.2, 0.0005), (-0.4, -0.0008)),
                                           ((-0.4, -0.0008), (0.2, 0.0005))])
def test_the_worst_code_is_printed_as_a_magnitude(tmp_path, code0, code31):
    write(tmp_path / "tail_settle_code0.txt", settled_record(*code0))
    write(tmp_path / "tail_settle_code31.txt", settled_record(*code31))
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["gate_error_code0_mv"] == pytest.approx(code0[0], abs=0.02)
    assert found["gate_error_code31_mv"] == pytest.approx(code31[0], abs=0.02)
    assert found["drift_code0_pct"] == pytest.approx(code0[1] * 100, abs=0.001)
    assert found["drift_code31_pct"] == pytest.approx(code31[1] * 100, abs=0.001)
    assert found["gate_error_mv"] == pytest.approx(0.4, abs=0.02)
    assert found["drift_pct"] == pytest.approx(0.08, abs=0.001)
    assert found["release_code0_ns"] == pytest.approx(100, abs=0.05)


def test_a_missing_file_fails(tmp_path):
    write(tmp_path / "tail_settle_code0.txt", settled_record(0.1, 0.0001))
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "gate_error_mv" not in result.stdout


@pytest.mark.parametrize("text", [
    "",
    "time enable\n1 2\n",
    "0 0 0 0 0 0 0 0\n1e-12 nan 1e-12 0 1e-12 0 1e-12 1.8\n",
    "0 0 0 0 0 0\n1e-12 0 1e-12 0 1e-12 0\n",
])
def test_a_garbled_file_fails(tmp_path, text):
    write(tmp_path / "tail_settle_code0.txt", settled_record(0.1, 0.0001))
    (tmp_path / "tail_settle_code31.txt").write_text(text)
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "gate_error_mv" not in result.stdout


def test_no_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "tail_settle.py")], cwd=ROOT,
                            capture_output=True, text=True, timeout=60, env=environment)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from waves import (MeasureError, crossings, envelope_spread, frequency, read_wrdata,  # noqa: E402
                   time_to_swing)


def sine(f, stop=100e-9, step=2e-12, amplitude=1.0):
    time = np.arange(0, stop, step)
    return time, amplitude * np.sin(2 * np.pi * f * time)


def write_wrdata(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


# crossings and frequency

def test_frequency_of_known_sine():
    time, signal = sine(2.44e9)
    assert frequency(time, signal, 10e-9, 90e-9) == pytest.approx(2.44e9, rel=1e-5)


def test_frequency_tells_close_tones_apart():
    time, low = sine(2.42e9)
    _, high = sine(2.46e9)
    assert frequency(time, low, 10e-9, 90e-9) < frequency(time, high, 10e-9, 90e-9)


def test_rising_and_falling_crossings_differ_by_half_a_period():
    time, signal = sine(1e9, stop=10e-9)
    rising = crossings(time, signal, rising=True)
    falling = crossings(time, signal, rising=False)
    assert rising[0] == pytest.approx(1e-9, abs=1e-13)
    assert falling[0] == pytest.approx(0.5e-9, abs=1e-13)


def test_frequency_needs_enough_periods():
    time, signal = sine(1e9, stop=5e-9)
    with pytest.raises(MeasureError):
        frequency(time, signal, 0, 5e-9)


# time to swing

def growing(time, start, rise, final=1.0, f=2.5e9):
    envelope = final * np.clip((time - start) / rise, 0, 1)
    return envelope * np.sin(2 * np.pi * f * time)


def test_time_to_swing_of_a_ramped_envelope():
    time = np.arange(0, 100e-9, 2e-12)
    signal = growing(time, 5e-9, 20e-9)
    # the envelope passes 0.6 at 5 + 12 ns; the first peak above it follows within half a period
    delay = time_to_swing(time, signal, 0.6, 5e-9)
    assert 12e-9 <= delay <= 12.3e-9


def test_time_to_swing_orders_slow_and_fast_starts():
    time = np.arange(0, 100e-9, 2e-12)
    slow = time_to_swing(time, growing(time, 5e-9, 40e-9), 0.6, 5e-9)
    fast = time_to_swing(time, growing(time, 5e-9, 10e-9), 0.6, 5e-9)
    assert fast < slow
    assert slow == pytest.approx(4 * fast, rel=0.05)


def test_a_dip_below_the_threshold_restarts_the_clock():
    time = np.arange(0, 100e-9, 2e-12)
    envelope = np.where((time > 30e-9) & (time < 35e-9), 0.3, 1.0) * (time > 5e-9)
    delay = time_to_swing(time, envelope * np.sin(2 * np.pi * 2.5e9 * time), 0.6, 5e-9)
    assert 35e-9 - 5e-9 <= delay <= 35.3e-9 - 5e-9


def test_a_swing_that_never_arrives_fails():
    time = np.arange(0, 50e-9, 2e-12)
    with pytest.raises(MeasureError):
        time_to_swing(time, 0.5 * np.sin(2 * np.pi * 2.5e9 * time), 0.6, 5e-9)


# envelope

def test_envelope_spread_of_a_modulated_sine():
    # peaks between 0.9 and 1.1 around a mean of 1.0
    time = np.arange(0, 100e-9, 2e-12)
    signal = (1 + 0.1 * np.sin(2 * np.pi * 50e6 * time)) * np.sin(2 * np.pi * 2.5e9 * time)
    assert envelope_spread(time, signal, 40e-9, 100e-9) == pytest.approx(0.2, abs=0.005)


def test_envelope_spread_of_a_settled_sine_is_small():
    time = np.arange(0, 100e-9, 2e-12)
    signal = growing(time, 5e-9, 20e-9)
    assert envelope_spread(time, signal, 40e-9, 100e-9) < 1e-3


def test_envelope_spread_reads_only_its_window():
    # still rising before 50 ns, flat after
    time = np.arange(0, 100e-9, 2e-12)
    signal = growing(time, 5e-9, 45e-9)
    assert envelope_spread(time, signal, 60e-9, 100e-9) < 1e-3
    assert envelope_spread(time, signal, 20e-9, 100e-9) > 0.3


def test_envelope_spread_needs_enough_peaks():
    time = np.arange(0, 100e-9, 2e-12)
    with pytest.raises(MeasureError):
        envelope_spread(time, np.sin(2 * np.pi * 2.5e9 * time), 99e-9, 100e-9)


# files

def test_read_wrdata_splits_columns(tmp_path):
    time = np.linspace(0, 1, 5)
    write_wrdata(tmp_path / "a.txt", time, time * 2, time * 3)
    read_time, vectors = read_wrdata(tmp_path / "a.txt", ["two", "three"])
    assert np.allclose(vectors["three"], 3 * read_time)


@pytest.mark.parametrize("text", ["", "1 2 3\n4 5 6\n", "0 1\nnan 2\n", "0 a\n1 b\n"])
def test_read_wrdata_refuses_garbled_files(tmp_path, text):
    (tmp_path / "bad.txt").write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "bad.txt", ["swing"])


def test_read_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.txt", ["swing"])


# startup post script

def run_startup(folder):
    return subprocess.run(
        [sys.executable, os.path.join(ROOT, "benches", "startup.py"), "--enable", "5e-9",
         "--folder", str(folder)], capture_output=True, text=True)


def test_startup_script_prints_both_codes(tmp_path):
    time = np.arange(0, 80e-9, 2e-12)
    write_wrdata(tmp_path / "startup_code0.txt", time, growing(time, 5e-9, 20e-9))
    write_wrdata(tmp_path / "startup_code31.txt", time, growing(time, 5e-9, 40e-9, f=2.1e9))
    result = run_startup(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert 12.0 <= float(figures["t600_code0_ns"]) <= 12.3
    assert 24.0 <= float(figures["t600_code31_ns"]) <= 24.3


def figures_of(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines())}


@pytest.mark.parametrize("wobbly", [0, 31])
def test_startup_script_prints_the_worse_envelope(tmp_path, wobbly):
    time = np.arange(0, 80e-9, 2e-12)
    for code in (0, 31):
        depth = 0.05 if code == wobbly else 0.01
        envelope = 1 + depth * np.sin(2 * np.pi * 100e6 * time)
        write_wrdata(tmp_path / f"startup_code{code}.txt", time,
                     envelope * growing(time, 5e-9, 20e-9))
    result = run_startup(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures[f"envelope_code{wobbly}_pct"] == pytest.approx(10, abs=0.5)
    assert figures[f"envelope_code{31 - wobbly}_pct"] == pytest.approx(2, abs=0.2)
    assert figures["envelope_pct"] == figures[f"envelope_code{wobbly}_pct"]


def test_startup_script_fails_on_a_missing_record(tmp_path):
    time = np.arange(0, 80e-9, 2e-12)
    write_wrdata(tmp_path / "startup_code0.txt", time, growing(time, 5e-9, 20e-9))
    result = run_startup(tmp_path)
    assert result.returncode != 0
    assert "startup_code31" in result.stderr
    assert result.stdout == ""

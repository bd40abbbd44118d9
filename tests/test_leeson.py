"""Tests of the noise bench's post script, benches/leeson.py."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "leeson.py"
KT = 1.380649e-23 * 300.0
TAIL_WEIGHT = 0.72051  # 64 / (9 pi^2), both pairs commutating, typed from the derivation

# Case worked by hand: f0 2.5 GHz, 1 V, Rp 400 ohm, Q 5, F 4 + 2 at 300 K.
# Psig = 1/800 W and (f0 / (2 Q 1 MHz))^2 = 62500, so
# L = 10 log10(2 * 6 * 4.141947e-21 / 1.25e-3 * 62501) = -116.0464 dBc/Hz.
KNOWN_DBC = -116.0464


def write_code(folder, code, f0=2.5e9, amplitude=1.0, f_core=4.0, f_tail=2.0, q=5.0,
               g_rest=2e-3, g_loss=0.5e-3, f_ac=None, pmos_share=1.0, tail_share=1.0,
               tail_fixture_offset=0.0):
    f_ac = f0 if f_ac is None else f_ac
    rp = 1 / (g_rest + g_loss)
    y11_re = 2 * g_loss
    y21_re = 21e-3
    y_total_re = g_rest + (y11_re - y21_re) / 2
    f_low, f_high = 0.99 * f_ac, 1.01 * f_ac
    slope = 2 * q / (2 * math.pi * f_ac * rp)
    half_step = slope * 2 * math.pi * (f_high - f_low) / 2
    current_total = f_core * 4 * KT / rp
    current_core = current_total - 4 * KT * g_rest
    values = {
        "f_ac": f_ac, "window_start": 32e-9, "temperature_c": 26.85,
        "f_low": f_low, "f_high": f_high,
        "y_total_re": y_total_re, "y_total_im_low": -half_step, "y_total_im": 0.0,
        "y_total_im_high": half_step,
        "y11_re": y11_re, "y11_im": 0.013, "y21_re": y21_re, "y21_im": -0.004,
        "gm_tail": -0.03,
        "noise_tank": math.sqrt(current_total) / abs(y_total_re),
        "noise_core": 2 * math.sqrt(current_core),
        "noise_tail": math.sqrt(f_tail * 4 * KT / rp / TAIL_WEIGHT),
        "y_cm_re": 0.03, "y_cm_im": 0.06,
        "y_pmos_re": 0.03 * pmos_share, "y_pmos_im": 0.06 * pmos_share,
        "tail_share_re": 0.6 * tail_share, "tail_share_im": -0.8 * tail_share,
        "tail_dc": 0.57, "tail_fixture_dc": 0.57 + tail_fixture_offset,
    }
    lines = [f"{name} {value:.9e}" for name, value in values.items()]
    (folder / f"noise_code{code}.txt").write_text("\n".join(lines) + "\n")

    time = np.arange(0, 40e-9, 2e-12)
    swing = amplitude * np.sin(2 * math.pi * f0 * time + 0.3)
    np.savetxt(folder / f"noise_code{code}_tran.txt", np.column_stack([time, swing]))


def write_checks(folder, poly_ratio=1.0):
    values = {
        "temperature_c": 26.85,
        "z_poly": 20000.0, "noise_poly": math.sqrt(poly_ratio * 4 * KT * 20000.0),
        "z_coil": 7.5, "noise_coil": math.sqrt(4 * KT * 7.5),
    }
    text = "".join(f"{name} {value:.9e}\n" for name, value in values.items())
    (folder / "noise_checks.txt").write_text(text)


def write_all(folder, changes=None):
    changes = changes or {}
    for code in (0, 16, 31):
        write_code(folder, code, **changes.get(code, {}))
    write_checks(folder)


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result.returncode, figures


def test_known_answer(tmp_path):
    write_all(tmp_path)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["pn_1mhz_dbc"] == pytest.approx(KNOWN_DBC, abs=0.01)
    assert figures["f_core"] == pytest.approx(4.0, rel=1e-3)
    assert figures["f_total"] == pytest.approx(6.0, rel=1e-3)
    assert figures["q_tank_code16"] == pytest.approx(5.0, rel=1e-3)
    assert figures["rp_code16_ohm"] == pytest.approx(400.0, rel=1e-3)
    assert figures["amp_code16_v"] == pytest.approx(1.0, rel=1e-3)
    assert figures["f0_code16_ghz"] == pytest.approx(2.5, rel=1e-4)
    assert figures["gm_tail_ms"] == pytest.approx(30.0, rel=1e-3)
    assert figures["f_tail"] == pytest.approx(2.0, rel=1e-3)
    assert figures["pmos_share"] == pytest.approx(1.0, rel=1e-3)
    assert figures["tank_noise_ratio"] == pytest.approx(1.0, rel=1e-3)
    assert figures["noise_ratio_poly"] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("worst, other", [(0, 31), (31, 0)])
def test_worst_code_in_both_orders(tmp_path, worst, other):
    # Half the swing costs 6.02 dB and F 5 against 6 gains 0.79 dB
    write_all(tmp_path, {worst: {"amplitude": 0.5, "f_core": 3.0}})
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["pn_1mhz_dbc"] == pytest.approx(-110.8176, abs=0.01)
    assert figures[f"pn_code{worst}_dbc"] == figures["pn_1mhz_dbc"]
    assert figures[f"pn_code{other}_dbc"] == pytest.approx(KNOWN_DBC, abs=0.01)
    assert figures["f_core"] == pytest.approx(3.0, rel=1e-3)
    assert figures["f_total"] == pytest.approx(5.0, rel=1e-3)


def test_nmos_pair_alone_carries_the_tail(tmp_path):
    # With no pmos share the tail term is a quarter, 0.5, so F is 4.5 and
    # L = KNOWN_DBC + 10 log10(4.5 / 6) = -117.2958 dBc/Hz
    write_all(tmp_path, {code: {"pmos_share": 0.0} for code in (0, 16, 31)})
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["f_tail"] == pytest.approx(0.5, rel=1e-3)
    assert figures["pn_1mhz_dbc"] == pytest.approx(-117.2958, abs=0.01)


def test_tail_capacitor_share(tmp_path):
    # Half the tail's short-circuit current reaches the pairs, so the tail term is a quarter,
    # 0.5, and L = KNOWN_DBC + 10 log10(4.5 / 6) = -117.2958 dBc/Hz
    write_all(tmp_path, {code: {"tail_share": 0.5} for code in (0, 16, 31)})
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["tail_share"] == pytest.approx(0.5, rel=1e-3)
    assert figures["f_tail"] == pytest.approx(0.5, rel=1e-3)
    assert figures["f_tail_held"] == pytest.approx(2.0, rel=1e-3)
    assert figures["pn_1mhz_dbc"] == pytest.approx(-117.2958, abs=0.01)


@pytest.mark.parametrize("share", [0.0, 3.0])
def test_tail_share_out_of_range(tmp_path, share):
    write_all(tmp_path, {31: {"tail_share": share}})
    assert run(tmp_path)[0] != 0


@pytest.mark.parametrize("offset", [0.02, -0.02])
def test_tail_fixture_off_the_vco_tail(tmp_path, offset):
    write_all(tmp_path, {16: {"tail_fixture_offset": offset}})
    code, figures = run(tmp_path)
    assert code != 0
    assert "pn_1mhz_dbc" not in figures


def test_tail_fixture_within_a_few_millivolts(tmp_path):
    write_all(tmp_path, {16: {"tail_fixture_offset": 0.004}})
    assert run(tmp_path)[0] == 0


def test_missing_code_file(tmp_path):
    write_all(tmp_path)
    (tmp_path / "noise_code16.txt").unlink()
    code, figures = run(tmp_path)
    assert code != 0
    assert "pn_1mhz_dbc" not in figures


def test_missing_waveform(tmp_path):
    write_all(tmp_path)
    (tmp_path / "noise_code31_tran.txt").unlink()
    assert run(tmp_path)[0] != 0


def test_missing_checks(tmp_path):
    write_all(tmp_path)
    (tmp_path / "noise_checks.txt").unlink()
    assert run(tmp_path)[0] != 0


@pytest.mark.parametrize("old, new", [
    ("y11_re ", "y11_re abc\nignored "),
    ("noise_tail ", "noise_tail nan\nignored "),
    ("gm_tail ", "gm_tail 1 2\nignored "),
    ("tail_share_re ", "tail_share_re inf\nignored "),
    ("f_ac ", "f_ac 1e9\nf_ac "),
])
def test_garbled_values(tmp_path, old, new):
    write_all(tmp_path)
    path = tmp_path / "noise_code0.txt"
    text = path.read_text()
    start = text.index(old)
    end = text.index("\n", start)
    path.write_text(text[:start] + new + text[start + len(old):end] + text[end:])
    assert run(tmp_path)[0] != 0


def test_missing_key(tmp_path):
    write_all(tmp_path)
    path = tmp_path / "noise_code0.txt"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("noise_core")]
    path.write_text("\n".join(lines) + "\n")
    assert run(tmp_path)[0] != 0


def test_garbled_waveform(tmp_path):
    write_all(tmp_path)
    (tmp_path / "noise_code0_tran.txt").write_text("0 0 0\n1e-12 0.1 0.2\n")
    assert run(tmp_path)[0] != 0


def test_silent_resistor(tmp_path):
    write_all(tmp_path)
    write_checks(tmp_path, poly_ratio=0.0)
    assert run(tmp_path)[0] != 0


def test_small_signal_off_frequency(tmp_path):
    write_all(tmp_path, {16: {"f_ac": 2.55e9}})
    assert run(tmp_path)[0] != 0


def test_falling_susceptance(tmp_path):
    write_all(tmp_path, {0: {"q": -5.0}})
    assert run(tmp_path)[0] != 0


def test_no_folder_set(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0

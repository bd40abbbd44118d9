import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import model_fit  # noqa: E402
import model  # noqa: E402
import search_bench  # noqa: E402

F = 2.4e9


def record(signal, periods=6, points=200):
    time = np.arange(periods * points + 1) / (points * F)
    return time, signal(time)


# phasors
def test_phasor_of_a_sine_and_a_cosine():
    time, values = record(lambda t: 0.7 * np.sin(2 * np.pi * F * t) + 0.2 * np.cos(3 * 2 * np.pi * F * t))
    result = model_fit.phasors(time, values, F, (1, 3))
    assert result[1] == pytest.approx(-0.7j, abs=1e-6)
    assert result[3] == pytest.approx(0.2, abs=1e-6)


def test_phasor_uses_whole_periods_only():
    time, values = record(lambda t: np.sin(2 * np.pi * F * t), periods=6)
    time, values = time[:-37], values[:-37]
    assert abs(model_fit.phasors(time, values, F, (1,))[1]) == pytest.approx(1.0, rel=1e-3)


def test_admittance_of_a_capacitor_reads_its_capacitance():
    c = 800e-15
    time, v = record(lambda t: 1.2 * np.sin(2 * np.pi * F * t))
    current = c * 1.2 * 2 * np.pi * F * np.cos(2 * np.pi * F * time)
    y = model_fit.phasors(time, current, F, (1,))[1] / model_fit.phasors(time, v, F, (1,))[1]
    assert y.imag / (2 * np.pi * F) == pytest.approx(c, rel=1e-4)
    assert abs(y.real) < 1e-9


def test_ragged_or_uneven_record_fails():
    time, values = record(lambda t: np.sin(2 * np.pi * F * t))
    with pytest.raises(model_fit.FitError):
        model_fit.phasors(time, values[:-1], F, (1,))
    uneven = time.copy()
    uneven[10] += 1e-13
    with pytest.raises(model_fit.FitError):
        model_fit.phasors(uneven, values, F, (1,))
    with pytest.raises(model_fit.FitError):
        model_fit.phasors(time[:50], values[:50], F, (1,))


# coil
def test_coil_admittance_of_a_bare_inductor():
    coil = {"ls": 3.73e-9, "rs": 0.0, "rs_tc1": 0.0, "cs": 0.0, "cox": 1e-30, "csi": 1e-30, "rsi": 1e30}
    omega = 2 * math.pi * F
    y = model_fit.coil_admittance(coil, omega, 27.0)
    assert y.imag == pytest.approx(-1 / (omega * 3.73e-9), rel=1e-9)
    assert y.real == pytest.approx(0.0, abs=1e-12)


def test_coil_resistance_rises_with_temperature():
    coil = {"ls": 3.73e-9, "rs": 4.0, "rs_tc1": 0.0035, "cs": 0.0, "cox": 1e-30, "csi": 1e-30, "rsi": 1e30}
    omega = 2 * math.pi * F
    cold = model_fit.coil_admittance(coil, omega, -40.0).real
    hot = model_fit.coil_admittance(coil, omega, 85.0).real
    assert hot > cold
    assert hot / cold == pytest.approx((1 + 0.0035 * 58) / (1 - 0.0035 * 67), rel=1e-2)


def test_coil_elements_read_from_the_generated_coil():
    coil = model_fit.coil_elements(os.path.join(model_fit.ROOT, "analog", "abelia_coil.spice"), 27.0)
    assert coil["ls"] == pytest.approx(3.73e-9)
    assert coil["rs"] > 0 and coil["rs_tc1"] > 0


def test_coil_elements_fail_on_a_garbled_coil(tmp_path):
    path = tmp_path / "coil.spice"
    path.write_text(".subckt abelia_coil a b vss\nLs a mid 3.73e-09\n.ends\n")
    with pytest.raises(model_fit.FitError):
        model_fit.coil_elements(path, 27.0)


# decks
def test_tank_without_coil_drops_the_coil_and_brings_out_the_tank():
    text = model_fit.tank_without_coil((model_fit.ROOT / "analog/abelia_vco.spice").read_text())
    assert ".subckt abelia_tank_fixture tank_p tank_n vdd" in text
    assert "xcoil" not in text and "abelia_coil" not in text


def test_tank_without_coil_fails_on_another_top():
    with pytest.raises(model_fit.FitError):
        model_fit.tank_without_coil(".subckt other a b\n.ends\n")


def test_corner_deck_puts_the_corner_in(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt abelia_core a b\n.ends\n")
    deck = "title\n.lib /x/sky130.lib.spice tt\n.include analog/abelia_core.spice\n" \
           ".include analog/abelia_vco.spice\n.model m d_cosim simulation=\"$ROOT/build/x.so\"\n.end\n"
    text = model_fit.corner_deck(deck, tmp_path / "header.spice", netlist)
    assert f".include {tmp_path / 'header.spice'}" in text
    assert "abelia_core.spice" not in text
    assert f".include {model_fit.ROOT / 'analog/abelia_vco.spice'}" in text
    assert "$ROOT" not in text and str(model_fit.ROOT) + "/build/x.so" in text


def test_corner_deck_without_a_lib_line_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    with pytest.raises(model_fit.FitError):
        model_fit.corner_deck("title\n.end\n", tmp_path / "header.spice", netlist)


def test_missing_signoff_variables_fail(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(model_fit.FitError):
        model_fit.corner_files()


# window counts
def test_model_count_of_a_2_cycle_window():
    assert search_bench.model_count(2.44e9, 2) == pytest.approx(9.53125)
    assert search_bench.model_count(2.44e9, 64) == pytest.approx(305.0)


def test_count_error_takes_the_worst_window_in_either_order():
    table = {16: {"f": 2.44e9}, 8: {"f": 2.72e9}}
    records = [(16, 9, True), (8, 12, False)]
    errors = search_bench.count_errors(records, table, 2)
    assert errors == pytest.approx([0.53125, 1.375])
    assert max(search_bench.count_errors(records[::-1], table, 2)) == pytest.approx(1.375)


# bank weights
def test_binary_bank_has_no_weight_error():
    params = {f"dc{k}": 23e-15 * 2 ** k for k in range(5)}
    assert model.bank_weight_error(params) == pytest.approx(0.0, abs=1e-9)


def test_bit_four_one_unit_short_reads_about_three_percent():
    params = {f"dc{k}": 23e-15 * 2 ** k for k in range(5)}
    params["dc4"] = 23e-15 * 15
    # 30 units in all: bit 0 reads 31/30 of its share
    assert model.bank_weight_error(params) == pytest.approx(100 / 30, rel=1e-6)


def test_bank_weights_that_do_not_add_up_fail():
    with pytest.raises(model_fit.FitError):
        model.bank_weight_error({f"dc{k}": -1e-15 for k in range(5)})


# transistor printout
LOG = """transistor code 0
f_hz = 2.7037622852e+09
Fourier analysis for swing:
Harmonic Frequency       Magnitude       Phase           Norm. Mag       Norm. Phase
-------- ---------       ---------       -----           ---------       -----------
 0       0               4.450031837e-05 0               0               0
 1       2703760000      1.287112648     92.94192879     1               0
 3       8111280000      0.08260704098   -132.622349     0.06418011747   -225.564278
transistor code 31
f_hz = 2.0487e+09
 1       2048700000      1.0886     10.0     1               0
"""


def test_transistor_printout_is_read_per_code():
    result = model.parse_transistor(LOG, (0, 31))
    assert result[0] == pytest.approx((2.7037622852e9, 1.287112648))
    assert result[31] == pytest.approx((2.0487e9, 1.0886))


def test_transistor_printout_missing_a_code_or_a_figure_fails():
    with pytest.raises(model_fit.FitError):
        model.parse_transistor(LOG, (0, 16, 31))
    with pytest.raises(model_fit.FitError):
        model.parse_transistor(LOG.replace("f_hz = 2.0487e+09", "f_hz = nan?"), (0, 31))


# ngspice runs
def test_ngspice_error_is_fatal_and_a_node_named_error_is_not(tmp_path):
    good = "node named error\nv1 error 0 1\nr1 error 0 1k\n.control\nop\nprint v(error)\n.endc\n.end\n"
    model_fit.run_ngspice(tmp_path, "good", good)
    bad = "missing include\n.include nowhere.spice\n.control\nop\n.endc\n.end\n"
    with pytest.raises(model_fit.FitError):
        model_fit.run_ngspice(tmp_path, "bad", bad)

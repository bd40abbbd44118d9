import math
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import model  # noqa: E402
import model_fit  # noqa: E402

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="never skipped in CI: .ci/run checks iverilog")

L = 3.73e-9
C0 = 900e-15


def lc_params(**changes):
    params = {name: 0.0 for name in model_fit.PARAMETER_ORDER}
    params.update({"temp_c": 27.0, "ls": L, "rs": 0.0, "rs_tc1": 0.0, "cs": 0.0, "cox": 1e-30, "csi": 1e-30,
                   "rsi": 1e30, "a_ref": 1.2, "c0": C0, "g1": 1e-3, "g3_0": 1e-3})
    for k in range(5):
        params[f"dc{k}"] = 20e-15 * 2 ** k
    params.update(changes)
    return params


def table(tmp_path, params):
    path = tmp_path / "lc.params"
    model_fit.write_params(path, params, "test")
    return model.model_table(path, tmp_path / "run")


def test_plain_lc_resonance_and_swing(tmp_path):
    result = table(tmp_path, lc_params())
    for code in (0, 1, 16, 31):
        c = C0 + 20e-15 * code
        assert result[code]["f"] == pytest.approx(1 / (2 * math.pi * math.sqrt(L * c)), rel=1e-6)
        assert result[code]["amplitude"] == pytest.approx(1.2, rel=1e-4)
    assert result[0]["f"] > result[31]["f"]


def test_swing_follows_the_conductance_balance(tmp_path):
    # G(A) = g0 + g1 (A - a_ref) is zero at A = a_ref - g0 / g1
    result = table(tmp_path, lc_params(g0=-0.2e-3))
    assert result[0]["amplitude"] == pytest.approx(1.4, rel=1e-4)


def test_harmonic_capacitance_lowers_the_frequency(tmp_path):
    # K = j 1e-3 over Y3 = 1 S + the bare coil's susceptance at 3 w adds about 1e-3 / w of capacitance
    result = table(tmp_path, lc_params(ki0=1e-3, g3_0=1.0))
    assert result[0]["f"] < result[0]["f_no_harmonic"]
    f = result[0]["f_no_harmonic"]
    for _ in range(50):
        omega = 2 * math.pi * f
        extra = (1j * 1e-3 / (1.0 - 1j / (3 * omega * L))).imag / omega
        f = 1 / (2 * math.pi * math.sqrt(L * (C0 + extra)))
    assert result[0]["f"] == pytest.approx(f, rel=1e-5)


def test_coil_loss_lowers_the_frequency(tmp_path):
    result = table(tmp_path, lc_params(rs=5.0, g0=-1e-3))
    assert result[0]["f"] < result[0]["f_no_coil_loss"]
    assert result[0]["f_no_coil_loss"] == pytest.approx(1 / (2 * math.pi * math.sqrt(L * C0)), rel=1e-3)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model_fit.FitError):
        model.model_table(tmp_path / "none.params", tmp_path / "run")


def test_garbled_or_short_parameter_file_fails(tmp_path):
    path = tmp_path / "bad.params"
    model_fit.write_params(path, lc_params(), "test")
    text = path.read_text()
    path.write_text(text.replace("c0 ", "c0 abc "))
    with pytest.raises(model_fit.FitError):
        model.model_table(path, tmp_path / "run1")
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("dc3")) + "\n")
    with pytest.raises(model_fit.FitError):
        model.model_table(path, tmp_path / "run2")


def test_a_name_given_twice_or_a_number_with_trailing_text_fails(tmp_path):
    path = tmp_path / "twice.params"
    model_fit.write_params(path, lc_params(), "test")
    text = path.read_text()
    path.write_text(text.replace("cs 0\n", "ls 3.73e-09\n"))
    with pytest.raises(model_fit.FitError):
        model.model_table(path, tmp_path / "run1")
    path.write_text(text.replace("c0 9e-13", "c0 9e-13junk"))
    with pytest.raises(model_fit.FitError):
        model.model_table(path, tmp_path / "run2")

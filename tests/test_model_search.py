"""The model's own search and its sweep of the target: targets, worst error and the step near 2.44 GHz."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from model_fit import FitError  # noqa: E402

TABLE = {0: 2.50e9, 1: 2.47e9, 2: 2.43e9}


def test_ratio_305_is_2440_mhz_and_a_shorter_reference_period_raises_the_target():
    assert model.target_hz(305) == pytest.approx(2.44e9, abs=1)
    steps = [model.target_hz(305, half) - 2.44e9 for half in model.HALF_PERIODS_PS]
    assert steps[0] == 0
    assert all(1.5e6 < high - low < 2.5e6 for low, high in zip(steps, steps[1:]))


def test_sweep_covers_the_table_in_steps_of_about_2_mhz():
    targets = sorted(model.target_hz(ratio, half) for ratio, half in model.search_targets(TABLE))
    assert min(targets) >= 2.43e9 and max(targets) <= 2.50e9
    assert targets[0] - 2.43e9 < 2.5e6 and 2.50e9 - targets[-1] < 2.5e6
    assert max(high - low for low, high in zip(targets, targets[1:])) < 2.5e6


@pytest.mark.parametrize("picks", [
    {2.455e9: 0, 2.46e9: 1, 2.44e9: 2},
    {2.44e9: 2, 2.46e9: 1, 2.455e9: 0},
])
def test_worst_error_is_the_largest_distance_in_either_order(picks):
    error, target = model.worst_search_error(TABLE, picks)
    assert error == pytest.approx(45e6)
    assert target == 2.455e9


def test_error_below_the_target_counts_as_much_as_above():
    error, target = model.worst_search_error(TABLE, {2.45e9: 2, 2.48e9: 0})
    assert error == pytest.approx(20e6) and target == 2.45e9


@pytest.mark.parametrize("picks", [{}, {2.44e9: 5}])
def test_sweep_with_no_pick_or_an_unknown_code_fails(picks):
    with pytest.raises(FitError):
        model.worst_search_error(TABLE, picks)


def test_step_near_the_target_is_between_the_codes_either_side():
    assert model.step_near(TABLE, 2.44e9) == pytest.approx(40e6)
    assert model.step_near(TABLE, 2.48e9) == pytest.approx(30e6)


def test_step_on_a_table_that_rises_elsewhere_is_read_where_it_crosses():
    table = {0: 2.50e9, 1: 2.47e9, 2: 2.48e9, 3: 2.43e9}
    assert model.step_near(table, 2.44e9) == pytest.approx(50e6)


def test_step_where_the_table_crosses_twice_is_the_larger():
    table = {0: 2.45e9, 1: 2.43e9, 2: 2.46e9, 3: 2.40e9}
    assert model.step_near(table, 2.44e9) == pytest.approx(60e6)
    assert model.step_near(dict(reversed(list(table.items()))), 2.44e9) == pytest.approx(60e6)


@pytest.mark.parametrize("table, target", [(TABLE, 2.60e9), (TABLE, 2.40e9), ({}, 2.44e9)])
def test_step_outside_the_band_fails(table, target):
    with pytest.raises(FitError):
        model.step_near(table, target)


@pytest.fixture(scope="module")
def search_top(tmp_path_factory):
    return model.compile_icarus(tmp_path_factory.mktemp("search"), model.SEARCH_SOURCES)


def test_model_search_at_2440_mhz_picks_code_11_at_tt(search_top):
    assert model.model_search(search_top, ROOT / "tests/cases/model_tt.params") == 11


def test_model_search_with_a_raised_target_picks_a_lower_code(search_top):
    high = model.model_search(search_top, ROOT / "tests/cases/model_tt.params", ratio=315)
    assert high < 11


def test_model_search_on_a_garbled_parameter_file_fails(search_top, tmp_path):
    garbled = tmp_path / "garbled.params"
    garbled.write_text((ROOT / "tests/cases/model_tt.params").read_text().replace("e-", "x-", 1))
    with pytest.raises(FitError):
        model.model_search(search_top, garbled)


def test_bench_runs_end_to_end_with_its_simulators_stubbed(monkeypatch, tmp_path, capsys):
    """The bench's own wiring, from the fit to the printed sweep, on a linear table of 32 codes."""
    table = {code: 2.70e9 - code * 20e6 for code in range(32)}
    monkeypatch.setattr(model.model_fit, "corner_files", lambda: (tmp_path, "header", "netlist", 27.0))
    monkeypatch.setattr(model.model_fit, "fit",
                        lambda *args: ({f"dc{k}": 2 ** k * 1e-15 for k in range(5)}, [{"amplitude": 1.0}]))
    monkeypatch.setattr(model.model_fit, "write_params", lambda *args: None)
    monkeypatch.setattr(model.model_fit, "run_ngspice", lambda *args: (tmp_path, ""))
    monkeypatch.setattr(model, "vco_deck", lambda *args: "")
    monkeypatch.setattr(model, "parse_transistor", lambda log, codes: {c: (table[c], 0.5) for c in codes})
    monkeypatch.setattr(model, "model_table", lambda *args: {
        c: {"f": f, "amplitude": 0.5, "f_no_harmonic": f, "f_no_coil_loss": f} for c, f in table.items()})
    monkeypatch.setattr(model, "compile_icarus", lambda *args: tmp_path / "sim.vvp")
    monkeypatch.setattr(model, "model_search", lambda binary, params, ratio, half_period_ps: min(
        table, key=lambda c: abs(table[c] - model.target_hz(ratio, half_period_ps))))
    assert model.main() == 0
    printed = capsys.readouterr().out
    assert "step_near_target_mhz = 20.000" in printed
    worst = float(printed.split("search_error_worst_mhz = ")[1].split()[0])
    assert 9.0 < worst <= 10.0

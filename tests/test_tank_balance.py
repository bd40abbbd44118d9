"""The tank_balance bench on a small netlist of known wiring, and on broken ones."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "tank_balance.spice"
sys.path.insert(0, str(ROOT / "benches"))
import tank_balance  # noqa: E402
from reduce_extracted import NetlistError  # noqa: E402


def run(tmp_path, text, *cells):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "tank_balance.py"), *(cells or ["drawn"]),
                           "--netlist", str(netlist), "--folder", str(tmp_path)], capture_output=True, text=True)


def figures(output):
    return {name: float(value) for name, _, value in (line.split() for line in output.splitlines())}


def test_known_netlist(tmp_path):
    result = run(tmp_path, CASE.read_text())
    assert result.returncode == 0, result.stderr
    # tank_p: 2 + 1 fF; tank_n: 1 + 1 + 1 fF; the other cell's 9 fF is not counted
    assert figures(result.stdout) == {"drawn_tank_p_ff": 3.0, "drawn_tank_n_ff": 3.0, "drawn_imbalance_pct": 0.0}


def test_each_cell_is_read_from_its_own_subcircuit(tmp_path):
    text = CASE.read_text().replace(".ends other", "C1 tank_n vss 3e-15\n.ends other")
    result = run(tmp_path, text, "other", "drawn")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["other_tank_p_ff"] == 9.0 and found["other_tank_n_ff"] == 3.0
    assert found["other_imbalance_pct"] == pytest.approx(100.0)
    assert found["drawn_imbalance_pct"] == 0.0


@pytest.mark.parametrize("positive, negative", [(3e-15, 2e-15), (2e-15, 3e-15)])
def test_imbalance_either_way_round(positive, negative):
    _, _, percent = tank_balance.imbalance({"tank_p": positive, "tank_n": negative})
    assert percent == pytest.approx(40.0)


def test_heavier_tank_n_reads_the_same_as_heavier_tank_p(tmp_path):
    heavier = CASE.read_text().replace("C3 tank_n vss 1e-15", "C3 tank_n vss 2e-15")
    result = run(tmp_path, heavier)
    assert figures(result.stdout)["drawn_imbalance_pct"] == pytest.approx(100 * 1 / 3.5, abs=1e-3)


@pytest.mark.parametrize("broken, cell", [
    (lambda text: text, "missing"),
    (lambda text: text + text.split(".ends other\n")[1], "drawn"),
    (lambda text: text.replace(".subckt drawn tank_p tank_n", ".subckt drawn tank_p tank_m"), "drawn"),
    (lambda text: text.replace("C0 tank_p vss 2e-15", "C0 tank_p vss 2f"), "drawn"),
    (lambda text: "", "drawn"),
])
def test_broken_netlist_fails(tmp_path, broken, cell):
    result = run(tmp_path, broken(CASE.read_text()), "other", cell)
    assert result.returncode == 1
    assert "tank_balance:" in result.stderr
    assert not result.stdout


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "tank_balance.py"), "drawn",
                             "--netlist", str(tmp_path / "none.spice"), "--folder", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1


def test_port_without_wiring_fails():
    with pytest.raises(NetlistError):
        tank_balance.imbalance({"tank_p": 0.0, "tank_n": 1e-15})

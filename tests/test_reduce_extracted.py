import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import reduce_extracted as reducer  # noqa: E402

CASE = ROOT / "tests" / "cases" / "reduce_block.spice"


def reduced(segments=3, ground_below=1e-15):
    name, ports, devices, capacitors = reducer.read(CASE)
    return reducer.reduce(ports, devices, capacitors, segments, ground_below)


def to_ground(coupling, node):
    return coupling.get(tuple(sorted((node, "vss"))), 0.0)


def test_chain_of_six_bars_becomes_three_pieces():
    devices, _ = reduced()
    resistors = [device for device in devices if reducer.kind(device) == "res"]
    assert [device.params["l"] for device in resistors] == [4, 4, 4]
    assert resistors[0].nodes[0] == "a" and resistors[-1].nodes[1] == "b"


def test_dropped_node_capacitance_is_shared_along_the_resistor():
    _, coupling = reduced()
    # n1, n3 and n5 each sit half-way inside a kept piece
    assert to_ground(coupling, "a") == pytest.approx(0.5e-15)
    assert to_ground(coupling, "n2") == pytest.approx(1.0e-15)
    assert to_ground(coupling, "n4") == pytest.approx(1.0e-15)
    assert to_ground(coupling, "b") == pytest.approx(0.5e-15)


def test_one_piece_puts_each_node_by_its_place():
    devices, coupling = reduced(segments=1)
    assert [device.params["l"] for device in devices if reducer.kind(device) == "res"] == [12]
    # n1 at 1/6, n3 at 1/2, n5 at 5/6 of the way from a
    assert to_ground(coupling, "a") == pytest.approx((5 / 6 + 1 / 2 + 1 / 6) * 1e-15)
    assert to_ground(coupling, "b") == pytest.approx((1 / 6 + 1 / 2 + 5 / 6) * 1e-15)


def test_fingers_merge_with_turned_ones_counted_on_the_right_side():
    devices, _ = reduced()
    transistors = [device for device in devices if reducer.kind(device) == "mos"]
    assert len(transistors) == 1
    device = transistors[0]
    assert device.nodes == ["p", "g", "q", "vss"]
    assert device.params["w"] == 15 and device.params["nf"] == 3
    assert device.params["ad"] == 4 and device.params["as"] == 5
    assert device.params["pd"] == 11 and device.params["ps"] == 13


def test_shorted_dummies_are_dropped():
    devices, _ = reduced()
    assert not [device for device in devices if device.nodes[0] == device.nodes[-1] == "vss"
                and reducer.kind(device) != "res"]
    assert len([device for device in devices if reducer.kind(device) == "cap"]) == 1


def test_small_coupling_goes_to_ground_and_large_stays():
    _, coupling = reduced()
    assert ("p", "q") not in coupling
    assert to_ground(coupling, "p") == pytest.approx(0.5e-15)
    assert to_ground(coupling, "q") == pytest.approx(0.5e-15)
    assert coupling[("a", "p")] == pytest.approx(2e-15)


def test_without_grounding_every_coupling_stays():
    _, coupling = reduced(ground_below=0)
    assert coupling[("p", "q")] == pytest.approx(0.5e-15)


@pytest.mark.parametrize("broken", [
    lambda text: text.replace(".ends block\n", ""),
    lambda text: text.replace("C3 p q 5e-16", "C3 p q 5f"),
    lambda text: text.replace("w=5 l=0.15\nX8", "w=5 l=0.15 m=2\nX8"),
    lambda text: text.replace("X10 p a", "X10 p a b"),
    lambda text: "",
])
def test_garbled_netlist_fails(tmp_path, broken):
    source = tmp_path / "broken.spice"
    source.write_text(broken(CASE.read_text()))
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "reduce_extracted.py"),
                             str(source), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "reduce_extracted:" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "reduce_extracted.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1


# Series resistance lumped from the layout script's estimate

SERIES = "# estimate\nlicon 5.4\nmim_top 1.5\nmim_bottom 4  # plate to channel\ngate.sky130_fd_pr__nfet_01v8 7\n"


def lumped(tmp_path, text=SERIES):
    estimate = tmp_path / "block.resistance"
    estimate.write_text(text)
    name, ports, devices, capacitors = reducer.read(CASE)
    devices, _ = reducer.reduce(ports, devices, capacitors)
    return reducer.lump(ports, devices, reducer.read_series(estimate))


def test_mim_gets_its_top_and_bottom_resistance_on_the_right_ends(tmp_path):
    devices, resistors = lumped(tmp_path)
    mim = [device for device in devices if reducer.kind(device) == "cap"][0]
    top, bottom = mim.nodes
    assert ("p", top, 1.5) in resistors
    assert ("a", bottom, 4) in resistors


def test_gate_resistance_goes_into_the_gate_of_that_model(tmp_path):
    devices, resistors = lumped(tmp_path)
    transistor = [device for device in devices if reducer.kind(device) == "mos"][0]
    assert transistor.nodes[0] in ("p", "q") and transistor.nodes[2] in ("p", "q")
    assert ("g", transistor.nodes[1], 7) in resistors
    assert len(resistors) == 3


def test_lumped_netlist_carries_the_resistors(tmp_path):
    estimate = tmp_path / "block.resistance"
    estimate.write_text(SERIES)
    output = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "reduce_extracted.py"), str(CASE),
                             str(output), "--series", str(estimate)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = [line.split() for line in output.read_text().splitlines() if line.startswith("Rs")]
    assert sorted((line[1], float(line[3])) for line in lines) == [("a", 4.0), ("g", 7.0), ("p", 1.5)]


def test_port_capacitance_sums_every_capacitor_on_the_port():
    _, ports, _, capacitors = reducer.read(CASE)
    totals = reducer.port_capacitance(ports, capacitors)
    assert "vss" not in totals
    assert totals["p"] == pytest.approx(2.5e-15)
    assert totals["a"] == pytest.approx(2e-15)
    assert totals["q"] == pytest.approx(0.5e-15)
    assert totals["b"] == 0


@pytest.mark.parametrize("text", [
    SERIES.replace("mim_top 1.5", "mim_top 1.5 ohm"),
    SERIES.replace("mim_top 1.5", "mim_top x"),
    SERIES.replace("mim_top 1.5", "mim_top -1.5"),
    SERIES + "mim_top 2\n",
    SERIES + "gate.sky130_fd_pr__pfet_01v8 3\n",
    "licon 5.4\n",
    "",
])
def test_garbled_or_unusable_estimate_fails(tmp_path, text):
    estimate = tmp_path / "block.resistance"
    estimate.write_text(text)
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "reduce_extracted.py"), str(CASE),
                             str(tmp_path / "out.spice"), "--series", str(estimate)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "reduce_extracted:" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_missing_estimate_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "reduce_extracted.py"), str(CASE),
                             str(tmp_path / "out.spice"), "--series", str(tmp_path / "none.resistance")],
                            capture_output=True, text=True)
    assert result.returncode == 1

"""The carries bench's VCO is abelia_vco with the divider replaced by its input capacitance."""

import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]
VCO = (ROOT / "analog/abelia_vco.spice").read_text()
BENCH = (ROOT / "benches/carries.sp").read_text()


def elements(text, name):
    """Ports and element lines of subcircuit name, comments and blank lines left out."""
    match = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    assert match, f"no subcircuit {name}"
    body = [line.split() for line in match.group(2).splitlines()]
    return match.group(1).split(), [line for line in body if line and not line[0].startswith("*")]


def without_divider(vco_text):
    """abelia_vco's ports and lines with the divider taken out, and the divider's input net."""
    ports, lines = elements(vco_text, "abelia_vco")
    divider = [line for line in lines if line[-1] == "abelia_divider"]
    assert len(divider) == 1
    return [p for p in ports if p != "div_out"], [line for line in lines if line is not divider[0]], divider[0][1]


def bench_vco():
    ports, lines = elements(BENCH, "carries_vco")
    return ports, [line for line in lines if line[0] != "cdivider"], [line for line in lines if line[0] == "cdivider"]


def test_carries_vco_is_abelia_vco_without_the_divider():
    ports, lines, clock = without_divider(VCO)
    bench_ports, bench_lines, load = bench_vco()
    assert bench_ports == ports
    assert bench_lines == lines
    assert load == [["cdivider", clock, "vss", "12f"]]


def test_a_changed_line_in_abelia_vco_is_seen():
    _, lines, _ = without_divider(VCO.replace("cw_route_p tank_p vss 30f", "cw_route_p tank_p vss 40f"))
    assert bench_vco()[1] != lines

"""The carries bench's VCO is abelia_vco with the divider replaced by its input capacitance."""

import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]


def elements(text, name):
    """Element lines of subcircuit name, comments and blank lines left out."""
    match = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    assert match, f"no subcircuit {name}"
    body = [line.split() for line in match.group(2).splitlines()]
    return match.group(1).split(), [line for line in body if line and not line[0].startswith("*")]


def test_carries_vco_is_abelia_vco_without_the_divider():
    ports, vco = elements((ROOT / "analog/abelia_vco.spice").read_text(), "abelia_vco")
    bench_ports, bench = elements((ROOT / "benches/carries.sp").read_text(), "carries_vco")
    divider = [line for line in vco if line[-1] == "abelia_divider"]
    assert len(divider) == 1
    clock = divider[0][1]
    assert bench_ports == [port for port in ports if port != "div_out"]
    assert [line for line in vco if line is not divider[0]] == [line for line in bench if line[0] != "cdivider"]
    assert ["cdivider", clock, "vss", "12f"] in bench


def test_a_changed_line_in_abelia_vco_is_seen(tmp_path):
    text = (ROOT / "analog/abelia_vco.spice").read_text().replace("cw_route_p tank_p vss 30f", "cw_route_p tank_p vss 40f")
    _, vco = elements(text, "abelia_vco")
    _, bench = elements((ROOT / "benches/carries.sp").read_text(), "carries_vco")
    assert [line for line in vco if line[-1] != "abelia_divider"] != [line for line in bench if line[0] != "cdivider"]

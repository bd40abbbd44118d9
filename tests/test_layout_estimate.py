"""The layout script's series-resistance estimate on cases with a known answer."""

import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import draw_core  # noqa: E402
import reduce_extracted  # noqa: E402


def test_network_in_series_in_parallel_and_as_a_bridge():
    network = draw_core.Network()
    network.add("a", "b", 10.0)
    network.add("b", "ground", 10.0)
    assert network.resistance("a", "ground") == pytest.approx(20.0)
    assert network.resistance("a", "ground", extra=[("a", "b", 10.0)]) == pytest.approx(15.0)

    # Wheatstone bridge: balanced arms, the middle resistor carries nothing
    bridge = draw_core.Network()
    for a, b, ohm in (("in", "left", 1.0), ("in", "right", 2.0), ("left", "ground", 2.0),
                      ("right", "ground", 4.0), ("left", "right", 7.0)):
        bridge.add(a, b, ohm)
    assert bridge.resistance("in", "ground") == pytest.approx(1 / (1 / 3 + 1 / 6))


def test_network_with_a_floating_node_fails():
    network = draw_core.Network()
    network.add("a", "b", 1.0)
    network.add("c", "ground", 1.0)
    with pytest.raises(numpy.linalg.LinAlgError):
        network.resistance("a", "ground")


def test_distributed_gate_poly_fed_at_one_and_both_ends():
    one = draw_core.gate_poly(5.0, 0.15, 20, both_ends=False)
    both = draw_core.gate_poly(5.0, 0.15, 20, both_ends=True)
    assert one == pytest.approx(48.2 * 5.0 / 0.15 / 3 / 20)
    assert one / both == pytest.approx(4.0)


def test_strip_shares_of_three_fingers():
    assert draw_core.strip_shares(3) == pytest.approx([1 / 3, 2 / 3, 2 / 3, 1 / 3])
    assert draw_core.strip_shares(1) == pytest.approx([1.0, 1.0])


def test_bus_share_of_one_segment_and_of_a_chain():
    assert draw_core.bus_share([(2.0, 4)], 4) == pytest.approx(2.0 * 16 / 4)
    # four units along a line fed from one end, r between each
    assert draw_core.bus_share([(1.0, 4), (1.0, 3), (1.0, 2), (1.0, 1)], 4) == pytest.approx(30 / 4)
    # the segment order does not matter
    assert draw_core.bus_share([(1.0, 1), (1.0, 2), (1.0, 3), (1.0, 4)], 4) == pytest.approx(30 / 4)


@pytest.mark.parametrize("segments, units", [([], 4), ([(1.0, 5)], 4), ([(-1.0, 1)], 4), ([(1.0, 1)], 0)])
def test_bus_share_of_an_impossible_tree_fails(segments, units):
    with pytest.raises(ValueError):
        draw_core.bus_share(segments, units)


def strip_conductance(li_width):
    """Series resistance of 1 um of strip with met1 over li, ohm."""
    return 1 / (0.26 / draw_core.SHEET_OHM["met1"] + li_width / draw_core.SHEET_OHM["li"])


def test_strip_fed_evenly_and_taken_out_at_one_end_loses_a_third():
    per_um = strip_conductance(0.17)
    loss, split = draw_core.strip_ohm((0.0, 6.0), [(0.0, 6.0)], [[6.0]], 0.17, step=0.005)
    assert loss == pytest.approx(per_um * 6.0 / 3, rel=0.01)
    assert split == pytest.approx([1.0])
    low_end, _ = draw_core.strip_ohm((0.0, 6.0), [(0.0, 6.0)], [[0.0]], 0.17, step=0.005)
    assert low_end == pytest.approx(loss, rel=0.01)


def test_strip_taken_out_at_both_ends_loses_a_twelfth_and_splits_evenly():
    per_um = strip_conductance(0.17)
    loss, split = draw_core.strip_ohm((0.0, 6.0), [(0.0, 6.0)], [[0.0], [6.0]], 0.17, step=0.005)
    assert loss == pytest.approx(per_um * 6.0 / 12, rel=0.02)
    assert split == pytest.approx([0.5, 0.5], abs=0.01)


def test_strip_with_a_gap_in_its_met1_loses_more():
    whole, _ = draw_core.strip_ohm((0.0, 6.0), [(0.0, 6.0)], [[6.0]], 0.17)
    gapped, _ = draw_core.strip_ohm((0.0, 6.0), [(0.0, 2.0), (2.5, 6.0)], [[6.0]], 0.17)
    assert gapped > whole


def test_only_cuts_in_2_by_2_blocks_stay():
    block = [(0.0, 0.0), (0.4, 0.0), (0.0, 0.4), (0.4, 0.4)]
    row = [(2.0, 0.0), (2.4, 0.0), (2.8, 0.0)]
    assert draw_core.in_blocks(block + row) == sorted(block)
    # an L of single cuts on a block keeps only the block
    assert draw_core.in_blocks(block + [(0.8, 0.0), (1.2, 0.0)]) == sorted(block)
    assert draw_core.in_blocks(row) == []


def test_written_estimate_reads_back(tmp_path):
    parts = {"licon": 3.25, "mim_bottom": 4.2, "mim_top": 1.7}
    path = tmp_path / "cell.resistance"
    draw_core.write_series(path, "cell", parts, "test")
    assert reduce_extracted.read_series(path) == pytest.approx(parts, abs=1e-4)

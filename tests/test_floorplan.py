"""Tests of the wire loads between the drawn cells"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import floorplan  # noqa: E402

CELLS = {
    "left": {"box": (0, 0, 10, 10), "ports": {"out": (10, 5), "bias": (2, 0)}},
    "right": {"box": (0, 0, 20, 10), "ports": {"in": (0, 2), "in_b": (0, 8)}},
}


def test_a_net_is_the_manhattan_length_between_its_placed_ports():
    placement = {"left": (0, 0), "right": (30, 40)}
    found = floorplan.lengths(CELLS, placement, {"a": [("left", "out"), ("right", "in")]}, [])
    assert found["a"] == pytest.approx(20 + 37)
    found = floorplan.lengths(CELLS, placement, {"a": [("right", "in"), ("left", "out")]}, [])
    assert found["a"] == pytest.approx(57)


def test_a_pair_takes_the_longer_length_in_either_order():
    placement = {"left": (0, 0), "right": (30, 0)}
    nets = {"p": [("left", "out"), ("right", "in")], "n": [("left", "bias"), ("right", "in_b")]}
    found = floorplan.lengths(CELLS, placement, nets, [("p", "n")])
    assert found["p"] == found["n"] == pytest.approx(28 + 8)
    found = floorplan.lengths(CELLS, placement, nets, [("n", "p")])
    assert found["p"] == found["n"] == pytest.approx(36)


def test_the_load_is_the_length_times_the_metal3_capacitance():
    assert floorplan.FARADS_PER_UM == pytest.approx(74.8e-18)
    assert floorplan.spice_lines({"vmix": 100.0}) == ["xwire_vmix vmix vss cparasitic c=7.5f"]


def test_overlapping_cells_are_found():
    assert floorplan.overlaps(floorplan.placed_boxes(CELLS, {"left": (0, 0), "right": (10, 0)})) == []
    assert floorplan.overlaps(floorplan.placed_boxes(CELLS, {"left": (0, 0), "right": (9, 9)})) == [("left", "right")]


def test_a_missing_port_or_layout_fails(tmp_path):
    with pytest.raises(floorplan.BadFloorplan, match="no port vbx"):
        floorplan.lengths(CELLS, {"left": (0, 0), "right": (0, 0)}, {"a": [("left", "vbx"), ("right", "in")]}, [])
    with pytest.raises(floorplan.BadFloorplan, match="no layout for middle"):
        floorplan.placed_boxes(CELLS, {"middle": (0, 0)})
    with pytest.raises(floorplan.BadFloorplan, match="no such file"):
        floorplan.read_cells(tmp_path, ["left"])

"""Drawn primitives agree with the device lists they netlist."""

import pytest

from coif.checks.layout import Nets, read_top
from coif.devices import Finger, mos_row
from coif.cell import Cell
from coif.library import reference_cells
from coif.primitives.mirror import interdigitate
from coif.primitives.pair import abba


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("views")
    cells = {cell.name: cell for cell in reference_cells()}
    for cell in cells.values():
        cell.write(folder)
    return folder, cells


def test_gate_areas_match_device_list(built):
    folder, cells = built
    for name, cell in cells.items():
        print(f"checking gate areas of {name}")
        nets = Nets(read_top(folder / f"{name}.gds"))
        drawn = sorted((round(p.bounding_box()[1][0] - p.bounding_box()[0][0]),
                        round(p.bounding_box()[1][1] - p.bounding_box()[0][1]))
                       for p in nets.shapes["gate"])
        listed = sorted((dev.params["l"], dev.params["w"]) for dev in cell.devices)
        assert drawn == listed


def test_pair_and_mirror_orders():
    assert abba(4) == ["a", "a", "b", "b", "b", "b", "a", "a"]
    with pytest.raises(ValueError):
        abba(6)
    order = interdigitate(4)
    assert order.count("out") == 4 * order.count("ref")
    with pytest.raises(ValueError):
        interdigitate(3)


def test_mos_row_rejects_bad_sizes():
    cell = Cell("bad")
    with pytest.raises(ValueError, match="minimum"):
        mos_row(cell, "nfet", 400, 150, [Finger("m", "g")], ["s", "d"], "b")
    with pytest.raises(ValueError, match="one more"):
        mos_row(cell, "nfet", 1000, 150, [Finger("m", "g")], ["s"], "b")
    with pytest.raises(ValueError, match="grid"):
        mos_row(cell, "nfet", 1002, 150, [Finger("m", "g")], ["s", "d"], "b")


def test_pins_are_the_subcircuit_ports(built):
    _, cells = built
    assert cells["coif_pair"].ports == ["da", "db", "ga", "gb", "s", "vss"]
    assert cells["coif_mirror"].ports == ["ref", "out", "vss"]
    assert cells["coif_nfet"].ports == ["d", "g", "s", "b"]


def test_gate_contacts_on_both_ends():
    cell = Cell("both")
    row = mos_row(cell, "pfet", 1000, 150, [Finger("m", "g", "both")] * 2,
                  ["s", "d", "s"], "b", sources={"m": "s"})
    assert set(row.bars) == {("n", "g"), ("s", "g")}
    north, south = row.bars[("n", "g")][0], row.bars[("s", "g")][0]
    assert north.y0 > row.diff.y1 and south.y1 < row.diff.y0
    with pytest.raises(ValueError, match="gate side"):
        mos_row(Cell("bad"), "nfet", 1000, 150, [Finger("m", "g", "e")], ["s", "d"], "b")

"""Drawn primitives agree with the device lists they netlist."""

import pytest

from coif.cell import Cell
from coif.checks.centroid import gates_by_terminal
from coif.checks.layout import Nets, merged, read_top
from coif.devices import Finger, cap_mim_m3_1, mos_row, res_high_po
from coif.library import reference_cells
from coif.primitives.mirror import interdigitate
from coif.primitives.pair import abba
from coif.primitives.resistors import chains, tracks
from coif.primitives.switch import switch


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
        listed = sorted((dev.params["l"], dev.params["w"]) for dev in cell.devices
                        if dev.model.endswith("fet_01v8"))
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


def test_resistor_chains_and_tracks():
    plan = chains(list("babbab"))
    links, start, end = plan["a"]
    assert links == [("top", 1, 4)] and start == ("bottom", 1) and end == ("bottom", 4)
    links, start, end = plan["b"]
    assert links == [("top", 0, 2), ("bottom", 2, 3), ("top", 3, 5)]
    top = tracks([("top", 1, 4), ("top", 0, 2), ("top", 3, 5)])
    assert top[("top", 0, 2)] == top[("top", 3, 5)] != top[("top", 1, 4)]
    # the same links given in the other order get the same sharing
    again = tracks([("top", 3, 5), ("top", 0, 2), ("top", 1, 4)])
    assert again[("top", 0, 2)] == again[("top", 3, 5)] != again[("top", 1, 4)]


def test_resistor_units_are_identical(built):
    folder, cells = built
    markers = merged(read_top(folder / "coif_res2to1.gds"), "poly_res")
    sizes = {tuple(round(b - a) for a, b in zip(*polygon.bounding_box())) for polygon in markers}
    print(f"{len(markers)} resistor bodies, sizes {sizes}")
    assert len(markers) == 8
    assert sizes == {(2850, 20000)}
    assert sum(1 for dev in cells["coif_res2to1"].devices if dev.name.startswith("b")) == 4


def test_mim_units(built):
    folder, _ = built
    units = merged(read_top(folder / "coif_mim1p.gds"), "capm")
    sizes = [tuple(round(b - a) for a, b in zip(*polygon.bounding_box())) for polygon in units]
    assert sizes == [(11200, 11200)] * 4


def test_switch_dummy_is_half_width(built):
    folder, _ = built
    nets = Nets(read_top(folder / "coif_switch.gds"))
    widths = {}
    for points, gate, _ in gates_by_terminal(nets):
        width = max(y for _, y in points) - min(y for _, y in points)
        for name in gate:
            widths[name] = widths.get(name, 0) + width
    print(f"gate widths by net: {widths}")
    assert widths["clkb"] * 2 == widths["clk"]


def test_bad_units_fail():
    with pytest.raises(ValueError, match="widths"):
        res_high_po(Cell("bad"), "r", 0, 0, 1000, 10000, ["a", "b", "vss"])
    with pytest.raises(ValueError, match="capm.1"):
        cap_mim_m3_1(Cell("bad"), "c", 0, 0, 900, 5000, ["t", "b"])
    with pytest.raises(ValueError, match="half-size"):
        switch("bad", 2000, 150, nf=4)

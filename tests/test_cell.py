"""Cell views and the snapped geometry they are written from."""

import gdstk
import pytest

from coif.cell import Cell, um
from coif.shapes import Rect, cut_array, snap_down
from coif.tech import LAYERS, NFET


def test_rect_rejects_off_grid_and_empty():
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        Rect(0, 0, 102, 100)
    with pytest.raises(ValueError, match="empty"):
        Rect(0, 0, 0, 100)


def test_cut_array_keeps_spacing_and_grid():
    cuts = cut_array("licon", Rect(0, 0, 1000, 170))
    assert len(cuts) == 3
    for first, second in zip(cuts, cuts[1:]):
        assert second.x0 - first.x1 >= 170
    assert all(value % 5 == 0 for cut in cuts for value in cut.tuple())
    assert cut_array("licon", Rect(0, 0, 165, 170)) == []


def test_um_format():
    assert um(2000) == "2"
    assert um(150) == "0.15"
    assert um(-635) == "-0.635"
    assert um(0) == "0"


def test_three_views(tmp_path):
    cell = Cell("unit")
    cell.add("met1", Rect(0, 0, 1000, 300))
    cell.device("m_0", NFET, ["d", "g", "s", "b"], w=2000, l=150)
    cell.pin("d", "inout", "met1", Rect(0, 0, 1000, 300))
    cell.write(tmp_path)
    spice = (tmp_path / "unit.spice").read_text().splitlines()
    assert spice[1] == ".subckt unit d"
    assert spice[2] == f"Xm_0 d g s b {NFET} w=2 l=0.15"
    assert spice[3] == ".ends unit"
    pins = (tmp_path / "unit.pins").read_text().splitlines()
    assert pins[1] == "d inout met1 0 0 1 0.3"
    library = gdstk.read_gds(str(tmp_path / "unit.gds"), unit=1e-9)
    top = library.top_level()[0]
    layer, datatype = LAYERS["met1"]
    assert len(top.get_polygons(layer=layer, datatype=datatype)) == 1
    assert [label.text for label in top.labels] == ["d"]


def test_duplicate_device_and_bad_pin_layer_fail():
    cell = Cell("twice")
    cell.device("m_0", NFET, ["d", "g", "s", "b"], w=1000, l=150)
    with pytest.raises(ValueError, match="twice"):
        cell.device("m_0", NFET, ["d", "g", "s", "b"], w=1000, l=150)
    with pytest.raises(ValueError, match="routing layer"):
        cell.pin("x", "inout", "poly", Rect(0, 0, 100, 100))


def test_snap_down_floors_negative_values():
    assert snap_down(7) == 5
    assert snap_down(-2.5) == -5
    assert snap_down(-5) == -5

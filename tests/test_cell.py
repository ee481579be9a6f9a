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


def drawn_boxes(cell):
    """Each polygon of a gdstk cell as (layer, datatype, box) in whole nm."""
    return sorted((polygon.layer, polygon.datatype,
                   tuple(round(value) for point in polygon.bounding_box() for value in point))
                  for polygon in cell.polygons)


def two_units():
    """A parent with one child placed twice and one shape of its own."""
    child = Cell("unit")
    child.add("met1", Rect(0, 0, 1000, 300))
    child.add("li", Rect(0, 0, 500, 500))
    parent = Cell("pair")
    parent.place(child, 0, 0, "xa", {})
    parent.place(child, 2000, 0, "xb", {})
    parent.add("met2", Rect(0, 0, 3000, 300))
    parent.pin("p", "inout", "met2", Rect(0, 0, 300, 300))
    return parent


def test_child_placed_twice_is_written_once(tmp_path):
    parent = two_units()
    parent.write_gds(tmp_path / "pair.gds")
    library = gdstk.read_gds(str(tmp_path / "pair.gds"), unit=1e-9)
    print(f"cells {[cell.name for cell in library.cells]}")
    assert sorted(cell.name for cell in library.cells) == ["pair", "unit"]
    top, = library.top_level()
    assert top.name == "pair"
    assert [(ref.cell.name, tuple(ref.origin)) for ref in top.references] == \
        [("unit", (0, 0)), ("unit", (2000, 0))]

    # compare with the flat cell of the same shapes
    flat = Cell("pair")
    flat.shapes = list(parent.shapes)
    flat.pins = parent.pins
    assert drawn_boxes(top.copy("pair").flatten()) == drawn_boxes(flat.gds_cell())


def test_parent_writes_only_its_own_shapes():
    parent = two_units()
    parent.add("met3", Rect(0, 0, 300, 300))
    out = parent.gds_cell()
    print(f"{len(out.polygons)} polygons, {len(out.references)} references")
    assert len(out.polygons) == 3
    assert len(out.references) == 2


def test_two_children_of_one_name_fail():
    parent = Cell("top")
    for index in range(2):
        child = Cell("row")
        child.add("met1", Rect(0, 0, 1000, 300))
        parent.place(child, 0, 1000 * index, f"x{index}", {})
    with pytest.raises(ValueError, match="two different cells are named row"):
        parent.gds_cell()


def test_shapes_changed_after_placing_are_written_flat():
    parent = two_units()
    parent.shapes = [(layer, rect.moved(0, 1000)) for layer, rect in parent.shapes]
    out = parent.gds_cell()
    assert len(out.polygons) == 6
    assert out.references == []

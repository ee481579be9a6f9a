"""Layout reader: merging and connectivity."""

from coif.cell import Cell
from coif.checks.layout import Nets, merged, read_top
from coif.shapes import Rect


def test_abutting_shapes_merge_and_a_gap_does_not(tmp_path):
    cell = Cell("abut")
    cell.add("poly", Rect(0, 0, 150, 1000))
    cell.add("poly", Rect(0, 1000, 600, 1300))
    cell.add("poly", Rect(605, 1000, 900, 1300))
    cell.write_gds(tmp_path / "abut.gds")
    polygons = merged(read_top(tmp_path / "abut.gds"), "poly")
    areas = sorted(round(polygon.area()) for polygon in polygons)
    print(f"merged poly areas: {areas}")
    assert areas == [295 * 300, 150 * 1000 + 600 * 300]


def test_label_reaches_poly_through_contacts(tmp_path):
    cell = Cell("reach")
    cell.add("poly", Rect(0, 0, 500, 500))
    cell.add("licon", Rect(165, 165, 335, 335))
    cell.add("li", Rect(85, 165, 415, 335))
    cell.add("mcon", Rect(165, 165, 335, 335))
    cell.add("met1", Rect(0, 100, 500, 400))
    cell.pin("g", "input", "met1", Rect(0, 100, 500, 400))
    cell.write_gds(tmp_path / "reach.gds")
    nets = Nets(read_top(tmp_path / "reach.gds"))
    assert nets.net_at("poly", (50, 50)) == {"g"}
    assert nets.net_at("poly", (600, 600)) == set()

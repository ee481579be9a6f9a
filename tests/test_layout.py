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


def test_label_on_met4_reaches_poly_through_via2_and_via3(tmp_path):
    cell = Cell("lifted")
    cell.add("poly", Rect(0, 0, 500, 500))
    cell.add("licon", Rect(165, 165, 335, 335))
    cell.add("li", Rect(85, 165, 415, 335))
    cell.add("mcon", Rect(165, 165, 335, 335))
    cell.add("met1", Rect(0, 100, 500, 400))
    cell.add("via", Rect(175, 175, 325, 325))
    cell.add("met2", Rect(0, 0, 500, 500))
    cell.add("via2", Rect(150, 150, 350, 350))
    cell.add("met3", Rect(0, 0, 500, 500))
    cell.add("via3", Rect(150, 150, 350, 350))
    cell.add("met4", Rect(0, 0, 500, 500))
    cell.pin("g", "input", "met4", Rect(0, 0, 500, 500))
    cell.write_gds(tmp_path / "lifted.gds")
    nets = Nets(read_top(tmp_path / "lifted.gds"))
    print(f"poly named {nets.net_at('poly', (50, 50))}")
    assert nets.net_at("poly", (50, 50)) == {"g"}


def test_via3_on_a_mim_top_plate_does_not_reach_the_bottom_plate(tmp_path):
    cell = Cell("mim")
    cell.add("met3", Rect(0, 0, 3000, 3000))
    cell.add("capm", Rect(500, 500, 2500, 2500))
    cell.add("via3", Rect(1400, 1400, 1600, 1600))
    cell.add("met4", Rect(1000, 1000, 2000, 2000))
    cell.pin("bottom", "inout", "met3", Rect(0, 0, 400, 400))
    cell.pin("top", "inout", "met4", Rect(1000, 1000, 2000, 2000))
    cell.write_gds(tmp_path / "mim.gds")
    nets = Nets(read_top(tmp_path / "mim.gds"))
    assert nets.net_at("met3", (100, 100)) == {"bottom"}
    assert nets.net_at("capm", (1500, 1500)) == {"top"}
    assert nets.net_at("met4", (1500, 1500)) == {"top"}

"""No metal over a resistor body"""

from pathlib import Path

import gdstk
import pytest

from coif.cell import Cell
from coif.checks.layout import merged, read_top
from coif.devices import res_high_po
from coif.primitives.resistors import resistor_array
from coif.shapes import Rect

# metal may reach this far into a body from each end, where the head's
# contact meets it
END = 500
METALS = ("li", "met1", "met2", "met3", "met4")
BUILT = [Path("build/coif/coif_res2to1.gds"), Path("build/coif/coif_v_res_six.gds"),
         Path("build/coif/coif_v_res_wide.gds"), Path("build/coif/coif_v_res_long.gds"),
         Path("build/sh_tia/layout/sh_tia_rnet.gds"), Path("build/sh_tia/layout/sh_tia_amp.gds")]


def crossings(path):
    """(layer, body) for every metal that crosses a body more than END from its ends"""
    top = read_top(path)
    metals = {layer: merged(top, layer) for layer in METALS}
    found = []
    for body in merged(top, "poly_res"):
        (x0, y0), (x1, y1) = body.bounding_box()
        if y1 - y0 <= 2 * END:
            continue
        inner = gdstk.rectangle((x0, y0 + END), (x1, y1 - END))
        for layer, shapes in metals.items():
            if shapes and gdstk.boolean(inner, shapes, "and"):
                found.append((layer, (x0, y0, x1, y1)))
    return found


def one_unit(name, metal):
    cell = Cell(name)
    res_high_po(cell, "r", 0, 0, 2850, 20000, ["a", "b", "vss"])
    cell.add("met2", metal)
    return cell


def test_metal_over_a_body_is_found(tmp_path):
    # the body runs from y = 2080 to 22080 nm
    path = tmp_path / "over.gds"
    one_unit("over", Rect(-1000, 10000, 4000, 10300)).write_gds(path)
    found = crossings(path)
    print(f"found {found}")
    assert [layer for layer, _ in found] == ["met2"]


@pytest.mark.parametrize("y0", [2080 + END - 300, 22080 - END])
def test_metal_within_the_last_half_micron_is_let_through(tmp_path, y0):
    path = tmp_path / "end.gds"
    one_unit("end", Rect(-1000, y0, 4000, y0 + 300)).write_gds(path)
    assert crossings(path) == []


@pytest.mark.parametrize("order", ["abcdefabcdef", "babbab", "abcdefgabcdefg"])
def test_array_links_cross_no_body(tmp_path, order):
    path = tmp_path / "array.gds"
    resistor_array("array", w=350, l=5000, order=order).write_gds(path)
    found = crossings(path)
    print(f"{order}: {len(found)} crossings")
    assert found == []


@pytest.mark.parametrize("path", BUILT, ids=[path.stem for path in BUILT])
def test_built_cells_cross_no_body(path):
    found = crossings(path)
    print(f"{path}: {len(found)} crossings, on {sorted({layer for layer, _ in found})}")
    assert found == []

"""MiM capacitor built from identical cap_mim_m3_1 units."""

from ..cell import Cell
from ..devices import cap_mim_m3_1
from ..shapes import Rect, bounding, cut_array, whole
from ..tech import rule

UNIT_SPACE = 1200
# the bottom plate's contact column keeps this far from the top plate on met4
BOTTOM_GAP = 800


def mim_array(name, w, l, columns, rows):
    """columns x rows units of w x l nm; ports top (met4) and bottom (met3
    plate, brought up to a met4 strip at the right)."""
    w, l = whole(w, "w"), whole(l, "l")
    columns, rows = whole(columns, "columns", least=1), whole(rows, "rows", least=1)
    cell = Cell(name)
    for column in range(columns):
        for row in range(rows):
            cap_mim_m3_1(cell, f"c_{column}_{row}", column * (w + UNIT_SPACE),
                         row * (l + UNIT_SPACE), w, l, ["top", "bottom"])
    capm = bounding(cell.layer("capm"))
    top = cell.add("met4", capm)

    # bottom plate and its contact column
    column = Rect(capm.x1 + BOTTOM_GAP, capm.y0, capm.x1 + BOTTOM_GAP + rule("via3.1"), capm.y1)
    plate = capm.grow(rule("capm.3")).union(column.grow(rule("via3.5")))
    cell.add("met3", plate)
    cuts = cut_array("via3", column)
    cell.add_all("via3", cuts)
    bottom = cell.add("met4", bounding(cuts).grow(rule("met4.3")))
    cell.pin("top", "inout", "met4", top)
    cell.pin("bottom", "inout", "met4", bottom)
    return cell

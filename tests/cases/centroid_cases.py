"""Small layouts for the centroid check, drawn with coif."""

from coif.cell import Cell
from coif.devices import Finger, mos_row, strips
from coif.primitives.pair import pair


def labelled_row(name, order):
    """One row of two-finger groups in the given device order (a or b)."""
    cell = Cell(name)
    fingers = [Finger(device, "g", "n") for device in order for _ in range(2)]
    diffs = ["s"]
    for device in order:
        diffs += ["d" + device, "s"]
    row = mos_row(cell, "nfet", 2000, 500, fingers, diffs, "vss",
                  sources={"a": "s", "b": "s"})
    wires = strips(cell, row, ["da", "db"])
    cell.pin("da", "inout", "met2", wires["da"])
    cell.pin("db", "inout", "met2", wires["db"])
    return cell


def shifted_pair(name, finger, dx):
    """The reference pair with the poly of one gate (counted from the left,
    dummies included) moved sideways by dx nm."""
    cell = pair(name, w=2000, l=1000, nf=4)
    gates = sorted((rect for layer, rect in cell.shapes
                    if layer == "poly" and rect.width == 1000 and rect.height > 2000), key=lambda rect: rect.x0)
    target = gates[finger]
    cell.shapes = [(layer, rect.moved(dx, 0) if rect is target else rect)
                   for layer, rect in cell.shapes]
    return cell

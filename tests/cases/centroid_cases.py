"""Small layouts for the centroid check, drawn with coif."""

from coif.cell import Cell
from coif.devices import Finger, mos_row, strips
from coif.primitives.pair import pair
from coif.route import via_stack
from coif.shapes import Rect


def striped_row(name, order, nets):
    """One row of two-finger groups in the given device order (a or b), with
    a met2 strip for each of nets."""
    cell = Cell(name)
    fingers = [Finger(device, "g", "n") for device in order for _ in range(2)]
    diffs = ["s"]
    for device in order:
        diffs += ["d" + device, "s"]
    row = mos_row(cell, "nfet", 2000, 500, fingers, diffs, "vss",
                  sources={"a": "s", "b": "s"})
    return cell, strips(cell, row, list(nets))


def labelled_row(name, order, nets=("da", "db"), layer="met2"):
    """The striped row with each of nets labelled on layer. A label above
    met2 sits on the top pad of a via stack on its strip, each net's stack
    at its own x so that the pads of neighbouring strips stay apart."""
    cell, wires = striped_row(name, order, nets)
    for number, net in enumerate(nets):
        wire = wires[net]
        if layer != "met2":
            x = wire.x0 + (number + 1) * wire.width // (len(nets) + 1)
            wire = via_stack(cell, x, wire.cy, "met2", layer)[layer]
        cell.pin(net, "inout", layer, wire)
    return cell


def stray_label(name, net, drawn):
    """The abba row with net labelled on met3 beside the row, on a met3
    patch of its own if drawn, else on no shape at all."""
    cell, wires = striped_row(name, ["a", "b", "b", "a"], ("da", "db"))
    for other in ("da", "db"):
        if other != net:
            cell.pin(other, "inout", "met2", wires[other])
    box = cell.bbox()
    patch = Rect(box.x1 + 1000, box.y0, box.x1 + 2000, box.y0 + 1000)
    if drawn:
        cell.add("met3", patch)
    cell.pin(net, "inout", "met3", patch)
    return cell


def bridged_row(name):
    """Three fingers on s, da, db, s: the middle gate has da on one side and
    db on the other, so it belongs to both devices."""
    cell = Cell(name)
    fingers = [Finger(device, "g", "n") for device in ("a", "x", "b")]
    row = mos_row(cell, "nfet", 2000, 500, fingers, ["s", "da", "db", "s"], "vss",
                  sources={"a": "s", "x": "db", "b": "s"})
    wires = strips(cell, row, ["da", "db"])
    for net in ("da", "db"):
        cell.pin(net, "inout", "met2", wires[net])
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

"""A single MOS device with its fingers in one row, inside a guard ring."""

from ..cell import Cell
from ..devices import Finger, mos_row, strips
from .rings import guard_ring


def mos_in_ring(name, kind, w, l, nf, gate_side="n"):
    """Ports d g s b; b is the ring (substrate for nfet, n-well for pfet).
    gate_side "both" contacts every finger at both ends."""
    cell = Cell(name)
    fingers = [Finger("m", "g", gate_side) for _ in range(nf)]
    diffs = ["s" if index % 2 == 0 else "d" for index in range(nf + 1)]
    row = mos_row(cell, kind, w, l, fingers, diffs, "b", sources={"m": "s"})
    wires = strips(cell, row, ["d", "s"])
    ring = guard_ring(cell, row.extent, "p" if kind == "nfet" else "n", "b")
    cell.pin("d", "inout", "met2", wires["d"])
    cell.pin("g", "input", "met1", row.bars[("n", "g")][0])
    cell.pin("s", "inout", "met2", wires["s"])
    cell.pin("b", "inout", "met1", ring.sides["bottom"])
    return cell

"""A single MOS device with its fingers in one row, inside a guard ring."""

from ..cell import Cell
from ..devices import Finger, mos_row, strips
from ..shapes import whole
from .common import strip_plan
from .rings import guard_ring


def mos_in_ring(name, kind, w, l, nf, gate_side="n"):
    """Ports d g s b; b is the ring (substrate for nfet, n-well for pfet).
    gate_side "both" contacts every finger at both ends. A row too narrow
    for the d and s strips gets them beside it, d above and s below."""
    if gate_side not in ("n", "s", "both"):
        raise ValueError(f"gate_side must be n, s or both, not {gate_side!r}")
    w, l, nf = whole(w, "w"), whole(l, "l"), whole(nf, "nf", least=1)
    cell = Cell(name)
    fingers = [Finger("m", "g", gate_side) for _ in range(nf)]
    diffs = ["s" if index % 2 == 0 else "d" for index in range(nf + 1)]
    room, beside = strip_plan(kind, w, l, ["d", "s"], {"n": ["d"], "s": ["s"]})
    row = mos_row(cell, kind, w, l, fingers, diffs, "b", sources={"m": "s"}, room=room)
    wires = strips(cell, row, ["d", "s"], beside=beside)
    ring = guard_ring(cell, row.extent, "p" if kind == "nfet" else "n", "b")
    cell.pin("d", "inout", "met2", wires["d"])
    cell.pin("g", "input", "met1", row.bars[("s" if gate_side == "s" else "n", "g")][0])
    cell.pin("s", "inout", "met2", wires["s"])
    cell.pin("b", "inout", "met1", ring.sides["bottom"])
    return cell

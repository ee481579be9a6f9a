"""Common-centroid differential pair with end dummies and a shared source."""

from ..cell import Cell
from ..devices import Finger, mos_row, strips
from ..shapes import whole
from .common import bars_to_ring, strip_plan
from .rings import guard_ring


def abba(nf):
    """Device order of the fingers: ABBA in groups of two fingers that share
    a drain, so that every group boundary is the common source."""
    if nf % 4:
        raise ValueError(f"the pair needs a multiple of 4 fingers per device, not {nf}")
    groups = ["a", "b", "b", "a"] * (nf // 4)
    return [device for device in groups for _ in range(2)]


def pair(name, w, l, nf, kind="nfet"):
    """Ports da db ga gb s vss (vdd for pfet). Gate a is contacted above the
    row, gate b below; the dummies' gates go to the ring. A row too narrow
    for its three strips gets them beside it, da above and s and db below."""
    if kind not in ("nfet", "pfet"):
        raise ValueError(f"unknown MOS kind {kind}")
    w, l, nf = whole(w, "w"), whole(l, "l"), whole(nf, "nf", least=1)
    body = "vss" if kind == "nfet" else "vdd"
    cell = Cell(name)
    order = abba(nf)
    fingers = [Finger("dummy", body, "s")]
    fingers += [Finger(device, "g" + device, "n" if device == "a" else "s") for device in order]
    fingers += [Finger("dummy", body, "s")]
    diffs = ["s", "s"]
    for index in range(0, len(order), 2):
        diffs += ["d" + order[index], "s"]
    diffs += ["s"]
    room, beside = strip_plan(kind, w, l, ["da", "s", "db"], {"n": ["da"], "s": ["s", "db"]})
    row = mos_row(cell, kind, w, l, fingers, diffs, body,
                  sources={"a": "s", "b": "s", "dummy": "s"}, room=room)
    wires = strips(cell, row, ["da", "s", "db"], beside=beside)
    ring = guard_ring(cell, row.extent, "p" if kind == "nfet" else "n", body)
    bars_to_ring(cell, row, ring, body)
    cell.pin("da", "inout", "met2", wires["da"])
    cell.pin("db", "inout", "met2", wires["db"])
    cell.pin("ga", "input", "met1", row.bars[("n", "ga")][0])
    cell.pin("gb", "input", "met1", row.bars[("s", "gb")][0])
    cell.pin("s", "inout", "met2", wires["s"])
    cell.pin(body, "inout", "met1", ring.sides["bottom"])
    return cell

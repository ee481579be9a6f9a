"""Interdigitated 1:N current mirror with end dummies."""

from ..cell import Cell
from ..devices import Finger, mos_row, strips
from ..shapes import snap_down, whole
from .common import bar_to_strip, bars_to_ring, strip_plan, strip_to_ring
from .rings import guard_ring


def interdigitate(ratio, groups=2):
    """Order of two-finger groups: each reference group sits in the middle of
    its own block of ratio output groups, so that both centroids fall on the
    array's centre line."""
    if ratio < 1 or ratio % 2:
        raise ValueError(f"the mirror takes an even ratio, not {ratio}")
    block = ["out"] * (ratio // 2) + ["ref"] + ["out"] * (ratio // 2)
    return block * groups


def mirror(name, ratio, w, l, groups=2, kind="nfet"):
    """1:ratio mirror, ports ref (diode) out and the rail: vss for an NMOS
    mirror in a substrate ring, vdd for a PMOS one in an n-well ring. A row
    too narrow for its three strips gets them beside it, the rail and ref
    above (ref outermost, where the diode's gate bar joins it) and out below."""
    if kind not in ("nfet", "pfet"):
        raise ValueError(f"unknown MOS kind {kind}")
    ratio = whole(ratio, "ratio", least=1)
    w, l, groups = whole(w, "w"), whole(l, "l"), whole(groups, "groups", least=1)
    rail = "vss" if kind == "nfet" else "vdd"
    cell = Cell(name)
    order = interdigitate(ratio, groups)
    fingers = [Finger("dummy", rail, "s")]
    fingers += [Finger(device, "ref", "n") for device in order for _ in range(2)]
    fingers += [Finger("dummy", rail, "s")]
    diffs = [rail, rail]
    for device in order:
        diffs += [device, rail]
    diffs += [rail]
    room, beside = strip_plan(kind, w, l, ["ref", "out", rail], {"n": [rail, "ref"], "s": ["out"]})
    row = mos_row(cell, kind, w, l, fingers, diffs, rail,
                  sources={"ref": rail, "out": rail, "dummy": rail}, room=room)
    wires = strips(cell, row, ["ref", "out", rail], beside=beside)
    ring = guard_ring(cell, row.extent, "p" if kind == "nfet" else "n", rail)
    bars_to_ring(cell, row, ring, rail)
    strip_to_ring(cell, wires[rail], ring)
    bar = row.bars[("n", "ref")][0]
    bar_to_strip(cell, bar, wires["ref"], snap_down(bar.cx))
    cell.pin("ref", "inout", "met2", wires["ref"])
    cell.pin("out", "inout", "met2", wires["out"])
    cell.pin(rail, "inout", "met1", ring.sides["bottom"])
    return cell

"""Interdigitated 1:N current mirror with end dummies."""

from ..cell import Cell
from ..devices import Finger, mos_row, strips
from ..shapes import snap_down
from .common import bar_to_strip, bars_to_ring, strip_to_ring
from .rings import guard_ring


def interdigitate(ratio, groups=2):
    """Order of two-finger groups: each reference group sits in the middle of
    its own block of ratio output groups, so that both centroids fall on the
    array's centre line."""
    if ratio < 1 or ratio % 2:
        raise ValueError(f"the mirror takes an even ratio, not {ratio}")
    block = ["out"] * (ratio // 2) + ["ref"] + ["out"] * (ratio // 2)
    return block * groups


def mirror(name, ratio, w, l, groups=2):
    """NMOS 1:ratio mirror, ports ref (diode) out vss."""
    cell = Cell(name)
    order = interdigitate(ratio, groups)
    fingers = [Finger("dummy", "vss", "s")]
    fingers += [Finger(device, "ref", "n") for device in order for _ in range(2)]
    fingers += [Finger("dummy", "vss", "s")]
    diffs = ["vss", "vss"]
    for device in order:
        diffs += [device, "vss"]
    diffs += ["vss"]
    row = mos_row(cell, "nfet", w, l, fingers, diffs, "vss",
                  sources={"ref": "vss", "out": "vss", "dummy": "vss"})
    wires = strips(cell, row, ["ref", "out", "vss"])
    ring = guard_ring(cell, row.extent, "p", "vss")
    bars_to_ring(cell, row, ring, "vss")
    strip_to_ring(cell, wires["vss"], ring)
    bar = row.bars[("n", "ref")][0]
    bar_to_strip(cell, bar, wires["ref"], snap_down(bar.cx))
    cell.pin("ref", "inout", "met2", wires["ref"])
    cell.pin("out", "inout", "met2", wires["out"])
    cell.pin("vss", "inout", "met1", ring.sides["bottom"])
    return cell

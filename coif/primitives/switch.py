"""NMOS sampling switch, with or without its half-size dummy."""

from ..cell import Cell
from ..devices import Finger, mos_row, strips
from ..shapes import whole
from .common import strip_plan
from .rings import guard_ring


def switch(name, w, l, nf=2, dummy=True):
    """nf fingers of w x l between in and hold. The dummy is one finger of
    the same size, so exactly half the switch width when nf is 2, with both
    sides on hold and its gate on clkb. Ports in hold clk [clkb] vss. A row
    too narrow for both strips gets them beside it, in above and hold below."""
    w, l, nf = whole(w, "w"), whole(l, "l"), whole(nf, "nf", least=1)
    if nf % 2:
        raise ValueError("the switch takes an even finger count, so that hold is at both ends")
    if dummy and nf != 2:
        raise ValueError("a half-size dummy of one finger needs a switch of two fingers")
    cell = Cell(name)
    fingers = [Finger("s", "clk", "n") for _ in range(nf)]
    diffs = ["hold" if index % 2 == 0 else "in" for index in range(nf + 1)]
    if dummy:
        fingers = [Finger("dummy", "clkb", "s")] + fingers
        diffs = ["hold"] + diffs
    sources = {"s": "hold", "dummy": "hold"} if dummy else {"s": "hold"}
    room, beside = strip_plan("nfet", w, l, ["in", "hold"], {"n": ["in"], "s": ["hold"]})
    row = mos_row(cell, "nfet", w, l, fingers, diffs, "vss", sources=sources, room=room)
    wires = strips(cell, row, ["in", "hold"], beside=beside)
    ring = guard_ring(cell, row.extent, "p", "vss")
    cell.pin("in", "inout", "met2", wires["in"])
    cell.pin("hold", "inout", "met2", wires["hold"])
    cell.pin("clk", "input", "met1", row.bars[("n", "clk")][0])
    if dummy:
        cell.pin("clkb", "input", "met1", row.bars[("s", "clkb")][0])
    cell.pin("vss", "inout", "met1", ring.sides["bottom"])
    return cell

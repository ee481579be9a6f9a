"""Wiring shared by the primitives."""

from ..devices import beside_room, strips_fit, via1
from ..shapes import Rect, snap_down
from ..tech import rule


def bars_to_ring(cell, row, ring, net):
    """Run met1 from every gate bar of net straight to the ring side it faces."""
    width = rule("via.1a") + 2 * rule("via.4a")
    for (side, bar_net), rects in row.bars.items():
        if bar_net != net:
            continue
        for bar in rects:
            x0 = snap_down(bar.cx - width // 2)
            if side == "s":
                cell.add("met1", Rect(x0, ring.sides["bottom"].y1, x0 + width, bar.y0 + 5))
            else:
                cell.add("met1", Rect(x0, bar.y1 - 5, x0 + width, ring.sides["top"].y0))


def strip_to_ring(cell, strip, ring):
    """Carry a met2 strip over both vertical ring sides and drop a via on each."""
    left, right = ring.sides["left"], ring.sides["right"]
    cell.add("met2", Rect(left.x0, strip.y0, right.x1, strip.y1))
    for side in (left, right):
        via1(cell, side.cx, strip.cy, horizontal=False)


def bar_to_strip(cell, bar, strip, x):
    """Join a gate bar on met1 to a met2 strip below or above it."""
    via1(cell, x, bar.cy)
    width = rule("via.1a") + 2 * rule("met2.5")
    x0 = snap_down(x - width // 2)
    low, high = sorted((bar.cy, strip.cy))
    cell.add("met2", Rect(x0, snap_down(low), x0 + width, snap_down(high)))


def strip_plan(kind, w, l, order, beside):
    """Room for mos_row and the beside plan for strips: None where the
    strips fit over the row, else the given plan with room for it"""
    if strips_fit(kind, w, l, len(order)):
        return {}, None
    return {side: beside_room(len(nets)) for side, nets in beside.items()}, beside

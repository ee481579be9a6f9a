"""Substrate and n-well guard rings."""

from dataclasses import dataclass

from ..devices import tap
from ..shapes import Rect, bounding, whole
from ..tech import rule

# one contact across the ring, with tap all round it by licon.7
RING_WIDTH = rule("licon.1") + 2 * rule("licon.7")
# clearance from the guarded devices to the ring's inner edge, so that the
# device implant and the ring implant each keep nsd.5a and stay apart
CLEARANCE = 400
# A diffusion may touch the guarded rectangle's edge, so the two implants
# need nsd.5a each, and the diffusion keeps diff/tap.3 from the tap.
MIN_CLEARANCE = max(2 * rule("nsd.5a"), rule("diff/tap.3"))


@dataclass
class Ring:
    kind: str
    net: str
    inner: Rect
    outer: Rect
    sides: dict             # bottom, top, left, right: met1 rect of each side


def side_rects(inner, width):
    x0, y0, x1, y1 = inner.tuple()
    return {
        "bottom": Rect(x0 - width, y0 - width, x1 + width, y0),
        "top": Rect(x0 - width, y1, x1 + width, y1 + width),
        "left": Rect(x0 - width, y0, x0, y1),
        "right": Rect(x1, y0, x1 + width, y1),
    }


def guard_ring(cell, guarded, kind, net, clearance=CLEARANCE, sparse=False):
    """A closed tap ring around the rectangle guarded, contacted all round.

    kind "p" is a p+ substrate ring, "n" an n+ ring in an n-well that also
    covers everything inside it. clearance is in nm, at least MIN_CLEARANCE.
    sparse leaves out every other contact, which a block of many rings takes
    to keep its extracted netlist small.
    """
    if kind not in ("p", "n"):
        raise ValueError(f"unknown ring kind {kind}")
    clearance = whole(clearance, "clearance")
    if clearance < MIN_CLEARANCE:
        raise ValueError(f"clearance {clearance} nm is under the least of {MIN_CLEARANCE} nm "
                         f"that keeps the device and ring implants apart")
    inner = guarded.grow(clearance)
    sides = side_rects(inner, RING_WIDTH)
    outer = bounding(sides.values())
    metal = {name: tap(cell, rect, kind, sparse) for name, rect in sides.items()}
    if kind == "n":
        cell.add("nwell", outer.grow(rule("diff/tap.10")))
    return Ring(kind, net, inner, outer, metal)

"""Placed cells for the route tests, drawn with coif."""

from coif.cell import Cell
from coif.primitives.mos import mos_in_ring
from coif.route import Placed

GAP = 1000


def stacked_devices():
    """Two nfets in their rings, xb above xa, on their own drains and
    sources and one gate net g. A straight met2 run from the gate bar of xa
    up to that of xb crosses the d and s strips of xb."""
    device = mos_in_ring("route_nfet", "nfet", 2000, 500, 2)
    top = Cell("stacked")
    xa = Placed(top, device, 0, 0, "xa", {"d": "da", "g": "g", "s": "sa", "b": "vss"})
    xb = Placed(top, device, 0, device.bbox().height + GAP, "xb",
                {"d": "db", "g": "g", "s": "sb", "b": "vss"})
    return top, xa, xb

"""Straight metal runs and via stacks between named pins of placed cells."""

from .devices import via1
from .shapes import Rect, centered, snap_down, whole
from .tech import rule

METALS = ["met1", "met2", "met3", "met4"]
# the cut above each metal, its size, and the pads it needs below and above
# (x, y), drawn long in x
VIAS = {
    "met2": ("via2", rule("via2.1a"),
             (rule("via2.1a") + 2 * rule("via2.5"), rule("via2.1a") + 2 * rule("via2.4")),
             (rule("via2.1a") + 2 * rule("met3.4"), rule("via2.1a") + 2 * rule("met3.4"))),
    "met3": ("via3", rule("via3.1"),
             (rule("via3.1") + 2 * rule("via3.5"), rule("via3.1") + 2 * rule("via3.4")),
             (rule("via3.1") + 2 * rule("met4.3"), rule("via3.1") + 2 * rule("met4.3"))),
}
WIDTH = {"met1": 260, "met2": 300, "met3": 300, "met4": 300}
# a met3 pad passed through on the way to met4 is alone on its layer, so it
# takes met3.6's area (0.24 um2)
THROUGH_PAD = 500


class RouteError(ValueError):
    """A run that cannot be drawn as asked."""


class Placed:
    """A child cell copied into a parent at an offset, with its pins and
    terminals moved and named by the parent's nets."""

    def __init__(self, parent, child, dx, dy, prefix, nets):
        self.child = child
        self.dx, self.dy = whole(dx, "dx"), whole(dy, "dy")
        self.nets = dict(nets)
        parent.place(child, self.dx, self.dy, prefix, self.nets)
        self.prefix = prefix

    def net(self, name):
        return self.nets.get(name, f"{self.prefix}_{name}")

    def pin(self, name):
        for pin in self.child.pins:
            if pin.name == name:
                return pin.layer, pin.rect.moved(self.dx, self.dy)
        raise RouteError(f"{self.child.name} (placed as {self.prefix}) has no pin {name}; "
                         f"its pins are {', '.join(self.child.ports)}")

    def terminals(self):
        return [terminal.moved(self.dx, self.dy, self.net(terminal.net))
                for terminal in getattr(self.child, "terminals", [])]

    def box(self):
        return self.child.bbox().moved(self.dx, self.dy)


def via_stack(cell, cx, cy, low, high):
    """Cuts and pads from metal low up to metal high at one point; returns
    the pad drawn on each metal. The pad on high is small: a run on high
    must join it."""
    for metal in (low, high):
        if metal not in METALS:
            raise RouteError(f"{metal} is not a routing metal")
    first, last = METALS.index(low), METALS.index(high)
    if first >= last:
        raise RouteError(f"a via stack goes up, not from {low} to {high}")
    pads = {}
    for metal in METALS[first:last]:
        if metal == "met1":
            cut = via1(cell, cx, cy)
            pads["met1"] = pads["met2"] = centered(cut.cx, cut.cy, 320, 260)
            continue
        layer, size, below, above = VIAS[metal]
        cut = cell.add(layer, centered(cx, cy, size, size))
        if metal == "met3" and low != "met3":
            below = (THROUGH_PAD, THROUGH_PAD)
        pads[metal] = cell.add(metal, centered(cut.cx, cut.cy, *below))
        upper = METALS[METALS.index(metal) + 1]
        pads[upper] = cell.add(upper, centered(cut.cx, cut.cy, *above))
    return pads


def run(cell, layer, start, end, width=None):
    """A straight run from point start to point end, horizontal or vertical,
    width wide and reaching half its width past each point."""
    if layer not in METALS:
        raise RouteError(f"{layer} is not a routing metal")
    width = WIDTH[layer] if width is None else whole(width, "width")
    (x0, y0), (x1, y1) = start, end
    half = snap_down(width / 2)
    if y0 == y1:
        return cell.add(layer, Rect(snap_down(min(x0, x1)) - half, snap_down(y0) - half,
                                    snap_down(max(x0, x1)) + half, snap_down(y0) - half + width))
    if x0 == x1:
        return cell.add(layer, Rect(snap_down(x0) - half, snap_down(min(y0, y1)) - half,
                                    snap_down(x0) - half + width, snap_down(max(y0, y1)) + half))
    raise RouteError(f"a run from {start} to {end} is neither horizontal nor vertical")


def connect(cell, first, second, layer, width=None):
    """Join two pins, each (Placed, pin name), by one straight run on layer,
    with a via stack at each end from the pin's metal. The run lies on the
    pins' common centre line in x or y."""
    if layer not in METALS:
        raise RouteError(f"{layer} is not a routing metal")
    ends = []
    for placed, name in (first, second):
        pin_layer, rect = placed.pin(name)
        if pin_layer not in METALS:
            raise RouteError(f"pin {name} is on {pin_layer}, which no via stack here reaches")
        ends.append((pin_layer, rect))
    (layer_a, a), (layer_b, b) = ends
    if max(a.x0, b.x0) < min(a.x1, b.x1):
        x = snap_down((max(a.x0, b.x0) + min(a.x1, b.x1)) / 2)
        points = [(x, snap_down(a.cy)), (x, snap_down(b.cy))]
    elif max(a.y0, b.y0) < min(a.y1, b.y1):
        y = snap_down((max(a.y0, b.y0) + min(a.y1, b.y1)) / 2)
        points = [(snap_down(a.cx), y), (snap_down(b.cx), y)]
    else:
        raise RouteError(f"pins {first[1]} and {second[1]} share no x or y span, so no "
                         f"straight run joins them")
    for (pin_layer, _), point in zip(ends, points):
        if METALS.index(pin_layer) < METALS.index(layer):
            via_stack(cell, *point, pin_layer, layer)
        elif pin_layer != layer:
            via_stack(cell, *point, layer, pin_layer)
    return run(cell, layer, *points, width=width)

"""Straight metal runs and via stacks between named pins of placed cells."""

from .cell import Cell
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

# Cut, the conductors below it (the first that holds the cut takes it) and
# the conductor above. The net check of connect stops at li, because the
# poly of a resistor body would join both of its heads into one net.
JOINS = [
    ("mcon", ("li",), "met1"),
    ("via", ("met1",), "met2"),
    ("via2", ("met2",), "met3"),
    # a via3 on a MiM top plate lands on capm, not on the met3 plate under it
    ("via3", ("capm", "met3"), "met4"),
]
CONDUCTORS = ["li", "met1", "met2", "met3", "capm", "met4"]
BUCKET = 2000


class RouteError(ValueError):
    """A run that cannot be drawn as asked."""


class Placed:
    """A child cell copied into a parent at an offset, with its pins and
    terminals moved and named by the parent's nets."""

    def __init__(self, parent, child, dx, dy, prefix, nets):
        self.child = child
        self.dx, self.dy = whole(dx, "dx", on_grid=True), whole(dy, "dy", on_grid=True)
        self.nets = dict(nets)
        parent.place(child, self.dx, self.dy, prefix, self.nets)
        self.prefix = prefix
        parent.placed.append(self)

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


def run_rect(layer, start, end, width=None):
    """The rectangle of a run, or RouteError where it cannot be drawn"""
    if layer not in METALS:
        raise RouteError(f"{layer} is not a routing metal")
    width = WIDTH[layer] if width is None else whole(width, "width", on_grid=True)
    least = rule(f"{layer}.1")
    if width <= 0:
        raise RouteError(f"width = {width} nm: a run needs a positive width")
    if width < least:
        raise RouteError(f"width = {width} nm is under {layer}.1 ({least} nm)")
    (x0, y0), (x1, y1) = [(snap_down(x), snap_down(y)) for x, y in (start, end)]
    if (x0, y0) == (x1, y1):
        raise RouteError(f"a run on {layer} from {start} to {end} has no length")
    half = snap_down(width / 2)
    if y0 == y1:
        return Rect(min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 - half + width)
    if x0 == x1:
        return Rect(x0 - half, min(y0, y1) - half, x0 - half + width, max(y0, y1) + half)
    raise RouteError(f"a run from {start} to {end} is neither horizontal nor vertical")


def run(cell, layer, start, end, width=None):
    """A straight run from point start to point end, horizontal or vertical,
    width wide and reaching half its width past each point."""
    return cell.add(layer, run_rect(layer, start, end, width))


class Buckets:
    """Rectangles of one layer filed by the grid squares they cover"""

    def __init__(self):
        self.squares = {}

    @staticmethod
    def keys(rect):
        for column in range(rect.x0 // BUCKET, rect.x1 // BUCKET + 1):
            for row in range(rect.y0 // BUCKET, rect.y1 // BUCKET + 1):
                yield column, row

    def add(self, index, rect):
        for key in self.keys(rect):
            self.squares.setdefault(key, []).append((index, rect))

    def near(self, rect):
        found = {}
        for key in self.keys(rect):
            for index, other in self.squares.get(key, []):
                found[index] = other
        return found.items()


def touching(first, second):
    return (first.x0 <= second.x1 and second.x0 <= first.x1
            and first.y0 <= second.y1 and second.y0 <= first.y1)


def overlapping(first, second):
    return (first.x0 < second.x1 and second.x0 < first.x1
            and first.y0 < second.y1 and second.y0 < first.y1)


class Wiring:
    """The conductors of a cell joined where they touch on one layer and
    through their cuts, each group named by the pins and terminals on it."""

    def __init__(self, cell):
        self.parent = {}
        self.layers = {layer: Buckets() for layer in CONDUCTORS}
        cuts = {cut: [] for cut, _, _ in JOINS}

        # join conductors that touch on one layer
        for index, (layer, rect) in enumerate(cell.shapes):
            if layer in cuts:
                cuts[layer].append(rect)
            if layer not in self.layers:
                continue
            self.parent[index] = index
            for other, _ in self.find(layer, rect, touching):
                self.join(index, other)
            self.layers[layer].add(index, rect)

        # join conductors through their cuts
        for cut, lows, high in JOINS:
            for rect in cuts[cut]:
                below = []
                for low in lows:
                    below = below or [index for index, _ in self.find(low, rect, overlapping)]
                above = [index for index, _ in self.find(high, rect, overlapping)]
                joined = below + above
                for index in joined[1:]:
                    self.join(joined[0], index)

        # name each group by the pins and terminals on it
        self.nets = {}
        named = [(pin.layer, pin.rect, pin.name) for pin in cell.pins]
        for placed in cell.placed:
            named += [(pin.layer, pin.rect.moved(placed.dx, placed.dy), placed.net(pin.name))
                      for pin in placed.child.pins]
            named += [(terminal.layer, terminal.rect, terminal.net)
                      for terminal in placed.terminals()]
        for layer, rect, net in named:
            for index, _ in self.find(layer, rect, overlapping):
                self.nets.setdefault(self.root(index), set()).add(net)

    def find(self, layer, rect, test):
        if layer not in self.layers:
            return []
        return [(index, other) for index, other in self.layers[layer].near(rect)
                if test(rect, other)]

    def root(self, index):
        while self.parent[index] != index:
            self.parent[index] = self.parent[self.parent[index]]
            index = self.parent[index]
        return index

    def join(self, first, second):
        first, second = self.root(first), self.root(second)
        if first != second:
            self.parent[first] = second

    def strangers(self, layer, rect, net):
        """Names of what rect would touch on layer that is not on net"""
        found = set()
        for index, _ in self.find(layer, rect, touching):
            nets = self.nets.get(self.root(index), set())
            found |= (nets - {net}) if nets else {"a shape of no pin's net"}
        return sorted(found)


def connect(cell, first, second, layer, width=None):
    """Join two pins of one net, each (Placed, pin name), by one straight
    run on layer, with a via stack at each end from the pin's metal. The
    run lies on the pins' common centre line in x or y. Nothing is drawn
    where the run or a pad would touch metal of another net or of none."""
    if layer not in METALS:
        raise RouteError(f"{layer} is not a routing metal")
    names = [f"{name} of {placed.prefix}" for placed, name in (first, second)]
    if first[0] is second[0] and first[1] == second[1]:
        raise RouteError(f"connect of {names[0]} to itself: a run needs two pins")
    ends = []
    for placed, name in (first, second):
        pin_layer, rect = placed.pin(name)
        if pin_layer not in METALS:
            raise RouteError(f"pin {name} is on {pin_layer}, which no via stack here reaches")
        ends.append((pin_layer, rect))
    nets = [placed.net(name) for placed, name in (first, second)]
    if nets[0] != nets[1]:
        raise RouteError(f"{names[0]} is on net {nets[0]} and {names[1]} on net {nets[1]}: "
                         f"connect joins pins of one net")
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
    if points[0] == points[1]:
        raise RouteError(f"{names[0]} and {names[1]} meet at {points[0]}, so a run on {layer} "
                         f"between them has no length")
    rect = run_rect(layer, *points, width=width)

    # draw apart first, so that a refused run leaves the cell as it was
    drawn = Cell("connect")
    for (pin_layer, _), point in zip(ends, points):
        if METALS.index(pin_layer) < METALS.index(layer):
            via_stack(drawn, *point, pin_layer, layer)
        elif pin_layer != layer:
            via_stack(drawn, *point, layer, pin_layer)
    drawn.add(layer, rect)

    # check the run, then the pads
    wiring = Wiring(cell)
    for shape_layer, shape in reversed(drawn.shapes):
        strangers = wiring.strangers(shape_layer, shape, nets[0])
        if strangers:
            what = "the run" if shape is rect else f"a pad at {shape.tuple()}"
            raise RouteError(f"connect {names[0]} to {names[1]} on {layer}: {what} touches "
                             f"{', '.join(strangers)} on {shape_layer}")
    cell.shapes += drawn.shapes
    return rect

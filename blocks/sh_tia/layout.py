"""Layout of the sh_tia sub-cells from sizes.json."""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import gdstk                                                  # noqa: E402

from coif.cell import Cell                                   # noqa: E402
from coif.tech import DBU_UM, LABEL                           # noqa: E402
from coif.primitives.mim import mim_array                     # noqa: E402
from coif.primitives.resistors import resistor_array          # noqa: E402
from coif.primitives.row import Terminal, Unit, device_row    # noqa: E402
from coif.route import Placed, RouteError, via_stack          # noqa: E402
from coif.shapes import Rect, bounding, snap_down             # noqa: E402

from netlist import PORTS                                     # noqa: E402

HERE = Path(__file__).resolve().parent
# between the bounding boxes of two items whose rings differ: a p-tap
# keeps diff/tap.11 from an n-well and each implant its own side, and two
# n-wells of different nets keep nwell.2a
GAP = 400
WELL_GAP = 1400
TRACK_SPACE = 300
TRACK_STEP = 100
# nets that a clock edge must not reach except through the switches: the
# held gates and Cc top plates, D, X and xs of both halves (architecture,
# Floorplan), and vbn, the gate line of the NMOS mirror, which the drift
# trace found (doc/layout.md, Drift on the assembly)
QUIET = {"gp", "gn", "cp", "cn", "dp", "dn", "xp", "xn", "xsp", "xsn", "vbn"}
CLOCKS = {"trk", "trkb", "dl1", "ck1", "ck1b", "ck2", "ck2b"}
APART = 3000
# a quiet pair's trunk from a trunk of no pair; the packed floorplan leaves
# the corridors beside the clock zone too narrow for APART there
ASIDE = 1000
# trunks of the two halves that take mirror-image tracks about the axis
MIRRORED = [("gp", "gn"), ("cp", "cn"), ("dp", "dn"), ("xp", "xn"), ("xsp", "xsn"),
            ("vop", "von"), ("bp", "bn"), ("xfp", "xfn"), ("nsp", "nsn"), ("n4p", "n4n"),
            ("vrp", "vrn"), ("smp", "smn"), ("tsp", "tsn"), ("amp", "amn"), ("tap", "tan")]
PAIRED = {net for pair in MIRRORED for net in pair}
# the clock trunks keep within ZONE of the axis, over the rows that they
# join, with a vss shield on each side and no other trunk inside
ZONE = 6000
ZONE_NET = "clock zone"
SHIELD_WIDTH = 340
# half the pad that a trunk's via puts on a terminal of each metal
MARGIN = {"met1": 160, "met2": 185, "met3": 170, "met4": 165}
POWER_WIDTH = 1500
# met4 straps between the trunks of one net
STRAP_WIDTH = {None: 400, "vdd": POWER_WIDTH, "vss": POWER_WIDTH}
STRAP_SPACE = 300
# a stretched terminal and its via pad keep this far short of the middle
# of the gap to a neighbouring item
HALF_GAP_KEEP = 335
# the least x that the terminals of one supply trunk share
SUPPLY_SPAN = 8000
# via pads on one trunk closer than this are joined
NOTCH = 800
# as wide as a via2 pad, so that pads on one trunk leave no notch
TRUNK_WIDTH = 340
CAP_TAB = 2800
# other met3 keeps capm.11 (1.34 um) from a MiM and capm.2b (1.2 um) from its plate
CAP_SPACE = 1400
# rows of each half's servo compensation
CAP_ROWS = 3
# no item lies further from the axis than this, unless a plan says
HALF_WIDTH = 200000


def nm(um):
    return int(round(um * 1000))


# rows

def mirrored_strips(nets):
    """Strips top first: the p net of each mirrored pair as far from the top
    as its n net from the bottom, the nets of no pair in the middle, and a
    quiet one among them (vbn) in the very middle, away from the pairs"""
    pairs = [(first, second) for first, second in MIRRORED if first in nets and second in nets]
    paired = {net for pair in pairs for net in pair}
    loud = [net for net in nets if net not in paired and net not in QUIET]
    quiet = [net for net in nets if net not in paired and net in QUIET]
    middle = loud[:len(loud) // 2] + quiet + loud[len(loud) // 2:]
    return [first for first, _ in pairs] + middle + [second for _, second in reversed(pairs)]


def units(device, left, gate, right, count, side="n"):
    """count fingers of one device, each turned to share the diffusion it
    ends on with the next"""
    result = []
    for index in range(count):
        pair = (left, right) if index % 2 == 0 else (right, left)
        result.append(Unit(device, pair[0], gate, pair[1], side))
    return result


def row(name, kind, size, fingers, body, sources, **options):
    if "strip_order" not in options:
        nets = list(dict.fromkeys([body] + [net for unit in fingers
                                            for net in (unit.left, unit.right)]))
        options["strip_order"] = mirrored_strips(nets)
    present = {unit.device for unit in fingers}
    sources = {device: net for device, net in sources.items() if device in present}
    cell = device_row(name, kind, nm(size["w"]), nm(size["l"]), fingers, body, sources,
                      **options)
    cell.nets = {node: node for device in cell.devices for node in device.nodes}
    return cell


def resistors(name, size, order, ends, body="vss", ends_at="bottom", body_side="top"):
    """A unit-resistor array whose resistors run between the nets in ends
    (letter: (first net, last net)); each net's met2 line past the heads is
    its terminal, and the bodies are kept clear of every trunk"""
    w, l = nm(size["w"]), nm(size["l"])
    cell = resistor_array(name, w, l, order, body=body, sparse_ring=True, ends=ends,
                          ends_at=ends_at)
    # the body through one side of the ring, which the rows on that side
    # reach without passing the bodies
    cell.terminals = [Terminal(pin.name, pin.layer, pin.rect, stretch=True)
                      for pin in cell.pins if pin.name != body]
    cell.terminals.append(Terminal(body, "met1", cell.ring.sides[body_side], stretch=True))
    cell.nets = {net: net for net in cell.ports}
    cell.bodies = bounding(cell.layer("poly_res"))
    return cell


def capacitor(name, size, flip=False):
    """Cc of one half: top plate (the gate side) on met4 with a tab above the
    met3 bottom plate where a via3 can land, bottom plate (the output) met3.
    The tab is at the left and the bottom plate's terminal at the right, or
    the other way round with flip, so that the two halves mirror each other."""
    w, l = nm(size["w"]), nm(size["l"])
    side = int(round(size["count"] ** 0.5))
    if side * side != size["count"]:
        raise ValueError(f"Cc takes a square number of units, not {size['count']}")
    cell = mim_array(name, w, l, side, side)
    capm = cell.bbox(["capm"])
    plate = cell.bbox(["met3"])
    # the tab above the plates, beside the Rc ends that it joins
    tab = Rect(capm.x0, capm.y1 - 1000, capm.x0 + 1000, plate.y1 + CAP_TAB)
    cell.add("met4", tab)
    bottom = Rect(plate.x1 - 380, plate.y0, plate.x1, plate.y1)
    foot = Rect(tab.x0, tab.y1 - 400, tab.x1, tab.y1)
    cell.terminals = [Terminal("top", "met4", foot, y=tab.y1 - 200),
                      Terminal("bottom", "met3", bottom, y=bottom.y0 + 200)]
    cell.nets = {}
    cell.blockage = plate
    return flipped(cell) if flip else cell


def mirror_x(rect):
    return Rect(-rect.x1, rect.y0, -rect.x0, rect.y1)


def mirrored(half, partner):
    """The whole order of an array whose second half is the mirror image of
    the first with each resistor put for its partner: order[-1 - i] is the
    partner of order[i], so that the two halves' units and end lines lie at
    mirrored places"""
    return half + "".join(partner[letter] for letter in reversed(half))


def interleave(counts):
    """Order of units: each resistor's units spread evenly over the array,
    the first named leading; counts maps each letter to its units"""
    total = sum(counts.values())
    slots = []
    for letter, count in counts.items():
        slots += [((index + 0.5) * total / count, letter) for index in range(count)]
    return "".join(letter for _, letter in sorted(slots))


# placement

def ring_key(child):
    ring = getattr(child, "ring", None)
    return None if ring is None else (ring.kind, ring.net)


def flipped(cell):
    """The cell mirrored about its own x = 0, in place: the n half's row
    drawn as the mirror image of the p half's"""
    cell.shapes = [(layer, mirror_x(rect)) for layer, rect in cell.shapes]
    for pin in cell.pins:
        pin.rect = mirror_x(pin.rect)
    cell.terminals = [Terminal(terminal.net, terminal.layer, mirror_x(terminal.rect),
                               terminal.stretch, terminal.y, terminal.tab)
                      for terminal in cell.terminals]
    ring = getattr(cell, "ring", None)
    if ring is not None:
        sides = {name: mirror_x(rect) for name, rect in ring.sides.items()}
        sides["left"], sides["right"] = sides["right"], sides["left"]
        cell.ring = type(ring)(ring.kind, ring.net, mirror_x(ring.inner), mirror_x(ring.outer),
                               sides)
    for name in ("bodies", "blockage"):
        if getattr(cell, name, None) is not None:
            setattr(cell, name, mirror_x(getattr(cell, name)))
    return cell


def gap(key, other):
    """Space between the bounding boxes of two items of rings key and
    other"""
    if key is not None and other is not None and key[0] == other[0] == "n":
        return WELL_GAP
    return GAP


def drop(child, dx, ceiling, boxes):
    """The dy that puts child, moved by dx, as high as it fits under ceiling
    and under every item already in boxes: rows of one ring touch (their
    taps merge into one shared side), any other two keep their gap between
    bounding boxes"""
    box, key = child.bbox().moved(dx, 0), ring_key(child)
    ring = child.ring.outer.moved(dx, 0) if key is not None else None
    dy = ceiling - box.y1
    touching = []
    for other, outer, other_key in boxes:
        if key is not None and key == other_key and ring.x1 > outer.x0 and ring.x0 < outer.x1:
            touching.append((other, outer, other_key))
        else:
            space = gap(key, other_key)
            if box.x1 + space > other.x0 and box.x0 - space < other.x1:
                dy = min(dy, other.y0 - space - box.y1)
    # a row of the same ring touches the one above, or keeps its full gap
    # where something else holds it lower
    for other, outer, other_key in sorted(touching, key=lambda entry: -entry[1].y0):
        if dy >= outer.y0 - ring.y1:
            dy = outer.y0 - ring.y1
        else:
            dy = min(dy, other.y0 - gap(key, other_key) - box.y1)
    return dy


def column_dx(child, edge, side, touch):
    """dx that sets the child's inner edge (right for side -1, left for +1)
    at edge: its ring's outer edge if it touches, else its bounding box"""
    box = child.ring.outer if touch else child.bbox()
    return edge - (box.x1 if side < 0 else box.x0)


def pack(cell, plan, half_width):
    """Place the items of plan in order: ("middle", item) centred on the
    axis x = 0, ("sides", left, right) one item each side of it, and
    ("sides", left, right, prefix) no higher than the top of the item
    placed as prefix. An item rises as far as the items placed before it
    allow (drop); a side item takes, of the places where its inner edge
    meets the axis or an item already placed on its side, the highest
    within half_width of the axis, the innermost of equals, and a pair of
    one size takes mirrored places. Items of one ring may touch; others
    keep their gap. A row with align = (net, x) has its one terminal on net
    centred on x instead of the middle."""
    placed, boxes = [], []

    def put(item, dx, dy=None):
        child, prefix, nets = item
        if dy is None:
            dy = drop(child, dx, 0, boxes)
        placed.append(Placed(cell, child, dx, dy, prefix, {**child.nets, **nets}))
        outer = child.ring.outer if ring_key(child) else child.bbox()
        box = child.bbox().moved(dx, dy)
        key = ring_key(child)
        # a row of the clock zone keeps the corridor beside it free for trunks
        if getattr(child, "corridor", None):
            box = box.union(Rect(-child.corridor, box.y0, child.corridor, box.y1))
            key = None
        boxes.append((box, outer.moved(dx, dy), key))

    def best(item, side, ceiling=0):
        child = item[0]
        key = ring_key(child)
        edges = [(side * (GAP // 2), False)]
        for box, outer, other_key in boxes:
            space = gap(key, other_key)
            edges.append((box.x0 - space if side < 0 else box.x1 + space, False))
            if key is not None and key == other_key:
                edges.append((outer.x0 if side < 0 else outer.x1, True))
        options = []
        for edge, touch in edges:
            if edge * side < 0:
                continue
            dx = snap_down(column_dx(child, edge, side, touch))
            box = child.bbox().moved(dx, 0)
            if box.x0 < -half_width or box.x1 > half_width or (box.x1 > 0 if side < 0 else box.x0 < 0):
                continue
            dy = drop(child, dx, ceiling, boxes)
            options.append((-(dy + box.y1), abs(dx), dx, dy))
        if not options:
            raise ValueError(f"{child.name}: no room within {half_width} nm of the axis")
        return min(options)[2:]

    def twin_place(left, right, ceiling=0):
        """(left dx, right dx, dy) with the right item the mirror image of
        the left about the axis, at the highest place both fit, or None
        where the two differ in size"""
        if left is None or right is None:
            return None
        a, b = left[0].bbox(), right[0].bbox()
        if (a.width, a.height) != (b.width, b.height):
            return None
        key = ring_key(left[0])
        edges = [(-(GAP // 2), False)]
        for box, outer, other_key in boxes:
            edges.append((box.x0 - gap(key, other_key), False))
            edges.append((-box.x1 - gap(key, other_key), False))
            if key is not None and key == other_key:
                edges += [(outer.x0, True), (-outer.x1, True)]
        options = []
        for edge, touch in edges:
            if edge > -(GAP // 2):
                continue
            dx = snap_down(column_dx(left[0], edge, -1, touch))
            box = a.moved(dx, 0)
            if box.x0 < -half_width:
                continue
            right_dx = -box.x1 - b.x0
            dy = min(drop(left[0], dx, ceiling, boxes), drop(right[0], right_dx, ceiling, boxes))
            options.append((-(dy + a.y1), -dx, dx, right_dx, dy))
        if not options:
            raise ValueError(f"{left[0].name}: no room within {half_width} nm of the axis")
        _, _, dx, right_dx, dy = min(options)
        return dx, right_dx, dy

    for entry in plan:
        if entry[0] == "middle":
            item = entry[1]
            child = item[0]
            box = child.bbox()
            dx = -snap_down((box.x0 + box.x1) / 2)
            if getattr(child, "align", None):
                net, x = child.align
                bar, = [terminal for terminal in child.terminals if terminal.net == net]
                dx = snap_down(x - bar.rect.cx)
            put(item, dx)
        else:
            _, left, right, *under = entry
            ceiling = 0
            if under:
                ceiling = next(item.box().y1 for item in placed if item.prefix == under[0])
            mirrored_dx = twin_place(left, right, ceiling)
            if mirrored_dx is not None:
                put(left, mirrored_dx[0], mirrored_dx[2])
                put(right, mirrored_dx[1], mirrored_dx[2])
                continue
            if left is not None:
                put(left, *best(left, -1, ceiling))
            if right is not None:
                put(right, *best(right, 1, ceiling))
    return placed


def fill(cell, placed):
    """Share of the cell's outline that its rows and arrays cover"""
    outline = cell.bbox()
    covered = sum(item.box().width * item.box().height for item in placed)
    return covered / (outline.width * outline.height)


# routing

def half_width(width):
    return max(width // 2, 185)


def via_y(terminal):
    return terminal.y if terminal.y is not None else snap_down(terminal.rect.cy)


def clearance(net, other):
    """Trunk spacing: the quiet nets keep well away from clocks, and
    further than usual from every trunk that has no mirror image about the
    axis, so that both halves of a quiet pair see nearly the same
    neighbours"""
    if {net, other} & QUIET and {net, other} & CLOCKS:
        return APART
    for first, second in ((net, other), (other, net)):
        if first in QUIET and first in PAIRED and second not in PAIRED and second is not None:
            return ASIDE
    return TRACK_SPACE


def free(net, x, width, y0, y1, taken, run=None):
    """Whether a trunk of net at x keeps clear of every entry of taken: the
    blockages, and the trunks placed so far, each with the run it belongs
    to; a trunk of the same net keeps TRACK_SPACE from the other runs'"""
    reach = half_width(width)
    for entry in taken:
        ox0, ox1, oy0, oy1, other = entry[:5]
        if y1 < oy0 or y0 > oy1:
            continue
        if other == net:
            if len(entry) < 6 or entry[5] is run:
                continue
            if not (x + reach + TRACK_SPACE <= ox0 or x - reach - TRACK_SPACE >= ox1):
                return False
            continue
        if other == ZONE_NET:
            if net not in CLOCKS and x + reach > ox0 and x - reach < ox1:
                return False
            continue
        space = clearance(net, other)
        if not (x + reach + space <= ox0 or x - reach - space >= ox1):
            return False
    return True


def reach(terminal, owner, boxes, x_range):
    """x interval where a trunk can meet the terminal: over its own metal,
    or for one that stretches anywhere over its own row, on to the middle
    of the gap to the next item beside it, and on past the row where no
    other item lies beside it. The corridor beside a row of the clock zone
    is that row's own: its terminals stretch across it, others' not into
    it. boxes holds (box, corridor) of every item, owner the terminal's."""
    margin = MARGIN[terminal.layer]
    rect = terminal.rect
    if not terminal.stretch:
        return rect.x0 + margin, rect.x1 - margin
    low, high = x_range
    own, own_corridor = owner
    for box, corridor in boxes:
        if box is own or box.y0 >= rect.y1 + TRACK_SPACE or box.y1 <= rect.y0 - TRACK_SPACE:
            continue
        if own_corridor:
            left = max(box.x1, -own_corridor) + HALF_GAP_KEEP
            right = min(box.x0, own_corridor) - HALF_GAP_KEEP
        elif corridor:
            left, right = corridor + HALF_GAP_KEEP, -corridor - HALF_GAP_KEEP
        else:
            # up to the middle of the gap, so that two rows facing each
            # other never stretch into one another
            left = (own.x0 + box.x1) // 2 + HALF_GAP_KEEP
            right = (own.x1 + box.x0) // 2 - HALF_GAP_KEEP
        if box.cx < rect.cx:
            low = max(low, min(own.x0 + 185, left))
        else:
            high = min(high, max(own.x1 - 185, right))
    return min(low, rect.x0 + margin), max(high, rect.x1 - margin)


class Run:
    """Terminals of one net that one vertical met3 trunk reaches"""

    def __init__(self, net, terminals, low, high):
        self.net, self.terminals, self.low, self.high = net, terminals, low, high
        ys = [via_y(terminal) for terminal in terminals]
        self.y0, self.y1 = min(ys) - 900, max(ys) + 900
        self.x = self.twin = self.width = None
        self.extra = []

    def centre(self):
        if any(not terminal.stretch for terminal in self.terminals):
            return (self.low + self.high) / 2
        mean = sum(terminal.rect.cx for terminal in self.terminals) / len(self.terminals)
        return min(max(mean, self.low), self.high)

    def candidates(self):
        """Every x of the run, nearest its centre first"""
        centre = self.centre()
        result = sorted(range(snap_down(self.low), snap_down(self.high) + 1, 5),
                        key=lambda x: (abs(x - centre), x))
        if self.high - self.low > 4 * TRACK_STEP:
            result = [x for x in result if x % TRACK_STEP == 0] or result
        return result


def stab(spans):
    """Fewest groups of (low, high, terminal) that share an x each"""
    groups = []
    for low, high, terminal in sorted(spans, key=lambda span: (span[1], span[0])):
        if groups and low <= groups[-1][1]:
            groups[-1][0] = max(groups[-1][0], low)
            groups[-1][2].append(terminal)
        else:
            groups.append([low, high, [terminal]])
    return groups


def neighbours(spans):
    """Groups of (low, high, terminal) taken top down, each growing while
    the x its members share stays SUPPLY_SPAN wide: a supply's runs stay
    short and have room for a wide trunk"""
    groups = []
    for low, high, terminal in sorted(spans, key=lambda span: -via_y(span[2])):
        if groups:
            shared = (max(groups[-1][0], low), min(groups[-1][1], high))
            if shared[1] - shared[0] >= SUPPLY_SPAN:
                groups[-1][0], groups[-1][1] = shared
                groups[-1][2].append(terminal)
                continue
        groups.append([low, high, [terminal]])
    return groups


def split(net, low, high, terminals, blockages, width):
    """Runs of one group, cut where blockages leave the group no x between
    two of its terminals"""
    terminals = sorted(terminals, key=via_y)
    runs, current = [], [terminals[0]]
    for below, above in zip(terminals, terminals[1:]):
        if not passable(net, low, high, via_y(below), via_y(above), width, blockages):
            runs.append(Run(net, current, low, high))
            current = []
        current.append(above)
    runs.append(Run(net, current, low, high))
    return runs


def make_runs(nets, owners, boxes, x_range, blockages, widths):
    """Runs of every net; the second net of a mirrored pair is grouped on
    its mirror image, so that its runs mirror the first's"""
    mirror = {second for _, second in MIRRORED}
    runs = {}
    for net, terminals in nets.items():
        spans = []
        for terminal in terminals:
            low, high = reach(terminal, owners[id(terminal)], boxes, x_range)
            spans.append((-high, -low, terminal) if net in mirror else (low, high, terminal))
        runs[net] = []
        groups = stab(spans) if net not in STRAP_WIDTH else neighbours(spans)
        for low, high, group in groups:
            if net in mirror:
                low, high = -high, -low
            runs[net] += split(net, low, high, group, blockages, widths.get(net, TRUNK_WIDTH))
    return runs


def mirrored_run(run, others):
    """The unplaced run of others that can take the mirror image of run's
    track: its x interval holds the mirror of part of run's, and its y span
    overlaps run's most"""
    best, most = None, (0, 0)
    for other in others:
        if other is run or other.x is not None:
            continue
        across = min(run.high, -other.low) - max(run.low, -other.high)
        along = min(run.y1, other.y1) - max(run.y0, other.y0)
        if across >= 0 and along > 0 and (along, across) > most:
            best, most = other, (along, across)
    return best


def tracks(runs, widths, blockages, twins=()):
    """A trunk x for each run: the supplies' last, and of the others runs
    bound to a fixed terminal first, then the longest, each at the free x
    nearest its centre; a run and its
    mirror image (the partner net's, or the same net's) together at x and
    -x; a run of a net of twins that is its own mirror image at an x where
    -x is free as well, for a second trunk there (run.twin), or alone where
    no such pair is free. Two trunks
    whose y spans overlap keep TRACK_SPACE between pads."""
    partner = {}
    for first, second in MIRRORED:
        partner[first], partner[second] = second, first
    every = [run for net in sorted(runs) for run in runs[net]]
    order = sorted(every, key=lambda run: (run.net in STRAP_WIDTH, run.high - run.low,
                                           -(run.y1 - run.y0), run.net, run.low))
    taken = list(blockages)
    for run in order:
        if run.x is not None:
            continue
        width = widths.get(run.net, TRUNK_WIDTH)
        reach_ = half_width(width)
        y0, y1 = run.y0, run.y1
        if run.net in twins and abs(run.low + run.high) <= 10:
            x = next((x for x in run.candidates()
                      if abs(x) >= reach_ + TRACK_SPACE // 2 and free(run.net, x, width, y0, y1, taken)
                      and free(run.net, -x, width, y0, y1, taken)), None)
            if x is not None:
                run.x, run.twin = x, -x
                taken.append((x - reach_, x + reach_, y0, y1, run.net, run))
                taken.append((-x - reach_, -x + reach_, y0, y1, run.net, run))
                continue
        other = mirrored_run(run, runs.get(partner.get(run.net, run.net), []))
        if other is not None:
            # a mirrored pair: run at x, its mirror at -x, clear of each other
            x = next((x for x in run.candidates()
                      if other.low <= -x <= other.high and abs(x) >= reach_ + TRACK_SPACE // 2
                      and free(run.net, x, width, y0, y1, taken)
                      and free(other.net, -x, width, other.y0, other.y1, taken)), None)
            if x is not None:
                run.x, other.x = x, -x
                taken.append((x - reach_, x + reach_, y0, y1, run.net, run))
                taken.append((-x - reach_, -x + reach_, other.y0, other.y1, other.net, other))
                continue
            if run.net in QUIET:
                raise RouteError(f"nets {run.net} and {other.net}: no free pair of mirrored tracks")

        # alone, where no mirrored pair of tracks is free for a net that is
        # not quiet
        x = next((x for x in run.candidates() if free(run.net, x, width, y0, y1, taken)), None)
        if x is None and width > TRUNK_WIDTH:
            # a supply trunk with no room for its width takes a narrow one
            width, reach_ = TRUNK_WIDTH, half_width(TRUNK_WIDTH)
            run.width = width
            x = next((x for x in run.candidates() if free(run.net, x, width, y0, y1, taken)), None)
        if x is None:
            raise RouteError(f"net {run.net}: no free track at {run.low} to {run.high}")
        run.x = x
        taken.append((x - reach_, x + reach_, y0, y1, run.net, run))
    return taken


def strap_free(net, width, x0, x1, y, straps, blocked):
    """Whether a met4 strap of net from x0 to x1 at y keeps clear of the
    other straps and of met4's blockages"""
    for other, ox0, ox1, oy, owidth in straps:
        if other != net and x0 - STRAP_SPACE < ox1 and x1 + STRAP_SPACE > ox0 and \
                abs(y - oy) < (width + owidth) // 2 + STRAP_SPACE:
            return False
    for bx0, bx1, by0, by1, other in blocked:
        if other == net or (other == ZONE_NET and net not in QUIET):
            continue
        if x0 - STRAP_SPACE < bx1 and x1 + STRAP_SPACE > bx0 and \
                y - width // 2 - STRAP_SPACE < by1 and y + width // 2 + STRAP_SPACE > by0:
            return False
    return True


def passable(net, low, high, y0, y1, width, blockages):
    """Whether a trunk of net at some x from low to high can run from y0 to
    y1 past every blockage"""
    reach_ = half_width(width)
    spans = []
    for x0, x1, by0, by1, other, *_ in blockages:
        if other == net or y1 < by0 or y0 > by1:
            continue
        if other == ZONE_NET:
            if net in CLOCKS:
                continue
            spans.append((x0 - reach_, x1 + reach_))
        else:
            space = clearance(net, other)
            spans.append((x0 - reach_ - space, x1 + reach_ + space))
    for x0, x1 in sorted(spans):
        if low > high:
            return False
        if x0 > low:
            return True
        low = max(low, x1)
    return low <= high


def reachable(run, y, width, blockages):
    """Whether some x of the run lets its trunk carry on to y past every
    blockage"""
    if run.y0 + 450 <= y <= run.y1 - 450:
        return True
    return passable(run.net, run.low, run.high, min(run.y0, y - 450), max(run.y1, y + 450),
                    width, blockages)


def strap_groups(net, runs, y, width, trunk_width, blockages, blocked, straps):
    """Runs of net that a met4 strap at y joins: those that reach y, cut
    into groups wherever the strap between two neighbours would meet a
    blockage or another strap"""
    near = sorted((run for run in runs if reachable(run, y, trunk_width, blockages)),
                  key=lambda run: run.centre())
    groups, current = [], []
    for run in near:
        if current and not strap_free(net, width, current[-1].centre(), run.centre(), y,
                                      straps, blocked):
            groups.append(current)
            current = []
        current.append(run)
    groups.append(current)
    return [group for group in groups if len(group) > 1]


def plan_straps(runs, widths, blockages, blocked):
    """met4 straps joining the runs of each net into one: at each step the
    strap that joins the most separate parts, nearest the middle of the net,
    each of its runs carried on to it; the n net of a mirrored pair tries
    its p net's places first. Returns (net, runs, y, width) for each
    strap, its x extent the runs' centres until the trunks are placed."""
    partner = {}
    for first, second in MIRRORED:
        partner[first], partner[second] = second, first
    plans = []
    # the quiet pairs first and the supplies last, whose wide straps have
    # the most places to go
    order = sorted(runs, key=lambda net: (net in STRAP_WIDTH, net not in PAIRED,
                                          net in {second for _, second in MIRRORED}, net))
    for net in order:
        if len(runs[net]) < 2:
            continue
        width = STRAP_WIDTH.get(net, STRAP_WIDTH[None])
        trunk_width = widths.get(net, TRUNK_WIDTH)
        part = {id(run): index for index, run in enumerate(runs[net])}
        ys = sorted(via_y(terminal) for run in runs[net] for terminal in run.terminals)
        target = ys[len(ys) // 2]
        low = min(run.y0 for run in runs[net]) + 450
        high = max(run.y1 for run in runs[net]) - 450
        preferred = [y for other, _, y, _ in plans if other == partner.get(net)]
        options = preferred + sorted(range(snap_down(low), snap_down(high) + 1, 250),
                                     key=lambda y: (abs(y - target), y))
        while len(set(part.values())) > 1:
            best, best_gain = None, 0
            for y in options:
                for group in strap_groups(net, runs[net], y, width, trunk_width, blockages,
                                          blocked, [(n, min(r.centre() for r in g),
                                                     max(r.centre() for r in g), yy, w)
                                                    for n, g, yy, w in plans]):
                    gain = len({part[id(run)] for run in group}) - 1
                    if gain > best_gain:
                        best, best_gain = (group, y), gain
                if best_gain and y not in preferred:
                    break
            if best is None:
                raise RouteError(f"net {net}: no free y for a met4 strap that joins its "
                                 f"{len(set(part.values()))} parts")
            group, y = best
            joined = {part[id(run)] for run in group}
            for run in runs[net]:
                if part[id(run)] in joined:
                    part[id(run)] = min(joined)
            for run in group:
                run.extra.append(y)
                run.y0, run.y1 = min(run.y0, y - 450), max(run.y1, y + 450)
            plans.append((net, group, y, width))
    return plans


def strap_nets(plans, widths, taken, blocked):
    """The straps of plan_straps at the trunks' x. A strap that meets
    another or a blockage there moves to the nearest y where it is free
    and every trunk of its group can be carried on to it."""
    straps = []
    for net, group, planned, width in plans:
        xs = [x for run in group for x in (run.x, run.twin) if x is not None]
        x0, x1 = min(xs) - width // 2, max(xs) + width // 2
        # up to a micron past the trunks' ends, over the row ends
        low = min(run.y0 for run in group) - 550
        high = max(run.y1 for run in group) + 550
        options = [planned] + sorted(range(snap_down(low), snap_down(high) + 1, 100),
                                     key=lambda y: (abs(y - planned), y))
        y = next((y for y in options if strap_free(net, width, x0, x1, y, straps, blocked) and
                  all(carried(run, y, widths, taken) for run in group)), None)
        if y is None:
            raise RouteError(f"net {net}: no free y for its met4 strap where its trunks meet")
        straps.append((net, x0, x1, y, width))
        for run in group:
            if y != planned:
                run.extra[run.extra.index(planned)] = y
            if not run.y0 + 450 <= y <= run.y1 - 450:
                run.y0, run.y1 = min(run.y0, y - 450), max(run.y1, y + 450)
                reach_ = half_width(run.width or widths.get(run.net, TRUNK_WIDTH))
                for x in (run.x, run.twin):
                    if x is not None:
                        taken.append((x - reach_, x + reach_, run.y0, run.y1, run.net, run))
    return straps


def carried(run, y, widths, taken):
    """Whether the run's trunks, where they are, can be carried on to y"""
    if run.y0 + 450 <= y <= run.y1 - 450:
        return True
    y0, y1 = min(run.y0, y - 450), max(run.y1, y + 450)
    width = run.width or widths.get(run.net, TRUNK_WIDTH)
    return all(free(run.net, x, width, y0, y1, taken, run) for x in (run.x, run.twin)
               if x is not None)


def trunk(cell, x, terminals, width, extra=(), joined=None):
    """A vertical met3 run at x through every terminal's via point and on
    to each y of extra, each terminal extended to x along its own metal
    where it stretches"""
    ys = list(extra)
    pads = []
    for terminal in terminals:
        y = via_y(terminal)
        rect = terminal.rect
        margin = MARGIN[terminal.layer]
        if not rect.x0 + margin <= x <= rect.x1 - margin:
            if not terminal.stretch:
                raise RouteError(f"net {terminal.net}: trunk at {x} misses a fixed terminal")
            cell.add(terminal.layer, Rect(min(rect.x0, x - 185), rect.y0,
                                          max(rect.x1, x + 185), rect.y1))
        if terminal.layer in ("met1", "met2"):
            via_stack(cell, x, y, terminal.layer, "met3")
            pads.append(y)
        elif terminal.layer == "met4":
            via_stack(cell, x, y, "met3", "met4")
        ys.append(y)
    if joined is not None:
        joined.setdefault((terminals[0].net, x), []).extend(pads)
    # met3.6 asks 0.24 um2 of a short trunk
    low, high = min(ys), max(ys)
    short = max(0, snap_down(240000 / width) - (high - low) - width)
    low, high = low - snap_down(short / 2 + 5), high + snap_down(short / 2 + 5)
    # the ends reach no further past the last via than its pad, so that a
    # wide trunk stays inside the rows it joins
    half = snap_down(width / 2)
    end = min(half, 200)
    return cell.add("met3", Rect(x - half, low - end, x - half + width, high + end))


def route(cell, placed, widths=None, blockages=(), zone=False, twins=()):
    """Join the terminals of every net of the placed items: each group of
    terminals that one x reaches by a met3 trunk, the trunks of one net by
    a met4 strap; returns a trunk of each net. With zone, the clock trunks
    keep to the axis between two vss shields. A trunk of a net of twins
    that is its own mirror image has a second trunk at -x, through every
    terminal that stretches, so that both halves reach that net alike."""
    nets, owners, boxes = {}, {}, []
    for item in placed:
        box = (item.box(), getattr(item.child, "corridor", 0))
        boxes.append(box)
        for terminal in item.terminals():
            nets.setdefault(terminal.net, []).append(terminal)
            owners[id(terminal)] = box
    widths = widths or {}
    outline = bounding(box for box, _ in boxes)
    x_range = (outline.x0 + 400, outline.x1 - 400)

    # no trunk or strap crosses a resistor body
    blockages = list(blockages)
    for item in placed:
        bodies = getattr(item.child, "bodies", None)
        if bodies is not None:
            band = bodies.moved(item.dx, item.dy)
            blockages.append((band.x0, band.x1, band.y0, band.y1, None))
    blocked = [(x0, x1, y0, y1, None) for x0, x1, y0, y1, *_ in blockages]
    shields = []
    if zone:
        ys = [via_y(terminal) for net in CLOCKS & set(nets) for terminal in nets[net]]
        y0, y1 = min(ys) - 900, max(ys) + 900
        # other trunks also keep APART from the ends of the clock trunks
        blockages.append((-ZONE, ZONE, y0 - APART, y1 + APART, ZONE_NET))
        sides = [terminal for terminal in nets["vss"] if terminal.layer == "met1" and
                 y0 - APART <= via_y(terminal) <= y1 + APART and -ZONE < terminal.rect.cx < ZONE]
        if not sides:
            raise RouteError("no vss ring side among the clock rows to hold the shields")
        # the ring sides in the zone reach vss through the shields alone
        nets["vss"] = [terminal for terminal in nets["vss"] if terminal not in sides]
        for sign in (-1, 1):
            x = sign * (ZONE - SHIELD_WIDTH // 2)
            shield = Run("vss", sides, x, x)
            shield.x, shield.width = x, SHIELD_WIDTH
            # over the whole span of the clock trunks
            shield.extra = [min(ys), max(ys)]
            shields.append(shield)
            blockages.append((x - SHIELD_WIDTH // 2, x + SHIELD_WIDTH // 2, y0 - APART, y1 + APART,
                              "vss", shield))
        # no strap of a quiet net crosses the clock trunks
        blocked.append((-ZONE, ZONE, y0 - APART, y1 + APART, ZONE_NET))

    runs = make_runs(nets, owners, boxes, x_range, blockages, widths)
    runs["vss"] = runs.get("vss", []) + shields
    plans = plan_straps(runs, widths, blockages, blocked)
    taken = tracks(runs, widths, blockages, twins)
    straps = strap_nets(plans, widths, taken, blocked)
    cell.runs, cell.straps = runs, straps

    # draw trunks, straps and shields
    trunks, pads = {}, {}
    for net in sorted(runs):
        for item in runs[net]:
            width = item.width or widths.get(net, TRUNK_WIDTH)
            rect = trunk(cell, item.x, item.terminals, width, item.extra, pads)
            trunks.setdefault(net, rect)
            if item.twin is not None:
                stretching = [terminal for terminal in item.terminals if terminal.stretch]
                if not stretching:
                    raise RouteError(f"net {net}: no terminal that stretches for its twin trunk")
                trunk(cell, item.twin, stretching, width, item.extra, pads)
    cuts = []
    for (net, group, _, _), (_, x0, x1, y, width) in zip(plans, straps):
        cell.add("met4", Rect(snap_down(x0), y - width // 2, snap_down(x1) + 5, y + width // 2))
        for item in group:
            # a via3 already near on this trunk, or the run's own met4
            # terminal under the strap, joins it
            landed = [via_y(terminal) for terminal in item.terminals if terminal.layer == "met4"]
            for x in (item.x, item.twin):
                if x is None:
                    continue
                near = [cy for cx, cy in cuts if cx == x] + (landed if x == item.x else [])
                near = [cy for cy in near if abs(y - cy) < NOTCH]
                if near:
                    cell.add("met4", Rect(x - 200, min(y, near[0]) - 200, x + 200,
                                          max(y, near[0]) + 200))
                    continue
                via_stack(cell, x, y, "met3", "met4")
                cuts.append((x, y))
    # join the met2 pads of two vias at one x too close for met2.2 (the
    # touching ring sides of two rows)
    for (_, x), ys in pads.items():
        ys.sort()
        for below, above in zip(ys, ys[1:]):
            if 0 < above - below < NOTCH:
                cell.add("met2", Rect(x - 185, below, x + 185, above))
    return trunks


def label(cell, name, trunks):
    for port in PORTS[name].split():
        if port not in trunks:
            raise RouteError(f"{name}: port {port} has no trunk")
        cell.pin(port, "inout", "met3", trunks[port])


# cells

def cmfb(sizes):
    devices = sizes["devices"]
    cell = Cell("sh_tia_cmfb")
    tail = row("cmfb_tail", "pfet", devices["mct"],
               units("mct", "vdd", "vbp", "tc", devices["mct"]["nf"]), "vdd", {"mct": "vdd"})
    # ABBA: mc1 gates above the row, mc2 below
    pair = (units("mc1", "vcntl", "vs", "tc", 1) + units("mc2", "tc", "vcmref", "cm", 1, "s") +
            units("mc2", "cm", "vcmref", "tc", 1, "s") + units("mc1", "tc", "vs", "vcntl", 1))
    pair = row("cmfb_pair", "pfet", devices["mc_in"], pair, "tc", {"mc1": "tc", "mc2": "tc"})
    load = row("cmfb_load", "nfet", halved(devices["mc_load"]),
               split_pair(("mc3", "cm", "cm", "vss"), ("mc4", "vcntl", "cm", "vss")),
               "vss", {"mc3": "vss", "mc4": "vss"})
    # one shelf: the pair on the axis, its tail and its load beside it
    placed = pack(cell, [("middle", (pair, "xp", {})),
                         ("sides", (tail, "xt", {}), (load, "xl", {}))], HALF_WIDTH)
    trunks = route(cell, placed, widths={"vdd": POWER_WIDTH, "vss": POWER_WIDTH})
    label(cell, "sh_tia_cmfb", trunks)
    cell.matched = [("cmfb_pair", [placed[0]], "vcntl", "cm"),
                    ("cmfb_load", [placed[2]], "cm", "vcntl")]
    cell.fill = fill(cell, placed)
    return cell


def halved(size):
    """A one-finger device drawn as two fingers of half its width, which
    LVS takes for the same device"""
    if size["nf"] != 1:
        raise ValueError(f"only a one-finger device is split, not nf = {size['nf']}")
    return {**size, "w": size["w"] / 2}


def split_pair(first, second, side="n"):
    """Two one-finger devices, (name, drain, gate, source) each, split in
    halves and drawn ABBA: a half of first at each end"""
    (a, drain_a, gate_a, source_a), (b, drain_b, gate_b, source_b) = first, second
    return [Unit(a, drain_a, gate_a, source_a, side), Unit(b, source_b, gate_b, drain_b, side),
            Unit(b, drain_b, gate_b, source_b, side), Unit(a, source_a, gate_a, drain_a, side)]


def pairs(count, first="p"):
    """Common-centroid order of two halves' groups: p n n p p n n p ..."""
    second = "n" if first == "p" else "p"
    return [(first, second) if index % 2 == 0 else (second, first)
            for index in range(count)]


def groups(order, specs, fingers=2):
    """Fingers of each group of order, from specs[token] = (device, outer
    net, gate, inner net, gate side); a group's fingers share the inner net.
    A token (name, count) gives a group of its own size, and (name, count,
    True) turns it, so that a single finger shows its inner net first."""
    result = []
    for token in order:
        count, turn = fingers, False
        if isinstance(token, tuple):
            token, count, *rest = token
            turn = bool(rest and rest[0])
        device, outer, gate, inner, side = specs[token]
        if turn:
            outer, inner = inner, outer
        result += units(device, outer, gate, inner, count, side)
    return result


def half_row(fingers):
    """One half of a palindrome row holding half of each device's fingers:
    an odd half count starts with a single finger, the pairs of fingers
    then go round the devices in turn"""
    half = [(name, 1, True) for name, count in fingers.items() if count % 4]
    left = {name: count // 4 for name, count in fingers.items()}
    while any(left.values()):
        for name in fingers:
            if left[name]:
                half.append(name)
                left[name] -= 1
    return half


def palindrome(half, middle=()):
    """half, then middle, then half reversed with its single fingers turned:
    every device of the row then has its centroid on the row's centre line"""
    mirrored = [(token[0], token[1], not (token[2] if len(token) > 2 else False))
                if isinstance(token, tuple) else token for token in reversed(half)]
    return list(half) + list(middle) + mirrored


def halves(count, first="p"):
    return [token for pair in pairs(count, first) for token in pair]


def amp_rows(sizes):
    """Every row and array of the amplifier, (cell, prefix, nets) by prefix;
    the n half's own rows are mirror images of the p half's"""
    devices, res = sizes["devices"], sizes["resistors"]
    rows = {}

    def add(child, prefix, nets=None):
        rows[prefix] = (child, prefix, nets or {})

    # output stage: M1 of both halves interleaved, gp gates above, gn below
    specs = {"p": ("m1p", "vdd", "gp", "vop", "n"), "n": ("m1n", "vdd", "gn", "von", "s")}
    m1 = devices["m1"]["nf"]
    add(row("amp_m1", "pfet", devices["m1"], groups(halves(m1 // 2), specs), "vdd",
            {"m1p": "vdd", "m1n": "vdd"}), "xm1")

    # S1 of both halves in common centroid, every finger on an island of its
    # own; the dummies at one end, so that ck1 and ck1b each reach the row in
    # one gate bar from the clock rows below, and the G strips in the middle
    s1 = [Unit("s1dp", "gp", "ck1b", "gp", "s"), Unit("s1dn", "gn", "ck1b", "gn", "s"),
          Unit("s1p", "dp", "ck1", "gp", "s"), Unit("s1n", "gn", "ck1", "dn", "s"),
          Unit("s1n", "dn", "ck1", "gn", "s"), Unit("s1p", "dp", "ck1", "gp", "s")]
    s1_row = row("amp_s1", "nfet", devices["s1"], s1, "vss",
                 {"s1p": "gp", "s1dp": "gp", "s1n": "gn", "s1dn": "gn"},
                 cut_all=True, strip_order=["dp", "gp", "gn", "dn", "vss"])
    add(s1_row, "xs1")

    # clock generator: one finger per island, so that every gate gets a trunk
    def clock(kind, rail):
        fingers = [Unit(f"i1{kind[0]}", "trkb", "trk", rail, "n"),
                   Unit(f"i2{kind[0]}", rail, "trkb", "ck1", "s"),
                   Unit(f"i3{kind[0]}", "ck1b", "ck1", rail, "n"),
                   Unit(f"i5{kind[0]}", rail, "dl1", "ck2", "s"),
                   Unit(f"i6{kind[0]}", "ck2b", "ck2", rail, "n")]
        size = devices["invn" if kind == "nfet" else "invp"]
        cell = device_row(f"amp_clock_{kind}", kind, nm(size["w"]), nm(size["l"]), fingers, rail,
                          {unit.device: rail for unit in fingers}, cut_all=True)
        cell.nets = {node: node for device in cell.devices for node in device.nodes}
        return cell
    generator = clock("nfet", "vss")
    middle = (generator.bbox().x0 + generator.bbox().x1) / 2
    bars = {terminal.net: terminal.rect.cx - middle for terminal in generator.terminals
            if not terminal.stretch}
    # ck1b and ck2b have no gate in the generator: their trunks take the
    # track one finger pitch outside trk's
    spare = 2 * bars["trk"] - bars["trkb"]
    s1_row.align = ("ck1b", spare)
    add(clock("pfet", "vdd"), "xckp")
    add(generator, "xckn")
    add(row("amp_delay_p", "pfet", devices["dlyp"], [Unit("i4p", "vdd", "trkb", "dl1")], "vdd",
            {"i4p": "vdd"}), "xdlp")
    add(row("amp_delay_n", "nfet", devices["dlyn"], [Unit("i4n", "vss", "trkb", "dl1")], "vss",
            {"i4n": "vss"}), "xdln")

    # S2 and its dummy, six fingers a half in common centroid on islands of
    # their own, gate bars up towards the clock rows; vss shields the D strips
    # from the bars
    s2 = [Unit(f"s2d{half}", f"d{half}", "ck2b", f"d{half}") for half in "pnpn"]
    s2 += [Unit(f"s2{half}", f"d{half}", "ck2", "vclamp") for half in "pnnpnpnp"]
    s2[4] = Unit("s2p", "vclamp", "ck2", "dp")
    s2_row = row("amp_s2", "nfet", devices["s2"], s2, "vss",
                 {"s2p": "vclamp", "s2dp": "dp", "s2n": "vclamp", "s2dn": "dn"},
                 cut_all=True, strip_order=["vss", "dp", "vclamp", "dn", "vss"])
    s2_row.align = ("ck2b", spare)
    add(s2_row, "xs2")

    # X reserve switches ABBA, each finger on an island of its own
    sx = [Unit("sxp", "xp", "ck2", "xsp"), Unit("sxn", "xsn", "ck2", "xn"),
          Unit("sxn", "xn", "ck2", "xsn"), Unit("sxp", "xp", "ck2", "xsp")]
    add(row("amp_sx", "nfet", devices["sx"], sx, "vss", {"sxp": "xp", "sxn": "xn"},
            cut_all=True, strip_order=["vss", "xp", "xsp", "xsn", "xn", "vss"]), "xsx")

    # NMOS mirror from vbn: M2, the X reserve sinks, the clamp and M4 bias legs
    fingers = {"m2p": devices["m2"]["nf"], "m2n": devices["m2"]["nf"],
               "mxsp": devices["mx_sink"]["nf"], "mxsn": devices["mx_sink"]["nf"],
               "mrn": devices["mrn"]["nf"], "mb3": devices["mb3"]["nf"]}
    order = palindrome(half_row(fingers), ["mbn"] * (devices["mbn"]["nf"] // 2))
    drains = {"m2p": "vop", "m2n": "von", "mxsp": "xsp", "mxsn": "xsn",
              "mrn": "vclamp", "mb3": "vb4", "mbn": "vbn"}
    # the n half's gates below the row, so that vbn runs beside both halves alike
    specs = {name: (name, "vss", "vbn", drain, "s" if name in ("m2n", "mxsn") else "n")
             for name, drain in drains.items()}
    add(row("amp_vbn", "nfet", devices["m2"], groups(order, specs), "vss",
            {name: "vss" for name in drains}), "xvbn")

    # vclamp replica load
    add(row("amp_clamp", "pfet", devices["mrc"],
            units("mrc", "vdd", "vclamp", "vclamp", devices["mrc"]["nf"]), "vdd",
            {"mrc": "vdd"}), "xrc")

    # X replicas and M12 of both halves
    specs = {"p": ("m12xp", "vdd", "bp", "xsp", "n"), "n": ("m12xn", "vdd", "bn", "xsn", "s")}
    add(row("amp_m12x", "nfet", devices["m12x"],
            groups(halves(devices["m12x"]["nf"] // 2), specs), "vss",
            {"m12xp": "xsp", "m12xn": "xsn"}), "xm12x")
    specs = {"p": ("m12p", "xp", "bp", "dp", "n"), "n": ("m12n", "xn", "bn", "dn", "s")}
    add(row("amp_m12", "nfet", devices["m12"], groups(halves(devices["m12"]["nf"] // 2), specs),
            "vss", {"m12p": "xp", "m12n": "xn"}), "xm12")

    # M4 loads and their diode, in five rows of ten to twelve fingers
    specs = {"p": ("m4p", "n4p", "vb4", "dp", "n"), "n": ("m4n", "n4n", "vb4", "dn", "s"),
             "d": ("mp4", "np4", "vb4", "vb4", "n")}
    plans = [palindrome(["p", "n", ("d", 1, True)], [("d", 1)]),
             palindrome(["n", "p", ("d", 1, True)], [("d", 1)]),
             palindrome(["p", "n", ("d", 1, True)], [("d", 1)]),
             palindrome(["n", "p"], ["d"]),
             palindrome([("p", 1, True), ("n", 1, True), "p", "n"])]
    if devices["m4"]["nf"] != 22 or devices["mp4"]["nf"] != 11:
        raise ValueError("the M4 rows are planned for 22 fingers a half and 11 of the diode")
    for index, order in enumerate(plans):
        add(row(f"amp_m4_{index}", "pfet", devices["m4"], groups(order, specs), "vdd",
                {"m4p": "n4p", "m4n": "n4n", "mp4": "np4"}), f"xm4_{index}")

    # bias and load resistors
    # M4's degeneration d (n4p) and e (n4n) in the middle, d e e d, so that
    # the two share a centroid; with two units each they cannot also be
    # mirror images, so n4p's end is the unit left of the axis and n4n's
    # the one right of it (their lines differ by one unit pitch)
    add(resistors("amp_rbias", res["rbs"], "abcabacb" + "deed" + "bcababca",
                  {"a": ("nbs", "vss"), "b": ("nb2", "vss"), "c": ("vdd", "np4"),
                   "d": ("n4p", "vdd"), "e": ("vdd", "n4n")}), "xrb")

    # local amplifiers of X, one row a half
    for half in ("p", "n"):
        specs = {"a": (f"ma1{half}", f"ta{half}", f"x{half}", f"b{half}", "n"),
                 "b": (f"ma2{half}", f"ta{half}", f"vr{half}", f"am{half}", "s")}
        local = row(f"amp_local_{half}", "pfet", devices["ma_in"], groups("abba", specs), "vdd",
                    {f"ma1{half}": f"ta{half}", f"ma2{half}": f"ta{half}"})
        add(flipped(local) if half == "n" else local, f"xla{half}")
    for half in ("p", "n"):
        load = row(f"amp_local_load_{half}", "nfet", halved(devices["ma_load"]),
                   split_pair((f"ma3{half}", f"am{half}", f"am{half}", "vss"),
                              (f"ma4{half}", f"b{half}", f"am{half}", "vss")), "vss",
                   {f"ma3{half}": "vss", f"ma4{half}": "vss"})
        add(flipped(load) if half == "n" else load, f"xlal{half}")

    # PMOS bias mirror from vbp
    order = ["tap", "tan", "mpn", "mpb", "mpn", "mpb", "mpb", "mpn", "mpb", "mpn", "tan", "tap"]
    drains = {"tap": "tap", "tan": "tan", "mpn": "vbn", "mpb": "vbp"}
    specs = {name: ({"tap": "matp", "tan": "matn"}.get(name, name), "vdd", "vbp", drain, "n")
             for name, drain in drains.items()}
    add(row("amp_vbp", "pfet", devices["mpb"], groups(order, specs), "vdd",
            {"matp": "vdd", "matn": "vdd", "mpn": "vdd", "mpb": "vdd"}), "xvbp")
    add(row("amp_servo_tail", "pfet", halved(devices["ms_tail"]),
            split_pair(("mstp", "tsp", "vbp", "vdd"), ("mstn", "tsn", "vbp", "vdd")), "vdd",
            {"mstp": "vdd", "mstn": "vdd"}), "xst")

    # X servo pairs, two rows a half, the second the first reversed, so that
    # the pair shares a centroid across them
    count = devices["ms_in"]["nf"]
    if (count - 2) % 4:
        raise ValueError(f"the servo rows take 4k + 2 fingers a device, not {count}")
    orders = [[("a", 1, True)] + ["b", "a"] * ((count - 2) // 4) + [("b", 1)],
              [("b", 1, True)] + ["a", "b"] * ((count - 2) // 4) + [("a", 1)]]
    for half in ("p", "n"):
        specs = {"a": (f"ms1{half}", f"ts{half}", f"xf{half}", f"vr{half}", "n"),
                 "b": (f"ms2{half}", f"ts{half}", "vxref", f"sm{half}", "s")}
        for index, order in enumerate(orders):
            servo = row(f"amp_servo_{half}{index}", "pfet", devices["ms_in"], groups(order, specs),
                        "vdd", {f"ms1{half}": f"ts{half}", f"ms2{half}": f"ts{half}"})
            add(flipped(servo) if half == "n" else servo, f"xsv{half}{index}")

    # servo loads, two rows a half crossed (A B over B A)
    for half in ("p", "n"):
        fingers = split_pair((f"ms3{half}", f"sm{half}", f"sm{half}", "vss"),
                             (f"ms4{half}", f"vr{half}", f"sm{half}", "vss"))
        for index in range(2):
            load = row(f"amp_servo_load_{half}{index}", "nfet", halved(devices["ms_load"]),
                       fingers[2 * index:2 * index + 2], "vss",
                       {f"ms3{half}": "vss", f"ms4{half}": "vss"})
            add(flipped(load) if half == "n" else load, f"xsl{half}{index}")

    # servo compensation, CAP_ROWS rows a half
    count = devices["ms_comp"]["nf"]
    per_row = [count // CAP_ROWS + (1 if index < count % CAP_ROWS else 0)
               for index in range(CAP_ROWS)]
    for half in ("p", "n"):
        for index, fingers in enumerate(per_row):
            cap = row(f"amp_servo_c{half}{index}", "pfet", devices["ms_comp"],
                      units(f"msc{half}", "vdd", f"vr{half}", "vdd", fingers), "vdd",
                      {f"msc{half}": "vdd"})
            add(flipped(cap) if half == "n" else cap, f"xsc{half}{index}")

    # X filter resistors, an array a half
    for half in ("p", "n"):
        array = resistors(f"amp_rxf_{half}", res["rxf"], "a" * res["rxf"]["series"],
                          {"a": (f"x{half}", f"xf{half}")})
        add(flipped(array) if half == "n" else array, f"xrx{half}")

    # X sinks in four rows, alternating which half starts (2D common centroid)
    specs = {"p": ("msinkp", "nsp", "vcntl", "xp", "n"), "n": ("msinkn", "nsn", "vcntl", "xn", "s")}
    total = devices["msink"]["nf"] // 2
    counts = [total // 4 + (1 if index < total % 4 else 0) for index in range(4)]
    for index, count in enumerate(counts):
        add(row(f"amp_sink_{index}", "nfet", devices["msink"],
                groups(halves(count, "p" if index % 2 == 0 else "n"), specs), "vss",
                {"msinkp": "nsp", "msinkn": "nsn"}), f"xsk{index}")

    # ibias mirror, above the sink degeneration so that vss ends there
    add(row("amp_ibias", "nfet", halved(devices["mbs"]),
            split_pair(("mbs", "ibias", "ibias", "nbs"), ("mb2", "vbp", "ibias", "nb2")), "vss",
            {"mbs": "nbs", "mb2": "nb2"}), "xib")

    # sink degeneration: six strings of four a half. The n half's units are
    # the mirror image of the p half's (order[-1 - i] is the partner of
    # order[i]) and each string starts where its partner ends, so that the
    # nsn line is the mirror image of the nsp line; each pair of strings
    # keeps a common centroid (p n n p in each half).
    strings, series = res["rsink"]["parallel"], res["rsink"]["series"]
    if series % 4:
        raise ValueError(f"rsink takes a multiple of four units in series, not {series}")
    letters = "abcdefghijkl"[:2 * strings]
    partner = {p: n for p, n in zip(letters[:strings], letters[strings:])}
    partner.update({n: p for p, n in list(partner.items())})
    order = mirrored("".join((p + partner[p] * 2 + p) * (series // 4) for p in letters[:strings]),
                     partner)
    ends = {letter: ("nsp", "vss") if index < strings else ("vss", "nsn")
            for index, letter in enumerate(letters)}
    add(resistors("amp_rsink", res["rsink"], order, ends, ends_at="top"), "xrs")

    # Cc of each half, mirror images, and Rc
    add(capacitor("amp_ccp", sizes["capacitors"]["cc"], flip=True), "xccp",
        {"top": "cp", "bottom": "vop"})
    add(capacitor("amp_ccn", sizes["capacitors"]["cc"]), "xccn", {"top": "cn", "bottom": "von"})
    # Rc of the n half is the mirror image of the p half's, for any count of units
    series = res["rc"]["series"]
    rc_order = mirrored("a" * (series - series // 2) + "b" * (series // 2), {"a": "b", "b": "a"})
    # an odd count of units ends each resistor on both sides: gp and gn at
    # the bottom towards S1 and M1, cp and cn at the top by the Cc tabs
    add(resistors("amp_rc", res["rc"], rc_order, {"a": ("gp", "cp"), "b": ("gn", "cn")},
                  body_side="bottom"), "xrcc")
    return rows


# The amplifier's floorplan, top down: the G cluster (Rc between the Cc
# plates), S1 and the clock generator on the axis with the servo pairs
# beside them, then D (M4, M12) and X (SX, M12x, the sinks and their
# degeneration, the local amplifiers and the X filter), then the bias rows
# with the servo compensation beside them, and the servo loads. Each side
# entry puts the p half's item left of the axis and the n half's right;
# a fourth field keeps the pair from rising above that item's top.
AMP_PLAN = [
    ("sides", "xslp0", "xsln0"), ("sides", "xslp1", "xsln1"),
    ("middle", "xrcc"), ("sides", "xccp", "xccn"), ("sides", "xscp0", "xscn0"),
    ("middle", "xm1"), ("middle", "xs1"), ("middle", "xckp"), ("middle", "xckn"),
    ("middle", "xdlp"), ("middle", "xdln"), ("middle", "xs2"),
    ("sides", "xsvp0", "xsvn0"), ("sides", "xsvp1", "xsvn1"), ("sides", "xrc", "xst"),
    ("sides", "xib", None),
    ("middle", "xm4_0"), ("middle", "xm4_1"), ("middle", "xm4_2"), ("middle", "xm4_3"),
    ("middle", "xm4_4"), ("sides", "xrxp", "xrxn"),
    ("middle", "xm12"), ("middle", "xsx"), ("middle", "xm12x"),
    ("sides", "xlap", "xlan", "xm12"), ("sides", "xlalp", "xlaln", "xm12"),
    ("middle", "xvbn"), ("middle", "xvbp"), ("middle", "xrb"),
    ("sides", "xscp1", "xscn1"), ("sides", "xscp2", "xscn2"),
    ("sides", "xsk0", "xsk1"), ("sides", "xsk2", "xsk3"), ("middle", "xrs"),
]
AMP_HALF_WIDTH = 88500
# the rows that the clock trunks join keep side items this far from the
# axis, so that the trunks of the rows' other nets pass outside the zone
CORRIDOR = 16000
ZONE_ROWS = ("xs1", "xckp", "xckn", "xdlp", "xdln", "xs2", "xm12", "xsx", "xm12x")


def amp(sizes, plan=None):
    cell = Cell("sh_tia_amp")
    rows = amp_rows(sizes)
    for prefix in ZONE_ROWS:
        rows[prefix][0].corridor = CORRIDOR
    plan = plan or AMP_PLAN
    used = [prefix for entry in plan for prefix in entry[1:3] if prefix]
    if sorted(used) != sorted(rows):
        raise ValueError(f"the plan places {sorted(set(used) ^ set(rows))} not once each")
    entries = [(entry[0], *[rows[prefix] if prefix else None for prefix in entry[1:3]], *entry[3:])
               for entry in plan]
    placed = pack(cell, entries, AMP_HALF_WIDTH)
    blockages = []
    for item in placed:
        if getattr(item.child, "blockage", None) is not None:
            plate = item.child.blockage.moved(item.dx, item.dy).grow(CAP_SPACE - TRACK_SPACE)
            blockages.append((plate.x0, plate.x1, plate.y0, plate.y1, item.net("bottom")))
    # vss and vdd each on two trunks mirrored about the axis: with one trunk
    # on one side, the half whose sink degeneration ends lie on the other
    # side reached vss through more of the ring (the wire-resistance
    # assembly of commit d5d0cca: -0.94 mV of offset, 0.006 mV with the
    # amplifier's vss wiring taken out)
    trunks = route(cell, placed, widths={"vdd": POWER_WIDTH, "vss": POWER_WIDTH},
                   blockages=blockages, zone=True, twins=("vss", "vdd"))
    label(cell, "sh_tia_amp", trunks)
    cell.fill = fill(cell, placed)
    by_prefix = {item.prefix: item for item in placed}
    cell.matched = [
        ("amp_m1", ["xm1"], "vop", "von"),
        ("amp_m2", ["xvbn"], "vop", "von"),
        ("amp_reserve", ["xvbn"], "xsp", "xsn"),
        ("amp_m12", ["xm12"], "dp", "dn"),
        ("amp_m12x", ["xm12x"], "xsp", "xsn"),
        ("amp_m4", [f"xm4_{index}" for index in range(5)], "dp", "dn"),
        ("amp_sinks", ["xsk0", "xsk1", "xsk2", "xsk3"], "xp", "xn"),
        ("amp_local_p", ["xlap"], "bp", "amp"),
        ("amp_local_n", ["xlan"], "bn", "amn"),
        ("amp_servo_p", ["xsvp0", "xsvp1"], "vrp", "smp"),
        ("amp_servo_n", ["xsvn0", "xsvn1"], "vrn", "smn"),
        ("amp_vbp_tails", ["xvbp"], "tap", "tan"),
        ("amp_vbp", ["xvbp"], "vbp", "vbn"),
        ("amp_ibias", ["xib"], "ibias", "vbp"),
        ("amp_local_load_p", ["xlalp"], "amp", "bp"),
        ("amp_local_load_n", ["xlaln"], "amn", "bn"),
        ("amp_servo_load_p", ["xslp0", "xslp1"], "smp", "vrp"),
        ("amp_servo_load_n", ["xsln0", "xsln1"], "smn", "vrn"),
        ("amp_servo_tail", ["xst"], "tsp", "tsn"),
        ("amp_s1", ["xs1"], "dp", "dn"),
        ("amp_s2", ["xs2"], "dp", "dn"),
        ("amp_sx", ["xsx"], "xsp", "xsn"),
    ]
    cell.matched = [(name, [by_prefix[prefix] for prefix in prefixes], first, second)
                    for name, prefixes, first, second in cell.matched]
    return cell


def matched_view(name, rows, nets):
    """The rows of one matched group as placed, with their strips of nets
    labelled, for the centroid check"""
    view = Cell(name)
    for item in rows:
        view.shapes += [(layer, rect.moved(item.dx, item.dy)) for layer, rect in item.child.shapes]
    gds = view.gds_cell()
    number, texttype = LABEL["met2"]
    for item in rows:
        for terminal in item.terminals():
            if terminal.net in nets and terminal.layer == "met2":
                gds.add(gdstk.Label(terminal.net, (terminal.rect.cx, terminal.rect.cy),
                                    layer=number, texttype=texttype))
    return gds


def write_matched(cell, folder):
    """One GDS for each matched group and a list of the checks to run"""
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for name, rows, first, second in getattr(cell, "matched", []):
        library = gdstk.Library(unit=DBU_UM * 1e-6, precision=DBU_UM * 1e-6)
        library.add(matched_view(name, rows, {first, second}))
        library.write_gds(str(folder / f"{name}.gds"))
        lines.append(f"{name}.gds {first} {second}")
    return lines


def rnet(sizes):
    res = sizes["resistors"]
    cell = Cell("sh_tia_rnet")
    # 2R1 (a, b) and R1 (c, d): the n half's units are the mirror image of
    # the p half's (order[-1 - i] is the partner of order[i]) and each n
    # resistor starts where its partner ends, so that every end line of the
    # n half is the mirror image of the p half's. In each half a and b, and
    # c and d, have equal sums of places, so all four share one centroid.
    if res["r2r1"]["series"] % 16 or res["r2r1"]["series"] != 2 * res["r1"]["series"]:
        raise ValueError("2R1 takes a multiple of sixteen units and twice R1's")
    partner = {"a": "b", "b": "a", "c": "d", "d": "c"}
    order = mirrored(("abcbad" + "dabcba") * (res["r2r1"]["series"] // 16), partner)
    # each resistor in two halves, one in each of two arrays whose end lines
    # face each other, joined by the nets w*
    upper = resistors("rnet_wide_upper", res["r1"], order,
                      {"a": ("vip", "wa"), "b": ("wb", "vin"), "c": ("vop", "wc"),
                       "d": ("wd", "von")})
    lower = resistors("rnet_wide_lower", res["r1"], order,
                      {"a": ("wa", "xp"), "b": ("xn", "wb"), "c": ("wc", "xp"), "d": ("xn", "wd")},
                      ends_at="top", body_side="bottom")
    # CM sense, each half's string the mirror image of the other's
    count = res["rsense"]["series"]
    sense = "ef" * (count // 2) + "e" + "g" * res["rsense_bottom"]["series"] + "f" + "ef" * (count // 2)
    narrow = resistors("rnet_sense", res["rsense"], sense,
                       {"e": ("vs", "vop"), "f": ("vs", "von"), "g": ("vs", "vss")},
                       body_side="bottom")
    divider = interleave({"h": res["rdiv_top"]["series"], "j": res["rdiv_bottom"]["series"],
                          "i": res["rdiv_mid"]["series"]})
    divider = resistors("rnet_divider", res["rdiv_top"], divider,
                        {"h": ("vdd", "vxref"), "i": ("vxref", "vcmref"), "j": ("vss", "vcmref")})
    placed = pack(cell, [("middle", (upper, "xwu", {})), ("middle", (lower, "xwl", {})),
                         ("sides", (narrow, "xs", {}), (divider, "xd", {}))], HALF_WIDTH)
    trunks = route(cell, placed, widths={"vdd": POWER_WIDTH, "vss": POWER_WIDTH})
    label(cell, "sh_tia_rnet", trunks)
    cell.fill = fill(cell, placed)
    return cell


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/sh_tia/layout")
    sizes = json.loads((HERE / "sizes.json").read_text())
    checks = []
    for cell in (cmfb(sizes), rnet(sizes), amp(sizes)):
        cell.write(folder)
        box = cell.bbox()
        print(f"wrote {folder / cell.name}.gds: {box.width / 1000:g} x {box.height / 1000:g} um, "
              f"rows and arrays {cell.fill:.1%} of it")
        checks += write_matched(cell, folder / "matched")
    (folder / "matched" / "checks.txt").write_text("\n".join(checks) + "\n")
    print(f"wrote {len(checks)} matched groups into {folder / 'matched'}")


if __name__ == "__main__":
    main(sys.argv)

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
from coif.route import Placed, RouteError, run, via_stack     # noqa: E402
from coif.shapes import Rect, bounding, snap_down             # noqa: E402

from netlist import PORTS                                     # noqa: E402

HERE = Path(__file__).resolve().parent
ROW_GAP = 2000
TRACK_SPACE = 300
TRACK_STEP = 100
# nets that a clock edge must not reach except through the switches: the
# held gates and Cc top plates, D, X and xs of both halves (architecture,
# Floorplan), and vbn, the gate line of the NMOS mirror, which the drift
# trace found (doc/layout.md, Drift on the assembly)
QUIET = {"gp", "gn", "cp", "cn", "dp", "dn", "xp", "xn", "xsp", "xsn", "vbn"}
CLOCKS = {"trk", "trkb", "dl1", "ck1", "ck1b", "ck2", "ck2b"}
APART = 3000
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
# as wide as a via2 pad, so that pads on one trunk leave no notch
TRUNK_WIDTH = 340
CAP_TAB = 2800
AROUND = 20000
# other met3 keeps capm.11 (1.34 um) from a MiM and capm.2b (1.2 um) from its plate
CAP_SPACE = 1400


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
    cell = device_row(name, kind, nm(size["w"]), nm(size["l"]), fingers, body, sources,
                      **options)
    cell.nets = {node: node for device in cell.devices for node in device.nodes}
    return cell


def resistors(name, size, order, ends, body="vss", ends_at="bottom"):
    """A unit-resistor array whose resistors run between the nets in ends
    (letter: (first net, last net)); each net's met2 line past the heads is
    its terminal, and the bodies are kept clear of every trunk"""
    w, l = nm(size["w"]), nm(size["l"])
    cell = resistor_array(name, w, l, order, body=body, sparse_ring=True, ends=ends,
                          ends_at=ends_at)
    # the body through the ring's top side, which the rows above reach
    # without passing the bodies
    cell.terminals = [Terminal(pin.name, pin.layer, pin.rect, stretch=True)
                      for pin in cell.pins if pin.name != body]
    cell.terminals.append(Terminal(body, "met1", cell.ring.sides["top"], stretch=True))
    cell.nets = {net: net for net in cell.ports}
    cell.bodies = bounding(cell.layer("poly_res"))
    return cell


def capacitor(name, size, flip=False):
    """Cc of one half: top plate (the gate side) on met4 with a tab past the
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
    tab = Rect(capm.x0, plate.y0 - CAP_TAB, capm.x0 + 1000, capm.y0 + 1000)
    cell.add("met4", tab)
    bottom = Rect(plate.x1 - 380, plate.y0, plate.x1, plate.y1)
    # nothing else runs on met4 below the plates, so the tab may stretch
    foot = Rect(tab.x0, tab.y0, tab.x1, tab.y0 + 400)
    cell.terminals = [Terminal("top", "met4", foot, stretch=True, y=tab.y0 + 200),
                      Terminal("bottom", "met3", bottom, y=bottom.y0 + 200)]
    cell.nets = {}
    cell.blockage = plate
    if flip:
        cell.shapes = [(layer, mirror_x(rect)) for layer, rect in cell.shapes]
        for pin in cell.pins:
            pin.rect = mirror_x(pin.rect)
        cell.terminals = [Terminal(terminal.net, terminal.layer, mirror_x(terminal.rect),
                                   terminal.stretch, terminal.y) for terminal in cell.terminals]
        cell.blockage = mirror_x(plate)
    return cell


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

def stack(cell, rows, top=0):
    """Place rows top to bottom, each centred on x = 0 (the symmetry
    axis), ROW_GAP apart; rows is a list of (cell, prefix, nets). A row
    with align = (net, x) has its one terminal on net centred on x instead."""
    placed = []
    y = top
    for child, prefix, nets in rows:
        box = child.bbox()
        dx = -snap_down((box.x0 + box.x1) / 2)
        if getattr(child, "align", None):
            net, x = child.align
            bar, = [terminal for terminal in child.terminals if terminal.net == net]
            dx = snap_down(x - bar.rect.cx)
        dy = y - box.y1
        nets = {**child.nets, **nets}
        placed.append(Placed(cell, child, dx, dy, prefix, nets))
        y = dy + box.y0 - ROW_GAP
    return placed, y


# routing

def half_width(width):
    return max(width // 2, 185)


def spans(terminals, width):
    """x interval where a trunk can meet every terminal that does not stretch"""
    low, high = -10**9, 10**9
    for terminal in terminals:
        if not terminal.stretch:
            low = max(low, terminal.rect.x0 + MARGIN[terminal.layer])
            high = min(high, terminal.rect.x1 - MARGIN[terminal.layer])
    return low, high


def via_y(terminal):
    return terminal.y if terminal.y is not None else snap_down(terminal.rect.cy)


def clearance(net, other):
    """Trunk spacing: the quiet nets keep well away from clocks, and from
    every trunk that has no mirror image about the axis, so that both
    halves of a quiet pair see the same neighbours"""
    if {net, other} & QUIET and {net, other} & CLOCKS:
        return APART
    for first, second in ((net, other), (other, net)):
        if first in QUIET and first in PAIRED and second not in PAIRED and second is not None:
            return APART
    return TRACK_SPACE


def free(net, x, width, y0, y1, taken):
    reach = half_width(width)
    for ox0, ox1, oy0, oy1, other in taken:
        if other == net or y1 < oy0 or y0 > oy1:
            continue
        if other == ZONE_NET:
            if net not in CLOCKS and x + reach > ox0 and x - reach < ox1:
                return False
            continue
        space = clearance(net, other)
        if not (x + reach + space <= ox0 or x - reach - space >= ox1):
            return False
    return True


def candidates(net, terminals, x_range):
    """Every x where a trunk meets the net's fixed terminals, nearest the
    middle of its terminals first"""
    low, high = spans(terminals, 0)
    if low > high:
        raise RouteError(f"net {net}: its fixed terminals share no x")
    if low == -10**9:
        low, high = x_range
        centre = sum(t.rect.cx for t in terminals) / len(terminals)
    else:
        centre = (low + high) / 2
    result = sorted(range(snap_down(low), snap_down(high) + 1, 5),
                    key=lambda x: (abs(x - centre), x))
    if high - low > 4 * TRACK_STEP:
        result = [x for x in result if x % TRACK_STEP == 0] or result
    return result


def tracks(nets, widths, blockages, x_range, twins=()):
    """A trunk x for each net: nets bound to a fixed terminal first, then
    the longest, each at the free x nearest the middle of its terminals; the
    nets of a mirrored pair together, at x and -x, and each net of twins at
    an x where -x is free as well, for a second trunk there (returned under
    (net, "twin")). Two trunks whose y spans overlap keep TRACK_SPACE
    between pads."""
    partner = {}
    for first, second in MIRRORED:
        if first in nets and second in nets:
            partner[first], partner[second] = second, first
    order = sorted(nets, key=lambda net: (spans(nets[net], 0)[1] - spans(nets[net], 0)[0],
                                          -(max(map(via_y, nets[net])) -
                                            min(map(via_y, nets[net]))), net))
    taken = list(blockages)
    result = {}

    def extent(net):
        return (min(map(via_y, nets[net])) - 900, max(map(via_y, nets[net])) + 900)

    for net in order:
        if net in result:
            continue
        width = widths.get(net, TRUNK_WIDTH)
        y0, y1 = extent(net)
        other = partner.get(net)
        if net in twins:
            reach = half_width(width)
            x = next((x for x in candidates(net, nets[net], x_range)
                      if abs(x) >= reach + TRACK_SPACE // 2 and free(net, x, width, y0, y1, taken)
                      and free(net, -x, width, y0, y1, taken)), None)
            if x is None:
                raise RouteError(f"net {net}: no free pair of mirrored tracks for it and its twin")
            result[net], result[(net, "twin")] = x, -x
            taken.append((x - reach, x + reach, y0, y1, net))
            taken.append((-x - reach, -x + reach, y0, y1, net))
            continue
        if other is None:
            x = next((x for x in candidates(net, nets[net], x_range)
                      if free(net, x, width, y0, y1, taken)), None)
            if x is None:
                raise RouteError(f"net {net}: no free track")
            result[net] = x
            taken.append((x - half_width(width), x + half_width(width), y0, y1, net))
            continue

        # a mirrored pair: net at x, its partner at -x, clear of each other
        oy0, oy1 = extent(other)
        allowed = set(candidates(other, nets[other], x_range))
        reach = half_width(width)
        for x in candidates(net, nets[net], x_range):
            if (-x in allowed and abs(x) >= reach + TRACK_SPACE // 2 and
                    free(net, x, width, y0, y1, taken) and
                    free(other, -x, width, oy0, oy1, taken)):
                break
        else:
            raise RouteError(f"nets {net} and {other}: no free pair of mirrored tracks")
        result[net], result[other] = x, -x
        taken.append((x - reach, x + reach, y0, y1, net))
        taken.append((-x - reach, -x + reach, oy0, oy1, other))
    return result


def trunk(cell, x, terminals, width):
    """A vertical met3 run at x through every terminal's via point, each
    terminal extended to x along its own metal where it stretches"""
    ys = []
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
        elif terminal.layer == "met4":
            via_stack(cell, x, y, "met3", "met4")
        ys.append(y)
    # met3.6 asks 0.24 um2 of a short trunk
    low, high = min(ys), max(ys)
    short = max(0, snap_down(240000 / width) - (high - low) - width)
    low, high = low - snap_down(short / 2 + 5), high + snap_down(short / 2 + 5)
    return run(cell, "met3", (x, low), (x, high), width=width)


def route(cell, placed, extra=(), widths=None, blockages=(), x_range=None, zone=False,
          twins=()):
    """Join the terminals of every net of the placed rows by one trunk each;
    returns each net's trunk. With zone, the clock trunks keep to the
    axis between two vss shields. Each net of twins has a second trunk at
    the mirror image of its first, through every terminal that stretches,
    so that both halves reach that net alike."""
    nets = {}
    for item in placed:
        for terminal in item.terminals():
            nets.setdefault(terminal.net, []).append(terminal)
    for terminal in extra:
        nets.setdefault(terminal.net, []).append(terminal)
    widths = widths or {}
    # no trunk crosses a resistor body, so a trunk that must pass an array
    # goes round its end, past the widest row where need be
    blockages = list(blockages)
    for item in placed:
        bodies = getattr(item.child, "bodies", None)
        if bodies is not None:
            band = bodies.moved(item.dx, item.dy)
            blockages.append((band.x0, band.x1, band.y0, band.y1, None))
    shields = []
    if zone:
        ys = [via_y(terminal) for net in CLOCKS & set(nets) for terminal in nets[net]]
        y0, y1 = min(ys) - 900, max(ys) + 900
        # other trunks also keep APART from the ends of the clock trunks
        blockages.append((-ZONE, ZONE, y0 - APART, y1 + APART, ZONE_NET))
        sides = [terminal for terminal in nets["vss"] if terminal.layer == "met1" and
                 y0 <= via_y(terminal) <= y1]
        if not sides:
            raise RouteError("no vss ring side among the clock rows to hold the shields")
        for sign in (-1, 1):
            x = sign * (ZONE - SHIELD_WIDTH // 2)
            blockages.append((x - SHIELD_WIDTH // 2, x + SHIELD_WIDTH // 2, y0, y1, "vss"))
            shields.append((x, sides))
    box = cell.bbox()
    x_range = x_range or (box.x0 - AROUND, box.x1 + AROUND)
    xs = tracks(nets, widths, blockages, x_range, twins)
    trunks = {net: trunk(cell, xs[net], nets[net], widths.get(net, TRUNK_WIDTH))
              for net in sorted(nets)}
    for net in twins:
        stretching = [terminal for terminal in nets[net] if terminal.stretch]
        if not stretching:
            raise RouteError(f"net {net}: no terminal that stretches for its twin trunk")
        trunk(cell, xs[(net, "twin")], stretching, widths.get(net, TRUNK_WIDTH))
    for x, sides in shields:
        trunk(cell, x, sides, SHIELD_WIDTH)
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
    placed, _ = stack(cell, [(tail, "xt", {}), (pair, "xp", {}), (load, "xl", {})])
    trunks = route(cell, placed, widths={"vdd": POWER_WIDTH, "vss": POWER_WIDTH})
    label(cell, "sh_tia_cmfb", trunks)
    cell.matched = [("cmfb_pair", [placed[1]], "vcntl", "cm"),
                    ("cmfb_load", [placed[2]], "cm", "vcntl")]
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


def amp(sizes):
    devices, res = sizes["devices"], sizes["resistors"]
    cell = Cell("sh_tia_amp")
    rows = []

    def add(child, prefix, nets=None):
        rows.append((child, prefix, nets or {}))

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

    # M4 loads and their diode, in three rows
    specs = {"p": ("m4p", "n4p", "vb4", "dp", "n"), "n": ("m4n", "n4n", "vb4", "dn", "s"),
             "d": ("mp4", "np4", "vb4", "vb4", "n")}
    plans = [palindrome(["p", "n", "p", "n", "d"], [("d", 1)]),
             palindrome(["n", "p", "n", "p", "d"]),
             palindrome([("p", 1, True), ("n", 1, True), "p", "n"], ["d"])]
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
    for half, other in (("p", "n"), ("n", "p")):
        specs = {"a": (f"ma1{half}", f"ta{half}", f"x{half}", f"b{half}", "n"),
                 "b": (f"ma2{half}", f"ta{half}", f"vr{half}", f"am{half}", "s")}
        add(row(f"amp_local_{half}", "pfet", devices["ma_in"], groups("abba", specs), "vdd",
                {f"ma1{half}": f"ta{half}", f"ma2{half}": f"ta{half}"}), f"xla{half}")
    loads = (split_pair(("ma3p", "amp", "amp", "vss"), ("ma4p", "bp", "amp", "vss")) +
             split_pair(("ma3n", "amn", "amn", "vss"), ("ma4n", "bn", "amn", "vss"), "s"))
    add(row("amp_local_load", "nfet", halved(devices["ma_load"]), loads, "vss",
            {"ma3p": "vss", "ma4p": "vss", "ma3n": "vss", "ma4n": "vss"}), "xlal")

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

    # X servo pairs, one row a half, and their loads
    for half in ("p", "n"):
        specs = {"a": (f"ms1{half}", f"ts{half}", f"xf{half}", f"vr{half}", "n"),
                 "b": (f"ms2{half}", f"ts{half}", "vxref", f"sm{half}", "s")}
        count = devices["ms_in"]["nf"] // 2
        # ms2 takes the middle group, ms1 a single finger at each end
        order = palindrome([("a", 1, True)] + ["b", "a"] * (count // 2), ["b"])
        add(row(f"amp_servo_{half}", "pfet", devices["ms_in"], groups(order, specs), "vdd",
                {f"ms1{half}": f"ts{half}", f"ms2{half}": f"ts{half}"}), f"xsv{half}")
    loads = (split_pair(("ms3p", "smp", "smp", "vss"), ("ms4p", "vrp", "smp", "vss")) +
             split_pair(("ms3n", "smn", "smn", "vss"), ("ms4n", "vrn", "smn", "vss"), "s"))
    add(row("amp_servo_load", "nfet", halved(devices["ms_load"]), loads, "vss",
            {"ms3p": "vss", "ms4p": "vss", "ms3n": "vss", "ms4n": "vss"}), "xsl")
    count = devices["ms_comp"]["nf"]
    for half in ("p", "n"):
        for index in range(2):
            add(row(f"amp_servo_c{half}{index}", "pfet", devices["ms_comp"],
                    units(f"msc{half}", "vdd", f"vr{half}", "vdd", count // 2), "vdd",
                    {f"msc{half}": "vdd"}), f"xsc{half}{index}")

    # X filter resistors
    add(resistors("amp_rxf", res["rxf"], "abba", {"a": ("xp", "xfp"), "b": ("xn", "xfn")}), "xrx")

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

    # Cc of each half, side by side on top, and Rc under them
    cap_p = capacitor("amp_ccp", sizes["capacitors"]["cc"], flip=True)
    cap_n = capacitor("amp_ccn", sizes["capacitors"]["cc"])
    # Rc of the n half is the mirror image of the p half's, for any count of units
    series = res["rc"]["series"]
    rc_order = mirrored("a" * (series - series // 2) + "b" * (series // 2), {"a": "b", "b": "a"})
    rc = resistors("amp_rc", res["rc"], rc_order, {"a": ("cp", "gp"), "b": ("gn", "cn")})
    placed, bottom = stack(cell, [(rc, "xrcc", {})] + rows)
    top = max(item.box().y1 for item in placed) + ROW_GAP
    caps = []
    for child, prefix, nets, right in ((cap_p, "xccp", {"top": "cp", "bottom": "vop"}, False),
                                       (cap_n, "xccn", {"top": "cn", "bottom": "von"}, True)):
        box = child.bbox()
        dx = ROW_GAP // 2 - box.x0 if right else -ROW_GAP // 2 - box.x1
        caps.append(Placed(cell, child, dx, top - box.y0, prefix, nets))
    blockages = []
    for item in caps:
        plate = item.child.blockage.moved(item.dx, item.dy).grow(CAP_SPACE - TRACK_SPACE)
        blockages.append((plate.x0, plate.x1, plate.y0, plate.y1, item.net("bottom")))
    # vss and vdd each on two trunks mirrored about the axis: with one trunk
    # on one side, the half whose sink degeneration ends lie on the other
    # side reached vss through more of the ring (the wire-resistance
    # assembly of commit d5d0cca: -0.94 mV of offset, 0.006 mV with the
    # amplifier's vss wiring taken out)
    trunks = route(cell, placed + caps, widths={"vdd": POWER_WIDTH, "vss": POWER_WIDTH},
                   blockages=blockages, zone=True, twins=("vss", "vdd"))
    label(cell, "sh_tia_amp", trunks)
    by_prefix = {item.prefix: item for item in placed}
    cell.matched = [
        ("amp_m1", ["xm1"], "vop", "von"),
        ("amp_m2", ["xvbn"], "vop", "von"),
        ("amp_reserve", ["xvbn"], "xsp", "xsn"),
        ("amp_m12", ["xm12"], "dp", "dn"),
        ("amp_m12x", ["xm12x"], "xsp", "xsn"),
        ("amp_m4", ["xm4_0", "xm4_1", "xm4_2"], "dp", "dn"),
        ("amp_sinks", ["xsk0", "xsk1", "xsk2", "xsk3"], "xp", "xn"),
        ("amp_local_p", ["xlap"], "bp", "amp"),
        ("amp_local_n", ["xlan"], "bn", "amn"),
        ("amp_servo_p", ["xsvp"], "vrp", "smp"),
        ("amp_servo_n", ["xsvn"], "vrn", "smn"),
        ("amp_vbp_tails", ["xvbp"], "tap", "tan"),
        ("amp_vbp", ["xvbp"], "vbp", "vbn"),
        ("amp_ibias", ["xib"], "ibias", "vbp"),
        ("amp_local_load_p", ["xlal"], "amp", "bp"),
        ("amp_local_load_n", ["xlal"], "amn", "bn"),
        ("amp_servo_load_p", ["xsl"], "smp", "vrp"),
        ("amp_servo_load_n", ["xsl"], "smn", "vrn"),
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
    if res["r2r1"]["series"] % 8 or res["r2r1"]["series"] != 2 * res["r1"]["series"]:
        raise ValueError("2R1 takes a multiple of eight units and twice R1's")
    partner = {"a": "b", "b": "a", "c": "d", "d": "c"}
    order = mirrored(("abcbad" + "dabcba") * (res["r2r1"]["series"] // 8), partner)
    wide = resistors("rnet_wide", res["r1"], order,
                     {"a": ("vip", "xp"), "b": ("xn", "vin"), "c": ("vop", "xp"), "d": ("xn", "von")})
    # CM sense, each half's string the mirror image of the other's
    count = res["rsense"]["series"]
    sense = "ef" * (count // 2) + "e" + "g" * res["rsense_bottom"]["series"] + "f" + "ef" * (count // 2)
    narrow = resistors("rnet_sense", res["rsense"], sense,
                       {"e": ("vs", "vop"), "f": ("vs", "von"), "g": ("vs", "vss")})
    divider = interleave({"h": res["rdiv_top"]["series"], "j": res["rdiv_bottom"]["series"],
                          "i": res["rdiv_mid"]["series"]})
    divider = resistors("rnet_divider", res["rdiv_top"], divider,
                        {"h": ("vdd", "vxref"), "i": ("vxref", "vcmref"), "j": ("vss", "vcmref")})
    placed, _ = stack(cell, [(wide, "xw", {}), (divider, "xd", {}), (narrow, "xs", {})])
    trunks = route(cell, placed, widths={"vdd": POWER_WIDTH, "vss": POWER_WIDTH})
    label(cell, "sh_tia_rnet", trunks)
    return cell


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/sh_tia/layout")
    sizes = json.loads((HERE / "sizes.json").read_text())
    checks = []
    for cell in (cmfb(sizes), rnet(sizes), amp(sizes)):
        cell.write(folder)
        print(f"wrote {folder / cell.name}.gds")
        checks += write_matched(cell, folder / "matched")
    (folder / "matched" / "checks.txt").write_text("\n".join(checks) + "\n")
    print(f"wrote {len(checks)} matched groups into {folder / 'matched'}")


if __name__ == "__main__":
    main(sys.argv)

"""Layout of the sh_tia sub-cells from sizes.json."""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from coif.cell import Cell                                   # noqa: E402
from coif.primitives.resistors import resistor_array          # noqa: E402
from coif.primitives.row import Terminal, Unit, device_row    # noqa: E402
from coif.route import Placed, RouteError, run, via_stack     # noqa: E402
from coif.shapes import Rect, snap_down                       # noqa: E402

from netlist import PORTS                                     # noqa: E402

HERE = Path(__file__).resolve().parent
ROW_GAP = 2000
TRACK_SPACE = 300
TRACK_STEP = 100
POWER_WIDTH = 1500
# as wide as a via2 pad, so that pads on one trunk leave no notch
TRUNK_WIDTH = 340
TAB = 900
TAB_STEP = 500


def nm(um):
    return int(round(um * 1000))


# rows

def units(device, left, gate, right, count, side="n"):
    """count fingers of one device, each turned to share the diffusion it
    ends on with the next"""
    result = []
    for index in range(count):
        pair = (left, right) if index % 2 == 0 else (right, left)
        result.append(Unit(device, pair[0], gate, pair[1], side))
    return result


def row(name, kind, size, fingers, body, sources):
    cell = device_row(name, kind, nm(size["w"]), nm(size["l"]), fingers, body, sources)
    cell.nets = {node: node for device in cell.devices for node in device.nodes}
    return cell


def resistors(name, size, order, ends, body="vss"):
    """A unit-resistor array whose resistors run between the nets in ends
    (letter: (first net, last net)). Each free head gets a met1 tab over its
    own body, clear of the link tracks on the heads, where the trunk lands."""
    w, l = nm(size["w"]), nm(size["l"])
    cell = resistor_array(name, w, l, order, body=body)
    terminals = []
    depth = {True: 0, False: 0}
    middle = cell.bbox(["poly"]).cy
    for pin in sorted(cell.pins, key=lambda pin: pin.rect.cx):
        if pin.name == body:
            terminals.append(Terminal(body, "met1", pin.rect))
            continue
        # tabs of one side reach to different depths, so their met2 runs to
        # the trunks pass each other
        head = pin.rect
        top = head.cy > middle
        reach = TAB + depth[top] * TAB_STEP
        depth[top] += 1
        width = max(head.width, 320)
        x0 = snap_down(head.cx - width / 2)
        edge = head.y0 if top else head.y1
        tab = Rect(x0, edge - reach if top else edge, x0 + width, edge if top else edge + reach)
        cell.add("met1", tab)
        y = tab.y0 + 200 if top else tab.y1 - 200
        terminals.append(Terminal(pin.name, "met1", tab, stretch=True, y=y))
    cell.terminals = terminals
    cell.nets = {f"{letter}{end}": net for letter, pair in ends.items()
                 for end, net in zip("pn", pair)}
    cell.nets[body] = body
    return cell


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
    axis), ROW_GAP apart; rows is a list of (cell, prefix, nets)."""
    placed = []
    y = top
    for child, prefix, nets in rows:
        box = child.bbox()
        dx = -snap_down((box.x0 + box.x1) / 2)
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
    pad = 185
    for terminal in terminals:
        if not terminal.stretch:
            low = max(low, terminal.rect.x0 + pad)
            high = min(high, terminal.rect.x1 - pad)
    return low, high


def via_y(terminal):
    return terminal.y if terminal.y is not None else snap_down(terminal.rect.cy)


def tracks(nets, widths, blockages, x_range):
    """A trunk x for each net: nets bound to a fixed terminal first, then
    the longest, each at the free x nearest the middle of its terminals.
    Two trunks whose y spans overlap keep TRACK_SPACE between pads."""
    order = sorted(nets, key=lambda net: (spans(nets[net], 0)[1] - spans(nets[net], 0)[0],
                                          -(max(map(via_y, nets[net])) -
                                            min(map(via_y, nets[net]))), net))
    taken = list(blockages)
    result = {}
    for net in order:
        terminals = nets[net]
        width = widths.get(net, TRUNK_WIDTH)
        y0 = min(map(via_y, terminals)) - 900
        y1 = max(map(via_y, terminals)) + 900
        low, high = spans(terminals, width)
        if low > high:
            raise RouteError(f"net {net}: its fixed terminals share no x")
        if low == -10**9:
            low, high = x_range
            centre = sum(t.rect.cx for t in terminals) / len(terminals)
        else:
            centre = (low + high) / 2
        candidates = sorted(range(snap_down(low), snap_down(high) + 1, 5),
                            key=lambda x: (abs(x - centre), x))
        if high - low > 4 * TRACK_STEP:
            candidates = [x for x in candidates if x % TRACK_STEP == 0] or candidates
        for x in candidates:
            reach = half_width(width)
            if all(other_net == net or y1 < oy0 or y0 > oy1 or
                   x + reach + TRACK_SPACE <= ox0 or x - reach - TRACK_SPACE >= ox1
                   for ox0, ox1, oy0, oy1, other_net in taken):
                break
        else:
            raise RouteError(f"net {net}: no free track")
        result[net] = x
        taken.append((x - reach, x + reach, y0, y1, net))
    return result


def trunk(cell, x, terminals, width):
    """A vertical met3 run at x through every terminal's via point, each
    terminal extended to x along its own metal where it stretches"""
    ys = []
    for terminal in terminals:
        y = via_y(terminal)
        rect = terminal.rect
        if terminal.layer == "met1" and terminal.stretch:
            # a tab: up to met2 on it, then along its y to the trunk
            cx = snap_down(rect.cx)
            via_stack(cell, cx, y, "met1", "met2")
            run(cell, "met2", (cx, y), (x, y))
            via_stack(cell, x, y, "met2", "met3")
            ys.append(y)
            continue
        if not rect.x0 + 185 <= x <= rect.x1 - 185:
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


def route(cell, placed, extra=(), widths=None, blockages=(), x_range=None):
    """Join the terminals of every net of the placed rows by one trunk each;
    returns each net's trunk"""
    nets = {}
    for item in placed:
        for terminal in item.terminals():
            nets.setdefault(terminal.net, []).append(terminal)
    for terminal in extra:
        nets.setdefault(terminal.net, []).append(terminal)
    widths = widths or {}
    box = cell.bbox()
    x_range = x_range or (box.x0, box.x1)
    xs = tracks(nets, widths, blockages, x_range)
    return {net: trunk(cell, xs[net], nets[net], widths.get(net, TRUNK_WIDTH)) for net in sorted(nets)}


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
    load = row("cmfb_load", "nfet", devices["mc_load"],
               units("mc3", "cm", "cm", "vss", 1) + units("mc4", "vss", "cm", "vcntl", 1),
               "vss", {"mc3": "vss", "mc4": "vss"})
    placed, _ = stack(cell, [(tail, "xt", {}), (pair, "xp", {}), (load, "xl", {})])
    trunks = route(cell, placed, widths={"vdd": POWER_WIDTH, "vss": POWER_WIDTH})
    label(cell, "sh_tia_cmfb", trunks)
    return cell


def rnet(sizes):
    res = sizes["resistors"]
    cell = Cell("sh_tia_rnet")
    # 2R1 (a, b) and R1 (c, d) of both halves, mirrored about the middle
    half = "abcbad" * (res["r2r1"]["series"] // 4)
    wide = resistors("rnet_wide", res["r1"], half + half[::-1],
                     {"a": ("vip", "xp"), "b": ("vin", "xn"), "c": ("vop", "xp"), "d": ("von", "xn")})
    # CM sense, each half's string the mirror image of the other's
    count = res["rsense"]["series"]
    sense = "ef" * (count // 2) + "e" + "g" * res["rsense_bottom"]["series"] + "f" + "ef" * (count // 2)
    narrow = resistors("rnet_sense", res["rsense"], sense,
                       {"e": ("vop", "vs"), "f": ("vs", "von"), "g": ("vs", "vss")})
    divider = interleave({"h": res["rdiv_top"]["series"], "j": res["rdiv_bottom"]["series"],
                          "i": res["rdiv_mid"]["series"]})
    divider = resistors("rnet_divider", res["rdiv_top"], divider,
                        {"h": ("vdd", "vxref"), "i": ("vxref", "vcmref"), "j": ("vcmref", "vss")})
    placed, _ = stack(cell, [(wide, "xw", {}), (divider, "xd", {}), (narrow, "xs", {})])
    trunks = route(cell, placed, widths={"vdd": POWER_WIDTH, "vss": POWER_WIDTH})
    label(cell, "sh_tia_rnet", trunks)
    return cell


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/sh_tia")
    sizes = json.loads((HERE / "sizes.json").read_text())
    for cell in (cmfb(sizes), rnet(sizes)):
        cell.write(folder)
        print(f"wrote {folder / cell.name}.gds")


if __name__ == "__main__":
    main(sys.argv)

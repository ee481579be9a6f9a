"""Unit-resistor array: identical res_high_po units in series by metal."""

from ..cell import Cell
from ..devices import res_high_po, via1
from ..shapes import Rect, bounding, spice_name, whole
from ..tech import RES_NPC_ENCLOSURE, RES_PSDM_ENCLOSURE, rule
from .rings import CLEARANCE, guard_ring

UNIT_SPACE = 500
TRACK = 300
TRACK_PITCH = 500
# a slot's via centre lies this far inside the head's outer edge
EDGE = rule("via.4a") + rule("via.1a") // 2
# the via's met1 pad, across the track
PAD_HEIGHT = rule("via.1a") + 2 * max(rule("via.4a"), rule("met2.4"))
LINK_REACH = rule("via.1a") // 2 + rule("met2.5")


def chains(order, ends_at="bottom"):
    """For each resistor, the links between its units (left to right), as
    (channel, first unit, second unit), and its two free ends. Each resistor
    starts on the side ends_at, and so ends there too if it has an even
    number of units."""
    if ends_at not in ("bottom", "top"):
        raise ValueError(f"ends_at is bottom or top, not {ends_at!r}")
    other = "top" if ends_at == "bottom" else "bottom"
    result = {}
    for name in dict.fromkeys(order):
        units = [index for index, unit in enumerate(order) if unit == name]
        links = [(other if number % 2 == 0 else ends_at, first, second)
                 for number, (first, second) in enumerate(zip(units, units[1:]))]
        last_side = ends_at if len(units) % 2 == 0 else other
        result[name] = (links, (ends_at, units[0]), (last_side, units[-1]))
    return result


def tracks(links):
    """Assign the links of one channel to tracks so that none overlap."""
    ends = []
    assignment = {}
    for link in sorted(links, key=lambda link: (link[1], link[2])):
        for track, end in enumerate(ends):
            if link[1] > end:
                ends[track] = link[2]
                assignment[link] = track
                break
        else:
            assignment[link] = len(ends)
            ends.append(link[2])
    return assignment


def slot_offset(index, inner):
    """How far slot index lies past a head's outer edge: the first inner
    slots sit on the head, the rest beyond it, so none is over the body"""
    if index < inner:
        return -EDGE - index * TRACK_PITCH
    return -EDGE + (index - inner + 1) * TRACK_PITCH


def reach_head(cell, head, cy):
    """Carry a head's met1 along its unit to a via at cy"""
    y0, y1 = min(head.y0, cy - PAD_HEIGHT // 2), max(head.y1, cy + PAD_HEIGHT // 2)
    if (y0, y1) != (head.y0, head.y1):
        cell.add("met1", Rect(head.x0, y0, head.x1, y1))


def end_nets(plan, ends, body):
    """The net on each free head, (side, unit) -> net, from ends (resistor ->
    (first net, last net)), NAMEp and NAMEn where ends names none"""
    ends = dict(ends or {})
    unknown = sorted(set(ends) - set(plan))
    if unknown:
        raise ValueError(f"ends name resistors {', '.join(unknown)} that are not in the order")
    nets = {}
    for resistor, (_, start, end) in plan.items():
        pair = ends.get(resistor, (resistor + "p", resistor + "n"))
        if len(pair) != 2:
            raise ValueError(f"ends of {resistor}: give two nets, not {pair!r}")
        if resistor not in ends and body in pair:
            raise ValueError(f"body {body} is also the name of a resistor terminal")
        for place, net in zip((start, end), pair):
            nets[place] = spice_name(net, f"end of resistor {resistor}")
    return nets


def resistor_array(name, w, l, order, body="vss", sparse_ring=False, ends=None,
                   ends_at="bottom"):
    """Units in a row in the given order (resistor names), a dummy unit at
    each end. Each resistor runs in series from port NAMEp to NAMEn, or
    between the two nets that ends gives it, starting at the side ends_at.
    The units are joined on met2 tracks at their heads, and every end is
    brought past the tracks: an end on body to the ring, and the ends of one
    net onto one met2 line, which is that net's pin. No metal crosses a
    body."""
    w, l = whole(w, "w"), whole(l, "l")
    if not order or not all("a" <= letter <= "z" for letter in order):
        raise ValueError(f"order {order!r}: give each unit's resistor as a lower-case letter")
    spice_name(body, "body")
    cell = Cell(name)
    units = ["dummy"] + list(order) + ["dummy"]
    pitch = w + UNIT_SPACE
    plan = chains(list(order), ends_at)

    # nets of the free heads and the link nodes, by (side, unit)
    free = {(side, unit + 1): net for (side, unit), net in end_nets(plan, ends, body).items()}
    nets = dict(free)
    nodes = set()
    for resistor, (links, _, _) in plan.items():
        for number, (side, first, second) in enumerate(links):
            node = f"{resistor}{number + 1}"
            nets[(side, first + 1)] = nets[(side, second + 1)] = node
            nodes.add(node)
    clash = sorted(nodes & (set(free.values()) | {body}))
    if clash:
        raise ValueError(f"{', '.join(clash)} is both an end net (or the body) and a link node")
    for net in set(free.values()) - {body}:
        sides = {side for (side, _), other in free.items() if other == net}
        if len(sides) > 1:
            raise ValueError(f"net {net} has ends at the top and the bottom of the array; "
                             f"turn a resistor round in ends so that they meet on one side")

    # units
    heads = []
    for index, unit in enumerate(units):
        bottom = nets.get(("bottom", index), body)
        top = nets.get(("top", index), body)
        device = "dummy" if unit == "dummy" else unit
        number = sum(1 for earlier in units[:index] if earlier == unit)
        heads.append(dict(zip(("bottom", "top"),
                              res_high_po(cell, f"{device}_{number}", index * pitch, 0, w, l,
                                          [bottom, top, body]))))
    poly = bounding(cell.layer("poly"))
    cell.add("rpm", poly.grow(rule("rpm.3")))
    cell.add("psdm", poly.grow(RES_PSDM_ENCLOSURE))
    cell.add("npc", poly.grow(RES_NPC_ENCLOSURE))
    height = heads[0]["top"].height
    inner = max(0, (height - EDGE - PAD_HEIGHT // 2) // TRACK_PITCH + 1)

    def slot_y(side, index):
        if side == "top":
            return heads[0]["top"].y1 + slot_offset(index, inner)
        return heads[0]["bottom"].y0 - slot_offset(index, inner)

    def line(side, first, last, y):
        cell.add("met2", Rect(int(heads[first][side].cx) - LINK_REACH, y - TRACK // 2,
                              int(heads[last][side].cx) + LINK_REACH, y + TRACK // 2))
        for unit in sorted({first, last}):
            via1(cell, heads[unit][side].cx, y)
            reach_head(cell, heads[unit][side], y)

    # links on met2 tracks at the heads, then one line a net past them
    pins = {}
    for side in ("top", "bottom"):
        links = [(link_side, first + 1, second + 1) for links, _, _ in plan.values()
                 for link_side, first, second in links if link_side == side]
        assignment = tracks(links)
        for (_, first, second), track in assignment.items():
            line(side, first, second, slot_y(side, track))
        # each net a slot of its own, so that a line can be carried out
        # sideways past every other
        past = max(inner, max(assignment.values(), default=-1) + 1)
        groups = {}
        for resistor in sorted(plan):
            _, start, end = plan[resistor]
            for end_side, unit in (start, end):
                net = free[(end_side, unit + 1)]
                if end_side == side and net != body:
                    groups.setdefault(net, []).append(unit + 1)
        for index, (net, found) in enumerate(groups.items()):
            y = slot_y(side, past + index)
            first, last = min(found), max(found)
            line(side, first, last, y)
            for unit in found:
                if unit not in (first, last):
                    via1(cell, heads[unit][side].cx, y)
                    reach_head(cell, heads[unit][side], y)
            pins[net] = Rect(int(heads[first][side].cx) - LINK_REACH, y - TRACK // 2,
                             int(heads[last][side].cx) + LINK_REACH, y + TRACK // 2)

    # ring, with the dummies and the ends on body strapped to it
    drawn = [rect for layer, rect in cell.shapes if layer in ("met1", "met2")]
    ring = guard_ring(cell, bounding([poly.grow(rule("rpm.3"))] + drawn), "p", body,
                      clearance=CLEARANCE + 200, sparse=sparse_ring)
    for index, side in ((0, "left"), (len(units) - 1, "right")):
        for head in heads[index].values():
            edge = ring.sides[side]
            x0, x1 = (edge.x1 - 5, head.x0 + 5) if side == "left" else (head.x1 - 5, edge.x0 + 5)
            cell.add("met1", Rect(x0, head.y0, x1, head.y1))
    for (side, unit), net in sorted(free.items()):
        if net == body:
            head, edge = heads[unit][side], ring.sides[side]
            y0, y1 = (head.y1 - 5, edge.y0 + 5) if side == "top" else (edge.y1 - 5, head.y0 + 5)
            cell.add("met1", Rect(head.x0, y0, head.x1, y1))

    # pins: the end nets in the order of the resistors, then the body
    for resistor in sorted(plan):
        _, start, end = plan[resistor]
        for side, unit in (start, end):
            net = free[(side, unit + 1)]
            if net != body and net not in cell.ports:
                cell.pin(net, "inout", "met2", pins[net])
    cell.pin(body, "inout", "met1", ring.sides["bottom"])
    cell.ring = ring
    return cell

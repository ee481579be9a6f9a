"""Unit-resistor array: identical res_high_po units in series by metal."""

from ..cell import Cell
from ..devices import VIA_PAD, res_high_po, via1
from ..shapes import Rect, bounding, spice_name, whole
from ..tech import RES_NPC_ENCLOSURE, RES_PSDM_ENCLOSURE, rule
from .rings import CLEARANCE, guard_ring

UNIT_SPACE = 500
TRACK = 300
TRACK_PITCH = 500


def chains(order):
    """For each resistor, the links between its units (left to right), as
    (channel, first unit, second unit), and its two free ends."""
    result = {}
    for name in dict.fromkeys(order):
        units = [index for index, unit in enumerate(order) if unit == name]
        links = [("top" if number % 2 == 0 else "bottom", first, second)
                 for number, (first, second) in enumerate(zip(units, units[1:]))]
        last_side = "bottom" if len(units) % 2 == 0 else "top"
        result[name] = (links, ("bottom", units[0]), (last_side, units[-1]))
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


def reach_head(cell, head, cy, side):
    """Carry a head's met1 along the unit to a via that lies past it"""
    half = VIA_PAD // 2
    if side == "top" and cy - half < head.y0:
        return cell.add("met1", Rect(head.x0, int(cy) - half, head.x1, head.y0 + 5))
    if side == "bottom" and cy + half > head.y1:
        return cell.add("met1", Rect(head.x0, head.y1 - 5, head.x1, int(cy) + half))
    return head


def resistor_array(name, w, l, order, body="vss", sparse_ring=False):
    """Units in a row in the given order (resistor names), a dummy unit at
    each end. Each resistor NAME runs in series from port NAMEp to NAMEn;
    the dummies and the substrate are on body."""
    w, l = whole(w, "w"), whole(l, "l")
    if not order or not all("a" <= letter <= "z" for letter in order):
        raise ValueError(f"order {order!r}: give each unit's resistor as a lower-case letter")
    spice_name(body, "body")
    cell = Cell(name)
    units = ["dummy"] + list(order) + ["dummy"]
    pitch = w + UNIT_SPACE
    plan = chains(list(order))
    nets = {}
    for resistor, (links, start, end) in plan.items():
        nets[(start[0], start[1] + 1)] = resistor + "p"
        nets[(end[0], end[1] + 1)] = resistor + "n"
        for number, (side, first, second) in enumerate(links):
            node = f"{resistor}{number + 1}"
            nets[(side, first + 1)] = nets[(side, second + 1)] = node
    if body in nets.values():
        raise ValueError(f"body {body} is also the name of a resistor terminal")

    # units
    heads = []
    for index, unit in enumerate(units):
        bottom = nets.get(("bottom", index), body)
        top = nets.get(("top", index), body)
        device = "dummy" if unit == "dummy" else unit
        number = sum(1 for earlier in units[:index] if earlier == unit)
        heads.append(res_high_po(cell, f"{device}_{number}", index * pitch, 0, w, l,
                                 [bottom, top, body]))
    poly = bounding(cell.layer("poly"))
    cell.add("rpm", poly.grow(rule("rpm.3")))
    cell.add("psdm", poly.grow(RES_PSDM_ENCLOSURE))
    cell.add("npc", poly.grow(RES_NPC_ENCLOSURE))

    # links on met2 tracks over the heads
    reached = {index: list(pair) for index, pair in enumerate(heads)}
    for side in ("top", "bottom"):
        links = [(link_side, first + 1, second + 1) for links, _, _ in plan.values()
                 for link_side, first, second in links if link_side == side]
        for link, track in tracks(links).items():
            head = heads[link[1]][1 if side == "top" else 0]
            offset = rule("via.4a") + rule("via.1a") // 2 + track * TRACK_PITCH
            cy = head.y1 - offset if side == "top" else head.y0 + offset
            x0 = heads[link[1]][0].cx
            x1 = heads[link[2]][0].cx
            reach = rule("via.1a") // 2 + rule("met2.5")
            cell.add("met2", Rect(int(x0) - reach, int(cy) - TRACK // 2,
                                  int(x1) + reach, int(cy) + TRACK // 2))
            for unit in (link[1], link[2]):
                via1(cell, heads[unit][0].cx, cy)
                end = reach_head(cell, heads[unit][1 if side == "top" else 0], cy, side)
                reached[unit].append(end)
    for index, shapes in reached.items():
        top = min(rect.y0 for rect in shapes if rect.y1 > heads[index][1].y0)
        bottom = max(rect.y1 for rect in shapes if rect.y0 < heads[index][0].y1)
        if top - bottom < rule("met1.2"):
            raise ValueError(f"order {order}: the links need more tracks than fit beside "
                             f"units of l = {l} nm; lengthen the units")

    # ring, with the dummies strapped to it
    ring = guard_ring(cell, poly.grow(rule("rpm.3")), "p", body, clearance=CLEARANCE + 200,
                      sparse=sparse_ring)
    for index, side in ((0, "left"), (len(units) - 1, "right")):
        for head in heads[index]:
            edge = ring.sides[side]
            x0, x1 = (edge.x1 - 5, head.x0 + 5) if side == "left" else (head.x1 - 5, edge.x0 + 5)
            cell.add("met1", Rect(x0, head.y0, x1, head.y1))

    # pins on the free heads
    for resistor, (_, start, end) in sorted(plan.items()):
        for (side, unit), suffix in ((start, "p"), (end, "n")):
            head = heads[unit + 1][1 if side == "top" else 0]
            cell.pin(resistor + suffix, "inout", "met1", head)
    cell.pin(body, "inout", "met1", ring.sides["bottom"])
    return cell

"""MOS rows with shared diffusion, gate bars and terminal strips."""

from dataclasses import dataclass, field

from .cell import Cell
from .shapes import Rect, bounding, centered, cut_array, positions, snap_down, whole
from .tech import (CAP_MIM, NFET, PFET, RES_CONTACT_SPACE, RES_HIGH_PO, RES_WIDTHS,
                   rule)

HALF_CUT = rule("licon.1") // 2
# diffusion between two gates, and at the row ends
INNER_SD = 2 * rule("licon.11") + rule("licon.1")
END_SD = rule("licon.11") + rule("licon.1") + rule("licon.5c")
# gate poly runs this far past the diffusion to reach a bar, so that a bar
# clears the short stubs of the other gate nets by poly.2
BAR_GAP = rule("poly.8") + rule("poly.2")
BAR_HEIGHT = rule("licon.1") + 2 * rule("licon.8a")
COLUMN_M1 = rule("via.1a") + 2 * rule("via.4a")
STRIP_M2 = 300
STRIP_SPACE = 200
VIA_PAD = rule("via.1a") + 2 * rule("via.5a")
STRIP_PITCH = STRIP_M2 + STRIP_SPACE
# contact spacing of a sparse tap: inside the ring check's gap, corners included
SPARSE_SPACE = 400
# gate bars of one side keep these spacings on each layer they draw
BAR_SPACINGS = (("poly", "poly.2"), ("npc", "npc.2"), ("li", "li.3"), ("met1", "met1.2"))


@dataclass
class Finger:
    device: str
    gate: str
    side: str = "n"         # gate bar above (n), below (s) or on both sides


@dataclass
class Row:
    kind: str
    w: int
    l: int
    diff: Rect
    columns: list           # (net, met1 rect) for each diffusion column
    gates: list             # (Finger, poly rect of the gate over the diffusion)
    bars: dict = field(default_factory=dict)   # (side, net) -> met1 rects
    extent: Rect = None     # everything drawn but the implant


def via1(cell, cx, cy, horizontal=True):
    """A via between met1 and met2 with pads on both metals."""
    cut = centered(cx, cy, rule("via.1a"), rule("via.1a"))
    cell.add("via", cut)
    long_side = VIA_PAD
    short_side = rule("via.1a") + 2 * max(rule("via.4a"), rule("met2.4"))
    size = (long_side, short_side) if horizontal else (short_side, long_side)
    for metal in ("met1", "met2"):
        cell.add(metal, centered(cut.cx, cut.cy, *size))
    return cut


def tap(cell, rect, kind, sparse=False):
    """A contacted tap: p+ (kind "p") or n+ (kind "n"), with li and met1 over
    its whole area and one row of contacts kept licon.7 inside it. sparse
    leaves out every other contact."""
    if kind not in ("p", "n"):
        raise ValueError(f"unknown tap kind {kind}")
    cell.add("tap", rect)
    cell.add("psdm" if kind == "p" else "nsdm", rect.grow(rule("nsd.5a")))
    spaces = {layer: (SPARSE_SPACE if sparse else rule(space))
              for layer, (size, space) in (("licon", ("licon.1", "licon.2")),
                                           ("mcon", ("mcon.1", "mcon.2")))}
    licons = cut_array("licon", rect.grow(-rule("licon.7")), spaces["licon"])
    if not licons:
        raise ValueError("tap too small for a contact")
    cell.add_all("licon", licons)
    cell.add("li", rect)
    cell.add_all("mcon", cut_array("mcon", bounding(licons), spaces["mcon"]))
    return cell.add("met1", rect)


def contact_column(cell, cx, y0, y1):
    """licon, li, mcon and met1 over a diffusion column from y0 to y1."""
    area = Rect(cx - HALF_CUT, y0, cx + HALF_CUT, y1)
    licons = cut_array("licon", area)
    if not licons:
        raise ValueError("diffusion too narrow for a contact")
    cell.add_all("licon", licons)
    cuts = bounding(licons)
    cell.add("li", Rect(cuts.x0, cuts.y0 - rule("li.5"), cuts.x1, cuts.y1 + rule("li.5")))
    mcons = cut_array("mcon", cuts)
    cell.add_all("mcon", mcons)
    mbox = bounding(mcons)
    half = COLUMN_M1 // 2
    return cell.add("met1", Rect(cx - half, mbox.y0 - rule("met1.5"),
                                 cx + half, mbox.y1 + rule("met1.5")))


def gate_bar(cell, x0, x1, y0):
    """Poly bar from x0 to x1 with its bottom at y0, contacted to met1."""
    width = rule("licon.1") + 2 * rule("licon.8")
    if x1 - x0 < width:
        mid = (x0 + x1) / 2
        x0 = snap_down(mid - width / 2)
        x1 = x0 + width
    cell.add("poly", Rect(x0, y0, x1, y0 + BAR_HEIGHT))
    cy0 = y0 + rule("licon.8a")
    licons = cut_array("licon", Rect(x0 + rule("licon.8"), cy0,
                                     x1 - rule("licon.8"), cy0 + rule("licon.1")))
    cell.add_all("licon", licons)
    cuts = bounding(licons)
    cell.add("npc", cuts.grow(rule("licon.15")))
    cell.add("li", Rect(cuts.x0 - rule("li.5"), cuts.y0, cuts.x1 + rule("li.5"), cuts.y1))
    mcons = cut_array("mcon", cuts)
    cell.add_all("mcon", mcons)
    mbox = bounding(mcons)
    height = rule("via.1a") + 2 * rule("via.4a")
    metal = Rect(mbox.x0 - rule("met1.5"), round(mbox.cy) - height // 2,
                 mbox.x1 + rule("met1.5"), round(mbox.cy) + height // 2)
    # a bar over one contact is too small for met1.6 on its own
    shortfall = -(-rule("met1.6") // height) - metal.width
    if shortfall > 0:
        grow = -(-shortfall // 10) * 5
        metal = metal.grow(grow, 0)
    return cell.add("met1", metal)


def beside_room(count):
    """Room between the diffusion and the gate bars for count strips beside the row"""
    return count * STRIP_PITCH + STRIP_SPACE if count else 0


def mos_row(cell, kind, w, l, fingers, diffs, body, sources=None, x0=0, y0=0, room=None):
    """Draw a row of fingers sharing diffusion and add one device per finger.

    fingers: Finger for each gate, left to right; diffs: the n + 1 diffusion
    nets, where a pair (left, right) between two fingers cuts the diffusion
    there; sources: the source net of each device, which fixes d and s;
    room: extra space {"n": nm, "s": nm} between the diffusion and the gate
    bars, for terminal strips beside a row too narrow to carry them.
    """
    if kind not in ("nfet", "pfet"):
        raise ValueError(f"unknown MOS kind {kind}")
    w = whole(w, "w")
    l = whole(l, "l")
    if not fingers:
        raise ValueError("fingers: a row needs at least one finger")
    if len(diffs) != len(fingers) + 1:
        raise ValueError("a row needs one more diffusion net than fingers")
    if w < rule("diff/tap.2") or l < rule("poly.1a"):
        raise ValueError(f"W = {w} nm, L = {l} nm is under the kit's minimum "
                         f"(diff/tap.2 {rule('diff/tap.2')} nm, poly.1a {rule('poly.1a')} nm)")
    if w % 5 or l % 5:
        raise ValueError("W and L must lie on the 5 nm grid")
    for finger in fingers:
        if finger.side not in ("n", "s", "both"):
            raise ValueError(f"unknown gate side {finger.side}")
    breaks = set()
    for index, net in enumerate(diffs):
        if isinstance(net, tuple):
            if not 0 < index < len(fingers) or len(net) != 2:
                raise ValueError(f"diffs: a cut ({net}) goes between two fingers as (left, right)")
            breaks.add(index)
    lefts = [net[1] if isinstance(net, tuple) else net for net in diffs[:-1]]
    rights = [net[0] if isinstance(net, tuple) else net for net in diffs[1:]]
    sources = sources or {}
    for device, net in sources.items():
        sides = {nets[index] for index, finger in enumerate(fingers)
                 if finger.device == device for nets in (lefts, rights)}
        if not sides:
            raise ValueError(f"sources: no finger of device {device} in the row")
        if net not in sides:
            raise ValueError(f"sources: {net} is not a diffusion net of device {device} "
                             f"(it has {', '.join(sorted(sides))})")
    room = {"n": 0, "s": 0, **(room or {})}
    model = NFET if kind == "nfet" else PFET
    count = len(fingers)
    bar_y0 = {"n": y0 + w + BAR_GAP + room["n"], "s": y0 - BAR_GAP - BAR_HEIGHT - room["s"]}

    # gate positions, with the diffusion spacing and two ends at each cut
    gate_x = [x0 + END_SD]
    for index in range(1, count):
        step = 2 * END_SD + rule("diff/tap.3") if index in breaks else INNER_SD
        gate_x.append(gate_x[-1] + l + step)
    x1 = gate_x[-1] + l + END_SD
    runs = {}
    for side in ("n", "s"):
        runs[side] = []
        for index, finger in enumerate(fingers):
            if finger.side not in (side, "both"):
                continue
            if runs[side] and runs[side][-1][0] == finger.gate:
                runs[side][-1][1].append(gate_x[index])
            else:
                runs[side].append((finger.gate, [gate_x[index]]))
        runs[side] = drawn_bars(side, [(net, xs[0], xs[-1] + l) for net, xs in runs[side]],
                                bar_y0[side])

    edges = [x0] + [edge for index in sorted(breaks)
                    for edge in (gate_x[index - 1] + l + END_SD, gate_x[index] - END_SD)] + [x1]
    islands = [cell.add("diff", Rect(left, y0, right, y0 + w))
               for left, right in zip(edges[::2], edges[1::2])]
    diff = bounding(islands)
    implant = "nsdm" if kind == "nfet" else "psdm"
    cell.add(implant, diff.grow(rule("nsd.5a")))

    # gates and their stubs
    gates = []
    for index, finger in enumerate(fingers):
        gx = gate_x[index]
        top = y0 + w + (BAR_GAP + room["n"] if finger.side != "s" else rule("poly.8"))
        bottom = y0 - (BAR_GAP + room["s"] if finger.side != "n" else rule("poly.8"))
        cell.add("poly", Rect(gx, bottom, gx + l, top))
        gates.append((finger, Rect(gx, y0, gx + l, y0 + w)))

    # diffusion columns
    columns = []
    cy0, cy1 = y0 + rule("licon.5c"), y0 + w - rule("licon.5c")
    for index, net in enumerate(diffs):
        if index < count:
            cx = gates[index][1].x0 - rule("licon.11") - HALF_CUT
            if index in breaks:
                columns.append((net[0], contact_column(
                    cell, gates[index - 1][1].x1 + rule("licon.11") + HALF_CUT, cy0, cy1)))
                net = net[1]
        else:
            cx = gates[index - 1][1].x1 + rule("licon.11") + HALF_CUT
        columns.append((net, contact_column(cell, cx, cy0, cy1)))

    # devices, one for each finger
    counts = {}
    for index, (finger, _) in enumerate(gates):
        left, right = lefts[index], rights[index]
        source = sources.get(finger.device, left)
        drain, source = (right, left) if source == left else (left, right)
        number = counts.get(finger.device, 0)
        counts[finger.device] = number + 1
        cell.device(f"{finger.device}_{number}", model,
                    [drain, finger.gate, source, body], w=w, l=l)

    bars = {}
    for side in ("n", "s"):
        for net, drawing, metal in runs[side]:
            cell.shapes += drawing.shapes
            bars.setdefault((side, net), []).append(metal)

    row = Row(kind, w, l, diff, columns, gates, bars)
    row.extent = cell.bbox([layer for layer in ("diff", "poly", "li", "met1", "npc")])
    return row


def drawn_bars(side, spans, y0):
    """Gate bars of one side, each drawn apart as (net, drawing, met1), refused
    where two would come closer than their layers allow"""
    drawn = []
    for net, x0, x1 in spans:
        drawing = Cell("bar")
        drawn.append((net, drawing, gate_bar(drawing, x0, x1, y0)))
    for (first, left, _), (second, right, _) in zip(drawn, drawn[1:]):
        for layer, name in BAR_SPACINGS:
            gap = bounding(right.layer(layer)).x0 - bounding(left.layer(layer)).x1
            if gap < rule(name):
                raise ValueError(f"fingers: the gate bars of {first} and {second} on side {side} "
                                 f"would be {gap} nm apart on {layer}, under {name} "
                                 f"({rule(name)} nm); lengthen L or move one bar to the other side")
    return drawn


def strip_span(row):
    """Lowest and highest centre of a met2 strip over the row's contact columns"""
    top = min(rect.y1 for _, rect in row.columns) - rule("via.5a") - rule("via.1a") // 2
    bottom = max(rect.y0 for _, rect in row.columns) + rule("via.5a") + rule("via.1a") // 2
    return bottom, top


def strips_fit(kind, w, l, count):
    """Whether count strips fit over a row of width w"""
    row = mos_row(Cell("scratch"), kind, w, l, [Finger("m", "g", "n")], ["a", "b"], "body")
    bottom, top = strip_span(row)
    return (count - 1) * STRIP_PITCH <= top - bottom


def strips(cell, row, order, x0=None, x1=None, beside=None):
    """met2 strips, one for each net of order, each joined by via1 to the
    diffusion columns of its net. They run over the row (top first), or,
    with beside = {"n": nets, "s": nets} (nearest first), beside it in the
    room that mos_row left between the diffusion and the gate bars."""
    reach = rule("via.1a") // 2 + rule("met2.5")
    if x0 is None:
        x0 = snap_down(min(rect.cx for _, rect in row.columns) - reach)
    if x1 is None:
        x1 = -snap_down(-(max(rect.cx for _, rect in row.columns) + reach))
    result = {}
    if beside is None:
        bottom, top = strip_span(row)
        needed = (len(order) - 1) * STRIP_PITCH
        if needed > top - bottom:
            raise ValueError(f"W = {row.w} nm holds no {len(order)} strips")
        first = snap_down((top + bottom + needed) / 2)
        for index, net in enumerate(order):
            cy = first - index * STRIP_PITCH
            result[net] = cell.add("met2", Rect(x0, cy - STRIP_M2 // 2, x1, cy + STRIP_M2 // 2))
            for column_net, rect in row.columns:
                if column_net == net:
                    cell.add("via", centered(rect.cx, cy, rule("via.1a"), rule("via.1a")))
        return result

    # beside the row: each column of the net reaches out to its strip on met1
    placed = [net for side in ("n", "s") for net in beside.get(side, [])]
    if sorted(placed) != sorted(order):
        raise ValueError(f"beside places {placed}, not the strips {list(order)}")
    for side, sign in (("n", 1), ("s", -1)):
        edge = row.diff.y1 if side == "n" else row.diff.y0
        for index, net in enumerate(beside.get(side, [])):
            cy = edge + sign * (STRIP_SPACE + STRIP_M2 // 2 + index * STRIP_PITCH)
            result[net] = cell.add("met2", Rect(x0, cy - STRIP_M2 // 2, x1, cy + STRIP_M2 // 2))
            for column_net, rect in row.columns:
                if column_net != net:
                    continue
                cut = via1(cell, rect.cx, cy, horizontal=False)
                pad = centered(cut.cx, cut.cy, rect.width, VIA_PAD)
                if side == "n":
                    reach = cell.add("met1", Rect(rect.x0, rect.y0, rect.x1, pad.y1))
                else:
                    reach = cell.add("met1", Rect(rect.x0, pad.y0, rect.x1, rect.y1))
                row.extent = row.extent.union(reach)
    return result


# poly past the body at each end: the contact slot and licon.8a beyond it
RES_HEAD = rule("licon.1c") + rule("licon.8a")


def res_high_po(cell, name, x0, y0, w, l, nodes):
    """One res_high_po unit standing upright with its lower left corner at
    (x0, y0); nodes are the bottom end, the top end and the substrate.
    Returns the met1 of the bottom and top heads. The caller draws rpm,
    psdm and npc over the whole array."""
    w = whole(w, "w")
    l = whole(l, "l")
    if w not in RES_WIDTHS:
        raise ValueError(f"res_high_po comes in widths {sorted(RES_WIDTHS)} nm, not {w}")
    # Magic reads licon.8a of body beside each contact slot as terminal
    least = rule("P+ poly.1a") + 2 * rule("licon.8a")
    if l < least or l % 5:
        raise ValueError(f"res_high_po length l = {l} nm is under {least} nm (P+ poly.1a "
                         f"plus licon.8a at each end) or off the grid")
    cell.add("poly", Rect(x0, y0, x0 + w, y0 + 2 * RES_HEAD + l))
    cell.add("poly_res", Rect(x0, y0 + RES_HEAD, x0 + w, y0 + RES_HEAD + l))
    heads = []
    for slot_y0 in (y0 + rule("licon.8a"), y0 + RES_HEAD + l):
        slot_y1 = slot_y0 + rule("licon.1c")
        border = rule("li.5")
        for x in positions(x0 + border, x0 + w - border, rule("licon.1b"), RES_CONTACT_SPACE):
            cell.add("licon", Rect(x, slot_y0, x + rule("licon.1b"), slot_y1))
        cell.add("li", Rect(x0, slot_y0 - rule("li.5"), x0 + w, slot_y1 + rule("li.5")))
        mcons = cut_array("mcon", Rect(x0, slot_y0, x0 + w, slot_y1))
        cell.add_all("mcon", mcons)
        box = bounding(mcons)
        heads.append(cell.add("met1", Rect(box.x0 - rule("met1.4"), box.y0 - rule("met1.5"),
                                           box.x1 + rule("met1.4"), box.y1 + rule("met1.5"))))
    cell.device(name, f"{RES_HIGH_PO}_{RES_WIDTHS[w]}", nodes, l=l)
    return heads


def cap_mim_m3_1(cell, name, x0, y0, w, l, nodes):
    """One MiM unit: capm with its via3 array. The caller draws the met3
    bottom plate and the met4 top plate; nodes are top, then bottom."""
    w = whole(w, "w")
    l = whole(l, "l")
    if min(w, l) < rule("capm.1") or w % 5 or l % 5:
        raise ValueError(f"MiM unit {w} x {l} nm is under capm.1 or off the grid")
    capm = cell.add("capm", Rect(x0, y0, x0 + w, y0 + l))
    cell.add_all("via3", cut_array("via3", capm.grow(-rule("capm.4"))))
    cell.device(name, CAP_MIM, nodes, w=w, l=l)
    return capm

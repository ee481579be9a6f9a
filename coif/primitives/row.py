"""A row of MOS fingers of several devices in one ring, for block layout."""

from dataclasses import dataclass

from ..cell import Cell
from ..devices import Finger, mos_row, strips, via1
from ..shapes import Rect, bounding, snap_down, whole
from .common import bars_to_ring, strip_plan, strip_to_ring
from .rings import guard_ring

GATE_LINE = 300


@dataclass
class Terminal:
    """A piece of metal that a block's router may join to its net's trunk.
    A terminal that stretches may be extended along its own layer and y;
    y is where a via may land (default: its centre)."""
    net: str
    layer: str
    rect: Rect
    stretch: bool = False
    y: int = None
    tab: bool = False       # a met1 tab left on met2 by a via at (centre, y)

    def moved(self, dx, dy, net):
        y = None if self.y is None else self.y + dy
        return Terminal(net, self.layer, self.rect.moved(dx, dy), self.stretch, y, self.tab)


@dataclass
class Unit:
    """One finger: its device, the nets on its left and right diffusion and
    its gate, and the side of its gate bar."""
    device: str
    left: str
    gate: str
    right: str
    side: str = "n"


def device_row(name, kind, w, l, units, body, sources, dummies=True, cut_all=False,
               strip_order=None):
    """Fingers left to right, sharing diffusion where neighbours meet on one
    net and cut where they do not, with a shorted dummy at each end, inside a
    guard ring on body. sources gives each device's source net. Every net
    ends in terminals: a met2 strip for each diffusion net, the gate bars or
    a met2 line over them for each gate net, the ring sides for body. cut_all puts every finger on its own
    diffusion, which spaces gate bars of different nets wide enough for a
    trunk each. strip_order lists the strips top first; body may stand
    first and last, so that every other strip has a neighbour on each side."""
    w, l = whole(w, "w"), whole(l, "l")
    if not units:
        raise ValueError("units: a row needs at least one finger")
    for unit in units:
        if unit.device.startswith("dummy"):
            raise ValueError(f"{name}: device {unit.device}: names starting with dummy are "
                             f"the row's own end dummies")
    cell = Cell(name)
    fingers = []
    diffs = []
    # end dummies on islands of their own with every terminal on body, so
    # that they are shorted devices wherever the row ends
    if dummies:
        first, last = units[0], units[-1]
        end_side = {"n": "s", "s": "n", "both": "s"}
        fingers.append(Finger("dummy", body, end_side[first.side]))
        diffs += [body, (body, first.left)]
    else:
        diffs.append(units[0].left)
    for index, unit in enumerate(units):
        if index:
            previous = units[index - 1].right
            same = previous == unit.left and not cut_all
            diffs.append(previous if same else (previous, unit.left))
        fingers.append(Finger(unit.device, unit.gate, unit.side))
    if dummies:
        fingers.append(Finger("dummy", body, end_side[last.side]))
        diffs += [(last.right, body), body]
        sources = {**sources, "dummy": body}
    else:
        diffs.append(units[-1].right)

    nets = list(dict.fromkeys(net for entry in diffs
                              for net in (entry if isinstance(entry, tuple) else (entry,))))
    shield = None
    if strip_order is not None:
        order = list(strip_order)
        if len(order) > 2 and order[0] == body == order[-1]:
            # the second strip of body touches no column, so it takes a name of its own
            shield = f"{body}#shield"
            order[-1] = shield
        if sorted(net for net in order if net != shield) != sorted(nets):
            raise ValueError(f"{name}: strip_order {strip_order} does not list the row's "
                             f"diffusion nets {nets} once each (body may also close it)")
        nets = order
    half = (len(nets) + 1) // 2
    # beside the row the plan lists each side nearest first
    north = nets[:half][::-1] if strip_order is not None else nets[:half]
    room, beside = strip_plan(kind, w, l, nets, {"n": north, "s": nets[half:]})
    row = mos_row(cell, kind, w, l, fingers, diffs, body, sources=sources, room=room)
    wires = strips(cell, row, nets, beside=beside)
    ring = guard_ring(cell, row.extent, "p" if kind == "nfet" else "n", body, sparse=True)

    terminals = []
    for net, strip in wires.items():
        if net in (body, shield):
            strip_to_ring(cell, strip, ring)
        else:
            terminals.append(Terminal(net, "met2", strip, stretch=True))
    bars_to_ring(cell, row, ring, body)
    routed = {side: [net for (bar_side, net) in row.bars if bar_side == side and net != body]
              for side in ("n", "s")}
    for side, gate_nets in routed.items():
        for net in gate_nets:
            bars = row.bars[(side, net)]
            if len(gate_nets) == 1:
                terminals.append(Terminal(net, "met2", gate_line(cell, bars), stretch=True))
            elif len(bars) == 1:
                terminals.append(Terminal(net, "met1", bars[0]))
            else:
                raise ValueError(f"{name}: gate {net} has {len(bars)} bars on side {side} "
                                 f"beside other gate nets; give it a side of its own")
    # nothing else lies along a ring side outside the ring, so it may stretch
    for side in ("bottom", "top"):
        terminals.append(Terminal(body, "met1", ring.sides[side], stretch=True))

    for net, strip in wires.items():
        if net not in (body, shield):
            cell.pin(net, "inout", "met2", strip)
    cell.pin(body, "inout", "met1", ring.sides["bottom"])
    cell.terminals = terminals
    cell.ring = ring
    return cell


def gate_line(cell, bars):
    """A met2 line over the gate bars of one net, joined to each by via1"""
    cy = int(bars[0].cy)
    for bar in bars:
        via1(cell, snap_down(bar.cx), cy)
    span = bounding(bars)
    return cell.add("met2", Rect(span.x0, snap_down(cy - GATE_LINE // 2),
                                 span.x1, snap_down(cy - GATE_LINE // 2) + GATE_LINE))

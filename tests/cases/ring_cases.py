"""Small layouts for the ring check, drawn with coif."""

import gdstk

from coif.cell import Cell
from coif.devices import Finger, mos_row
from coif.primitives.rings import CLEARANCE, RING_WIDTH, guard_ring, side_rects
from coif.shapes import Rect
from coif.tech import DBU_UM, rule

CUTS = ("licon", "mcon")
STACK = ("tap", "li", "met1") + CUTS


def row(cell, kind="nfet"):
    """Two fingers of 2/0.5 on one diffusion."""
    fingers = [Finger("m", "g", "n") for _ in range(2)]
    return mos_row(cell, kind, 2000, 500, fingers, ["s", "d", "s"], "b", sources={"m": "s"})


def overlaps(first, second):
    return (first.x0 < second.x1 and second.x0 < first.x1
            and first.y0 < second.y1 and second.y0 < first.y1)


def inside(rect, area):
    return (area.x0 <= rect.x0 and rect.x1 <= area.x1
            and area.y0 <= rect.y0 and rect.y1 <= area.y1)


def outside(rect, window):
    """The pieces of rect that lie outside window."""
    pieces = []
    if rect.x0 < window.x0:
        pieces.append(Rect(rect.x0, rect.y0, window.x0, rect.y1))
    if window.x1 < rect.x1:
        pieces.append(Rect(window.x1, rect.y0, rect.x1, rect.y1))
    x0, x1 = max(rect.x0, window.x0), min(rect.x1, window.x1)
    if x0 < x1 and rect.y0 < window.y0:
        pieces.append(Rect(x0, rect.y0, x1, window.y0))
    if x0 < x1 and window.y1 < rect.y1:
        pieces.append(Rect(x0, window.y1, x1, rect.y1))
    return pieces


def cut(cell, window, layers):
    """Remove window from the shapes of layers; a cut that it touches goes whole."""
    kept = []
    for layer, rect in cell.shapes:
        if layer not in layers or not overlaps(rect, window):
            kept.append((layer, rect))
        elif layer not in CUTS:
            kept += [(layer, piece) for piece in outside(rect, window)]
    cell.shapes = kept


def guarded(name, device="nfet", ring="p", area=Rect(0, 0, 3000, 2000), clearance=CLEARANCE):
    """A device of two fingers in one ring, or with no device a ring around
    area. An n+ ring around an nfet stands in an n-well under the ring only,
    so that the nfet stays out of the well; a pfet in a p+ ring gets an
    n-well of its own."""
    cell = Cell(name)
    drawn = row(cell, device) if device else None
    result = guard_ring(cell, drawn.extent if drawn else area, ring, "b", clearance)

    # draw the wells the ring does not
    if device == "nfet" and ring == "n":
        cell.shapes = [(layer, rect) for layer, rect in cell.shapes if layer != "nwell"]
        margin = rule("diff/tap.10")
        for rect in side_rects(result.inner.grow(-margin), RING_WIDTH + 2 * margin).values():
            cell.add("nwell", rect)
    if device == "pfet" and ring == "p":
        cell.add("nwell", drawn.diff.grow(rule("diff/tap.8")))
    return cell, result


def wrong_kind(name, device):
    """A device of two fingers in the ring of the other kind, with the wells
    that guard_ring draws: an nfet in an n+ ring stands in its n-well, a
    pfet in a p+ ring stands in no n-well."""
    cell = Cell(name)
    drawn = row(cell, device)
    guard_ring(cell, drawn.extent, "n" if device == "nfet" else "p", "b")
    return cell


def implants(name, nsdm=True, psdm=None):
    """An nfet in a p+ ring with its own nsdm kept or removed, and psdm
    added over the whole diffusion ("whole") or its left end ("end")."""
    cell, _ = guarded(name)
    diff = cell.layer("diff")[0]
    device = diff.grow(rule("nsd.5a"))
    if not nsdm:
        cell.shapes = [(layer, rect) for layer, rect in cell.shapes
                       if not (layer == "nsdm" and rect == device)]
    if psdm == "whole":
        cell.add("psdm", device)
    elif psdm == "end":
        cell.add("psdm", Rect(device.x0, device.y0, diff.x0 + rule("nsd.5a"), device.y1))
    return cell


def p_ring_in_well(name):
    """An nfet in a p+ ring whose tap stands in an n-well drawn under the
    ring only, so that the nfet stays out of the well."""
    cell, ring = guarded(name)
    margin = rule("diff/tap.10")
    for rect in side_rects(ring.inner.grow(-margin), RING_WIDTH + 2 * margin).values():
        cell.add("nwell", rect)
    return cell


def ring_gap(name, width, sides=("bottom",), device="nfet", area=Rect(0, 0, 3000, 2000)):
    """A p+ ring around an nfet, or around area with no device, with a gap
    of width cut across the middle of each side named."""
    cell, ring = guarded(name, device, area=area)
    rects = side_rects(ring.inner, RING_WIDTH)
    half = width // 2 - width // 2 % 5
    for side in sides:
        rect = rects[side]
        if side in ("bottom", "top"):
            middle = int(rect.cx) - int(rect.cx) % 5
            window = Rect(middle - half, rect.y0, middle - half + width, rect.y1)
        else:
            middle = int(rect.cy) - int(rect.cy) % 5
            window = Rect(rect.x0, middle - half, rect.x1, middle - half + width)
        cut(cell, window, STACK)
    return cell


def widen_gap(cell, area, layer, gap):
    """Make one gap between neighbouring cuts of layer in a horizontal side
    exactly gap wide: cuts in the middle go and one new cut stands gap away
    from its left neighbour and less than a pitch and a space from its
    right one."""
    cuts = sorted((rect for name, rect in cell.shapes if name == layer and inside(rect, area)),
                  key=lambda rect: rect.x0)
    size = cuts[0].width
    pitch = cuts[1].x0 - cuts[0].x0

    # remove enough cuts that the new one keeps at least a space to its right
    count = -(-(gap + size) // pitch)
    first = len(cuts) // 2 - count // 2
    removed = cuts[first:first + count]
    if first < 1 or first + count >= len(cuts):
        raise ValueError(f"the side holds no gap of {gap} nm")
    cell.shapes = [(name, rect) for name, rect in cell.shapes
                   if not (name == layer and rect in removed)]
    left = cuts[first - 1]
    cell.add(layer, Rect(left.x1 + gap, left.y0, left.x1 + gap + size, left.y1))


def contact_gaps(name, gaps, layer="licon"):
    """An nfet in a p+ ring with one gap of the given width between
    neighbouring cuts of layer on each side named in gaps."""
    cell, ring = guarded(name)
    sides = side_rects(ring.inner, RING_WIDTH)
    for side, gap in gaps.items():
        widen_gap(cell, sides[side], layer, gap)
    return cell


def two_rings(name, first_gap, second_gap):
    """Two nfets in p+ rings side by side, each ring with one licon gap."""
    cell = Cell(name)
    for index, gap in enumerate((first_gap, second_gap)):
        child = contact_gaps(f"{name}_{index}", {"bottom": gap})
        cell.place(child, index * 10000, 0, f"ring{index}", {})
    return cell


def without_well(name, keep=None):
    """An n+ ring around nothing, with its n-well removed, or cut down to
    the sides named in keep."""
    cell, ring = guarded(name, device=None, ring="n")
    cell.shapes = [(layer, rect) for layer, rect in cell.shapes if layer != "nwell"]
    margin = rule("diff/tap.10")
    for side, rect in side_rects(ring.inner, RING_WIDTH).items():
        if keep and side in keep:
            cell.add("nwell", rect.grow(margin))
    return cell


def alone(name, device="nfet"):
    """A device of two fingers with no ring."""
    cell = Cell(name)
    drawn = row(cell, device)
    if device == "pfet":
        cell.add("nwell", drawn.diff.grow(rule("diff/tap.8")))
    return cell


def straddling(name):
    """An nfet in a p+ ring with an n-well over the lower half of its diffusion."""
    cell, _ = guarded(name)
    diff = cell.layer("diff")[0]
    cell.add("nwell", Rect(diff.x0, diff.y0, diff.x1, int(diff.cy) - int(diff.cy) % 5))
    return cell


def resistor(name, ring=None):
    """A poly resistor body under its marker, alone or in a ring."""
    cell = Cell(name)
    body = cell.add("poly", Rect(0, 0, 350, 4000))
    cell.add("poly_res", body)
    cell.add("rpm", body.grow(200))
    if ring:
        guard_ring(cell, body, ring, "b")
    return cell


def mim(name):
    """A MiM capacitor: capm between met3 and met4, nothing to guard."""
    cell = Cell(name)
    plate = cell.add("capm", Rect(0, 0, 5000, 5000))
    cell.add("met3", plate.grow(rule("capm.3")))
    cell.add("met4", plate.grow(-rule("capm.4")))
    return cell


def two_tops(path):
    """A GDS file with two top cells."""
    library = gdstk.Library(unit=DBU_UM * 1e-6, precision=DBU_UM * 1e-6)
    library.add(guarded("first")[0].gds_cell(), guarded("second")[0].gds_cell())
    library.write_gds(str(path))

"""Guard-ring check of built cells."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..tech import LAYERS, rule
from .layout import LayoutError

# Neighbouring contacts along a ring, licon on the tap and mcon on its li,
# may be at most two licon pitches apart edge to edge: one missing contact
# (510 nm) passes, two (850 nm) fail. coif draws 170 nm along a side and,
# where the arrays of two sides meet at a corner, up to 410 nm for licon
# and 580 nm for mcon. A gap is the larger of its x and y distances.
PITCH = rule("licon.1") + rule("licon.2")
MAX_GAP = 2 * PITCH

# An open tap loop whose ends come within REACH of each other is taken for
# a ring with a gap, not for a plain tap. The gap is closed in steps of
# REACH_STEP, because a closing wider than the ring's hole fills the hole.
REACH = 2000
REACH_STEP = 100

GDS_HEADER = b"\x00\x06\x00\x02"
READ = ("tap", "nsdm", "psdm", "nwell", "licon", "li", "mcon", "met1",
        "poly", "diff", "poly_res")
NOUNS = {
    "NMOS gate": "NMOS gates",
    "PMOS gate": "PMOS gates",
    "MOS gate": "MOS gates",
    "resistor body": "resistor bodies",
}
NEEDS = {"NMOS gate": "p+", "PMOS gate": "n+", "resistor body": "p+"}
DOUBLE = db.ICplxTrans(2.0)


@dataclass
class Ring:
    tap: db.Region
    holes: list             # one region for each hole the ring encloses
    closed: bool
    kind: str = None        # "p+", "n+", or None for a tap of no single implant
    licons: int = 0
    mcons: int = 0
    licon_gap: int = None   # largest gap in dbu, None if the cuts form no loop
    mcon_gap: int = None
    opening: db.Region = None   # where the loop of an open ring is broken
    failures: list = field(default_factory=list)

    def encloses(self, region):
        return any((region - hole).is_empty() for hole in self.holes)


def read(path):
    """The layout and its single top cell."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such GDS file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LayoutError(f"{path}: not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def merged_layers(layout, top):
    """Each layer the check reads, flattened and merged."""
    shapes = {}
    for name in READ:
        index = layout.find_layer(*LAYERS[name])
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        shapes[name] = region.merged()
    return shapes


def hole_regions(polygon):
    return [db.Region(db.Polygon(list(polygon.each_point_hole(n))))
            for n in range(polygon.holes())]


def cut_gaps(boxes):
    """Every distinct gap between two cuts, the larger of x and y."""
    gaps = set()
    for i, first in enumerate(boxes):
        for second in boxes[i + 1:]:
            dx = max(0, second.left - first.right, first.left - second.right)
            dy = max(0, second.bottom - first.top, first.bottom - second.top)
            gaps.add(max(dx, dy))
    return sorted(gaps)


def largest_gap(cuts, ring):
    """The smallest gap that, bridged, joins the cuts into a loop round every
    hole of the ring: the largest gap along it. None if no loop forms."""
    candidates = cut_gaps([polygon.bbox() for polygon in cuts.each()])
    if not candidates:
        return None

    # work at twice the scale so that half of any gap is a whole dbu
    tap = ring.tap.transformed(DOUBLE)
    holes = [hole.transformed(DOUBLE) for hole in ring.holes]
    doubled = cuts.transformed(DOUBLE)

    def loops(gap):
        bridged = doubled.sized(gap) & tap
        inner = db.Region()
        for polygon in bridged.each():
            for region in hole_regions(polygon):
                inner += region
        return all((hole - inner).is_empty() for hole in holes)

    # search the candidates for the first that closes the loop
    if not loops(candidates[-1]):
        return None
    low, high = 0, len(candidates) - 1
    while low < high:
        middle = (low + high) // 2
        if loops(candidates[middle]):
            high = middle
        else:
            low = middle + 1
    return candidates[low]


class Inspection:
    """The rings and guarded devices of one flattened top cell."""

    def __init__(self, layout, top):
        self.dbu = layout.dbu
        self.shapes = merged_layers(layout, top)
        self.rings = []
        self.devices = []
        self.failures = []

    # units
    def nm(self, value):
        return round(value * self.dbu * 1000)

    def dbu_of(self, nm):
        return nm / (self.dbu * 1000)

    def um(self, value):
        text = f"{value * self.dbu:.3f}".rstrip("0").rstrip(".")
        return text if text not in ("", "-0") else "0"

    def where(self, region):
        box = region.bbox()
        return (f"({self.um(box.left)}, {self.um(box.bottom)})-"
                f"({self.um(box.right)}, {self.um(box.top)}) um")

    def point(self, region):
        center = region.bbox().center()
        return f"({self.um(center.x)}, {self.um(center.y)}) um"

    def name(self, ring):
        return f"{ring.kind or 'tap'} ring at {self.where(ring.tap)}"

    # rings
    def find_rings(self):
        """Closed rings are taps with holes; open taps that close into a loop
        within REACH are rings with a gap."""
        # sort the taps into closed loops and the rest
        open_taps = db.Region()
        for polygon in self.shapes["tap"].each():
            if polygon.holes():
                self.rings.append(Ring(db.Region(polygon), hole_regions(polygon), True))
            else:
                open_taps.insert(polygon)

        # close ever wider gaps; the first closing that encloses something names the ring
        claimed = db.Region()
        for step in range(REACH_STEP, REACH + REACH_STEP, REACH_STEP):
            reach = round(self.dbu_of(step) / 2)
            for polygon in open_taps.sized(reach).sized(-reach).each():
                loop = db.Region(polygon)
                if not polygon.holes() or not (claimed & loop).is_empty():
                    continue
                ring = Ring(open_taps & loop, hole_regions(polygon), False)
                ring.opening = loop - open_taps
                self.rings.append(ring)
                claimed += ring.tap

    def classify(self, ring):
        """Name the ring's implant; fail a tap under neither or both."""
        under_n = (ring.tap - self.shapes["nsdm"]).is_empty()
        under_p = (ring.tap - self.shapes["psdm"]).is_empty()
        if under_n != under_p:
            ring.kind = "n+" if under_n else "p+"
        else:
            ring.failures.append(f"{self.name(ring)} is not under exactly one of nsdm and psdm")

    def check_ring(self, ring):
        self.classify(ring)

        # count the cuts that have the whole stack over them
        stack = ring.tap & self.shapes["li"] & self.shapes["met1"]
        licons = self.shapes["licon"].inside(stack)
        mcons = self.shapes["mcon"].inside(stack)
        ring.licons, ring.mcons = licons.count(), mcons.count()

        # check the loop, then the contacts along it
        if not ring.closed:
            openings = " and ".join(self.where(db.Region(polygon))
                                    for polygon in ring.opening.each())
            ring.failures.append(f"{ring.kind or 'tap'} ring has a gap at {openings}: "
                                 f"the tap at {self.where(ring.tap)} is not a closed loop")
        else:
            limit = self.dbu_of(MAX_GAP)
            for layer, cuts in (("licon", licons), ("mcon", mcons)):
                gap = largest_gap(cuts, ring)
                setattr(ring, f"{layer}_gap", gap)
                if gap is None:
                    ring.failures.append(f"{self.name(ring)} is not contacted along its length: "
                                         f"its {layer} cuts do not go round it")
                elif gap > limit:
                    ring.failures.append(f"{self.name(ring)} is not contacted along its length: "
                                         f"largest {layer} gap {self.nm(gap)} nm, "
                                         f"limit {MAX_GAP} nm")

        # check the n-well under an n+ ring and its absence under a p+ ring
        if ring.kind == "n+":
            bare = ring.tap - self.shapes["nwell"]
            if not bare.is_empty():
                area = bare.area() * self.dbu ** 2
                ring.failures.append(f"{self.name(ring)} has no n-well under "
                                     f"{area:.3f} um2 of its tap")
        if ring.kind == "p+":
            covered = ring.tap & self.shapes["nwell"]
            if not covered.is_empty():
                area = covered.area() * self.dbu ** 2
                ring.failures.append(f"{self.name(ring)} has n-well under {area:.3f} um2 "
                                     f"of its tap, so it is no substrate ring")
        self.failures += ring.failures

    def describe(self, ring):
        if not ring.closed:
            return f"{self.name(ring)}: open, {ring.licons} licons, {ring.mcons} mcons"
        parts = []
        for layer in ("licon", "mcon"):
            count, gap = getattr(ring, f"{layer}s"), getattr(ring, f"{layer}_gap")
            largest = "no loop" if gap is None else f"largest gap {self.nm(gap)} nm"
            parts.append(f"{count} {layer}s, {largest}")
        return f"{self.name(ring)}: closed, " + "; ".join(parts)

    # devices
    def implant(self, diffusion):
        """The kind of gate the implant over its diffusion makes, and None;
        or None and the heading and wording of the fault."""
        over = [name for name in ("nsdm", "psdm")
                if not (diffusion & self.shapes[name]).is_empty()]
        if not over:
            return None, ("no implant", "under neither nsdm nor psdm")
        if len(over) == 2:
            return None, ("both implants", "under both nsdm and psdm")
        if not (diffusion - self.shapes[over[0]]).is_empty():
            return None, ("part implant", f"only partly under {over[0]}")
        return ("NMOS gate" if over[0] == "nsdm" else "PMOS gate"), None

    def find_devices(self):
        """MOS gates by the implant over their diffusion, each checked
        against the n-well, and resistor bodies."""
        nwell = self.shapes["nwell"]
        diffusion = self.shapes["diff"]
        faults = {}
        for polygon in (self.shapes["poly"] & diffusion).each():
            gate = db.Region(polygon)
            kind, fault = self.implant(diffusion.interacting(gate))
            if fault:
                kind = "MOS gate"
                faults.setdefault((kind, *fault), []).append(gate)

            # check the well against the implant
            inside, outside = (gate - nwell).is_empty(), (gate & nwell).is_empty()
            if not inside and not outside:
                self.failures.append(f"MOS gate at {self.point(gate)} straddles the n-well edge")
            elif kind == "NMOS gate" and inside:
                faults.setdefault((kind, "wrong well", "in an n-well"), []).append(gate)
            elif kind == "PMOS gate" and outside:
                faults.setdefault((kind, "wrong well", "outside any n-well"), []).append(gate)
            self.devices.append((kind, gate))

        # report each fault once, with the place of its first gate
        for (kind, heading, wording), gates in faults.items():
            noun = kind if len(gates) == 1 else NOUNS[kind]
            self.failures.append(f"{heading}: {len(gates)} {noun} {wording} "
                                 f"(first at {self.point(gates[0])})")

        for polygon in self.shapes["poly_res"].each():
            self.devices.append(("resistor body", db.Region(polygon)))

    def guard(self, kind, region):
        """None if a passing ring of the kind needed encloses region, else
        the reason it is not guarded."""
        needed = NEEDS[kind]
        around = [ring for ring in self.rings if ring.encloses(region)]
        if any(ring.kind == needed and not ring.failures for ring in around):
            return None
        if any(ring.kind == needed for ring in around):
            return f"only a failing {needed} ring"
        if around:
            others = sorted({ring.kind or "mixed tap" for ring in around})
            return f"no {needed} guard ring, only {', '.join(others)}"
        return "no guard ring"

    def check_devices(self):
        unguarded = {}
        for kind, region in self.devices:
            # skip gates of no single implant, which already fail
            if kind not in NEEDS:
                continue
            reason = self.guard(kind, region)
            if reason:
                unguarded.setdefault((reason, kind), []).append(region)
        for (reason, kind), regions in unguarded.items():
            noun = kind if len(regions) == 1 else NOUNS[kind]
            self.failures.append(f"missing ring: {reason} around {len(regions)} {noun} "
                                 f"(first at {self.point(regions[0])})")

    def summary(self):
        """Rings with their kinds and contacts, and the devices found."""
        rings = f"{len(self.rings)} ring{'s' if len(self.rings) != 1 else ''}"
        if self.rings:
            kinds = sorted({ring.kind or "mixed tap" for ring in self.rings})
            details = [", ".join(kinds),
                       f"{sum(ring.licons for ring in self.rings)} licons, "
                       f"{sum(ring.mcons for ring in self.rings)} mcons"]
            licon_gaps = [ring.licon_gap for ring in self.rings if ring.licon_gap is not None]
            mcon_gaps = [ring.mcon_gap for ring in self.rings if ring.mcon_gap is not None]
            if licon_gaps and mcon_gaps:
                details.append(f"largest gaps {self.nm(max(licon_gaps))} nm licon, "
                               f"{self.nm(max(mcon_gaps))} nm mcon")
            rings += f" ({'; '.join(details)})"
        if not self.devices:
            return f"{rings}; nothing to guard"

        # count the devices of each kind
        counts = {}
        for kind, _ in self.devices:
            counts[kind] = counts.get(kind, 0) + 1
        found = ", ".join(f"{count} {kind if count == 1 else NOUNS[kind]}"
                          for kind, count in counts.items())
        return f"{rings}; {found}"


def check(path, say=print):
    """(passed, message) for one GDS file; LayoutError if it cannot be read."""
    inspection = Inspection(*read(path))

    # rings first, then what they guard
    inspection.find_rings()
    for ring in inspection.rings:
        inspection.check_ring(ring)
        say(f"  {inspection.describe(ring)}")
    inspection.find_devices()
    inspection.check_devices()
    say(f"  {inspection.summary()}")

    if inspection.failures:
        return False, "; ".join(inspection.failures) + f"; found {inspection.summary()}"
    return True, inspection.summary()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    print(f"ring check of {len(args.gds)} file{'s' if len(args.gds) != 1 else ''}, "
          f"contact gap limit {MAX_GAP} nm")
    failed = 0
    for path in args.gds:
        print(f"checking {path}")
        # a crash in the check fails the file and goes on to the next
        try:
            passed, message = check(path)
            message = f"{path}: {message}"
        except LayoutError as error:
            passed, message = False, str(error)
        except Exception as error:
            passed, message = False, f"{path}: the check crashed ({type(error).__name__}: {error})"
        print(f"{'PASS' if passed else 'FAIL'} {message}")
        failed += not passed
    print(f"ring check: {len(args.gds) - failed} of {len(args.gds)} files pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

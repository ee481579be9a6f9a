"""Coupling from the clock nets into the quiet nets of the extracted amplifier.

    python3 blocks/sh_tia/coupling.py NETLIST

reads the extracted sh_tia_amp (capacitance alone, or with wire resistance,
where a net's pieces NET__* count as the net), sums the capacitors between
each clock net and each quiet net, and prints them, the two halves side by
side with their difference.

It fails (exit 1) when the clock nets together couple more than VBN_BUDGET
into vbn, the gate line of the NMOS mirror. That is the wiring budget that
the drift trace set (doc/layout.md, Drift on the assembly): at
ff_m40c_1v98, 5.5 fF from ck2 into vbn drifted the held output by 0.99 mV,
1 fF added to the present layout by 0.21 mV. It reads the netlist with the
reader of `make cc` (cc_report.py), so it fails as that does on a netlist
it cannot read, and also on one where a clock net or vbn has no capacitor.

The halves' differences are printed, not judged: the architecture asks
them within 0.05 fF, and the drawing does not meet that yet.
"""

import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cc_report import ReportError, Wire, read_netlist  # noqa: E402  (the netlist reader of make cc)

CLOCKS = ["trk", "trkb", "dl1", "ck1", "ck1b", "ck2", "ck2b"]
PAIRS = [("gp", "gn"), ("cp", "cn"), ("dp", "dn"), ("xp", "xn"), ("xsp", "xsn")]
VBN_BUDGET = 1.0  # fF, all clock nets into vbn together


class CouplingError(Exception):
    pass


def couplings(wires):
    """{frozenset((a, b)): fF} over the wiring capacitors that make cc's
    reader took from the netlist, the pieces NET__* counted as NET, and the
    nets that any capacitor touches"""
    total = defaultdict(float)
    nets = set()
    for wire in wires:
        first, second = (node.split("__")[0] for node in (wire.first, wire.second))
        nets.update((first, second))
        if first != second:
            total[frozenset((first, second))] += wire.farads * 1e15
    return total, nets


def report(total, nets):
    """Lines of the report and the clock coupling into vbn"""
    missing = [net for net in CLOCKS + ["vbn"] if net not in nets]
    if missing:
        raise CouplingError(f"no capacitor on {', '.join(missing)}: not the extracted sh_tia_amp?")
    lines = ["clock  " + "  ".join(f"{p}/{n} (diff)".rjust(22) for p, n in PAIRS) + "     vbn"]
    into_vbn = 0.0
    for clock in CLOCKS:
        cells = []
        for p, n in PAIRS:
            a, b = total.get(frozenset((clock, p)), 0.0), total.get(frozenset((clock, n)), 0.0)
            cells.append(f"{a:.2f}/{b:.2f} ({a - b:+.2f})".rjust(22))
        vbn = total.get(frozenset((clock, "vbn")), 0.0)
        into_vbn += vbn
        lines.append(clock.ljust(6) + " " + "  ".join(cells) + f"  {vbn:6.2f}")
    return lines, into_vbn


def main(argv):
    if len(argv) != 2:
        print("usage: python3 blocks/sh_tia/coupling.py NETLIST", file=sys.stderr)
        return 2
    try:
        _, wires = read_netlist(argv[1])
        total, nets = couplings(wires)
        lines, into_vbn = report(total, nets)
    except (OSError, ReportError, CouplingError) as error:
        print(f"coupling: {argv[1]}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"clock_into_vbn_ff = {into_vbn:.3f}")
    if into_vbn > VBN_BUDGET:
        print(f"FAIL clocks couple {into_vbn:.3f} fF into vbn, over the budget of {VBN_BUDGET} fF")
        return 1
    print(f"PASS clocks couple {into_vbn:.3f} fF into vbn (budget {VBN_BUDGET} fF)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

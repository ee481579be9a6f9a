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
1 fF by 0.21 mV. It also fails on a netlist it cannot read, or one without
the clock nets or vbn.

The halves' differences are printed, not judged: the architecture asks
them within 0.05 fF, and the drawing does not meet that yet.
"""

import re
import sys
from collections import defaultdict

CLOCKS = ["trk", "trkb", "dl1", "ck1", "ck1b", "ck2", "ck2b"]
PAIRS = [("gp", "gn"), ("cp", "cn"), ("dp", "dn"), ("xp", "xn"), ("xsp", "xsn")]
VBN_BUDGET = 1.0  # fF, all clock nets into vbn together
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


class CouplingError(Exception):
    pass


def farads(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise CouplingError(f"cannot read the capacitance {text!r}")
    value, suffix = float(match.group(1)), match.group(2).lower()
    if suffix:
        if suffix.startswith("meg") or suffix[0] not in SCALE:
            raise CouplingError(f"cannot read the capacitance {text!r}")
        value *= SCALE[suffix[0]]
    return value


def couplings(lines):
    """{frozenset((a, b)): fF} over the capacitors of the netlist, and the
    nets seen"""
    total = defaultdict(float)
    nets = set()
    subckt = False
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            subckt = True
            nets.update(fields[2:])
        if fields[0][0] in "Cc" and not fields[0].startswith("*"):
            if len(fields) < 4:
                raise CouplingError(f"cannot read the capacitor line {line.strip()!r}")
            first, second = (node.split("__")[0] for node in fields[1:3])
            nets.update((first, second))
            if first != second:
                total[frozenset((first, second))] += farads(fields[3]) * 1e15
        elif fields[0][0] in "XxMm":
            nets.update(node.split("__")[0] for node in fields[1:])
    if not subckt:
        raise CouplingError("no .subckt in the netlist")
    return total, nets


def report(total, nets):
    """Lines of the report and the clock coupling into vbn"""
    missing = [net for net in CLOCKS + ["vbn"] if net not in nets]
    if missing:
        raise CouplingError(f"no net {', '.join(missing)} in the netlist")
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
        with open(argv[1]) as handle:
            total, nets = couplings(handle)
        lines, into_vbn = report(total, nets)
    except (OSError, CouplingError) as error:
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

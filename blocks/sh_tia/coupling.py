"""Clock coupling into the quiet nets of the extracted amplifier.

    python3 blocks/sh_tia/coupling.py NETLIST PENDING

Sums the capacitors of the extracted sh_tia_amp between each clock net and
each quiet net (a net's pieces NET__* count as the net) and prints them, the
two halves of each pair side by side with their difference. Two judgements
follow.

Halves: each clock must couple into the two nets of a pair within 0.05 fF.
A miss fails the run (exit 1) unless PENDING (signoff/pending) holds the row
layout:sh_tia_amp:clock_halves; then the misses are printed and pass, and a
listed row with no miss fails, as it must come off the list.

vbn: the clocks together must couple no more than 1 fF into vbn, the gate
line of the NMOS mirror, whatever PENDING says. The budget comes from the
drift trace in doc/layout.md (Drift on the assembly).

After the clock table, the wiring capacitance of both nets of each pair is
printed with their difference. It sums every capacitor from a piece of the
net to any other node, ground included, and judges nothing.

The netlist is read with the reader of `make cc` (cc_report.py). A netlist
it cannot read, a clock, vbn or quiet net without a capacitor, and a missing
or unreadable PENDING fail the run as well.
"""

import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cc_report import ReportError, Wire, read_netlist  # noqa: E402  (the netlist reader of make cc)

CLOCKS = ["trk", "trkb", "dl1", "ck1", "ck1b", "ck2", "ck2b"]
PAIRS = [("gp", "gn"), ("cp", "cn"), ("dp", "dn"), ("xp", "xn"), ("xsp", "xsn")]
VBN_BUDGET = 1.0  # fF, all clock nets into vbn together
HALVES_LIMIT = 0.05  # fF, between the two nets of a pair from one clock
HALVES_ROW = "layout:sh_tia_amp:clock_halves"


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


def wiring(total):
    """{net: fF} of every capacitor from a piece of the net to another node,
    from the couplings between nets that couplings() summed"""
    result = defaultdict(float)
    for pair, farads in total.items():
        for net in pair:
            result[net] += farads
    return result


def wiring_lines(capacitance):
    """Lines of the wiring capacitance of each pair, p, n and p - n"""
    lines = ["wiring (fF)".ljust(12) + "p".rjust(8) + "n".rjust(8) + "p - n".rjust(8)]
    for p, n in PAIRS:
        a, b = capacitance.get(p, 0.0), capacitance.get(n, 0.0)
        lines.append(f"{p}/{n}".ljust(12) + f"{a:8.1f}{b:8.1f}{a - b:+8.1f}")
    return lines


def report(total, nets):
    """Lines of the table, (clock, p, n, fF into p, fF into n) for every
    clock and pair, and the clock coupling into vbn"""
    quiet = [net for pair in PAIRS for net in pair]
    missing = [net for net in CLOCKS + ["vbn"] + quiet if net not in nets]
    if missing:
        raise CouplingError(f"no capacitor on {', '.join(missing)}: not the extracted sh_tia_amp?")

    lines = ["clock " + "".join(f"{p}/{n} (diff)".rjust(24) for p, n in PAIRS) + "      vbn"]
    halves = []
    into_vbn = 0.0
    for clock in CLOCKS:
        cells = []
        for p, n in PAIRS:
            a, b = total.get(frozenset((clock, p)), 0.0), total.get(frozenset((clock, n)), 0.0)
            halves.append((clock, p, n, a, b))
            cells.append(f"{a:.3f}/{b:.3f} ({a - b:+.3f})".rjust(24))
        vbn = total.get(frozenset((clock, "vbn")), 0.0)
        into_vbn += vbn
        lines.append(clock.ljust(6) + "".join(cells) + f"  {vbn:7.3f}")
    return lines, halves, into_vbn


def listed(pending):
    """Whether PENDING holds the row of the halves"""
    for line in Path(pending).read_text().splitlines():
        fields = line.split(maxsplit=1)
        if fields and fields[0] == HALVES_ROW:
            return True
    return False


def apart(a, b):
    # Judge the difference as printed, to the attofarad. The sums carry float
    # residue: 3.5e-16 F against 3e-16 F differ by 0.050000000000000044 fF.
    return round(abs(a - b), 3)


def judge_halves(halves, row_listed, pending):
    """(exit status, lines) of the halves' judgement"""
    misses = [half for half in halves if apart(half[3], half[4]) > HALVES_LIMIT]
    lines = []

    # list the misses
    for clock, p, n, a, b in misses:
        label = f"MISS {clock} into {p}/{n} (listed in {pending})" if row_listed else f"FAIL {clock} into {p}/{n}"
        lines.append(f"{label}: {a:.3f}/{b:.3f} fF, differ by {a - b:+.3f} fF")

    # sum up
    within = len(halves) - len(misses)
    count = len(misses) if row_listed else 0
    lines.append(f"halves: {within} of {len(halves)} clock/pair couplings within {HALVES_LIMIT} fF; "
                 f"{count} listed miss{'es' if count != 1 else ''}")
    if row_listed and not misses:
        lines.append(f"FAIL halves: every clock couples into both halves within {HALVES_LIMIT} fF, "
                     f"but {pending} lists {HALVES_ROW}; take the row off")
        return 1, lines
    if misses and not row_listed:
        lines.append(f"FAIL halves: {len(misses)} clock/pair couplings differ by more than "
                     f"{HALVES_LIMIT} fF, and {pending} does not list {HALVES_ROW}")
        return 1, lines
    if misses:
        lines.append(f"PASS halves: the {len(misses)} misses are listed in {pending} ({HALVES_ROW})")
    else:
        lines.append(f"PASS halves: every clock couples into both halves within {HALVES_LIMIT} fF")
    return 0, lines


def cannot_read(path, error):
    print(f"FAIL coupling: {path}: {error}", file=sys.stderr)
    return 1


def main(argv):
    if len(argv) != 3:
        print("usage: python3 blocks/sh_tia/coupling.py NETLIST PENDING", file=sys.stderr)
        return 2
    netlist, pending = argv[1:]

    # read the netlist
    print(f"coupling: reading {netlist}")
    try:
        _, wires = read_netlist(netlist)
        total, nets = couplings(wires)
        lines, halves, into_vbn = report(total, nets)
        wired = wiring_lines(wiring(total))
    except (OSError, UnicodeDecodeError, ReportError, CouplingError) as error:
        return cannot_read(netlist, error)
    print(f"coupling: {len(wires)} capacitors on {len(nets)} nets")

    # read the pending list
    print(f"coupling: reading {pending}")
    try:
        row_listed = listed(pending)
    except (OSError, UnicodeDecodeError) as error:
        return cannot_read(pending, error)
    print(f"coupling: {pending} {'lists' if row_listed else 'does not list'} {HALVES_ROW}")
    print("\n".join(lines))

    # print the wiring of the pairs
    print("\n".join(wired))

    # judge the halves
    status, judgement = judge_halves(halves, row_listed, pending)
    print("\n".join(judgement))

    # judge the budget into vbn
    print(f"clock_into_vbn_ff = {into_vbn:.3f}")
    if into_vbn > VBN_BUDGET:
        print(f"FAIL clocks couple {into_vbn:.3f} fF into vbn, over the budget of {VBN_BUDGET} fF")
        return 1
    print(f"PASS clocks couple {into_vbn:.3f} fF into vbn (budget {VBN_BUDGET} fF)")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))

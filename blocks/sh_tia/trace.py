"""Take the extracted capacitance of some nets out of an extracted netlist.

    python3 blocks/sh_tia/trace.py IN.spice OUT.spice NET [NET ...]

writes OUT.spice: IN.spice without every capacitor line (a line whose name
starts with C) that has a named net on either side. A name A:B takes out
only the capacitors between nets A and B. With wire resistance a net's
other pieces are NET__*, and those count as the net. The devices,
including the MiM units, stay. It prints how many capacitors and how much
capacitance it took out for each net, so that `make trace` runs the benches
on the assembly with one node's wiring capacitance gone at a time.

It refuses a net that no capacitor touches (a misspelt name would otherwise
leave the netlist unchanged and the run would look like a trace), a value it
cannot read, and an input with no .subckt.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cc_report import ReportError, number, piece_of  # noqa: E402  (the reader of make cc)


def on_net(node, nets):
    """The net of node among nets, counting the pieces NET__* as NET."""
    for net in nets:
        if piece_of(node, net):
            return net
    return None


def matches(name, ends):
    """name (NET, or A:B for the capacitors between A and B) against the two
    nets of a capacitor"""
    if ":" in name:
        first, second = name.split(":", 1)
        one, two = (on_net(node, [first]) for node in ends), (on_net(node, [second]) for node in ends)
        one, two = list(one), list(two)
        return bool((one[0] and two[1]) or (one[1] and two[0]))
    return any(on_net(node, [name]) for node in ends)


def strip(lines, nets):
    """The lines without the capacitors on nets, and the fF taken off each net."""
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError("no .subckt in the netlist")
    taken = {net: [0, 0.0] for net in nets}
    kept = []
    dropped = False
    for index, line in enumerate(lines, 1):
        fields = line.split()
        if fields and fields[0].startswith("+"):
            # a continuation goes with the statement that it continues
            if dropped:
                raise ValueError(f"line {index}: a capacitor continued on the next line")
            kept.append(line)
            continue
        dropped = False
        if fields and fields[0][0] in "Cc":
            if len(fields) != 4:
                raise ValueError(f"line {index}: cannot read the capacitor line {line.strip()!r}")
            hit = [name for name in nets if matches(name, fields[1:3])]
            if hit:
                try:
                    value = number(fields[3], f"line {index} ({fields[0]})")
                except ReportError as error:
                    raise ValueError(str(error)) from None
                for name in hit:
                    taken[name][0] += 1
                    taken[name][1] += value * 1e15
                dropped = True
                continue
        kept.append(line)
    missing = [net for net in nets if taken[net][0] == 0]
    if missing:
        raise ValueError(f"no capacitor on {', '.join(missing)}")
    return kept, taken


def main(argv):
    if len(argv) < 4:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    source, target, nets = argv[1], argv[2], argv[3:]
    try:
        with open(source) as handle:
            lines = handle.readlines()
        kept, taken = strip(lines, nets)
    except (OSError, ValueError) as error:
        print(f"trace: {source}: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write(f"* {source} without the capacitors on {' '.join(nets)} (blocks/sh_tia/trace.py)\n")
        handle.writelines(kept)
    for net in nets:
        count, femto = taken[net]
        print(f"{net}: {count} capacitors, {femto:.1f} fF taken out")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

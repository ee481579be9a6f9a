"""sh_tia on its extracted sub-cells, before the top cell is drawn.

    python3 blocks/sh_tia/assembled.py prepare BUILD/assembled
    python3 blocks/sh_tia/assembled.py table BUILD/assembled

`prepare` has signoff extract the three sub-cells twice, with capacitance
alone ("c") and with wire resistance ("rc"), and writes for each a
configuration (c.toml, rc.toml) whose cells are the extracted sub-cells
wired by the schematic's top netlist, build/sh_tia/sh_tia.spice, unchanged:
the same top netlist, the same benches and the same specification as
signoff/sh_tia.toml, with the sub-cells' netlists swapped. `make assembled`
then runs every bench with `signoff sim` on the schematic, on c.toml at the
three corners and on rc.toml at tt, and `table` prints each row beside the
schematic figure.

It is a measurement outside CI; the configurations it writes live in the
build folder and are not signed off (signoff runs signoff/sh_tia.toml).
"""

import csv
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/sh_tia.toml"
LIMITS = "signoff/sh_tia.limits.toml"
SUBCELLS = ["sh_tia_amp", "sh_tia_cmfb", "sh_tia_rnet"]
SCHEMATIC = 'schematic = "build/sh_tia/{cell}.spice"'
CELL_BLOCK = re.compile(r'\n\[\[cell\]\]\nname = "(sh_tia_\w+)"\nlayout = "[^"]+"\nparasitics = "rc"\n')
RUNS = [("schematic", "schematic"), ("c", "c, 3 corners"), ("rc", "rc, tt")]
# signoff stops an ngspice run after 20 minutes; a thd run on the
# wire-resistance assembly of commit a965d3d took 60 minutes of one core at
# tt (doc/layout.md, Every row on the assembly), so the rc configuration
# multiplies every time-out by this, for 2 hours
RC_PATIENCE = 6


class AssemblyError(Exception):
    pass


def configs(text, folder):
    """From the text of signoff/sh_tia.toml: the configuration for signoff
    extract with parasitics "c" (extract_c), and for each of c and rc one
    whose cells are all schematics from folder/KIND/ (c, rc)"""
    cells = CELL_BLOCK.findall(text)
    if sorted(cells) != sorted(SUBCELLS):
        raise AssemblyError(f"{CONFIG}: expected a [[cell]] with parasitics \"rc\" for each of "
                            f"{', '.join(SUBCELLS)}, found {', '.join(cells) or 'none'}")
    if text.count(SCHEMATIC) != 1 or text.count('name = "sh_tia"') != 1:
        raise AssemblyError(f"{CONFIG}: expected one line {SCHEMATIC} and one name = \"sh_tia\"")
    result = {"extract_c": text.replace('parasitics = "rc"', 'parasitics = "c"')}
    for kind in ("c", "rc"):
        own = CELL_BLOCK.sub("\n", text)
        own = own.replace('name = "sh_tia"', f'name = "sh_tia_assembled_{kind}"'
                          + (f"\npatience = {RC_PATIENCE}" if kind == "rc" else ""))
        own = own.replace(SCHEMATIC, f'schematic = "{folder}/{kind}/{{cell}}.spice"')
        header = (f"# written by blocks/sh_tia/assembled.py from {CONFIG}: every cell is a\n"
                  f"# schematic here, the sub-cells being their {kind} extraction\n")
        result[kind] = header + own
    return result


def prepare(out):
    out = Path(out)
    folder = out.as_posix()
    text = (ROOT / CONFIG).read_text()
    written = configs(text, folder)
    out.mkdir(parents=True, exist_ok=True)
    (out / "extract_c.toml").write_text(written["extract_c"])
    for kind in ("c", "rc"):
        (out / f"{kind}.toml").write_text(written[kind])
    top = ROOT / "build" / "sh_tia" / "sh_tia.spice"
    if not top.exists():
        raise AssemblyError(f"{top} is missing: run make first")
    for kind, config in (("c", out / "extract_c.toml"), ("rc", ROOT / CONFIG)):
        extracted = ROOT / "build" / "extracted"
        for cell in SUBCELLS:
            (extracted / f"{cell}.spice").unlink(missing_ok=True)
        subprocess.run(["signoff", "extract", str(config), *SUBCELLS], cwd=ROOT, check=True)
        (out / kind).mkdir(exist_ok=True)
        for cell in SUBCELLS:
            source = extracted / f"{cell}.spice"
            if not source.exists():
                raise AssemblyError(f"signoff extract wrote no {source}")
            shutil.copy(source, out / kind / f"{cell}.spice")
        shutil.copy(top, out / kind / "sh_tia.spice")
        print(f"wrote {out / kind}: {', '.join(SUBCELLS)} extracted ({kind}) and the top netlist")


def read_values(path):
    """{(row, where): ([values], unit)} from a spec/values.csv of signoff sim;
    a mismatch row prints its two ends under one key"""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise AssemblyError(f"{path}: not a values.csv of signoff (row, where, value, unit)")
        for line in reader:
            try:
                number = float(line["value"])
            except (TypeError, ValueError):
                raise AssemblyError(f"{path}: row {line['row']} at {line['where']}: "
                                    f"cannot read {line['value']!r}") from None
            values.setdefault((line["row"], line["where"]), ([], line["unit"]))[0].append(number)
    return values


def rows(limits_text):
    """Row names in the order of the specification"""
    return re.findall(r'\[\[spec\]\]\s*\nname = "(\w+)"', limits_text)


def show(value):
    if value is None:
        return "not run"
    numbers = value[0]
    if len(numbers) > 1:
        return f"{min(numbers):.4g} to {max(numbers):.4g}"
    return f"{numbers[0]:.4g}"


def corners(limits_text):
    """Corner names in the order of the specification"""
    return re.findall(r'\[\[corner\]\]\s*\nname = "(\w+)"', limits_text)


def table(runs, order, corner_order=()):
    """Lines of the table: each row and place with one column per run, the
    places in the order of the corners"""
    def place(key):
        where = key[1]
        for index, corner in enumerate(corner_order):
            if where.startswith(corner):
                return (index, where)
        return (len(corner_order), where)

    # rows of the runs outside the order (the project's own) follow it, so that none is dropped
    extra = []
    for kind, _ in RUNS:
        for key in runs.get(kind, {}):
            if key[0] not in order and key[0] not in extra:
                extra.append(key[0])
    keys = []
    for name in list(order) + extra:
        places = sorted({key for values in runs.values() for key in values if key[0] == name},
                        key=place)
        if not places:
            keys.append((name, "-"))
        keys.extend(places)
    units = {}
    for values in runs.values():
        for key, (_, unit) in values.items():
            units[key] = unit
    head = ["row", "where", "unit"] + [title for _, title in RUNS]
    lines = [" | ".join(head)]
    for key in keys:
        cells = [key[0], key[1], units.get(key, "")]
        cells += [show(runs[kind].get(key)) for kind, _ in RUNS]
        lines.append(" | ".join(cells))
    return lines


def main(argv):
    if len(argv) != 3 or argv[1] not in ("prepare", "table"):
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    try:
        if argv[1] == "prepare":
            prepare(argv[2])
            return 0
        out = Path(argv[2])
        runs = {}
        for kind, _ in RUNS:
            path = out / f"run_{kind}" / "spec" / "values.csv"
            if not path.exists():
                raise AssemblyError(f"{path} is missing: the {kind} run did not finish")
            runs[kind] = read_values(path)
        limits = (ROOT / LIMITS).read_text()
        for line in table(runs, rows(limits), corners(limits)):
            print(line)
    except (AssemblyError, OSError, subprocess.CalledProcessError) as error:
        print(f"assembled: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""The centroid check of every matched group of the sh_tia sub-cells.

    python3 blocks/sh_tia/centroid_groups.py MATCHED_DIR PENDING

reads MATCHED_DIR/checks.txt, which layout.py writes (a line a group: the
group's GDS in MATCHED_DIR and the drain nets of its two devices), and runs
coif's centroid check on each group.

A group that fails is a listed miss when `PENDING` (signoff/pending) holds a
row `layout:centroid:GROUP` (GROUP is the GDS name without .gds); it is
printed and does not fail the run. Any other failure fails the run (exit 1),
and so does a listed group that passes, whose row must then come off the
list, a missing or empty checks.txt, and a line that is not three fields.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from coif.checks.centroid import check  # noqa: E402
from coif.checks.layout import LayoutError  # noqa: E402

PREFIX = "layout:centroid:"


class GroupsError(Exception):
    pass


def listed(pending):
    """The groups that PENDING lists as off their centroid."""
    text = Path(pending).read_text()
    names = set()
    for line in text.splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        if key.startswith(PREFIX):
            names.add(key[len(PREFIX):])
    return names


def groups(matched):
    path = Path(matched) / "checks.txt"
    if not path.is_file():
        raise GroupsError(f"missing: {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or not fields[0].endswith(".gds"):
            raise GroupsError(f"{path}:{number}: expected 'GDS FIRST SECOND', read {line!r}")
        rows.append(fields)
    if not rows:
        raise GroupsError(f"{path}: no group")
    return rows


def run(matched, pending):
    """(exit status, lines to print)."""
    misses = listed(pending)
    rows = groups(matched)
    lines, failed, missed, centred = [], 0, 0, 0
    for gds, first, second in rows:
        name = gds[:-len(".gds")]
        try:
            passed, message = check(str(Path(matched) / gds), first, second)
        except (LayoutError, ValueError, OSError) as error:
            passed, message = False, str(error)
        centred += passed
        if passed and name in misses:
            failed += 1
            lines.append(f"FAIL {name}: passes, but signoff/pending lists it ({PREFIX}{name}); "
                         f"take the row off: {message}")
        elif passed:
            lines.append(f"PASS {name}: {message}")
        elif name in misses:
            missed += 1
            lines.append(f"MISS {name} (listed in signoff/pending): {message}")
        else:
            failed += 1
            lines.append(f"FAIL {name}: {message}")
    unknown = misses - {gds[:-len(".gds")] for gds, _, _ in rows}
    for name in sorted(unknown):
        failed += 1
        lines.append(f"FAIL {name}: listed in signoff/pending but not a group of checks.txt")
    lines.append(f"sh_tia matched groups: {centred} of {len(rows)} on their "
                 f"common centroid, {missed} listed miss{'es' if missed != 1 else ''}, "
                 f"{failed} failed")
    return (1 if failed else 0), lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[2].strip())
        return 2
    try:
        status, lines = run(*argv)
    except (GroupsError, OSError) as error:
        print(f"FAIL {error}")
        return 1
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())

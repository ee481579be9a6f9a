"""sh_tia sub-cell layouts: ports, device totals, placement helpers and trunk choice."""

import json
import re
import sys
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "blocks" / "sh_tia"
sys.path.insert(0, str(BLOCK))
sys.path.insert(0, str(ROOT))

import layout  # noqa: E402
import netlist  # noqa: E402
from coif.primitives.row import Terminal  # noqa: E402
from coif.route import RouteError  # noqa: E402
from coif.shapes import Rect  # noqa: E402

SIZES = json.loads((BLOCK / "sizes.json").read_text())
DRAWN = {"sh_tia_amp": layout.amp, "sh_tia_cmfb": layout.cmfb, "sh_tia_rnet": layout.rnet}


@pytest.fixture(scope="module")
def cells():
    return {name: draw(SIZES) for name, draw in DRAWN.items()}


def totals(lines):
    """Width (MOS) or units (resistors, MiM) of each model, gate length and
    terminal set, with shorted devices left out as LVS leaves them out"""
    result = defaultdict(float)
    for line in lines:
        if not line.startswith("X"):
            continue
        fields = line.split()
        params = dict(field.split("=") for field in fields if "=" in field)
        nodes = [field for field in fields[1:] if "=" not in field]
        model = nodes.pop()
        if "fet" in model:
            drain, gate, source, _ = nodes
            if drain == source:
                continue
            key = (model, params["l"], gate, frozenset((drain, source)))
            result[key] += float(params["w"])
        elif nodes[0] != nodes[1]:
            result[(model, params.get("l"), params.get("w"))] += 1
    return result


@pytest.mark.parametrize("name", DRAWN)
def test_ports_are_labelled_in_the_schematic_order(cells, name):
    cell = cells[name]
    print(f"{name}: {' '.join(cell.ports)}")
    assert cell.ports == netlist.PORTS[name].split()
    assert all(pin.layer == "met3" for pin in cell.pins)


@pytest.mark.parametrize("name", ["sh_tia_amp", "sh_tia_cmfb"])
def test_drawn_transistors_add_up_to_the_schematic(cells, name):
    schematic = (BLOCK / f"{name}.spice").read_text().splitlines()
    drawn = [line for line in cells[name].spice().splitlines()]
    want = {key: value for key, value in totals(schematic).items() if "fet" in key[0]}
    got = {key: value for key, value in totals(drawn).items() if "fet" in key[0]}
    print(f"{name}: {len(want)} transistor groups in the schematic, {len(got)} drawn")
    # the drawn netlist keeps its own names for nets inside resistor strings
    assert set(want) == set(got)
    for key in want:
        assert got[key] == pytest.approx(want[key], rel=1e-9), key


def test_resistor_and_mim_units_add_up_to_the_schematic(cells):
    for name in ("sh_tia_amp", "sh_tia_rnet"):
        schematic = totals((BLOCK / f"{name}.spice").read_text().splitlines())
        drawn = totals(cells[name].spice().splitlines())
        for key, count in schematic.items():
            if "fet" not in key[0]:
                print(f"{name} {key}: {count} in the schematic, {drawn.get(key)} drawn")
                assert drawn.get(key) == count


def test_palindrome_turns_single_fingers_and_mirrors_the_order():
    order = layout.palindrome([("a", 1, True), "b", "c"], ["d"])
    assert order == [("a", 1, True), "b", "c", "d", "c", "b", ("a", 1, False)]


def test_half_row_holds_half_of_every_device():
    fingers = {"x": 12, "y": 10, "z": 2}
    half = layout.half_row(fingers)
    count = defaultdict(int)
    for token in half:
        name, size = (token[0], token[1]) if isinstance(token, tuple) else (token, 2)
        count[name] += size
    assert dict(count) == {"x": 6, "y": 5, "z": 1}


def test_interleave_keeps_each_count():
    order = layout.interleave({"h": 34, "j": 5, "i": 1})
    assert (order.count("h"), order.count("j"), order.count("i")) == (34, 5, 1)


def test_one_finger_split_refuses_more_fingers():
    with pytest.raises(ValueError, match="one-finger"):
        layout.halved({"w": 2, "l": 1, "nf": 2, "model": "nfet"})


def strip(net, x0, x1, y, stretch=True):
    return Terminal(net, "met2", Rect(x0, y - 150, x1, y + 150), stretch=stretch)


def test_a_net_whose_fixed_terminals_share_no_x_is_refused():
    nets = {"a": [strip("a", 0, 1000, 0, stretch=False), strip("a", 5000, 6000, 10000, stretch=False)]}
    with pytest.raises(RouteError, match="share no x"):
        layout.tracks(nets, {}, [], (0, 10000))


def test_overlapping_trunks_keep_their_space_in_both_orders():
    for first, second in (("a", "b"), ("b", "a")):
        nets = {first: [strip(first, 0, 20000, 0), strip(first, 0, 20000, 8000)],
                second: [strip(second, 0, 20000, 2000), strip(second, 0, 20000, 6000)]}
        xs = layout.tracks(nets, {}, [], (0, 20000))
        gap = abs(xs[first] - xs[second])
        print(f"{first} at {xs[first]}, {second} at {xs[second]}")
        assert gap >= 2 * 185 + layout.TRACK_SPACE


def test_a_clock_trunk_keeps_well_away_from_a_held_node():
    nets = {"gp": [strip("gp", 0, 20000, 0), strip("gp", 0, 20000, 8000)],
            "ck1": [strip("ck1", 0, 20000, 2000), strip("ck1", 0, 20000, 6000)]}
    xs = layout.tracks(nets, {}, [], (0, 20000))
    print(f"gp at {xs['gp']}, ck1 at {xs['ck1']}")
    assert abs(xs["gp"] - xs["ck1"]) >= 2 * 185 + layout.APART


@pytest.mark.parametrize("quiet", ["dp", "xn", "xsp", "vbn", "cn"])
def test_a_clock_trunk_keeps_well_away_from_every_quiet_net(quiet):
    # D, X, xs and the Cc plates (architecture, Floorplan) and vbn (the drift trace)
    for clock in ("ck2", "trkb"):
        nets = {quiet: [strip(quiet, 0, 20000, 0), strip(quiet, 0, 20000, 8000)],
                clock: [strip(clock, 0, 20000, 2000), strip(clock, 0, 20000, 6000)]}
        xs = layout.tracks(nets, {}, [], (0, 20000))
        print(f"{quiet} at {xs[quiet]}, {clock} at {xs[clock]}")
        assert abs(xs[quiet] - xs[clock]) >= 2 * 185 + layout.APART


def test_a_trunk_never_enters_a_blockage_of_another_net():
    nets = {"a": [strip("a", 0, 20000, 0, stretch=False), strip("a", 0, 20000, 4000, stretch=False)]}
    blockage = (0, 15000, -1000, 5000, "b")
    xs = layout.tracks(nets, {}, [blockage], (0, 20000))
    print(f"a at {xs['a']}")
    assert xs["a"] - 185 >= 15000 + layout.TRACK_SPACE


def test_matched_groups_are_listed_for_the_centroid_check(tmp_path, cells):
    lines = []
    for name in DRAWN:
        lines += layout.write_matched(cells[name], tmp_path)
    print("\n".join(lines))
    assert len(lines) == 24
    assert all(re.fullmatch(r"\w+\.gds \w+ \w+", line) for line in lines)
    assert all((tmp_path / line.split()[0]).is_file() for line in lines)


def test_the_top_plate_terminal_lies_clear_of_the_bottom_plate():
    # a trunk stretches this terminal along met4, so it must hold only the
    # tab's foot below the met3 plate, never metal over the plates
    cap = layout.capacitor("cc", SIZES["capacitors"]["cc"])
    top = next(terminal for terminal in cap.terminals if terminal.net == "top")
    plate = cap.bbox(["met3"])
    print(f"top terminal {top.rect.tuple()}, plate {plate.tuple()}")
    assert top.rect.y1 + layout.CAP_SPACE <= plate.y0

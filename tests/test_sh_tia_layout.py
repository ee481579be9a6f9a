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


def test_mirrored_puts_each_partner_at_the_mirror_place():
    order = layout.mirrored("abcbad", {"a": "b", "b": "a", "c": "d", "d": "c"})
    print(order)
    assert order == "abcbadcbadab"
    assert all(order[-1 - index] == {"a": "b", "b": "a", "c": "d", "d": "c"}[letter]
               for index, letter in enumerate(order))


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


@pytest.mark.parametrize("offset", [0, 3000], ids=["terminals alike", "n terminals further out"])
def test_the_nets_of_a_mirrored_pair_take_mirrored_tracks(offset):
    for first, second in (("gp", "gn"), ("gn", "gp")):
        nets = {first: [strip(first, -20000, 0, 0), strip(first, -20000, 0, 8000)],
                second: [strip(second, 0, 20000 + offset, 2000), strip(second, 0, 20000, 6000)]}
        xs = layout.tracks(nets, {}, [], (-20000, 20000))
        print(f"{first} at {xs[first]}, {second} at {xs[second]}")
        assert xs[first] == -xs[second] != 0


def test_a_pair_with_no_mirrored_tracks_is_refused():
    nets = {"dp": [strip("dp", 1000, 2000, 0, stretch=False)],
            "dn": [strip("dn", 5000, 6000, 4000, stretch=False)]}
    with pytest.raises(RouteError, match="mirrored tracks"):
        layout.tracks(nets, {}, [], (-20000, 20000))


@pytest.mark.parametrize("single", ["vcntl", "vss"])
def test_a_quiet_pair_keeps_well_away_from_a_net_with_no_mirror_image(single):
    # vcntl is fixed at x = 6 um; xp must not take a track beside it
    nets = {"xp": [strip("xp", -20000, 20000, 0), strip("xp", -20000, 20000, 8000)],
            "xn": [strip("xn", -20000, 20000, 1000), strip("xn", -20000, 20000, 7000)],
            single: [strip(single, 5800, 6200, 2000, stretch=False),
                     strip(single, 5800, 6200, 6000, stretch=False)]}
    xs = layout.tracks(nets, {}, [], (-20000, 20000))
    print(f"xp at {xs['xp']}, xn at {xs['xn']}, {single} at {xs[single]}")
    for net in ("xp", "xn"):
        assert abs(xs[net] - xs[single]) >= 2 * 185 + layout.APART


def test_mirrored_strips_put_each_pair_at_mirrored_places():
    order = layout.mirrored_strips(["vss", "dp", "vb4", "dn", "n4p", "n4n"])
    print(order)
    assert order[0] == "dp" and order[-1] == "dn"
    assert order[1] == "n4p" and order[-2] == "n4n"
    assert order[2:4] == ["vss", "vb4"]


def test_mirrored_strips_leave_a_row_of_one_half_alone():
    nets = ["vdd", "tap", "bp", "amp"]
    assert layout.mirrored_strips(nets) == nets


@pytest.fixture(scope="module")
def amp_trunks():
    captured = {}
    route = layout.route

    def keep(*args, **options):
        captured.update(route(*args, **options))
        return captured
    layout.route = keep
    try:
        cell = layout.amp(SIZES)
    finally:
        layout.route = route
    return cell, captured


def test_every_mirrored_pair_of_the_amplifier_is_mirrored(amp_trunks):
    _, trunks = amp_trunks
    for first, second in layout.MIRRORED:
        if first in trunks:
            print(f"{first} at {trunks[first].cx}, {second} at {trunks[second].cx}")
            assert trunks[first].cx == -trunks[second].cx


def test_the_clock_trunks_run_between_the_shields_and_no_other_trunk_does(amp_trunks):
    cell, trunks = amp_trunks
    clocks = [trunks[net] for net in layout.CLOCKS]
    y0, y1 = min(rect.y0 for rect in clocks), max(rect.y1 for rect in clocks)
    for net, rect in sorted(trunks.items()):
        inside = rect.x1 > -layout.ZONE and rect.x0 < layout.ZONE
        overlaps = rect.y0 < y1 and rect.y1 > y0
        if net in layout.CLOCKS:
            assert rect.x0 >= -layout.ZONE + layout.SHIELD_WIDTH and rect.x1 <= layout.ZONE - layout.SHIELD_WIDTH
        elif overlaps:
            print(f"{net} at x {rect.x0} to {rect.x1}")
            assert not inside
    # a vss shield on met3 on each side, over the whole span of the clocks
    for sign in (-1, 1):
        x = sign * (layout.ZONE - layout.SHIELD_WIDTH // 2)
        runs = [rect for layer, rect in cell.shapes if layer == "met3" and rect.x0 < x < rect.x1
                and rect.width == layout.SHIELD_WIDTH]
        print(f"shield at {x}: {[run.tuple() for run in runs]}")
        assert runs and min(run.y0 for run in runs) <= y0 + 1500 and max(run.y1 for run in runs) >= y1 - 1500


def test_mirrored_strips_keep_vbn_in_the_middle_away_from_the_pairs():
    # the vbn row: its p and n outputs must not have vbn beside one of them only
    order = layout.mirrored_strips(["vss", "vop", "von", "xsp", "xsn", "vb4", "vclamp", "vbn"])
    print(order)
    middle = len(order) // 2
    assert order.index("vbn") in (middle - 1, middle)
    for first, second in (("xsp", "xsn"), ("vop", "von")):
        assert order.index(first) == len(order) - 1 - order.index(second)


@pytest.fixture(scope="module")
def arrays():
    """The resistor arrays of the amplifier and the resistor network, by name"""
    drawn = {}
    resistors = layout.resistors

    def keep(name, *args, **options):
        drawn[name] = resistors(name, *args, **options)
        return drawn[name]
    layout.resistors = keep
    try:
        layout.amp(SIZES)
        layout.rnet(SIZES)
    finally:
        layout.resistors = resistors
    return drawn


@pytest.mark.parametrize("name, first, second", [
    ("amp_rsink", "nsp", "nsn"),
    pytest.param("amp_rbias", "n4p", "n4n", marks=pytest.mark.xfail(
        strict=True, reason="listed miss: M4's two-unit degeneration resistors keep a common "
        "centroid (d e e d), which two units each cannot give at mirrored places")),
    ("rnet_wide", "xp", "xn"), ("rnet_wide", "vip", "vin"), ("rnet_wide", "vop", "von")])
def test_the_end_lines_of_a_pair_mirror_each_other_in_their_array(arrays, name, first, second):
    # the current of each half leaves its resistors on its own end line, so
    # the two lines lie at mirrored places in x; in y each net takes a slot
    # of its own (0.5 um apart) in the order of the resistors, so a pair's
    # lines may lie up to three slots apart
    cell = arrays[name]
    box = cell.bbox()
    pins = {pin.name: pin.rect for pin in cell.pins}
    one, other = pins[first], pins[second]
    print(f"{name}: {first} {one.tuple()}, {second} {other.tuple()}, array {box.x0} to {box.x1}")
    assert one.x0 - box.x0 == box.x1 - other.x1 and one.x1 - box.x0 == box.x1 - other.x0
    assert abs(one.y0 - other.y0) <= 1500


@pytest.mark.parametrize("name, pairs", [
    ("amp_rsink", [("a", "g"), ("b", "h"), ("c", "i"), ("d", "j"), ("e", "k"), ("f", "l")]),
    ("amp_rbias", [("d", "e")]),
    ("rnet_wide", [("a", "b"), ("c", "d"), ("a", "c")])])
def test_the_resistors_of_a_pair_share_a_centroid(arrays, name, pairs):
    # the units are drawn left to right, so a device's place in the list is
    # its place in the row
    places = defaultdict(list)
    for index, device in enumerate(arrays[name].devices):
        places[device.name.split("_")[0]].append(index)
    for first, second in pairs:
        print(f"{name}: {first} at {places[first]}, {second} at {places[second]}")
        assert len(places[first]) > 1
        assert sum(places[first]) / len(places[first]) == sum(places[second]) / len(places[second])


@pytest.mark.parametrize("blocked", [None, -8000], ids=["both sides free", "mirror of the nearest x taken"])
def test_a_twin_net_takes_a_second_track_at_the_mirror_image(blocked):
    nets = {"vss": [strip("vss", 3000, 20000, 0), strip("vss", 3000, 20000, 8000)]}
    blockages = [] if blocked is None else [(blocked - 2000, blocked + 2000, -1000, 9000, "vcntl")]
    xs = layout.tracks(nets, {"vss": layout.POWER_WIDTH}, blockages, (-20000, 20000), twins=("vss",))
    print(f"vss at {xs['vss']}, twin at {xs[('vss', 'twin')]}")
    assert xs[("vss", "twin")] == -xs["vss"] != 0
    if blocked is not None:
        # neither trunk may stand in the blockage
        for x in (xs["vss"], -xs["vss"]):
            assert abs(x - blocked) >= 2000 + layout.half_width(layout.POWER_WIDTH)


def test_a_twin_net_with_no_free_mirror_image_is_refused():
    # the whole left side is taken
    nets = {"vss": [strip("vss", 1000, 20000, 0), strip("vss", 1000, 20000, 8000)]}
    with pytest.raises(RouteError, match="twin"):
        layout.tracks(nets, {}, [(-20000, 0, -1000, 9000, "vcntl")], (-20000, 20000), twins=("vss",))


def test_the_supplies_of_the_amplifier_reach_both_halves_alike(amp_trunks):
    # each supply's trunks stand at x and -x at the same height
    cell, trunks = amp_trunks
    for net in ("vss", "vdd"):
        first = trunks[net]
        twins = [rect for layer, rect in cell.shapes if layer == "met3" and
                 rect.tuple() == (-first.x1, first.y0, -first.x0, first.y1)]
        print(f"{net}: {first.tuple()}, mirror images drawn: {len(twins)}")
        assert len(twins) == 1

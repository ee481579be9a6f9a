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


def runs_of(nets, x_range):
    """One run a net over its terminals, which reach x_range where they
    stretch"""
    result = {}
    for net, terminals in nets.items():
        low, high = x_range
        for terminal in terminals:
            if not terminal.stretch:
                low = max(low, terminal.rect.x0 + 185)
                high = min(high, terminal.rect.x1 - 185)
        result[net] = [layout.Run(net, terminals, low, high)]
    return result


def placed_x(nets, x_range, blockages=(), widths=None, twins=()):
    runs = runs_of(nets, x_range)
    layout.tracks(runs, widths or {}, list(blockages), twins)
    return {net: runs[net][0].x for net in runs}, runs


def test_terminals_that_share_no_x_fall_into_two_groups():
    spans = [(0, 1000, "a"), (5000, 6000, "b"), (500, 5500, "c")]
    for order in (spans, spans[::-1]):
        groups = layout.stab(order)
        print(groups)
        assert [sorted(group[2]) for group in groups] == [["a", "c"], ["b"]]
        assert groups[0][:2] == [500, 1000]


def test_supply_groups_grow_while_they_share_enough_x():
    span = layout.SUPPLY_SPAN
    wide = [(0, span, strip("vss", 0, 1000, 0)), (0, span, strip("vss", 0, 1000, -1000))]
    narrow = [(0, span, strip("vss", 0, 1000, 0)), (5, span, strip("vss", 0, 1000, -1000))]
    assert len(layout.neighbours(wide)) == 1
    assert len(layout.neighbours(narrow)) == 2


def test_overlapping_trunks_keep_their_space_in_both_orders():
    for first, second in (("a", "b"), ("b", "a")):
        nets = {first: [strip(first, 0, 20000, 0), strip(first, 0, 20000, 8000)],
                second: [strip(second, 0, 20000, 2000), strip(second, 0, 20000, 6000)]}
        xs, _ = placed_x(nets, (0, 20000))
        print(f"{first} at {xs[first]}, {second} at {xs[second]}")
        assert abs(xs[first] - xs[second]) >= 2 * 185 + layout.TRACK_SPACE


def test_two_runs_of_one_net_keep_their_space():
    runs = {"a": [layout.Run("a", [strip("a", 0, 20000, 0), strip("a", 0, 20000, 8000)], 0, 20000),
                  layout.Run("a", [strip("a", 0, 20000, 2000), strip("a", 0, 20000, 6000)], 0,
                                 20000)]}
    layout.tracks(runs, {}, [])
    first, second = runs["a"]
    print(f"a at {first.x} and {second.x}")
    assert abs(first.x - second.x) >= 2 * 185 + layout.TRACK_SPACE


def test_a_clock_trunk_keeps_well_away_from_a_held_node():
    nets = {"gp": [strip("gp", 0, 20000, 0), strip("gp", 0, 20000, 8000)],
            "ck1": [strip("ck1", 0, 20000, 2000), strip("ck1", 0, 20000, 6000)]}
    xs, _ = placed_x(nets, (0, 20000))
    print(f"gp at {xs['gp']}, ck1 at {xs['ck1']}")
    assert abs(xs["gp"] - xs["ck1"]) >= 2 * 185 + layout.APART


@pytest.mark.parametrize("quiet", ["dp", "xn", "xsp", "vbn", "cn"])
def test_a_clock_trunk_keeps_well_away_from_every_quiet_net(quiet):
    # D, X, xs and the Cc plates (architecture, Floorplan) and vbn (the drift trace)
    for clock in ("ck2", "trkb"):
        nets = {quiet: [strip(quiet, 0, 20000, 0), strip(quiet, 0, 20000, 8000)],
                clock: [strip(clock, 0, 20000, 2000), strip(clock, 0, 20000, 6000)]}
        xs, _ = placed_x(nets, (0, 20000))
        print(f"{quiet} at {xs[quiet]}, {clock} at {xs[clock]}")
        assert abs(xs[quiet] - xs[clock]) >= 2 * 185 + layout.APART


def test_a_trunk_never_enters_a_blockage_of_another_net():
    nets = {"a": [strip("a", 0, 20000, 0), strip("a", 0, 20000, 4000)]}
    xs, _ = placed_x(nets, (0, 20000), [(0, 15000, -1000, 5000, "b")])
    print(f"a at {xs['a']}")
    assert xs["a"] - 185 >= 15000 + layout.TRACK_SPACE


def test_a_run_with_no_free_track_is_refused():
    nets = {"a": [strip("a", 0, 20000, 0), strip("a", 0, 20000, 4000)]}
    with pytest.raises(RouteError, match="no free track"):
        placed_x(nets, (0, 20000), [(-1000, 21000, -1000, 5000, "b")])


def test_matched_groups_are_listed_for_the_centroid_check(tmp_path, cells):
    lines = []
    for name in DRAWN:
        lines += layout.write_matched(cells[name], tmp_path)
    print("\n".join(lines))
    assert len(lines) == 24
    assert all(re.fullmatch(r"\w+\.gds \w+ \w+", line) for line in lines)
    assert all((tmp_path / line.split()[0]).is_file() for line in lines)


def test_the_top_plate_terminal_lies_clear_of_the_bottom_plate():
    # the trunk lands on the tab's foot above the met3 plate, never on metal
    # over the plates
    cap = layout.capacitor("cc", SIZES["capacitors"]["cc"])
    top = next(terminal for terminal in cap.terminals if terminal.net == "top")
    plate = cap.bbox(["met3"])
    print(f"top terminal {top.rect.tuple()}, plate {plate.tuple()}")
    assert top.rect.y0 >= plate.y1 + layout.CAP_SPACE


@pytest.mark.parametrize("offset", [0, 3000], ids=["terminals alike", "n terminals further out"])
def test_the_nets_of_a_mirrored_pair_take_mirrored_tracks(offset):
    for first, second in (("gp", "gn"), ("gn", "gp")):
        nets = {first: [strip(first, -20000, 0, 0), strip(first, -20000, 0, 8000)],
                second: [strip(second, 0, 20000 + offset, 2000), strip(second, 0, 20000, 6000)]}
        runs = {first: [layout.Run(first, nets[first], -20000, 0)],
                second: [layout.Run(second, nets[second], 0, 20000 + offset)]}
        layout.tracks(runs, {}, [])
        xs = {net: runs[net][0].x for net in runs}
        print(f"{first} at {xs[first]}, {second} at {xs[second]}")
        assert xs[first] == -xs[second] != 0


def test_a_quiet_pair_with_no_mirrored_tracks_is_refused():
    runs = {"dp": [layout.Run("dp", [strip("dp", 1000, 9000, 0), strip("dp", 1000, 9000, 4000)],
                              1000, 9000)],
            "dn": [layout.Run("dn", [strip("dn", -9000, -1000, 0), strip("dn", -9000, -1000, 4000)],
                              -9000, -1000)]}
    # the mirror image of every x of dp is taken
    with pytest.raises(RouteError, match="mirrored tracks"):
        layout.tracks(runs, {}, [(-10000, 0, -1000, 5000, "vcntl")])


def test_a_pair_that_is_not_quiet_takes_any_tracks_without_mirror_images():
    runs = {"vrp": [layout.Run("vrp", [strip("vrp", 1000, 9000, 0)], 1000, 9000)],
            "vrn": [layout.Run("vrn", [strip("vrn", -9000, -1000, 4000)], -9000, -1000)]}
    layout.tracks(runs, {}, [(-10000, -3000, -1000, 5000, "vcntl")])
    print(f"vrp at {runs['vrp'][0].x}, vrn at {runs['vrn'][0].x}")
    assert runs["vrn"][0].x is not None and runs["vrn"][0].x > -3000


@pytest.mark.parametrize("single", ["vcntl", "vss"])
def test_a_quiet_pair_keeps_away_from_a_net_with_no_mirror_image(single):
    # vcntl is fixed at x = 6 um; xp must not take a track beside it
    nets = {"xp": [strip("xp", -20000, 20000, 0), strip("xp", -20000, 20000, 8000)],
            "xn": [strip("xn", -20000, 20000, 1000), strip("xn", -20000, 20000, 7000)],
            single: [strip(single, 5800, 6200, 2000, stretch=False),
                     strip(single, 5800, 6200, 6000, stretch=False)]}
    xs, _ = placed_x(nets, (-20000, 20000))
    print(f"xp at {xs['xp']}, xn at {xs['xn']}, {single} at {xs[single]}")
    for net in ("xp", "xn"):
        assert abs(xs[net] - xs[single]) >= 2 * 185 + layout.ASIDE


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
def amp_cell():
    return layout.amp(SIZES)


@pytest.fixture(scope="module")
def amp_runs(amp_cell):
    return amp_cell.runs


@pytest.mark.parametrize("first, second", [pair for pair in layout.MIRRORED
                                           if pair[0] in layout.QUIET])
def test_every_quiet_pair_of_the_amplifier_is_mirrored(amp_runs, first, second):
    ones = sorted(run.x for run in amp_runs[first])
    others = sorted(-run.x for run in amp_runs[second])
    print(f"{first} at {ones}, {second} at {[-x for x in others]}")
    assert ones == others


def test_the_clock_trunks_run_between_the_shields_and_no_other_trunk_does(amp_cell, amp_runs):
    cell = amp_cell
    clocks = [run for net in layout.CLOCKS for run in amp_runs[net]]
    y0, y1 = min(run.y0 for run in clocks), max(run.y1 for run in clocks)
    ends = [layout.via_y(terminal) for run in clocks for terminal in run.terminals]
    for net in sorted(amp_runs):
        for run in amp_runs[net]:
            width = run.width or (layout.POWER_WIDTH if net in ("vdd", "vss") else layout.TRUNK_WIDTH)
            for x in (run.x, run.twin):
                if x is None:
                    continue
                inside = x + width // 2 > -layout.ZONE and x - width // 2 < layout.ZONE
                overlaps = run.y0 < y1 and run.y1 > y0
                if net in layout.CLOCKS:
                    assert -layout.ZONE + layout.SHIELD_WIDTH <= x - width // 2
                    assert x + width // 2 <= layout.ZONE - layout.SHIELD_WIDTH
                elif overlaps and run.width != layout.SHIELD_WIDTH:
                    print(f"{net} at x {x}")
                    assert not inside
    # a vss shield on met3 on each side, over the whole span of the clocks
    for sign in (-1, 1):
        x = sign * (layout.ZONE - layout.SHIELD_WIDTH // 2)
        runs = [rect for layer, rect in cell.shapes if layer == "met3" and rect.x0 < x < rect.x1
                and rect.width == layout.SHIELD_WIDTH]
        print(f"shield at {x}: {[run.tuple() for run in runs]}")
        assert runs and min(run.y0 for run in runs) <= min(ends) and max(run.y1 for run in runs) >= max(ends)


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
    ("rnet_wide_lower", "xp", "xn"), ("rnet_wide_upper", "vip", "vin"),
    ("rnet_wide_upper", "vop", "von"), ("rnet_wide_upper", "wa", "wb"),
    ("rnet_wide_lower", "wc", "wd")])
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
    ("rnet_wide_upper", [("a", "b"), ("c", "d"), ("a", "c")]),
    ("rnet_wide_lower", [("a", "b"), ("c", "d"), ("a", "c")])])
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
    run = layout.Run("vss", [strip("vss", -20000, 20000, 0), strip("vss", -20000, 20000, 8000)],
                     -20000, 20000)
    blockages = [] if blocked is None else [(blocked - 2000, blocked + 2000, -1000, 9000, "vcntl")]
    layout.tracks({"vss": [run]}, {"vss": layout.POWER_WIDTH}, blockages, twins=("vss",))
    print(f"vss at {run.x}, twin at {run.twin}")
    assert run.twin == -run.x != 0
    if blocked is not None:
        # neither trunk may stand in the blockage
        for x in (run.x, run.twin):
            assert abs(x - blocked) >= 2000 + layout.half_width(layout.POWER_WIDTH)


def test_a_twin_net_with_no_free_mirror_image_takes_one_trunk():
    # the whole left side is taken
    run = layout.Run("vss", [strip("vss", -20000, 20000, 0), strip("vss", -20000, 20000, 8000)],
                     -20000, 20000)
    layout.tracks({"vss": [run]}, {}, [(-20000, 0, -1000, 9000, "vcntl")], twins=("vss",))
    print(f"vss at {run.x}, twin {run.twin}")
    assert run.x > 0 and run.twin is None


@pytest.mark.xfail(strict=True, reason="listed miss: the supplies run on many trunks joined by "
                   "met4 straps, and their trunks are not mirror images about the axis")
def test_the_supplies_of_the_amplifier_reach_both_halves_alike(amp_runs):
    # each supply trunk has a mirror image at the same height
    for net in ("vss", "vdd"):
        trunks = [(x, run.y0, run.y1) for run in amp_runs[net] for x in (run.x, run.twin)
                  if x is not None]
        mirrored = sorted((-x, y0, y1) for x, y0, y1 in trunks)
        print(f"{net}: {len(trunks)} trunks, {sum(t in mirrored for t in trunks)} with a mirror image")
        assert sorted(trunks) == mirrored


class Box:
    """A stand-in item for packing: a bounding box and, if any, a ring"""

    def __init__(self, name, width, height, ring=None):
        from coif.cell import Cell
        from coif.primitives.rings import Ring
        self.cell = Cell(name)
        self.cell.add("met1", Rect(0, 0, width, height))
        self.cell.nets = {}
        if ring:
            outer = Rect(100, 100, width - 100, height - 100)
            self.cell.ring = Ring(ring[0], ring[1], outer, outer, {})

    def item(self, prefix):
        return (self.cell, prefix, {})


def test_fill_is_the_share_of_the_outline_the_items_cover():
    from coif.cell import Cell
    cell = Cell("fill_case")
    placed = layout.pack(cell, [("middle", Box("one", 4000, 2000).item("xa")),
                                ("middle", Box("two", 2000, 2000).item("xb"))], 10000)
    # 4 x 2 over 2 x 2 with 0.4 um between them: (8 + 4) / (4 x 4.4)
    print(f"fill {layout.fill(cell, placed)}")
    assert layout.fill(cell, placed) == pytest.approx(12 / 17.6)


@pytest.mark.parametrize("sub_cell", list(DRAWN))
def test_rows_and_arrays_fill_three_quarters_of_each_sub_cell(cells, sub_cell):
    cell = cells[sub_cell]
    box = cell.bbox()
    print(f"{sub_cell}: {box.width / 1000} x {box.height / 1000} um, fill {cell.fill:.3f}")
    assert cell.fill >= 0.75


def test_gap_keeps_two_wells_of_different_nets_further_apart():
    assert layout.gap(("n", "vdd"), ("n", "tc")) == layout.WELL_GAP
    assert layout.gap(("p", "vss"), ("n", "vdd")) == layout.GAP
    assert layout.gap(("n", "vdd"), ("p", "vss")) == layout.GAP
    assert layout.gap(None, ("n", "vdd")) == layout.GAP


def test_rows_of_one_ring_touch_and_others_keep_their_gap():
    from coif.cell import Cell
    for first, second, expect in ((("p", "vss"), ("p", "vss"), "touch"),
                                  (("p", "vss"), ("n", "vdd"), layout.GAP),
                                  (("n", "vdd"), ("n", "tc"), layout.WELL_GAP)):
        cell = Cell("stack_case")
        placed = layout.pack(cell, [("middle", Box("upper", 4000, 2000, first).item("xa")),
                                    ("middle", Box("lower", 4000, 2000, second).item("xb"))], 10000)
        upper, lower = placed
        space = upper.box().y0 - lower.box().y1
        print(f"{first} over {second}: {space} nm between the boxes")
        if expect == "touch":
            # the ring outlines meet: the boxes overlap by both margins
            assert space == -200
        else:
            assert space == expect


def test_a_row_held_low_by_its_ceiling_keeps_the_full_gap_from_its_own_ring():
    # a row of the same ring that cannot rise to touch the row above must
    # keep the whole well spacing, not sit just under it
    boxes = [(Rect(0, 0, 4000, 2000), Rect(100, 100, 3900, 1900), ("n", "vdd"))]
    child = Box("low", 4000, 2000, ("n", "vdd")).cell
    dy = layout.drop(child, 0, -500, boxes)
    print(f"dy {dy}")
    assert dy + 2000 <= 0 - layout.WELL_GAP


def test_a_side_pair_is_placed_as_mirror_images():
    from coif.cell import Cell
    cell = Cell("pair_case")
    left, right = Box("left", 3000, 1000).item("xl"), Box("right", 3000, 1000).item("xr")
    placed = layout.pack(cell, [("middle", Box("middle", 2000, 4000).item("xm")),
                                ("sides", left, right)], 10000)
    middle, one, other = (item.box() for item in placed)
    print(one, other)
    assert (one.x0, one.x1) == (-other.x1, -other.x0) and one.y1 == other.y1 == middle.y1
    assert one.x1 <= middle.x0 - layout.GAP


def test_a_side_item_wider_than_the_half_width_is_refused():
    # 9.9 um and the 0.2 um from the axis are past the half width of 10 um
    from coif.cell import Cell
    with pytest.raises(ValueError, match="no room"):
        layout.pack(Cell("wide_case"), [("middle", Box("middle", 2000, 4000).item("xm")),
                                        ("sides", Box("l", 9900, 1000).item("xl"),
                                         Box("r", 9900, 1000).item("xr"))], 10000)


def test_a_side_pair_stays_under_the_item_it_is_held_below():
    from coif.cell import Cell
    cell = Cell("under_case")
    placed = layout.pack(cell, [("middle", Box("top", 2000, 1000).item("xt")),
                                ("middle", Box("low", 2000, 1000).item("xm")),
                                ("sides", Box("l", 1000, 500).item("xl"),
                                 Box("r", 1000, 500).item("xr"), "xm")], 10000)
    low, side = placed[1].box(), placed[2].box()
    print(f"low row top {low.y1}, side item top {side.y1}")
    assert side.y1 <= low.y1


def test_a_stretching_terminal_stops_at_the_middle_of_the_gap():
    own, other = Rect(0, 0, 10000, 2000), Rect(12000, 0, 20000, 2000)
    terminal = strip("a", 0, 10000, 1000)
    low, high = layout.reach(terminal, (own, 0), [(own, 0), (other, 0)], (-50000, 50000))
    print(f"reach {low} to {high}")
    assert low == -50000 and high == 11000 - layout.HALF_GAP_KEEP
    # with the neighbour on the other side
    low, high = layout.reach(terminal, (own, 0), [(own, 0), (other.moved(-22000, 0), 0)],
                             (-50000, 50000))
    assert low == -1000 + layout.HALF_GAP_KEEP and high == 50000


def test_a_corridor_belongs_to_its_row():
    own, side = Rect(-4000, 0, 4000, 2000), Rect(16400, 0, 30000, 2000)
    inner = strip("a", -4000, 4000, 1000)
    outer = strip("b", 16400, 30000, 1000)
    boxes = [(own, 16000), (side, 0)]
    print(layout.reach(inner, (own, 16000), boxes, (-50000, 50000)))
    assert layout.reach(inner, (own, 16000), boxes, (-50000, 50000))[1] == 16000 - layout.HALF_GAP_KEEP
    assert layout.reach(outer, (side, 0), boxes, (-50000, 50000))[0] == 16000 + layout.HALF_GAP_KEEP


def test_a_trunk_passes_a_blockage_only_through_a_free_x():
    blockages = [(0, 10000, 1000, 2000, None)]
    assert not layout.passable("a", 2000, 8000, 0, 3000, 340, blockages)
    assert layout.passable("a", 2000, 12000, 0, 3000, 340, blockages)
    assert layout.passable("a", 2000, 8000, 2500, 3000, 340, blockages)


def test_two_runs_are_joined_by_a_strap_and_a_blocked_join_is_refused():
    one = layout.Run("a", [strip("a", 0, 1000, 0, stretch=False)], 185, 815)
    two = layout.Run("a", [strip("a", 5000, 6000, 300, stretch=False)], 5185, 5815)
    plans = layout.plan_straps({"a": [one, two]}, {}, [], [])
    print(plans)
    assert len(plans) == 1 and set(plans[0][1]) == {one, two}
    one = layout.Run("a", [strip("a", 0, 1000, 0, stretch=False)], 185, 815)
    two = layout.Run("a", [strip("a", 5000, 6000, 0, stretch=False)], 5185, 5815)
    wall = [(2000, 3000, -100000, 100000, None)]
    with pytest.raises(RouteError, match="strap"):
        layout.plan_straps({"a": [one, two]}, {}, wall, wall)


def test_a_strap_that_meets_another_moves_to_a_free_y():
    one = layout.Run("a", [strip("a", 0, 1000, 0, stretch=False),
                           strip("a", 0, 1000, 3000, stretch=False)], 185, 815)
    two = layout.Run("a", [strip("a", 5000, 6000, 0, stretch=False),
                           strip("a", 5000, 6000, 3000, stretch=False)], 5185, 5815)
    one.x, two.x = 500, 5500
    one.extra, two.extra = [0], [0]
    # met4 at y = 0 across the same x, and a trunk of another net between
    taken = [(1200, 1600, -2000, 5000, "b", None)]
    blocked = [(0, 6000, -200, 200, None)]
    straps = layout.strap_nets([("a", [one, two], 0, 400)], {}, taken, blocked)
    print(straps)
    assert abs(straps[0][3]) >= 200 + 200 + layout.STRAP_SPACE


def test_the_sub_cells_keep_their_rows_as_cells_of_their_own(tmp_path, cells):
    import gdstk
    for name in DRAWN:
        cells[name].write_gds(tmp_path / f"{name}.gds")
        library = gdstk.read_gds(str(tmp_path / f"{name}.gds"))
        top, = library.top_level()
        print(f"{name}: {len(library.cells)} cells, {len(top.references)} references")
        assert top.name == name and len(top.references) == len(cells[name].placed)

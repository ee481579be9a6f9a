"""Routes, diffusion cuts and device rows."""

import os
import shutil
import subprocess
from pathlib import Path
from xml.etree import ElementTree

import pytest

from coif.cell import Cell
from coif.devices import Finger, mos_row
from coif.primitives.row import Unit, device_row
from coif.route import METALS, Placed, RouteError, connect, run, via_stack
from coif.shapes import Rect
from coif.tech import rule
from tests.cases.route_cases import stacked_devices

PAD = Rect(0, 0, 400, 400)
CUT_ROW = dict(kind="nfet", w=1000, l=500, body="vss", sources={"a": "sa", "b": "sb"},
               fingers=[Finger("a", "ga"), Finger("b", "gb")])


def pinned(name, layer):
    cell = Cell(name)
    cell.add(layer, PAD)
    cell.pin("p", "inout", layer, PAD)
    return cell


def two_pins(dx=0, dy=3000, nets=("n", "n")):
    """A met1 pin at the origin and a met2 pin at (dx, dy), on the parent's
    nets"""
    top = Cell("top")
    low = Placed(top, pinned("low", "met1"), 0, 0, "low", {"p": nets[0]})
    high = Placed(top, pinned("high", "met2"), dx, dy, "high", {"p": nets[1]})
    return top, low, high


def refused(top, *args, match, **keywords):
    """Call connect, expect a RouteError matching match and nothing drawn"""
    before = list(top.shapes)
    with pytest.raises(RouteError, match=match) as caught:
        connect(top, *args, **keywords)
    print(f"refused: {caught.value}")
    assert top.shapes == before
    return str(caught.value)


def by_layer(cell):
    found = {}
    for layer, rect in cell.shapes:
        found.setdefault(layer, []).append(rect.tuple())
    return {layer: sorted(rects) for layer, rects in found.items()}


def inside(inner, outer):
    return (outer.x0 <= inner.x0 and outer.y0 <= inner.y0
            and inner.x1 <= outer.x1 and inner.y1 <= outer.y1)


def encloses(pad, cut, around, one_way=0):
    """Whether pad holds cut by around on every side and one_way on two opposite sides"""
    left, bottom = cut.x0 - pad.x0, cut.y0 - pad.y0
    right, top = pad.x1 - cut.x1, pad.y1 - cut.y1
    return (min(left, bottom, right, top) >= around
            and max(min(left, right), min(bottom, top)) >= one_way)


# routes

def test_connect_draws_one_run_and_a_via_stack_at_each_end():
    top, low, high = two_pins()
    print("joining a met1 pin to a met2 pin on met3")
    drawn = connect(top, (low, "p"), (high, "p"), "met3")
    assert drawn == Rect(50, 50, 350, 3350)
    assert by_layer(top) == {
        "met1": [(0, 0, 400, 400), (40, 70, 360, 330)],
        "via": [(125, 125, 275, 275)],
        "met2": [(0, 3000, 400, 3400), (15, 60, 385, 340), (15, 3060, 385, 3340),
                 (40, 70, 360, 330)],
        "via2": [(100, 100, 300, 300), (100, 3100, 300, 3300)],
        "met3": [(35, 35, 365, 365), (35, 3035, 365, 3365), (50, 50, 350, 3350)],
    }
    below = {"via": "met1", "via2": "met2"}
    above = {"via": "met2", "via2": "met3"}
    for layer in ("via", "via2"):
        for cut in top.layer(layer):
            print(f"{layer} cut {cut.tuple()}")
            assert any(inside(cut, pad) for pad in top.layer(below[layer]))
            assert any(inside(cut, pad) for pad in top.layer(above[layer]))


def test_via_stack_met1_to_met4_encloses_each_cut_by_the_rules():
    cell = Cell("stack")
    via_stack(cell, 1000, 1000, "met1", "met4")
    cuts = {layer: cell.layer(layer) for layer in ("via", "via2", "via3")}
    assert all(len(rects) == 1 for rects in cuts.values()), cuts
    assert {(cut.cx, cut.cy) for (cut,) in cuts.values()} == {(1000, 1000)}
    enclosures = [
        ("via", "met1", rule("via.4a"), rule("via.5a")),
        ("via", "met2", rule("met2.4"), 0),
        ("via2", "met2", rule("via2.4"), rule("via2.5")),
        ("via2", "met3", rule("met3.4"), 0),
        ("via3", "met3", rule("via3.4"), rule("via3.5")),
        ("via3", "met4", rule("met4.3"), 0),
    ]
    for cut_layer, metal, around, one_way in enclosures:
        (cut,) = cuts[cut_layer]
        print(f"{cut_layer} in {metal}: {around} nm around, {one_way} nm one way")
        assert any(encloses(pad, cut, around, one_way) for pad in cell.layer(metal))


def test_connect_to_a_missing_pin_names_it():
    top, low, high = two_pins()
    with pytest.raises(RouteError, match="high\\) has no pin absent"):
        connect(top, (low, "p"), (high, "absent"), "met3")


def test_via_stack_going_down_is_refused():
    with pytest.raises(RouteError, match="from met3 to met1"):
        via_stack(Cell("down"), 0, 0, "met3", "met1")


def test_diagonal_run_is_refused():
    with pytest.raises(RouteError, match="neither horizontal nor vertical"):
        run(Cell("diagonal"), "met3", (0, 0), (1000, 1000))


def test_connect_between_pins_sharing_no_span_is_refused():
    top, low, high = two_pins(dx=1000)
    with pytest.raises(RouteError, match="share no x or y span"):
        connect(top, (low, "p"), (high, "p"), "met3")


# refused runs

@pytest.mark.parametrize("layer", ["met1", "met3"])
def test_run_of_no_length_is_refused(layer):
    with pytest.raises(RouteError, match=rf"on {layer} from \(1000, 1000\).*no length"):
        run(Cell("point"), layer, (1000, 1000), (1000, 1000))


def test_connect_of_two_pins_at_one_point_is_refused():
    top, low, high = two_pins(dy=0)
    refused(top, (low, "p"), (high, "p"), "met3", match="p of low and p of high.*met3.*no length")


def test_connect_of_a_pin_to_itself_is_refused():
    top, low, _ = two_pins()
    refused(top, (low, "p"), (low, "p"), "met3", match="p of low to itself")


@pytest.mark.parametrize("layer, width", [("met3", 100)] +
                         [(layer, rule(f"{layer}.1") - 5) for layer in METALS])
def test_run_under_the_least_width_is_refused(layer, width):
    with pytest.raises(RouteError, match=rf"width = {width} nm is under {layer}\.1"):
        run(Cell("narrow"), layer, (0, 0), (5000, 0), width=width)


@pytest.mark.parametrize("layer", METALS)
def test_run_at_the_least_width_is_drawn(layer):
    drawn = run(Cell("least"), layer, (0, 0), (5000, 0), width=rule(f"{layer}.1"))
    print(f"{layer}: {drawn.tuple()}")
    assert drawn.height == rule(f"{layer}.1")


@pytest.mark.parametrize("width", [-300, 0])
def test_run_of_no_positive_width_is_refused(width):
    with pytest.raises(RouteError, match=rf"width = {width} nm"):
        run(Cell("negative"), "met3", (0, 0), (5000, 0), width=width)


def test_connect_of_negative_width_is_refused():
    top, low, high = two_pins()
    refused(top, (low, "p"), (high, "p"), "met3", width=-1000, match="width = -1000 nm")


def test_run_off_the_grid_names_the_width():
    with pytest.raises(ValueError, match="width = 303 is off the 5 nm grid"):
        run(Cell("odd"), "met3", (0, 0), (5000, 0), width=303)


@pytest.mark.parametrize("dx, dy, name", [(1002, 0, "dx"), (0, 1002, "dy")])
def test_placing_off_the_grid_names_the_offset(dx, dy, name):
    with pytest.raises(ValueError, match=f"{name} = 1002 is off the 5 nm grid"):
        Placed(Cell("top"), pinned("low", "met1"), dx, dy, "low", {})


# nets of a connect

def test_run_across_strips_of_other_nets_is_refused():
    top, xa, xb = stacked_devices()
    message = refused(top, (xa, "g"), (xb, "g"), "met2", match="g of xa to g of xb on met2")
    assert "db" in message and "sb" in message


def test_pins_of_two_nets_are_not_joined():
    top, low, high = two_pins(nets=("na", "nb"))
    refused(top, (low, "p"), (high, "p"), "met3", match="na.*nb")


def test_run_over_a_pad_of_another_net_is_refused():
    top, low, high = two_pins(dy=6000)
    other = Placed(top, pinned("other", "met2"), 0, 3000, "other", {"p": "m"})
    layer, pin = other.pin("p")
    via_stack(top, pin.cx, pin.cy, layer, "met3")
    refused(top, (low, "p"), (high, "p"), "met3", match="p of low to p of high on met3: the run touches m on met3")


@pytest.mark.parametrize("gap, drawn", [(0, False), (5, True)], ids=["abutting", "5nm_apart"])
def test_run_beside_a_shape_of_no_net(gap, drawn):
    top, low, high = two_pins()
    # the run on met3 spans x 50 to 350
    top.add("met3", Rect(350 + gap, 1000, 650 + gap, 1300))
    if drawn:
        assert connect(top, (low, "p"), (high, "p"), "met3") == Rect(50, 50, 350, 3350)
    else:
        refused(top, (low, "p"), (high, "p"), "met3", match="a shape of no pin's net")


def test_second_run_over_its_own_net_is_drawn():
    top, low, high = two_pins()
    first = connect(top, (low, "p"), (high, "p"), "met3")
    assert connect(top, (high, "p"), (low, "p"), "met3") == first


def test_run_on_met4_over_a_mim_top_plate_is_drawn():
    top, low, high = two_pins(dx=0, dy=8000)
    plate = Cell("plate")
    plate.add("met3", Rect(0, 0, 3000, 3000))
    plate.add("capm", Rect(500, 500, 2500, 2500))
    plate.add("via3", Rect(1400, 1400, 1600, 1600))
    plate.add("met4", Rect(1000, 1000, 2000, 2000))
    plate.pin("bottom", "inout", "met3", Rect(0, 0, 3000, 3000))
    plate.pin("top", "inout", "met4", Rect(1000, 1000, 2000, 2000))
    # the run on met4 at x = 200 crosses the top plate's met4, which is on net n
    Placed(top, plate, -1300, 2500, "cap", {"top": "n", "bottom": "other"})
    assert connect(top, (low, "p"), (high, "p"), "met4") == Rect(50, 50, 350, 8350)


# diffusion cuts

def cut_row(diffs=("da", ("sa", "sb"), "db")):
    cell = Cell("cut")
    row = mos_row(cell, diffs=list(diffs), **CUT_ROW)
    return cell, row


def test_cut_keeps_the_islands_diff_tap_3_apart():
    cell, _ = cut_row()
    left, right = sorted(cell.layer("diff"), key=lambda rect: rect.x0)
    print(f"islands {left.tuple()} and {right.tuple()}")
    assert right.x0 - left.x1 == rule("diff/tap.3") == 270


def test_gates_keep_poly_7_of_diffusion_at_the_cut():
    cell, row = cut_row()
    left, right = sorted(cell.layer("diff"), key=lambda rect: rect.x0)
    (_, first), (_, second) = row.gates
    print(f"diffusion past the gates: {left.x1 - first.x1} and {second.x0 - right.x0} nm")
    assert left.x1 - first.x1 >= rule("poly.7") == 250
    assert second.x0 - right.x0 >= rule("poly.7")


def test_cut_gives_each_device_the_nets_on_its_side():
    cell, row = cut_row()
    assert [net for net, _ in row.columns] == ["da", "sa", "sb", "db"]
    assert {dev.name: dev.nodes for dev in cell.devices} == {
        "a_0": ["da", "ga", "sa", "vss"],
        "b_0": ["db", "gb", "sb", "vss"],
    }


@pytest.mark.parametrize("diffs", [
    (("x", "da"), "s", "db"),
    ("da", "s", ("db", "x")),
    ("da", ("sa", "sb", "sc"), "db"),
], ids=["first", "last", "three_nets"])
def test_misplaced_or_wide_cut_is_refused(diffs):
    with pytest.raises(ValueError, match="a cut"):
        cut_row(diffs)


# device rows

def two_devices(name="two"):
    units = [Unit("a", "sa", "ga", "da"), Unit("b", "db", "gb", "sb")]
    return device_row(name, "nfet", 2000, 500, units, "vss", {"a": "sa", "b": "sb"})


def abba(name="abba"):
    units = [Unit("a", "sa", "ga", "da", "s"), Unit("b", "db", "gb", "sb"),
             Unit("b", "sb", "gb", "db"), Unit("a", "da", "ga", "sa", "s")]
    return device_row(name, "nfet", 2000, 500, units, "vss", {"a": "sa", "b": "sb"})


def test_row_cuts_between_neighbours_with_no_common_net():
    cell = two_devices()
    islands = sorted(cell.layer("diff"), key=lambda rect: rect.x0)
    print(f"islands {[island.tuple() for island in islands]}")
    # dummy, a, b, dummy: each end dummy on an island of its own
    assert len(islands) == 4
    for left, right in zip(islands, islands[1:]):
        assert right.x0 - left.x1 == rule("diff/tap.3")


@pytest.mark.parametrize("build", [two_devices, abba], ids=["two", "abba"])
def test_end_dummies_have_every_terminal_on_the_body(build):
    cell = build()
    found = {dev.name: dev.nodes for dev in cell.devices if dev.name.startswith("dummy")}
    print(f"dummies {found}")
    assert found == {"dummy_0": ["vss"] * 4, "dummy_1": ["vss"] * 4}


def test_two_gate_nets_with_several_bars_on_one_side_are_refused():
    units = [Unit("a", "sa", "ga", "da"), Unit("b", "db", "gb", "sb"),
             Unit("a", "sa", "ga", "da"), Unit("b", "db", "gb", "sb")]
    with pytest.raises(ValueError, match="on side n"):
        device_row("abab", "nfet", 2000, 500, units, "vss", {"a": "sa", "b": "sb"})


@pytest.mark.parametrize("build", [two_devices, abba], ids=["two", "abba"])
def test_every_terminal_lies_inside_the_ring(build):
    cell = build()
    ring = cell.ring
    for terminal in cell.terminals:
        print(f"{terminal.net} {terminal.layer} {terminal.rect.tuple()}")
        assert inside(terminal.rect, ring.outer)
        if terminal.net != ring.net:
            assert inside(terminal.rect, ring.inner)
    nets = {terminal.net for terminal in cell.terminals}
    assert nets == {"sa", "da", "db", "sb", "ga", "gb", "vss"}


def violations(cell, folder):
    """Rules that the kit's KLayout deck finds broken in cell"""
    root = Path(os.environ.get("PDK_ROOT", "/nonexistent"))
    deck = root / "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
    assert deck.is_file(), f"no KLayout deck at {deck}: set PDK_ROOT"
    assert shutil.which("klayout"), "klayout is not on PATH"
    gds, report = folder / f"{cell.name}.gds", folder / f"{cell.name}.lyrdb"
    cell.write_gds(gds)

    # run the deck on one thread
    print(f"running {deck.name} on {gds}")
    switches = {"input": gds, "report": report, "top_cell": cell.name,
                "feol": 1, "beol": 1, "offgrid": 1, "thr": 1}
    argv = ["klayout", "-b", "-r", str(deck)]
    for key, value in switches.items():
        argv += ["-rd", f"{key}={value}"]
    done = subprocess.run(argv, capture_output=True, text=True, timeout=600, cwd=folder)
    assert done.returncode == 0 and "release " in done.stdout, done.stdout[-2000:] + done.stderr

    # read the markers
    markers = ElementTree.parse(report).getroot()
    assert markers.findtext("top-cell") == cell.name
    rules = [item.findtext("category").strip("'\"") for item in markers.iterfind("items/item")]
    print(f"{len(rules)} violations {sorted(set(rules))}")
    return rules


def test_abba_row_passes_the_kits_klayout_deck(tmp_path):
    assert violations(abba(), tmp_path) == []


def test_connect_on_met4_passes_the_kits_klayout_deck(tmp_path):
    top, low, high = two_pins()
    connect(top, (low, "p"), (high, "p"), "met4")
    assert violations(top, tmp_path) == []


def strip_rows(cell):
    """Each met2 strip's net, top first, read from the strips that reach the ring"""
    return [net for net, rect in sorted(((terminal.net, terminal.rect) for terminal in cell.terminals
                                         if terminal.layer == "met2" and terminal.rect.height < 400),
                                        key=lambda item: -item[1].cy)]


def test_row_strips_follow_the_given_order():
    units = [Unit("a", "sa", "ga", "da"), Unit("b", "db", "ga", "sb")]
    cell = device_row("ordered", "nfet", 3000, 500, units, "vss", {"a": "sa", "b": "sb"},
                      strip_order=["db", "sa", "vss", "da", "sb"])
    order = [net for net in strip_rows(cell) if net != "ga"]
    print(f"strips top first: {order}")
    assert order == ["db", "sa", "da", "sb"]


@pytest.mark.parametrize("w", [3000, 6000], ids=["beside the row", "over the row"])
def test_row_body_strip_may_close_both_ends(w):
    units = [Unit("a", "sa", "ga", "da"), Unit("b", "db", "ga", "sb")]
    cell = device_row("shielded", "nfet", w, 500, units, "vss", {"a": "sa", "b": "sb"},
                      strip_order=["vss", "sa", "da", "db", "sb", "vss"])
    ring = cell.ring.sides
    # both body strips run over the ring's sides, the other strips lie between them
    wide = sorted(rect.cy for rect in cell.layer("met2")
                  if rect.x0 <= ring["left"].x0 and rect.x1 >= ring["right"].x1)
    inner = [terminal.rect.cy for terminal in cell.terminals
             if terminal.net in ("sa", "da", "db", "sb")]
    print(f"body strips at y {wide}, the others at {sorted(inner)}")
    assert len(wide) == 2
    assert all(wide[0] < y < wide[1] for y in inner)


@pytest.mark.parametrize("order", [["sa", "da", "db", "sb"], ["vss", "sa", "da", "db", "sb", "sb"],
                                   ["vss", "sa", "da", "db", "sb", "gone"]],
                         ids=["body left out", "a net twice", "not a net of the row"])
def test_row_refuses_a_strip_order_that_is_not_its_nets(order):
    units = [Unit("a", "sa", "ga", "da"), Unit("b", "db", "ga", "sb")]
    with pytest.raises(ValueError, match="strip_order"):
        device_row("wrong", "nfet", 3000, 500, units, "vss", {"a": "sa", "b": "sb"},
                   strip_order=order)

"""Ring check on the built cells and on small drawn cases."""

from pathlib import Path

import numpy
import pytest

from coif.cell import Cell
from coif.checks.layout import LayoutError
from coif.checks.rings import MAX_GAP, PITCH, REACH, check, main
from coif.primitives import rings
from coif.primitives.rings import guard_ring
from coif.shapes import Rect
from tests.cases import ring_cases

BUILT = Path(__file__).resolve().parents[1] / "build" / "coif"
AREA = Rect(0, 0, 3000, 2000)


def checked(tmp_path, cell):
    """Write cell and check it, printing what the check found."""
    path = tmp_path / f"{cell.name}.gds"
    cell.write_gds(path)
    print(f"checking {cell.name}")
    passed, message = check(path)
    print(("PASS " if passed else "FAIL ") + message)
    return passed, message


def test_built_cells_pass():
    paths = sorted(BUILT.glob("*.gds"))
    assert paths, f"no GDS under {BUILT}: run make views first"
    for path in paths:
        print(f"checking {path}")
        passed, message = check(path)
        assert passed, f"{path.name}: {message}"


def test_closed_ring_passes(tmp_path):
    passed, message = checked(tmp_path, ring_cases.guarded("closed")[0])
    assert passed, message
    assert "1 ring (p+" in message and "2 NMOS gates" in message


@pytest.mark.parametrize("side", ["bottom", "left"])
def test_ring_with_a_gap_of_one_pitch_fails(tmp_path, side):
    passed, message = checked(tmp_path, ring_cases.ring_gap("gap", PITCH, [side]))
    assert not passed
    assert "ring has a gap" in message
    assert "only a failing p+ ring around 2 NMOS gates" in message


def test_ring_with_gaps_on_two_sides_fails(tmp_path):
    passed, message = checked(tmp_path, ring_cases.ring_gap("gaps", PITCH, ["bottom", "top"]))
    assert not passed
    assert message.count("ring has a gap") == 1
    assert "only a failing p+ ring" in message


def test_small_ring_with_a_gap_fails(tmp_path):
    cell = ring_cases.ring_gap("small", PITCH, device=None, area=Rect(0, 0, 500, 500))
    passed, message = checked(tmp_path, cell)
    assert not passed
    assert "ring has a gap" in message


@pytest.mark.parametrize("width", [1500, REACH])
def test_ring_with_a_wide_gap_fails(tmp_path, width):
    passed, message = checked(tmp_path, ring_cases.ring_gap("wide", width))
    assert not passed
    assert "ring has a gap" in message


def test_ring_open_wider_than_the_reach_is_no_ring(tmp_path):
    passed, message = checked(tmp_path, ring_cases.ring_gap("open", REACH + 5))
    assert not passed
    assert "0 rings" in message
    assert "missing ring: no guard ring around 2 NMOS gates" in message


def test_limit_is_two_contact_pitches():
    assert (PITCH, MAX_GAP) == (340, 680)


@pytest.mark.parametrize("layer", ["licon", "mcon"])
@pytest.mark.parametrize("gap, passes", [
    (MAX_GAP - 5, True),
    (MAX_GAP, True),
    (MAX_GAP + 5, False),
    (MAX_GAP + PITCH, False),
])
def test_contact_gap_limit(tmp_path, layer, gap, passes):
    cell = ring_cases.contact_gaps(f"{layer}_{gap}", {"bottom": gap}, layer)
    passed, message = checked(tmp_path, cell)
    assert passed == passes, message
    if passes:
        assert "largest gaps" in message
    else:
        assert "not contacted along its length" in message
        assert f"largest {layer} gap {gap} nm, limit {MAX_GAP} nm" in message


@pytest.mark.parametrize("bottom, top", [(850, 1190), (1190, 850)])
def test_largest_failing_gap_is_reported_in_either_order(tmp_path, bottom, top):
    cell = ring_cases.contact_gaps("two_gaps", {"bottom": bottom, "top": top})
    passed, message = checked(tmp_path, cell)
    assert not passed
    assert "largest licon gap 1190 nm" in message


@pytest.mark.parametrize("bottom, top", [(510, 595), (595, 510)])
def test_largest_passing_gap_is_reported_in_either_order(tmp_path, bottom, top):
    cell = ring_cases.contact_gaps("two_gaps", {"bottom": bottom, "top": top})
    passed, message = checked(tmp_path, cell)
    assert passed, message
    assert "largest gaps 595 nm licon" in message


@pytest.mark.parametrize("first, second", [(510, 595), (595, 510)])
def test_largest_gap_of_two_rings_is_reported_in_either_order(tmp_path, first, second):
    passed, message = checked(tmp_path, ring_cases.two_rings("two_rings", first, second))
    assert passed, message
    assert "2 rings (p+;" in message and "4 NMOS gates" in message
    assert "largest gaps 595 nm licon" in message


def test_n_ring_without_well_fails(tmp_path):
    passed, message = checked(tmp_path, ring_cases.without_well("no_well"))
    assert not passed
    assert "n+ ring at" in message and "has no n-well under" in message


def test_n_ring_with_well_on_three_sides_fails(tmp_path):
    cell = ring_cases.without_well("part_well", keep=("bottom", "left", "right"))
    passed, message = checked(tmp_path, cell)
    assert not passed
    assert "has no n-well under" in message


def test_n_ring_with_well_passes(tmp_path):
    cell, _ = ring_cases.guarded("well", device=None, ring="n")
    passed, message = checked(tmp_path, cell)
    assert passed, message
    assert "nothing to guard" in message


def test_nfet_without_ring_fails(tmp_path):
    passed, message = checked(tmp_path, ring_cases.alone("bare"))
    assert not passed
    assert "missing ring: no guard ring around 2 NMOS gates" in message


@pytest.mark.parametrize("device, ring, expected", [
    ("nfet", "n", "no p+ guard ring, only n+"),
    ("pfet", "p", "no n+ guard ring, only p+"),
])
def test_mos_in_ring_of_wrong_kind_fails(tmp_path, device, ring, expected):
    cell, _ = ring_cases.guarded(f"{device}_in_{ring}", device=device, ring=ring)
    passed, message = checked(tmp_path, cell)
    assert not passed
    assert expected in message


@pytest.mark.parametrize("device, expected", [
    ("nfet", "wrong well: 2 NMOS gates in an n-well (first at ("),
    ("pfet", "wrong well: 2 PMOS gates outside any n-well (first at ("),
], ids=["nfet_in_n", "pfet_in_p"])
def test_mos_in_ring_of_wrong_kind_with_its_well_fails(tmp_path, device, expected):
    cell = ring_cases.wrong_kind(f"{device}_wrong_ring", device)
    passed, message = checked(tmp_path, cell)
    assert not passed, message
    assert expected in message
    assert "missing ring: no " in message


@pytest.mark.parametrize("nsdm, psdm, expected", [
    (False, None, "no implant: 2 MOS gates under neither nsdm nor psdm (first at ("),
    (True, "whole", "both implants: 2 MOS gates under both nsdm and psdm (first at ("),
    (True, "end", "both implants: 2 MOS gates under both nsdm and psdm (first at ("),
    (False, "end", "part implant: 2 MOS gates only partly under psdm (first at ("),
], ids=["neither", "both", "psdm_at_end", "psdm_at_end_only"])
def test_gate_without_exactly_one_implant_fails(tmp_path, nsdm, psdm, expected):
    cell = ring_cases.implants(f"implants_{nsdm}_{psdm}", nsdm, psdm)
    passed, message = checked(tmp_path, cell)
    assert not passed, message
    assert expected in message


def test_p_ring_in_well_fails(tmp_path):
    passed, message = checked(tmp_path, ring_cases.p_ring_in_well("p_in_well"))
    assert not passed, message
    assert "p+ ring at" in message and "has n-well under" in message
    assert "only a failing p+ ring around 2 NMOS gates" in message


def test_pfet_in_n_ring_passes(tmp_path):
    cell, _ = ring_cases.guarded("pfet", device="pfet", ring="n")
    passed, message = checked(tmp_path, cell)
    assert passed, message
    assert "2 PMOS gates" in message


def test_gate_across_the_well_edge_fails(tmp_path):
    passed, message = checked(tmp_path, ring_cases.straddling("straddle"))
    assert not passed
    assert "straddles the n-well edge" in message


def test_resistor_in_p_ring_passes(tmp_path):
    passed, message = checked(tmp_path, ring_cases.resistor("resistor", ring="p"))
    assert passed, message
    assert "1 resistor body" in message


@pytest.mark.parametrize("ring, expected", [
    (None, "no guard ring around 1 resistor body"),
    ("n", "no p+ guard ring, only n+"),
])
def test_resistor_without_p_ring_fails(tmp_path, ring, expected):
    passed, message = checked(tmp_path, ring_cases.resistor(f"resistor_{ring}", ring=ring))
    assert not passed
    assert expected in message


def test_capacitor_has_nothing_to_guard(tmp_path):
    passed, message = checked(tmp_path, ring_cases.mim("mim"))
    assert passed, message
    assert "0 rings" in message and "nothing to guard" in message


def test_missing_gds_fails(tmp_path, capsys):
    with pytest.raises(LayoutError, match="no such GDS"):
        check(tmp_path / "absent.gds")
    assert main([str(tmp_path / "absent.gds")]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a stream")
    with pytest.raises(LayoutError, match="unreadable GDS"):
        check(path)
    assert main([str(path)]) == 1
    assert f"FAIL {path}: unreadable GDS" in capsys.readouterr().out


def test_text_file_fails(tmp_path):
    path = tmp_path / "notes.gds"
    path.write_text("not a layout\n")
    with pytest.raises(LayoutError, match="not a GDS stream"):
        check(path)


def test_two_top_cells_fail(tmp_path):
    path = tmp_path / "two.gds"
    ring_cases.two_tops(path)
    with pytest.raises(LayoutError, match="2 top cells"):
        check(path)
    assert main([str(path)]) == 1


def test_one_failing_file_fails_the_run(tmp_path, capsys):
    good = tmp_path / "good.gds"
    bad = tmp_path / "bad.gds"
    ring_cases.guarded("good")[0].write_gds(good)
    ring_cases.alone("bad").write_gds(bad)
    assert main([str(good), str(bad)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert any(line.startswith(f"PASS {good}") for line in lines)
    assert any(line.startswith(f"FAIL {bad}") for line in lines)
    assert main([str(good)]) == 0


def test_least_clearance_is_the_implant_and_tap_spacing():
    assert rings.MIN_CLEARANCE == 270


@pytest.mark.parametrize("step", [None, 5], ids=["zero", "one_step_under"])
def test_clearance_under_the_least_is_refused(step):
    clearance = 0 if step is None else rings.MIN_CLEARANCE - step
    print(f"drawing a ring {clearance} nm clear of its device")
    with pytest.raises(ValueError, match=f"clearance {clearance} nm .*{rings.MIN_CLEARANCE} nm"):
        guard_ring(Cell("tight"), AREA, "p", "b", clearance=clearance)


@pytest.mark.parametrize("device, ring", [("nfet", "p"), ("pfet", "n")])
def test_least_clearance_is_drawn_and_passes(tmp_path, device, ring):
    cell, drawn = ring_cases.guarded(f"least_{device}", device, ring,
                                     clearance=rings.MIN_CLEARANCE)
    diff = cell.layer("diff")[0]
    assert drawn.inner.x0 == diff.x0 - rings.MIN_CLEARANCE
    passed, message = checked(tmp_path, cell)
    assert passed, message


@pytest.mark.parametrize("clearance", [400.0, numpy.int64(400), numpy.float64(400)],
                         ids=["float", "numpy_int", "numpy_float"])
def test_whole_clearance_of_another_type_is_converted(clearance):
    drawn = guard_ring(Cell("converted"), AREA, "p", "b", clearance=clearance)
    assert drawn.inner == AREA.grow(400)
    assert all(type(value) is int for value in drawn.inner.tuple())


@pytest.mark.parametrize("clearance", [400.5, numpy.float64(402.5), "400", None, True],
                         ids=["fraction", "numpy_fraction", "text", "none", "bool"])
def test_clearance_of_no_whole_nm_is_refused(clearance):
    with pytest.raises(ValueError, match="clearance"):
        guard_ring(Cell("odd"), AREA, "p", "b", clearance=clearance)


def test_unknown_ring_kind_is_refused():
    with pytest.raises(ValueError, match="unknown ring kind nokind"):
        guard_ring(Cell("unknown"), AREA, "nokind", "b")

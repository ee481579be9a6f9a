"""blocks/sh_tia/coupling.py: clock coupling into the quiet nets, the halves, the budget into vbn and the wiring."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "coupling"
LISTED = CASES / "listed.pending"
UNLISTED = CASES / "unlisted.pending"
spec = importlib.util.spec_from_file_location("coupling", ROOT / "blocks" / "sh_tia" / "coupling.py")
coupling = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coupling)
QUIET = {net for pair in coupling.PAIRS for net in pair}


def run(name, pending, capsys):
    status = coupling.main(["coupling", str(CASES / name), str(pending)])
    captured = capsys.readouterr()
    return status, captured.out + captured.err


def row(out, clock):
    return next(line for line in out.splitlines() if line.startswith(clock + " "))


# budget into vbn

def test_just_under_the_budget_passes_and_pieces_count(capsys):
    status, out = run("under.spice", LISTED, capsys)
    assert status == 0
    assert "clock_into_vbn_ff = 0.990" in out
    assert "PASS clocks couple 0.990 fF into vbn" in out


def test_just_over_the_budget_fails(capsys):
    status, out = run("over.spice", UNLISTED, capsys)
    assert status == 1
    assert "FAIL clocks couple 1.010 fF into vbn" in out
    assert "PASS halves" in out


def test_over_the_budget_fails_with_the_halves_listed(capsys):
    status, out = run("over_and_halves.spice", LISTED, capsys)
    assert status == 1
    assert "MISS ck2 into dp/dn (listed in" in out
    assert "PASS halves" in out
    assert "FAIL clocks couple 1.010 fF into vbn" in out


# the table

def test_the_halves_are_printed_with_their_difference_in_both_orders(capsys):
    status, out = run("under.spice", LISTED, capsys)
    assert "0.300/0.100 (+0.200)" in row(out, "ck1")
    wires = [coupling.Wire("C0", "ck1", "dp", 1e-16), coupling.Wire("C1", "dn", "ck1", 3e-16)]
    total, nets = coupling.couplings(wires)
    lines, _, _ = coupling.report(total, nets | set(coupling.CLOCKS) | {"vbn"} | QUIET)
    assert "0.100/0.300 (-0.200)" in row("\n".join(lines), "ck1")


# the halves

def test_0_050_apart_passes_in_both_orders(capsys):
    status, out = run("halves.spice", LISTED, capsys)
    assert status == 0
    assert "0.350/0.300 (+0.050)" in row(out, "ck1")
    assert "0.300/0.350 (-0.050)" in row(out, "ck2")
    assert "into dp/dn" not in out
    assert "into xsp/xsn" not in out

    # check that the float residue of the sums falls on both sides of 0.05
    _, wires = coupling.read_netlist(CASES / "halves.spice")
    total, _ = coupling.couplings(wires)
    assert total[frozenset(("ck1", "dp"))] - total[frozenset(("ck1", "dn"))] < 0.05
    assert total[frozenset(("ck2", "xsn"))] - total[frozenset(("ck2", "xsp"))] > 0.05


def test_0_051_apart_misses_in_both_orders(capsys):
    status, out = run("halves.spice", LISTED, capsys)
    assert status == 0
    assert "MISS ck2b into cp/cn (listed in" in out
    assert "0.451/0.400 fF, differ by +0.051 fF" in out
    assert "MISS ck1b into gp/gn (listed in" in out
    assert "0.400/0.451 fF, differ by -0.051 fF" in out
    assert "halves: 33 of 35 clock/pair couplings within 0.05 fF; 2 listed misses" in out
    assert "PASS halves: the 2 misses are listed" in out


def test_an_unlisted_miss_fails(capsys):
    status, out = run("halves.spice", UNLISTED, capsys)
    assert status == 1
    assert "FAIL ck2b into cp/cn: 0.451/0.400 fF" in out
    assert "FAIL ck1b into gp/gn: 0.400/0.451 fF" in out
    assert "halves: 33 of 35 clock/pair couplings within 0.05 fF; 0 listed misses" in out
    assert "FAIL halves: 2 clock/pair couplings differ" in out
    assert "PASS clocks couple" in out


def test_a_listed_row_without_a_miss_fails(capsys):
    status, out = run("balanced.spice", LISTED, capsys)
    assert status == 1
    assert "halves: 35 of 35 clock/pair couplings within 0.05 fF; 0 listed misses" in out
    assert "take the row off" in out


def test_no_miss_and_no_row_passes(capsys):
    status, out = run("balanced.spice", UNLISTED, capsys)
    assert status == 0
    assert "PASS halves: every clock couples into both halves" in out


# the wiring of the pairs

def wiring_row(out, p, n):
    return next(line for line in out.splitlines() if line.startswith(f"{p}/{n} ")).split()


def test_the_wiring_of_each_pair_matches_the_hand_sums(capsys):
    # Every net of wiring.spice has 1 fF to vss. On top of that:
    #   dp = 1 + 2 (dp__1 to node 0) = 3.0, the 5 fF from dp__1 to dp__2 not counted
    #   dn = 1 + 0.5 (dn__2 to vdd) = 1.5, so p - n = +1.5
    #   xp = 1 + 0.3 (to xn) = 1.3
    #   xn = 1 + 0.3 (to xp) + 1.2 (xn__1 to vdd) = 2.5, so p - n = -1.2
    #   gp, gn, cp, cn, xsp, xsn = 1.0, so p - n = +0.0
    status, out = run("wiring.spice", UNLISTED, capsys)
    assert status == 0
    assert wiring_row(out, "dp", "dn") == ["dp/dn", "3.0", "1.5", "+1.5"]
    assert wiring_row(out, "xp", "xn") == ["xp/xn", "1.3", "2.5", "-1.2"]
    for p, n in [("gp", "gn"), ("cp", "cn"), ("xsp", "xsn")]:
        assert wiring_row(out, p, n) == [f"{p}/{n}", "1.0", "1.0", "+0.0"]

    # check that the wiring follows the clock table
    names = [line.split()[0] for line in out.splitlines()]
    assert names.index("wiring") > names.index("ck2b")


def test_the_wiring_counts_ground_and_not_the_pieces_of_one_net():
    wires = [coupling.Wire("C0", "dp__1", "dp__2", 5e-15), coupling.Wire("C1", "0", "dp__2", 2e-15),
             coupling.Wire("C2", "dn", "dp", 1e-15)]
    assert coupling.wiring(coupling.couplings(wires)[0]) == pytest.approx({"dp": 3.0, "dn": 1.0, "0": 2.0})


def test_the_wiring_judges_nothing(capsys):
    # run a listed row without a miss
    status, out = run("wiring.spice", LISTED, capsys)
    assert status == 1
    assert "take the row off" in out
    assert wiring_row(out, "dp", "dn") == ["dp/dn", "3.0", "1.5", "+1.5"]

    # run the budget into vbn overrun
    status, out = run("over.spice", UNLISTED, capsys)
    assert status == 1
    assert wiring_row(out, "dp", "dn") == ["dp/dn", "1.0", "1.0", "+0.0"]


def test_the_wiring_of_p_below_n_is_negative():
    wires = [coupling.Wire(f"C{index}", net, "vss", 1e-15) for index, net in enumerate(QUIET)]
    wires.append(coupling.Wire("C10", "gn__4", "0", 4e-16))
    lines = coupling.wiring_lines(coupling.wiring(coupling.couplings(wires)[0]))
    assert wiring_row("\n".join(lines), "gp", "gn") == ["gp/gn", "1.0", "1.4", "-0.4"]


@pytest.mark.parametrize("name", ["no_xsn.spice", "garbled.spice"])
def test_no_wiring_is_printed_for_a_netlist_that_fails(capsys, name):
    status, out = run(name, LISTED, capsys)
    assert status == 1
    assert "wiring" not in out


# inputs that cannot be read

@pytest.mark.parametrize("pending", [CASES / "none.pending", CASES])
def test_a_missing_or_unreadable_pending_fails(capsys, pending):
    status, out = run("balanced.spice", pending, capsys)
    assert status == 1
    assert "FAIL coupling:" in out
    assert "PASS" not in out


@pytest.mark.parametrize("name, message", [("garbled.spice", "is not a number"),
                                           ("no_value.spice", "needs two nodes and a value")])
def test_a_garbled_line_fails(capsys, name, message):
    status, out = run(name, LISTED, capsys)
    assert status == 1
    assert message in out


def test_a_missing_netlist_fails(capsys):
    status, out = run("none.spice", LISTED, capsys)
    assert status == 1
    assert "FAIL coupling:" in out


@pytest.mark.parametrize("name, net", [("no_ck2.spice", "ck2"), ("no_xsn.spice", "xsn")])
def test_a_netlist_without_a_clock_or_quiet_net_fails(capsys, name, net):
    status, out = run(name, LISTED, capsys)
    assert status == 1
    assert f"no capacitor on {net}:" in out


def test_a_wrong_argument_count_prints_the_usage(capsys):
    status = coupling.main(["coupling", str(CASES / "balanced.spice")])
    assert status == 2
    assert "usage:" in capsys.readouterr().err

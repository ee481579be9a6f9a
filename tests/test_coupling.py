"""blocks/sh_tia/coupling.py: clock coupling into the quiet nets, budget into vbn."""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "coupling"
spec = importlib.util.spec_from_file_location("coupling", ROOT / "blocks" / "sh_tia" / "coupling.py")
coupling = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coupling)


def run(name, capsys):
    status = coupling.main(["coupling", str(CASES / name)])
    captured = capsys.readouterr()
    return status, captured.out + captured.err


def test_just_under_the_budget_passes_and_pieces_count(capsys):
    status, out = run("under.spice", capsys)
    assert status == 0
    assert "clock_into_vbn_ff = 0.990" in out


def test_just_over_the_budget_fails(capsys):
    status, out = run("over.spice", capsys)
    assert status == 1
    assert "FAIL clocks couple 1.010 fF into vbn" in out


def test_the_halves_are_printed_with_their_difference_in_both_orders(capsys):
    status, out = run("under.spice", capsys)
    ck1 = next(line for line in out.splitlines() if line.startswith("ck1 "))
    assert "0.30/0.10 (+0.20)" in ck1
    wires = [coupling.Wire("C0", "ck1", "dp", 1e-16), coupling.Wire("C1", "dn", "ck1", 3e-16)]
    total, nets = coupling.couplings(wires)
    lines, _ = coupling.report(total, nets | set(coupling.CLOCKS) | {"vbn"})
    ck1 = next(line for line in lines if line.startswith("ck1 "))
    assert "0.10/0.30 (-0.20)" in ck1


def test_a_garbled_value_fails(capsys):
    status, out = run("garbled.spice", capsys)
    assert status == 1
    assert "is not a number" in out


def test_a_missing_file_fails(capsys):
    status, out = run("none.spice", capsys)
    assert status == 1


def test_a_netlist_without_a_clock_fails(capsys):
    status, out = run("no_ck2.spice", capsys)
    assert status == 1
    assert "no capacitor on ck2" in out

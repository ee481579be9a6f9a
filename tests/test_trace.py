"""blocks/sh_tia/trace.py: capacitors on the named nets out, all else kept."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "trace"
spec = importlib.util.spec_from_file_location("trace", ROOT / "blocks" / "sh_tia" / "trace.py")
trace = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trace)


def lines():
    return (CASES / "small.spice").read_text().splitlines(keepends=True)


def names(kept):
    return [line.split()[0] for line in kept if line.strip() and not line.startswith(("*", "."))]


def test_net_a_loses_its_capacitors_and_its_pieces_but_not_a_longer_name():
    kept, taken = trace.strip(lines(), ["a"])
    # C0, C1 and the piece a__2 go; ab is another net; the devices stay
    assert names(kept) == ["X0", "X1", "C2", "C4"]
    assert taken["a"][0] == 3
    assert taken["a"][1] == pytest.approx(2.0 + 0.5 + 0.3)


def test_a_capacitor_between_two_named_nets_counts_for_both_and_goes_once():
    kept, taken = trace.strip(lines(), ["b", "a"])
    assert names(kept) == ["X0", "X1", "C4"]
    assert taken["a"][1] == pytest.approx(2.8)
    assert taken["b"][1] == pytest.approx(2.0)


def test_a_net_with_no_capacitor_is_refused():
    with pytest.raises(ValueError, match="no capacitor on vdd"):
        trace.strip(lines(), ["a", "vdd"])


def test_a_garbled_value_is_refused():
    garbled = lines() + ["C9 a vss 2e-15x3\n"]
    with pytest.raises(ValueError, match="is not a number"):
        trace.strip(garbled, ["a"])


def test_a_short_capacitor_line_is_refused():
    with pytest.raises(ValueError, match="cannot read the capacitor line"):
        trace.strip(lines() + ["C9 a\n"], ["a"])


def test_a_file_with_no_subckt_is_refused():
    with pytest.raises(ValueError, match="no .subckt"):
        trace.strip(["C0 a vss 1f\n"], ["a"])


def test_a_continued_capacitor_is_refused_and_other_continuations_stay():
    with pytest.raises(ValueError, match="continued"):
        trace.strip(lines()[:-1] + ["C9 a vss 1e-15\n", "+ m=2\n", ".ends small\n"], ["a"])
    continued = lines()[:2] + ["+ extra=1\n"] + lines()[2:]
    kept, _ = trace.strip(continued, ["a"])
    assert "+ extra=1\n" in kept


def test_the_command_writes_the_copy_and_fails_on_a_missing_file(tmp_path, capsys):
    out = tmp_path / "out.spice"
    assert trace.main(["trace", str(CASES / "small.spice"), str(out), "b"]) == 0
    assert "b: 2 capacitors, 2.0 fF taken out" in capsys.readouterr().out
    assert "C2 b vss" not in out.read_text()
    assert trace.main(["trace", str(tmp_path / "none.spice"), str(out), "b"]) == 1


def test_a_pair_takes_out_only_the_capacitors_between_its_two_nets():
    kept, taken = trace.strip(lines(), ["b:a"])
    assert names(kept) == ["X0", "X1", "C0", "C2", "C3", "C4"]
    assert taken["b:a"] == [1, pytest.approx(0.5)]


def test_a_pair_with_no_capacitor_between_is_refused():
    with pytest.raises(ValueError, match="no capacitor on ab:b"):
        trace.strip(lines(), ["ab:b"])

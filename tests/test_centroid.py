"""Centroid check on the built pair and on small drawn cases."""

from pathlib import Path

import pytest

from coif.checks.centroid import check, main
from coif.checks.layout import LayoutError
from tests.cases.centroid_cases import bridged_row, labelled_row, shifted_pair, stray_label

BUILT = Path("build/coif")


def test_built_pair_is_common_centroid():
    print(f"reading {BUILT / 'coif_pair.gds'}")
    passed, message = check(BUILT / "coif_pair.gds", "da", "db")
    assert passed, message


def test_built_mirror_is_common_centroid():
    passed, message = check(BUILT / "coif_mirror.gds", "ref", "out")
    assert passed, message


def test_abba_row_passes(tmp_path):
    path = tmp_path / "abba.gds"
    labelled_row("abba", ["a", "b", "b", "a"]).write_gds(path)
    assert check(path, "da", "db")[0]


@pytest.mark.parametrize("order", [["a", "a", "b", "b"], ["b", "b", "a", "a"]])
def test_unbalanced_row_fails_in_either_order(tmp_path, order):
    path = tmp_path / "row.gds"
    labelled_row("row", order).write_gds(path)
    passed, message = check(path, "da", "db")
    assert not passed
    assert "centroids differ" in message


@pytest.mark.parametrize("finger, dx", [(1, 5), (1, -5), (4, 5)])
def test_one_grid_step_off_fails(tmp_path, finger, dx):
    path = tmp_path / "shifted.gds"
    shifted_pair("shifted", finger, dx).write_gds(path)
    passed, message = check(path, "da", "db")
    assert not passed, message


def test_unshifted_case_passes(tmp_path):
    path = tmp_path / "plain.gds"
    shifted_pair("plain", 1, 0).write_gds(path)
    assert check(path, "da", "db")[0]


def test_missing_gds_fails(tmp_path):
    with pytest.raises(LayoutError, match="no such GDS"):
        check(tmp_path / "absent.gds", "da", "db")
    assert main([str(tmp_path / "absent.gds"), "da", "db"]) == 1


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a stream")
    with pytest.raises(LayoutError):
        check(path, "da", "db")
    assert main([str(path), "da", "db"]) == 1


def test_unknown_device_fails(tmp_path):
    path = tmp_path / "abba.gds"
    labelled_row("abba", ["a", "b", "b", "a"]).write_gds(path)
    with pytest.raises(LayoutError, match="no gate area"):
        check(path, "da", "dc")


def test_one_net_twice_is_refused(tmp_path, capsys):
    path = tmp_path / "abba.gds"
    labelled_row("abba", ["a", "b", "b", "a"]).write_gds(path)
    with pytest.raises(ValueError, match="da twice"):
        check(path, "da", "da")
    assert main([str(path), "da", "da"]) == 1
    assert "FAIL" in capsys.readouterr().out


# nets that share gates

def test_built_pair_drain_and_source_are_refused():
    with pytest.raises(ValueError, match="da and s share"):
        check(BUILT / "coif_pair.gds", "da", "s")


@pytest.mark.parametrize("first, second", [("da", "s"), ("s", "da")])
def test_drain_and_common_source_are_refused(tmp_path, capsys, first, second):
    path = tmp_path / "sourced.gds"
    labelled_row("sourced", ["a", "b", "b", "a"], nets=("da", "db", "s")).write_gds(path)
    with pytest.raises(ValueError, match=f"{first} and {second} share 4 gates"):
        check(path, first, second)
    assert main([str(path), first, second]) == 1
    assert "FAIL" in capsys.readouterr().out


@pytest.mark.parametrize("first, second", [("da", "db"), ("db", "da")])
def test_one_shared_gate_is_refused(tmp_path, first, second):
    path = tmp_path / "bridged.gds"
    bridged_row("bridged").write_gds(path)
    with pytest.raises(ValueError, match=f"{first} and {second} share 1 gate"):
        check(path, first, second)


# labels above met2

@pytest.mark.parametrize("layer", ["met3", "met4"])
def test_labels_above_met2_reach_the_gates(tmp_path, layer):
    path = tmp_path / "lifted.gds"
    labelled_row("lifted", ["a", "b", "b", "a"], layer=layer).write_gds(path)
    passed, message = check(path, "da", "db")
    print(message)
    assert passed, message


@pytest.mark.parametrize("layer", ["met3", "met4"])
def test_lifted_unbalanced_row_fails(tmp_path, layer):
    path = tmp_path / "lifted.gds"
    labelled_row("lifted", ["a", "a", "b", "b"], layer=layer).write_gds(path)
    passed, message = check(path, "da", "db")
    assert not passed and "centroids differ" in message


@pytest.mark.parametrize("net", ["da", "db"])
@pytest.mark.parametrize("drawn", [True, False], ids=["on_a_patch", "on_nothing"])
def test_label_reaching_no_gate_is_named(tmp_path, capsys, net, drawn):
    path = tmp_path / "stray.gds"
    stray_label("stray", net, drawn).write_gds(path)
    with pytest.raises(LayoutError, match=f"label {net} on met3 .* was not reached"):
        check(path, "da", "db")
    assert main([str(path), "da", "db"]) == 1
    assert "FAIL" in capsys.readouterr().out

"""blocks/sh_tia/centroid_groups.py: every matched group, with the misses that signoff/pending lists."""

import importlib.util
from pathlib import Path

import pytest

from tests.cases.centroid_cases import labelled_row

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location(
    "centroid_groups", ROOT / "blocks" / "sh_tia" / "centroid_groups.py")
groups = importlib.util.module_from_spec(spec)
spec.loader.exec_module(groups)

ROWS = {"even": ["a", "b", "b", "a"], "odd": ["a", "a", "b", "b"]}


def matched(tmp_path, names, checks=None):
    """A matched folder with one drawn row a name (even: ABBA, on its centroid;
    odd: AABB, off it) and its checks.txt."""
    folder = tmp_path / "matched"
    folder.mkdir()
    for name in names:
        labelled_row(name, ROWS[name.split("_")[0]]).write_gds(folder / f"{name}.gds")
    text = checks if checks is not None else "".join(f"{name}.gds da db\n" for name in names)
    (folder / "checks.txt").write_text(text)
    return folder


def pending(tmp_path, *keys):
    path = tmp_path / "pending"
    path.write_text("sh_tia:spec:thd_hold   a row of signoff\n"
                    + "".join(f"{key}   off its centroid\n" for key in keys))
    return path


def run(folder, pending_path, capsys):
    status = groups.main([str(folder), str(pending_path)])
    return status, capsys.readouterr().out


def test_all_on_centroid_pass(tmp_path, capsys):
    status, out = run(matched(tmp_path, ["even_1", "even_2"]), pending(tmp_path), capsys)
    assert status == 0
    assert "2 of 2 on their common centroid, 0 listed misses, 0 failed" in out


@pytest.mark.parametrize("names", [["even_1", "odd_1"], ["odd_1", "even_1"]])
def test_an_unlisted_group_off_centroid_fails_in_either_order(tmp_path, capsys, names):
    status, out = run(matched(tmp_path, names), pending(tmp_path), capsys)
    assert status == 1
    assert "FAIL odd_1: centroids differ" in out
    assert "PASS even_1" in out


def test_a_listed_group_off_centroid_is_a_miss_not_a_failure(tmp_path, capsys):
    status, out = run(matched(tmp_path, ["even_1", "odd_1"]),
                      pending(tmp_path, "layout:centroid:odd_1"), capsys)
    assert status == 0
    assert "MISS odd_1 (listed in signoff/pending)" in out
    assert "1 of 2 on their common centroid, 1 listed miss, 0 failed" in out


def test_a_listed_group_that_passes_fails(tmp_path, capsys):
    status, out = run(matched(tmp_path, ["even_1"]),
                      pending(tmp_path, "layout:centroid:even_1"), capsys)
    assert status == 1
    assert "FAIL even_1: passes, but signoff/pending lists it" in out
    # the group is on its centroid; the count says so, and the failure is the stale row
    assert "1 of 1 on their common centroid, 0 listed misses, 1 failed" in out


def test_a_listed_group_that_is_not_in_checks_fails(tmp_path, capsys):
    status, out = run(matched(tmp_path, ["even_1"]),
                      pending(tmp_path, "layout:centroid:gone"), capsys)
    assert status == 1
    assert "FAIL gone: listed in signoff/pending but not a group" in out
    assert "1 of 1 on their common centroid, 0 listed misses, 1 failed" in out


def test_a_key_that_only_starts_like_a_group_lists_nothing(tmp_path, capsys):
    status, out = run(matched(tmp_path, ["odd_1"]),
                      pending(tmp_path, "layout:centroid:odd_10"), capsys)
    assert status == 1
    assert "FAIL odd_1: centroids differ" in out


def test_missing_checks_fails(tmp_path, capsys):
    folder = tmp_path / "matched"
    folder.mkdir()
    status, out = run(folder, pending(tmp_path), capsys)
    assert status == 1
    assert "FAIL missing:" in out


@pytest.mark.parametrize("checks", ["", "even_1.gds da\n", "even_1 da db\n"])
def test_empty_or_garbled_checks_fail(tmp_path, capsys, checks):
    status, out = run(matched(tmp_path, ["even_1"], checks), pending(tmp_path), capsys)
    assert status == 1
    assert out.startswith("FAIL ")


def test_missing_gds_of_a_group_fails(tmp_path, capsys):
    folder = matched(tmp_path, ["even_1"], "even_1.gds da db\nnone.gds da db\n")
    status, out = run(folder, pending(tmp_path), capsys)
    assert status == 1
    assert "FAIL none:" in out


def test_missing_pending_fails(tmp_path, capsys):
    status, out = run(matched(tmp_path, ["even_1"]), tmp_path / "no_pending", capsys)
    assert status == 1
    assert "FAIL" in out

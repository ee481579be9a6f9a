"""Ends of a resistor array: nets, lines past the heads, straps to the ring"""

import pytest

from coif.checks.layout import Nets, read_top
from coif.primitives.resistors import chains, resistor_array


def drawn(tmp_path, **options):
    cell = resistor_array("ends", w=350, l=5000, **options)
    cell.write_gds(tmp_path / "ends.gds")
    return cell, Nets(read_top(tmp_path / "ends.gds"))


def reached(cell, nets, name):
    pin = next(pin for pin in cell.pins if pin.name == name)
    return nets.net_at(pin.layer, (pin.rect.cx, pin.rect.cy))


def test_ends_of_one_net_share_one_line(tmp_path):
    # a and b both end on x: one pin x, reaching both resistors
    cell, nets = drawn(tmp_path, order="abba", ends={"a": ("in1", "x"), "b": ("in2", "x")})
    print(f"pins {cell.ports}")
    assert cell.ports == ["in1", "x", "in2", "vss"]
    assert reached(cell, nets, "x") == {"in1", "in2", "x"}
    lines = [pin.rect for pin in cell.pins if pin.layer == "met2"]
    assert len({rect.cy for rect in lines}) == len(lines)


def test_an_end_on_the_body_is_strapped_to_the_ring(tmp_path):
    cell, nets = drawn(tmp_path, order="aabb", ends={"a": ("top", "vss"), "b": ("vss", "tap")})
    assert cell.ports == ["top", "tap", "vss"]
    assert reached(cell, nets, "vss") == {"top", "tap", "vss"}
    assert [device.nodes for device in cell.devices if device.name.startswith("a")][0][0] == "top"


@pytest.mark.parametrize("ends_at", ["bottom", "top"])
def test_resistors_start_at_the_side_asked(tmp_path, ends_at):
    cell, _ = drawn(tmp_path, order="abab", ends_at=ends_at)
    poly = cell.bbox(["poly_res"])
    lines = [pin.rect for pin in cell.pins if pin.layer == "met2"]
    print(f"{ends_at}: lines at {[rect.cy for rect in lines]}, bodies {poly.y0} to {poly.y1}")
    if ends_at == "top":
        assert all(rect.y0 > poly.y1 for rect in lines)
    else:
        assert all(rect.y1 < poly.y0 for rect in lines)
    plan = chains(list("abab"), ends_at)
    assert plan["a"][1] == (ends_at, 0) and plan["a"][2] == (ends_at, 2)


@pytest.mark.parametrize("ends,says", [
    ({"c": ("x", "y")}, "not in the order"),
    ({"a": ("x",)}, "give two nets"),
    ({"a": ("x", "a1")}, "link node"),
    ({"a": ("x y", "z")}, "not a name"),
])
def test_bad_ends_are_refused(ends, says):
    with pytest.raises(ValueError, match=says):
        resistor_array("bad", w=350, l=5000, order="aaab", ends=ends)


def test_a_net_at_both_sides_is_refused():
    # a single unit ends at the top and the bottom
    with pytest.raises(ValueError, match="turn a resistor round"):
        resistor_array("bad", w=350, l=5000, order="ab", ends={"a": ("x", "y"), "b": ("y", "z")})


def test_an_unknown_side_is_refused():
    with pytest.raises(ValueError, match="ends_at"):
        resistor_array("bad", w=350, l=5000, order="ab", ends_at="left")

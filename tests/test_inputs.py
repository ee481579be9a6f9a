"""Inputs that once gave a wrong drawing or netlist without an error"""

import pytest

from coif.cell import Cell
from coif.checks.layout import Nets, read_top
from coif.primitives.mim import mim_array
from coif.primitives.mos import mos_in_ring
from coif.primitives.resistors import resistor_array
from tests.cases import input_cases as cases


@pytest.mark.parametrize("index", range(len(cases.float_sizes())))
def test_integral_sizes_are_converted_exactly(index):
    given, integer = cases.float_sizes()[index]
    drawn, expected = given(), integer()
    print(f"comparing {drawn.name} drawn from floats with its integer twin")
    assert drawn.spice() == expected.spice()
    assert [(layer, rect.tuple()) for layer, rect in drawn.shapes] == \
        [(layer, rect.tuple()) for layer, rect in expected.shapes]


@pytest.mark.parametrize("argument", sorted(cases.bad_sizes()))
def test_sizes_that_are_not_whole_nm_are_refused(argument):
    with pytest.raises(ValueError, match=argument):
        cases.bad_sizes()[argument]()


def test_resistor_shorter_than_its_body_rule_is_refused():
    # 80 nm of body beside each contact slot reads as terminal, so the body
    # must be P+ poly.1a (350 nm) plus twice licon.8a (80 nm) long
    with pytest.raises(ValueError, match="P\\+ poly.1a"):
        cases.short_resistor(505)
    assert len(cases.short_resistor(510).devices) == 1


def test_gate_bars_that_would_touch_are_refused():
    with pytest.raises(ValueError, match="poly.2"):
        cases.gates_a_b_a(150)


def test_gate_bars_far_enough_apart_are_drawn():
    assert len(cases.gates_a_b_a(500).devices) == 3


@pytest.mark.parametrize("argument", sorted(cases.empty_things()))
def test_empty_counts_and_lists_are_refused(argument):
    with pytest.raises(ValueError, match=argument):
        cases.empty_things()[argument]()


def test_a_source_net_not_in_the_row_is_refused():
    with pytest.raises(ValueError, match="sources: x is not a diffusion net of device m"):
        cases.source_not_in_row()


def test_gate_on_the_south_side_gets_its_pin():
    cell = mos_in_ring("c", "nfet", w=2000, l=500, nf=2, gate_side="s")
    assert cell.ports == ["d", "g", "s", "b"]


def test_unknown_gate_side_is_refused():
    with pytest.raises(ValueError, match="gate_side"):
        mos_in_ring("c", "nfet", w=2000, l=500, nf=2, gate_side="e")


@pytest.mark.parametrize("case", sorted(cases.bad_names()))
def test_names_spice_cannot_read_are_refused(case):
    with pytest.raises(ValueError):
        cases.bad_names()[case]()


def test_a_child_placed_twice_under_one_prefix_is_refused():
    child = mos_in_ring("child", "nfet", w=2000, l=500, nf=2)
    parent = Cell("parent")
    nets = {"d": "d", "g": "g", "s": "s", "b": "b"}
    parent.place(child, 0, 0, "x1", nets)
    parent.place(child, 20000, 0, "x2", nets)
    with pytest.raises(ValueError, match="x1"):
        parent.place(child, 40000, 0, "x1", nets)


def test_two_cells_of_one_name_in_one_folder_are_refused(tmp_path):
    first = mos_in_ring("same", "nfet", w=2000, l=500, nf=2)
    second = mos_in_ring("same", "pfet", w=2000, l=500, nf=2)
    first.write(tmp_path)
    first.write(tmp_path)
    with pytest.raises(ValueError, match="same"):
        second.write(tmp_path)


@pytest.mark.parametrize("case", sorted(cases.resistor_orders()))
def test_bad_resistor_orders_and_bodies_are_refused(case):
    with pytest.raises(ValueError):
        cases.resistor_orders()[case]()


@pytest.mark.parametrize("order,l", [("abcdefabcdef", 5000), ("abcdefgabcdefg", 5000),
                                     ("abba", 5000), ("abcdefgabcdefg", 510)])
def test_every_resistor_of_an_array_is_one_chain(tmp_path, order, l):
    # fourteen links over units of the least length once did not fit beside
    # the heads and were refused; they now run on tracks past the heads
    cell = resistor_array("chains", w=350, l=l, order=order)
    cell.write_gds(tmp_path / "chains.gds")
    nets = Nets(read_top(tmp_path / "chains.gds"))
    pins = {pin.name: pin for pin in cell.pins}
    for name in sorted(set(order)):
        start = pins[name + "p"]
        found = nets.net_at(start.layer, (start.rect.cx, start.rect.cy))
        print(f"{order}, l = {l}: resistor {name} reaches {sorted(found)}")
        assert found == {name + "p", name + "n"}


def test_one_unit_mim_array_is_drawn_with_both_pins():
    cell = mim_array("c", w=11200, l=11200, columns=1, rows=1)
    assert [pin.name for pin in cell.pins] == ["top", "bottom"]
    assert [pin.layer for pin in cell.pins] == ["met4", "met4"]
    assert len(cell.devices) == 1

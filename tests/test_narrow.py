"""Devices narrower than their terminal strips, and the PMOS mirror"""

import pytest

from coif.checks.layout import Nets, read_top
from coif.devices import strips_fit
from coif.primitives.mirror import mirror
from coif.primitives.mos import mos_in_ring
from coif.primitives.pair import pair
from coif.primitives.switch import switch

NARROWEST = {
    "mos_in_ring": lambda: mos_in_ring("narrow", "nfet", w=420, l=150, nf=1),
    "mos_in_ring pfet": lambda: mos_in_ring("narrow", "pfet", w=420, l=150, nf=1),
    "pair": lambda: pair("narrow", w=420, l=150, nf=4),
    "mirror": lambda: mirror("narrow", ratio=2, w=420, l=150),
    "mirror pfet": lambda: mirror("narrow", ratio=2, w=420, l=150, kind="pfet"),
    "switch": lambda: switch("narrow", w=420, l=150),
}


@pytest.mark.parametrize("primitive", sorted(NARROWEST))
def test_each_primitive_draws_the_kits_least_width(primitive):
    cell = NARROWEST[primitive]()
    widths = {dev.params["w"] for dev in cell.devices}
    print(f"{primitive}: W {sorted(widths)} nm")
    assert widths == {420}


@pytest.mark.parametrize("count,fits,short", [(2, 1310, 1305), (3, 1650, 1645)])
def test_strips_go_beside_a_row_just_too_narrow_for_them(count, fits, short):
    assert strips_fit("nfet", fits, 150, count)
    assert not strips_fit("nfet", short, 150, count)


@pytest.mark.parametrize("primitive,ports", [
    ("mos_in_ring", ["d", "s"]), ("pair", ["da", "db", "s"]),
    ("mirror", ["ref", "out"]), ("switch", ["in", "hold"])])
def test_strips_beside_the_row_stay_apart(tmp_path, primitive, ports):
    cell = NARROWEST[primitive]()
    cell.write_gds(tmp_path / "narrow.gds")
    nets = Nets(read_top(tmp_path / "narrow.gds"))
    pins = {pin.name: pin for pin in cell.pins}
    for name in ports:
        rect = pins[name].rect
        found = nets.net_at(pins[name].layer, (rect.cx, rect.cy))
        print(f"{primitive}: pin {name} reaches {sorted(found)}")
        assert found == {name}


def test_pmos_mirror_sits_in_an_nwell_ring_on_vdd():
    cell = mirror("pmirror", ratio=4, w=2000, l=500, kind="pfet")
    assert cell.ports == ["ref", "out", "vdd"]
    assert {dev.model for dev in cell.devices} == {"sky130_fd_pr__pfet_01v8"}
    assert all(dev.nodes[3] == "vdd" for dev in cell.devices)
    assert cell.layer("nwell")


def test_unknown_mirror_kind_is_refused():
    with pytest.raises(ValueError, match="nokind"):
        mirror("m", ratio=2, w=2000, l=500, kind="nokind")

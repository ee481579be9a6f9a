"""Legal-looking inputs that coif once drew wrong without an error"""

import numpy as np

from coif.cell import Cell
from coif.devices import Finger, mos_row, res_high_po
from coif.primitives.mim import mim_array
from coif.primitives.mirror import mirror
from coif.primitives.mos import mos_in_ring
from coif.primitives.pair import pair
from coif.primitives.resistors import resistor_array
from coif.primitives.switch import switch


# sizes given as an integral float or a numpy integer, and their integer twins
def float_sizes():
    return [
        (lambda: mos_in_ring("c", "nfet", w=2e3, l=500.0, nf=2),
         lambda: mos_in_ring("c", "nfet", w=2000, l=500, nf=2)),
        (lambda: mos_in_ring("c", "pfet", w=np.int64(4000), l=np.int32(500), nf=np.int64(2)),
         lambda: mos_in_ring("c", "pfet", w=4000, l=500, nf=2)),
        (lambda: pair("c", w=2e3, l=1e3, nf=4.0),
         lambda: pair("c", w=2000, l=1000, nf=4)),
        (lambda: mirror("c", ratio=4.0, w=np.int64(2000), l=500.0),
         lambda: mirror("c", ratio=4, w=2000, l=500)),
        (lambda: switch("c", w=2e3, l=150.0),
         lambda: switch("c", w=2000, l=150)),
        (lambda: resistor_array("c", w=2850.0, l=np.int64(20000), order="abba"),
         lambda: resistor_array("c", w=2850, l=20000, order="abba")),
        (lambda: mim_array("c", w=11200.0, l=np.int64(11200), columns=2.0, rows=np.int64(1)),
         lambda: mim_array("c", w=11200, l=11200, columns=2, rows=1)),
    ]


# sizes that are not a whole number of nm, or not numbers at all
def bad_sizes():
    return {
        "w": lambda: mos_in_ring("c", "nfet", w=2000.5, l=500, nf=2),
        "l": lambda: mos_in_ring("c", "nfet", w=2000, l="500", nf=2),
        "nf": lambda: mos_in_ring("c", "nfet", w=2000, l=500, nf=2.5),
        "ratio": lambda: mirror("c", ratio=True, w=2000, l=500),
        "columns": lambda: mim_array("c", w=11200, l=11200, columns=1.5, rows=1),
    }


def short_resistor(length):
    cell = Cell("short")
    res_high_po(cell, "r", 0, 0, 350, length, ["a", "b", "vss"])
    return cell


def gates_a_b_a(length):
    cell = Cell("aba")
    fingers = [Finger("ma", "a", "n"), Finger("mb", "b", "n"), Finger("mc", "a", "n")]
    mos_row(cell, "nfet", 1000, length, fingers, ["s", "d", "s", "d"], "vss",
            sources={"ma": "s", "mb": "s", "mc": "s"})
    return cell


def empty_things():
    return {
        "nf": lambda: mos_in_ring("c", "nfet", w=2000, l=500, nf=0),
        "columns": lambda: mim_array("c", w=11200, l=11200, columns=0, rows=2),
        "rows": lambda: mim_array("c", w=11200, l=11200, columns=2, rows=0),
        "fingers": lambda: mos_row(Cell("c"), "nfet", 1000, 500, [], ["s"], "vss"),
        "order": lambda: resistor_array("c", w=2850, l=20000, order=""),
    }


def source_not_in_row():
    cell = Cell("c")
    fingers = [Finger("m", "g", "n") for _ in range(2)]
    return mos_row(cell, "nfet", 1000, 500, fingers, ["s", "d", "s"], "vss", sources={"m": "x"})


def bad_names():
    def pin_named(name):
        cell = Cell("c")
        mos_row(cell, "nfet", 1000, 500, [Finger("m", "g", "n")], ["s", "d"], "vss")
        from coif.shapes import Rect
        cell.pin(name, "inout", "met1", Rect(0, 0, 500, 500))
        return cell

    def duplicate_pin():
        cell = pin_named("a")
        from coif.shapes import Rect
        cell.pin("a", "inout", "met1", Rect(0, 1000, 500, 1500))
        return cell

    return {
        "cell name with a space": lambda: Cell("two words"),
        "cell name with a slash": lambda: Cell("lib/cell"),
        "empty cell name": lambda: Cell(""),
        "pin name with a space": lambda: pin_named("v dd"),
        "pin name with a slash": lambda: pin_named("a/b"),
        "duplicate pin": duplicate_pin,
        "device net with a space": lambda: mos_row(Cell("c"), "nfet", 1000, 500,
                                                   [Finger("m", "g g", "n")], ["s", "d"], "vss"),
    }


def resistor_orders():
    return {
        "upper case": lambda: resistor_array("c", w=2850, l=20000, order="aBba"),
        "space": lambda: resistor_array("c", w=2850, l=20000, order="ab ba"),
        "digit": lambda: resistor_array("c", w=2850, l=20000, order="a1a"),
        "body is a port": lambda: resistor_array("c", w=2850, l=20000, order="abba", body="ap"),
        "body is a link node": lambda: resistor_array("c", w=2850, l=20000, order="aab", body="a1"),
        "body with a space": lambda: resistor_array("c", w=2850, l=20000, order="ab", body="v ss"),
    }

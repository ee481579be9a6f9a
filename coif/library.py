"""The reference instances of the coif primitives."""

import sys
from pathlib import Path

from .primitives.mim import mim_array
from .primitives.mirror import mirror
from .primitives.mos import mos_in_ring
from .primitives.pair import pair
from .primitives.resistors import resistor_array
from .primitives.switch import switch


def reference_cells():
    return [
        mos_in_ring("coif_nfet", "nfet", w=2000, l=500, nf=2),
        mos_in_ring("coif_pfet", "pfet", w=4000, l=500, nf=2, gate_side="both"),
        # CMFB input pair: 8/1 per side, 5 uA each
        pair("coif_pair", w=2000, l=1000, nf=4),
        # 10 uA into 8/0.5, 40 uA out of 32/0.5
        mirror("coif_mirror", ratio=4, w=2000, l=500),
        # 2:1 from 2.85/20 units, in the order R1 and 2R1 take in the block
        resistor_array("coif_res2to1", w=2850, l=20000, order="babbab"),
        # 1 pF from four 11.2 x 11.2 um units
        mim_array("coif_mim1p", w=11200, l=11200, columns=2, rows=2),
        # sampling switch 2 x 2/0.15, with and without its dummy
        switch("coif_switch", w=2000, l=150),
        switch("coif_switch_nodummy", w=2000, l=150, dummy=False),
    ]


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/coif")
    for cell in reference_cells():
        cell.write(folder)
        print(f"wrote {folder / cell.name}.gds, .spice, .pins")


if __name__ == "__main__":
    main(sys.argv)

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


def variant_cells():
    return [
        # single devices: the kit's least W and L, long channels, odd and large finger counts
        mos_in_ring("coif_v_nfet_min", "nfet", w=420, l=150, nf=1),
        mos_in_ring("coif_v_pfet_min", "pfet", w=420, l=150, nf=1),
        mos_in_ring("coif_v_nfet_1u", "nfet", w=1000, l=150, nf=2),
        mos_in_ring("coif_v_nfet_long", "nfet", w=1000, l=8000, nf=2),
        mos_in_ring("coif_v_pfet_long", "pfet", w=5000, l=8000, nf=2),
        mos_in_ring("coif_v_nfet_odd", "nfet", w=2000, l=500, nf=3),
        mos_in_ring("coif_v_nfet_many", "nfet", w=2000, l=150, nf=16),
        mos_in_ring("coif_v_pfet_south", "pfet", w=1000, l=500, nf=2, gate_side="s"),
        # pairs
        pair("coif_v_pair_min", w=420, l=150, nf=4),
        pair("coif_v_pair_pfet", w=2000, l=1000, nf=4, kind="pfet"),
        pair("coif_v_pair_pfet_min", w=420, l=500, nf=4, kind="pfet"),
        pair("coif_v_pair_long", w=1000, l=4000, nf=4),
        pair("coif_v_pair_large", w=2000, l=500, nf=12),
        # mirrors
        mirror("coif_v_mirror_min", ratio=2, w=420, l=150),
        mirror("coif_v_mirror_pfet", ratio=4, w=2000, l=500, kind="pfet"),
        mirror("coif_v_mirror_pfet_min", ratio=2, w=420, l=500, kind="pfet"),
        mirror("coif_v_mirror_long", ratio=2, w=2000, l=4000, groups=1),
        mirror("coif_v_mirror_large", ratio=6, w=2000, l=500),
        # switches
        switch("coif_v_switch_min", w=420, l=150),
        switch("coif_v_switch_long", w=2000, l=1000),
        switch("coif_v_switch_wide", w=3000, l=150, nf=4, dummy=False),
        # resistor arrays
        resistor_array("coif_v_res_min", w=350, l=510, order="ab"),
        resistor_array("coif_v_res_six", w=350, l=5000, order="abcdefabcdef"),
        resistor_array("coif_v_res_wide", w=5730, l=10000, order="abba"),
        resistor_array("coif_v_res_long", w=690, l=50000, order="aab"),
        # MiM arrays
        mim_array("coif_v_mim_1x1", w=11200, l=11200, columns=1, rows=1),
        mim_array("coif_v_mim_4x3", w=5000, l=5000, columns=4, rows=3),
        mim_array("coif_v_mim_min", w=1000, l=1000, columns=1, rows=1),
    ]


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/coif")
    for cell in reference_cells() + variant_cells():
        cell.write(folder)
        print(f"wrote {folder / cell.name}.gds, .spice, .pins")


if __name__ == "__main__":
    main(sys.argv)

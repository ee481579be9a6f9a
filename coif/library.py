"""The reference instances of the coif primitives."""

import sys
from pathlib import Path

from .primitives.mirror import mirror
from .primitives.mos import mos_in_ring
from .primitives.pair import pair


def reference_cells():
    return [
        mos_in_ring("coif_nfet", "nfet", w=2000, l=500, nf=2),
        mos_in_ring("coif_pfet", "pfet", w=4000, l=500, nf=2, gate_side="both"),
        # CMFB input pair: 8/1 per side, 5 uA each
        pair("coif_pair", w=2000, l=1000, nf=4),
        # 10 uA into 8/0.5, 40 uA out of 32/0.5
        mirror("coif_mirror", ratio=4, w=2000, l=500),
    ]


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/coif")
    for cell in reference_cells():
        cell.write(folder)
        print(f"wrote {folder / cell.name}.gds, .spice, .pins")


if __name__ == "__main__":
    main(sys.argv)

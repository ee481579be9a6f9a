"""MiM capacitance of coif_mim1p against the kit's model by hand"""

import re
import sys
from pathlib import Path

import pytest

from coif.primitives.mim import mim_array

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "blocks" / "sh_tia"))
from kit import header, run_ngspice  # noqa: E402

# sw_cap_mim_ca (fF/um2) and sw_cap_mim_dw (um) of the kit's
# libs.tech/combined/continuous/parameters_cap_{nom,high,low}.spice
KIT = {"nom": (2.00, 0.15), "high": (2.23, 0.245), "low": (1.78, 0.055)}


def by_hand(passives, units=4, side=11.2):
    area_ff, grow = KIT[passives]
    return units * area_ff * (side + grow) ** 2 / 1000


@pytest.mark.parametrize("section,passives", [("tt", "nom"), ("ss", "high"), ("ff", "low")])
def test_schematic_capacitance_matches_the_hand_figure(tmp_path, section, passives):
    cell = mim_array("coif_mim1p", w=11200, l=11200, columns=2, rows=2)
    deck = "\n".join(["mim capacitance", header(section, passives), cell.spice(),
                      "Xcap top 0 coif_mim1p", "vdrive top 0 dc 0 ac 1",
                      ".control", "ac lin 1 1meg 1meg",
                      "let cap_pf = abs(i(vdrive)) / (2 * pi * 1e6) * 1e12", "print cap_pf",
                      ".endc", ".end", ""])
    text, _ = run_ngspice(deck, tmp_path)
    simulated = float(re.search(r"^cap_pf\s*=\s*(\S+)", text, re.M).group(1))
    hand = by_hand(passives)
    print(f"{section} {passives}: {simulated:.4f} pF simulated, {hand:.4f} pF by hand")
    assert simulated == pytest.approx(hand, rel=0.005)


def test_drawn_capacitance_is_within_5_percent_of_1_pf_at_typical():
    assert by_hand("nom") == pytest.approx(1.0, rel=0.05)

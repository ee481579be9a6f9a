"""Cc report of the extracted sh_tia_amp"""

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "blocks" / "sh_tia"
SCRIPT = BLOCK / "cc_report.py"
CASES = Path(__file__).resolve().parent / "cases" / "cc"
sys.path.insert(0, str(BLOCK))

from kit import header, run_ngspice  # noqa: E402

# sw_cap_mim_ca (fF/um2) and sw_cap_mim_dw (um) of the kit, as in tests/test_mim.py
KIT = {"nom": (2.00, 0.15), "high": (2.23, 0.245), "low": (1.78, 0.055)}
DESIGN_PF = json.loads((BLOCK / "sizes.json").read_text())["design"]["cc"] * 1e12


def run(netlist, passives="nom", *extra, env=None):
    command = [sys.executable, str(SCRIPT), str(netlist), passives, *extra]
    return subprocess.run(command, capture_output=True, text=True, env=env, timeout=120)


def figures(netlist, passives="nom", *extra):
    result = run(netlist, passives, *extra)
    assert result.returncode == 0, result.stderr
    print(result.stdout)
    return {name: float(value) for name, value in re.findall(r"^(cc_\w+) = (\S+)$", result.stdout, re.M)}


def mim_pf(passives, units, side=10.0):
    area_ff, grow = KIT[passives]
    return units * area_ff * (side + grow) ** 2 / 1000


def check(values, half, passives, units, wiring_ff, bottom_ff, top_ff, expect_pf=DESIGN_PF):
    total_pf = mim_pf(passives, units) + wiring_ff / 1000
    hand = {"units": units, "mim_pf": mim_pf(passives, units), "wiring_ff": wiring_ff, "total_pf": total_pf,
            "bottom_ff": bottom_ff, "top_ff": top_ff, "error_pct": (total_pf - expect_pf) / expect_pf * 100}
    for key, figure in hand.items():
        assert values[f"cc_{half}_{key}"] == pytest.approx(figure, rel=1e-6), key


@pytest.mark.parametrize("passives", ["nom", "high", "low"])
def test_figures_match_the_hand_calculation(passives):
    values = figures(CASES / "two_units.spice", passives)

    # p: Cw0 and Cw1 top to bottom, Cw2 and Cw3 bottom to ground, Cw4 and Cw5 top to ground
    check(values, "p", passives, units=2, wiring_ff=4 + 1, bottom_ff=3 + 2, top_ff=0.5 + 0.25)
    check(values, "n", passives, units=2, wiring_ff=2, bottom_ff=1, top_ff=0.75)


def test_each_capacitor_lands_in_its_own_sum():
    values = figures(CASES / "two_units.spice")

    # keep Cw6 to Cw11 (other nets, vdd, cpx, vopx) out of every sum
    assert values["cc_p_wiring_ff"] == pytest.approx(5.0, rel=1e-6)
    assert values["cc_p_bottom_ff"] == pytest.approx(5.0, rel=1e-6)
    assert values["cc_p_top_ff"] == pytest.approx(0.75, rel=1e-6)
    assert values["cc_n_wiring_ff"] == pytest.approx(2.0, rel=1e-6)


def test_expected_figure_from_the_command_line():
    values = figures(CASES / "two_units.spice", "nom", "--expect-pf", "0.4")
    check(values, "p", "nom", units=2, wiring_ff=5, bottom_ff=5, top_ff=0.75, expect_pf=0.4)
    check(values, "n", "nom", units=2, wiring_ff=2, bottom_ff=1, top_ff=0.75, expect_pf=0.4)


def test_p_larger_lands_on_p():
    values = figures(CASES / "p_larger.spice")
    check(values, "p", "nom", units=3, wiring_ff=6, bottom_ff=4, top_ff=3)
    check(values, "n", "nom", units=2, wiring_ff=1, bottom_ff=2, top_ff=0.5)


def test_n_larger_lands_on_n():
    values = figures(CASES / "n_larger.spice")
    check(values, "p", "nom", units=2, wiring_ff=1, bottom_ff=2, top_ff=0.5)
    check(values, "n", "nom", units=3, wiring_ff=6, bottom_ff=4, top_ff=3)


@pytest.mark.parametrize("netlist,passives,message", [
    ("missing.spice", "nom", "no netlist"),
    ("no_subckt.spice", "nom", "no .subckt sh_tia_amp"),
    ("garbled_value.spice", "nom", "(Cw2) value"),
    ("three_fields.spice", "nom", "found 3 fields"),
    ("garbled_mim.spice", "nom", "(X2) w"),
    ("no_mim_n.spice", "nom", "no MiM unit on half n"),
    ("crossed_mim.spice", "nom", "X4 runs from cn to vop"),
    ("two_units.spice", "typical", "passives 'typical'"),
])
def test_bad_input_fails(netlist, passives, message):
    result = run(CASES / netlist, passives)
    print(f"{netlist} {passives}: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert message in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert "cc_p_total_pf" not in result.stdout


@pytest.mark.parametrize("parameter,message", [(None, "no kit parameter file"),
                                               ("sw_cap_mim_dw", "no sw_cap_mim_dw")])
def test_missing_kit_parameter_fails(tmp_path, parameter, message):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)

    # write a kit file that lacks one parameter
    if parameter:
        lines = [".param sw_cap_mim_ca = {2e-15+corner_factor*0.0}",
                 ".param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}"]
        (folder / "parameters_cap_nom.spice").write_text(
            "\n".join(line for line in lines if parameter not in line) + "\n")
    environment = {"PATH": "/usr/bin:/bin", "PDK_ROOT": str(tmp_path)}
    result = run(CASES / "two_units.spice", "nom", env=environment)
    print(f"kit without {parameter or 'a file'}: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert message in result.stderr


def test_mim_part_matches_ngspice(tmp_path):
    netlist = CASES / "two_units.spice"
    values = figures(netlist)

    # drive each half's units from its own source, bottom plates grounded
    units = []
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if fields and "cap_mim" in line:
            half = "p" if fields[1].startswith("cp") else "n"
            units.append(f"{fields[0]} top_{half} 0 {' '.join(fields[3:])}")
    deck = "\n".join(["mim units of two_units.spice", header("tt", "nom", temperature=27), *units,
                      "vdrive_p top_p 0 dc 0 ac 1", "vdrive_n top_n 0 dc 0 ac 1",
                      ".control", "ac lin 1 1meg 1meg",
                      "let p_pf = abs(i(vdrive_p)) / (2 * pi * 1e6) * 1e12",
                      "let n_pf = abs(i(vdrive_n)) / (2 * pi * 1e6) * 1e12",
                      "print p_pf n_pf", ".endc", ".end", ""])
    text, _ = run_ngspice(deck, tmp_path)

    # compare each half
    for half in ("p", "n"):
        simulated = float(re.search(rf"^{half}_pf\s*=\s*(\S+)", text, re.M).group(1))
        print(f"{half}: {simulated:.5f} pF simulated, {values[f'cc_{half}_mim_pf']:.5f} pF reported")
        assert values[f"cc_{half}_mim_pf"] == pytest.approx(simulated, rel=0.005)

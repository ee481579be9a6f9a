"""Cc of the extracted sh_tia_amp"""

import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
SIZES = HERE / "sizes.json"
CELL = "sh_tia_amp"
HALVES = (("p", "cp", "vop"), ("n", "cn", "von"))
PASSIVES = ("nom", "high", "low")
MIM_MODELS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
MIM_PARAMETERS = ("l", "w", "m")
GROUND = None
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(RuntimeError):
    pass


@dataclass
class Unit:
    name: str
    top: str
    bottom: str
    w: float
    l: float
    count: float


@dataclass
class Wire:
    name: str
    first: str
    second: str
    farads: float


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise ReportError(f"{what}: {text!r} is not a number")
    return float(text)


def piece_of(node, net):
    return node == net or node.startswith(net + "__")


def is_ground(node):
    return node == "0" or piece_of(node, "vss")


def belongs(node, net):
    return is_ground(node) if net is GROUND else piece_of(node, net)


def kit_parameters(passives):
    """sw_cap_mim_ca (fF/um2) and sw_cap_mim_dw (um) of one passives corner."""
    if passives not in PASSIVES:
        raise ReportError(f"passives {passives!r} is not one of {', '.join(PASSIVES)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ReportError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "continuous" / f"parameters_cap_{passives}.spice"
    if not path.is_file():
        raise ReportError(f"no kit parameter file {path}")
    text = path.read_text()

    # The kit writes each value as {base + corner_factor * shift}. The model
    # header sets corner_factor=1 and MC_PR_SWITCH=0, so the value is base + shift.
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}",
                          text, re.M | re.I)
        if not match:
            raise ReportError(f"no {name} in {path}")
        values[name] = float(match[1]) + float(match[2])
    return values["sw_cap_mim_ca"] * 1e15, values["sw_cap_mim_dw"] * 1e6


def statements(text):
    """Lines of the netlist with their continuations joined, as (line number, fields)."""
    joined = []
    for index, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].startswith("+"):
            if not joined:
                raise ReportError(f"line {index}: continuation with nothing to continue")
            joined[-1][1].extend(line.strip()[1:].split())
            continue
        joined.append((index, fields))
    return joined


def parse_unit(index, fields):
    where = f"line {index} ({fields[0]})"
    if len(fields) < 6:
        raise ReportError(f"{where}: a MiM unit needs two nodes, a model, l and w, found {len(fields)} fields")
    model = fields[3].lower()
    if model not in MIM_MODELS:
        raise ReportError(f"{where}: unexpected MiM model {fields[3]}")
    sizes = {}
    for field in fields[4:]:
        key, _, value = field.partition("=")
        key = key.lower()
        if key not in MIM_PARAMETERS or not value or key in sizes:
            raise ReportError(f"{where}: cannot read {field!r}")
        sizes[key] = number(value, f"{where} {key}")
    if "l" not in sizes or "w" not in sizes:
        raise ReportError(f"{where}: a MiM unit without l or w")
    return Unit(fields[0], fields[1].lower(), fields[2].lower(), sizes["w"], sizes["l"], sizes.get("m", 1.0))


def parse_wire(index, fields):
    where = f"line {index} ({fields[0]})"
    if len(fields) != 4:
        raise ReportError(f"{where}: a capacitor needs two nodes and a value, found {len(fields)} fields")
    return Wire(fields[0], fields[1].lower(), fields[2].lower(), number(fields[3], f"{where} value"))


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no netlist {path}")
    units, wires = [], []
    inside = found = ended = False
    for index, fields in statements(path.read_text()):
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if inside:
                raise ReportError(f"line {index}: a .subckt inside {CELL}; the netlist is meant to be flat")
            inside = len(fields) > 1 and fields[1].lower() == CELL
            found = found or inside
            continue
        if keyword == ".ends":
            ended = ended or inside
            inside = False
            continue
        if not inside:
            continue

        # pick out the MiM units and the wiring capacitors
        if keyword.startswith("c"):
            wires.append(parse_wire(index, fields))
        elif keyword.startswith("x") and any("cap_mim" in field.lower() for field in fields):
            units.append(parse_unit(index, fields))
    if not found:
        raise ReportError(f"no .subckt {CELL} in {path}")
    if not ended:
        raise ReportError(f"no .ends for {CELL} in {path}")
    if not wires:
        raise ReportError(f"no wiring capacitors in {path}; was it extracted with parasitics?")
    return units, wires


def half_of(unit):
    for half, top, bottom in HALVES:
        if piece_of(unit.top, top) and piece_of(unit.bottom, bottom):
            return half
    expected = " or ".join(f"{top} to {bottom}" for _, top, bottom in HALVES)
    raise ReportError(f"MiM unit {unit.name} runs from {unit.top} to {unit.bottom}, not {expected}")


def between(wires, one, other):
    """Sum (fF) of the capacitors from a piece of one net to a piece of the other."""
    return sum(wire.farads for wire in wires
               if (belongs(wire.first, one) and belongs(wire.second, other))
               or (belongs(wire.first, other) and belongs(wire.second, one))) * 1e15


def figures(units, wires, area_ff, grow_um, expect_pf):
    halves = {half: [] for half, _, _ in HALVES}
    for unit in units:
        halves[half_of(unit)].append(unit)

    results = {}
    for half, top, bottom in HALVES:
        if not halves[half]:
            raise ReportError(f"no MiM unit on half {half} ({top} to {bottom})")

        # sum the units and the wiring
        mim_ff = sum(area_ff * (unit.w + grow_um) * (unit.l + grow_um) * unit.count for unit in halves[half])
        wiring_ff = between(wires, top, bottom)
        bottom_ff = between(wires, bottom, GROUND)
        top_ff = between(wires, top, GROUND)
        total_pf = (mim_ff + wiring_ff) / 1000

        results[half] = {"units": sum(unit.count for unit in halves[half]), "mim_pf": mim_ff / 1000,
                         "wiring_ff": wiring_ff, "total_pf": total_pf, "bottom_ff": bottom_ff,
                         "top_ff": top_ff, "error_pct": (total_pf - expect_pf) / expect_pf * 100}
    return results


def design_cc_pf(path=SIZES):
    try:
        farads = json.loads(Path(path).read_text())["design"]["cc"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ReportError(f"cannot read design.cc from {path}: {error}") from error
    return float(farads) * 1e12


def report(results, passives, expect_pf):
    lines = [f"Cc of {CELL} at passives {passives}, design {expect_pf:.4g} pF",
             f"{'half':<5}{'units':>6}{'MiM pF':>10}{'wiring fF':>11}{'total pF':>10}{'error %':>9}"
             f"{'bottom fF':>11}{'top fF':>9}"]
    for half, values in results.items():
        lines.append(f"{half:<5}{values['units']:>6g}{values['mim_pf']:>10.4f}{values['wiring_ff']:>11.3f}"
                     f"{values['total_pf']:>10.4f}{values['error_pct']:>+9.2f}{values['bottom_ff']:>11.3f}"
                     f"{values['top_ff']:>9.3f}")
    lines.append("")
    for half, values in results.items():
        for key in ("units", "mim_pf", "wiring_ff", "total_pf", "bottom_ff", "top_ff", "error_pct"):
            lines.append(f"cc_{half}_{key} = {values[key]:.9g}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Cc of each half of an extracted {CELL} netlist")
    parser.add_argument("netlist", help=f"extracted SPICE netlist of {CELL}")
    parser.add_argument("passives", help="passives corner of the kit: nom, high or low")
    parser.add_argument("--expect-pf", type=float, help="design Cc in pF (default: design.cc of sizes.json)")
    arguments = parser.parse_args(argv)

    try:
        # read the kit and the design figure
        area_ff, grow_um = kit_parameters(arguments.passives)
        print(f"kit {arguments.passives}: sw_cap_mim_ca {area_ff:.4g} fF/um2, sw_cap_mim_dw {grow_um:.4g} um",
              flush=True)
        expect_pf = arguments.expect_pf if arguments.expect_pf is not None else design_cc_pf()
        if not math.isfinite(expect_pf) or expect_pf <= 0:
            raise ReportError(f"expected Cc {expect_pf} pF is not a positive number")

        # read the netlist and sum each half
        print(f"reading {arguments.netlist}", flush=True)
        units, wires = read_netlist(arguments.netlist)
        print(f"{len(units)} MiM units, {len(wires)} wiring capacitors", flush=True)
        results = figures(units, wires, area_ff, grow_um, expect_pf)
    except ReportError as error:
        print(f"cc_report: {error}", file=sys.stderr)
        return 1
    print(report(results, arguments.passives, expect_pf))
    return 0


if __name__ == "__main__":
    sys.exit(main())

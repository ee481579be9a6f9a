"""sh_tia sizing from the thesis equations"""

import argparse
import json
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from characterize import DeviceTable, Probe, TableError, characterize  # noqa: E402
from kit import PASSIVES, SECTIONS, SUPPLIES, TEMPERATURES, mismatch_constants, roles, threshold_sigma  # noqa: E402
from model import Network, gain_at, margins, settling_time, step_response, tian  # noqa: E402

# specification
SAMPLE_RATE = 1e6
INPUT_FREQUENCY = 7 / 64 * SAMPLE_RATE
HOLD_TIME = 500e-9
LOAD = 5e-12
OUTPUT_AMPLITUDE = 0.3          # per side, 1.2 Vppd
INPUT_AMPLITUDE = 0.6           # per side, gain -0.5
RAMP = 0.825e6 / 2              # per side, V/s, the drift bench's slope
IBIAS = 10e-6
PM_CORNER = 62.0
PM_CROSSING = 55.0
PM_CM = 45.0
SETTLE_CORNER = 360e-9          # the architecture's Sizing table: at most 360 ns at every corner
SETTLE_CROSSING = 450e-9        # and 450 ns at every crossing (the specification's limit)
THD_TARGET = -66.0              # the architecture's Sizing table: hold THD at most -66 dB
DRIFT_TARGET = 0.5e-3           # hold_drift on the extraction: half of the 1 mV limit, the other half left
                                # for the top cell's wiring (architecture, Floorplan)
ISOLATION_TARGET = 0.5e-3       # hold_isolation (the project's own row, at most 1 mV), halved alike
SETTLE_BAND = 1e-3              # the settle bench's band, 0.1 % of the step
OFFSET_3SIGMA = 7e-3            # Sizing table: 3 sigma of the offset sum, so that 40 samples still clear 10 mV
DROOP_LIMIT = 0.3e-3            # Sizing table: droop over 500 ns at ff and 125 C
FEEDTHROUGH_LIMIT = 0.3e-3      # Sizing table: hold feedthrough of a full-scale input change
PEDESTAL_LIMIT = 1e-3           # Sizing table: pedestal after the half-size dummy
SUPPLY_TARGET = 500e-6          # Sizing table: supply at every corner (the row's limit is 700 uA)
HOLD_MARGIN = 10e-6             # the least current left in M12 and M12x in hold after a full-scale input change

# architecture choices
FU_TARGET = 8e6                 # Sizing table: about 8 MHz at tt, for about 35 dB of loop gain at fin (THD)
UNIT = "2.85/20"                # R1, 2R1 and the sink degeneration share one unit
R1_UNITS = 8                    # R1 19.4 kohm at tt: with 2R1 it sets the full-scale input current that the
                                # hold reserve covers, and Cc through fu
SENSE_UNIT = "0.35/50"
SENSE_TOP_UNITS = 7             # from each output to vs
SENSE_BOTTOM_UNITS = 2          # from vs to vss
DIVIDER_UNIT = "0.69/20"
DIVIDER_UNITS = 40              # vdd to vss, with the taps vxref and vcmref
CMREF_UNITS = 5                 # vcmref at 5/40 of vdd, within the CMFB pair's input range (its table below)
MIM_UNIT_UM = 11.2              # the Cc array's unit; fu sets the count (4 units, about 1.03 pF)
# M2 is derived by derive_m2() below, in steps of two fingers of the NMOS mirror's unit (2/1 at 5 uA):
# the vbn row is a palindrome, so each device in it takes an even count
M2_STEP = 10e-6
M2_RANGE = (10e-6, 100e-6)
M12_MARGIN = 0.05               # the least VDS - VDSAT kept for M12, the local amplifier's tail and M4's reference
IBIAS_LOW = 8e-6                # the bias-sensitivity crossing, which the hold current must still cover
MIRROR_TOLERANCE = 0.9          # the mirrors' shortfall from their ratios, 6 % in the operating-point deck at tt
SWITCH_DROP = 0.2               # across S2 at the full-scale hold current
SWITCH_WIDTH_MAX = 12.0         # S2's width, whose junction loads D, the first stage's pole (pm_dm)
# The searches below step a device's area by one finger of these widths (um); the device is then drawn
# with the fewest fingers that its matching order allows (fewest()), each at most FINGER_MAX wide.
FINGER = {"m1": 4.0, "m4": 5.0, "msink": 8.0, "m12": 5.0, "ms_in": 10.0}
# The widest finger: rows stay about as tall as two Cc units, so that the X, D and G trunks that cross the
# single-column floorplan do not grow (their wiring costs pm_dm on the extraction, doc/layout.md).
FINGER_MAX = 20.0
# finger counts that each matching order allows, least first
ORDERS = {
    "quad": range(4, 401, 4),       # p n n p ... in one row, two-finger groups: a multiple of four a half
    "sink": range(8, 401, 2),       # four rows, each with a p and an n group of two fingers (2D centroid)
    "servo": range(2, 403, 4),      # a single finger at each end, two-finger groups between: 4k + 2
    "rows": range(2, 401, 2),       # two rows a half, alike
    "single": range(1, 401),        # unmatched
}
RAIL = 10e-6 / 32               # current per um of PMOS width on the vbp rail (L = 1 um, 4 um fingers)
FAST_TAIL = 16 * RAIL           # local amplifier: its loop of X above the main crossover (make op: 16 to 36 MHz)
# The servo's tail is one 1 um finger, which runs at about twice its width ratio (0.64 uA in the
# operating-point deck at tt) because the threshold of so narrow a PMOS is lower.
SERVO_TAIL = 2 * RAIL
CM_TAIL = 4 * RAIL              # CMFB: slow beside the main loop, for pm_cm
# M4 and M12: the sinks carry it, and their offset term grows with it (Sizing: the sinks carry the least
# current that the margin allows); it also slews Cc in the first stage (31 ns at tt for the full step)
TRACK_CURRENT = 20e-6
LOAD_DROP = 0.12                # across M4's degeneration (its offset term), within what its diode reference leaves
LOAD_SATURATION = 0.25          # the most VDSAT that M4 may take at tt
PAIR_LENGTH = 4                 # the servo pair's L: the kit scales threshold mismatch up at short L (offset)
SERVO_CAP_FINGERS = 48          # 5/6 MOS capacitor fingers at vr, about 12 pF: the slow servo's dominant pole
# one-sigma shares of the offset budget (Sizing: 3 sigma of the sum at most 7 mV); their root sum of
# squares is 1.92 mV, 5.8 mV at 3 sigma
ALLOCATION = {"sink": 1.0e-3, "load": 0.8e-3, "input": 1.2e-3, "r1": 0.6e-3, "r2r1": 0.5e-3}

# Measured figures that the derivation of M2 starts from.
# The settle bench on the schematic with M2 scaled (M1's fingers with it, Rc at its rule), a study at
# commit 647b6dd given in the issue that asked for this derivation: M2 a side -> settle_ns at each corner.
# The settling model below is checked against it, and the largest ratio of bench to model is kept as the
# model's error.
SETTLE_STUDY = {60e-6: (160, 190, 138), 45e-6: (191, 235, 165), 30e-6: (231, 296, 198), 20e-6: (274, 358, 234)}
# Each run of make assembled: the extracted sub-cells wired as the schematic, capacitance alone, at
# tt / ss_125c_1v62 / ff_m40c_1v98. settle and thd_db are taken against the schematic of the same run,
# pm, pm_cm, drift and isolation against this script's figure for the same sizes. The derivation takes the
# worst shift of every run, so that a new run can keep or raise M2 but not lower it.
EXTRACTION_RUNS = {
    # commit 9ba629a, M2 60 uA a side (doc/layout.md, Every row on the assembly, says which tree the
    # commit names); this script then gave pm_dm 81.4 / 82.8 / 79.0 deg, pm_cm 88.4 / 88.2 / 88.5 deg,
    # drift 0.0074 / 0.0094 / 0.0064 mV and isolation 0.041 / 0.053 / 0.035 mV
    "9ba629a": {
        "tt": {"settle": 172.6 / 159.8, "thd_db": -95.4 - -90.9, "pm": 75.3 - 81.4, "drift": 0.023 / 0.0074,
               "pm_cm": 85.8 - 88.4, "isolation": 0.023 / 0.041},
        "ss_125c_1v62": {"settle": 229.9 / 190.4, "thd_db": -88.1 - -90.7, "pm": 75.4 - 82.8,
                         "drift": 0.049 / 0.0094, "pm_cm": 86.0 - 88.2, "isolation": 0.050 / 0.053},
        "ff_m40c_1v98": {"settle": 146.0 / 138.2, "thd_db": -92.2 - -90.2, "pm": 73.2 - 79.0,
                         "drift": 0.027 / 0.0064, "pm_cm": 85.6 - 88.5, "isolation": 0.0084 / 0.035},
    },
    # commit 9b49278, M2 40 uA a side (doc/sh_tia.md, Second-stage current); this script gave pm_dm
    # 82.42 / 83.79 / 80.01 deg, pm_cm 88.37 / 88.22 / 88.49 deg, drift 0.0093 / 0.0120 / 0.0078 mV and
    # isolation 0.0521 / 0.0678 / 0.0431 mV
    "9b49278": {
        "tt": {"settle": 214.179 / 199.331, "thd_db": -85.459 - -85.104, "pm": 76.07 - 82.42,
               "drift": 0.0306 / 0.0093, "pm_cm": 85.69 - 88.37, "isolation": 0.032 / 0.0521},
        "ss_125c_1v62": {"settle": 281.37 / 249.96, "thd_db": -94.129 - -91.61, "pm": 76.22 - 83.79,
                         "drift": 0.0689 / 0.0120, "pm_cm": 85.86 - 88.22, "isolation": 0.0677 / 0.0678},
        "ff_m40c_1v98": {"settle": 181.882 / 170.612, "thd_db": -85.326 - -84.273, "pm": 73.93 - 80.01,
                         "drift": 0.0442 / 0.0078, "pm_cm": 85.50 - 88.49, "isolation": 0.010 / 0.0431},
    },
}
# shifts in which a lower figure is worse; in the others a higher one is
LOWER_IS_WORSE = ("pm", "pm_cm")


def worst_shifts(runs):
    """The worst shift of every run at each corner and for each figure."""
    corners = {corner for run in runs.values() for corner in run}
    result = {}
    for corner in sorted(corners):
        keys = {key for run in runs.values() for key in run.get(corner, {})}
        result[corner] = {}
        for key in sorted(keys):
            values = [run[corner][key] for run in runs.values() if key in run.get(corner, {})]
            result[corner][key] = min(values) if key in LOWER_IS_WORSE else max(values)
    return result


EXTRACTION = worst_shifts(EXTRACTION_RUNS)


def extraction_shift(corner_name, key):
    """The measured extraction shift at a corner; at a crossing the worst of the three corners."""
    if corner_name in EXTRACTION:
        return EXTRACTION[corner_name][key]
    values = [entry[key] for entry in EXTRACTION.values()]
    return min(values) if key in LOWER_IS_WORSE else max(values)


PROBES = [
    Probe("m12", "nfet", 5, 0.5, 0.4, 0.27),
    Probe("msink", "nfet", 8, 4, 0.18),
    Probe("mbs", "nfet", 4, 2, 0.8),
    Probe("mbn", "nfet", 2, 1, 0.7),
    Probe("ma_load", "nfet", 1, 1, 0.7),
    Probe("ms_load", "nfet", 2, 20, 0.25),
    Probe("mc_load", "nfet", 2, 2, 0.7),
    Probe("m1", "pfet", 4, 0.5, 1.0),
    Probe("m4", "pfet", 5, 8, 0.6),
    Probe("mpb", "pfet", 4, 1, 1.2),
    Probe("ma_in", "pfet", 4, 0.5, 0.3, 0.5),
    Probe("ms_in", "pfet", 10, PAIR_LENGTH, 0.6, 0.5),
    Probe("mc_in", "pfet", 5, 1, 0.6),
]


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    temperature: int
    vdd: float
    passives: str = "nom"
    ibias: float = IBIAS


def signoff_corners():
    return [Corner("tt", "tt", 27, 1.8), Corner("ss_125c_1v62", "ss", 125, 1.62, "high"),
            Corner("ff_m40c_1v98", "ff", -40, 1.98, "low")]


def crossings(names):
    """The crossings of the architecture, with sections chosen by their shifts."""
    return [Corner("slow -40C 1.62V", names.slow, -40, 1.62),
            Corner("fast 125C 1.62V", names.fast, 125, 1.62),
            Corner("slowN fastP 125C 1.98V", names.slow_n_fast_p, 125, 1.98),
            Corner("fastN slowP -40C 1.62V", names.fast_n_slow_p, -40, 1.62),
            Corner("slowN fastP -40C 1.62V", names.slow_n_fast_p, -40, 1.62),
            Corner("slow low-R 125C 1.62V", names.slow, 125, 1.62, "low"),
            Corner("fast high-R -40C 1.98V", names.fast, -40, 1.98, "high"),
            Corner("tt ibias 8uA", names.typical, 27, 1.8, ibias=8e-6),
            Corner("tt ibias 12uA", names.typical, 27, 1.8, ibias=12e-6)]


def grid():
    return [Corner(f"{section} {temperature}C {vdd}V {passives}", section, temperature, vdd, passives)
            for section in SECTIONS for temperature in TEMPERATURES for vdd in SUPPLIES
            for passives in PASSIVES]


def worst(rows, key, lowest=True):
    """The row with the least (or greatest) value of key; NaN counts as the worst."""
    def score(row):
        value = row[key]
        if value is None or math.isnan(value):
            return -math.inf if lowest else math.inf
        return value
    return min(rows, key=score) if lowest else max(rows, key=score)


def fewest(width, order):
    """The finger width (um, on a 0.01 um step) and the fewest fingers that the matching order allows
    for a device of width um in all, each finger at most FINGER_MAX wide."""
    if width <= 0:
        raise ValueError(f"a device of width {width} um")
    for nf in ORDERS[order]:
        if width / nf <= FINGER_MAX + 1e-9:
            return round(width / nf, 2), nf
    raise ValueError(f"{width} um in fingers of at most {FINGER_MAX} um needs more than {ORDERS[order][-1]}")


def fewest_shared(devices):
    """One finger width for a device and its replicas, devices = [(width um, order), ...], the first
    leading: the fewest fingers of the first for which every other width is a whole count that its own
    order allows, each finger at most FINGER_MAX wide. Returns the width and the counts."""
    (first, order), others = devices[0], devices[1:]
    for count in ORDERS[order]:
        width = first / count
        if width > FINGER_MAX + 1e-9:
            continue
        counts = [other / width for other, _ in others]
        if all(abs(value - round(value)) < 1e-6 and round(value) in ORDERS[kind]
               for value, (_, kind) in zip(counts, others)):
            return round(width, 2), [count] + [round(value) for value in counts]
    raise ValueError(f"no finger width of at most {FINGER_MAX} um is shared by {devices}")


def droop(leakage, time, capacitance):
    """Thesis (1.4): Vdroop = Ileakage T / Chold."""
    return leakage * time / capacitance


def transresistance(rds4, gm1, rds1, loads):
    """Thesis (2.2) with the R1 and sense loads on M1: H = rds4 gm1 (rds1 || loads)."""
    conductance = 1 / rds1 + sum(1 / load for load in loads)
    return rds4 * gm1 / conductance


def degenerated_mismatch(gm_id, sigma_vt, drop, sigma_r):
    """Relative current mismatch of a source over a resistor that drops drop volts: the threshold and the
    resistor terms, both divided by the degeneration 1 + (gm/I) drop."""
    return math.hypot(gm_id * sigma_vt, gm_id * drop * sigma_r) / (1 + gm_id * drop)


def series_parallel(unit_ohms, series, parallel):
    return unit_ohms * series / parallel


def resistor_sigma(unit, series, parallel):
    """Relative one-sigma mismatch of a series-parallel network of identical units."""
    constants = mismatch_constants()
    w, l = (float(value) for value in unit.split("/"))
    weff, leff = w - 0.001, l + 0.247
    body = 325 * leff / weff
    head = 345.8312 / (weff + 0.1558)
    sigma = math.hypot(body * constants["res_body"] / math.sqrt(weff * leff),
                       head * constants["res_head"] / math.sqrt(weff + 0.1558))
    return sigma / (body + head) / math.sqrt(series * parallel)


class Design:
    """Sizes chosen from the equations, and the predictions made with them."""

    def __init__(self, table, m2_current=None):
        self.table = table
        self.m2_current = m2_current
        self.names = roles()
        self.choices = {}
        self.sizes = {"devices": {}, "resistors": {}, "capacitors": {}}

    # helpers
    def r_unit(self, unit, corner):
        return self.table.resistor(unit, corner.passives, corner.temperature)

    def op(self, probe, corner, current, w, l):
        return self.table.bias(probe, corner.section, corner.temperature, current / (w / l))

    def device(self, name, model, w, l, nf):
        self.sizes["devices"][name] = {"model": model, "w": round(w, 3), "l": l, "nf": int(nf)}

    def resistor(self, name, unit, series, parallel=1):
        w, l = (float(value) for value in unit.split("/"))
        self.sizes["resistors"][name] = {"w": w, "l": l, "series": series, "parallel": parallel}

    def width(self, name):
        size = self.sizes["devices"][name]
        return size["w"] * size["nf"]

    # sizing
    def size(self):
        typical = Corner("tt", self.names.typical, 27, 1.8)
        unit = self.r_unit(UNIT, typical)

        # R1 and 2R1 from one unit; Cc from fu = 1 / (2 pi R1 Cc)
        r1 = R1_UNITS * unit
        cmim = self.table.mim("nom", 27)
        cc_units = max(1, round(1 / (2 * math.pi * r1 * FU_TARGET) / cmim))
        self.choices.update(r1=r1, r2r1=2 * r1, cc=cc_units * cmim, cc_units=cc_units)
        self.resistor("r1", UNIT, R1_UNITS)
        self.resistor("r2r1", UNIT, 2 * R1_UNITS)
        self.sizes["capacitors"]["cc"] = {"w": MIM_UNIT_UM, "l": MIM_UNIT_UM, "count": cc_units}

        # M12 and the reserve M12x carry the full-scale change plus the margin at low passives, paired in
        # temperature and supply, still with ibias 20 % low and the mirrors short, so that they never cut off
        # in hold
        need = 0.0
        for corner in grid():
            swing = 2 * INPUT_AMPLITUDE / (2 * R1_UNITS * self.r_unit(UNIT, corner))
            need = max(need, (swing + HOLD_MARGIN) * IBIAS / IBIAS_LOW / MIRROR_TOLERANCE)
        current = TRACK_CURRENT
        reserve = 10e-6 * math.ceil((need - current) / 10e-6)
        self.choices.update(track_current=current, reserve_current=reserve, hold_need=need)

        # output common mode: vcmref over the sense divider
        self.resistor("rsense", SENSE_UNIT, SENSE_TOP_UNITS)
        self.resistor("rsense_bottom", SENSE_UNIT, SENSE_BOTTOM_UNITS)
        sense_ratio = SENSE_BOTTOM_UNITS / (SENSE_BOTTOM_UNITS + SENSE_TOP_UNITS / 2)
        self.choices["vocm_ratio"] = CMREF_UNITS / DIVIDER_UNITS / sense_ratio
        self.choices["sense_ratio"] = sense_ratio

        # M1 current density: the lowest that lets S2 carry the full-scale current at the worst point
        worst_switch = Corner("S1/S2 worst", self.names.slow_n_fast_p, 125, 1.98)
        full_scale = 2 * INPUT_AMPLITUDE / (2 * R1_UNITS * self.r_unit(UNIT, replace(worst_switch, passives="low")))
        for density in (0.5e-6, 0.75e-6, 1e-6, 1.25e-6, 1.5e-6, 2e-6, 2.5e-6, 3e-6, 4e-6):
            vsg = self.table.bias("m1", worst_switch.section, 125, density)["vgs"]
            ron = self.table.switch_resistance(worst_switch.section, 125, 1.98, 1.98 - vsg)
            s2_width = ron * full_scale / SWITCH_DROP
            if s2_width <= SWITCH_WIDTH_MAX:
                break
        else:
            raise SystemExit("no M1 current density lets S2 carry the hold current")
        self.choices.update(m1_density=density, s2_width=s2_width)

        # bias rails: 10 uA diodes; the PMOS rail at low density for the tails' headroom
        self.device("mbs", "nfet", 4, 2, 1)
        self.resistor("rbs", UNIT, 6)
        self.device("mb3", "nfet", 2, 1, 2)
        self.device("mpb", "pfet", 4, 1, 8)
        self.device("mpn", "pfet", 4, 1, 8)
        self.device("mbn", "nfet", 2, 1, 2)

        # local amplifier: a small fast pair holds X at vr, and a slow servo with the matched pair moves vr
        # until X sits at vxref; the servo sees X through rxf, so its gates stay off the fast loop
        self.device("ma_in", "pfet", 4, 0.5, 4)
        self.device("ma_load", "nfet", 1, 1, 1)
        self.device("ma_tail", "pfet", 4, 1, round(FAST_TAIL / RAIL / 4))
        self.resistor("rxf", SENSE_UNIT, 2)
        self.device("ms_tail", "pfet", 1, 1, 1)
        self.device("ms_load", "nfet", 2, 20, 1)
        load = self.op("ms_load", typical, SERVO_TAIL / 2, 2, 20)
        sigma_load = threshold_sigma("nfet_01v8", 2, 20)
        # the load's share sets a floor; stop at the allocation or within 15 % of the floor
        for nf in range(4, 65, 2):
            pair = self.op("ms_in", typical, SERVO_TAIL / 2, nf * FINGER["ms_in"], PAIR_LENGTH)
            sigma_in = threshold_sigma("pfet_01v8", FINGER["ms_in"], PAIR_LENGTH) / math.sqrt(nf)
            ratio = load["gm_id"] / pair["gm_id"]
            term = 3 * math.hypot(sigma_in, ratio * sigma_load)
            if term <= max(ALLOCATION["input"], 1.15 * 3 * ratio * sigma_load):
                break
        width, count = fewest(nf * FINGER["ms_in"], "servo")
        self.device("ms_in", "pfet", width, PAIR_LENGTH, count)
        width, count = fewest(5 * SERVO_CAP_FINGERS, "rows")
        self.device("ms_comp", "pfet", width, 6, count)

        # X: as high as the lowest gate node and the local amplifier's tail allow
        # 40 um at 20 uA, the density of the first drawing; M12x is M12's replica, so the two share
        # one finger width
        width, (count, reserve_count) = fewest_shared([(FINGER["m12"] * round(8 * current / 20e-6), "quad"),
                                                       (FINGER["m12"] * round(8 * reserve / 20e-6), "quad")])
        self.device("m12", "nfet", width, 0.5, count)
        self.device("m12x", "nfet", width, 0.5, reserve_count)
        self.device("mx_sink", "nfet", 2, 1, round(reserve / 5e-6))
        self.device("sx", "nfet", 5, 0.15, 2)
        x_limit = math.inf
        for corner in grid():
            g = corner.vdd - self.table.bias("m1", corner.section, corner.temperature, density)["vgs"]
            m12 = self.op("m12", corner, current, self.width("m12"), 0.5)
            for pair, rail in ((self.op("ma_in", corner, FAST_TAIL / 2, self.width("ma_in"), 0.5),
                                self.op("mpb", corner, FAST_TAIL, self.width("ma_tail"), 1)),
                               (self.op("ms_in", corner, SERVO_TAIL / 2, self.width("ms_in"), PAIR_LENGTH),
                                self.op("mpb", corner, SERVO_TAIL, self.width("ms_tail"), 1))):
                x_limit = min(x_limit, (g - m12["vdsat"] - M12_MARGIN) / corner.vdd,
                              (corner.vdd - rail["vdsat"] - M12_MARGIN - pair["vgs"]) / corner.vdd)
        x_units = math.floor(x_limit * DIVIDER_UNITS)
        if x_units <= CMREF_UNITS:
            raise SystemExit(f"X at {x_units}/{DIVIDER_UNITS} of vdd falls below the CMFB reference")
        self.choices["x_ratio"] = x_units / DIVIDER_UNITS
        self.resistor("rdiv_top", DIVIDER_UNIT, DIVIDER_UNITS - x_units)
        self.resistor("rdiv_mid", DIVIDER_UNIT, x_units - CMREF_UNITS)
        self.resistor("rdiv_bottom", DIVIDER_UNIT, CMREF_UNITS)

        # second stage: M2 from the NMOS rail, M1 at its density
        static = self.static(typical)
        if self.m2_current is None:
            raise ValueError("the design needs M2's current: derive_m2() finds it")
        load_current = self.m2_current
        self.choices["m2_current"] = load_current
        m1_current = load_current + static["fb"] + static["sense"]
        # M1 and its vclamp replica (20 uA at M1's density, below) share one finger width
        m1_nf = max(2, round(m1_current / density * 0.5 / FINGER["m1"]))
        replica_current = 20e-6
        replica_width = FINGER["m1"] * max(1, round(replica_current / density * 0.5 / FINGER["m1"]))
        finger, (count, replica_count) = fewest_shared([(m1_nf * FINGER["m1"], "quad"), (replica_width, "single")])
        self.device("m1", "pfet", finger, 0.5, count)
        self.device("m2", "nfet", 2, 1, round(load_current / 5e-6))

        # Rc: the zero on the output pole, Rc = (1 + CL / Cc) / gm1
        gm1 = self.op("m1", typical, m1_current, self.width("m1"), 0.5)["gm_id"] * m1_current
        rc = (1 + LOAD / self.choices["cc"]) / gm1
        self.choices.update(gm1=gm1, rc_target=rc)
        self.resistor("rc", UNIT, max(1, round(rc / unit)))

        # vclamp replica: M1 scaled to 20 uA at its density, fed from the NMOS rail
        self.device("mrn", "nfet", 2, 1, round(replica_current / 5e-6))
        self.device("mrc", "pfet", finger, 0.5, replica_count)

        # M4 degenerated, mirrored from a 10 uA diode reference over the same drop
        r4_units = max(1, round(LOAD_DROP / current / unit))
        self.resistor("r4", UNIT, r4_units)
        self.resistor("rp4", UNIT, round(r4_units * current / 10e-6))

        # S2 for the full-scale hold current; S1 is widened later for its phase cost
        # four fingers and a two-finger dummy, so that each half's six
        # fingers can share a centroid with the other half's in one row
        s2_finger = max(1.0, math.ceil(s2_width / 4))
        self.device("s2", "nfet", s2_finger, 0.15, 4)
        self.device("s2_dummy", "nfet", s2_finger, 0.15, 2)
        self.device("s1", "nfet", 2, 0.15, 2)
        self.device("s1_dummy", "nfet", 2, 0.15, 1)

        # CMFB, slow beside the main loop
        self.device("mct", "pfet", 4, 1, round(CM_TAIL / RAIL / 4))
        self.device("mc_in", "pfet", 5, 1, 2)
        self.device("mc_load", "nfet", 2, 2, 1)

        # clock generator
        self.device("invn", "nfet", 1, 0.15, 1)
        self.device("invp", "pfet", 2, 0.15, 1)
        self.device("dlyn", "nfet", 0.5, 1, 1)
        self.device("dlyp", "pfet", 1, 1, 1)

        self.size_matching(typical)
        self.size_s1(worst_switch)
        return self.sizes

    def size_s1(self, corner):
        """S1 two fingers wide enough that its resistance costs at most 5 deg at its worst point."""
        for finger in (2, 3, 4, 5, 6, 8):
            self.device("s1", "nfet", finger, 0.15, 2)
            self.device("s1_dummy", "nfet", finger, 0.15, 1)
            bias = self.bias(corner)
            with_switch = self.loop(corner, bias)["dm"]["pm"]
            ideal = self.loop(corner, dict(bias, ron_s1=1.0))["dm"]["pm"]
            if ideal - with_switch <= 5.0:
                break
        self.choices["s1_cost"] = ideal - with_switch

    def reference_room(self, nf):
        """Least margin over the grid of the NMOS that feeds M4's diode reference."""
        least = math.inf
        for corner in grid():
            unit = self.r_unit(UNIT, corner)
            current = self.choices["track_current"]
            ratio = current / 10e-6
            drop = 10e-6 * series_parallel(unit, self.sizes["resistors"]["rp4"]["series"], 1)
            diode = self.op("m4", corner, 10e-6, max(1, round(nf / ratio)) * FINGER["m4"], 8)
            sink = self.op("mbn", corner, 10e-6, self.width("mb3"), 1)
            least = min(least, corner.vdd - drop - diode["vgs"] - sink["vdsat"])
        return least

    def size_matching(self, corner):
        """Areas of the sink and M4 from the offset allocation."""
        static = self.static(corner)
        current = self.choices["track_current"]
        sink = current + static["total"]
        x = self.choices["x_ratio"] * corner.vdd
        unit = self.r_unit(UNIT, corner)

        # sink degeneration: the largest drop that leaves the sink saturated, then the most units up to 24
        limit = 0.35 * x
        options = [(series, parallel) for series in range(1, 7) for parallel in range(1, 25)
                   if series * parallel <= 24 and sink * series_parallel(unit, series, parallel) <= limit]
        series, parallel = max(options, key=lambda item: (round(series_parallel(unit, *item) / 50), item[0] * item[1]))
        drop = sink * series_parallel(unit, series, parallel)
        self.resistor("rsink", UNIT, series, parallel)
        r_sigma = resistor_sigma(UNIT, series, parallel)
        for nf in range(8, 161, 4):
            g = self.op("msink", corner, sink, nf * FINGER["msink"], 4)["gm_id"]
            sigma_vt = threshold_sigma("nfet_01v8", FINGER["msink"], 4) / math.sqrt(nf)
            relative = degenerated_mismatch(g, sigma_vt, drop, r_sigma)
            if self.choices["r1"] * math.sqrt(2) * sink * relative <= ALLOCATION["sink"]:
                break
        width, count = fewest(nf * FINGER["msink"], "sink")
        self.device("msink", "nfet", width, 4, count)

        # M4 over its degeneration, with the VDSAT that G leaves it
        drop = current * series_parallel(unit, self.sizes["resistors"]["r4"]["series"], 1)
        r_sigma = resistor_sigma(UNIT, self.sizes["resistors"]["r4"]["series"], 1)
        for nf in range(4, 129, 2):
            point = self.op("m4", corner, current, nf * FINGER["m4"], 8)
            g = point["gm_id"]
            sigma_vt = threshold_sigma("pfet_01v8", FINGER["m4"], 8) / math.sqrt(nf)
            relative = degenerated_mismatch(g, sigma_vt, drop, r_sigma)
            if (point["vdsat"] <= LOAD_SATURATION
                    and self.choices["r1"] * math.sqrt(2) * current * relative <= ALLOCATION["load"]
                    and self.reference_room(nf) > M12_MARGIN):
                break
        # M4 and its diode keep the 5 um fingers of the search: the layout draws them in three rows of a
        # hand-made order for these counts
        self.device("m4", "pfet", FINGER["m4"], 8, nf)
        self.device("mp4", "pfet", FINGER["m4"], 8, max(1, round(nf * 10e-6 / current)))

    # predictions
    def static(self, corner):
        """Static currents into one X node: through 2R1, through R1, and the sense load on M1."""
        unit = self.r_unit(UNIT, corner)
        r1 = R1_UNITS * unit
        x = self.choices["x_ratio"] * corner.vdd
        vocm = self.choices["vocm_ratio"] * corner.vdd
        sense_unit = self.r_unit(SENSE_UNIT, corner)
        sense = vocm / (SENSE_TOP_UNITS * sense_unit + 2 * SENSE_BOTTOM_UNITS * sense_unit)
        into_x = (corner.vdd / 2 - x) / (2 * r1)
        fb = (vocm - x) / r1
        return {"in": into_x, "fb": fb, "sense": sense, "total": into_x + fb, "x": x, "vocm": vocm,
                "r1": r1}

    def bias(self, corner):
        """Node voltages, branch currents and saturation margins predicted at one corner."""
        vdd, section, temperature = corner.vdd, corner.section, corner.temperature
        scale = corner.ibias / IBIAS
        static = self.static(corner)
        x, vocm = static["x"], static["vocm"]
        sizes = self.sizes["devices"]

        def op(probe, name, current):
            size = sizes[name]
            return self.table.bias(probe, section, temperature, current / (size["w"] * size["nf"] / size["l"]))

        m4_current = self.choices["track_current"] * scale
        sink = m4_current + static["total"]
        m2_current = self.choices["m2_current"] * scale
        m1_current = m2_current + static["fb"] + static["sense"]
        m1 = op("m1", "m1", m1_current)
        g = vdd - m1["vgs"]
        m12 = op("m12", "m12", m4_current)
        b = x + m12["vgs"]
        rsink = self.sizes["resistors"]["rsink"]
        drop = sink * series_parallel(self.r_unit(UNIT, corner), rsink["series"], rsink["parallel"])
        msink = op("msink", "msink", sink)
        vcntl = drop + msink["vgs"]
        m4 = op("m4", "m4", m4_current)
        load_drop = m4_current * series_parallel(self.r_unit(UNIT, corner), self.sizes["resistors"]["r4"]["series"], 1)
        m2 = op("mbn", "m2", m2_current)
        replica = op("m1", "mrc", 20e-6 * scale)
        vclamp = vdd - replica["vgs"]
        pair = op("ma_in", "ma_in", FAST_TAIL * scale / 2)
        local_tail = x + pair["vgs"]
        load = op("ma_load", "ma_load", FAST_TAIL * scale / 2)
        mpb = op("mpb", "ma_tail", FAST_TAIL * scale)
        servo_pair = op("ms_in", "ms_in", SERVO_TAIL * scale / 2)
        servo_tail = x + servo_pair["vgs"]
        servo_load = op("ms_load", "ms_load", SERVO_TAIL * scale / 2)
        servo_rail = op("mpb", "ms_tail", SERVO_TAIL * scale)
        cm_rail = op("mpb", "mct", CM_TAIL * scale)
        cm_pair = op("mc_in", "mc_in", CM_TAIL * scale / 2)
        vcmref = CMREF_UNITS / DIVIDER_UNITS * vdd
        cm_tail = vcmref + cm_pair["vgs"]
        cm_load = op("mc_load", "mc_load", CM_TAIL * scale / 2)
        s1_level, s2_level = g, vclamp
        s1 = sizes["s1"]
        s2 = sizes["s2"]
        ron_s1 = self.table.switch_resistance(section, temperature, vdd, s1_level) / (s1["w"] * s1["nf"])
        ron_s2 = self.table.switch_resistance(section, temperature, vdd, s2_level) / (s2["w"] * s2["nf"])
        swing = 2 * INPUT_AMPLITUDE / (2 * static["r1"])
        hold_m12 = (m4_current + self.choices["reserve_current"] * scale) * MIRROR_TOLERANCE - swing
        margins = {
            "m12": (g - x) - m12["vdsat"],
            "sink": (x - drop) - msink["vdsat"],
            "m4": (vdd - load_drop - g) - m4["vdsat"],
            "m4_reference": vdd - load_drop - m4["vgs"] - op("mbn", "mb3", 10e-6 * scale)["vdsat"],
            "m1": (vdd - (vocm + OUTPUT_AMPLITUDE)) - m1["vdsat"],
            "m2": (vocm - OUTPUT_AMPLITUDE) - m2["vdsat"],
            "local_in": (local_tail - b) - pair["vdsat"],
            "local_tail": (vdd - local_tail) - mpb["vdsat"],
            "local_load": b - load["vdsat"],
            "servo_tail": (vdd - servo_tail) - servo_rail["vdsat"],
            "servo_in": (servo_tail - x) - servo_pair["vdsat"],
            "servo_load": x - servo_load["vdsat"],
            "cm_tail": (vdd - cm_tail) - cm_rail["vdsat"],
            "cm_in": (cm_tail - vcntl) - cm_pair["vdsat"],
            "cm_load": vcntl - cm_load["vdsat"],
        }
        return {"g": g, "x": x, "b": b, "vcntl": vcntl, "vclamp": vclamp, "vocm": vocm,
                "sink_drop": drop, "load_drop": load_drop, "m1_current": m1_current, "m12_current": m4_current,
                "sink_current": sink, "m2_current": m2_current, "hold_m12": hold_m12,
                "ron_s1": ron_s1, "ron_s2": ron_s2, "s1_overdrive": vdd - g - self.table.switch_threshold(section, temperature, g),
                "swing": swing, "margins": margins, "points": {"m1": m1, "m12": m12, "msink": msink,
                                                               "m4": m4, "m2": m2, "pair": pair, "load": load,
                                                               "servo_pair": servo_pair, "servo_load": servo_load,
                                                               "cm_pair": cm_pair}}


    # small-signal loop models
    def small_signal(self, corner, bias, rc_scale=1.0, cc_scale=1.0):
        sizes = self.sizes["devices"]
        points = bias["points"]
        static = self.static(corner)
        unit = self.r_unit(UNIT, corner)
        cc = self.sizes["capacitors"]["cc"]["count"] * self.table.mim(corner.passives, corner.temperature)
        rc = self.sizes["resistors"]["rc"]["series"] * unit

        def area(name):
            size = sizes[name]
            return size["w"] * size["nf"] * size["l"]

        def junction(*names):
            return sum(0.8e-15 * self.width(name) for name in names)

        gm1 = points["m1"]["gm_id"] * bias["m1_current"]
        gm12 = points["m12"]["gm_id"] * bias["m12_current"]
        scale = corner.ibias / IBIAS
        tail = FAST_TAIL * scale
        gm_a = points["pair"]["gm_id"] * tail / 2
        gm_c = points["cm_pair"]["gm_id"] * CM_TAIL * scale / 2
        sense_unit = self.r_unit(SENSE_UNIT, corner)
        msink = points["msink"]
        rsink = self.sizes["resistors"]["rsink"]
        rs = series_parallel(unit, rsink["series"], rsink["parallel"])
        gm_sink = msink["gm_id"] * bias["sink_current"]
        return {
            "r1": static["r1"], "r2r1": 2 * static["r1"], "rc": rc * rc_scale, "cc": max(cc * cc_scale, 1e-16),
            "gm1": gm1, "gds_out": (points["m1"]["gds_id"] * bias["m1_current"]
                                    + points["m2"]["gds_id"] * bias["m2_current"]),
            "sense": SENSE_TOP_UNITS * sense_unit, "sense_cm": (SENSE_TOP_UNITS + 2 * SENSE_BOTTOM_UNITS) * sense_unit,
            "sense_ratio": self.choices["sense_ratio"],
            "c_out": LOAD + junction("m1", "m2") + 0.1 * cc,
            "c_gate": points["m1"]["cgg_per_um2"] * area("m1") + junction("s1", "s1_dummy", "s1_dummy"),
            "c_miller": 0.25e-15 * self.width("m1"),
            "ron_s1": bias["ron_s1"],
            "c_drain": junction("m4", "m12", "s1", "s2", "s2_dummy", "s2_dummy"),
            "g_drain": points["m4"]["gds_id"] * bias["m12_current"]
            / (1 + points["m4"]["gm_id"] * bias["load_drop"]),
            "gm12": gm12, "gmb12": 0.2 * gm12, "gds12": points["m12"]["gds_id"] * bias["m12_current"],
            "c_gs12": points["m12"]["cgg_per_um2"] * area("m12"),
            "c_x": (points["pair"]["cgg_per_um2"] * area("ma_in") + junction("msink", "m12", "sx", "ma_in")
                    + 0.5 * 0.05e-15 * 3 * R1_UNITS * 57),
            "g_sink": msink["gds_id"] * bias["sink_current"] / (1 + gm_sink * rs),
            "gm_a": gm_a, "g_b": (points["pair"]["gds_id"] + points["load"]["gds_id"]) * tail / 2,
            "c_b": junction("ma_in", "ma_load"),
            "gm_mirror": points["load"]["gm_id"] * tail / 2,
            "c_mirror": 2 * points["load"]["cgg_per_um2"] * area("ma_load") + junction("ma_in", "ma_load"),
            "gm_c": gm_c, "g_cntl": 2 * points["cm_pair"]["gds_id"] * CM_TAIL * scale / 2,
            "gm_sink": gm_sink / (1 + gm_sink * rs), "c_cntl": 2 * msink["cgg_per_um2"] * area("msink"),
        }

    def half(self, network, p, out, gate="b", amplifier="b", source="0"):
        """One half of the TIA in track, from X to the output node out; R1 is added by the caller.
        The local amplifier drives node amplifier, and M12's gate is on node gate; 2R1 runs from X to
        node source, the input."""
        network.resistor("x", source, p["r2r1"])
        network.element("x", "0", p["g_sink"], p["c_x"])
        network.vccs("d", "x", p["gm12"], gate, "x")
        network.vccs("d", "x", p["gmb12"], "0", "x")
        network.element("d", "x", p["gds12"])
        network.element(gate, "x", 0.0, p["c_gs12"])
        # half of the pair's current reaches the output directly, half through the mirror's pole
        network.vccs("0", amplifier, p["gm_a"] / 2, "0", "x")
        network.vccs("0", "m", p["gm_a"] / 2, "x", "0")
        network.element("m", "0", p["gm_mirror"], p["c_mirror"])
        network.vccs(amplifier, "0", p["gm_mirror"], "m")
        network.element(amplifier, "0", p["g_b"], p["c_b"])
        network.element("d", "0", p["g_drain"], p["c_drain"])
        network.resistor("d", "g", p["ron_s1"])
        network.element("g", "0", 0.0, p["c_gate"])
        network.element("g", out, 0.0, p["c_miller"])
        network.resistor("g", "c", p["rc"])
        network.element("c", out, 0.0, p["cc"])
        network.vccs("0", out, p["gm1"], "0", "g")
        network.element(out, "0", p["gds_out"], p["c_out"])

    def loop_dm(self, p, frequencies):
        def build(volts, amps):
            network = Network()
            network.voltage("f", "r", volts)
            network.current("r", amps)
            self.half(network, p, "r")
            network.resistor("r", "0", p["sense"])
            network.resistor("f", "x", p["r1"])
            return network
        return tian(build, frequencies)

    def loop_cm(self, p, frequencies):
        def build(volts, amps):
            network = Network()
            network.voltage("f", "r", volts)
            network.current("r", amps)
            self.half(network, p, "o")
            network.resistor("o", "0", p["sense_cm"])
            network.resistor("o", "x", p["r1"])
            network.vccs("x", "0", p["gm_sink"], "f")
            network.element("f", "0", 0.0, p["c_cntl"] / 2)
            network.vccs("0", "r", p["gm_c"] * p["sense_ratio"] / 2, "0", "o")
            network.element("r", "0", p["g_cntl"] / 2, 0.2e-12)
            return network
        return tian(build, frequencies)

    def loop_local(self, p, frequencies, common=False):
        """The local loop of X, broken between the local amplifier and M12's gate, with the main loop
        closed; in common mode the CMFB acts on the sinks at the same time."""
        def build(volts, amps):
            network = Network()
            network.voltage("f", "r", volts)
            network.current("r", amps)
            self.half(network, p, "o", gate="f", amplifier="r")
            network.resistor("o", "x", p["r1"])
            if common:
                network.resistor("o", "0", p["sense_cm"])
                network.vccs("x", "0", p["gm_sink"], "c")
                network.element("c", "0", p["g_cntl"] / 2, p["c_cntl"] / 2)
                network.vccs("0", "c", p["gm_c"] * p["sense_ratio"] / 2, "0", "o")
            else:
                network.resistor("o", "0", p["sense"])
            return network
        return tian(build, frequencies)

    def loop(self, corner, bias, **changes):
        p = self.small_signal(corner, bias, **changes)
        frequencies = np.logspace(3, 9.5, 261)
        dm_gains = self.loop_dm(p, frequencies)
        cm_gains = self.loop_cm(p, frequencies)
        dm = margins(frequencies, dm_gains)
        dm["gain_fin"] = gain_at(frequencies, dm_gains, INPUT_FREQUENCY)
        cm = margins(frequencies, cm_gains)
        local = min((margins(frequencies, self.loop_local(p, frequencies, common)) for common in (False, True)),
                    key=lambda result: result["pm"])
        a = p["cc"] / (p["cc"] + p["c_gate"])
        poles = {"first_stage": p["g_drain"] / (2 * math.pi * p["cc"] * p["gm1"] / (p["gds_out"] + 1 / p["r1"] + 1 / p["sense"])),
                 "input_node": (p["gm12"] + 1 / p["r1"] + 1 / p["r2r1"]) / (2 * math.pi * p["c_x"]),
                 "output": p["gm1"] * p["cc"] / (2 * math.pi * (p["c_out"] * (p["cc"] + p["c_gate"]) + p["cc"] * p["c_gate"])),
                 "zero": 1 / (2 * math.pi * p["cc"] * (p["rc"] - 1 / p["gm1"])),
                 "s1": 1 / (2 * math.pi * p["ron_s1"] * p["c_drain"])}
        return {"dm": dm, "cm": cm, "local": local, "poles": poles, "a": a, "p": p}

    def settling(self, corner, bias, loop):
        """Settling of the settle bench's full-scale step (0.6 V a side at the output): the falling
        output slews at M2's current into the load and Cc until the error is what the loop can follow
        (slew rate times 1 / (2 pi fu)), then settles linearly from there to 0.1 % of the step. The
        linear part is the step response of the closed differential half (the loop model's network with
        2R1 driven from the input), so that the output pole and the Rc zero are in it."""
        p = loop["p"]
        network = Network()
        network.voltage("in", "0", 1.0)
        self.half(network, p, "o", source="in")
        network.resistor("o", "x", p["r1"])
        network.resistor("o", "0", p["sense"])
        times, values = step_response(network, "o", 0.05e-9, 2e-6)
        step = 2 * OUTPUT_AMPLITUDE
        rate = bias["m2_current"] / (LOAD + p["cc"])
        follow = rate / (2 * math.pi * loop["dm"]["fu"])
        if follow >= step:
            return settling_time(times, values, SETTLE_BAND)
        return (step - follow) / rate + settling_time(times, values, SETTLE_BAND * step / follow)

    # budgets
    def offset_terms(self, corner):
        bias = self.bias(corner)
        static = self.static(corner)
        sizes = self.sizes["devices"]
        unit = self.r_unit(UNIT, corner)
        rsink = self.sizes["resistors"]["rsink"]
        drop = bias["sink_drop"]
        g = bias["points"]["msink"]["gm_id"]
        sink = sizes["msink"]
        sigma_vt = threshold_sigma("nfet_01v8", sink["w"], sink["l"]) / math.sqrt(sink["nf"])
        r_sigma = resistor_sigma(UNIT, rsink["series"], rsink["parallel"])
        relative = degenerated_mismatch(g, sigma_vt, drop, r_sigma)
        r1 = static["r1"]
        terms = {"sink": r1 * math.sqrt(2) * bias["sink_current"] * relative}
        load = sizes["m4"]
        sigma_vt = threshold_sigma("pfet_01v8", load["w"], load["l"]) / math.sqrt(load["nf"])
        g = bias["points"]["m4"]["gm_id"]
        drop = bias["load_drop"]
        r_sigma = resistor_sigma(UNIT, self.sizes["resistors"]["r4"]["series"], 1)
        relative = degenerated_mismatch(g, sigma_vt, drop, r_sigma)
        terms["load"] = r1 * math.sqrt(2) * bias["m12_current"] * relative
        pair, local = sizes["ms_in"], sizes["ms_load"]
        sigma_in = threshold_sigma("pfet_01v8", pair["w"], pair["l"]) / math.sqrt(pair["nf"])
        sigma_load = threshold_sigma("nfet_01v8", local["w"], local["l"]) / math.sqrt(local["nf"])
        ratio = bias["points"]["servo_load"]["gm_id"] / bias["points"]["servo_pair"]["gm_id"]
        terms["input"] = 1.5 * math.sqrt(2) * math.sqrt(2) * math.hypot(sigma_in, ratio * sigma_load)
        terms["r1"] = (static["vocm"] - static["x"]) * math.sqrt(2) * resistor_sigma(UNIT, R1_UNITS, 1)
        terms["r2r1"] = (corner.vdd / 2 - static["x"]) / 2 * math.sqrt(2) * resistor_sigma(UNIT, 2 * R1_UNITS, 1)
        s1 = sizes["s1"]
        charge_sigma = s1["w"] * s1["l"] * 8.33e-15 * threshold_sigma("nfet_01v8", s1["w"], s1["l"]) / math.sqrt(s1["nf"])
        terms["pedestal"] = math.sqrt(2) * charge_sigma / 2 / self.choices["cc"]
        terms["total"] = math.sqrt(sum(value ** 2 for value in terms.values()))
        return terms

    def hold(self, corner, bias, loop, cc_scale=1.0, load_scale=1.0):
        """Hold-mode errors of the differential output.

        X sees Zin(s) = 1 / (gm (1 + A(s)) + G) with the local amplifier A(s) = A0 / (1 + s / wp), which
        is Z0 (1 + s / wp) / (1 + s / w1): its step response falls from 1 / (gm + G) to Z0 at the rate w1.
        The held output follows X through R1, attenuated by 1 + a gm1 R1.
        """
        p = loop["p"]
        a = loop["a"]
        gm1 = p["gm1"] * (1 if load_scale == 1 else self.gm1_scaled(corner, bias, load_scale))
        hold_current = bias["m12_current"] + self.choices["reserve_current"] * corner.ibias / IBIAS
        gm = bias["points"]["m12"]["gm_id"] * hold_current
        conductance = 1 / p["r1"] + 1 / p["r2r1"]
        gain = p["gm_a"] / p["g_b"]
        pole = p["g_b"] / (p["c_b"] + p["c_gs12"])
        z0 = 1 / (gm * (1 + gain) + conductance)
        rate = pole * (gm * (1 + gain) + conductance) / (gm + conductance)

        def step(time):
            return z0 * (1 + (rate / pole - 1) * math.exp(-rate * time))

        def ramp(time):
            return z0 * (time + (rate / pole - 1) * (1 - math.exp(-rate * time)) / rate)

        attenuation = 1 + a * gm1 * p["r1"]
        isolation = 2 * bias["swing"] * step(400e-9) / attenuation
        slope = RAMP / p["r2r1"]
        ramp_drift = 2 * slope * (ramp(510e-9) - ramp(10e-9)) / attenuation
        s1, dummy = self.sizes["devices"]["s1"], self.sizes["devices"]["s1_dummy"]
        leak_width = s1["w"] * s1["nf"] + dummy["w"] * dummy["nf"]
        leakage = self.table.switch_leakage(corner.section, corner.temperature, bias["g"]) * leak_width
        cc = p["cc"] * cc_scale
        sag = droop(leakage, HOLD_TIME, cc)
        # the drift bench reads the differential output: common leakage cancels but for its mismatch
        drift = ramp_drift + 0.1 * sag
        feedthrough = bias["swing"] * z0 / attenuation
        vgs = corner.vdd - bias["g"]
        vth = self.table.switch_threshold(corner.section, corner.temperature, bias["g"])
        charge = s1["w"] * s1["nf"] * s1["l"] * 8.33e-15 * max(vgs - vth, 0) / 2
        pedestal = charge / (cc + p["c_gate"])
        return {"z_in": z0, "z_fast": 1 / (gm + conductance), "settle_rate": rate, "feedthrough": feedthrough,
                "isolation": isolation, "droop": sag, "leakage": leakage, "drift": drift,
                "pedestal_plain": pedestal, "pedestal": 0.02 * pedestal, "attenuation": attenuation}

    def gm1_scaled(self, corner, bias, load_scale):
        static = self.static(corner)
        current = bias["m2_current"] * load_scale + static["fb"] + static["sense"]
        size = self.sizes["devices"]["m1"]
        point = self.table.bias("m1", corner.section, corner.temperature,
                                current / (size["w"] * size["nf"] / size["l"]))
        return point["gm_id"] * current / (bias["points"]["m1"]["gm_id"] * bias["m1_current"])

    def supply(self, corner, bias):
        scale = corner.ibias / IBIAS
        divider = corner.vdd / (DIVIDER_UNITS * self.r_unit(DIVIDER_UNIT, corner))
        branches = {
            "second stage": 2 * bias["m1_current"],
            "first stage": 2 * bias["m12_current"],
            "hold reserve": 2 * self.choices["reserve_current"] * scale,
            "bias rails": 4 * 10e-6 * scale,
            "vclamp replica": 20e-6 * scale,
            "local amplifiers and CMFB": (2 * FAST_TAIL + 2 * SERVO_TAIL + CM_TAIL) * scale,
            "reference divider": divider,
            "clock generator": 2e-6,
            "ibias": corner.ibias,
        }
        branches["total"] = sum(branches.values())
        return branches

    def distortion(self, corner, bias, loop):
        """Open-loop HD of the second stage at full swing, over the loop gain at fin."""
        static = self.static(corner)
        size = self.sizes["devices"]["m1"]
        ratio = size["w"] * size["nf"] / size["l"]
        phase = np.arange(64) * 2 * math.pi / 64
        gates = []
        for sign in (1, -1):
            vout = static["vocm"] + sign * OUTPUT_AMPLITUDE * np.sin(phase)
            current = bias["m2_current"] + (vout - static["x"]) / static["r1"] + vout / loop["p"]["sense"]
            gates.append([self.table.bias("m1", corner.section, corner.temperature, value / ratio)["vgs"]
                          for value in current])
        spectrum = np.abs(np.fft.rfft(np.array(gates[0]) - np.array(gates[1])))
        harmonics = math.sqrt(sum(spectrum[h] ** 2 for h in range(2, 11)))
        open_loop = 20 * math.log10(harmonics / spectrum[1])
        return {"open_loop_db": open_loop, "thd_db": open_loop - loop["dm"]["gain_fin"]}


def rounded(value, digits=4):
    if isinstance(value, dict):
        return {key: rounded(item, digits) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [rounded(item, digits) for item in value]
    if isinstance(value, float):
        if value == 0 or not math.isfinite(value):
            return value
        return float(f"{value:.{digits}g}")
    return value


def table_text(title, header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    lines = [f"\n{title}", "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)),
             "  ".join("-" * width for width in widths)]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines)


def mv(value):
    return f"{value * 1e3:.1f}"


def ua(value):
    return f"{value * 1e6:.1f}"


def report(design, corners, cross):
    out = []
    names = design.names
    out.append(f"Sections by their threshold shifts: typical {names.typical}, slow {names.slow}, "
               f"fast {names.fast}, slow NMOS with fast PMOS {names.slow_n_fast_p}, "
               f"fast NMOS with slow PMOS {names.fast_n_slow_p}")

    # sizes
    rows = [(name, size["model"], size["w"], size["l"], size["nf"], round(size["w"] * size["nf"], 2))
            for name, size in design.sizes["devices"].items()]
    out.append(table_text("Transistors (every finger is one kit device)",
                          ("device", "model", "W/finger um", "L um", "fingers", "W total um"), rows))
    typical = corners[0]
    rows = []
    for name, size in design.sizes["resistors"].items():
        unit = f"{size['w']}/{size['l']:g}"
        ohms = series_parallel(design.r_unit(unit, typical), size["series"], size["parallel"])
        rows.append((name, unit, size["series"], size["parallel"], f"{ohms / 1e3:.2f}"))
    out.append(table_text("Resistors (res_high_po units W/L um)",
                          ("resistor", "unit", "series", "parallel", "kohm at tt"), rows))
    cc = design.sizes["capacitors"]["cc"]
    out.append(f"\nCc: {cc['count']} cap_mim_m3_1 units of {cc['w']} x {cc['l']} um, "
               f"{design.choices['cc'] * 1e12:.3f} pF at tt")
    choices = design.choices
    out.append(table_text("Design values", ("quantity", "value"), [
        ("R1", f"{choices['r1'] / 1e3:.2f} kohm"),
        ("fu = 1 / (2 pi R1 Cc) at tt", f"{1 / (2 * math.pi * choices['r1'] * choices['cc']) / 1e6:.2f} MHz"),
        ("M1 current density", f"{choices['m1_density'] * 1e6:.2f} uA per W/L"),
        ("gm1 at tt", f"{choices['gm1'] * 1e3:.3f} mS"),
        ("Rc target (1 + CL/Cc)/gm1", f"{choices['rc_target'] / 1e3:.2f} kohm"),
        ("X = vxref", f"{choices['x_ratio']:.3f} vdd"),
        ("output common mode", f"{choices['vocm_ratio']:.3f} vdd"),
        ("current of M4 and M12", f"{ua(choices['track_current'])} uA"),
        ("reserve current of M12x", f"{ua(choices['reserve_current'])} uA (M12 and M12x need {ua(choices['hold_need'])})"),
        ("S2 width for 0.2 V at full scale", f"{choices['s2_width']:.2f} um"),
        ("phase that S1 costs at its worst point", f"{choices['s1_cost']:.1f} deg (at most 5)")]))

    everything = corners + cross
    biases = {corner.name: design.bias(corner) for corner in everything}
    loops = {corner.name: design.loop(corner, biases[corner.name]) for corner in everything}

    # H and DC loop gain at tt
    p = loops[typical.name]["p"]
    h = transresistance(1 / p["g_drain"], p["gm1"], 1 / p["gds_out"], [p["r1"], p["sense"]])
    out.append(f"\nTransresistance H = rds4 gm1 (rds1 || R1 || sense) at tt: {h / 1e6:.1f} Mohm, "
               f"H/R1 = {20 * math.log10(h / p['r1']):.1f} dB (target at least 60 dB)")

    # headroom
    keys = ("m12", "sink", "m4", "m4_reference", "local_in", "local_load", "local_tail", "servo_tail",
            "servo_in", "servo_load", "cm_tail", "cm_in", "cm_load", "m1", "m2")
    rows = []
    for corner in everything:
        bias = biases[corner.name]
        rows.append((corner.name, mv(bias["g"]), mv(bias["x"]), mv(bias["g"] - bias["x"]),
                     *(mv(bias["margins"][key]) for key in keys[:3]), ua(bias["hold_m12"]),
                     ua(bias["hold_m12"] - HOLD_MARGIN)))
    out.append(table_text("First-stage headroom stack (mV) and the least current of M12 and M12x in hold after a "
                          "full-scale input change (uA); margins are VDS - VDSAT",
                          ("corner", "G", "X", "G-X", "M12 margin", "sink margin", "M4 margin",
                           "M12+M12x hold uA", "over 10 uA"), rows))
    full = grid()
    grid_biases = [(corner, design.bias(corner)) for corner in full]
    rows = []
    for key in keys:
        values = [{"corner": corner.name, "value": bias["margins"][key]} for corner, bias in grid_biases]
        least = worst(values, "value")
        rows.append((key, mv(least["value"]), least["corner"], "met" if least["value"] > 0 else "NOT MET"))
    values = [{"corner": corner.name, "value": bias["hold_m12"] - HOLD_MARGIN} for corner, bias in grid_biases]
    least = worst(values, "value")
    rows.append(("M12 hold current over 10 uA", ua(least["value"]) + " uA", least["corner"],
                 "met" if least["value"] >= 0 else "NOT MET"))
    out.append(table_text("Least saturation margin over the grid (5 sections x 3 temperatures x 3 supplies x 3 passives)",
                          ("branch", "least mV", "where", ""), rows))

    # switches over the grid
    rows = []
    for section in SECTIONS:
        for temperature in TEMPERATURES:
            for vdd in SUPPLIES:
                corner = Corner(f"{section} {temperature}C {vdd}V", section, temperature, vdd)
                bias = design.bias(corner)
                rows.append((corner.name, mv(bias["g"]), mv(bias["s1_overdrive"]),
                             f"{bias['ron_s1'] / 1e3:.2f}", f"{bias['ron_s2'] / 1e3:.2f}",
                             mv(bias["swing"] * bias["ron_s2"])))
    out.append(table_text("S1 overdrive and on-resistance, S2 on-resistance and its drop at the full-scale hold current",
                          ("point", "G mV", "S1 overdrive mV", "S1 kohm", "S2 kohm", "S2 drop mV"), rows))

    # loop model
    rows = []
    for corner in everything:
        loop = loops[corner.name]
        target = PM_CORNER if corner in corners else PM_CROSSING
        poles = loop["poles"]
        rows.append((corner.name, f"{poles['first_stage']:.0f}", f"{poles['input_node'] / 1e6:.1f}",
                     f"{loop['p']['c_gate'] * 1e15:.0f}", f"{loop['p']['ron_s1'] / 1e3:.2f}",
                     f"{poles['output'] / 1e6:.1f}", f"{poles['zero'] / 1e6:.1f}",
                     f"{loop['dm']['dc_db']:.1f}", f"{loop['dm']['fu'] / 1e6:.2f}", f"{loop['dm']['pm']:.1f}",
                     f"{loop['dm']['pm'] - target:+.1f}", f"{loop['dm']['gain_fin']:.1f}",
                     f"{loop['cm']['fu'] / 1e6:.2f}", f"{loop['cm']['pm']:.1f}", f"{loop['cm']['pm'] - PM_CM:+.1f}",
                     f"{loop['local']['fu'] / 1e6:.2f}", f"{loop['local']['pm']:.1f}"))
    out.append(table_text("Loop model: poles (Hz, MHz), CG (fF), S1 (kohm); differential loop (dB, MHz, deg) and its "
                          "margin against 62 deg at corners and 55 deg at crossings; CMFB loop against 45 deg; the local loop of X",
                          ("corner", "first Hz", "X MHz", "CG fF", "S1 k", "out MHz", "Rc zero MHz", "DC dB",
                           "fu MHz", "PM", "margin", "T(fin) dB", "cm fu MHz", "cm PM", "cm margin", "X loop MHz",
                           "X loop PM"), rows))

    # settling
    rows = []
    error = design.choices.get("settle_error", 1.0)
    settles = {}
    for corner in everything:
        loop = loops[corner.name]
        model = design.settling(corner, biases[corner.name], loop)
        extracted = model * error * extraction_shift(corner.name, "settle")
        limit = SETTLE_CORNER if corner in corners else SETTLE_CROSSING
        settles[corner.name] = model
        rows.append((corner.name, f"{model * 1e9:.0f}", f"{model * error * 1e9:.0f}",
                     f"{extraction_shift(corner.name, 'settle'):.3f}", f"{extracted * 1e9:.0f}",
                     f"{(limit - extracted) * 1e9:+.0f}"))
    out.append(table_text(
        "Settling of a full-scale step to 0.1 %: the falling output slews at M2's current into the load and Cc, "
        "then the closed half settles linearly (settling()); times the model's error against the settle bench "
        f"({error:.3f}), then the extraction's ratio (make assembled), against {SETTLE_CORNER * 1e9:.0f} ns at "
        f"corners and {SETTLE_CROSSING * 1e9:.0f} ns at crossings",
        ("corner", "model ns", "schematic ns", "extraction ratio", "extracted ns", "margin"), rows))

    # CMFB input range
    rows = []
    for corner in everything:
        bias = biases[corner.name]
        rows.append((corner.name, mv(CMREF_UNITS / DIVIDER_UNITS * corner.vdd), mv(bias["margins"]["cm_tail"]),
                     mv(bias["margins"]["cm_in"]), mv(bias["margins"]["cm_load"]), mv(bias["vcntl"])))
    out.append(table_text("CMFB input range: vs = vcmref, margins (mV) of its tail, input pair and load",
                          ("corner", "vs mV", "tail", "pair", "load", "vcntl mV"), rows))

    # offset budget
    terms = design.offset_terms(typical)
    rows = [(name, f"{value * 1e3:.3f}") for name, value in terms.items()]
    rows.append(("3 sigma", f"{3 * terms['total'] * 1e3:.2f} (target at most {OFFSET_3SIGMA * 1e3:g})"))
    out.append(table_text("Offset budget at tt, one sigma of the differential output (mV), Pelgrom from the kit's "
                          "mismatch constants", ("term", "mV"), rows))

    # hold
    rows = []
    holds = {}
    for corner in everything:
        hold = design.hold(corner, biases[corner.name], loops[corner.name])
        holds[corner.name] = hold
        rows.append((corner.name, f"{hold['z_in']:.1f}", f"{hold['z_fast']:.0f}",
                     f"{1e9 / hold['settle_rate']:.0f}", f"{hold['feedthrough'] * 1e3:.3f}",
                     f"{(FEEDTHROUGH_LIMIT - hold['feedthrough']) * 1e3:+.3f}", f"{hold['isolation'] * 1e3:.3f}",
                     f"{hold['leakage'] * 1e12:.2f}",
                     f"{hold['droop'] * 1e3:.4f}", f"{(DROOP_LIMIT - hold['droop']) * 1e3:+.3f}",
                     f"{hold['drift'] * 1e3:.4f}", f"{hold['pedestal_plain'] * 1e3:.2f}",
                     f"{hold['pedestal'] * 1e3:.3f}", f"{(PEDESTAL_LIMIT - hold['pedestal']) * 1e3:+.3f}"))
    out.append(table_text("Hold: input resistance of X at DC and at once (ohm) and the time it takes between them "
                          "(ns); feedthrough of a full-scale input change at DC and 400 ns after it (differential); "
                          "leakage (pA), droop over 500 ns, drift of the differential output with the input "
                          "ramping; pedestal per side without and with the dummy (mV)",
                          ("corner", "Zin", "Zin at once", "tau ns", "feedthrough", "margin", "isolation",
                           "leak pA", "droop", "margin", "drift", "pedestal bare", "pedestal", "margin"), rows))

    # supply
    rows = []
    branches = None
    for corner in everything:
        supply = design.supply(corner, biases[corner.name])
        branches = [key for key in supply if key != "total"]
        rows.append((corner.name, *(ua(supply[key]) for key in branches), ua(supply["total"]),
                     ua(SUPPLY_TARGET - supply["total"])))
    out.append(table_text("Supply current by branch (uA), average over a clock period, ibias included",
                          ("corner", *branches, "total", "margin to 500"), rows))

    # distortion
    rows = []
    distortions = {}
    for corner in corners:
        result = design.distortion(corner, biases[corner.name], loops[corner.name])
        distortions[corner.name] = result
        rows.append((corner.name, f"{result['open_loop_db']:.1f}", f"{loops[corner.name]['dm']['gain_fin']:.1f}",
                     f"{result['thd_db']:.1f}", f"{-60 - result['thd_db']:+.1f}"))
    out.append(table_text("Hold THD: open-loop HD of the second stage at 1.2 Vppd over the loop gain at fin (dB); the "
                          "kit's res_high_po has no voltage coefficient, so 6 dB of the margin is kept for it",
                          ("corner", "open loop", "T(fin)", "THD", "margin to -60"), rows))

    # faults
    rows = []
    faults = predict_faults(design, corners, biases)
    for name, result in faults.items():
        rows.append((name, result["row"], result["corner"], result["figure"], result["verdict"]))
    out.append(table_text("Acceptance faults: the row and corner each is predicted to fail, with the predicted figure",
                          ("fault", "row", "corner", "figure", "prediction"), rows))
    summary = {corner.name: {"pm_dm": loops[corner.name]["dm"]["pm"], "fu_dm": loops[corner.name]["dm"]["fu"],
                             "pm_cm": loops[corner.name]["cm"]["pm"], "gain_fin_db": loops[corner.name]["dm"]["gain_fin"],
                             "drift_mv": holds[corner.name]["drift"] * 1e3,
                             "settle_ns": settles[corner.name] * error * 1e9,
                             "attenuation": holds[corner.name]["attenuation"],
                             "supply_ua": design.supply(corner, biases[corner.name])["total"] * 1e6}
               for corner in everything}
    for corner in corners:
        summary[corner.name]["thd_db"] = distortions[corner.name]["thd_db"]
    summary["tt"]["offset_3sigma_mv"] = 3 * terms["total"] * 1e3
    return "\n".join(out), biases, summary, faults


def settle_error(table):
    """The largest ratio of the settle bench (SETTLE_STUDY) to the settling model, over the study's
    points; returns it with the rows of the comparison."""
    rows = []
    for m2, figures in SETTLE_STUDY.items():
        design = Design(table, m2)
        design.size()
        for corner, bench in zip(signoff_corners(), figures):
            bias = design.bias(corner)
            model = design.settling(corner, bias, design.loop(corner, bias)) * 1e9
            rows.append((m2, corner.name, bench, model, bench / model))
    return max(row[4] for row in rows), rows


def assess(design, error):
    """Each figure that M2 moves, predicted on the extraction (this script's figure with the measured
    extraction shift) at the corners and crossings, against its design target. Returns the rows and
    whether all are met."""
    rows = []
    corners, cross = signoff_corners(), crossings(design.names)
    for corner in corners + cross:
        at_corner = corner in corners
        bias = design.bias(corner)
        loop = design.loop(corner, bias)
        pm = loop["dm"]["pm"] + extraction_shift(corner.name, "pm")
        rows.append(("pm_dm", corner.name, pm, PM_CORNER if at_corner else PM_CROSSING, pm >= (PM_CORNER if at_corner else PM_CROSSING)))
        pm_cm = loop["cm"]["pm"] + extraction_shift(corner.name, "pm_cm")
        rows.append(("pm_cm", corner.name, pm_cm, PM_CM, pm_cm >= PM_CM))
        settle = design.settling(corner, bias, loop) * error * extraction_shift(corner.name, "settle")
        limit = SETTLE_CORNER if at_corner else SETTLE_CROSSING
        rows.append(("settling", corner.name, settle * 1e9, limit * 1e9, settle <= limit))
        supply = design.supply(corner, bias)["total"]
        rows.append(("supply", corner.name, supply * 1e6, SUPPLY_TARGET * 1e6, supply <= SUPPLY_TARGET))
        if at_corner:
            thd = design.distortion(corner, bias, loop)["thd_db"] + extraction_shift(corner.name, "thd_db")
            rows.append(("thd", corner.name, thd, THD_TARGET, thd <= THD_TARGET))
            hold = design.hold(corner, bias, loop)
            drift = hold["drift"] * extraction_shift(corner.name, "drift")
            rows.append(("drift", corner.name, drift * 1e3, DRIFT_TARGET * 1e3, drift <= DRIFT_TARGET))
            isolation = hold["isolation"] * extraction_shift(corner.name, "isolation")
            rows.append(("isolation", corner.name, isolation * 1e3, ISOLATION_TARGET * 1e3,
                         isolation <= ISOLATION_TARGET))
            rows.append(("attenuation", corner.name, hold["attenuation"], None, True))
    offset = 3 * design.offset_terms(corners[0])["total"]
    rows.append(("offset", corners[0].name, offset * 1e3, OFFSET_3SIGMA * 1e3, offset <= OFFSET_3SIGMA))
    failures = saturation_failures(design)
    rows.append(("saturation", "grid", len(failures), 0, not failures))
    return rows, all(row[4] for row in rows)


def saturation_failures(design):
    """Every branch whose VDS - VDSAT is not positive somewhere on the grid, with the least margin."""
    failures = {}
    for corner in grid():
        for key, value in design.bias(corner)["margins"].items():
            if value <= 0 and (key not in failures or value < failures[key][0]):
                failures[key] = (value, corner.name)
    return failures


def derive_m2(table):
    """The least M2 a side, in steps of one mirror finger, whose predicted extraction meets every
    target of assess(); returns it with the table of the search."""
    error, study = settle_error(table)
    search = []
    current = M2_RANGE[0]
    while current <= M2_RANGE[1] + 1e-12:
        design = Design(table, current)
        design.size()
        rows, met = assess(design, error)
        search.append((current, design, rows, met))
        if met:
            return current, error, study, search
        current += M2_STEP
    raise SystemExit(f"size.py: no M2 from {M2_RANGE[0] * 1e6:g} to {M2_RANGE[1] * 1e6:g} uA meets the targets")


def search_text(error, study, search):
    out = [table_text("Settling model against the settle bench on the schematic (SETTLE_STUDY): the largest ratio is "
                      f"kept as the model's error, {error:.3f}",
                      ("M2 uA", "corner", "bench ns", "model ns", "ratio"),
                      [(f"{m2 * 1e6:.0f}", name, f"{bench:.0f}", f"{model:.0f}", f"{ratio:.3f}")
                       for m2, name, bench, model, ratio in study])]
    keys = ("pm_dm", "pm_cm", "settling", "thd", "drift", "isolation", "offset", "supply")
    rows = []
    for current, design, assessed, met in search:
        worst_of = {}
        for name, corner, value, limit, ok in assessed:
            if name not in keys:
                continue
            score = (ok, value if name in ("pm_dm", "pm_cm") else -value)
            if name not in worst_of or score < worst_of[name][0]:
                worst_of[name] = (score, f"{value:.3f}" if name in ("drift", "isolation") else f"{value:.1f}", corner)
        attenuation = min(value for name, _, value, _, _ in assessed if name == "attenuation")
        saturation = next(value for name, _, value, _, _ in assessed if name == "saturation")
        rc = design.sizes["resistors"]["rc"]
        rows.append((f"{current * 1e6:.0f}", design.sizes["devices"]["m1"]["nf"],
                     f"{design.choices['rc_target'] / 1e3:.2f} / {rc['series']}", f"{attenuation:.1f}",
                     *(f"{worst_of[key][1]} {worst_of[key][2]}" for key in keys), saturation,
                     "met" if met else "not met"))
    out.append(table_text(
        "M2 search: each figure predicted on the extraction (this script's figure with the shift that make assembled "
        f"measured, settling also times the model's error), the worst corner or crossing; targets pm_dm at least "
        f"{PM_CORNER:g} deg at corners and {PM_CROSSING:g} at crossings, pm_cm at least {PM_CM:g}, settling at most {SETTLE_CORNER * 1e9:.0f} ns "
        f"at corners and {SETTLE_CROSSING * 1e9:.0f} at crossings, thd at most {THD_TARGET:g} dB, drift at most "
        f"{DRIFT_TARGET * 1e3:g} mV, isolation at most {ISOLATION_TARGET * 1e3:g} mV, offset at most "
        f"{OFFSET_3SIGMA * 1e3:g} mV at 3 sigma, supply at most {SUPPLY_TARGET * 1e6:.0f} uA, no branch out of saturation",
        ("M2 uA", "M1 fingers", "Rc kohm / units", "least 1 + a gm1 R1", "pm_dm deg", "pm_cm deg", "settling ns",
         "thd dB", "drift mV", "isolation mV", "offset 3 sigma mV", "supply uA", "out of saturation", "verdict"),
        rows))
    return "\n".join(out)


# the specification's limits of the rows that the faults are predicted on
SPEC_LIMITS = {"pm_dm": (55.0, "min", "deg"), "settling": (450.0, "max", "ns"), "thd_hold": (-60.0, "max", "dB"),
               "hold_drift": (1.0, "max", "mV")}


def extracted_rows(design, corner, bias, loop, error):
    """The rows that a fault can move, predicted on the extraction at one corner: this script's figure
    with the shift that make assembled measured there, settling also times a ratio of bench to model."""
    hold = design.hold(corner, bias, loop)
    return {"pm_dm": loop["dm"]["pm"] + extraction_shift(corner.name, "pm"),
            "settling": design.settling(corner, bias, loop) * error * extraction_shift(corner.name, "settle") * 1e9,
            "thd_hold": design.distortion(corner, bias, loop)["thd_db"] + extraction_shift(corner.name, "thd_db"),
            "hold_drift": hold["drift"] * extraction_shift(corner.name, "drift") * 1e3}


def first_failure(figures):
    """From {corner: {row: figure}}, the row and corner furthest past its limit, as a fraction of the
    limit (a row in dB as a ratio of amplitudes); if none is past, the one nearest to it. Returns
    (row, corner, figure, fails)."""
    best = None
    for corner, rows in figures.items():
        for row, value in rows.items():
            limit, sense, _ = SPEC_LIMITS[row]
            if not math.isfinite(value):
                excess = math.inf
            elif SPEC_LIMITS[row][2] == "dB":
                excess = 10 ** ((value - limit) / 20) - 1
            else:
                excess = (limit - value if sense == "min" else value - limit) / abs(limit)
            if best is None or excess > best[0]:
                best = (excess, row, corner, value)
    if best is None:
        raise ValueError("no figures to judge")
    excess, row, corner, value = best
    return row, corner, value, excess > 0


def predict_faults(design, corners, biases):
    """For each acceptance fault, the row and corner it is predicted to fail on the extraction, with the
    figure; a fault that no row is predicted to catch names the row nearest to its limit."""
    results = {}
    # the settling model's error spans the least to the greatest ratio of bench to model in the study
    errors = design.choices.get("settle_band", (1.0, 1.0))

    def shown(row, value):
        unit = SPEC_LIMITS[row][2]
        if not math.isfinite(value):
            return "no crossover"
        return f"{value:.3f} {unit}" if row == "hold_drift" else f"{value:.1f} {unit}"

    def judge(name, low, high=None):
        """low and high: the figures with the least and the greatest model error"""
        row, corner, value, fails = first_failure(low)
        if high is None:
            verdicts = {fails}
            figure = shown(row, value)
        else:
            # the row and corner of the greater error, the pessimistic one
            row, corner, _, other = first_failure(high)
            verdicts = {fails, other}
            figure = shown(row, low[corner][row])
            if high[corner][row] != low[corner][row]:
                figure += f" to {shown(row, high[corner][row])}"
        verdict = ("fails" if verdicts == {True} else "passes: a listed miss" if verdicts == {False}
                   else "undetermined: the band crosses the limit")
        results[name] = {"row": row, "corner": corner, "figure": figure, "verdict": verdict}

    figures = [{}, {}]
    for corner in corners:
        loop = design.loop(corner, biases[corner.name], rc_scale=1e-6)
        for index, error in enumerate(errors):
            figures[index][corner.name] = extracted_rows(design, corner, biases[corner.name], loop, error)
    judge("rc_shorted", *figures)
    figures = {}
    for corner in corners:
        loop = design.loop(corner, biases[corner.name], cc_scale=1e-3)
        # with Cc open no hold is left and the loop has no crossover: judge it by pm_dm alone
        figures[corner.name] = {"pm_dm": loop["dm"]["pm"] + extraction_shift(corner.name, "pm")}
    judge("cc_open", figures)
    figures = [{}, {}]
    for corner in corners:
        bias = dict(biases[corner.name])
        static = design.static(corner)
        bias["m2_current"] = biases[corner.name]["m2_current"] / 2
        bias["m1_current"] = bias["m2_current"] + static["fb"] + static["sense"]
        size = design.sizes["devices"]["m1"]
        points = dict(bias["points"])
        points["m1"] = design.table.bias("m1", corner.section, corner.temperature,
                                         bias["m1_current"] / (size["w"] * size["nf"] / size["l"]))
        bias["points"] = points
        loop = design.loop(corner, bias)
        for index, error in enumerate(errors):
            figures[index][corner.name] = extracted_rows(design, corner, bias, loop, error)
    judge("mirror_halved", *figures)
    drift = RAMP * 2 * HOLD_TIME * 0.5
    results["s1_stuck_closed"] = {"row": "hold_drift", "corner": "every corner",
                                  "figure": f"{drift * 1e3:.0f} mV (the held output follows the ramp at gain 0.5)",
                                  "verdict": "fails" if drift > 1e-3 else "passes: a listed miss"}
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size sh_tia from the thesis equations and kit device data.")
    parser.add_argument("--table", default="build/sh_tia/devices.json", help="device table to write or read")
    parser.add_argument("--reuse", action="store_true", help="read the device table instead of sweeping the kit")
    parser.add_argument("--sizes", default=str(HERE / "sizes.json"), help="sizes file to write")
    parser.add_argument("--runs", default="build/sh_tia/characterize", help="folder for the ngspice runs")
    args = parser.parse_args(argv)

    table_path = Path(args.table)
    if not args.reuse:
        print(f"characterising {len(PROBES)} probes at {len(SECTIONS)} sections x {len(TEMPERATURES)} temperatures "
              f"and the passive units at {len(PASSIVES)} x {len(TEMPERATURES)} points with ngspice")
        data = characterize(PROBES, args.runs)
        table_path.parent.mkdir(parents=True, exist_ok=True)
        table_path.write_text(json.dumps(data))
        print(f"wrote {table_path}")
    table = DeviceTable.load(table_path)

    m2, error, study, search = derive_m2(table)
    print(search_text(error, study, search))
    print(f"\nM2: {m2 * 1e6:.0f} uA a side, the least that meets every target above")
    design = Design(table, m2)
    sizes = design.size()
    design.choices["settle_error"] = error
    design.choices["settle_band"] = (min(row[4] for row in study), error)
    failures = saturation_failures(design)
    if failures:
        raise SystemExit("size.py: out of saturation: " + ", ".join(
            f"{key} {value * 1e3:.1f} mV at {where}" for key, (value, where) in failures.items()))
    corners = signoff_corners()
    cross = crossings(design.names)
    text, biases, summary, faults = report(design, corners, cross)
    print(text)

    tt = biases["tt"]
    output = {
        "generator": "written by blocks/sh_tia/size.py; edit the script, not this file",
        **sizes,
        "design": rounded(design.choices),
        "predicted_tt": rounded({key: tt[key] for key in ("g", "x", "b", "vcntl", "vclamp", "vocm", "m1_current",
                                                           "m12_current", "sink_current", "m2_current",
                                                           "ron_s1", "ron_s2")}),
        "predicted": rounded(summary),
        "faults": {name: {key: result[key] for key in ("row", "corner", "figure")} for name, result in faults.items()},
    }
    Path(args.sizes).write_text(json.dumps(output, indent=1) + "\n")
    print(f"\nwrote {args.sizes}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TableError as error:
        sys.exit(f"size.py: {error}")

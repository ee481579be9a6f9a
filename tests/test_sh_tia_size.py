"""sh_tia sizing: equations, loop model, worst-case selection and the device table."""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "blocks" / "sh_tia"
sys.path.insert(0, str(BLOCK))

import characterize  # noqa: E402
import kit  # noqa: E402
import size  # noqa: E402
from model import Network, margins, tian  # noqa: E402


def test_droop_on_a_hand_case():
    # 1 nA for 500 ns on 1 pF is 0.5 mV
    assert size.droop(1e-9, 500e-9, 1e-12) == pytest.approx(0.5e-3, rel=1e-12)
    # 2 pA of a hot switch on the 1.031 pF Cc over the hold time
    assert size.droop(2e-12, 500e-9, 1.031e-12) == pytest.approx(0.9699e-6, rel=1e-3)


def test_transresistance_on_a_hand_case():
    # rds1 = 100 k, R1 = 20 k and a 350 k sense load in parallel: 1 / (10 + 50 + 2.857 uS) = 15.909 k
    h = size.transresistance(2e6, 1e-3, 100e3, [20e3, 350e3])
    assert h == pytest.approx(2e6 * 1e-3 * 15909.1, rel=1e-4)
    # without the loads the stage would look 6.3 times better, which is the thesis's (2.2) as written
    assert size.transresistance(2e6, 1e-3, 100e3, []) / h == pytest.approx(6.2857, rel=1e-4)


def two_pole(gain, first, second):
    """A unilateral loop A0 / ((1 + s/p1)(1 + s/p2)) made of two transconductance stages."""
    def build(volts, amps):
        network = Network()
        network.voltage("f", "r", volts)
        network.current("r", amps)
        network.resistor("f", "0", 1e9)
        network.vccs("n", "0", 1e-3, "f")            # 1 mS out of n: the first stage inverts
        network.element("n", "0", 1 / 1e3, 1 / (2 * math.pi * first * 1e3))
        network.vccs("0", "r", gain * 1e-3, "n")     # into r: the second stage keeps the sign
        network.element("r", "0", 1 / 1e3, 1 / (2 * math.pi * second * 1e3))
        return network
    return build


def test_loop_model_on_a_two_pole_case():
    gain, first, second = 1000.0, 1e4, 2e7
    frequencies = np.logspace(2, 9, 701)
    result = margins(frequencies, tian(two_pole(gain, first, second), frequencies))
    # closed form: A0^2 = (1 + (f/p1)^2)(1 + (f/p2)^2), PM = 180 - atan(fu/p1) - atan(fu/p2)
    a, b = 1 / first ** 2 + 1 / second ** 2, 1 / (first * second) ** 2
    fu = math.sqrt((-a + math.sqrt(a * a + 4 * b * (gain ** 2 - 1))) / (2 * b))
    pm = 180 - math.degrees(math.atan(fu / first) + math.atan(fu / second))
    print(f"two-pole case: fu {fu / 1e6:.3f} MHz, PM {pm:.2f} deg closed form; "
          f"{result['fu'] / 1e6:.3f} MHz, {result['pm']:.2f} deg from the model")
    assert result["dc_db"] == pytest.approx(60.0, abs=0.01)
    assert result["fu"] == pytest.approx(fu, rel=0.01)
    assert result["pm"] == pytest.approx(pm, abs=0.3)


def test_loop_model_sees_an_unstable_loop():
    frequencies = np.logspace(2, 9, 701)
    # three coincident poles at a gain of 1000 leave no phase margin
    def build(volts, amps):
        network = Network()
        network.voltage("f", "r", volts)
        network.current("r", amps)
        network.vccs("a", "0", 1e-3, "f")
        network.element("a", "0", 1e-3, 1 / (2 * math.pi * 1e5 * 1e3))
        network.vccs("0", "b", 1e-3, "a")
        network.element("b", "0", 1e-3, 1 / (2 * math.pi * 1e5 * 1e3))
        network.vccs("0", "r", 1000 * 1e-3, "b")
        network.element("r", "0", 1e-3, 1 / (2 * math.pi * 1e5 * 1e3))
        return network
    assert margins(frequencies, tian(build, frequencies))["pm"] < 0


@pytest.mark.parametrize("values", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_picks_the_least_and_the_greatest_in_both_orders(values):
    rows = [{"corner": f"c{index}", "value": value} for index, value in enumerate(values)]
    assert size.worst(rows, "value")["value"] == 1.0
    assert size.worst(rows, "value", lowest=False)["value"] == 2.0


@pytest.mark.parametrize("lowest", [True, False])
def test_worst_counts_nan_as_the_worst(lowest):
    rows = [{"value": 5.0}, {"value": math.nan}, {"value": -5.0}]
    assert math.isnan(size.worst(rows, "value", lowest=lowest)["value"])


def test_degenerated_mismatch_on_a_hand_case():
    # gm/I = 10 /V over 0.1 V: 1 mV of threshold gives 1 %, 0.1 % of resistor gives 0.1 %, both over 2
    assert size.degenerated_mismatch(10, 1e-3, 0.1, 1e-3) == pytest.approx(math.hypot(0.01, 0.001) / 2, rel=1e-12)
    # without degeneration only the threshold term is left
    assert size.degenerated_mismatch(10, 1e-3, 0.0, 1e-3) == pytest.approx(0.01, rel=1e-12)


def test_resistor_mismatch_on_a_hand_case():
    # 2.85/20 unit: body 325 x 20.247 / 2.849 = 2309.7 ohm at 2.06 %/sqrt(57.68 um2) = 6.264 ohm,
    # head 345.83 / 3.0048 = 115.09 ohm at 6.3 %/sqrt(3.0048 um) = 4.183 ohm; 7.532 ohm of 2424.8 ohm
    unit = math.hypot(2309.7 * 0.0206 / math.sqrt(2.849 * 20.247), 115.09 * 0.063 / math.sqrt(3.0048)) / 2424.8
    assert size.resistor_sigma("2.85/20", 1, 1) == pytest.approx(unit, rel=2e-3)
    assert size.resistor_sigma("2.85/20", 8, 1) == pytest.approx(unit / math.sqrt(8), rel=2e-3)


def table_data():
    probes = [characterize.Probe("m1", "pfet", 4, 0.5, 1.0)]
    sweep = list(np.arange(0, 2.0, 0.005))
    entry = {"vgs": sweep, **{key: [1e-9 * math.exp(v / 0.1) for v in sweep] for key in characterize.QUANTITIES}}
    devices = {f"{s} {t}": {"mos": {"m1": entry},
                            "switch": {"level": [0, 1], "vth": [0.5, 0.8],
                                       **{f"ron_{v}": [1e3, 1e4] for v in kit.SUPPLIES}, "leak": [1e-12, 1e-12]}}
               for s in kit.SECTIONS for t in kit.TEMPERATURES}
    passives = {f"{p} {t}": {"res": {"2.85/20": 2421.0}, "mim": 2.6e-13} for p in kit.PASSIVES for t in kit.TEMPERATURES}
    return {"probes": [probe.__dict__ for probe in probes], "devices": devices, "passives": passives}


def test_device_table_reads_a_complete_table(tmp_path):
    path = tmp_path / "devices.json"
    path.write_text(json.dumps(table_data()))
    table = characterize.DeviceTable.load(path)
    point = table.bias("m1", "tt", 27, 1e-9 * math.exp(1.0 / 0.1) / 8)
    assert point["vgs"] == pytest.approx(1.0, abs=1e-6)


def test_device_table_missing_fails(tmp_path):
    with pytest.raises(characterize.TableError, match="no device table"):
        characterize.DeviceTable.load(tmp_path / "nothing.json")


def test_device_table_garbled_fails(tmp_path):
    path = tmp_path / "devices.json"
    path.write_text(json.dumps(table_data())[:-40])
    with pytest.raises(characterize.TableError, match="not valid JSON"):
        characterize.DeviceTable.load(path)


def test_device_table_without_a_corner_fails(tmp_path):
    data = table_data()
    del data["devices"]["fs 125"]
    path = tmp_path / "devices.json"
    path.write_text(json.dumps(data))
    with pytest.raises(characterize.TableError, match="incomplete"):
        characterize.DeviceTable.load(path)


def test_device_table_cut_short_fails(tmp_path):
    data = table_data()
    data["devices"]["tt 27"]["mos"]["m1"]["gm"] = data["devices"]["tt 27"]["mos"]["m1"]["gm"][:5]
    path = tmp_path / "devices.json"
    path.write_text(json.dumps(data))
    with pytest.raises(characterize.TableError, match="cut short"):
        characterize.DeviceTable.load(path)


def test_device_table_current_outside_the_sweep_fails(tmp_path):
    path = tmp_path / "devices.json"
    path.write_text(json.dumps(table_data()))
    table = characterize.DeviceTable.load(path)
    with pytest.raises(characterize.TableError, match="outside the sweep"):
        table.bias("m1", "tt", 27, 1.0)


def test_size_script_fails_on_a_missing_table(tmp_path):
    result = subprocess.run([sys.executable, str(BLOCK / "size.py"), "--reuse", "--table", str(tmp_path / "no.json"),
                             "--sizes", str(tmp_path / "sizes.json")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no device table" in result.stderr
    assert not (tmp_path / "sizes.json").exists()


def test_kit_without_sky130_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError):
        kit.kit_root()


def test_sections_are_told_apart_by_their_shifts():
    names = kit.roles()
    # the mixed sections' names read the other way round from what they do to the NMOS threshold
    assert kit.shift(names.slow_n_fast_p, "nfet_01v8") > 0 > kit.shift(names.fast_n_slow_p, "nfet_01v8")
    assert kit.shift(names.slow, "pfet_01v8") < 0 < kit.shift(names.fast, "pfet_01v8")


def test_size_script_reproduces_the_committed_sizes(tmp_path):
    print("running size.py with a fresh device sweep")
    result = subprocess.run([sys.executable, str(BLOCK / "size.py"), "--table", str(tmp_path / "devices.json"),
                             "--runs", str(tmp_path / "runs"), "--sizes", str(tmp_path / "sizes.json")],
                            capture_output=True, text=True, env={**os.environ}, timeout=600)
    assert result.returncode == 0, result.stderr[-2000:]
    for title in ("Transistors", "Loop model", "Settling", "First-stage headroom", "S1 overdrive", "CMFB input range",
                  "Offset budget", "Hold:", "Supply current", "Hold THD", "Acceptance faults"):
        assert title in result.stdout, f"size.py printed no {title} table"
    assert (tmp_path / "sizes.json").read_text() == (BLOCK / "sizes.json").read_text()


# the step response and settling time of the settling model

from model import matrices, settling_time, step_response  # noqa: E402


def rc_network(ohms=1e3, farads=1e-12):
    network = Network()
    network.voltage("in", "0", 1.0)
    network.resistor("in", "o", ohms)
    network.element("o", "0", 0.0, farads)
    return network


def test_step_response_of_an_rc_on_a_hand_case():
    # 1 kohm into 1 pF: 1 - exp(-t / 1 ns)
    times, values = step_response(rc_network(), "o", 0.01e-9, 10e-9)
    assert values[99] == pytest.approx(1 - math.exp(-1), abs=1e-4)
    assert values[-1] == pytest.approx(1 - math.exp(-10), abs=1e-4)


def test_settling_time_of_an_rc_on_a_hand_case():
    # to 0.1 % of the final value of an exponential: tau ln(1000), here read against the response's own end
    times, values = step_response(rc_network(), "o", 0.001e-9, 20e-9)
    final = values[-1]

    # |1 - exp(-t) - final| = 1e-3 final  ->  exp(-t) = 1e-3 final + (1 - final)
    expected = -1e-9 * math.log(1e-3 * final + (1 - final))
    assert settling_time(times, values, 1e-3) == pytest.approx(expected, abs=0.002e-9)


@pytest.mark.parametrize("first, second", [(0.05, 0.02), (0.02, 0.05)])
def test_settling_time_takes_the_last_exit_whichever_excursion_is_larger(first, second):
    times = np.arange(1, 101) * 1e-9
    values = np.ones(100)
    values[10] += first
    values[40] -= second
    assert settling_time(times, values, 0.01) == pytest.approx(times[40])


def test_settling_time_of_a_response_that_never_leaves_the_band():
    times = np.arange(1, 11) * 1e-9
    assert settling_time(times, np.ones(10), 1e-3) == 0.0


@pytest.mark.parametrize("values, band, message", [
    (np.ones(9), 1e-3, "two points"),
    (np.ones(10), 0.0, "between 0 and 1"),
    (np.ones(10), 1.5, "between 0 and 1"),
    (np.zeros(10), 1e-3, "ends at zero"),
    (np.r_[np.ones(8), 2.0, 1.0], 1e-3, "not settled"),
])
def test_settling_time_refuses_a_garbled_response(values, band, message):
    times = np.arange(1, 11) * 1e-9
    with pytest.raises(ValueError, match=message):
        settling_time(times, values, band)


def test_step_response_refuses_a_missing_node_and_a_bad_step():
    with pytest.raises(ValueError, match="not in the network"):
        step_response(rc_network(), "x", 1e-12, 1e-9)
    with pytest.raises(ValueError, match="positive"):
        step_response(rc_network(), "o", 0.0, 1e-9)
    with pytest.raises(ValueError, match="not in the network"):
        step_response(rc_network(), "0", 1e-12, 1e-9)
    with pytest.raises(ValueError, match="without nodes"):
        matrices(Network())


# finger counts

@pytest.mark.parametrize("width, order, expected", [
    (80.0, "quad", (20.0, 4)),        # at the widest finger
    (80.2, "quad", (10.03, 8)),       # just past it: the next count that p n n p allows
    (10.0, "sink", (1.25, 8)),        # four rows with a group of two a half need eight
    (219.94, "servo", (15.71, 14)),   # 4k + 2: 10 fingers would be 22 um wide
    (240.0, "rows", (20.0, 12)),
    (20.0, "single", (20.0, 1)),
    (20.01, "single", (10.01, 2)),
])
def test_fewest_fingers_of_each_matching_order(width, order, expected):
    assert size.fewest(width, order) == expected


def test_fewest_refuses_a_garbled_request():
    with pytest.raises(ValueError, match="width"):
        size.fewest(0.0, "quad")
    with pytest.raises(KeyError):
        size.fewest(10.0, "nokit")
    with pytest.raises(ValueError, match="needs more than"):
        size.fewest(1e6, "quad")


# the extraction shifts and the faults' rows

def test_extraction_shift_at_a_corner_and_the_worst_at_a_crossing():
    assert size.extraction_shift("tt", "pm") == size.EXTRACTION["tt"]["pm"]
    assert size.extraction_shift("slow -40C 1.62V", "pm") == min(e["pm"] for e in size.EXTRACTION.values())
    assert size.extraction_shift("slow -40C 1.62V", "settle") == max(e["settle"] for e in size.EXTRACTION.values())
    # the measured shifts make the extraction slower and the margin lower at ss_125c_1v62
    assert size.EXTRACTION["ss_125c_1v62"]["settle"] > 1 and size.EXTRACTION["ss_125c_1v62"]["pm"] < 0


@pytest.mark.parametrize("swap", [False, True])
def test_first_failure_picks_the_row_furthest_past_its_limit_in_both_orders(swap):
    rows = [("tt", {"pm_dm": 50.0, "settling": 400.0}), ("ss", {"pm_dm": 60.0, "settling": 500.0})]
    if swap:
        rows.reverse()
    # 50 deg is 9 % under 55; 500 ns is 11 % over 450
    assert size.first_failure(dict(rows)) == ("settling", "ss", 500.0, True)


@pytest.mark.parametrize("value, fails", [(54.99, True), (55.01, False)])
def test_first_failure_just_past_the_pm_limit(value, fails):
    assert size.first_failure({"tt": {"pm_dm": value}})[3] is fails


@pytest.mark.parametrize("value, fails", [(450.01, True), (449.99, False)])
def test_first_failure_just_past_the_settling_limit(value, fails):
    assert size.first_failure({"tt": {"settling": value}})[3] is fails


def test_first_failure_counts_no_crossover_as_failing_and_refuses_nothing():
    assert size.first_failure({"tt": {"pm_dm": math.nan, "settling": 900.0}})[:2] == ("pm_dm", "tt")
    with pytest.raises(ValueError, match="no figures"):
        size.first_failure({})


# the M2 search

class FakeDesign:
    """A design whose every figure is set by hand, the same at every corner"""

    def __init__(self, pm=80.0, pm_cm=80.0, settle=200e-9, thd=-80.0, drift=0.01e-3, isolation=0.01e-3,
                 offset=1e-3, supply=300e-6, margin=0.1):
        self.names = kit.roles()
        self.figures = dict(pm=pm, pm_cm=pm_cm, settle=settle, thd=thd, drift=drift, isolation=isolation,
                            offset=offset, supply=supply, margin=margin)

    def bias(self, corner):
        return {"margins": {"m2": self.figures["margin"]}}

    def loop(self, corner, bias):
        return {"dm": {"pm": self.figures["pm"]}, "cm": {"pm": self.figures["pm_cm"]}}

    def settling(self, corner, bias, loop):
        return self.figures["settle"]

    def supply(self, corner, bias):
        return {"total": self.figures["supply"]}

    def distortion(self, corner, bias, loop):
        return {"thd_db": self.figures["thd"]}

    def hold(self, corner, bias, loop):
        return {"drift": self.figures["drift"], "isolation": self.figures["isolation"], "attenuation": 10.0}

    def offset_terms(self, corner):
        return {"total": self.figures["offset"] / 3}


def failing(design):
    return {row[:2] for row in size.assess(design, 1.0)[0] if not row[4]}


def test_assess_meets_a_design_inside_every_target():
    rows, met = size.assess(FakeDesign(), 1.0)
    assert met, [row for row in rows if not row[4]]


@pytest.mark.parametrize("figure, inside, outside, row", [
    # pm at the corners: 62 deg after the worst measured shift (ss_125c_1v62)
    ("pm", 62.01 - size.EXTRACTION["ss_125c_1v62"]["pm"], 61.99 - size.EXTRACTION["ss_125c_1v62"]["pm"], "pm_dm"),
    ("settle", 359.9e-9 / size.EXTRACTION["ss_125c_1v62"]["settle"],
     360.1e-9 / size.EXTRACTION["ss_125c_1v62"]["settle"], "settling"),
    ("thd", -66.01 - size.EXTRACTION["ss_125c_1v62"]["thd_db"], -65.99 - size.EXTRACTION["ss_125c_1v62"]["thd_db"],
     "thd"),
    ("drift", 0.4999e-3 / size.EXTRACTION["ss_125c_1v62"]["drift"],
     0.5001e-3 / size.EXTRACTION["ss_125c_1v62"]["drift"], "drift"),
    ("supply", 499.9e-6, 500.1e-6, "supply"),
    ("pm_cm", 45.01 - min(e["pm_cm"] for e in size.EXTRACTION.values()),
     44.99 - min(e["pm_cm"] for e in size.EXTRACTION.values()), "pm_cm"),
    ("isolation", 0.4999e-3 / max(e["isolation"] for e in size.EXTRACTION.values()),
     0.5001e-3 / max(e["isolation"] for e in size.EXTRACTION.values()), "isolation"),
    ("offset", 6.99e-3, 7.01e-3, "offset"),
    ("margin", 0.001, -0.001, "saturation"),
])
def test_assess_just_inside_and_just_past_each_target(figure, inside, outside, row):
    assert not any(name == row for name, _ in failing(FakeDesign(**{figure: inside})))
    assert any(name == row for name, _ in failing(FakeDesign(**{figure: outside})))


@pytest.mark.parametrize("least", [20e-6, 50e-6])
def test_derive_m2_takes_the_least_current_that_meets_the_targets(monkeypatch, least):
    monkeypatch.setattr(size, "settle_error", lambda table: (1.0, []))

    class Sized:
        def __init__(self, table, current):
            self.current = current

        def size(self):
            return {}

    monkeypatch.setattr(size, "Design", Sized)
    monkeypatch.setattr(size, "assess", lambda design, error: ([], design.current >= least - 1e-12))
    current, _, _, search = size.derive_m2(None)
    assert current == pytest.approx(least)
    assert [round(item[0] * 1e6) for item in search] == list(range(10, round(least * 1e6) + 1, 10))


def test_derive_m2_fails_when_no_current_meets_the_targets(monkeypatch):
    monkeypatch.setattr(size, "settle_error", lambda table: (1.0, []))
    monkeypatch.setattr(size, "Design", lambda table, current: type("D", (), {"size": lambda self: {}})())
    monkeypatch.setattr(size, "assess", lambda design, error: ([], False))
    with pytest.raises(SystemExit, match="no M2"):
        size.derive_m2(None)


@pytest.fixture(scope="module")
def device_table(tmp_path_factory):
    folder = tmp_path_factory.mktemp("table")
    path = folder / "devices.json"
    path.write_text(json.dumps(characterize.characterize(size.PROBES, folder / "runs")))
    return characterize.DeviceTable.load(path)


def test_saturation_check_refuses_a_servo_load_four_times_longer(device_table):
    design = size.Design(device_table, 40e-6)
    design.size()
    assert size.saturation_failures(design) == {}
    design.sizes["devices"]["ms_load"]["l"] *= 4
    failures = size.saturation_failures(design)
    assert "servo_load" in failures and failures["servo_load"][0] < 0


def test_settling_model_within_the_study_against_a_hand_figure(device_table):
    # the model's figure at tt for M2 = 60 uA against a hand calculation of slew and linear settling:
    # slew rate 60 uA / (5 pF + Cc); the error the loop follows is rate / (2 pi fu); then a single pole
    # from there to 0.6 mV; the model's network has more poles, so it may differ by 15 %
    design = size.Design(device_table, 60e-6)
    design.size()
    corner = size.signoff_corners()[0]
    bias = design.bias(corner)
    loop = design.loop(corner, bias)
    rate = bias["m2_current"] / (size.LOAD + loop["p"]["cc"])
    tau = 1 / (2 * math.pi * loop["dm"]["fu"])
    follow = rate * tau
    hand = (0.6 - follow) / rate + tau * math.log(follow / 0.6e-3)
    model = design.settling(corner, bias, loop)
    print(f"settling at tt, M2 60 uA: model {model * 1e9:.1f} ns, hand {hand * 1e9:.1f} ns")
    assert model == pytest.approx(hand, rel=0.15)


@pytest.mark.parametrize("swap", [False, True])
def test_first_failure_weighs_a_db_row_by_its_amplitude(swap):
    # -69.6 dB is a third of the -60 dB limit's amplitude; 381 ns is 85 % of 450 ns: settling is nearer
    rows = [("ss", {"thd_hold": -69.6}), ("tt", {"settling": 381.0})]
    if swap:
        rows.reverse()
    assert size.first_failure(dict(rows))[:2] == ("settling", "tt")


@pytest.mark.parametrize("value, fails", [(-59.99, True), (-60.01, False)])
def test_first_failure_just_past_the_thd_limit(value, fails):
    assert size.first_failure({"tt": {"thd_hold": value}})[3] is fails


@pytest.mark.parametrize("devices, expected", [
    ([(60.0, "quad"), (20.0, "single")], (5.0, [12, 4])),     # M1 and its replica: 15 um would leave 1.33
    ([(40.0, "quad"), (100.0, "quad")], (5.0, [8, 20])),      # M12 and M12x: 10 um would leave 10, not 4k
    ([(80.0, "quad"), (40.0, "single")], (20.0, [4, 2])),
])
def test_fewest_shared_gives_replicas_one_finger_width(devices, expected):
    assert size.fewest_shared(devices) == expected


def test_fewest_shared_fails_when_no_width_is_shared():
    with pytest.raises(ValueError, match="no finger width"):
        size.fewest_shared([(4.0, "quad"), (math.pi, "quad")])


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_shifts_take_the_worst_run_in_both_orders(order):
    runs = {"a": {"tt": {"pm": -6.0, "settle": 1.2}}, "b": {"tt": {"pm": -7.5, "settle": 1.1}}}
    runs = {name: runs[name] for name in order}
    assert size.worst_shifts(runs) == {"tt": {"pm": -7.5, "settle": 1.2}}


def test_worst_shifts_keep_a_figure_that_one_run_lacks():
    runs = {"a": {"tt": {"pm": -6.0}}, "b": {"tt": {"pm": -5.0, "drift": 3.0}, "ss": {"pm": -8.0}}}
    assert size.worst_shifts(runs) == {"ss": {"pm": -8.0}, "tt": {"drift": 3.0, "pm": -6.0}}


def test_every_run_gives_every_shift_at_every_corner():
    keys = {"settle", "thd_db", "pm", "drift", "pm_cm", "isolation"}
    for name, run in size.EXTRACTION_RUNS.items():
        assert set(run) == {corner.name for corner in size.signoff_corners()}, name
        for corner, shifts in run.items():
            assert set(shifts) == keys, (name, corner)

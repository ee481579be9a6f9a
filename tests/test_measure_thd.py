"""Hold-mode THD by FFT and by sine fit"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
MEASURE = ROOT / "benches" / "measure"
CASES = ROOT / "tests" / "cases" / "thd"
sys.path.insert(0, str(MEASURE))

import record  # noqa: E402
import sinefit  # noqa: E402
import thd  # noqa: E402


def tone(amplitudes, cycles=7, count=64, offset=0.01):
    """Samples of a tone of `cycles` periods in 64 clock periods with
    harmonics, each at its own phase: {harmonic: peak amplitude}."""
    n = np.arange(count)
    x = np.full(count, offset)
    for h, a in amplitudes.items():
        x += a * np.cos(2 * math.pi * h * cycles / 64 * n + 0.3 * h + 0.1)
    return x


def write(path, samples, periods=None, cycles=7):
    lines = [f"periods = {len(samples) if periods is None else periods}"]
    lines += [f"cycles = {cycles:g}"]
    lines += [f"held = {value:.12e}" for value in samples]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(script, path):
    return subprocess.run([sys.executable, str(MEASURE / script), str(path)],
                          capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


# By hand: fundamental 0.6 V; harmonics 2, 3 and 9 of 0.6, 0.3 and 0.2 mV.
# sqrt(0.36 + 0.09 + 0.04) uV^2 = 0.7 mV; 0.7 mV / 0.6 V = 1.16667e-3;
# 20 log10(1.16667e-3) = -58.661 dB. Harmonic 9 folds to bin 1.
HAND = {1: 0.6, 2: 0.6e-3, 3: 0.3e-3, 9: 0.2e-3}
HAND_DB = -58.661


def test_fft_matches_the_hand_calculation():
    assert thd.thd_fft_db(tone(HAND), 7) == pytest.approx(HAND_DB, abs=0.1)


def test_sine_fit_matches_the_hand_calculation():
    assert sinefit.thd_fit_db(tone(HAND), 7) == pytest.approx(HAND_DB, abs=0.1)


def test_harmonics_fold_to_the_bins_of_the_specification():
    # Specification: harmonics 2 to 10 fold to bins 14, 21, 28, 29, 22, 15, 8, 1 and 6.
    assert list(record.harmonic_bins(64, 7).values()) == [14, 21, 28, 29, 22, 15, 8, 1, 6]


# By hand, 13h and 31h folded into 0..32 for h = 2 to 10: none on bin 0 or
# on the tone's own bin (13 or 31), and no two alike.
@pytest.mark.parametrize("cycles,bins", [
    (13, [26, 25, 12, 1, 14, 27, 24, 11, 2]),
    (31, [2, 29, 4, 27, 6, 25, 8, 23, 10]),
])
def test_harmonics_of_the_other_tones_fold_clear_of_dc_and_the_tone(cycles, bins):
    assert list(record.harmonic_bins(64, cycles).values()) == bins


# 16 * 3 = 48 folds to 16, the tone; 8 * 3 = 24 and 8 * 5 = 40 both fold to 24
@pytest.mark.parametrize("cycles,says", [
    (16, "harmonic 3 folds onto bin 16, already the fundamental"),
    (8, "harmonic 5 folds onto bin 24, already harmonic 3"),
])
def test_a_tone_whose_harmonics_collide_is_refused(cycles, says):
    with pytest.raises(record.RecordError, match=says):
        record.harmonic_bins(64, cycles)


# Records at each tone, with the harmonics folded where noted, by hand:
# 7/64: harmonics 2, 3, 9 of 0.6, 0.3, 0.2 mV (HAND above): -58.661 dB.
# 13/64: harmonics 4 and 10 of 0.8 and 0.6 mV (bins 12, next to the tone,
#   and 2): sqrt(0.64 + 0.36) = 1.0 mV, 1.0 / 600 = 1.66667e-3, -55.563 dB;
#   the largest, harmonic 4, at 20 log10(0.8 / 600) = -57.501 dBc.
# 31/64: harmonics 3 and 9 of 0.3 and 0.4 mV (bins 29 and 23):
#   sqrt(0.09 + 0.16) = 0.5 mV, 0.5 / 600 = 8.3333e-4, -61.584 dB;
#   harmonic 9 at 20 log10(0.4 / 600) = -63.522 dBc.
# 7.5/64 in 128 samples (bin 15): harmonics 2 and 9 of 0.8 and 0.6 mV
#   (bins 30 and 7): -55.563 dB, harmonic 2 at -57.501 dBc.
# 7/64 in 256 samples, as in make full (bin 28): harmonics 5 and 10 of 0.6
#   and 0.8 mV (bins 116 and 24): -55.563 dB, harmonic 10 at -57.501 dBc.
TONES = [
    (7, 64, HAND, -58.661, 2, 20 * math.log10(0.6e-3 / 0.6)),
    (13, 64, {1: 0.6, 4: 0.8e-3, 10: 0.6e-3}, -55.563, 4, -57.501),
    (31, 64, {1: 0.6, 3: 0.3e-3, 9: 0.4e-3}, -61.584, 9, -63.522),
    (7.5, 128, {1: 0.6, 2: 0.8e-3, 9: 0.6e-3}, -55.563, 2, -57.501),
    (7, 256, {1: 0.6, 5: 0.6e-3, 10: 0.8e-3}, -55.563, 10, -57.501),
]


@pytest.mark.parametrize("cycles,count,harmonics,level_db,order,order_dbc", TONES)
def test_a_record_at_its_named_tone_is_measured_both_ways(tmp_path, cycles, count, harmonics,
                                                          level_db, order, order_dbc):
    path = write(tmp_path / "held.txt", tone(harmonics, cycles, count), cycles=cycles)
    result = run("thd.py", path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["thd_hold_db"] == pytest.approx(level_db, abs=0.01)
    assert printed["thd_fit_db"] == pytest.approx(level_db, abs=0.01)
    assert printed["fund_mv"] == pytest.approx(600, abs=0.01)
    assert printed["largest_harmonic"] == order
    assert printed["largest_harmonic_dbc"] == pytest.approx(order_dbc, abs=0.01)
    assert printed["fit_cycles"] == pytest.approx(cycles, abs=1e-6)


@pytest.mark.parametrize("cycles", [7, 13, 31])
def test_the_sine_fit_finds_the_tone_itself(cycles):
    amplitudes, fitted = sinefit.fit(tone({1: 0.6, 2: 1e-3, 10: 1e-3}, cycles), cycles)
    assert fitted == pytest.approx(cycles, abs=1e-9)
    assert amplitudes[1] == pytest.approx(0.6, rel=1e-9)


# the issue: records taken at one tone and named for the other
@pytest.mark.parametrize("named,taken", [(7, 13), (13, 7)])
@pytest.mark.parametrize("script,says", [
    ("thd.py", "holds more than bin"),
    ("sinefit.py", "the sine fit finds the tone at"),
])
def test_a_record_named_for_another_tone_fails(tmp_path, named, taken, script, says):
    path = write(tmp_path / "held.txt", tone(HAND, taken), cycles=named)
    result = run(script, path)
    assert result.returncode != 0
    assert says in result.stderr
    assert "=" not in result.stdout


@pytest.mark.parametrize("named,taken", [(7, 13), (13, 7)])
def test_each_method_alone_refuses_another_tone(named, taken):
    samples = tone(HAND, taken)
    with pytest.raises(record.RecordError, match=f"bin {taken} holds more than bin {named}"):
        thd.amplitudes(samples, named)
    with pytest.raises(record.RecordError, match="the sine fit finds the tone at") as refusal:
        sinefit.fit(samples, named)
    found = float(str(refusal.value).split("tone at ")[1].split()[0])
    assert found == pytest.approx(taken, abs=0.01)


@pytest.mark.parametrize("direction", [1, -1])
def test_a_fitted_tone_just_past_the_tolerance_on_each_side_fails(direction):
    # in bins of a 64-sample record, one cycle in 64 is one bin
    sinefit.check_tone(13 + direction * 0.99 * sinefit.TONE_TOLERANCE, 13, 64)
    with pytest.raises(record.RecordError, match="where the record names 13"):
        sinefit.check_tone(13 + direction * 1.01 * sinefit.TONE_TOLERANCE, 13, 64)
    # in 256 samples a cycle in 64 is four bins
    sinefit.check_tone(7 + direction * 0.99 * sinefit.TONE_TOLERANCE / 4, 7, 256)
    with pytest.raises(record.RecordError):
        sinefit.check_tone(7 + direction * 1.01 * sinefit.TONE_TOLERANCE / 4, 7, 256)


@pytest.mark.parametrize("ratio", [0.99, 1.01])
def test_a_harmonic_just_under_and_just_over_the_tone(ratio):
    # harmonic 3 of 7/64 folds to bin 21
    samples = tone({1: 0.6, 3: 0.6 * ratio})
    if ratio < 1:
        fundamental, harmonics = thd.amplitudes(samples, 7)
        assert fundamental == pytest.approx(0.6, rel=1e-9)
        assert harmonics[3] == pytest.approx(0.6 * ratio, rel=1e-9)
        assert sinefit.thd_fit_db(samples, 7) == pytest.approx(20 * math.log10(ratio), abs=1e-6)
    else:
        with pytest.raises(record.RecordError, match="bin 21 holds more than bin 7"):
            thd.amplitudes(samples, 7)
        with pytest.raises(record.RecordError, match="finds the tone at 21"):
            sinefit.fit(samples, 7)


@pytest.mark.parametrize("level_db", [-59.9, -60.1])
def test_records_just_past_the_limit_on_each_side(level_db):
    samples = tone({1: 0.6, 5: 0.6 * 10 ** (level_db / 20)})
    assert thd.thd_fft_db(samples, 7) == pytest.approx(level_db, abs=0.01)
    assert sinefit.thd_fit_db(samples, 7) == pytest.approx(level_db, abs=0.01)
    # on the side of -60 dB that it was written on
    assert (thd.thd_fft_db(samples, 7) > -60) == (level_db > -60)


@pytest.mark.parametrize("second,third,largest", [(1e-3, 2e-3, 3), (2e-3, 1e-3, 2)])
def test_two_unequal_harmonics_in_both_orders(tmp_path, second, third, largest):
    path = write(tmp_path / "held.txt", tone({1: 0.6, 2: second, 3: third}))
    result = run("thd.py", path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    # sqrt(1 + 4) mV / 0.6 V: 20 log10(3.7268e-3) = -48.573 dB in either order
    assert printed["thd_hold_db"] == pytest.approx(-48.573, abs=0.01)
    assert printed["largest_harmonic"] == largest
    assert printed["largest_harmonic_dbc"] == pytest.approx(20 * math.log10(2e-3 / 0.6), abs=0.01)


@pytest.mark.parametrize("name,says", [
    ("short.txt", "63 samples where the record says 64"),
    ("long.txt", "65 samples where the record says 64"),
    ("garbled.txt", ":31: expected 'held = VALUE'"),
    ("nan.txt", "not a finite number"),
    ("off_bin.txt", "falls between bins"),
    ("no_header.txt", "expected 'periods = N'"),
    ("no_tone.txt", ":2: the record does not name its tone"),
    ("garbled_tone.txt", ":2: garbled tone"),
    ("nyquist_tone.txt", ":2: the tone must lie between DC and Nyquist"),
    ("empty.txt", "empty record"),
    ("missing.txt", "no such record"),
])
@pytest.mark.parametrize("script", ["thd.py", "sinefit.py"])
def test_a_bad_record_fails(script, name, says):
    result = run(script, CASES / name)
    assert result.returncode != 0
    assert says in result.stderr
    assert "=" not in result.stdout


def test_a_tone_between_bins_fails(tmp_path):
    # 7.5 cycles in 64 samples put the tone on bin 7.5; in 128 it sits on bin 15
    result = run("thd.py", write(tmp_path / "held.txt", tone({1: 0.6}, 7.5), cycles=7.5))
    assert result.returncode != 0
    assert "falls between bins" in result.stderr


@pytest.mark.parametrize("script", ["thd.py", "sinefit.py"])
def test_a_record_with_no_tone_fails(tmp_path, script):
    result = run(script, write(tmp_path / "held.txt", np.zeros(64)))
    assert result.returncode != 0
    assert "no fundamental" in result.stderr


def test_no_record_named_and_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(record.RecordError):
        record.record_path(["thd.py"])


def test_methods_that_disagree_fail():
    thd.agree(-80.0, -80.49)
    with pytest.raises(record.RecordError):
        thd.agree(-80.0, -80.51)
    with pytest.raises(record.RecordError):
        thd.agree(-80.51, -80.0)
    with pytest.raises(record.RecordError):
        thd.agree(float("nan"), -80.0)


# held samples of the thd bench on the schematic at tt (tests/cases/thd/README.md)
@pytest.mark.parametrize("name,cycles", [("bench_tt.txt", 7), ("bench_13.txt", 13),
                                         ("bench_31.txt", 31)])
def test_a_bench_record_gives_the_same_thd_both_ways(name, cycles):
    result = run("thd.py", CASES / name)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert abs(printed["thd_hold_db"] - printed["thd_fit_db"]) <= 0.5
    assert printed["fund_mv"] == pytest.approx(600, rel=0.02)
    assert printed["fit_cycles"] == pytest.approx(cycles, abs=sinefit.TONE_TOLERANCE)

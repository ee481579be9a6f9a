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


def tone(amplitudes, count=64, offset=0.01):
    """Samples of a tone at 7/64 of the clock with harmonics, each at its own
    phase: {harmonic: peak amplitude}."""
    n = np.arange(count)
    x = np.full(count, offset)
    for h, a in amplitudes.items():
        x += a * np.cos(2 * math.pi * h * 7 / 64 * n + 0.3 * h + 0.1)
    return x


def write(path, samples, periods=None):
    lines = [f"periods = {len(samples) if periods is None else periods}"]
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
    assert thd.thd_fft_db(tone(HAND)) == pytest.approx(HAND_DB, abs=0.1)


def test_sine_fit_matches_the_hand_calculation():
    assert sinefit.thd_fit_db(tone(HAND)) == pytest.approx(HAND_DB, abs=0.1)


def test_harmonics_fold_to_the_bins_of_the_specification():
    # Specification: harmonics 2 to 10 fold to bins 14, 21, 28, 29, 22, 15, 8, 1 and 6.
    assert list(record.harmonic_bins(64).values()) == [14, 21, 28, 29, 22, 15, 8, 1, 6]


@pytest.mark.parametrize("level_db", [-59.9, -60.1])
def test_records_just_past_the_limit_on_each_side(level_db):
    samples = tone({1: 0.6, 5: 0.6 * 10 ** (level_db / 20)})
    assert thd.thd_fft_db(samples) == pytest.approx(level_db, abs=0.01)
    assert sinefit.thd_fit_db(samples) == pytest.approx(level_db, abs=0.01)
    # on the side of -60 dB that it was written on
    assert (thd.thd_fft_db(samples) > -60) == (level_db > -60)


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
    ("empty.txt", "empty record"),
    ("missing.txt", "no such record"),
])
@pytest.mark.parametrize("script", ["thd.py", "sinefit.py"])
def test_a_bad_record_fails(script, name, says):
    result = run(script, CASES / name)
    assert result.returncode != 0
    assert says in result.stderr
    assert "=" not in result.stdout


def test_a_record_with_no_tone_fails(tmp_path):
    result = run("thd.py", write(tmp_path / "held.txt", np.zeros(64)))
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


def test_a_bench_record_gives_the_same_thd_both_ways():
    # held samples of the thd bench on the schematic at tt (tests/cases/thd/README.md)
    result = run("thd.py", CASES / "bench_tt.txt")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert abs(printed["thd_hold_db"] - printed["thd_fit_db"]) <= 0.5
    assert printed["fund_mv"] == pytest.approx(600, rel=0.02)

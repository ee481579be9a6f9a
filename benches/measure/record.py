"""Held-sample record of the thd bench"""

import math
import os
import re
from collections import namedtuple
from pathlib import Path

import numpy as np

# the deck's tone: `cycles` periods of it in every 64 clock periods
SPAN = 64
HARMONICS = range(2, 11)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PERIODS_LINE = re.compile(rf"^periods\s*=\s*({NUMBER})$")
TONE_LINE = re.compile(r"^cycles\s*=\s*(.*)$")
TONE_VALUE = re.compile(rf"^{NUMBER}$")
HELD_LINE = re.compile(rf"^held\s*=\s*(\S+)$")

Record = namedtuple("Record", "samples cycles")


class RecordError(Exception):
    pass


def read_tone(path, line):
    """The tone named on the record's second line, in cycles per 64 samples"""
    match = TONE_LINE.match(line)
    if not match:
        raise RecordError(f"{path}:2: the record does not name its tone: expected "
                          f"'cycles = C' (C periods of the tone in {SPAN} samples), read {line!r}")
    text = match.group(1).strip()
    if not TONE_VALUE.match(text):
        raise RecordError(f"{path}:2: garbled tone: expected 'cycles = C' with C a number, "
                          f"read {line!r}")
    cycles = float(text)
    if not 0 < cycles < SPAN / 2:
        raise RecordError(f"{path}:2: the tone must lie between DC and Nyquist "
                          f"(0 < C < {SPAN // 2}), read {line!r}")
    return cycles


def read_record(path):
    """Samples and tone of a record: a line "periods = N", a line "cycles = C",
    then N lines "held = VALUE"."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = [line.strip() for line in path.read_text().splitlines()]
    lines = [line for line in lines if line]
    if not lines:
        raise RecordError(f"{path}: empty record")

    # read the header
    match = PERIODS_LINE.match(lines[0])
    if not match:
        raise RecordError(f"{path}:1: expected 'periods = N', read {lines[0]!r}")
    count = float(match.group(1))
    if count != int(count) or count <= 0:
        raise RecordError(f"{path}:1: periods must be a positive integer, read {lines[0]!r}")
    count = int(count)
    cycles = read_tone(path, lines[1] if len(lines) > 1 else "")

    # read the samples
    values = []
    for number, line in enumerate(lines[2:], start=3):
        match = HELD_LINE.match(line)
        if not match:
            raise RecordError(f"{path}:{number}: expected 'held = VALUE', read {line!r}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number: {line!r}") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: not a finite number: {line!r}")
        values.append(value)
    if len(values) != count:
        raise RecordError(f"{path}: {len(values)} samples where the record says {count}")
    return Record(np.array(values), cycles)


def record_path(argv):
    """The record named on the command line, or held.txt in the run folder"""
    if len(argv) > 1:
        return Path(argv[1])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("no record named and SIGNOFF_DIR is not set")
    return Path(folder) / "held.txt"


def fundamental_bin(count, cycles):
    """FFT bin of a tone of `cycles` periods in 64 samples, in a record of `count` samples"""
    position = cycles * count / SPAN
    if abs(position - round(position)) > 1e-9:
        raise RecordError(f"{count} samples: the tone of {cycles:g} cycles in {SPAN} falls "
                          f"between bins (bin {position:g})")
    return int(round(position))


def folded_bin(harmonic, count, cycles):
    """Bin that a harmonic of the tone lands on after sampling (folded into 0..N/2)."""
    k = (harmonic * fundamental_bin(count, cycles)) % count
    return count - k if k > count // 2 else k


def harmonic_bins(count, cycles):
    """The folded bin of each harmonic 2 to 10, refused if two share a bin
    or one lands on DC or the fundamental."""
    fundamental = fundamental_bin(count, cycles)
    bins = {h: folded_bin(h, count, cycles) for h in HARMONICS}
    taken = {0: "DC", fundamental: "the fundamental"}
    for h, k in bins.items():
        if k in taken:
            raise RecordError(f"harmonic {h} folds onto bin {k}, already {taken[k]}")
        taken[k] = f"harmonic {h}"
    return bins


def thd_db(fundamental, harmonics):
    """THD in dB from the fundamental's amplitude and the harmonics' amplitudes."""
    if not fundamental > 0:
        raise RecordError(f"no fundamental in the record (amplitude {fundamental})")
    total = math.sqrt(sum(a * a for a in harmonics.values()))
    if total == 0:
        raise RecordError("no harmonic content at all: the record is not a simulation")
    return 20 * math.log10(total / fundamental)


def largest(harmonics):
    """The harmonic with the largest amplitude, as (number, amplitude)."""
    return max(harmonics.items(), key=lambda item: item[1])

"""Held-sample record of the thd bench"""

import math
import os
import re
from pathlib import Path

import numpy as np

FIN_OVER_FS = (7, 64)   # fin / fs of the thd bench: 7/64 MHz at 1 MHz
HARMONICS = range(2, 11)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PERIODS_LINE = re.compile(rf"^periods\s*=\s*({NUMBER})$")
HELD_LINE = re.compile(rf"^held\s*=\s*(\S+)$")


class RecordError(Exception):
    pass


def read_record(path):
    """Samples of a record: a line "periods = N", then N lines "held = VALUE"."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = [line.strip() for line in path.read_text().splitlines()]
    lines = [line for line in lines if line]
    if not lines:
        raise RecordError(f"{path}: empty record")
    match = PERIODS_LINE.match(lines[0])
    if not match:
        raise RecordError(f"{path}:1: expected 'periods = N', read {lines[0]!r}")
    count = float(match.group(1))
    if count != int(count) or count <= 0:
        raise RecordError(f"{path}:1: periods must be a positive integer, read {lines[0]!r}")
    count = int(count)
    values = []
    for number, line in enumerate(lines[1:], start=2):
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
    return np.array(values)


def record_path(argv):
    """The record named on the command line, or held.txt in the run folder"""
    if len(argv) > 1:
        return Path(argv[1])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("no record named and SIGNOFF_DIR is not set")
    return Path(folder) / "held.txt"


def fundamental_bin(count):
    """FFT bin of the input tone in a record of `count` samples (7 in 64)."""
    cycles, period = FIN_OVER_FS
    if count % period:
        raise RecordError(f"{count} samples: the tone falls between bins "
                          f"(the count must be a multiple of {period})")
    return cycles * count // period


def folded_bin(harmonic, count):
    """Bin that a harmonic of the tone lands on after sampling (folded into 0..N/2)."""
    k = (harmonic * fundamental_bin(count)) % count
    return count - k if k > count // 2 else k


def harmonic_bins(count):
    """The folded bin of each harmonic 2 to 10, refused if two share a bin
    or one lands on DC or the fundamental."""
    fundamental = fundamental_bin(count)
    bins = {h: folded_bin(h, count) for h in HARMONICS}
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

"""Hold-mode THD by least-squares sine fit"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from record import (FIN_OVER_FS, HARMONICS, RecordError, harmonic_bins,  # noqa: E402
                    read_record, record_path, thd_db)


def fit(samples):
    """Amplitudes of a constant, the tone and its harmonics 2 to 10 fitted at the known frequency"""
    count = len(samples)
    harmonic_bins(count)   # the record's contract: a whole number of tone periods
    cycles, period = FIN_OVER_FS
    n = np.arange(count)
    orders = [1] + list(HARMONICS)
    columns = [np.ones(count)]
    for h in orders:
        phase = 2 * math.pi * h * cycles / period * n
        columns += [np.cos(phase), np.sin(phase)]
    basis = np.column_stack(columns)
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise RecordError(f"{count} samples cannot tell the harmonics apart")
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    amplitudes = {}
    for index, h in enumerate(orders):
        a, b = coefficients[1 + 2 * index], coefficients[2 + 2 * index]
        amplitudes[h] = math.hypot(a, b)
    return amplitudes


def thd_fit_db(samples):
    amplitudes = fit(samples)
    fundamental = amplitudes.pop(1)
    return thd_db(fundamental, amplitudes)


def main(argv):
    try:
        samples = read_record(record_path(argv))
        print(f"thd_fit_db = {thd_fit_db(samples):.3f}")
    except RecordError as error:
        print(f"sinefit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

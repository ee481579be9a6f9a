"""Hold-mode THD by least-squares sine fit"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from record import (HARMONICS, SPAN, RecordError, harmonic_bins,  # noqa: E402
                    read_record, record_path, thd_db)

ORDERS = [1] + list(HARMONICS)
GRID = 4           # trial frequencies per bin in the coarse search
ITERATIONS = 8     # Gauss-Newton steps in each of the two frequency fits
SETTLED = 1e-6     # bins: the last step of a fit that has converged

# A fitted tone more than 1e-3 bin from the named one is refused. The fit
# lands within 4e-6 bin of the tone on the bench records, where the
# simulator's noise (about 7 uV rms on the 0.6 V tone) sets its error, while
# a record taken at any other tone that the deck can put on a bin is a whole
# bin away. An offset inside the tolerance can still leak up to -57 dB into
# the FFT's harmonic bins, and the agreement of the two methods catches that.
TONE_TOLERANCE = 1e-3


def columns(count, omega, orders):
    """A constant, then a cosine and a sine at each order of omega"""
    n = np.arange(count)
    parts = [np.ones(count)]
    for h in orders:
        parts += [np.cos(h * omega * n), np.sin(h * omega * n)]
    return np.column_stack(parts)


def solve(basis, samples):
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return coefficients


def coarse_tone(samples):
    """The trial frequency, on a grid of a quarter bin, at which a sine fits best"""
    count = len(samples)
    best, best_residual = None, math.inf
    for step in range(1, GRID * count // 2):
        omega = 2 * math.pi * step / (GRID * count)
        basis = columns(count, omega, [1])
        residual = np.sum((samples - basis @ solve(basis, samples)) ** 2)
        if residual < best_residual:
            best, best_residual = omega, residual
    return best


def frequency_fit(samples, omega, orders):
    """Gauss-Newton on the frequency of a sum of harmonics of omega (IEEE 1057's
    four-parameter fit with orders [1]), as (omega, last step)."""
    count = len(samples)
    n = np.arange(count)
    for _ in range(ITERATIONS):
        basis = columns(count, omega, orders)
        coefficients = solve(basis, samples)

        # add the derivative of the model by the frequency
        slope = np.zeros(count)
        for index, h in enumerate(orders):
            a, b = coefficients[1 + 2 * index], coefficients[2 + 2 * index]
            slope += h * n * (-a * np.sin(h * omega * n) + b * np.cos(h * omega * n))
        step = solve(np.column_stack([basis, slope]), samples)[-1]
        omega += step
    return omega, step


def check_tone(fitted, named, count, tolerance=TONE_TOLERANCE):
    """Refuse a fitted tone (cycles in 64 samples) more than `tolerance` bins off the named one"""
    offset = abs(fitted - named) * count / SPAN
    if not offset <= tolerance:
        raise RecordError(f"the sine fit finds the tone at {fitted:.6f} cycles in {SPAN} samples "
                          f"where the record names {named:g}, {offset:.3g} bin apart "
                          f"(at most {tolerance})")


def fit(samples, cycles):
    """Amplitudes of the tone and its harmonics 2 to 10, fitted at the tone that
    the fit finds itself, and that tone in cycles per 64 samples"""
    count = len(samples)
    harmonic_bins(count, cycles)   # the record's contract: a whole number of tone periods
    if not np.ptp(samples) > 0:
        raise RecordError("no fundamental in the record (every sample is the same)")

    # find the tone: coarse search, four-parameter fit, then with the harmonics
    # in the model, because a harmonic folding next to the tone pulls the
    # four-parameter fit off it
    omega = coarse_tone(samples)
    omega, _ = frequency_fit(samples, omega, [1])
    # refuse a record at another tone before the second fit, which need not settle there
    check_tone(omega * SPAN / (2 * math.pi), cycles, count, tolerance=0.5)
    omega, step = frequency_fit(samples, omega, ORDERS)
    if not abs(step) * count / (2 * math.pi) <= SETTLED:
        raise RecordError(f"the sine fit has not settled after {ITERATIONS} steps "
                          f"(last step {abs(step) * count / (2 * math.pi):.3g} bin)")
    fitted = omega * SPAN / (2 * math.pi)
    check_tone(fitted, cycles, count)

    # fit the harmonics at the fitted tone
    basis = columns(count, omega, ORDERS)
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise RecordError(f"{count} samples cannot tell the harmonics apart")
    coefficients = solve(basis, samples)
    amplitudes = {}
    for index, h in enumerate(ORDERS):
        a, b = coefficients[1 + 2 * index], coefficients[2 + 2 * index]
        amplitudes[h] = math.hypot(a, b)
    return amplitudes, fitted


def thd_fit_db(samples, cycles):
    amplitudes, _ = fit(samples, cycles)
    fundamental = amplitudes.pop(1)
    return thd_db(fundamental, amplitudes)


def main(argv):
    try:
        record = read_record(record_path(argv))
        amplitudes, fitted = fit(record.samples, record.cycles)
        fundamental = amplitudes.pop(1)
        thd = thd_db(fundamental, amplitudes)
    except RecordError as error:
        print(f"sinefit: {error}", file=sys.stderr)
        return 1
    print(f"thd_fit_db = {thd:.3f}")
    print(f"fit_cycles = {fitted:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

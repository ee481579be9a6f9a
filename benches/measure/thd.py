"""Hold-mode THD of sh_tia by FFT"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from record import (RecordError, fundamental_bin, harmonic_bins, largest,  # noqa: E402
                    read_record, record_path, thd_db)
from sinefit import thd_fit_db  # noqa: E402

AGREEMENT_DB = 0.5


def amplitudes(samples):
    """Peak amplitude of the tone and of each harmonic 2 to 10, no window"""
    count = len(samples)
    spectrum = np.abs(np.fft.rfft(samples))

    def amplitude(k):
        # a bin inside the band holds half of a cosine's amplitude times N;
        # the Nyquist bin holds all of it
        return spectrum[k] / count * (1 if k == count // 2 else 2)

    fundamental = amplitude(fundamental_bin(count))
    harmonics = {h: amplitude(k) for h, k in harmonic_bins(count).items()}
    return fundamental, harmonics


def thd_fft_db(samples):
    fundamental, harmonics = amplitudes(samples)
    return thd_db(fundamental, harmonics)


def agree(first, second, tolerance=AGREEMENT_DB):
    if not abs(first - second) <= tolerance:
        raise RecordError(f"the FFT gives {first:.3f} dB and the sine fit {second:.3f} dB, "
                          f"more than {tolerance} dB apart")


def main(argv):
    # check the FFT against the sine fit before printing either
    try:
        samples = read_record(record_path(argv))
        fundamental, harmonics = amplitudes(samples)
        fft = thd_db(fundamental, harmonics)
        fitted = thd_fit_db(samples)
        agree(fft, fitted)
        order, size = largest(harmonics)
    except RecordError as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    print(f"thd_hold_db = {fft:.3f}")
    print(f"thd_fit_db = {fitted:.3f}")
    print(f"fund_mv = {fundamental * 1e3:.3f}")
    print(f"largest_harmonic = {order}")
    print(f"largest_harmonic_dbc = {20 * math.log10(size / fundamental):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Hold-mode THD of sh_tia by FFT"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from record import (SPAN, RecordError, fundamental_bin, harmonic_bins,  # noqa: E402
                    largest, read_record, record_path, thd_db)
from sinefit import fit  # noqa: E402

AGREEMENT_DB = 0.5


def amplitudes(samples, cycles):
    """Peak amplitude of the tone and of each harmonic 2 to 10, no window"""
    count = len(samples)
    spectrum = np.abs(np.fft.rfft(samples))
    tone = fundamental_bin(count, cycles)
    bins = harmonic_bins(count, cycles)

    # refuse a record whose largest non-DC bin is not the named tone's
    if not spectrum[tone] > 0:
        raise RecordError(f"no fundamental in the record (bin {tone} is empty)")
    rival = max((k for k in range(1, len(spectrum)) if k != tone), key=lambda k: spectrum[k])
    if not spectrum[tone] > spectrum[rival]:
        raise RecordError(f"bin {rival} holds more than bin {tone} of the named tone "
                          f"({cycles:g} cycles in {SPAN} samples): the record is not at that tone")

    def amplitude(k):
        # a bin inside the band holds half of a cosine's amplitude times N;
        # the Nyquist bin holds all of it
        return spectrum[k] / count * (1 if k == count // 2 else 2)

    fundamental = amplitude(tone)
    harmonics = {h: amplitude(k) for h, k in bins.items()}
    return fundamental, harmonics


def thd_fft_db(samples, cycles):
    fundamental, harmonics = amplitudes(samples, cycles)
    return thd_db(fundamental, harmonics)


def agree(first, second, tolerance=AGREEMENT_DB):
    if not abs(first - second) <= tolerance:
        raise RecordError(f"the FFT gives {first:.3f} dB and the sine fit {second:.3f} dB, "
                          f"more than {tolerance} dB apart")


def main(argv):
    # check the FFT against the sine fit before printing either
    try:
        record = read_record(record_path(argv))
        fundamental, harmonics = amplitudes(record.samples, record.cycles)
        fft = thd_db(fundamental, harmonics)
        fit_amplitudes, fit_tone = fit(record.samples, record.cycles)
        fit_fundamental = fit_amplitudes.pop(1)
        fit_db = thd_db(fit_fundamental, fit_amplitudes)
        agree(fft, fit_db)
        order, size = largest(harmonics)
    except RecordError as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    print(f"thd_hold_db = {fft:.3f}")
    print(f"thd_fit_db = {fit_db:.3f}")
    print(f"fund_mv = {fundamental * 1e3:.3f}")
    print(f"largest_harmonic = {order}")
    print(f"largest_harmonic_dbc = {20 * math.log10(size / fundamental):.3f}")
    print(f"fit_cycles = {fit_tone:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

import math
import numbers

import numpy as np

OSR = 64
LOW_BIN = 3
SIDE_BINS = 2
MIN_BAND_BINS = 16


class SpectrumError(ValueError):
    pass


def band_edge(length, osr=OSR):
    return length // (2 * osr)


def check_record(record, tone_bin, osr=OSR):
    record = np.asarray(record, dtype=float)
    if record.ndim != 1:
        raise SpectrumError(f"record must be one-dimensional, got shape {record.shape}")
    if not np.all(np.isfinite(record)):
        raise SpectrumError(f"record holds {np.count_nonzero(~np.isfinite(record))} non-finite values")
    edge = band_edge(len(record), osr)
    if edge < MIN_BAND_BINS:
        raise SpectrumError(f"record of {len(record)} samples is too short, OSR {osr} "
                            f"needs at least {2 * osr * MIN_BAND_BINS}")
    if isinstance(tone_bin, bool) or not isinstance(tone_bin, numbers.Integral):
        raise SpectrumError(f"tone bin must be an integer, got {tone_bin!r}")
    if tone_bin >= edge:
        raise SpectrumError(f"tone bin {tone_bin} is at or past the band edge, bin {edge}")
    if tone_bin - SIDE_BINS < LOW_BIN or tone_bin + SIDE_BINS > edge:
        raise SpectrumError(f"signal bins {tone_bin - SIDE_BINS} to {tone_bin + SIDE_BINS} "
                            f"leave the band, bins {LOW_BIN} to {edge}")
    return record


def check_bits(bits):
    bits = np.asarray(bits)
    if bits.dtype.kind not in "biuf":
        raise SpectrumError(f"bits must be numbers, got {bits.dtype}")
    bits = bits.astype(float)
    bad = ~np.isin(bits, (-1.0, 1.0))
    if np.any(bad):
        first = np.flatnonzero(bad.ravel())[0]
        raise SpectrumError(f"{np.count_nonzero(bad)} values are not +1 or -1, "
                            f"the first is {bits.ravel()[first]!r} at index {first}")
    return bits


def power_spectrum(record):
    """Hann-windowed power per bin, scaled so that a full-scale (amplitude 1) coherent sine
    sums to 1 over its signal bins."""
    window = np.hanning(len(record))
    magnitude = np.abs(np.fft.rfft(record * window)) / (np.sum(window) / 2)
    return magnitude ** 2 / 1.5


def signal_bins(tone_bin):
    return np.arange(tone_bin - SIDE_BINS, tone_bin + SIDE_BINS + 1)


def powers(record, tone_bin, osr=OSR):
    """Signal power and in-band error power (harmonics included) of one real record."""
    record = check_record(record, tone_bin, osr)
    spectrum = power_spectrum(record)
    band = np.zeros(len(spectrum), dtype=bool)
    band[LOW_BIN:band_edge(len(record), osr) + 1] = True
    band[signal_bins(tone_bin)] = False
    return spectrum[signal_bins(tone_bin)].sum(), spectrum[band].sum()


def record_sndr_db(record, tone_bin, osr=OSR):
    signal, error = powers(record, tone_bin, osr)
    if error <= 0.0:
        raise SpectrumError("no in-band error power")
    return 10 * math.log10(signal / error)


def record_hd3_dbc(record, tone_bin, osr=OSR):
    record = check_record(record, tone_bin, osr)
    edge = band_edge(len(record), osr)
    third = 3 * tone_bin
    if third + SIDE_BINS > edge:
        raise SpectrumError(f"third harmonic bins {third - SIDE_BINS} to {third + SIDE_BINS} "
                            f"leave the band, bins {LOW_BIN} to {edge}")
    spectrum = power_spectrum(record)
    signal = spectrum[signal_bins(tone_bin)].sum()
    harmonic = spectrum[signal_bins(third)].sum()
    if signal <= 0.0 or harmonic <= 0.0:
        raise SpectrumError("signal or third-harmonic power is zero")
    return 10 * math.log10(harmonic / signal)


def record_dbfs(record):
    """Spectrum in dBFS per bin, where a full-scale sine reads 0 dBFS at its bin."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or not np.all(np.isfinite(record)):
        raise SpectrumError("record must be one-dimensional and finite")
    window = np.hanning(len(record))
    magnitude = np.abs(np.fft.rfft(record * window)) / (np.sum(window) / 2)
    return 20 * np.log10(np.maximum(magnitude, 1e-15))


# bit-level entries

def sndr_db(bits, tone_bin, osr=OSR):
    return record_sndr_db(check_bits(bits), tone_bin, osr)


def hd3_dbc(bits, tone_bin, osr=OSR):
    return record_hd3_dbc(check_bits(bits), tone_bin, osr)


def spectrum_dbfs(bits):
    return record_dbfs(check_bits(bits))

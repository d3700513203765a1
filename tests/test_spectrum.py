import math

import numpy as np
import pytest

from model import spectrum

LENGTH = 1 << 18
TONE_BIN = 257


def tone(amplitude, tone_bin=TONE_BIN, length=LENGTH):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(length) / length + 0.3)


def noise(rms, length=LENGTH, seed=11):
    return rms * np.random.default_rng(seed).standard_normal(length)


def predicted_sndr_db(amplitude, rms, length=LENGTH, tone_bin=TONE_BIN, osr=64):
    # white noise puts rms^2 / (length / 2) in each bin
    edge = length // (2 * osr)
    error_bins = edge - spectrum.LOW_BIN + 1 - (2 * spectrum.SIDE_BINS + 1)
    return 10 * math.log10((amplitude ** 2 / 2) / (rms ** 2 * error_bins / (length / 2)))


def second_order_bits(amplitude, tone_bin, length, settle=256):
    phase = 2 * np.pi * tone_bin * (np.arange(length + settle) - settle) / length
    x1 = x2 = 0.0
    bits = np.empty(length + settle)
    for n, level in enumerate(amplitude * np.sin(phase)):
        bits[n] = 1.0 if 2 * x1 + x2 >= 0 else -1.0
        x2 += x1
        x1 += level - bits[n]
    return bits[settle:]


# figures

def test_sndr_of_known_powers():
    record = tone(0.5) + noise(1e-3)
    measured = spectrum.record_sndr_db(record, TONE_BIN)
    assert measured == pytest.approx(predicted_sndr_db(0.5, 1e-3), abs=0.5)


def test_twice_the_noise_costs_six_db():
    clean = spectrum.record_sndr_db(tone(0.5) + noise(1e-3), TONE_BIN)
    noisy = spectrum.record_sndr_db(tone(0.5) + noise(2e-3), TONE_BIN)
    assert clean - noisy == pytest.approx(20 * math.log10(2), abs=0.1)


def test_hd3_of_known_harmonic():
    fundamental = tone(0.5)
    third = tone(0.5 * 10 ** (-70 / 20), 3 * TONE_BIN)
    measured = spectrum.record_hd3_dbc(fundamental + third + noise(1e-5), TONE_BIN)
    assert measured == pytest.approx(-70.0, abs=0.5)


def test_harmonic_counts_as_error():
    fundamental = tone(0.5)
    third = tone(0.5 * 10 ** (-50 / 20), 3 * TONE_BIN)
    assert spectrum.record_sndr_db(fundamental + third + noise(1e-7), TONE_BIN) == pytest.approx(50.0, abs=0.1)


def test_full_scale_sine_reads_zero_dbfs():
    levels = spectrum.record_dbfs(tone(1.0, 17, 8192))
    assert levels[17] == pytest.approx(0.0, abs=1e-3)
    assert np.argmax(levels) == 17


def test_modulator_bits_at_minus_six_dbfs():
    bits = second_order_bits(0.5, 17, 8192)
    assert 55 < spectrum.sndr_db(bits, 17) < 80
    assert spectrum.hd3_dbc(bits, 17) < -60
    assert spectrum.spectrum_dbfs(bits)[17] == pytest.approx(-6.02, abs=0.1)


# rejections

def test_bin_at_or_past_band_edge_fails():
    record = tone(0.5, 17, 8192)
    for tone_bin in (64, 65, 200):
        with pytest.raises(spectrum.SpectrumError, match="band edge"):
            spectrum.record_sndr_db(record, tone_bin)


def test_signal_bins_outside_band_fail():
    record = tone(0.5, 17, 8192)
    for tone_bin in (0, 2, 4, 63, -17):
        with pytest.raises(spectrum.SpectrumError):
            spectrum.record_sndr_db(record, tone_bin)


def test_third_harmonic_outside_band_fails():
    record = tone(0.5, 25, 8192)
    assert spectrum.record_sndr_db(record + noise(1e-4, 8192), 25) > 60
    with pytest.raises(spectrum.SpectrumError, match="third harmonic"):
        spectrum.record_hd3_dbc(record, 25)


def test_swapped_arguments_fail():
    bits = second_order_bits(0.5, 17, 8192)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(17, bits)
    with pytest.raises(spectrum.SpectrumError, match="integer"):
        spectrum.record_sndr_db(bits, 17.0)


def test_short_record_fails():
    with pytest.raises(spectrum.SpectrumError, match="too short"):
        spectrum.record_sndr_db(tone(0.5, 5, 1024), 5)


def test_garbled_bits_fail():
    bits = second_order_bits(0.5, 17, 8192)
    bits[100] = 0.0
    with pytest.raises(spectrum.SpectrumError, match="index 100"):
        spectrum.sndr_db(bits, 17)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.hd3_dbc(np.where(bits > 0, 1.8, 0.0), 17)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.spectrum_dbfs(bits.astype(str))


def test_non_finite_record_fails():
    record = tone(0.5, 17, 8192)
    record[10] = np.nan
    with pytest.raises(spectrum.SpectrumError, match="non-finite"):
        spectrum.record_sndr_db(record, 17)
    bits = second_order_bits(0.5, 17, 8192)
    bits[5] = np.inf
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(bits, 17)

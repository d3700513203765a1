import math
from dataclasses import dataclass

import numba
import numpy as np

from model import spectrum
from model.loop import run
from model.parameters import Curve, Integrator, Noise, Parameters, Quantizer, Summer

from . import design, gain

LENGTH = 65536
SETTLE = 2048

# five coherent tones near 500 kHz, because one tone alone scatters by about 1 dB
TONE_BINS = (119, 123, 127, 131, 137)


@dataclass(frozen=True)
class Run:
    sqnr_db: float
    transition_rate: float
    peak1: float
    peak2: float


def sqnr(bits, tone_bins=TONE_BINS, osr=design.OSR):
    """SQNR in dB of coherent tones, one record per row.

    Signal and in-band error powers are summed over the records before the
    ratio is taken.
    """
    signal = 0.0
    error = 0.0
    for record, tone_bin in zip(np.atleast_2d(bits), tone_bins, strict=True):
        record_signal, record_error = spectrum.powers(record, tone_bin, osr)
        signal += record_signal
        error += record_error
    return 10 * math.log10(signal / error)


def tones(tone_bins, length, settle):
    bins = np.asarray(tone_bins, dtype=float)[:, None]
    phase = 2 * math.pi * bins / length * (np.arange(length + settle) - settle)
    return np.sin(phase)


def discrete(leak1=0.0, leak2=0.0, level=design.TEST_LEVEL, length=LENGTH,
             tone_bins=TONE_BINS, settle=SETTLE):
    """Discrete-time CIFF loop for NTF (1 - z^-1)^2 with integrator poles
    at 1 - leak, one record per tone."""
    drive = level * tones(tone_bins, length, settle).T
    bits, first, second = _discrete_run(np.ascontiguousarray(drive), 1.0 - leak1, 1.0 - leak2)
    return _finish(bits.T[:, settle:], tone_bins, first[settle:], second[settle:])


@numba.njit
def _discrete_run(drive, keep1, keep2):
    total, count = drive.shape
    bits = np.zeros((total, count))
    first = np.zeros((total, count))
    second = np.zeros((total, count))
    for k in range(count):
        x1 = 0.0
        x2 = 0.0
        for n in range(total):
            bit = 1.0 if 2.0 * x1 + x2 >= 0.0 else -1.0
            bits[n, k] = bit
            x2 = keep2 * x2 + x1
            x1 = keep1 * x1 + drive[n, k] - bit
            first[n, k] = x1
            second[n, k] = x2
    return bits, first, second


def linear_curve(gm):
    """OTA table of a linear transconductor with no output conductance; bilinear
    interpolation is exact for it."""
    volts = np.linspace(-10.0, 10.0, 4)
    return Curve(volts, volts, gm * volts[:, None] + 0.0 * volts[None, :])


def _integrator(r_in, r_dac, c_int, ugf, dc_gain):
    if math.isinf(ugf):
        if math.isfinite(dc_gain):
            raise ValueError("an ideal integrator cannot leak; give its in-loop unity-gain frequency")
        return Integrator(r_in, r_dac, c_int, 0.0, 0.0, 0.0, None)

    # with no input capacitance the in-loop unity gain is gm / c_load
    c_load = c_int
    gm = ugf / design.PERIOD * c_load
    g_load = gm / dc_gain if math.isfinite(dc_gain) else 0.0
    return Integrator(r_in, r_dac, c_int, 0.0, c_load, g_load, linear_curve(gm))


def parameters(loop, coefficients, reference=design.FULL_SCALE_PEAK):
    """The loop model's parameters for a timing and a set of coefficients, with
    linear OTAs, the design's passives and no noise, offset or jitter."""
    a1, a2, k0 = coefficients
    # leakage is a constant over the gain, so the same maps turn it back into a gain
    gain1 = gain.leak_first(loop.leak1) if loop.leak1 > 0 else math.inf
    gain2 = gain.leak_second(loop.leak2) if loop.leak2 > 0 else math.inf
    first = _integrator(design.R_IN, design.R_DAC, design.C1, loop.ugf1, gain1)
    second = _integrator(design.R_2, math.inf, design.C2, loop.ugf2, gain2)
    tau = loop.tau * design.PERIOD
    adder = Summer(a1 / (design.G1 * reference), a2 / (design.G2 * reference), k0 / reference,
                   tau, tau, tau, loop.tau_prime * design.PERIOD)
    silent = Noise(np.array([1.0, 1e9]), np.array([1e-30, 1e-30]), 0.0)
    return Parameters(first, second, adder, Quantizer(loop.delay * design.PERIOD, reference=reference),
                      silent, period=design.PERIOD)


def continuous(loop, coefficients, level=design.TEST_LEVEL, length=LENGTH,
               tone_bins=TONE_BINS, settle=SETTLE):
    """The loop model with linear OTAs, one record per tone."""
    if not 0.0 < loop.delay < 1.0:
        raise ValueError(f"DAC delay {loop.delay:.3f} T is outside (0, 1)")
    model = parameters(loop, coefficients)
    amplitude = level * design.FULL_SCALE_PEAK
    records = [run(model, cycles=length, settle=settle, amplitude=amplitude,
                   frequency=tone_bin / (length * design.PERIOD), noise=False, jitter=False)
               for tone_bin in tone_bins]
    if [record.tone_bin for record in records] != list(tone_bins):
        raise ValueError("tone bins must be odd to stay where they are")
    bits = np.stack([record.bits for record in records])
    scale1 = design.G1 * design.FULL_SCALE_PEAK
    scale2 = design.G2 * design.FULL_SCALE_PEAK
    return Run(sqnr(bits, tone_bins), transition_rate(bits),
               max(record.y1_peak for record in records) / scale1,
               max(record.y2_peak for record in records) / scale2)


def transition_rate(bits):
    """Share of clock periods in which the bit changes, over records one a row."""
    return float(np.count_nonzero(np.diff(bits, axis=1)) / (bits.shape[0] * (bits.shape[1] - 1)))


def _finish(bits, tone_bins, first, second):
    return Run(sqnr(bits, tone_bins), transition_rate(bits),
               float(np.abs(first).max()), float(np.abs(second).max()))

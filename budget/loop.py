import math
from dataclasses import dataclass

import numba
import numpy as np

from . import design
from .coefficients import propagator, state_index, state_space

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


def sqnr(bits, tone_bins=TONE_BINS, osr=design.OSR, low_bin=3):
    """SQNR in dB of coherent tones, one record per row, Hann window.

    Signal and in-band error powers are summed over the records before the
    ratio is taken.
    """
    bits = np.atleast_2d(bits)
    count = bits.shape[1]
    spectra = np.abs(np.fft.rfft(bits * np.hanning(count), axis=1)) ** 2
    edge = count // (2 * osr)
    signal = 0.0
    error = 0.0
    for spectrum, tone_bin in zip(spectra, tone_bins):
        signal_bins = np.arange(tone_bin - 2, tone_bin + 3)
        band = np.zeros(len(spectrum), dtype=bool)
        band[low_bin:edge + 1] = True
        band[signal_bins] = False
        signal += spectrum[signal_bins].sum()
        error += spectrum[band].sum()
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


def continuous(loop, coefficients, level=design.TEST_LEVEL, length=LENGTH,
               tone_bins=TONE_BINS, settle=SETTLE):
    """Continuous-time loop, exact at the sampling instants, with an NRZ DAC
    that switches delay periods after each decision (0 <= delay < 1).

    The tone is two oscillator states ahead of the loop states. The loop
    block of the one-period transition does not depend on the tone, so the
    tone's share of each period is computed ahead for every tone at once.
    """
    if not 0.0 <= loop.delay < 1.0:
        raise ValueError(f"DAC delay {loop.delay:.3f} T is outside [0, 1)")
    index = state_index(loop, with_tone=True)
    total = length + settle
    steps = np.arange(total) - settle
    forced = []
    for tone_bin in tone_bins:
        omega = 2 * math.pi * tone_bin / length
        a, b, c, d = state_space(loop, coefficients, tone=(level, omega))
        phi_hold, gamma_hold = propagator(a, b, loop.delay)
        phi_rest, gamma_rest = propagator(a, b, 1.0 - loop.delay)
        phi = phi_rest @ phi_hold
        oscillator = np.stack([np.sin(omega * steps), np.cos(omega * steps)])
        forced.append((phi[2:, :2] @ oscillator).T)
    forced = np.stack(forced, axis=1)
    transition = phi[2:, 2:].T
    gamma_old = (phi_rest @ gamma_hold)[2:]
    gamma_new = gamma_rest[2:]
    output = c[2:]

    bits, history = _continuous_run(np.ascontiguousarray(forced), np.ascontiguousarray(transition),
                                    gamma_old.copy(), gamma_new.copy(), output.copy(), d)
    kept = history[settle:]
    return _finish(bits.T[:, settle:], tone_bins, kept[:, :, index["x1"] - 2], kept[:, :, index["x2"] - 2])


@numba.njit
def _continuous_run(forced, transition, gamma_old, gamma_new, output, direct):
    total, count, size = forced.shape
    bits = np.zeros((total, count))
    history = np.zeros((total, count, size))
    state = np.zeros(size)
    following = np.zeros(size)
    for k in range(count):
        for i in range(size):
            state[i] = 0.0
        previous = 1.0
        for n in range(total):
            level = direct * previous
            for i in range(size):
                level += output[i] * state[i]
            bit = 1.0 if level >= 0.0 else -1.0
            bits[n, k] = bit
            for j in range(size):
                value = forced[n, k, j] + gamma_old[j] * previous + gamma_new[j] * bit
                for i in range(size):
                    value += state[i] * transition[i, j]
                following[j] = value
            for i in range(size):
                state[i] = following[i]
                history[n, k, i] = following[i]
            previous = bit
    return bits, history


def _finish(bits, tone_bins, first, second):
    transitions = np.count_nonzero(np.diff(bits, axis=1)) / (bits.shape[0] * (bits.shape[1] - 1))
    return Run(sqnr(bits, tone_bins), float(transitions),
               float(np.abs(first).max()), float(np.abs(second).max()))

import math

from . import design


def nrz_jitter(jitter_rms=design.JITTER_RMS, transition_rate=design.TRANSITION_RATE,
               period=design.PERIOD, osr=design.OSR, full_scale_peak=design.FULL_SCALE_PEAK):
    """In-band rms error in volts of white edge jitter on an NRZ DAC.

    Each edge moves a full-scale step (2 x full scale) for sigma_t / T of a
    period. The error is white over fs / 2, so 1 / OSR of its power is in band.
    """
    step = 2 * full_scale_peak
    per_sample = jitter_rms / period * step * math.sqrt(transition_rate)
    return per_sample / math.sqrt(osr)

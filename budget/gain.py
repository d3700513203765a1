import math

import scipy.optimize

from . import design

ONE_DB = 10 ** 0.1


def leaky_noise(leak, osr=design.OSR):
    """In-band quantization noise of a second-order loop whose two NTF zeros
    sit at 1 - leak, relative to Delta^2 / 12, with the NTF denominator
    taken as constant (second-order form of Gerfers and Manoli, Section 3.1)."""
    keep = 1.0 - leak
    return (math.pi ** 4 * keep ** 4 / (5 * osr ** 5)
            + 2 * math.pi ** 2 * leak ** 2 * keep ** 2 / (3 * osr ** 3)
            + leak ** 4 / osr)


def critical_leak(osr=design.OSR, penalty=ONE_DB):
    """Leakage at which the in-band quantization noise rises by penalty."""
    reference = leaky_noise(0.0, osr)
    return scipy.optimize.brentq(lambda leak: leaky_noise(leak, osr) / reference - penalty,
                                 1e-9, 1.0 / osr * math.pi)


def critical_gain_estimate(osr=design.OSR, penalty=ONE_DB):
    """Leading-order form: A_V,1dB = sqrt(10 / (3 (penalty - 1))) OSR / pi."""
    return math.sqrt(10 / (3 * (penalty - 1))) * osr / math.pi


def leak_first(gain, g1=design.G1, r_in=design.R_IN, r_dac=design.R_DAC):
    """Leakage per period of the first integrator: both input resistors load
    its virtual ground, so its pole is (1 + R_in / R_dac) / (A R_in C1)."""
    return g1 * (1.0 + r_in / r_dac) / gain


def leak_second(gain, g1=design.G1, g2=design.G2):
    return g2 / g1 / gain


def decibels(gain):
    return 20 * math.log10(gain)


def from_decibels(level):
    return 10 ** (level / 20)

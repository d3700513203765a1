import math
import time
from dataclasses import replace

import numpy as np
import pytest

from budget import design
from budget import loop as budget_loop
from budget.coefficients import Loop, closed_form, derive
from model import loop
from model.parameters import Curve, Integrator, Noise, Parameters, Quantizer, Summer

PERIOD = design.PERIOD
TONE_BINS = (119, 127, 137)


def sqnr(parameters, tone_bins=TONE_BINS, cycles=65536):
    records = [loop.run(parameters, cycles=cycles, amplitude=0.4, frequency=tone_bin / (cycles * PERIOD),
                        noise=False, jitter=False) for tone_bin in tone_bins]
    return budget_loop.sqnr(np.stack([record.bits for record in records]), tone_bins)


def ideal(delay=0.5):
    return budget_loop.parameters(Loop(delay=delay), closed_form(delay))


def realistic(gain_scale=1.0, rc_scale=1.0, delay_scale=1.0):
    """A loop near the built one at tt, coefficients derived for the nominal timing."""
    timing = Loop(delay=0.59, tau=4e-9 / PERIOD, tau_prime=1.7 * 4e-9 / PERIOD,
                  ugf1=2 * math.pi * 400e6 * PERIOD, ugf2=2 * math.pi * 450e6 * PERIOD,
                  leak1=0.0141, leak2=0.0114)
    coefficients = derive(timing)
    moved = replace(timing, delay=timing.delay * delay_scale,
                    leak1=timing.leak1 / gain_scale, leak2=timing.leak2 / gain_scale)
    parameters = budget_loop.parameters(moved, coefficients)
    first = replace(parameters.first, c_int=parameters.first.c_int * rc_scale)
    return replace(parameters, first=first)


# known answers

def test_ideal_loop_matches_discrete_time_ntf():
    # the continuous loop with the closed-form coefficients is sample-exact to NTF (1 - z^-1)^2
    reference = budget_loop.discrete(tone_bins=TONE_BINS).sqnr_db
    assert sqnr(ideal()) == pytest.approx(reference, abs=1.0)
    assert 68.5 < reference < 71.0


def test_ideal_loop_state_peaks():
    record = loop.run(ideal(), cycles=16384, amplitude=0.4, frequency=500e3, noise=False, jitter=False)
    assert record.y1_peak / (design.G1 * 0.8) == pytest.approx(1.8, abs=0.15)
    assert record.y2_peak / (design.G2 * 0.8) == pytest.approx(4.0, abs=0.4)


def cubic_integrator(gm, knee, c_load):
    """OTA with current gm (v - v^3 / knee^2) and no output conductance."""
    inputs = np.linspace(-10e-3, 10e-3, 401)
    outputs = np.linspace(-2.0, 2.0, 5)
    current = gm * (inputs - inputs ** 3 / knee ** 2)[:, None] + 0.0 * outputs[None, :]
    return Integrator(30e3, math.inf, design.C1, 0.0, c_load, 0.0, Curve(inputs, outputs, current))


def test_cubic_ota_gives_predicted_third_harmonic():
    # open loop: no DAC, the second integrator undriven, the first integrating a sine
    gm, knee, amplitude, frequency, cycles = 1e-3, 5e-3, 0.02, 1e6, 4096
    first = cubic_integrator(gm, knee, design.C1)
    second = Integrator(1e30, math.inf, design.C2, 0.0, 0.0, 0.0, None)
    parameters = replace(ideal(), first=first, second=second,
                         quantizer=Quantizer(0.5 * PERIOD, reference=0.0))
    record = loop.run(parameters, cycles=cycles, settle=512, amplitude=amplitude, frequency=frequency,
                      noise=False, jitter=False)
    spectrum = np.abs(np.fft.rfft(record.y1 - record.y1.mean()))
    measured = 20 * math.log10(spectrum[3 * record.tone_bin] / spectrum[record.tone_bin])

    # the OTA must deliver the input current plus what charges c_load, so its
    # input carries (i/gm)^3 / (4 knee^2) at 3f; the output sees that once
    # directly and once through the input resistor and the integrator
    omega = 2 * math.pi * record.tone_bin / (cycles * PERIOD)
    rc = 30e3 * design.C1
    current = amplitude / 30e3 * (1 + first.c_load / first.c_int)
    third = (current / gm) ** 3 / (4 * knee ** 2)
    fundamental = amplitude / (omega * rc)
    predicted = 20 * math.log10(third * math.hypot(1.0, 1.0 / (3 * omega * rc)) / fundamental)
    assert -80 < predicted < -55
    assert measured == pytest.approx(predicted, abs=2.0)


# factor of two in a block parameter

def test_higher_ota_gain_raises_sqnr_and_lower_drops_it():
    nominal = sqnr(realistic())
    assert sqnr(realistic(gain_scale=0.5)) < nominal - 1.0
    assert sqnr(realistic(gain_scale=2.0)) > nominal - 0.5


def test_rc_error_of_two_drops_sqnr():
    nominal = sqnr(realistic())
    assert sqnr(realistic(rc_scale=2.0)) < nominal - 3.0
    assert sqnr(realistic(rc_scale=0.5)) < nominal - 3.0


def test_halved_dac_delay_drops_sqnr():
    assert sqnr(realistic(delay_scale=0.5)) < sqnr(realistic()) - 1.5


def test_noise_and_jitter_lower_sndr():
    parameters = realistic()
    noisy = replace(parameters, noise=Noise(np.array([1e3, 1e9]), np.array([200e-9, 200e-9]), 2e-12))
    quiet = loop.run(noisy, cycles=65536, amplitude=0.4, frequency=500e3, noise=False, jitter=False)
    loud = loop.run(noisy, cycles=65536, amplitude=0.4, frequency=500e3, seed=3)
    again = loop.run(noisy, cycles=65536, amplitude=0.4, frequency=500e3, seed=3)
    quiet_db = budget_loop.sqnr(quiet.bits, (quiet.tone_bin,))
    loud_db = budget_loop.sqnr(loud.bits, (loud.tone_bin,))
    # 200 nV/rtHz over 2 MHz is 283 uVrms, 60 dB under the tone
    assert loud_db < quiet_db - 3.0
    assert 55 < loud_db < 62
    assert np.array_equal(loud.bits, again.bits)


def test_shaped_noise_has_the_density():
    noise = Noise(np.array([1e4, 1e5, 1e8]), np.array([1e-6, 1e-7, 1e-7]))
    samples = loop.input_noise(noise, 1 << 18, PERIOD, np.random.default_rng(1))
    spectrum = np.abs(np.fft.rfft(samples)) ** 2 * 2 * PERIOD / len(samples)
    frequency = np.fft.rfftfreq(len(samples), PERIOD)
    white = (frequency > 1e6) & (frequency < 1e7)
    assert math.sqrt(spectrum[white].mean()) == pytest.approx(1e-7, rel=0.05)
    flicker = (frequency > 1.5e4) & (frequency < 2.5e4)
    assert math.sqrt(spectrum[flicker].mean()) == pytest.approx(10 ** (-6 + math.log10(2e4 / 1e4) * -1), rel=0.2)


# bad parameters

def test_delay_outside_period_fails():
    with pytest.raises(ValueError, match="outside one clock period"):
        loop.run(replace(ideal(), quantizer=Quantizer(1.2 * PERIOD)), cycles=1024)


def test_garbled_curve_fails():
    first = cubic_integrator(1e-3, 5e-3, design.C1)
    broken = replace(first, curve=Curve(first.curve.input_volts[::-1], first.curve.output_volts,
                                        first.curve.current))
    with pytest.raises(ValueError, match="grids must increase"):
        loop.run(replace(ideal(), first=broken), cycles=1024)
    nan = first.curve.current.copy()
    nan[3, 2] = math.nan
    with pytest.raises(ValueError, match="not finite"):
        loop.run(replace(ideal(), first=replace(first, curve=Curve(first.curve.input_volts,
                                                                   first.curve.output_volts, nan))), cycles=1024)


def test_speed(capsys):
    parameters = realistic()
    loop.run(parameters, cycles=1024, amplitude=0.4, frequency=500e3)
    start = time.process_time()
    loop.run(parameters, cycles=65536, settle=0, amplitude=0.4, frequency=500e3)
    speed = 65536 / (time.process_time() - start)
    with capsys.disabled():
        # the transistor figure is mod_tone's 576 cycles in 7.2 CPU-minutes at tt, from the readme
        print(f"\nloop model {speed:.0f} cycles/s, transistor mod_tone 1.3 cycles/s")
    assert speed > 1000

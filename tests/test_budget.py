import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from budget import gain, jitter, loop, noise, report, results
from budget.coefficients import Loop, closed_form, derive, pulse_response

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
PERIOD_NS = 1e9 / 256e6


# coefficients

def test_closed_form_half_period_delay():
    assert closed_form(0.5) == pytest.approx((2.0, 1.0, 0.875), abs=1e-12)


def test_closed_form_no_delay():
    assert closed_form(0.0) == pytest.approx((1.5, 1.0, 0.0), abs=1e-12)


def test_pulse_response_of_closed_form_is_target():
    # L(z) = (2 z^-1 - z^-2) / (1 - z^-1)^2 has samples 0, 2, 3, 4, ...
    response = pulse_response(Loop(delay=0.5), closed_form(0.5), 8)
    assert response == pytest.approx([0, 2, 3, 4, 5, 6, 7, 8], abs=1e-9)


@pytest.mark.parametrize("delay", [0.0, 0.25, 0.5, 0.5 + 0.3 / PERIOD_NS, 0.9])
def test_derivation_reduces_to_closed_form(delay):
    ideal = Loop(delay=delay, tau=1.02, tau_prime=1.02)
    assert derive(ideal) == pytest.approx(closed_form(delay), abs=1e-9)


def test_summer_lag_near_review_figures():
    # sanity only: about 2.8, 1, 1.6 is expected at tau'/tau = 1.8 (design review, R1)
    tau = 4.0 / PERIOD_NS
    a1, a2, k0 = derive(Loop(delay=0.5, tau=tau, tau_prime=1.8 * tau))
    assert 2.6 < a1 < 3.0
    assert 0.95 < a2 < 1.05
    assert 1.45 < k0 < 1.75


def test_leakage_is_not_fitted_into_coefficients():
    # leakage alone must leave the closed form, not inflate a2
    leaky = Loop(delay=0.5, leak1=0.02, leak2=0.025)
    assert derive(leaky, samples=16) == pytest.approx(closed_form(0.5), abs=1e-9)


def test_derived_coefficients_restore_lagged_loop():
    tau = 4.0 / PERIOD_NS
    lagged = Loop(delay=0.5, tau=tau, tau_prime=1.8 * tau)
    stale = loop.continuous(lagged, closed_form(0.5)).sqnr_db
    fitted = loop.continuous(lagged, derive(lagged)).sqnr_db
    assert stale < 62.0
    assert fitted > 68.0


# loop simulation

def test_leakage_cost_near_two_db():
    ideal = loop.discrete()
    leaky = loop.discrete(0.020, 0.025)
    assert 68.5 < ideal.sqnr_db < 70.5
    assert 1.0 < ideal.sqnr_db - leaky.sqnr_db < 3.0
    assert 0.55 < ideal.transition_rate < 0.65


def test_continuous_loop_matches_ideal_discrete():
    discrete = loop.discrete().sqnr_db
    continuous = loop.continuous(Loop(delay=0.5), closed_form(0.5)).sqnr_db
    assert continuous == pytest.approx(discrete, abs=1.0)


def test_sqnr_of_known_error():
    # tone of amplitude 1 plus white error of rms 1e-3: the in-band share is
    # 1 / OSR, so SQNR = 10 log10(0.5 / (1e-6 / 64)) = 75.05 dB
    count = loop.LENGTH
    rng = np.random.default_rng(7)
    bins = loop.TONE_BINS
    phase = 2 * np.pi * np.outer(bins, np.arange(count)) / count
    records = np.sin(phase) + 1e-3 * rng.standard_normal((len(bins), count))
    assert loop.sqnr(records, bins) == pytest.approx(75.05, abs=0.3)


# leakage and minimum gain

def test_leak_from_gain_matches_review_poles():
    # OTA1 at 28 dB and OTA2 at 22 dB put the poles at 0.8 and 1.0 MHz
    fs = 256e6
    first = gain.leak_first(gain.from_decibels(28.0)) * fs / (2 * math.pi)
    second = gain.leak_second(gain.from_decibels(22.0)) * fs / (2 * math.pi)
    assert first == pytest.approx(0.81e6, rel=0.02)
    assert second == pytest.approx(1.03e6, rel=0.02)


def test_critical_gain_leading_order():
    # sqrt(10 / (3 x 0.2589)) x 64 / pi = 3.588 x 20.37 = 73.1
    assert gain.critical_gain_estimate() == pytest.approx(73.1, rel=0.005)


def test_critical_leak_costs_one_db():
    leak = gain.critical_leak()
    ratio = gain.leaky_noise(leak) / gain.leaky_noise(0.0)
    assert 10 * math.log10(ratio) == pytest.approx(1.0, abs=1e-6)
    assert 1 / leak == pytest.approx(73.1, rel=0.1)


# noise and jitter

def test_resistor_noise_hand_figure():
    # R = 30k x 370/325 x (1 + 0.51e-3 x 58) = 35.164 kOhm
    # 8 k T (R_in + R_dac) B = 3.9558e-20 x 70.327e3 x 1.99e6 = 5.536e-9 V^2
    split = noise.first_integrator()
    assert noise.resistance(30e3, 370.0, 85.0) == pytest.approx(35.164e3, rel=1e-4)
    assert split.resistors == pytest.approx(74.41e-6, rel=1e-3)
    assert split.input_resistor == pytest.approx(split.dac_resistor)


def test_ota_noise_hand_figure():
    # 8 k T x (2/3) / 1.2 mS x (1 + 1)^2 x 1.99e6 = 1.749e-10 V^2
    assert noise.first_integrator().ota == pytest.approx(13.23e-6, rel=1e-3)


def test_jitter_hand_figure():
    # 2 ps x 256 MHz x 1.6 V x sqrt(0.59) / sqrt(64) = 78.65 uVrms
    assert jitter.nrz_jitter() == pytest.approx(78.65e-6, rel=1e-3)


# block results

def test_shipped_corner_files_parse():
    for corner in results.CORNERS:
        figures = results.read_corner(corner)
        assert set(results.FIGURES) <= set(figures)
        first = results.corner_file(corner).read_text().splitlines()[0]
        assert "plan estimates" in first and "not" in first


def test_loop_from_figures():
    timing = results.loop_from_figures(results.read_corner("tt"))
    assert timing.delay == pytest.approx(2.253 / PERIOD_NS)
    assert timing.ugf1 == pytest.approx(2 * math.pi * 250 / 256)
    assert timing.tau_prime / timing.tau == pytest.approx(1.275)


@pytest.mark.parametrize("values", [
    {"tt": 250.0, "slow_cold": 150.0, "fast_hot": 300.0},
    {"fast_hot": 300.0, "slow_cold": 150.0, "tt": 250.0},
])
def test_worst_corner_minimum_either_order(values):
    assert results.worst_corner(values, "min") == ("slow_cold", 150.0)
    assert results.worst_corner(values, "max") == ("fast_hot", 300.0)


@pytest.mark.parametrize("case, worst", [("worst_slow_cold", "slow_cold"), ("worst_fast_hot", "fast_hot")])
def test_worst_corner_from_files(case, worst):
    (corner, value), _ = results.worst_figure("int1_loop.ugf_mhz", CASES / case)
    assert (corner, value) == (worst, 150.0)
    (corner, value), _ = results.worst_figure("quant.loop_delay_ns", CASES / case)
    assert (corner, value) == (worst, 2.253)


def test_missing_file_fails():
    with pytest.raises(results.BlockResultError, match=r"slow_cold\.txt: block-result file not found"):
        results.read_corner("slow_cold", CASES / "blocks_missing_figure")


def test_garbled_line_fails():
    with pytest.raises(results.BlockResultError, match=r"tt\.txt:4: expected 'bench.figure = value'"):
        results.read_corner("tt", CASES / "blocks_garbled")


def test_non_numeric_value_fails():
    with pytest.raises(results.BlockResultError, match=r"tt\.txt:6: value of ota1_ac.gain_db is not a number"):
        results.read_corner("tt", CASES / "blocks_non_numeric")


def test_missing_figure_fails():
    with pytest.raises(results.BlockResultError, match=r"tt\.txt: missing figure\(s\): int2_loop.gain_db"):
        results.read_corner("tt", CASES / "blocks_missing_figure")


def test_unknown_corner_fails():
    with pytest.raises(results.BlockResultError, match="unknown corner"):
        results.corner_file("typical")


def test_command_exits_nonzero_on_garbled_file():
    command = [sys.executable, "-m", "budget", "--blocks", str(CASES / "blocks_garbled")]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "tt.txt:4" in run.stderr


def test_command_prints_worst(capsys):
    assert report.main(["--worst", "int1_loop.ugf_mhz", "--blocks", str(CASES / "worst_fast_hot")]) == 0
    assert "worst int1_loop.ugf_mhz: fast_hot = 150" in capsys.readouterr().out


def test_values_table(capsys):
    assert report.main([]) == 0
    text = capsys.readouterr().out
    assert "520.8 fF" in text
    assert "203.5 fF" in text
    assert "allowed at 62 dB" in text

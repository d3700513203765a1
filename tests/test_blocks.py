import math
from pathlib import Path

import numpy as np
import pytest

from model import blocks
from model.blocks import BlockError
from model.parameters import Curve, Integrator, Noise, Parameters, Quantizer, Summer

CASES = Path(__file__).resolve().parent / "cases" / "model_blocks"

# a linear ota near ota1 at tt
GM = 2.5e-3
GO = 45e-6
C_IN = 736e-15
C_INT = 524e-15
G_IN = 2 / 30e3


# printed figures

def test_printed_figures_reads_name_value_lines():
    figures, garbled = blocks.printed_figures(CASES / "run.log")
    assert figures == {"gm_ms": 2.53858, "go_us": 45.2273, "offset": 5.720627e-11,
                       "offset_mv": 5.72063e-08, "cin_ff": 712.564}
    assert garbled == {}


def test_required_figures_pass_when_all_printed():
    figures = blocks.required_figures(CASES / "run.log", blocks.BENCHES["ota1_curve"], "ota1_curve")
    assert figures["cin_ff"] == 712.564


def test_garbled_figure_fails():
    with pytest.raises(BlockError, match="go_us = '4.5.2273', which is not a number"):
        blocks.required_figures(CASES / "garbled.log", ("gm_ms", "go_us"), "ota1_curve")


def test_nan_figure_fails():
    with pytest.raises(BlockError, match="offset_mv = 'nan'"):
        blocks.required_figures(CASES / "garbled.log", ("offset_mv",), "ota1_curve")


def test_infinite_figure_fails():
    with pytest.raises(BlockError, match="cin_ff = inf, which is not finite"):
        blocks.required_figures(CASES / "garbled.log", ("cin_ff",), "ota1_curve")


def test_missing_figure_fails():
    with pytest.raises(BlockError, match="ota1_curve printed no hysteresis_mv"):
        blocks.required_figures(CASES / "run.log", ("gm_ms", "hysteresis_mv"), "ota1_curve")


def test_error_line_found_and_title_ignored():
    title = "ota1 output current, and a title that says error"
    assert blocks.failure_lines(CASES / "run.log", title) == []
    assert blocks.failure_lines(CASES / "failed.log", "comparator offset") == [
        "Error: no such vector inoise_spectrum", "meas tran tup when v(q)=vexprint4 rise=1 failed!"]


# deck assembly

def test_deck_includes_made_absolute_and_listed_cells_dropped(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    bench = tmp_path / "bench.sp"
    bench.write_text("title line\n.include benches/common/trim.sp\n.include cells/comparator.spice\n"
                     ".include cells/unlisted.spice\n.include $PDK_ROOT/lib.spice\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt comparator inp inn clk q qb vdd vss\n.ends\n")
    lines = blocks.deck_text(bench, Path("/run/header.spice"), netlist).splitlines()
    assert lines == ["title line", ".include /run/header.spice", f".include {netlist}",
                     f".include {blocks.ROOT / 'benches/common/trim.sp'}",
                     f".include {blocks.ROOT / 'cells/unlisted.spice'}",
                     ".include /kit/lib.spice", ".end"]


def test_deck_parameter_replaced_or_missing_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("title\n.param pattern_shift = 0\nvshp cmp cm {pattern_shift/2}\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    lines = blocks.deck_text(bench, Path("/run/header.spice"), netlist, {"pattern_shift": -4.25e-3}).splitlines()
    assert lines[3] == ".param pattern_shift = -0.00425"
    with pytest.raises(BlockError, match="no .param line for other"):
        blocks.deck_text(bench, Path("/run/header.spice"), netlist, {"other": 1.0})


def test_deck_without_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    bench = tmp_path / "bench.sp"
    bench.write_text("title\n.include $PDK_ROOT/lib.spice\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    with pytest.raises(BlockError, match="PDK_ROOT is not set"):
        blocks.deck_text(bench, Path("/run/header.spice"), netlist)


def test_runner_needs_environment():
    with pytest.raises(BlockError, match="SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR not set"):
        blocks.Runner({})


# curve and noise files

def test_curve_orientation_and_slopes():
    curve = blocks.read_curve(CASES / "curve.txt", "ota1_curve")
    assert curve.current.shape == (5, 3)
    assert curve.input_volts == pytest.approx([-0.01, -0.005, 0, 0.005, 0.01])
    assert curve.output_volts == pytest.approx([-0.1, 0, 0.1])
    expected = 2e-3 * curve.input_volts[:, None] - 5e-5 * curve.output_volts[None, :]
    assert curve.current == pytest.approx(expected, abs=1e-12)
    assert blocks.curve_slopes(curve) == pytest.approx((2e-3, 5e-5))


def test_curve_centred_on_offset():
    curve = blocks.centred(blocks.read_curve(CASES / "curve.txt", "ota1_curve"), 0.005)
    assert curve.input_volts == pytest.approx([-0.015, -0.01, -0.005, 0, 0.005])
    assert curve.current[3, 1] == pytest.approx(1e-5)


def test_missing_curve_fails(tmp_path):
    with pytest.raises(BlockError, match="ota1_curve wrote no"):
        blocks.read_curve(tmp_path / "curve.txt", "ota1_curve")


def test_garbled_curve_fails():
    with pytest.raises(BlockError, match="line 3 is garbled"):
        blocks.read_curve(CASES / "curve_garbled.txt", "ota1_curve")


def test_ragged_curve_fails():
    with pytest.raises(BlockError, match="not a grid"):
        blocks.read_curve(CASES / "curve_ragged.txt", "ota1_curve")


def test_misread_curve_fails(tmp_path):
    folder = tmp_path / "ota1_curve"
    folder.mkdir()
    (folder / blocks.CURVE_FILE).write_text((CASES / "curve.txt").read_text())
    figures = {"gm_ms": -2.0, "go_us": 50.0}
    with pytest.raises(BlockError, match="both must be positive"):
        blocks.ota_curve("ota1_curve", figures, folder)
    figures = {"gm_ms": 2.0, "go_us": 80.0}
    with pytest.raises(BlockError, match="the table is misread"):
        blocks.ota_curve("ota1_curve", figures, folder)


def test_missing_noise_fails(tmp_path):
    with pytest.raises(BlockError, match="int1_noise wrote no"):
        blocks.read_noise(tmp_path / "noise.txt", "int1_noise")


def test_garbled_noise_fails():
    with pytest.raises(BlockError, match="line 3 has 1 columns, 2 expected"):
        blocks.read_noise(CASES / "noise_garbled.txt", "int1_noise")


def test_noise_with_letter_for_digit_fails():
    with pytest.raises(BlockError, match="line 3 is garbled"):
        blocks.read_noise(CASES / "noise_letter.txt", "int1_noise")


def test_band_rms_flat_and_flicker():
    frequency = np.logspace(3, 9, 121)
    flat = np.full_like(frequency, 40e-9)
    assert blocks.band_rms(frequency, flat, 10e3, 2e6) == pytest.approx(40e-9 * math.sqrt(2e6 - 10e3), rel=1e-9)
    flicker = 1e-6 / np.sqrt(frequency)
    assert blocks.band_rms(frequency, flicker, 10e3, 2e6) == pytest.approx(1e-6 * math.sqrt(math.log(200)),
                                                                           rel=1e-9)


def test_band_outside_spectrum_fails():
    frequency = np.logspace(4, 6, 41)
    with pytest.raises(BlockError, match="not 1e\\+04 to 2e\\+06 Hz"):
        blocks.band_rms(frequency, np.ones_like(frequency), 10e3, 2e6)


# load fit

def unity_gain_frequency(gm, c_in, c_int, c_load):
    # asymptote of the return ratio, within 0.4% here because every conductance is under a
    # tenth of the capacitive admittance at these frequencies
    return gm * c_int / (c_in * c_load + c_int * (c_in + c_load)) / (2 * math.pi)


@pytest.mark.parametrize("gain_db, ugf_hz", [(30.95, 396e6), (31.07, 365e6), (34.0, 450e6)])
def test_fit_reproduces_gain_and_unity_gain_frequency(gain_db, ugf_hz):
    g_load, c_load = blocks.fit_load(GM, GO, gain_db, ugf_hz, G_IN, C_IN, C_INT)
    assert g_load > 0 and c_load > 0
    assert 20 * math.log10(GM / (GO + g_load)) == pytest.approx(gain_db, rel=0.005)
    assert unity_gain_frequency(GM, C_IN, C_INT, c_load) == pytest.approx(ugf_hz, rel=0.005)
    ratio = blocks.return_ratio(ugf_hz, GM, GO, g_load, c_load, G_IN, C_IN, C_INT)
    assert abs(ratio) == pytest.approx(1, abs=1e-9)


def test_fit_recovers_known_load_of_linear_curve():
    gm, go = blocks.curve_slopes(blocks.read_curve(CASES / "curve.txt", "ota1_curve"))
    c_load = 120e-15
    g_load = 26.7e-6
    gain_db = 20 * math.log10(gm / (go + g_load))
    _, fitted = blocks.fit_load(gm, go, gain_db, unity_gain_frequency(gm, C_IN, C_INT, c_load), G_IN, C_IN, C_INT)
    assert fitted == pytest.approx(c_load, rel=0.005)


def test_gain_above_unloaded_gain_fails():
    with pytest.raises(BlockError, match="no positive load fits"):
        blocks.fit_load(GM, GO, 40.0, 396e6, G_IN, C_IN, C_INT, "first integrator")


def test_unity_gain_frequency_out_of_reach_fails():
    with pytest.raises(BlockError, match="no positive c_load fits"):
        blocks.fit_load(GM, GO, 30.95, 2e9, G_IN, C_IN, C_INT, "first integrator")


# parameter files

def parameters():
    curve = Curve(input_volts=np.linspace(-0.3, 0.3, 5), output_volts=np.linspace(-1.7, 1.7, 3),
                  current=np.arange(15.0).reshape(5, 3) * 1e-5)
    first = Integrator(r_in=30e3, r_dac=30e3, c_int=5.24e-13, c_in=7.36e-13, c_load=1.17e-13,
                       g_load=2.67e-5, curve=curve, offset=-1e-4)
    second = Integrator(r_in=60e3, r_dac=math.inf, c_int=2.04e-13, c_in=3.26e-13, c_load=7.7e-14,
                        g_load=1.1e-5, curve=curve)
    return Parameters(first=first, second=second,
                      summer=Summer(weight1=0.306, weight2=0.401, weight_direct=0.041, tau1=4e-9, tau2=4e-9, tau_direct=4e-9,
                                     tau_prime=4.4e-9),
                      quantizer=Quantizer(delay=2.16e-9, offset=1e-5, hysteresis=-2e-5),
                      noise=Noise(frequency=np.logspace(3, 9, 7), density=np.full(7, 45e-9)),
                      figures={"quant.loop_delay_ns": 2.16})


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    original = parameters()
    blocks.save_parameters(original, path)
    loaded = blocks.load_parameters(path)
    assert loaded.second.r_dac == math.inf
    assert loaded.first.curve.current == pytest.approx(original.first.curve.current)
    assert loaded.first.curve.current.shape == (5, 3)
    assert loaded.noise.frequency == pytest.approx(original.noise.frequency)
    assert loaded.quantizer == original.quantizer
    assert loaded.summer == original.summer
    assert loaded.figures == original.figures
    assert loaded.period == original.period


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(BlockError, match="no parameter file"):
        blocks.load_parameters(tmp_path / "parameters.json")


def test_garbled_parameter_file_fails():
    with pytest.raises(BlockError, match="is garbled"):
        blocks.load_parameters(CASES / "parameters_garbled.json")


def test_parameter_file_with_wrong_curve_shape_fails(tmp_path):
    path = tmp_path / "parameters.json"
    blocks.save_parameters(parameters(), path)
    path.write_text(path.read_text().replace('"output_volts": [\n', '"output_volts": [\n     0.0,\n', 1))
    with pytest.raises(BlockError, match="not inputs by outputs"):
        blocks.load_parameters(path)

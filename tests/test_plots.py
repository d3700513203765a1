import os
import sys
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc", "plots"))
import figure  # noqa: E402
import plot_bode  # noqa: E402
import plot_level  # noqa: E402
import plot_spectra  # noqa: E402
import plot_swings  # noqa: E402

from budget import loop  # noqa: E402
from model import spectrum  # noqa: E402

PERIOD = 1 / 256e6
SETTLE = 512


def discrete_bits(level, tone_bin, cycles):
    drive = level * loop.tones((tone_bin,), cycles, SETTLE).T
    bits, _, _ = loop._discrete_run(np.ascontiguousarray(drive), 1.0, 1.0)
    return bits[SETTLE:, 0]


def stub_run(parameters, cycles, amplitude, frequency, seed):
    tone_bin = round(frequency * cycles * PERIOD)
    return SimpleNamespace(bits=discrete_bits(amplitude / parameters.reference, tone_bin, cycles), tone_bin=tone_bin)


def png_size(path):
    with open(path, "rb") as handle:
        header = handle.read(24)
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")


# spectra

def write_model(folder, corner, bits, tone_bin=17):
    os.makedirs(folder / corner)
    np.savez(folder / corner / "model.npz", bits=bits, tone_bin=np.int64(tone_bin), corner=corner)


def test_spectra_from_model_records(tmp_path):
    for corner, level in zip(figure.CORNERS, (0.5, 0.45, 0.55)):
        write_model(tmp_path, corner, discrete_bits(level, 17, 8192))
    plot_spectra.plot(str(tmp_path), figure.CORNERS, str(tmp_path / "spectra.png"))
    assert png_size(tmp_path / "spectra.png") == (800, 450)


def test_spectra_refuse_a_garbled_record(tmp_path):
    bits = discrete_bits(0.5, 17, 8192)
    bits[9] = 0.0
    write_model(tmp_path, "tt", bits)
    with pytest.raises(figure.PlotError, match="not \\+1 or -1"):
        plot_spectra.plot(str(tmp_path), ["tt"], str(tmp_path / "spectra.png"))


def test_spectra_refuse_a_wrong_corner_or_missing_file(tmp_path):
    write_model(tmp_path, "tt", discrete_bits(0.5, 17, 8192))
    os.rename(tmp_path / "tt", tmp_path / "fast_hot")
    with pytest.raises(figure.PlotError, match="holds corner tt"):
        plot_spectra.plot(str(tmp_path), ["fast_hot"], str(tmp_path / "spectra.png"))
    with pytest.raises(figure.PlotError, match="no such file"):
        plot_spectra.plot(str(tmp_path), ["slow_cold"], str(tmp_path / "spectra.png"))


# level sweep

def test_markers_of_a_known_curve():
    levels = np.arange(-80.0, 0.5, 1.0)
    sndr = np.minimum(levels + 85.0, 70.0)
    sndr[levels > -3] = 70.0 - 8.0 * (levels[levels > -3] + 3)
    markers = plot_level.find_markers(levels, sndr)
    assert markers.peak_sndr == 70.0
    assert markers.dynamic_range == pytest.approx(85.0)
    assert markers.extrapolated
    assert markers.overload_level == pytest.approx(-2.25)


def test_markers_with_a_measured_zero_crossing():
    levels = np.arange(-100.0, 0.5, 2.0)
    sndr = np.minimum(levels + 85.0, 70.0)
    markers = plot_level.find_markers(levels, sndr)
    assert not markers.extrapolated
    assert markers.zero_level == pytest.approx(-85.0)
    assert markers.overload_level is None


def test_markers_refuse_bad_input():
    with pytest.raises(figure.PlotError):
        plot_level.find_markers([0.0, -1.0, -2.0], [1.0, 2.0, 3.0])
    with pytest.raises(figure.PlotError):
        plot_level.find_markers([-3.0, -2.0, -1.0], [1.0, np.nan, 3.0])


def test_level_sweep_of_a_discrete_loop(tmp_path):
    parameters = SimpleNamespace(reference=0.8)
    levels = np.concatenate([np.arange(-80.0, -10.0, 4.0), np.arange(-10.0, 1.5, 1.0)])
    sndr = plot_level.sweep(stub_run, parameters, levels, cycles=8192, frequency=531.25e3)
    markers = plot_level.find_markers(levels, sndr)
    assert 64 < markers.peak_sndr < 76
    assert 75 < markers.dynamic_range < 90
    assert markers.overload_level is not None and -6 < markers.overload_level < 1.0
    plot_level.plot(levels, sndr, markers, str(tmp_path / "level.png"), "stub")
    assert png_size(tmp_path / "level.png") == (800, 450)


# bode and swings

def write_bode(path, header="frequency av_db av_phase"):
    frequency = np.logspace(3, 10, 141)
    response = 35.0 / ((1 + 1j * frequency / 20e6) * (1 + 1j * frequency / 2e9))
    rows = np.column_stack([frequency, 20 * np.log10(abs(response)), np.degrees(np.unwrap(np.angle(response)))])
    np.savetxt(path, rows, header=header, comments="")


def test_bode_unity_gain(tmp_path):
    for corner in figure.CORNERS:
        os.makedirs(tmp_path / corner)
        write_bode(tmp_path / corner / "bode.txt")
    frequency, gain_db, phase = plot_bode.read_bode(str(tmp_path / "tt" / "bode.txt"))
    ugf, ugf_phase = plot_bode.unity_gain(frequency, gain_db, phase)
    # |35 / ((1 + jf/20M)(1 + jf/2G))| = 1 at 664.04 MHz, -106.64 deg
    assert ugf == pytest.approx(664.04e6, rel=0.005)
    assert ugf_phase == pytest.approx(-106.64, abs=0.5)
    plot_bode.plot(str(tmp_path), figure.CORNERS, str(tmp_path / "bode.png"))
    assert png_size(tmp_path / "bode.png") == (800, 450)


def test_bode_refuses_other_columns(tmp_path):
    write_bode(tmp_path / "bode.txt", "frequency av_db")
    with pytest.raises(figure.PlotError, match="header"):
        plot_bode.read_bode(str(tmp_path / "bode.txt"))


def test_swings_of_a_synthetic_record(tmp_path):
    count = plot_swings.bitstream.LONG_SETTLE + plot_swings.bitstream.LONG_COUNT
    time = np.arange(count * 4 + 1) * PERIOD / 4
    y1 = 0.9 + 0.1 * np.sin(2 * np.pi * 531.25e3 * time)
    columns = [time, np.where(np.arange(len(time)) % 8 < 4, 1.8, 0.0), y1, 1.8 - y1, y1 / 2 + 0.45, 1.35 - y1 / 2]
    os.makedirs(tmp_path / "tt")
    np.savetxt(tmp_path / "tt" / "waves.txt", np.column_stack(columns), comments="",
               header="time v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)")
    _, states = plot_swings.differential_states(str(tmp_path / "tt" / "waves.txt"))
    assert np.sqrt(np.mean(states["y1"] ** 2)) == pytest.approx(0.2 / np.sqrt(2), rel=0.01)
    plot_swings.plot(str(tmp_path), "tt", str(tmp_path / "swings.png"))
    assert png_size(tmp_path / "swings.png") == (800, 450)


def test_swings_refuse_a_short_record(tmp_path):
    os.makedirs(tmp_path / "tt")
    time = np.arange(400) * PERIOD / 4
    np.savetxt(tmp_path / "tt" / "waves.txt", np.column_stack([time] + [np.full_like(time, 0.9)] * 5), comments="",
               header="time v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)")
    with pytest.raises(figure.PlotError, match="the run ends"):
        plot_swings.plot(str(tmp_path), "tt", str(tmp_path / "swings.png"))

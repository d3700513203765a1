import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import bitstream  # noqa: E402
from model import spectrum  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PERIOD = bitstream.PERIOD
VDD = 1.8


def first_order_bits(levels):
    state, bits = 0.0, []
    for level in levels:
        bit = 1.0 if state >= 0 else -1.0
        bits.append(bit)
        state += level - bit
    return np.array(bits)


def dout_wave(bits, tcq=0.2e-9, points_per_period=20):
    """Bit k is decided on edge k*T and appears after the falling edge, at k*T + T/2 + tcq."""
    time = np.arange(len(bits) * points_per_period + points_per_period) * PERIOD / points_per_period
    dout = np.zeros_like(time)
    for k, bit in enumerate(bits):
        dout[time >= k * PERIOD + PERIOD / 2 + tcq] = VDD if bit > 0 else 0.0
    return time, dout


def clkq_wave(time, delay=0.2e-9):
    """The comparator's clock, high for the first half period after each edge's delay."""
    return np.where(np.mod(time - delay, PERIOD) < PERIOD / 2, VDD, 0.0) * (time >= delay)


def waves_for(bits, supply_ma=1.0):
    time, dout = dout_wave(bits)
    flat = np.full_like(time, VDD / 2)
    return {"time": time, "v(dout)": dout, "v(xdut.y1p)": flat + 0.05, "v(xdut.y1n)": flat - 0.05,
            "v(xdut.y2p)": flat, "v(xdut.y2n)": flat, "v(xdut.sump)": flat + 0.05, "v(xdut.sumn)": flat - 0.05,
            "v(xdut.clkq)": clkq_wave(time), "v(vdd)": np.full_like(time, VDD),
            "v(vrefp_s)": flat + 0.4, "v(vrefn_s)": flat - 0.4, "i(vdd)": np.full_like(time, -supply_ma * 1e-3),
            "i(vrp)": np.zeros_like(time), "i(vrm)": np.zeros_like(time)}


def write_waves(path, waves):
    names = list(waves)
    np.savetxt(path, np.column_stack([waves[name] for name in names]), header=" ".join(names), comments="")


def test_bits_read_back_exactly():
    bits = np.tile([1.0, -1.0, -1.0, 1.0, 1.0, 1.0, -1.0], 10)
    time, dout = dout_wave(bits)
    assert np.array_equal(bitstream.sample_bits(time, dout, 0.0, len(bits), VDD / 2), bits)


def test_early_read_would_give_previous_bit():
    bits = np.tile([1.0, -1.0], 20)
    time, dout = dout_wave(bits)
    late = bitstream.sample_bits(time, dout, 0.0, len(bits) - 1, VDD / 2)
    early = bitstream.sample_bits(time, dout, -0.5 * PERIOD, len(bits) - 1, VDD / 2)
    assert np.array_equal(late, bits[:-1])
    assert np.array_equal(early[1:], bits[:-2])


def density_waves(bits, inputs):
    """Decision k reads inputs[k] on the sum node at clkq's rise k, held over that period."""
    waves = waves_for(bits)
    time = waves["time"]
    held = inputs[np.minimum((time / PERIOD).astype(int), len(inputs) - 1)]
    waves["v(xdut.sump)"] = VDD / 2 + held / 2
    waves["v(xdut.sumn)"] = VDD / 2 - held / 2
    return waves


def test_reversal_density_counts_reversals_near_the_trip_point():
    bits = np.tile([1.0, -1.0, -1.0, 1.0], 100)
    inputs = np.where(bits > 0, 0.01, -0.01)
    figures = bitstream.reversal_density(density_waves(bits, inputs), VDD, 8, 320)
    # of every four decisions, one reverses to + and one to -, each 10 mV from zero
    assert figures["rise_reversals_per_v"] == pytest.approx(0.25 / bitstream.DENSITY_WINDOW)
    assert figures["fall_reversals_per_v"] == pytest.approx(0.25 / bitstream.DENSITY_WINDOW)


def test_reversal_density_leaves_out_inputs_past_the_window():
    bits = np.tile([1.0, -1.0], 200)
    inputs = np.where(bits > 0, 0.03, -0.005)
    figures = bitstream.reversal_density(density_waves(bits, inputs), VDD, 8, 320)
    assert figures["rise_reversals_per_v"] == 0
    assert figures["fall_reversals_per_v"] == pytest.approx(0.5 / bitstream.DENSITY_WINDOW)


def test_reversal_density_needs_clkq_at_every_edge():
    bits = np.tile([1.0, -1.0], 200)
    waves = density_waves(bits, np.zeros(len(bits)))
    waves["v(xdut.clkq)"][waves["time"] > 100 * PERIOD] = 0.0
    with pytest.raises(bitstream.WaveError, match="clkq"):
        bitstream.reversal_density(waves, VDD, 8, 320)


def test_dc_mean_and_sign():
    figures = bitstream.dc_figures(waves_for(first_order_bits(np.full(400, 0.25))), VDD)
    assert figures["mean_error_pct_fs"] < 0.5
    swapped = bitstream.dc_figures(waves_for(first_order_bits(np.full(400, -0.25))), VDD)
    assert swapped["mean_error_pct_fs"] == pytest.approx(50, abs=0.5)


def test_tone_amplitude_and_factor_two():
    n = np.arange(64 + 512)
    full = bitstream.tone_figures(waves_for(first_order_bits(0.5 * np.sin(2 * np.pi * 2 * n / 512))), VDD)
    half = bitstream.tone_figures(waves_for(first_order_bits(0.25 * np.sin(2 * np.pi * 2 * n / 512))), VDD)
    assert full["gain_error_db"] < 0.3
    assert half["gain_db"] == pytest.approx(-6.02, abs=0.3)


def test_power_from_supply_current():
    figures = bitstream.dc_figures(waves_for(first_order_bits(np.full(300, 0.25)), supply_ma=1.0), VDD)
    assert figures["power_mw"] == pytest.approx(1.8, rel=1e-6)


def test_swing_of_known_offsets():
    figures = bitstream.dc_figures(waves_for(first_order_bits(np.full(300, 0.25))), VDD)
    assert figures["y1p_peak_mv"] == pytest.approx(50, rel=1e-6)
    assert figures["y1_diff_rms_mv"] == pytest.approx(100, rel=1e-6)
    assert figures["y1_cm_error_mv"] == pytest.approx(0, abs=1e-6)


def test_settle_time_known_and_never():
    time = np.linspace(0, 2e-6, 2001)
    inside = time >= 1.3e-6
    assert bitstream.settle_time(time, 1e-6, inside) == pytest.approx(0.3e-6, abs=2e-9)
    late_glitch = inside.copy()
    late_glitch[1800] = False
    assert bitstream.settle_time(time, 1e-6, late_glitch) == pytest.approx(0.801e-6, abs=2e-9)
    assert bitstream.settle_time(time, 1e-6, time < 1.5e-6) is None


def test_read_waves_round_trip(tmp_path):
    waves = waves_for(first_order_bits(np.full(40, 0.25)))
    write_waves(tmp_path / "waves.txt", waves)
    read = bitstream.read_waves(str(tmp_path / "waves.txt"))
    assert np.allclose(read["v(dout)"], waves["v(dout)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(bitstream.WaveError, match="no such file"):
        bitstream.read_waves(str(tmp_path / "waves.txt"))


def test_garbled_file_fails():
    with pytest.raises(bitstream.WaveError):
        bitstream.read_waves(os.path.join(os.path.dirname(__file__), "cases", "waves_garbled.txt"))


def test_missing_column_fails(tmp_path):
    waves = waves_for(first_order_bits(np.full(40, 0.25)))
    del waves["i(vdd)"]
    write_waves(tmp_path / "waves.txt", waves)
    with pytest.raises(bitstream.WaveError, match="i\\(vdd\\)"):
        bitstream.read_waves(str(tmp_path / "waves.txt"))


def test_short_run_fails():
    with pytest.raises(bitstream.WaveError, match="the run ends"):
        bitstream.dc_figures(waves_for(first_order_bits(np.full(100, 0.25))), VDD)


# long record

def second_order_bits(levels):
    x1 = x2 = 0.0
    bits = []
    for level in levels:
        bit = 1.0 if 2 * x1 + x2 >= 0 else -1.0
        bits.append(bit)
        x2 += x1
        x1 += level - bit
    return np.array(bits)


def long_waves(bits):
    time, dout = dout_wave(bits, points_per_period=4)
    y1 = VDD / 2 + 0.1 * np.sin(2 * np.pi * time / (64 * PERIOD))
    flat = np.full_like(time, VDD / 2)
    return {"time": time, "v(dout)": dout, "v(xdut.y1p)": y1, "v(xdut.y1n)": VDD - y1,
            "v(xdut.y2p)": flat + 0.02, "v(xdut.y2n)": flat - 0.02, "v(xdut.sump)": flat + 0.05,
            "v(xdut.sumn)": flat - 0.05, "v(xdut.clkq)": clkq_wave(time)}


def long_tone_bits(count):
    n = np.arange(count) - bitstream.LONG_SETTLE
    return second_order_bits(0.5 * np.sin(2 * np.pi * bitstream.LONG_TONE_BIN * n / bitstream.LONG_COUNT))


def run_long(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, "benches/bitstream.py", "long"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_long_mode_reads_its_own_columns(tmp_path):
    bits = long_tone_bits(bitstream.LONG_SETTLE + bitstream.LONG_COUNT)
    write_waves(tmp_path / "waves.txt", long_waves(bits))
    result = run_long(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    kept = bits[bitstream.LONG_SETTLE:]
    assert float(printed["sndr_db"]) == pytest.approx(spectrum.sndr_db(kept, 17), abs=1e-4)
    assert float(printed["hd3_dbc"]) == pytest.approx(spectrum.hd3_dbc(kept, 17), abs=1e-4)
    assert float(printed["sndr_db"]) > 60
    assert float(printed["y1_diff_rms_mv"]) == pytest.approx(200 / np.sqrt(2), rel=0.01)
    assert float(printed["y2p_peak_mv"]) == pytest.approx(20, rel=1e-6)
    assert np.array_equal(np.loadtxt(tmp_path / "bits.txt"), kept)


def test_long_mode_needs_the_whole_record(tmp_path):
    write_waves(tmp_path / "waves.txt", long_waves(long_tone_bits(4000)))
    result = run_long(tmp_path)
    assert result.returncode == 1
    assert "the run ends" in result.stderr
    assert not (tmp_path / "bits.txt").exists()


def test_long_mode_garbled_file_fails(tmp_path):
    shutil.copy(os.path.join(os.path.dirname(__file__), "cases", "waves_long_garbled.txt"), tmp_path / "waves.txt")
    result = run_long(tmp_path)
    assert result.returncode == 1
    assert "waves.txt" in result.stderr
    assert result.stdout == ""


def test_long_mode_missing_state_fails(tmp_path):
    waves = long_waves(long_tone_bits(300))
    del waves["v(xdut.y2n)"]
    write_waves(tmp_path / "waves.txt", waves)
    with pytest.raises(bitstream.WaveError, match="y2n"):
        bitstream.read_waves(str(tmp_path / "waves.txt"), bitstream.STATES)


def test_long_figures_on_a_shorter_record():
    bits = second_order_bits(0.5 * np.sin(2 * np.pi * 9 * (np.arange(64 + 4096) - 64) / 4096))
    figures = bitstream.long_figures(long_waves(bits), VDD, 64, 4096, 9)
    assert figures["sndr_db"] == pytest.approx(spectrum.sndr_db(bits[64:], 9), abs=1e-9)


def test_long_figures_of_a_stuck_output_read_low():
    figures = bitstream.long_figures(long_waves(np.ones(64 + 4096)), VDD, 64, 4096, 9)
    assert figures["sndr_db"] < 0


def test_block_currents_known_and_ordered():
    waves = waves_for(first_order_bits(np.full(400, 0.25)), supply_ma=0.9)
    ones = np.ones_like(waves["time"])
    waves["i(v.xdut.vsupply_xint1)"] = 0.6e-3 * ones
    waves["i(v.xdut.vsupply_xcmp)"] = 0.3e-3 * ones
    figures = bitstream.block_figures(waves, VDD)
    assert figures["xint1_ma"] == pytest.approx(0.6)
    assert figures["xcmp_ma"] == pytest.approx(0.3)
    assert figures["blocks_ma"] == pytest.approx(figures["supply_ma"])


def test_block_currents_missing_fail():
    with pytest.raises(bitstream.WaveError):
        bitstream.block_figures(waves_for(first_order_bits(np.full(400, 0.25))), VDD)

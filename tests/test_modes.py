import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import bitstream  # noqa: E402
from test_bitstream import VDD, dout_wave, write_waves  # noqa: E402

PERIOD = bitstream.PERIOD
QUARTER = np.array([1, 1, 1, -1, 1, -1, -1, 1.0])     # mean 0.25


def pin(time, edges, start_high):
    """A control pin with 100 ps edges at the given times."""
    level = np.full_like(time, VDD if start_high else 0.0)
    high = start_high
    for edge in edges:
        ramp = np.clip((time - edge) / 100e-12, 0, 1)
        level = np.where(time >= edge, (1 - ramp) * VDD + ramp * 0.0 if high else ramp * VDD, level)
        high = not high
    return level


def mode_waves(bits, **pins):
    time, dout = dout_wave(bits, points_per_period=20)
    mid = np.full_like(time, VDD / 2)
    waves = {"time": time, "v(dout)": dout, "v(vdd)": np.full_like(time, VDD),
             "v(vrefp_s)": mid + 0.4, "v(vrefn_s)": mid - 0.4, "i(vdd)": np.full_like(time, -1e-3),
             "i(vrp)": np.zeros_like(time), "i(vrm)": np.zeros_like(time)}
    for name in ("y1p", "y1n", "y2p", "y2n", "vgp", "vgn", "xint2.vg2p", "xint2.vg2n"):
        waves[f"v(xdut.{name})"] = mid.copy()
    for name, (edges, start_high) in pins.items():
        waves[f"v({name})"] = pin(time, edges, start_high)
    return waves


def test_edge_found_between_samples():
    time = np.linspace(0, 10e-9, 1001)
    waves = {"time": time, "v(rst)": pin(time, [3e-9], True)}
    assert bitstream.control_edge(waves, "v(rst)", VDD, rising=False) == pytest.approx(3.05e-9, abs=1e-13)


def test_two_falls_fail():
    time = np.linspace(0, 10e-9, 1001)
    waves = {"time": time, "v(rst)": pin(time, [2e-9, 4e-9, 6e-9], True)}
    with pytest.raises(bitstream.WaveError, match="2 falling edges"):
        bitstream.control_edge(waves, "v(rst)", VDD, rising=False)


def test_reset_window_counts_from_the_release():
    # 40 ones while the loop recovers, then a pattern of mean 0.25: the window from cycle 8 + 32 reads it exactly
    bits = np.concatenate([np.ones(40), np.tile(QUARTER, 34)])
    figures = bitstream.reset_figures(mode_waves(bits, rst=([8 * PERIOD - 100e-12], True)), VDD)
    assert figures["mean"] == pytest.approx(0.25, abs=1e-12)
    assert figures["mean_error_pct_fs"] == pytest.approx(0.0, abs=1e-9)
    # released four cycles early, the window takes four of the ones and half a pattern less
    late = bitstream.reset_figures(mode_waves(bits, rst=([4 * PERIOD - 100e-12], True)), VDD)
    assert late["mean"] == pytest.approx((4 + 31 * 2 + 2) / 256, abs=1e-12)


def test_recover_reads_state_and_window():
    bits = np.concatenate([np.ones(264), np.tile(QUARTER, 33)])
    waves = mode_waves(bits, rst=([256 * PERIOD, 264 * PERIOD - 100e-12], False))
    waves["v(xdut.vgn)"] = waves["v(xdut.vgn)"] + 0.004
    waves["v(xdut.y2n)"] = waves["v(xdut.y2n)"] + 0.007
    figures = bitstream.recover_figures(waves, VDD)
    assert figures["c1n_state_mv"] == pytest.approx(4.0)
    assert figures["c2p_state_mv"] == pytest.approx(-7.0)
    assert figures["state_mv"] == pytest.approx(7.0)
    assert figures["reset_ns"] == pytest.approx(8 * 1e9 * PERIOD - 0.1, abs=0.1)
    assert figures["mean_error_pct_fs"] == pytest.approx(0.0, abs=1e-9)


def test_pd_currents_of_a_known_record():
    bits = -np.ones(100)
    waves = mode_waves(bits, pd=([], True))
    time = waves["time"]
    # a large current before the window, which the mean must leave out
    waves["i(vdd)"] = np.where(time < 30 * PERIOD, -1e-3, -5e-6)
    waves["i(vrp)"] = np.full_like(time, 0.3e-6)
    waves["i(vrm)"] = np.full_like(time, -0.2e-6)
    for name in bitstream.PD_NODES:
        waves[name] = np.zeros_like(time)
    figures = bitstream.pd_figures(waves, VDD)
    assert figures["vdd_ua"] == pytest.approx(5.0, rel=1e-9)
    assert figures["reference_ua"] == pytest.approx(0.5, rel=1e-9)
    assert figures["clkq_swing_mv"] == 0.0


def test_pd_released_inside_the_window_fails():
    waves = mode_waves(-np.ones(100), pd=([50 * PERIOD], True))
    for name in bitstream.PD_NODES:
        waves[name] = np.zeros_like(waves["time"])
    with pytest.raises(bitstream.WaveError, match="not held high"):
        bitstream.pd_figures(waves, VDD)


def test_wake_time_and_its_window():
    release = 32.25 * PERIOD
    bits = np.concatenate([np.ones(60), np.tile(QUARTER, 40)])
    waves = mode_waves(bits, pd=([release], True))
    time = waves["time"]
    # y1 outside its swing until 20 ns after the release
    outside = time < release + 20e-9
    waves["v(xdut.y1p)"] = np.where(outside, VDD / 2 + 0.3, VDD / 2)
    waves["v(xdut.y1n)"] = np.where(outside, VDD / 2 - 0.3, VDD / 2)
    figures = bitstream.wake_figures(waves, VDD)
    assert figures["wake_ns"] == pytest.approx(20.0 - 0.05, abs=0.3)
    # the window starts at edge 38: 22 ones, then 29 patterns and two more ones
    assert figures["mean"] == pytest.approx((22 + 29 * 2 + 2) / 256, abs=1e-12)


def test_wake_never_settled_fails():
    waves = mode_waves(np.ones(100), pd=([10 * PERIOD], True))
    waves["v(xdut.y2p)"] = waves["v(xdut.y2p)"] + 0.2
    with pytest.raises(bitstream.WaveError, match="never settle"):
        bitstream.wake_figures(waves, VDD)


def test_wake_without_room_for_its_bits_fails():
    waves = mode_waves(np.tile(QUARTER, 20), pd=([10 * PERIOD], True))
    with pytest.raises(bitstream.WaveError, match="the run ends"):
        bitstream.wake_figures(waves, VDD)


def test_pd_mode_missing_column_fails(tmp_path):
    waves = mode_waves(-np.ones(100), pd=([], True))
    write_waves(tmp_path / "waves.txt", waves)
    with pytest.raises(bitstream.WaveError, match="clkq"):
        bitstream.read_waves(str(tmp_path / "waves.txt"), bitstream.MODE_COLUMNS["pd"])

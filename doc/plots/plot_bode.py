#!/usr/bin/env python3
import os

import numpy as np

import figure
from figure import PlotError

DEFAULT_FOLDER = os.path.join(figure.ROOT, "build", "signoff", "farloop", "spec", "ota1_ac")
COLUMNS = ("frequency", "av_db", "av_phase")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}


def read_bode(path):
    figure.require(path)
    with open(path) as handle:
        header = handle.readline().split()
        if tuple(header) != COLUMNS:
            raise PlotError(f"{path}: header is {' '.join(header) or 'empty'}, not {' '.join(COLUMNS)}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise PlotError(f"{path}: {error}") from None
    if data.shape[1] != len(COLUMNS) or len(data) < 2:
        raise PlotError(f"{path}: {data.shape[1]} columns and {len(data)} rows")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: values not finite or frequency not increasing")
    return data[:, 0], data[:, 1], data[:, 2]


def unity_gain(frequency, gain_db, phase):
    """Frequency and phase where the gain first falls through 0 dB, on a log-frequency interpolation."""
    below = np.flatnonzero(gain_db <= 0.0)
    if not len(below) or below[0] == 0:
        raise PlotError("gain does not fall through 0 dB inside the sweep")
    k = below[0]
    fraction = gain_db[k - 1] / (gain_db[k - 1] - gain_db[k])
    log_frequency = np.log10(frequency[k - 1]) + fraction * np.log10(frequency[k] / frequency[k - 1])
    return 10 ** log_frequency, phase[k - 1] + fraction * (phase[k] - phase[k - 1])


def plot(folder, corners, png):
    paths = [os.path.join(folder, corner, "bode.txt") for corner in corners]
    fig, (gain_axes, phase_axes) = figure.new_figure(nrows=2, sharex=True)
    for path, corner in zip(paths, corners):
        frequency, gain_db, phase = read_bode(path)
        ugf, ugf_phase = unity_gain(frequency, gain_db, phase)
        colour = COLOURS.get(corner)
        gain_axes.semilogx(frequency, gain_db, color=colour, lw=1,
                           label=f"{corner}: {gain_db[0]:.1f} dB, unity gain {ugf / 1e6:.0f} MHz")
        phase_axes.semilogx(frequency, phase, color=colour, lw=1, label=f"{corner}: {ugf_phase:.0f} deg at unity gain")
        gain_axes.plot(ugf, 0, "o", ms=3, color=colour)
        phase_axes.plot(ugf, ugf_phase, "o", ms=3, color=colour)
    gain_axes.axhline(0, color="black", lw=0.5)
    gain_axes.set_ylabel("gain (dB)")
    gain_axes.set_title("OTA1 loaded open-loop response, extracted layout")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="major", lw=0.3)
        axes.legend(loc="lower left", fontsize=7)
    figure.save(fig, png, figure.source_note("signoff sim ota1_ac", paths))


def main(argv):
    options = figure.corner_options(argv, "OTA1 loaded gain and phase", DEFAULT_FOLDER,
                                    os.path.join(os.path.dirname(__file__), "ota1_bode.png"), ["tt"])
    plot(options.folder, options.corner, options.png)
    return 0


if __name__ == "__main__":
    raise SystemExit(figure.run_main(main))

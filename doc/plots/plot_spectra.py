#!/usr/bin/env python3
import os

import numpy as np

import figure
from figure import PlotError
from model import spectrum

PERIOD = 1 / 256e6
DEFAULT_FOLDER = os.path.join(figure.ROOT, "build", "signoff", "farloop", "spec", "model")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}


def load_record(path):
    figure.require(path)
    try:
        with np.load(path, allow_pickle=False) as data:
            missing = {"bits", "tone_bin", "corner"} - set(data.files)
            if missing:
                raise PlotError(f"{path}: missing {', '.join(sorted(missing))}")
            bits, tone_bin, corner = data["bits"], data["tone_bin"], str(data["corner"])
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from None
    if tone_bin.shape != () or tone_bin.dtype.kind not in "iu":
        raise PlotError(f"{path}: tone_bin is not one integer")
    return bits, int(tone_bin), corner


def measure(bits, tone_bin):
    try:
        return (spectrum.sndr_db(bits, tone_bin), spectrum.hd3_dbc(bits, tone_bin),
                spectrum.spectrum_dbfs(bits))
    except spectrum.SpectrumError as error:
        raise PlotError(str(error)) from None


def plot(folder, corners, png):
    paths = [os.path.join(folder, corner, "model.npz") for corner in corners]
    fig, axes = figure.new_figure()
    for path, expected in zip(paths, corners):
        bits, tone_bin, corner = load_record(path)
        if corner != expected:
            raise PlotError(f"{path}: holds corner {corner}, not {expected}")
        try:
            sndr, hd3, levels = measure(bits, tone_bin)
        except PlotError as error:
            raise PlotError(f"{path}: {error}") from None
        frequency = np.fft.rfftfreq(len(bits), PERIOD)
        axes.semilogx(1e-6 * frequency[1:], levels[1:], lw=0.5, alpha=0.8, color=COLOURS.get(corner),
                      label=f"{corner}: SNDR {sndr:.1f} dB, HD3 {hd3:.1f} dBc")
    axes.axvline(2, color="grey", ls="--", lw=0.8)
    axes.set_xlim(1e-6 / (len(bits) * PERIOD), 128)
    axes.set_ylim(-160, 10)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBFS")
    axes.set_title(f"loop model output, {len(bits)} bits, Hann window")
    axes.legend(loc="upper left", fontsize=8)
    axes.grid(True, which="major", lw=0.3)
    figure.save(fig, png, figure.source_note("model bench of a signoff run", paths))


def main(argv):
    options = figure.corner_options(argv, "model output spectra at the corners", DEFAULT_FOLDER,
                                    os.path.join(os.path.dirname(__file__), "model_spectra.png"), figure.CORNERS)
    plot(options.folder, options.corner, options.png)
    return 0


if __name__ == "__main__":
    raise SystemExit(figure.run_main(main))

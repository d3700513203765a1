#!/usr/bin/env python3
import argparse
import os
from dataclasses import dataclass

import numpy as np

import figure
from figure import PlotError
from model import spectrum
from model.parameters import REFERENCE

DEFAULT_FOLDER = os.path.join(figure.ROOT, "build", "signoff", "farloop", "spec", "model", "tt")
LEVELS = np.concatenate([np.arange(-80.0, -10.0, 2.0), np.arange(-10.0, 0.01, 0.5)])
CYCLES = 16384
FREQUENCY = 531.25e3
OVERLOAD_DROP = 6.0


@dataclass(frozen=True)
class Markers:
    peak_level: float
    peak_sndr: float
    zero_level: float
    extrapolated: bool
    overload_level: float | None

    @property
    def dynamic_range(self):
        return -self.zero_level


def sweep(run, parameters, levels=LEVELS, cycles=CYCLES, frequency=FREQUENCY, full_scale=REFERENCE):
    results = []
    for level in levels:
        record = run(parameters, cycles=cycles, amplitude=full_scale * 10 ** (level / 20),
                     frequency=frequency, seed=1)
        try:
            results.append(spectrum.sndr_db(record.bits, record.tone_bin))
        except spectrum.SpectrumError as error:
            raise PlotError(f"{level:+.1f} dBFS: {error}") from None
    return np.array(results)


def crossing(levels, values, first, second, target):
    fraction = (target - values[first]) / (values[second] - values[first])
    return levels[first] + fraction * (levels[second] - levels[first])


def find_markers(levels, sndr):
    levels = np.asarray(levels, dtype=float)
    sndr = np.asarray(sndr, dtype=float)
    if len(levels) < 3 or len(levels) != len(sndr) or np.any(np.diff(levels) <= 0):
        raise PlotError("levels must be increasing and match the SNDR figures, three at least")
    if not np.all(np.isfinite(sndr)):
        raise PlotError("SNDR figures are not all finite")
    peak = int(np.argmax(sndr))

    # zero crossing nearest below the peak; else along 1 dB/dB from the lowest levels
    below = np.flatnonzero(sndr[:peak] <= 0.0)
    if len(below):
        zero_level, extrapolated = crossing(levels, sndr, below[-1], below[-1] + 1, 0.0), False
    else:
        zero_level, extrapolated = float(np.median(levels[:3] - sndr[:3])), True

    limit = sndr[peak] - OVERLOAD_DROP
    above = np.flatnonzero(sndr[peak:] <= limit)
    overload = None if not len(above) else float(crossing(levels, sndr, peak + above[0] - 1, peak + above[0], limit))
    return Markers(float(levels[peak]), float(sndr[peak]), float(zero_level), extrapolated, overload)


def plot(levels, sndr, markers, png, note):
    fig, axes = figure.new_figure()
    axes.plot(levels, sndr, "o-", ms=3, lw=1, color="tab:blue", label="SNDR")
    line = np.array([markers.zero_level, markers.peak_level])
    axes.plot(line, line - markers.zero_level, "--", color="grey", lw=0.8, label="1 dB/dB")
    axes.plot(markers.peak_level, markers.peak_sndr, "v", color="tab:red",
              label=f"peak {markers.peak_sndr:.1f} dB at {markers.peak_level:.1f} dBFS")
    how = "extrapolated" if markers.extrapolated else "measured"
    axes.plot(markers.zero_level, 0, "s", color="tab:green",
              label=f"dynamic range {markers.dynamic_range:.1f} dB ({how})")
    if markers.overload_level is None:
        axes.plot([], [], " ", label=f"no overload up to {levels[-1]:.1f} dBFS")
    else:
        axes.plot(markers.overload_level, markers.peak_sndr - OVERLOAD_DROP, "D", color="tab:orange",
                  label=f"overload at {markers.overload_level:.1f} dBFS")
    axes.axhline(0, color="black", lw=0.5)
    axes.set_xlim(min(levels[0], markers.zero_level) - 2, 2)
    axes.set_ylim(-10, 90)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title("loop model at tt, SNDR against input level")
    axes.legend(loc="upper left", fontsize=8)
    axes.grid(True, lw=0.3)
    figure.save(fig, png, note)


def main(argv):
    parser = argparse.ArgumentParser(description="model SNDR against input level")
    parser.add_argument("folder", nargs="?", default=DEFAULT_FOLDER)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--png", default=os.path.join(os.path.dirname(__file__), "model_level.png"))
    options = parser.parse_args(argv)

    from model import blocks, loop

    path = figure.require(os.path.join(options.folder, "parameters.json"))
    sndr = sweep(loop.run, blocks.load_parameters(path), cycles=options.cycles)
    markers = find_markers(LEVELS, sndr)
    for name in ("peak_level", "peak_sndr", "dynamic_range", "overload_level"):
        print(f"{name} = {getattr(markers, name)}")
    note = figure.source_note(f"model.loop.run, {options.cycles} cycles, {FREQUENCY / 1e3:g} kHz", [path])
    plot(LEVELS, sndr, markers, options.png, note)
    return 0


if __name__ == "__main__":
    raise SystemExit(figure.run_main(main))

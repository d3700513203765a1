#!/usr/bin/env python3
import argparse
import os

import numpy as np

import figure
from figure import PlotError

# figure puts benches/ on the path, so this import must follow it
import bitstream  # noqa: E402

DEFAULT_FOLDER = os.path.join(figure.ROOT, "build", "long", "spec", "mod_long")
STRETCH = 1024


def differential_states(path, settle=bitstream.LONG_SETTLE, count=bitstream.LONG_COUNT):
    figure.require(path)
    try:
        waves = bitstream.read_waves(path, bitstream.STATES)
    except bitstream.WaveError as error:
        raise PlotError(str(error)) from None
    time = waves["time"]
    start, stop = settle * bitstream.PERIOD, (settle + count) * bitstream.PERIOD
    if time[-1] < stop * (1 - 1e-9):
        raise PlotError(f"{path}: the run ends at {time[-1] * 1e6:.2f} us, the record needs {stop * 1e6:.2f} us")
    window = (time >= start) & (time <= stop)
    states = {name: waves[f"v(xdut.{name}p)"][window] - waves[f"v(xdut.{name}n)"][window] for name in ("y1", "y2")}
    return time[window] - start, states


def plot(folder, corner, png, stretch=STRETCH):
    path = os.path.join(folder, corner, "waves.txt")
    time, states = differential_states(path)
    shown = time <= stretch * bitstream.PERIOD
    fig, axes = figure.new_figure(nrows=2, ncols=2, sharey="row", gridspec_kw={"width_ratios": (3, 1)})
    for row, (name, colour) in enumerate((("y1", "tab:blue"), ("y2", "tab:orange"))):
        millivolts = 1e3 * states[name]
        trace, histogram = axes[row]
        trace.plot(1e6 * time[shown], millivolts[shown], color=colour, lw=0.5)
        trace.set_ylabel(f"{name} differential (mV)")
        trace.grid(True, lw=0.3)
        histogram.hist(millivolts, bins=80, orientation="horizontal", color=colour)
        rms, peak = np.sqrt(np.mean(millivolts ** 2)), np.max(np.abs(millivolts))
        histogram.set_title(f"rms {rms:.0f} mV, peak {peak:.0f} mV", fontsize=8)
        histogram.set_xticks([])
    axes[0, 0].set_title(f"integrator states at {corner}, -6 dBFS at 531.25 kHz")
    axes[1, 0].set_xlabel(f"time after settling (us), first {stretch} periods")
    axes[1, 1].set_xlabel(f"{len(time)} points, {bitstream.LONG_COUNT} periods")
    figure.save(fig, png, figure.source_note("mod_long transistor run", [path]))


def main(argv):
    parser = argparse.ArgumentParser(description="integrator swings of the long transistor run")
    parser.add_argument("folder", nargs="?", default=DEFAULT_FOLDER)
    parser.add_argument("--corner", default="tt", choices=figure.CORNERS)
    parser.add_argument("--png")
    options = parser.parse_args(argv)
    png = options.png or os.path.join(os.path.dirname(__file__), f"long_swings_{options.corner}.png")
    plot(options.folder, options.corner, png)
    return 0


if __name__ == "__main__":
    raise SystemExit(figure.run_main(main))

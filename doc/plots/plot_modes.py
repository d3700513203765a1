#!/usr/bin/env python3
import argparse
import os

import numpy as np

import figure
from figure import PlotError

# figure puts benches/ on the path, so this import must follow it
import bitstream  # noqa: E402

DEFAULT_FOLDER = os.path.join(figure.ROOT, "build", "modes", "spec", "mod_modes")
COLUMNS = bitstream.COLUMNS + ("v(pd)", "v(rst)") + bitstream.STATE_COLUMNS


def plot(folder, corner, png):
    path = figure.require(os.path.join(folder, corner, "waves.txt"))
    try:
        waves = bitstream.read_waves(path, COLUMNS)
    except bitstream.WaveError as error:
        raise PlotError(str(error)) from None
    time = 1e9 * waves["time"]
    fig, axes = figure.new_figure(nrows=4, sharex=True, gridspec_kw={"height_ratios": (1, 1.4, 2, 1)})

    pins, supply, states, bits = axes
    pins.plot(time, waves["v(pd)"], label="pd", color="tab:red")
    pins.plot(time, waves["v(rst)"], label="rst", color="tab:purple")
    pins.set_ylabel("pins (V)")
    pins.legend(loc="right", fontsize=7)

    supply.plot(time, -1e3 * waves["i(vdd)"], color="tab:grey", lw=0.4)
    supply.set_ylabel("vdd (mA)")

    for name, colour in (("y1", "tab:blue"), ("y2", "tab:orange")):
        states.plot(time, 1e3 * (waves[f"v(xdut.{name}p)"] - waves[f"v(xdut.{name}n)"]), color=colour,
                    lw=0.6, label=f"{name} differential")
    across = waves["v(xdut.vgp)"] - waves["v(xdut.y1n)"]
    states.plot(time, 1e3 * across, color="tab:green", lw=0.6, label="across bank1 (vgp - y1n)")
    states.set_ylabel("mV")
    states.legend(loc="upper right", fontsize=7)

    bits.plot(time, waves["v(dout)"], color="black", lw=0.4)
    bits.set_ylabel("dout (V)")
    bits.set_xlabel("time (ns)")
    for axis in axes:
        axis.grid(True, lw=0.3)
    pins.set_title(f"power-down, wake-up and reset at {corner}, +0.25 FS input")
    figure.save(fig, png, figure.source_note("mod_modes transistor run", [path]))


def main(argv):
    parser = argparse.ArgumentParser(description="pd and rst timing from one transistor run")
    parser.add_argument("folder", nargs="?", default=DEFAULT_FOLDER)
    parser.add_argument("--corner", default="tt", choices=figure.CORNERS)
    parser.add_argument("--png", default=os.path.join(os.path.dirname(__file__), "modes_tt.png"))
    options = parser.parse_args(argv)
    plot(options.folder, options.corner, options.png)
    return 0


if __name__ == "__main__":
    raise SystemExit(figure.run_main(main))

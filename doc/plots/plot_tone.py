#!/usr/bin/env python3
import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import bitstream  # noqa: E402


def main(waves_path, png_path, label):
    waves = bitstream.read_waves(waves_path)
    time = waves["time"]
    bits = bitstream.sample_bits(time, waves["v(dout)"], 0.0, 576, 0.9)[64:]

    figure, (states, spectrum) = plt.subplots(2, 1, figsize=(7, 6))
    window = time >= 64 * bitstream.PERIOD
    for name, colour in (("y1", "tab:blue"), ("y2", "tab:orange")):
        differential = waves[f"v(xdut.{name}p)"] - waves[f"v(xdut.{name}n)"]
        states.plot(1e6 * time[window], 1e3 * differential[window], colour, lw=0.6, label=f"{name} differential")
    states.set_xlabel("time (us)")
    states.set_ylabel("mV")
    states.legend(loc="upper right")
    states.set_title(f"-6 dBFS, 1 MHz: integrator states ({label})")

    hann = np.hanning(len(bits))
    magnitude = np.abs(np.fft.rfft(bits * hann)) / (np.sum(hann) / 2)
    frequency = np.fft.rfftfreq(len(bits), bitstream.PERIOD)
    spectrum.semilogx(1e-6 * frequency[1:], 20 * np.log10(magnitude[1:] + 1e-12), lw=0.8)
    spectrum.axvline(2, color="grey", ls="--", lw=0.8)
    spectrum.set_xlabel("frequency (MHz)")
    spectrum.set_ylabel("dBFS")
    spectrum.set_title("bitstream, 512 samples, Hann window (too short for SNDR)")
    figure.tight_layout()
    figure.savefig(png_path, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: plot_tone.py WAVES PNG LABEL", file=sys.stderr)
        sys.exit(2)
    main(*sys.argv[1:])

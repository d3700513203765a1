import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from . import blocks, spectrum
from .loop import SETTLE, run

sys.path.insert(0, str(blocks.ROOT / "benches"))
import bitstream  # noqa: E402

FULL_SCALE = 0.8
TONE_AMPLITUDE = 0.4
TONE_FREQUENCY = 500e3
CYCLES = 65536
SEED = 1

# the long transistor record, benches/mod_long.sp
LONG_CYCLES = 8192
LONG_SETTLE = 64
LONG_FREQUENCY = 531.25e3

# records that differ from the long one only by a small input offset, which moves its quantization pattern
SPREAD_RECORDS = 40
SPREAD_STEP = 1e-6

# the mod_dc record, benches/mod_dc.sp
DC_LEVEL = 0.25
DC_SETTLE = 32
DC_CYCLES = 256
STATE_NODES = ("vg", "y1", "xint2.vg2", "y2", "sum")


def figure_lines(figures):
    return "\n".join(f"{name} = {value:.6g}" for name, value in figures.items())


def tone_figures(parameters, directory):
    figures = {}
    start = time.process_time()
    noisy = run(parameters, cycles=CYCLES, amplitude=TONE_AMPLITUDE, frequency=TONE_FREQUENCY, seed=SEED)
    seconds = time.process_time() - start
    figures["sndr_db"] = spectrum.sndr_db(noisy.bits, noisy.tone_bin)
    figures["hd3_dbc"] = spectrum.hd3_dbc(noisy.bits, noisy.tone_bin)
    figures["tone_khz"] = noisy.tone_bin / (CYCLES * parameters.period) / 1e3
    figures["y1_peak_mv"] = 1e3 * noisy.y1_peak
    figures["y2_peak_mv"] = 1e3 * noisy.y2_peak
    figures["y1_rms_mv"] = 1e3 * noisy.y1_rms
    figures["cycles_per_s"] = (CYCLES + SETTLE) / seconds

    quiet = run(parameters, cycles=CYCLES, amplitude=TONE_AMPLITUDE, frequency=TONE_FREQUENCY,
                noise=False, jitter=False)
    figures["sqnr_db"] = spectrum.sndr_db(quiet.bits, quiet.tone_bin)
    figures["sqnr_hd3_dbc"] = spectrum.hd3_dbc(quiet.bits, quiet.tone_bin)

    long = long_record(parameters)
    figures["long_sndr_db"] = spectrum.sndr_db(long.bits, long.tone_bin)
    figures["long_hd3_dbc"] = spectrum.hd3_dbc(long.bits, long.tone_bin)

    np.savez_compressed(directory / "model.npz", bits=noisy.bits, tone_bin=noisy.tone_bin,
                        y1=noisy.y1, y2=noisy.y2, corner=os.environ.get("SIGNOFF_CORNER", ""))
    return figures


def long_record(parameters, dc=0.0):
    """The same cycles and tone as the long transistor record, which starts its sine at time zero."""
    omega = 2 * math.pi * LONG_FREQUENCY
    return run(parameters, cycles=LONG_CYCLES, settle=LONG_SETTLE, amplitude=TONE_AMPLITUDE,
               frequency=LONG_FREQUENCY, dc=dc, noise=False, jitter=False,
               phase=omega * LONG_SETTLE * parameters.period)


def spread_figures(parameters, records=SPREAD_RECORDS, step=SPREAD_STEP):
    """Least, median and greatest HD3 and SNDR of one long record's length, over records whose
    input offsets differ by step: the spread that a single reading of that length carries."""
    hd3, sndr = [], []
    for k in range(records):
        record = long_record(parameters, dc=k * step)
        hd3.append(spectrum.hd3_dbc(record.bits, record.tone_bin))
        sndr.append(spectrum.sndr_db(record.bits, record.tone_bin))
    figures = {"spread_records": float(records)}
    for name, values in (("hd3_dbc", hd3), ("sndr_db", sndr)):
        figures[f"spread_{name}_least"] = float(np.min(values))
        figures[f"spread_{name}_median"] = float(np.median(values))
        figures[f"spread_{name}_greatest"] = float(np.max(values))
    return figures


def offset_figures(parameters):
    """Input-referred offset: the bitstream mean with no input, noise and jitter off."""
    record = run(parameters, cycles=CYCLES, noise=False, jitter=False)
    return {"input_offset_mv": 1e3 * FULL_SCALE * float(np.mean(record.bits))}


def transistor_swing(waves, start, stop):
    """Differential RMS of y1 over [start, stop], time-weighted, from the mod_dc waves."""
    y1 = waves["v(xdut.y1p)"] - waves["v(xdut.y1n)"]
    return math.sqrt(bitstream.mean_over(waves["time"], y1 ** 2, start, stop))


def agree_figures(parameters, runner):
    runner.run("mod_dc", required=())
    columns = bitstream.COLUMNS + tuple(f"v(xdut.{node}{side})" for node in STATE_NODES for side in "pn")
    waves = bitstream.read_waves(runner.directory / "mod_dc" / "waves.txt", columns)
    period = parameters.period
    start, stop = DC_SETTLE * period, (DC_SETTLE + DC_CYCLES) * period
    transistors = transistor_swing(waves, start, stop)
    vdd = float(os.environ["SIGNOFF_VDD"])
    bits = bitstream.sample_bits(waves["time"], waves["v(dout)"], 0.0, DC_SETTLE + DC_CYCLES, vdd / 2)

    # the model takes up the transistors' run where the settling ends, from its node voltages at
    # that edge and the bit its DAC then holds, because its recovery from the rail-clipped
    # operating point is not the model's to match
    edge = DC_SETTLE * period
    voltages = [float(np.interp(edge, waves["time"], waves[f"v(xdut.{node}p)"] - waves[f"v(xdut.{node}n)"]))
                for node in STATE_NODES]
    record = run(parameters, cycles=DC_CYCLES, settle=0, dc=DC_LEVEL * FULL_SCALE,
                 noise=False, jitter=False, start=(voltages, bits[DC_SETTLE - 1]))
    figures = {
        "int1_rms_transistors_mv": 1e3 * transistors,
        "int1_rms_model_mv": 1e3 * record.y1_rms,
        "int1_rms_error_pct": 100 * abs(record.y1_rms - transistors) / transistors,
        "mean_transistors": float(np.mean(bits[DC_SETTLE:])),
        "mean_model": float(np.mean(record.bits)),
        "start_y1_mv": 1e3 * voltages[1],
        "start_y2_mv": 1e3 * voltages[3],
    }
    return figures


def reset_agreement(parameters, runner):
    """The same comparison from rst's fall, where both loops start with their integrators empty:
    the model from zero state with the bit that the transistors' DAC takes up at the release."""
    runner.run("mod_reset", required=())
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = bitstream.read_waves(runner.directory / "mod_reset" / "waves.txt", bitstream.MODE_COLUMNS["reset"])
    period = parameters.period
    release = bitstream.control_edge(waves, "v(rst)", vdd, rising=False)
    first = bitstream.next_edge(release - 0.2e-9)
    start, stop = first + DC_SETTLE * period, first + (DC_SETTLE + DC_CYCLES) * period
    transistors = transistor_swing(waves, start, stop)
    bits = bitstream.sample_bits(waves["time"], waves["v(dout)"], first - period, 1 + DC_SETTLE + DC_CYCLES, vdd / 2)
    record = run(parameters, cycles=DC_CYCLES, settle=DC_SETTLE, dc=DC_LEVEL * FULL_SCALE,
                 noise=False, jitter=False, start=([0.0] * len(STATE_NODES), bits[0]))
    return {
        "reset_int1_rms_transistors_mv": 1e3 * transistors,
        "reset_int1_rms_model_mv": 1e3 * record.y1_rms,
        "reset_int1_rms_error_pct": 100 * abs(record.y1_rms - transistors) / transistors,
        "reset_mean_transistors": float(np.mean(bits[1 + DC_SETTLE:])),
        "reset_mean_model": float(np.mean(record.bits)),
    }


def main(argv):
    modes = ("model", "agree", "agree_reset", "offset", "spread")
    if len(argv) != 2 or argv[1] not in modes:
        print(f"usage: python3 -m model.bench {'|'.join(modes)}", file=sys.stderr)
        return 2
    try:
        parameters, runner = blocks.run_blocks()
        blocks.save_parameters(parameters, runner.directory / "parameters.json")
        if argv[1] == "model":
            figures = tone_figures(parameters, Path(runner.directory))
        elif argv[1] == "agree":
            figures = agree_figures(parameters, runner)
        elif argv[1] == "agree_reset":
            figures = reset_agreement(parameters, runner)
        elif argv[1] == "offset":
            figures = offset_figures(parameters)
        else:
            figures = spread_figures(parameters)
    except (blocks.BlockError, bitstream.WaveError, spectrum.SpectrumError, ValueError) as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model.bench: {name} is not finite", file=sys.stderr)
            return 1
    print(figure_lines(figures))
    print(blocks.report(parameters, runner))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

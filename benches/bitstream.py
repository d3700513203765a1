#!/usr/bin/env python3
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import spectrum  # noqa: E402

PERIOD = 1 / 256e6
STATES = ("v(dout)", "v(xdut.y1p)", "v(xdut.y1n)", "v(xdut.y2p)", "v(xdut.y2n)")
COLUMNS = STATES + ("v(vdd)", "v(vrefp_s)", "v(vrefn_s)", "i(vdd)", "i(vrp)", "i(vrm)")
LONG_SETTLE, LONG_COUNT, LONG_TONE_BIN = 64, 8192, 17
DC_SETTLE, DC_COUNT = 32, 256          # the dc run's window, shared by its power split
SUPPLY_PREFIX = "i(v.xdut.vsupply_"
QUANTIZER = ("v(xdut.sump)", "v(xdut.sumn)", "v(xdut.clkq)")
DENSITY_WINDOW = 0.02                  # volts either side of the comparator's trip point


class WaveError(Exception):
    pass


def read_waves(path, columns=COLUMNS):
    if not os.path.isfile(path):
        raise WaveError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise WaveError(f"{path}: first line is not a wrdata header")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveError(f"{path}: {error}") from None
    if data.shape[1] != len(header):
        raise WaveError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    if len(data) < 2 or np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: time column is short or not increasing")
    missing = [name for name in columns if name not in header]
    if missing:
        raise WaveError(f"{path}: missing {', '.join(missing)}")
    return {name: data[:, index] for index, name in enumerate(header)}


def sample_bits(time, dout, first_edge, count, threshold):
    """Bit k is decided on rising edge k and held from the next falling edge, so read it one
    period after its edge, just before it can change again."""
    instants = first_edge + PERIOD * (np.arange(count) + 1) - 0.05 * PERIOD
    if instants[-1] > time[-1]:
        raise WaveError(f"{count} bits need {instants[-1] * 1e9:.1f} ns, the run ends at {time[-1] * 1e9:.1f} ns")
    return np.where(np.interp(instants, time, dout) > threshold, 1.0, -1.0)


def dc_error_pct(bits, level):
    return 100 * abs(np.mean(bits) - level)


def tone_amplitude(bits, cycles):
    """Amplitude of a tone with a whole number of cycles in the record, rectangular window."""
    phase = 2 * np.pi * cycles * np.arange(len(bits)) / len(bits)
    return 2 * abs(np.sum(bits * np.exp(-1j * phase))) / len(bits)


def settle_time(time, start, inside):
    """Time from start until inside stays true to the end of the record; None if it never does."""
    after = time >= start
    if not inside[after][-1]:
        return None
    outside = np.nonzero(after & ~inside)[0]
    if len(outside) == 0:
        return 0.0
    return time[outside[-1] + 1] - start


def mean_over(time, values, start, stop):
    window = (time >= start) & (time <= stop)
    return np.trapezoid(values[window], time[window]) / (time[window][-1] - time[window][0])


def swing_figures(waves, start, stop, vcm):
    time = waves["time"]
    window = (time >= start) & (time <= stop)
    figures = {}
    for name in ("y1", "y2"):
        positive = waves[f"v(xdut.{name}p)"][window]
        negative = waves[f"v(xdut.{name}n)"][window]
        for side, values in (("p", positive), ("n", negative)):
            figures[f"{name}{side}_peak_mv"] = 1e3 * np.max(np.abs(values - vcm))
            figures[f"{name}{side}_rms_mv"] = 1e3 * np.sqrt(np.mean((values - vcm) ** 2))
        figures[f"{name}_diff_rms_mv"] = 1e3 * np.sqrt(np.mean((positive - negative) ** 2))
        figures[f"{name}_cm_error_mv"] = 1e3 * (np.mean(positive + negative) / 2 - vcm)
    return figures


def power_mw(waves, start, stop):
    """Supply power plus what the two references deliver."""
    time = waves["time"]
    supply = -waves["v(vdd)"] * waves["i(vdd)"]
    references = np.abs(waves["v(vrefp_s)"] * waves["i(vrp)"]) + np.abs(waves["v(vrefn_s)"] * waves["i(vrm)"])
    return 1e3 * mean_over(time, supply, start, stop), 1e3 * mean_over(time, references, start, stop)


def dc_figures(waves, vdd):
    settle, count, level = DC_SETTLE, DC_COUNT, 0.25
    time = waves["time"]
    bits = sample_bits(time, waves["v(dout)"], 0.0, settle + count, vdd / 2)[settle:]
    start, stop = settle * PERIOD, (settle + count) * PERIOD
    supply, references = power_mw(waves, start, stop)
    figures = {"mean": np.mean(bits), "mean_error_pct_fs": dc_error_pct(bits, level),
               "power_mw": supply + references, "supply_power_mw": supply, "reference_power_mw": references}
    figures.update(swing_figures(waves, start, stop, vdd / 2))
    return figures


def block_figures(waves, vdd):
    """dc_figures, and the mean current of each block whose supply the bench splits out."""
    figures = dc_figures(waves, vdd)
    time = waves["time"]
    start, stop = DC_SETTLE * PERIOD, (DC_SETTLE + DC_COUNT) * PERIOD
    blocks = [name for name in waves if name.startswith(SUPPLY_PREFIX)]
    if not blocks:
        raise WaveError(f"no {SUPPLY_PREFIX}... column")
    total = 0.0
    for name in blocks:
        current = 1e3 * mean_over(time, waves[name], start, stop)
        figures[f"{name[len(SUPPLY_PREFIX):].rstrip(')')}_ma"] = current
        total += current
    figures["blocks_ma"] = total
    figures["supply_ma"] = -1e3 * mean_over(time, waves["i(vdd)"], start, stop)
    return figures


def reversal_density(waves, vdd, settle, count, window=DENSITY_WINDOW):
    """Decisions that reverse the bit before them, per volt of the comparator's input (sump - sumn at
    clkq's rise) and per cycle, just past its trip point: one figure going to +, one going to -, whose
    late dac edges quant_late weighs. Decision k is made on clkq's first rise after clock edge k. A
    reversing decision lies on its new bit's side of the trip point, which is within a millivolt of zero,
    so those within window of zero lie within window past it."""
    time, clkq = waves["time"], waves["v(xdut.clkq)"]
    half = vdd / 2
    up = np.nonzero((clkq[:-1] < half) & (clkq[1:] >= half))[0]
    rises = time[up] + (half - clkq[up]) * (time[up + 1] - time[up]) / (clkq[up + 1] - clkq[up])
    edges = PERIOD * np.arange(settle, settle + count)
    index = np.searchsorted(rises, edges)
    if index[-1] >= len(rises) or np.any(rises[index] - edges > PERIOD / 2):
        raise WaveError("clkq does not rise within half a period of every clock edge in the window")
    difference = waves["v(xdut.sump)"] - waves["v(xdut.sumn)"]
    inputs = np.interp(rises[index], time, difference)
    bits = sample_bits(time, waves["v(dout)"], 0.0, settle + count, half)
    new, old = bits[settle:], bits[settle - 1:settle + count - 1]
    near = np.abs(inputs) < window
    reversed_bits = new != old
    return {"rise_reversals_per_v": np.sum(near & reversed_bits & (new > 0)) / (window * count),
            "fall_reversals_per_v": np.sum(near & reversed_bits & (new < 0)) / (window * count)}


def tone_figures(waves, vdd):
    settle, count, cycles, amplitude = 64, 512, 2, 0.5
    time = waves["time"]
    bits = sample_bits(time, waves["v(dout)"], 0.0, settle + count, vdd / 2)[settle:]
    gain = 20 * np.log10(tone_amplitude(bits, cycles) / amplitude)
    figures = {"gain_db": gain, "gain_error_db": abs(gain)}
    figures.update(swing_figures(waves, settle * PERIOD, (settle + count) * PERIOD, vdd / 2))
    figures.update(reversal_density(waves, vdd, settle, count))
    return figures


def settled_states(waves, vcm):
    """Both outputs' common modes within 60 mV of mid-supply and both integrators inside their swing."""
    inside = np.ones(len(waves["time"]), dtype=bool)
    for name, swing in (("y1", 0.18), ("y2", 0.25)):
        positive = waves[f"v(xdut.{name}p)"]
        negative = waves[f"v(xdut.{name}n)"]
        inside &= np.abs((positive + negative) / 2 - vcm) <= 0.060
        inside &= np.abs(positive - negative) / 2 <= swing
    return inside


def start_figures(waves, vdd, ramp=1e-6):
    time = waves["time"]
    vcm = vdd / 2
    settle = settle_time(time, ramp, settled_states(waves, vcm))
    figures = {"settled": 0.0 if settle is None else 1.0}
    # never settled: report the whole window, a lower bound that fails the row
    figures["settle_ns"] = 1e9 * (time[-1] - ramp if settle is None else settle)
    figures.update(swing_figures(waves, time[-1] - 256 * PERIOD, time[-1], vcm))
    return figures


def control_edge(waves, name, vdd, rising):
    """The one time a control pin crosses mid-supply in the given direction."""
    level = waves[name] > vdd / 2
    steps = np.nonzero(level[1:] != level[:-1])[0]
    wanted = [k for k in steps if level[k + 1] == rising]
    if len(wanted) != 1:
        raise WaveError(f"{name} has {len(wanted)} {'rising' if rising else 'falling'} edges, not one")
    k = wanted[0]
    time, values = waves["time"], waves[name]
    return float(time[k] + (vdd / 2 - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k]))


def window_error(waves, vdd, first_edge, count, level=0.25):
    """Error of the mean of count bits decided from the rising edge at first_edge on, in % FS."""
    bits = sample_bits(waves["time"], waves["v(dout)"], first_edge, count, vdd / 2)
    return dc_error_pct(bits, level), np.mean(bits)


def next_edge(instant):
    return np.ceil(instant / PERIOD - 1e-6) * PERIOD


BANKS = {"c1p": ("vgp", "y1n"), "c1n": ("vgn", "y1p"), "c2p": ("xint2.vg2p", "y2n"), "c2n": ("xint2.vg2n", "y2p")}


def bank_states(waves, instant):
    """Voltage across each integrating bank (virtual ground less output) at an instant, in mV."""
    time = waves["time"]
    figures = {}
    for bank, (top, bottom) in BANKS.items():
        across = waves[f"v(xdut.{top})"] - waves[f"v(xdut.{bottom})"]
        figures[f"{bank}_state_mv"] = 1e3 * float(np.interp(instant, time, across))
    figures["state_mv"] = max(abs(value) for value in figures.values())
    return figures


PD_WINDOW = (32, 96)
PD_NODES = ("v(xdut.clkq)", "v(xdut.q)", "v(xdut.dpp)", "v(xdut.dpn)", "v(xdut.dnn)", "v(xdut.dnp)")


def pd_figures(waves, vdd):
    """Mean supply and reference currents in power-down over PD_WINDOW cycles, and how far the
    quantizer's clock, its output and the dac gates move meanwhile."""
    time = waves["time"]
    start, stop = PD_WINDOW[0] * PERIOD, PD_WINDOW[1] * PERIOD
    if time[-1] < stop:
        raise WaveError(f"the run ends at {time[-1] * 1e9:.1f} ns, before its window at {stop * 1e9:.1f} ns")
    window = (time >= start) & (time <= stop)
    if np.any(waves["v(pd)"][window] < 0.9 * vdd):
        raise WaveError("pd is not held high over the window")
    positive = 1e6 * mean_over(time, waves["i(vrp)"], start, stop)
    negative = 1e6 * mean_over(time, waves["i(vrm)"], start, stop)
    figures = {"vdd_ua": -1e6 * mean_over(time, waves["i(vdd)"], start, stop),
               "vrefp_ua": positive, "vrefn_ua": negative, "reference_ua": abs(positive) + abs(negative)}
    for name in PD_NODES:
        values = waves[name][window]
        figures[f"{name[7:-1]}_swing_mv"] = 1e3 * float(np.max(values) - np.min(values))
    figures["dout_mv"] = 1e3 * float(np.max(waves["v(dout)"][window]))
    return figures


def wake_figures(waves, vdd):
    """Time from pd's fall until the loop's states settle, as mod_start reads it, then the mean of
    the next 256 bits."""
    time = waves["time"]
    release = control_edge(waves, "v(pd)", vdd, rising=False)
    settle = settle_time(time, release, settled_states(waves, vdd / 2))
    if settle is None:
        raise WaveError(f"the states never settle in the {1e9 * (time[-1] - release):.0f} ns after pd falls")
    start = next_edge(release + settle)
    error, mean = window_error(waves, vdd, start, DC_COUNT)
    figures = {"wake_ns": 1e9 * settle, "mean": mean, "mean_error_pct_fs": error}
    figures.update(swing_figures(waves, start, start + DC_COUNT * PERIOD, vdd / 2))
    return figures


def reset_figures(waves, vdd):
    """Bank states as rst falls, then the dc run's window counted from the release."""
    release = control_edge(waves, "v(rst)", vdd, rising=False)
    figures = bank_states(waves, release - 0.2e-9)
    first = next_edge(release - 0.2e-9) + DC_SETTLE * PERIOD
    figures["mean_error_pct_fs"], figures["mean"] = window_error(waves, vdd, first, DC_COUNT)
    figures.update(swing_figures(waves, first, first + DC_COUNT * PERIOD, vdd / 2))
    return figures


def recover_figures(waves, vdd):
    """After an overload: bank states at the end of 8 cycles of rst, then the 256 bits from its fall."""
    release = control_edge(waves, "v(rst)", vdd, rising=False)
    figures = {"reset_ns": 1e9 * (release - control_edge(waves, "v(rst)", vdd, rising=True))}
    figures.update(bank_states(waves, release - 0.2e-9))
    first = next_edge(release - 0.2e-9)
    figures["mean_error_pct_fs"], figures["mean"] = window_error(waves, vdd, first, DC_COUNT)
    return figures


def long_bits(waves, vdd, settle=LONG_SETTLE, count=LONG_COUNT):
    return sample_bits(waves["time"], waves["v(dout)"], 0.0, settle + count, vdd / 2)[settle:]


def long_figures(waves, vdd, settle=LONG_SETTLE, count=LONG_COUNT, tone_bin=LONG_TONE_BIN):
    bits = long_bits(waves, vdd, settle, count)
    try:
        figures = {"sndr_db": spectrum.sndr_db(bits, tone_bin), "hd3_dbc": spectrum.hd3_dbc(bits, tone_bin),
                   "mean": np.mean(bits)}
    except spectrum.SpectrumError as error:
        raise WaveError(str(error)) from None
    figures.update(swing_figures(waves, settle * PERIOD, (settle + count) * PERIOD, vdd / 2))
    figures.update(reversal_density(waves, vdd, settle, count))
    return figures


MODES = {"dc": dc_figures, "power": block_figures, "tone": tone_figures, "start": start_figures, "long": long_figures,
         "pd": pd_figures, "wake": wake_figures, "reset": reset_figures, "recover": recover_figures}
STATE_COLUMNS = tuple(f"v(xdut.{node})" for pair in BANKS.values() for node in pair)
MODE_COLUMNS = {"long": STATES + QUANTIZER, "tone": COLUMNS + QUANTIZER, "pd": COLUMNS + ("v(pd)",) + PD_NODES, "wake": COLUMNS + ("v(pd)",),
                "reset": COLUMNS + ("v(rst)",) + STATE_COLUMNS, "recover": COLUMNS + ("v(rst)",) + STATE_COLUMNS}


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        print(f"usage: bitstream.py {'|'.join(MODES)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
    if vdd is None:
        print("bitstream.py: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    try:
        waves = read_waves(os.path.join(folder, "waves.txt"), MODE_COLUMNS.get(argv[1], COLUMNS))
        figures = MODES[argv[1]](waves, vdd)
        if argv[1] == "long":
            bits = long_bits(waves, vdd)
            np.savetxt(os.path.join(folder, "bits.txt"), bits, fmt="%+d",
                       header=f"bits {LONG_SETTLE} to {LONG_SETTLE + LONG_COUNT - 1}, tone bin {LONG_TONE_BIN}")
    except WaveError as error:
        print(f"bitstream.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

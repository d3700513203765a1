import math
import os
import subprocess
import sys

import numba
import numpy as np

from . import blocks
from .loop import _block_array, integrator, run

sys.path.insert(0, str(blocks.ROOT / "benches"))
import bitstream  # noqa: E402

CYCLES = 2304
SETTLE = 256
TONE_BIN = 5
AMPLITUDE = 0.4
DECISION = 0.3e-9
EDGE = 50e-12
COLUMNS = ("v(y1p)", "v(y1n)", "v(vgp)", "v(vgn)", "v(dacp)", "v(dacn)", "v(d)")


@numba.njit
def _first_integrator(first, curve, tone, levels, delay, reference, period, substeps):
    """The model's first integrator alone, its loads held at the common mode,
    driven by the tone and the given DAC levels (each moved delay after its edge).
    Returns the output and the virtual ground at every rising edge."""
    cycles = len(levels)
    y_edges = np.zeros(cycles)
    vg_edges = np.zeros(cycles)
    vg = 0.0
    y = 0.0
    step = period / substeps
    previous = -1.0
    for k in range(cycles):
        y_edges[k] = y
        vg_edges[k] = vg
        for n in range(substeps):
            time = k * period + n * step
            level = levels[k] if n * step >= delay else previous
            # fourth-order runge-kutta on the two node voltages
            k1v, k1y = integrator(first, curve, tone[0] * math.sin(tone[1] * time), -level * reference, vg, y, 0.0, 0.0)
            half = time + 0.5 * step
            k2v, k2y = integrator(first, curve, tone[0] * math.sin(tone[1] * half), -level * reference,
                                  vg + 0.5 * step * k1v, y + 0.5 * step * k1y, 0.0, 0.0)
            k3v, k3y = integrator(first, curve, tone[0] * math.sin(tone[1] * half), -level * reference,
                                  vg + 0.5 * step * k2v, y + 0.5 * step * k2y, 0.0, 0.0)
            k4v, k4y = integrator(first, curve, tone[0] * math.sin(tone[1] * (time + step)), -level * reference,
                                  vg + step * k3v, y + step * k3y, 0.0, 0.0)
            vg += step / 6.0 * (k1v + 2.0 * k2v + 2.0 * k3v + k4v)
            y += step / 6.0 * (k1y + 2.0 * k2y + 2.0 * k3y + k4y)
        previous = levels[k]
    return y_edges, vg_edges


def replay_model(parameters, bits, omega, amplitude=AMPLITUDE, substeps=64):
    first, curve = _block_array(parameters.first)
    # the delay grid is the sub-step, so the edge falls on a sub-step boundary
    step = parameters.period / substeps
    delay = math.ceil(parameters.quantizer.delay / step - 1e-9) * step
    return _first_integrator(first, curve, np.array([amplitude, omega]), np.asarray(bits, dtype=float),
                             delay, parameters.quantizer.reference, parameters.period, substeps)


def harmonics(values, omega, period, start, orders=(1, 2, 3)):
    """Least-squares amplitudes of the given harmonics of omega in values[start:], sampled
    one per period, with a constant and a straight line taken out alongside."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) - start < 4 * (len(orders) + 1) or not np.all(np.isfinite(values)):
        raise ValueError("harmonic fit needs a finite record longer than its columns")
    time = np.arange(len(values))[start:] * period
    columns = [np.ones_like(time), time - time.mean()]
    for order in orders:
        columns += [np.cos(order * omega * time), np.sin(order * omega * time)]
    solution, *_ = np.linalg.lstsq(np.array(columns).T, values[start:], rcond=None)
    return {order: math.hypot(solution[2 + 2 * n], solution[3 + 2 * n]) for n, order in enumerate(orders)}


def latch_sources(bits, period, vdd):
    """PWL sources for the latch outputs: q high for a bit of +1, moving DECISION after each edge."""
    lines = []
    for name, sign in (("vq q_s 0 pwl", 1.0), ("vqb qb_s 0 pwl", -1.0)):
        points = [(0.0, vdd if sign * bits[0] > 0 else 0.0)]
        for k in range(1, len(bits)):
            if bits[k] != bits[k - 1]:
                start = k * period + DECISION
                points += [(start, vdd if sign * bits[k - 1] > 0 else 0.0),
                           (start + EDGE, vdd if sign * bits[k] > 0 else 0.0)]
        text = " ".join(f"{time:.6e} {level:.4g}" for time, level in points)
        lines.append(f"{name}({text})")
    return "\n".join(lines)


def figures(parameters, bits, omega, waves, reference):
    """3rd-harmonic content of y1 and the virtual ground, transistors against the model."""
    period = parameters.period
    instants = np.arange(len(bits)) * period
    sampled = {name: np.interp(instants, waves["time"], waves[name]) for name in COLUMNS}
    y1 = sampled["v(y1p)"] - sampled["v(y1n)"]
    vg = sampled["v(vgp)"] - sampled["v(vgn)"]
    model_y1, model_vg = replay_model(parameters, bits, omega)

    tau = parameters.first.r_in * parameters.first.c_int
    result = {}
    for tag, transistors, model in (("y1", y1, model_y1), ("vg", vg, model_vg)):
        fit_t = harmonics(transistors, omega, period, SETTLE)
        fit_m = harmonics(model, omega, period, SETTLE)
        difference = harmonics(transistors - model, omega, period, SETTLE)
        result[f"{tag}_h1_transistors_mv"] = 1e3 * fit_t[1]
        result[f"{tag}_h1_model_mv"] = 1e3 * fit_m[1]
        result[f"{tag}_h3_transistors_uv"] = 1e6 * fit_t[3]
        result[f"{tag}_h3_model_uv"] = 1e6 * fit_m[3]
        result[f"{tag}_h3_difference_uv"] = 1e6 * difference[3]
        result[f"{tag}_h2_difference_uv"] = 1e6 * difference[2]
    # y1's difference at 3f referred to the input through the integrator, -1/(s tau)
    referred = result["y1_h3_difference_uv"] * 1e-6 * 3 * omega * tau
    result["input_h3_difference_dbc"] = 20 * math.log10(max(referred, 1e-12) / AMPLITUDE)

    # dac levels, read late in each period, against the reference
    late = np.interp(instants + 0.9 * period, waves["time"], waves["v(dacp)"] - waves["v(dacn)"])
    held = np.roll(bits, 1)[SETTLE:]
    level = late[SETTLE:] * held
    result["dac_level_mv"] = 1e3 * float(np.mean(level))
    result["dac_level_h2_uv"] = 1e6 * harmonics(np.concatenate([np.zeros(SETTLE), level]), omega, period, SETTLE)[2]
    result["dac_level_h3_uv"] = 1e6 * harmonics(np.concatenate([np.zeros(SETTLE), level]), omega, period, SETTLE)[3]
    result["reference_mv"] = 1e3 * reference
    return result


def main():
    try:
        parameters, runner = blocks.run_blocks()
        period = parameters.period
        omega = 2 * math.pi * TONE_BIN / (CYCLES * period)
        record = run(parameters, cycles=CYCLES, settle=0, amplitude=AMPLITUDE, frequency=omega / (2 * math.pi),
                     noise=False, jitter=False)
        bits = record.bits
        vdd = float(os.environ["SIGNOFF_VDD"])

        folder = runner.directory / "int1_replay"
        folder.mkdir(parents=True, exist_ok=True)
        deck = blocks.deck_text(blocks.ROOT / "benches" / "int1_replay.sp", runner.header, runner.netlist,
                                {"frequency": omega / (2 * math.pi)})
        deck = deck.replace("\n.control\n", "\n" + latch_sources(bits, period, vdd) + "\n\n.control\n", 1)
        (folder / "deck.sp").write_text(deck)
        with open(folder / "run.log", "w") as stream:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        if done.returncode != 0:
            raise blocks.BlockError(f"ngspice exited with {done.returncode} on int1_replay")
        waves = bitstream.read_waves(folder / "waves.txt", COLUMNS)
        result = figures(parameters, bits, omega, waves, parameters.quantizer.reference)
    except (blocks.BlockError, bitstream.WaveError, ValueError) as error:
        print(f"model.replay: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

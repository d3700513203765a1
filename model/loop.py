import math
from dataclasses import dataclass

import numba
import numpy as np

SUBSTEPS = 64
SETTLE = 1024

# state vector
VG1, Y1, VG2, Y2, SUM = range(5)


@dataclass(frozen=True)
class Record:
    """Bits and integrator outputs (differential volts, at each rising edge) of the analysed cycles."""

    bits: np.ndarray
    y1: np.ndarray
    y2: np.ndarray
    y1_rms: float
    y1_peak: float
    y2_peak: float
    tone_bin: int


def coherent_bin(frequency, cycles, period):
    """Nearest odd bin to frequency in a record of cycles. The tone is then coherent, and
    shares no factor with a power-of-two record, so it visits a new phase every cycle."""
    nearest = int(round(frequency * cycles * period))
    return nearest if nearest % 2 else nearest + 1


# blocks

@numba.njit(inline="always")
def ota_current(curve, vid, vod):
    """Bilinear look-up in the OTA table, held at its edges.

    curve holds the input grid's start and step and the output grid's start
    and step in its first row, then the table.
    """
    table = curve[1:]
    rows, columns = table.shape
    x = (vid - curve[0, 0]) / curve[0, 1]
    z = (vod - curve[0, 2]) / curve[0, 3]
    x = min(max(x, 0.0), rows - 1.0)
    z = min(max(z, 0.0), columns - 1.0)
    i = min(int(x), rows - 2)
    j = min(int(z), columns - 2)
    fx = x - i
    fz = z - j
    return ((1.0 - fx) * ((1.0 - fz) * table[i, j] + fz * table[i, j + 1])
            + fx * ((1.0 - fz) * table[i + 1, j] + fz * table[i + 1, j + 1]))


@numba.njit(inline="always")
def integrator(block, curve, vin, vdac, vg, y, following, node):
    """Slopes of the virtual ground and the output of one active-RC integrator.

    block: r_in, r_dac, c_int, c_in, c_load, the load conductance to ground,
    offset, ideal, the inverse of the capacitance matrix [[c_in + c_int, c_int],
    [c_int, c_load + c_int]], and the conductances to the following virtual
    ground and to the sum node. An ideal integrator keeps its virtual ground at zero.
    """
    g_in = 1.0 / block[0]
    g_dac = 1.0 / block[1]
    drive = (vin - vg) * g_in + (vdac - vg) * g_dac
    if block[7] > 0.5:
        return 0.0, drive / block[2]
    load = (ota_current(curve, vg + block[6], y) - block[5] * y
            - block[12] * (y - following) - block[13] * (y - node))
    return (block[8] * drive + block[9] * load,
            block[10] * drive + block[11] * load)


@numba.njit(inline="always")
def summer(block, y1, y2, dac, node):
    """Weighted sum, each branch behind (1 + s tau_branch) / (1 + s tau'): the
    node's slope and the output. Each branch passes tau_branch / tau' of its
    input at once and the rest through the common pole."""
    tau_prime = block[6]
    ratio1 = block[3] / tau_prime
    ratio2 = block[4] / tau_prime
    ratio_direct = block[5] / tau_prime
    at_once = ratio1 * block[0] * y1 + ratio2 * block[1] * y2 - ratio_direct * block[2] * dac
    lagged = ((1.0 - ratio1) * block[0] * y1 + (1.0 - ratio2) * block[1] * y2
              - (1.0 - ratio_direct) * block[2] * dac)
    return (lagged - node) / tau_prime, at_once + node


@numba.njit(inline="always")
def slopes(state, time, level, first, curve1, second, curve2, adder, source, out):
    vin = source[0] + source[1] * math.sin(source[2] * time + source[3]) + source[4]
    dac = level * source[5]
    out[SUM], node = summer(adder, state[Y1], state[Y2], dac, state[SUM])
    out[VG1], out[Y1] = integrator(first, curve1, vin, -dac, state[VG1], state[Y1], state[VG2], node)
    out[VG2], out[Y2] = integrator(second, curve2, state[Y1], 0.0, state[VG2], state[Y2], 0.0, node)


@numba.njit
def rk4(state, time, step, level, first, curve1, second, curve2, adder, source, work):
    """One fourth-order Runge-Kutta step of the state, in place; work is 5 by 5 scratch."""
    k1, k2, k3, k4, trial = work[0], work[1], work[2], work[3], work[4]
    slopes(state, time, level, first, curve1, second, curve2, adder, source, k1)
    for i in range(5):
        trial[i] = state[i] + 0.5 * step * k1[i]
    slopes(trial, time + 0.5 * step, level, first, curve1, second, curve2, adder, source, k2)
    for i in range(5):
        trial[i] = state[i] + 0.5 * step * k2[i]
    slopes(trial, time + 0.5 * step, level, first, curve1, second, curve2, adder, source, k3)
    for i in range(5):
        trial[i] = state[i] + step * k3[i]
    slopes(trial, time + step, level, first, curve1, second, curve2, adder, source, k4)
    for i in range(5):
        state[i] += step / 6.0 * (k1[i] + 2.0 * k2[i] + 2.0 * k3[i] + k4[i])


# loop

@numba.njit
def _run(first, curve1, second, curve2, adder, comparator, tone, noise, jitter, period, substeps, keep_from,
         state, previous):
    """Clock period by period: decide at the rising edge, move the DAC delay
    (plus its jitter) later, and step the states at a fixed sub-step, split at
    the DAC edge."""
    cycles = len(noise)
    bits = np.zeros(cycles)
    y1 = np.zeros(cycles)
    y2 = np.zeros(cycles)
    work = np.zeros((5, 5))
    source = np.zeros(6)
    source[0] = tone[0]
    source[1] = tone[1]
    source[2] = tone[2]
    source[3] = tone[3]
    source[5] = comparator[3]
    step = period / substeps
    squares = 0.0
    peak1 = 0.0
    peak2 = 0.0
    for k in range(cycles):
        start = k * period
        _, total = summer(adder, state[Y1], state[Y2], previous * comparator[3], state[SUM])
        threshold = comparator[1] - 0.5 * comparator[2] * previous
        bit = 1.0 if total >= threshold else -1.0
        bits[k] = bit
        y1[k] = state[Y1]
        y2[k] = state[Y2]
        source[4] = noise[k]

        edge = comparator[0] + jitter[k]
        level = previous
        for n in range(substeps):
            now = n * step
            if now <= edge < now + step:
                if edge > now:
                    rk4(state, start + now, edge - now, level, first, curve1, second, curve2, adder, source, work)
                level = bit
                rk4(state, start + edge, now + step - edge, level, first, curve1, second, curve2, adder, source, work)
            else:
                if now >= edge:
                    level = bit
                rk4(state, start + now, step, level, first, curve1, second, curve2, adder, source, work)
            if k >= keep_from:
                squares += state[Y1] * state[Y1]
                peak1 = max(peak1, abs(state[Y1]))
                peak2 = max(peak2, abs(state[Y2]))
        previous = bit
    kept = (cycles - keep_from) * substeps
    return bits, y1, y2, math.sqrt(squares / max(kept, 1)), peak1, peak2


# parameters to arrays

def _curve_array(curve):
    inputs = np.asarray(curve.input_volts, dtype=float)
    outputs = np.asarray(curve.output_volts, dtype=float)
    table = np.asarray(curve.current, dtype=float)
    if table.shape != (len(inputs), len(outputs)) or len(inputs) < 2 or len(outputs) < 2:
        raise ValueError(f"OTA table is {table.shape}, its grids {len(inputs)} by {len(outputs)}")
    input_step = np.diff(inputs)
    output_step = np.diff(outputs)
    if np.any(input_step <= 0) or np.any(output_step <= 0):
        raise ValueError("OTA table grids must increase")
    if np.ptp(input_step) > 1e-6 * input_step.mean() or np.ptp(output_step) > 1e-6 * output_step.mean():
        raise ValueError("OTA table grids must be uniform")
    if not np.all(np.isfinite(table)):
        raise ValueError("OTA table holds a value that is not finite")
    if len(outputs) < 4:
        raise ValueError("OTA table needs at least four output voltages")
    array = np.zeros((len(inputs) + 1, len(outputs)))
    array[0, :4] = inputs[0], input_step.mean(), outputs[0], output_step.mean()
    array[1:] = table
    return array


def _block_array(block, following=None):
    """Integrator block as the flat array that integrator() reads; curve None is
    ideal. following is the next integrator, whose input resistor this one drives."""
    if block.curve is None:
        values = [block.r_in, block.r_dac, block.c_int, 0.0, 0.0, 0.0, 0.0, 1.0] + [0.0] * 6
        return np.array(values), np.ones((3, 4))
    mass = np.array([[block.c_in + block.c_int, block.c_int],
                     [block.c_int, block.c_load + block.c_int]])
    if np.linalg.det(mass) <= 0:
        raise ValueError("integrator capacitances give a singular capacitance matrix")
    inverse = np.linalg.inv(mass)
    g_following = 0.0 if following is None else 1.0 / following.r_in
    g_node = 1.0 / block.r_sum
    values = [block.r_in, block.r_dac, block.c_int, block.c_in, block.c_load,
              block.g_load - g_following - g_node, block.offset, 0.0, *inverse.ravel(), g_following, g_node]
    return np.array(values, dtype=float), _curve_array(block.curve)


def input_noise(noise, cycles, period, rng):
    """Input-referred noise, one value a period, shaped to the density by
    filtering white noise in the frequency domain."""
    frequency = np.asarray(noise.frequency, dtype=float)
    density = np.asarray(noise.density, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise ValueError("noise density needs at least two increasing frequencies with positive values")
    bins = np.fft.rfftfreq(cycles, period)
    shaped = np.interp(np.log(np.maximum(bins, frequency[0])), np.log(frequency), np.log(density))
    amplitude = np.exp(shaped) * math.sqrt(0.5 / period)
    amplitude[0] = 0.0
    spectrum = np.fft.rfft(rng.standard_normal(cycles)) * amplitude
    return np.fft.irfft(spectrum, cycles)


def run(parameters, cycles=65536, settle=SETTLE, amplitude=0.0, frequency=0.0, dc=0.0,
        noise=True, jitter=True, seed=1, substeps=SUBSTEPS, phase=0.0, start=None):
    """Run the loop for settle + cycles clock periods and keep the last cycles.

    amplitude and dc are differential volts at the input. A tone is made
    coherent with the analysed record by moving it to the nearest odd bin.
    start holds the differential voltages of the first virtual ground, y1,
    the second virtual ground, y2 and the sum node at time zero, and the bit
    the DAC then holds. By default every state starts at zero with the bit low.
    """
    period = parameters.period
    total = settle + cycles
    tone_bin = 0
    omega = 0.0
    if amplitude != 0.0:
        tone_bin = coherent_bin(frequency, cycles, period)
        omega = 2 * math.pi * tone_bin / (cycles * period)
    tone = np.array([dc, amplitude, omega, phase - omega * settle * period])

    rng = np.random.default_rng(seed)
    noise_rng, jitter_rng = rng.spawn(2)
    samples = input_noise(parameters.noise, total, period, noise_rng) if noise else np.zeros(total)
    edges = jitter_rng.standard_normal(total) * parameters.noise.jitter if jitter else np.zeros(total)

    quantizer = parameters.quantizer
    if not 0.0 < quantizer.delay < period:
        raise ValueError(f"DAC delay {quantizer.delay * 1e9:.3f} ns is outside one clock period")
    first, curve1 = _block_array(parameters.first, parameters.second)
    second, curve2 = _block_array(parameters.second)
    adder = np.array([parameters.summer.weight1, parameters.summer.weight2, parameters.summer.weight_direct,
                      parameters.summer.tau1, parameters.summer.tau2, parameters.summer.tau_direct,
                      parameters.summer.tau_prime], dtype=float)
    comparator = np.array([quantizer.delay, quantizer.offset, quantizer.hysteresis, quantizer.reference])

    voltages, bit_start = ((0.0,) * 5, -1.0) if start is None else start
    if bit_start not in (-1.0, 1.0) or len(voltages) != 5:
        raise ValueError("start must be five voltages and a bit of +1 or -1")
    state = np.array(voltages, dtype=float)

    # the sum node's state is what the branches have not passed at once
    branches = parameters.summer
    state[SUM] -= (branches.tau1 / branches.tau_prime * branches.weight1 * state[Y1]
                   + branches.tau2 / branches.tau_prime * branches.weight2 * state[Y2]
                   - branches.tau_direct / branches.tau_prime * branches.weight_direct
                   * bit_start * quantizer.reference)

    bits, y1, y2, rms, peak1, peak2 = _run(first, curve1, second, curve2, adder, comparator, tone,
                                           samples, edges, period, substeps, settle, state, bit_start)
    return Record(bits[settle:], y1[settle:], y2[settle:], rms, peak1, peak2, tone_bin)

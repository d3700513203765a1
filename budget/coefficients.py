import math
from dataclasses import dataclass

import numpy as np
import scipy.linalg


@dataclass(frozen=True)
class Loop:
    """Continuous-time loop in units of the clock period T.

    ugf1 and ugf2 are in-loop unity-gain frequencies as angular frequency
    times T (math.inf for an ideal integrator). leak1 and leak2 are the
    integrator leakage rates, the pole's angular frequency times T.
    """

    delay: float = 0.5
    tau: float = 1.0
    tau_prime: float = 1.0
    ugf1: float = math.inf
    ugf2: float = math.inf
    leak1: float = 0.0
    leak2: float = 0.0


def closed_form(delay):
    a1 = 1.5 + delay
    a2 = 1.0
    k0 = 2.0 - a1 * (1.0 - delay) - (1.0 - delay) ** 2 / 2.0
    return a1, a2, k0


def target_response(count):
    """Sampled loop-filter pulse response of NTF (1 - z^-1)^2, that is
    L(z) = (2 z^-1 - z^-2) / (1 - z^-1)^2."""
    response = np.arange(count, dtype=float) + 1.0
    response[0] = 0.0
    return response


def state_index(loop):
    names = []
    if math.isfinite(loop.ugf1):
        names.append("pole1")
    names.append("x1")
    if math.isfinite(loop.ugf2):
        names.append("pole2")
    names += ["x2", "summer"]
    return {name: position for position, name in enumerate(names)}


def state_space(loop, coefficients):
    """Matrices (A, B, C, D) of the loop filter driven by the DAC level.

    The DAC enters negated, as in the modulator.
    """
    if loop.tau_prime <= 0 or loop.tau < 0:
        raise ValueError("summer time constants must be positive")
    a1, a2, k0 = coefficients
    index = state_index(loop)
    size = len(index)
    a = np.zeros((size, size))
    b = np.zeros(size)

    # first integrator input: minus the DAC
    drive = np.zeros(size)
    drive_dac = -1.0

    def integrator(stage, source_row, source_dac, ugf, leak):
        out = index[f"x{stage}"]
        if math.isfinite(ugf):
            pole = index[f"pole{stage}"]
            a[pole] += ugf * source_row
            a[pole, pole] -= ugf
            b[pole] += ugf * source_dac
            a[out, pole] += 1.0
        else:
            a[out] += source_row
            b[out] += source_dac
        a[out, out] -= leak

    integrator(1, drive, drive_dac, loop.ugf1, loop.leak1)
    second = np.zeros(size)
    second[index["x1"]] = 1.0
    integrator(2, second, 0.0, loop.ugf2, loop.leak2)

    # summer (1 + s tau) / (1 + s tau'), common to all branches
    sum_row = np.zeros(size)
    sum_row[index["x1"]] = a1
    sum_row[index["x2"]] = a2
    sum_dac = -k0
    node = index["summer"]
    a[node] += sum_row / loop.tau_prime
    a[node, node] -= 1.0 / loop.tau_prime
    b[node] += sum_dac / loop.tau_prime
    ratio = loop.tau / loop.tau_prime
    c = ratio * sum_row
    c[node] += 1.0 - ratio
    d = ratio * sum_dac
    return a, b, c, d


def propagator(a, b, step):
    """Exact state and input matrices over a step with the input held."""
    size = len(b)
    augmented = np.zeros((size + 1, size + 1))
    augmented[:size, :size] = a
    augmented[:size, size] = b
    exponential = scipy.linalg.expm(augmented * step)
    return exponential[:size, :size], exponential[:size, size]


def pulse_response(loop, coefficients, count):
    """Quantizer-input samples for a unit DAC pulse from delay to delay + 1,
    negated so that they have the sign of the loop filter L(z).

    Each sample is taken before any DAC edge at the same instant.
    """
    a, b, c, d = state_space(loop, coefficients)
    start = loop.delay
    stop = loop.delay + 1.0
    events = sorted(set([start, stop] + [float(n) for n in range(count)]))
    state = np.zeros(len(b))
    level = 0.0
    now = 0.0
    response = np.zeros(count)
    for event in events:
        if event > now:
            phi, gamma = propagator(a, b, event - now)
            state = phi @ state + gamma * level
            now = event
        if event < count and event == int(event):
            response[int(event)] = -(c @ state + d * level)
        if event == start:
            level = 1.0
        if event == stop:
            level = 0.0
    return response


def reference_response(loop, count):
    """Target samples: NTF (1 - z^-1)^2 with the loop's own leakage.

    Leakage moves the NTF zeros off DC, which no choice of a1, a2, k0 can
    undo. Fitting it against the ideal target bends a2 to fake integrator
    gain, so the target keeps the leakage and only the timing is matched.
    """
    if loop.leak1 == 0.0 and loop.leak2 == 0.0:
        return target_response(count)
    reference = Loop(delay=0.5, leak1=loop.leak1, leak2=loop.leak2)
    return pulse_response(reference, closed_form(0.5), count)


def derive(loop, samples=8):
    """Coefficients (a1, a2, k0) whose sampled pulse response matches the
    reference at n = 1 .. samples, by linear least squares."""
    if samples < 3:
        raise ValueError("at least three samples are needed for three coefficients")
    count = samples + 1
    basis = np.column_stack([
        pulse_response(loop, unit, count)
        for unit in ((1.0, 0.0, 0.0), (0.0, 1.0, 0.0), (0.0, 0.0, 1.0))
    ])
    target = reference_response(loop, count)
    solution, _, rank, _ = scipy.linalg.lstsq(basis[1:], target[1:])
    if rank < 3:
        raise ValueError("pulse responses are degenerate; check the loop timing")
    return tuple(float(value) for value in solution)

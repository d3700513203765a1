import math
from dataclasses import dataclass, field

import numpy as np

PERIOD = 1.0 / 256e6
REFERENCE = 0.8
JITTER_RMS = 2e-12


@dataclass(frozen=True)
class Curve:
    """OTA output current against differential input and output voltage.

    current[i, j] is i(outp) - i(outn), the current the OTA drives into its
    outputs, at input inp - inn = input_volts[i] and output outp - outn =
    output_volts[j]. Both grids are uniform and increasing.
    """

    input_volts: np.ndarray
    output_volts: np.ndarray
    current: np.ndarray


@dataclass(frozen=True)
class Integrator:
    """Active-RC integrator, every element per side, voltages differential.

    r_dac is math.inf for an integrator without a DAC input, and curve None
    makes the integrator ideal (no OTA, virtual ground held). g_load is the
    whole load conductance, set so that the loaded DC gain is the one measured
    at the corner. Of it, r_sum goes to the sum node and, for the first
    integrator, the second integrator's r_in to its virtual ground, so that
    both carry their real currents when a virtual ground or the sum node
    moves. c_load is set so that the in-loop unity-gain frequency is the one
    measured.
    """

    r_in: float
    r_dac: float
    c_int: float
    c_in: float
    c_load: float
    g_load: float
    curve: Curve
    offset: float = 0.0
    r_sum: float = math.inf


@dataclass(frozen=True)
class Summer:
    """Sum-node voltage per volt of y1, y2 and the DAC, each branch behind its
    own (1 + s tau_branch) / (1 + s tau'), the pole being the sum node's."""

    weight1: float
    weight2: float
    weight_direct: float
    tau1: float
    tau2: float
    tau_direct: float
    tau_prime: float


@dataclass(frozen=True)
class Quantizer:
    """Comparator at the rising edge, DAC edge delay seconds later.

    offset and hysteresis are differential volts at the sum node; the
    comparator trips at offset - hysteresis / 2 * previous bit.
    """

    delay: float
    offset: float = 0.0
    hysteresis: float = 0.0
    reference: float = REFERENCE


@dataclass(frozen=True)
class Noise:
    """Input-referred differential noise density (V/sqrt(Hz)) and DAC edge jitter (s rms)."""

    frequency: np.ndarray
    density: np.ndarray
    jitter: float = JITTER_RMS


@dataclass(frozen=True)
class Parameters:
    first: Integrator
    second: Integrator
    summer: Summer
    quantizer: Quantizer
    noise: Noise
    period: float = PERIOD
    figures: dict = field(default_factory=dict)

import math

import numpy as np
import pytest

from budget import design
from model import replay
from model.parameters import Integrator, Quantizer
from tests.test_model import ideal

PERIOD = design.PERIOD


# harmonic fit

def test_harmonics_known_amplitudes():
    omega = 2 * math.pi * 5 / (2304 * PERIOD)
    time = np.arange(2304) * PERIOD
    values = (0.3 + 1e6 * time + 0.2 * np.sin(omega * time + 0.4) + 3e-3 * np.cos(2 * omega * time)
              + 1e-4 * np.sin(3 * omega * time - 1.0))
    found = replay.harmonics(values, omega, PERIOD, 256)
    assert found[1] == pytest.approx(0.2, rel=1e-6)
    assert found[2] == pytest.approx(3e-3, rel=1e-6)
    assert found[3] == pytest.approx(1e-4, rel=1e-5)


def test_harmonics_refuses_short_or_broken_records():
    omega = 2 * math.pi * 1e6
    with pytest.raises(ValueError):
        replay.harmonics(np.ones(10), omega, PERIOD, 5)
    broken = np.ones(512)
    broken[300] = np.nan
    with pytest.raises(ValueError):
        replay.harmonics(broken, omega, PERIOD, 0)


# latch drive

def test_latch_sources_follow_the_bits():
    bits = np.array([1.0, -1.0, -1.0, 1.0])
    q, qb = replay.latch_sources(bits, PERIOD, 1.8).splitlines()
    q_points = [float(word) for word in q[q.index("(") + 1:-1].split()]
    qb_points = [float(word) for word in qb[qb.index("(") + 1:-1].split()]
    assert q.startswith("vq q_s 0 pwl") and qb.startswith("vqb qb_s 0 pwl")
    # q starts high for +1, falls after the second edge and rises after the fourth
    assert q_points[:2] == [0.0, 1.8]
    assert q_points[2] == pytest.approx(PERIOD + replay.DECISION)
    assert q_points[3:6:2] == [1.8, 0.0]
    assert q_points[6] == pytest.approx(3 * PERIOD + replay.DECISION)
    assert q_points[7:10:2] == [0.0, 1.8]
    assert qb_points[1] == 0.0 and qb_points[-1] == 0.0


# model side

def test_ideal_first_integrator_ramps_by_the_dac_charge():
    # an ideal integrator with no tone: each period after the edge moves y by -level * vref * t / (r_dac c)
    parameters = ideal()
    first = Integrator(30e3, 30e3, design.C1, 0.0, 0.0, 0.0, None)
    quantizer = Quantizer(0.5 * PERIOD, reference=0.8)
    parameters = parameters.__class__(first=first, second=parameters.second, summer=parameters.summer,
                                      quantizer=quantizer, noise=parameters.noise)
    y, vg = replay.replay_model(parameters, np.ones(8), 2 * math.pi * 1e6, amplitude=0.0)
    slope = -0.8 / (30e3 * design.C1)
    # the dac holds -1 for the first half period, then +1
    assert np.allclose(y[:2], [0.0, 0.0], atol=1e-12)
    assert np.diff(y[1:]) == pytest.approx(np.full(6, slope * PERIOD), rel=1e-9)
    assert np.allclose(vg, 0.0)

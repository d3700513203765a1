import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

from model import bench, loop  # noqa: E402
from test_model import ideal, realistic  # noqa: E402


def test_transistor_swing_of_a_sine_on_uneven_steps():
    rng = np.random.default_rng(5)
    time = np.sort(np.concatenate(([0.0, 1e-6], rng.uniform(0.0, 1e-6, 20000))))
    y1 = 0.3 * np.sin(2 * math.pi * 10e6 * time)
    waves = {"time": time, "v(xdut.y1p)": 0.9 + y1 / 2, "v(xdut.y1n)": 0.9 - y1 / 2}
    assert bench.transistor_swing(waves, 0.0, 1e-6) == pytest.approx(0.3 / math.sqrt(2), rel=2e-3)
    # twice the swing on one side only is caught, not averaged away
    waves["v(xdut.y1p)"] = 0.9 + y1
    assert bench.transistor_swing(waves, 0.0, 1e-6) == pytest.approx(1.5 * 0.3 / math.sqrt(2), rel=2e-3)


def test_run_starts_from_given_voltages():
    record = loop.run(ideal(), cycles=16, settle=0, start=((0.0, 0.125, 0.0, -0.25, 0.0), 1.0),
                      noise=False, jitter=False)
    assert record.y1[0] == 0.125
    assert record.y2[0] == -0.25
    with pytest.raises(ValueError, match="five voltages"):
        loop.run(ideal(), cycles=16, settle=0, start=((0.0, 0.1), 1.0))
    with pytest.raises(ValueError, match="five voltages"):
        loop.run(ideal(), cycles=16, settle=0, start=((0.0,) * 5, 0.5))


@pytest.mark.parametrize("offset", [1e-3, -2e-3])
def test_ota1_offset_doubles_at_the_input(offset):
    # both input resistors load the virtual ground, so its offset counts twice at the input
    parameters = realistic()
    shifted = replace(parameters, first=replace(parameters.first, offset=offset))
    assert bench.offset_figures(shifted)["input_offset_mv"] == pytest.approx(2e3 * offset, abs=0.1)


def test_comparator_offset_is_divided_by_the_loop():
    parameters = realistic()
    shifted = replace(parameters, quantizer=replace(parameters.quantizer, offset=20e-3))
    assert abs(bench.offset_figures(shifted)["input_offset_mv"]) < 1.0


def test_spread_orders_its_readings_and_starts_at_the_long_record():
    parameters = realistic()
    figures = bench.spread_figures(parameters, records=3, step=1e-6)
    assert figures["spread_records"] == 3
    for name in ("hd3_dbc", "sndr_db"):
        least, median, greatest = (figures[f"spread_{name}_{which}"] for which in ("least", "median", "greatest"))
        assert least <= median <= greatest
    first = bench.long_record(parameters)
    hd3 = bench.spectrum.hd3_dbc(first.bits, first.tone_bin)
    assert figures["spread_hd3_dbc_least"] <= hd3 <= figures["spread_hd3_dbc_greatest"]
    # offsets far apart give different quantization patterns, so one reading is no longer every reading
    wide = bench.spread_figures(parameters, records=3, step=1e-3)
    assert wide["spread_sndr_db_least"] < wide["spread_sndr_db_greatest"]

#!/usr/bin/env python3
"""The SNDR that late dac edges allow, from quant_late's sweep past each comparator threshold.

A decision that ends near the falling edge moves the dac late and withholds part of that cycle's charge,
an error that the loop does not shape. quant_late writes, for each direction, the shortfall squared (in
full-scale cycles, bits of +-1) integrated over the comparator's input past its threshold, S in volts. With
rho, the running loop's reversing decisions per volt of that input and per cycle near the trip point, the
error power per cycle is

    P = rho_rise * S_rise + rho_fall * S_fall

and, white over the Nyquist band, 1/OSR of it falls in the 2 MHz channel. Against a -6 dBFS tone (1/8):

    SNDR_late = 10 log10((1/8) / (P / OSR))

and with the loop model's SNDR at that corner, whose error is independent of it, the two noise powers add.
"""
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model.spectrum import OSR  # noqa: E402

TONE_POWER = 0.125                     # a -6 dBFS sine, bits of +-1

# reversing decisions per volt per cycle within 20 mV of the trip point, going to + and to -: mod_tone's
# rise_reversals_per_v and fall_reversals_per_v, the transistor loop with every cell extracted at -6 dBFS
# over 512 cycles (signoff sim signoff/farloop.toml mod_tone --corner CORNER, on the same cells)
DENSITY = {
    "tt": (6.934, 6.543),
    "slow_cold": (8.106, 7.129),
    "fast_hot": (8.789, 5.078),
}
# the loop model's SNDR at each corner, the models configuration's sndr row on the same cells
# (signoff sim signoff/farloop.toml model --corner CORNER)
MODEL_SNDR_DB = {
    "tt": 65.40,
    "slow_cold": 64.50,
    "fast_hot": 65.61,
}
NAMES = ("rise_shortfall_sq_uv", "fall_shortfall_sq_uv")


class LateError(Exception):
    pass


def read_sweep(path):
    if not os.path.isfile(path):
        raise LateError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            name, equals, value = line.partition("=")
            try:
                if not equals:
                    raise ValueError
                values[name.strip()] = float(value)
            except ValueError:
                raise LateError(f"{path}:{number}: not 'name = number': {line.strip()!r}") from None
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise LateError(f"{path}: missing {', '.join(missing)}")
    if any(values[name] < 0 or not math.isfinite(values[name]) for name in NAMES):
        raise LateError(f"{path}: a squared shortfall is negative or not finite")
    return values


def figures(values, corner):
    if corner not in DENSITY or corner not in MODEL_SNDR_DB:
        raise LateError(f"no density or model SNDR for corner {corner}")
    rise, fall = DENSITY[corner]
    power = (rise * values["rise_shortfall_sq_uv"] + fall * values["fall_shortfall_sq_uv"]) * 1e-6
    model_noise = TONE_POWER * 10 ** (-MODEL_SNDR_DB[corner] / 10)
    late_noise = power / OSR
    # a sweep with no shortfall at all reads 200 dB, far past any figure that the sweep can resolve
    late_sndr = 10 * math.log10(TONE_POWER / late_noise) if late_noise > 0 else 200.0
    return {"late_sndr_db": min(late_sndr, 200.0),
            "sndr_with_late_db": 10 * math.log10(TONE_POWER / (model_noise + late_noise))}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner is None:
        print("late_edges.py: SIGNOFF_CORNER is not set", file=sys.stderr)
        return 2
    try:
        result = figures(read_sweep(os.path.join(folder, "late.txt")), corner)
    except LateError as error:
        print(f"late_edges.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.6g}" for name, value in result.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())

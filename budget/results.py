import math
import re
from pathlib import Path

from . import design, gain
from .coefficients import Loop

BLOCKS = Path(__file__).resolve().parent / "blocks"
CORNERS = ("tt", "slow_cold", "fast_hot")

# figure and the direction in which it hurts the loop
FIGURES = {
    "quant.loop_delay_ns": "max",
    "summer_lag.tau_prime_over_tau": "max",
    "int1_loop.ugf_mhz": "min",
    "int2_loop.ugf_mhz": "min",
    "ota1_ac.gain_db": "min",
    "int2_loop.gain_db": "min",
}

LINE = re.compile(r"^([A-Za-z_]\w*\.[A-Za-z_]\w*)\s*=\s*(\S+)$")


class BlockResultError(ValueError):
    pass


def corner_file(corner, directory=BLOCKS):
    if corner not in CORNERS:
        raise BlockResultError(f"unknown corner '{corner}' (expected one of {', '.join(CORNERS)})")
    return Path(directory) / f"{corner}.txt"


def read_figures(path):
    """Figures of one block-result file, one 'bench.figure = value' a line."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BlockResultError(f"{path}: block-result file not found") from None
    figures = {}
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        match = LINE.match(line)
        if match is None:
            raise BlockResultError(f"{path}:{number}: expected 'bench.figure = value', got '{raw.strip()}'")
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise BlockResultError(f"{path}:{number}: value of {name} is not a number: '{text_value}'") from None
        if not math.isfinite(value):
            raise BlockResultError(f"{path}:{number}: value of {name} is not finite: '{text_value}'")
        if name in figures:
            raise BlockResultError(f"{path}:{number}: {name} is given twice")
        figures[name] = value
    return figures


def read_corner(corner, directory=BLOCKS, required=tuple(FIGURES)):
    path = corner_file(corner, directory)
    figures = read_figures(path)
    missing = [name for name in required if name not in figures]
    if missing:
        raise BlockResultError(f"{path}: missing figure(s): {', '.join(missing)}")
    return figures


def worst_corner(values, sense):
    """Corner and value of the worst entry in {corner: value}."""
    if sense not in ("min", "max"):
        raise ValueError(f"sense must be 'min' or 'max', not '{sense}'")
    if not values:
        raise ValueError("no values to compare")
    pick = min if sense == "min" else max
    corner = pick(values, key=values.get)
    return corner, values[corner]


def worst_figure(name, directory=BLOCKS, sense=None):
    sense = sense or FIGURES.get(name)
    if sense is None:
        raise BlockResultError(f"no worst direction known for {name}; give one with --sense")
    values = {corner: read_corner(corner, directory, required=(name,))[name] for corner in CORNERS}
    return worst_corner(values, sense), values


def loop_from_figures(figures, period=design.PERIOD):
    """Loop timing in units of T from one corner's block figures."""
    period_ns = period * 1e9
    tau = design.SUMMER_TAU / period
    tau_prime = figures["summer_lag.tau_prime_over_tau"] * tau
    if tau_prime < tau:
        raise BlockResultError("summer lag ratio tau'/tau must be at least 1")
    return Loop(
        delay=figures["quant.loop_delay_ns"] / period_ns,
        tau=tau,
        tau_prime=tau_prime,
        ugf1=2 * math.pi * figures["int1_loop.ugf_mhz"] * 1e6 * period,
        ugf2=2 * math.pi * figures["int2_loop.ugf_mhz"] * 1e6 * period,
        leak1=gain.leak_first(gain.from_decibels(figures["ota1_ac.gain_db"])),
        leak2=gain.leak_second(gain.from_decibels(figures["int2_loop.gain_db"])),
    )

import json
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import MISSING, asdict, fields
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from .parameters import Curve, Integrator, Noise, Parameters, Quantizer, Summer

ROOT = Path(__file__).resolve().parent.parent
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
ASSIGNED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
INCLUDE = re.compile(r"^(\s*\.inc(?:lude)?\s+)(\S+)(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*\S+\s*$", re.IGNORECASE)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
FAILURE = re.compile(r"(^|[^\w])(error|fatal)\b|aborted|timestep too small|^\s*meas.* failed!", re.IGNORECASE)

CURVE_FILE = "curve.txt"
NOISE_FILE = "noise.txt"

# figures that each bench must print
BENCHES = {
    "trim": ("trim1_code", "trim2_code", "rc1_error_pct", "rc2_error_pct"),
    "ota1_ac": ("gain_db", "gbw_mhz", "gm_ms", "cin_ff"),
    "ota1_curve": ("gm_ms", "go_us", "cin_ff", "offset_mv"),
    "ota2_curve": ("gm_ms", "go_us", "cin_ff", "offset_mv"),
    "int1_loop": ("gain_db", "ugf_mhz", "pm_deg"),
    "int2_loop": ("gain_db", "ugf_mhz", "pm_deg"),
    "summer_lag": ("y1_weight", "y2_weight", "direct_weight", "tau_prime_over_tau", "y1_hf_ratio",
                   "y2_hf_ratio", "direct_hf_ratio"),
    "comparator_offset": ("offset_mv", "hysteresis_mv"),
    "quant": ("errors", "loop_delay_ns"),
    "int1_noise": ("vn_uvrms",),
}

# design values
R_IN = 30e3
R_DAC = 30e3
R_2 = 60e3
R_S1 = 100e3
R_S2 = 76e3
C1 = 0.520833e-12
C2 = 0.2034505e-12
SUMMER_TAU = 4e-9
NOISE_BAND = (10e3, 2e6)
NOISE_TOLERANCE = 0.02
SLOPE_TOLERANCE = 0.05


class BlockError(RuntimeError):
    pass


def printed_figures(log):
    figures = {}
    garbled = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
                garbled.pop(match.group(1), None)
                continue
            except ValueError:
                pass
        match = ASSIGNED.match(line)
        if match:
            garbled[match.group(1)] = match.group(2)
            figures.pop(match.group(1), None)
    return figures, garbled


def required_figures(log, names, bench):
    figures, garbled = printed_figures(log)
    for name in names:
        if name in garbled:
            raise BlockError(f"{bench} printed {name} = {garbled[name]!r}, which is not a number ({log})")
        if name not in figures:
            raise BlockError(f"{bench} printed no {name} ({log})")
        if not math.isfinite(figures[name]):
            raise BlockError(f"{bench} printed {name} = {figures[name]}, which is not finite ({log})")
    return figures


def failure_lines(log, title=""):
    lines = []
    for line in Path(log).read_text(errors="replace").splitlines():
        if PRINTED.match(line):
            continue
        # ngspice repeats the title (circuit, reset), and a title may hold the word error
        if title and title in line:
            line = line.replace(title, "")
        if FAILURE.search(line):
            lines.append(line.strip())
    return lines


def read_table(path, columns, bench):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{bench} wrote no {path}")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        # wrdata's header of vector names
        if number == 1 and not any(_is_number(word) for word in words):
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BlockError(f"{path} line {number} is garbled: {line.strip()!r}") from None
        if len(values) != columns:
            raise BlockError(f"{path} line {number} has {len(values)} columns, {columns} expected")
        rows.append(values)
    if not rows:
        raise BlockError(f"{path} holds no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BlockError(f"{path} holds values that are not finite")
    return table


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# deck assembly

def deck_text(bench_file, header, netlist, parameters=None):
    lines = Path(bench_file).read_text().splitlines()
    if not lines:
        raise BlockError(f"{bench_file} is empty")
    held = set(SUBCIRCUIT.findall(Path(netlist).read_text()))
    out = [lines[0], f".include {header}", f".include {netlist}"]
    pending = dict(parameters or {})
    for line in lines[1:]:
        assigned = PARAMETER.match(line)
        if assigned and assigned.group(1) in pending:
            line = f".param {assigned.group(1)} = {pending.pop(assigned.group(1)):.9g}"
        match = INCLUDE.match(line)
        if match:
            path = _expand(match.group(2).strip("\"'"), bench_file)
            relative = Path(path)
            if not relative.is_absolute():
                # the netlist already holds the listed cells, drawn or schematic
                if relative.parent == Path("cells") and relative.stem in held:
                    continue
                path = str(ROOT / relative)
            line = f"{match.group(1)}{path}{match.group(3)}"
        out.append(line)
    if pending:
        raise BlockError(f"{bench_file} has no .param line for {', '.join(pending)}")
    return "\n".join(out) + "\n"


def _expand(path, bench_file):
    if "$PDK_ROOT" in path or "${PDK_ROOT}" in path:
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise BlockError(f"{bench_file} includes {path} and PDK_ROOT is not set")
        path = path.replace("${PDK_ROOT}", pdk).replace("$PDK_ROOT", pdk)
    return path


class Runner:
    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not environment.get(name)]
        if missing:
            raise BlockError(f"{', '.join(missing)} not set")
        self.header = Path(environment["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(environment["SIGNOFF_NETLIST"]).resolve()
        self.directory = Path(environment["SIGNOFF_DIR"]).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BlockError(f"{path} does not exist")
        self.cpu = {}

    def run(self, bench, required=None, parameters=None):
        folder = self.directory / bench
        folder.mkdir(parents=True, exist_ok=True)
        for stale in folder.iterdir():
            if stale.is_file():
                stale.unlink()
        deck = folder / "deck.sp"
        deck.write_text(deck_text(ROOT / "benches" / f"{bench}.sp", self.header, self.netlist, parameters))
        log = folder / "run.log"

        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=stream,
                                  stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[bench] = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime

        if done.returncode != 0:
            raise BlockError(f"ngspice exited with {done.returncode} on {bench} ({log})")
        failures = failure_lines(log, deck.read_text().splitlines()[0].strip())
        if failures:
            raise BlockError(f"{bench} logged an ngspice error: {failures[0]} ({log})")
        return required_figures(log, BENCHES[bench] if required is None else required, bench)

    def run_all(self):
        figures = {}
        for bench in BENCHES:
            # a mismatch sample's comparator offset can exceed the quant pattern, so the
            # pattern is centred on it to keep the timing measurable
            shift = {"pattern_shift": figures["comparator_offset"]["offset_mv"] * 1e-3} if bench == "quant" else None
            figures[bench] = self.run(bench, parameters=shift)
        return figures


# figures to parameters

def read_curve(path, bench):
    table = read_table(path, 3, bench)
    inputs, outputs, current = table.T
    falls = np.flatnonzero(np.diff(inputs) < 0)
    count = int(falls[0]) + 1 if falls.size else len(inputs)
    if count < 3 or len(inputs) % count or len(inputs) // count < 3:
        raise BlockError(f"{path} is not a grid of input and output voltages ({len(inputs)} rows)")
    grid = table.reshape(len(inputs) // count, count, 3)
    input_volts = grid[0, :, 0]
    output_volts = grid[:, 0, 1]
    if not np.allclose(grid[:, :, 0], input_volts, rtol=0, atol=1e-9):
        raise BlockError(f"{path} repeats a different input sweep under some output voltages")
    if np.ptp(grid[:, :, 1], axis=1).max() > 1e-6:
        raise BlockError(f"{path} moves the output voltage within an input sweep")
    return Curve(input_volts=_uniform(input_volts, path), output_volts=_uniform(output_volts, path),
                 current=np.ascontiguousarray(grid[:, :, 2].T))


def _uniform(values, path):
    steps = np.diff(values)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * np.abs(steps).mean():
        raise BlockError(f"{path} has a grid that is not uniform and increasing")
    return np.linspace(values[0], values[-1], len(values))


def curve_slopes(curve):
    i = int(np.argmin(np.abs(curve.input_volts)))
    j = int(np.argmin(np.abs(curve.output_volts)))
    if not 0 < i < len(curve.input_volts) - 1 or not 0 < j < len(curve.output_volts) - 1:
        raise BlockError("the curve's grid does not surround the origin")
    gm = ((curve.current[i + 1, j] - curve.current[i - 1, j])
          / (curve.input_volts[i + 1] - curve.input_volts[i - 1]))
    go = -((curve.current[i, j + 1] - curve.current[i, j - 1])
           / (curve.output_volts[j + 1] - curve.output_volts[j - 1]))
    return gm, go


def centred(curve, offset):
    return Curve(input_volts=curve.input_volts - offset, output_volts=curve.output_volts,
                 current=curve.current)


def ota_curve(bench, figures, folder):
    curve = read_curve(folder / CURVE_FILE, bench)
    gm = figures["gm_ms"] * 1e-3
    go = figures["go_us"] * 1e-6
    if gm <= 0 or go <= 0:
        raise BlockError(f"{bench} gives gm = {gm:.4g} S and go = {go:.4g} S, both must be positive")
    table_gm, table_go = curve_slopes(curve)
    for name, printed, table in (("gm", gm, table_gm), ("go", go, table_go)):
        if abs(table / printed - 1) > SLOPE_TOLERANCE:
            raise BlockError(f"{bench}: {name} from {folder / CURVE_FILE} is {table:.4g} S against "
                             f"{printed:.4g} S printed, so the table is misread")
    return gm, go, curve


def return_ratio(frequency, gm, go, g_load, c_load, g_in, c_in, c_int):
    s = 2j * np.pi * frequency
    det = (g_in + s * (c_in + c_int)) * (go + g_load + s * (c_load + c_int)) - s * s * c_int**2
    return gm * s * c_int / det


def fit_load(gm, go, gain_db, ugf_hz, g_in, c_in, c_int, name="integrator"):
    g_load = gm / 10 ** (gain_db / 20) - go
    if not g_load > 0:
        raise BlockError(f"{name}: a loaded gain of {gain_db:.3g} dB needs g_load = {g_load:.4g} S "
                         f"with gm = {gm:.4g} S and go = {go:.4g} S; no positive load fits")

    def excess(c_load):
        return abs(return_ratio(ugf_hz, gm, go, g_load, c_load, g_in, c_in, c_int)) - 1

    if not excess(0.0) > 0:
        raise BlockError(f"{name}: the loop gain at {ugf_hz / 1e6:.4g} MHz is below 1 with no load "
                         f"capacitance (c_in = {c_in * 1e15:.4g} fF), so no positive c_load fits")
    upper = 1e-12
    while excess(upper) > 0:
        upper *= 10
        if upper > 1e-6:
            raise BlockError(f"{name}: no c_load up to 1 uF brings the loop gain to 1 at {ugf_hz:.4g} Hz")
    c_load = brentq(excess, 0.0, upper, xtol=1e-22, rtol=1e-12)
    return g_load, c_load


def band_rms(frequency, density, low, high):
    if low < frequency[0] or high > frequency[-1]:
        raise BlockError(f"the noise spectrum spans {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                         f"not {low:.4g} to {high:.4g} Hz")
    # power law between points, as ngspice integrates
    log_f = np.log(frequency)
    log_p = np.log(density**2)
    inside = (frequency > low) & (frequency < high)
    edges_f = np.concatenate(([np.log(low)], log_f[inside], [np.log(high)]))
    edges_p = np.interp(edges_f, log_f, log_p)
    total = 0.0
    for k in range(len(edges_f) - 1):
        f0, f1 = np.exp(edges_f[k]), np.exp(edges_f[k + 1])
        p0 = np.exp(edges_p[k])
        slope = (edges_p[k + 1] - edges_p[k]) / (edges_f[k + 1] - edges_f[k])
        if abs(slope + 1) < 1e-9:
            total += p0 * f0 * np.log(f1 / f0)
        else:
            total += p0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return float(np.sqrt(total))


def read_noise(path, bench):
    table = read_table(path, 2, bench)
    frequency, density = table.T
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0 or np.any(density <= 0):
        raise BlockError(f"{path} is not a positive spectrum on increasing frequencies")
    return frequency, density


def derive(figures, directory):
    directory = Path(directory)
    trim = figures["trim"]
    for bench, printed in figures.items():
        for name in ("trim1_code", "trim2_code"):
            if name in printed and printed[name] != trim[name]:
                raise BlockError(f"{bench} chose {name} = {printed[name]:g} against {trim[name]:g} in trim")
    c1 = C1 * (1 + trim["rc1_error_pct"] / 100)
    c2 = C2 * (1 + trim["rc2_error_pct"] / 100)

    gm1, go1, curve1 = ota_curve("ota1_curve", figures["ota1_curve"], directory / "ota1_curve")
    gm2, go2, curve2 = ota_curve("ota2_curve", figures["ota2_curve"], directory / "ota2_curve")
    offset1 = figures["ota1_curve"]["offset_mv"] * 1e-3
    offset2 = figures["ota2_curve"]["offset_mv"] * 1e-3

    # ota1_ac sees the input resistors' body and the wiring at the virtual ground, which the
    # model's ideal resistors leave out; ota2 has no such bench and uses its bare input
    c_in1 = figures["ota1_ac"]["cin_ff"] * 1e-15
    c_in2 = figures["ota2_curve"]["cin_ff"] * 1e-15

    g_in1 = 1 / R_IN + 1 / R_DAC
    g_load1, c_load1 = fit_load(gm1, go1, figures["ota1_ac"]["gain_db"], figures["int1_loop"]["ugf_mhz"] * 1e6,
                                g_in1, c_in1, c1, "first integrator")
    g_load2, c_load2 = fit_load(gm2, go2, figures["int2_loop"]["gain_db"], figures["int2_loop"]["ugf_mhz"] * 1e6,
                                1 / R_2, c_in2, c2, "second integrator")

    # the curve is centred on its own zero, and the offset put back at the input
    first = Integrator(r_in=R_IN, r_dac=R_DAC, c_int=c1, c_in=c_in1, c_load=c_load1, g_load=g_load1,
                       curve=centred(curve1, offset1), offset=-offset1, r_sum=R_S1)
    second = Integrator(r_in=R_2, r_dac=math.inf, c_int=c2, c_in=c_in2, c_load=c_load2, g_load=g_load2,
                        curve=centred(curve2, offset2), offset=-offset2, r_sum=R_S2)

    lag = figures["summer_lag"]
    # each branch's zero from its own ratio at fs/2, the pole from the first branch's
    tau_prime = SUMMER_TAU * lag["tau_prime_over_tau"]
    summer = Summer(weight1=lag["y1_weight"], weight2=lag["y2_weight"], weight_direct=lag["direct_weight"],
                    tau1=SUMMER_TAU, tau2=lag["y2_hf_ratio"] * tau_prime,
                    tau_direct=lag["direct_hf_ratio"] * tau_prime, tau_prime=tau_prime)

    if figures["quant"]["errors"] != 0:
        raise BlockError(f"quant made {figures['quant']['errors']:g} bit errors, so its loop delay is void")
    comparator = figures["comparator_offset"]
    quantizer = Quantizer(delay=figures["quant"]["loop_delay_ns"] * 1e-9, offset=comparator["offset_mv"] * 1e-3,
                          hysteresis=comparator["hysteresis_mv"] * 1e-3)

    frequency, density = read_noise(directory / "int1_noise" / NOISE_FILE, "int1_noise")
    printed = figures["int1_noise"]["vn_uvrms"] * 1e-6
    integral = band_rms(frequency, density, *NOISE_BAND)
    if abs(integral / printed - 1) > NOISE_TOLERANCE:
        raise BlockError(f"int1_noise spectrum integrates to {integral * 1e6:.4g} uVrms from 10 kHz to 2 MHz "
                         f"against vn_uvrms = {printed * 1e6:.4g}")
    noise = Noise(frequency=frequency, density=density)

    flat = {f"{bench}.{name}": value for bench, printed in figures.items() for name, value in printed.items()}
    return Parameters(first=first, second=second, summer=summer, quantizer=quantizer, noise=noise, figures=flat)


# parameter files

def save_parameters(parameters, path):
    Path(path).write_text(json.dumps(_plain(asdict(parameters)), indent=1) + "\n")


def _plain(value):
    if isinstance(value, dict):
        return {key: _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [_plain(item) for item in value]
    if isinstance(value, (float, np.floating)):
        return float(value) if math.isfinite(value) else str(float(value))
    if isinstance(value, np.integer):
        return int(value)
    return value


def load_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no parameter file {path}")
    try:
        data = json.loads(path.read_text())
        return _build(Parameters, data)
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise BlockError(f"{path} is garbled: {error}") from None


def _build(kind, data):
    names = {item.name for item in fields(kind)}
    unknown = set(data) - names
    if unknown:
        raise KeyError(f"unknown {kind.__name__} fields {sorted(unknown)}")
    values = {}
    for item in fields(kind):
        if item.name not in data:
            if item.default is not MISSING or item.default_factory is not MISSING:
                continue
            raise KeyError(f"{kind.__name__}.{item.name} missing")
        value = data[item.name]
        if item.name == "figures":
            values[item.name] = {str(key): float(number) for key, number in value.items()}
        elif item.type in (Curve, Integrator, Summer, Quantizer, Noise):
            values[item.name] = _build(item.type, value)
        elif item.type is np.ndarray:
            array = np.array(value, dtype=float)
            if array.size == 0 or not np.all(np.isfinite(array)):
                raise ValueError(f"{kind.__name__}.{item.name} is empty or not finite")
            values[item.name] = array
        else:
            values[item.name] = float(value)
    built = kind(**values)
    if kind is Curve and built.current.shape != (len(built.input_volts), len(built.output_volts)):
        raise ValueError(f"curve current is {built.current.shape}, not inputs by outputs")
    if kind is Noise and built.frequency.shape != built.density.shape:
        raise ValueError("noise frequency and density differ in length")
    return built


# command bench

def run_blocks(environment=None):
    runner = Runner(environment)
    figures = runner.run_all()
    return derive(figures, runner.directory), runner


def report(parameters, runner):
    first, second = parameters.first, parameters.second
    lines = []
    for tag, stage, bench in (("ota1", first, "ota1_curve"), ("ota2", second, "ota2_curve")):
        gm, go = parameters.figures[f"{bench}.gm_ms"], parameters.figures[f"{bench}.go_us"]
        lines += [f"{tag}_gm_ms = {gm:.6g}", f"{tag}_go_us = {go:.6g}",
                  f"{tag}_cin_ff = {stage.c_in * 1e15:.6g}", f"{tag}_cload_ff = {stage.c_load * 1e15:.6g}",
                  f"{tag}_gload_us = {stage.g_load * 1e6:.6g}", f"{tag}_cint_ff = {stage.c_int * 1e15:.6g}",
                  f"{tag}_offset_mv = {stage.offset * 1e3:.6g}"]
    summer, quantizer = parameters.summer, parameters.quantizer
    lines += [f"summer_weight1 = {summer.weight1:.6g}", f"summer_weight2 = {summer.weight2:.6g}",
              f"summer_weight_direct = {summer.weight_direct:.6g}",
              f"summer_tau2_ns = {summer.tau2 * 1e9:.6g}",
              f"summer_tau_direct_ns = {summer.tau_direct * 1e9:.6g}",
              f"summer_tau_prime_ns = {summer.tau_prime * 1e9:.6g}",
              f"quantizer_delay_ns = {quantizer.delay * 1e9:.6g}",
              f"comparator_offset_uv = {quantizer.offset * 1e6:.6g}",
              f"comparator_hysteresis_uv = {quantizer.hysteresis * 1e6:.6g}",
              f"noise_uvrms = {band_rms(parameters.noise.frequency, parameters.noise.density, *NOISE_BAND) * 1e6:.6g}"]
    lines += [f"{bench}_cpu_s = {seconds:.3g}" for bench, seconds in runner.cpu.items()]
    lines.append(f"blocks_cpu_s = {sum(runner.cpu.values()):.4g}")
    return "\n".join(lines)


def main():
    try:
        parameters, runner = run_blocks()
        save_parameters(parameters, runner.directory / "parameters.json")
    except BlockError as error:
        print(f"model.blocks: {error}", file=sys.stderr)
        return 1
    print(report(parameters, runner))
    return 0


if __name__ == "__main__":
    sys.exit(main())

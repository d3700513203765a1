import argparse
import math
import sys
from dataclasses import replace
from pathlib import Path

from . import design, gain, jitter, loop, noise, results
from .coefficients import closed_form, derive


def microvolts(value):
    return f"{value * 1e6:7.1f} uVrms"


def snr_db(error_rms):
    return 20 * math.log10(design.TEST_LEVEL_RMS / error_rms)


def error_rms(sqnr_db):
    return design.TEST_LEVEL_RMS / 10 ** (sqnr_db / 20)


def row(label, text):
    return f"  {label:<38}{text}"


def coefficient_row(label, values):
    return row(label, "  ".join(f"{value:6.3f}" for value in values))


def summer(coefficients, r_s1=design.R_S1_MIN, tau=design.SUMMER_TAU):
    """Branch conductances in the ratio a1/g1 : a2/g2 : k0 with R_s1 given."""
    a1, a2, k0 = coefficients
    weights = (a1 / design.G1, a2 / design.G2, k0)
    conductances = tuple(weight / weights[0] / r_s1 for weight in weights)
    capacitors = tuple(tau * conductance for conductance in conductances)
    lag = tau + design.SUMMER_NODE_CAP / sum(conductances)
    return weights, conductances, capacitors, lag


def bank(nominal):
    low = design.BANK_LOW * nominal
    high = design.BANK_HIGH * nominal
    step = (high - low) / (design.BANK_CODES - 1)
    return low, high, step


def shown(path):
    try:
        return Path(path).resolve().relative_to(results.BLOCKS.parents[1])
    except ValueError:
        return path


def values_table(corner, figures, path, typical=None):
    timing = results.loop_from_figures(figures)
    chosen = derive(timing)
    lines = [f"farloop error budget at {corner}, block figures from {shown(path)}", ""]

    # loop timing
    lines.append("loop timing")
    lines.append(row("DAC delay td", f"{timing.delay:.3f} T ({figures['quant.loop_delay_ns']:.3f} ns from the clock edge)"))
    lines.append(row("summer lag tau'/tau", f"{timing.tau_prime / timing.tau:.3f} "
                     f"(tau {design.SUMMER_TAU * 1e9:.1f} ns)"))
    lines.append(row("in-loop unity gain, int1 / int2", f"{figures['int1_loop.ugf_mhz']:.0f} / "
                     f"{figures['int2_loop.ugf_mhz']:.0f} MHz"))
    lines.append(row("leakage eps1 / eps2", f"{timing.leak1:.4f} / {timing.leak2:.4f} "
                     f"(OTA1 {figures['ota1_ac.gain_db']:.1f} dB, OTA2 {figures['int2_loop.gain_db']:.1f} dB)"))
    lines.append("")

    # coefficients
    lines.append(row("coefficients", "    a1      a2      k0"))
    lines.append(coefficient_row("closed form, td = 0.5", closed_form(0.5)))
    lines.append(coefficient_row(f"closed form, td = {timing.delay:.3f}", closed_form(timing.delay)))
    lines.append(coefficient_row("derived with lag and poles (chosen)", chosen))
    lines.append("")

    # passives
    weights, conductances, capacitors, lag = summer(chosen)
    c1_low, c1_high, c1_step = bank(design.C1)
    c2_low, c2_high, c2_step = bank(design.C2)
    half_step = (design.BANK_HIGH - design.BANK_LOW) / (design.BANK_CODES - 1) / 2
    lines.append("passives, per side")
    lines.append(row("R_in, R_dac", f"{design.R_IN / 1e3:.1f} kOhm, {design.R_DAC / 1e3:.1f} kOhm"))
    lines.append(row("C1 (R_in C1 = T / g1)", f"{design.C1 * 1e15:.1f} fF"))
    lines.append(row("C1 bank, 16 codes", f"{c1_low * 1e15:.1f} to {c1_high * 1e15:.1f} fF, "
                     f"step {c1_step * 1e15:.2f} fF"))
    lines.append(row("R_2", f"{design.R_2 / 1e3:.1f} kOhm"))
    lines.append(row("C2 (R_2 C2 = T g1 / g2)", f"{design.C2 * 1e15:.1f} fF"))
    lines.append(row("C2 bank, 16 codes", f"{c2_low * 1e15:.1f} to {c2_high * 1e15:.1f} fF, "
                     f"step {c2_step * 1e15:.2f} fF"))
    lines.append(row("bank step / trim residual", f"{2 * half_step:.3f} of nominal, "
                     f"+-{half_step / design.BANK_LOW:.1%} at {design.BANK_LOW}, "
                     f"+-{half_step / design.BANK_HIGH:.1%} at {design.BANK_HIGH}"))
    lines.append(row("g1, g2", f"{design.G1}, {design.G2}"))
    lines.append(row("summer G_s1 : G_s2 : G_0", " : ".join(f"{weight:.2f}" for weight in weights)))
    lines.append(row("R_s1, R_s2, R_0", ", ".join(f"{1e-3 / g:.1f}" for g in conductances) + " kOhm"))
    lines.append(row("direct branch behind the attenuator",
                     f"{design.DIRECT_ATTENUATION * 1e-3 / conductances[2]:.1f} kOhm, tap resistance included"))
    lines.append(row(f"C_s1, C_s2, C_0 (tau {design.SUMMER_TAU * 1e9:.0f} ns)",
                     ", ".join(f"{c * 1e15:.1f}" for c in capacitors) + " fF"))
    lines.append(row(f"tau' with {design.SUMMER_NODE_CAP * 1e15:.0f} fF node", f"{lag * 1e9:.2f} ns"))
    lines.append("")

    # thermal noise
    hot_r = noise.resistance(design.R_IN, design.SHEET_HIGH, design.NOISE_TEMP_C)
    split = noise.first_integrator()
    lines.append(f"first-integrator thermal noise, {design.NOISE_TEMP_C:.0f} C, R high "
                 f"({hot_r / 1e3:.2f} kOhm), 10 kHz to 2 MHz, input-referred")
    lines.append(row("R_in", microvolts(split.input_resistor)))
    lines.append(row("R_dac", microvolts(split.dac_resistor)))
    lines.append(row("resistors", microvolts(split.resistors)))
    lines.append(row(f"OTA1 (gm {design.OTA1_GM * 1e3:.1f} mS, gamma 2/3, n_f "
                     f"{design.OTA_EXCESS_NOISE:.1f})", microvolts(split.ota)))
    lines.append(row("total", microvolts(split.total)))
    lines.append("")

    # minimum gain
    leak = gain.critical_leak()
    lines.append(f"minimum DC gain from leakage, 1 dB penalty, OSR {design.OSR}")
    lines.append(row("critical leakage per integrator", f"{leak:.4f}"))
    lines.append(row("A_V,1dB = 1 / eps", f"{gain.decibels(1 / leak):.1f} dB "
                     f"(leading order {gain.decibels(gain.critical_gain_estimate()):.1f} dB)"))
    lines.append(row("OTA1, eps1 = 2 g1 / A1", f"{gain.decibels(gain.leak_first(1.0) / leak):.1f} dB"))
    lines.append(row("OTA2, eps2 = g2 / (g1 A2)", f"{gain.decibels(gain.leak_second(1.0) / leak):.1f} dB"))
    lines.append("")

    # jitter
    jitter_error = jitter.nrz_jitter()
    lines.append(f"clock jitter on the NRZ DAC, {design.JITTER_RMS * 1e12:.0f} ps rms white, "
                 f"{design.TRANSITION_RATE:.0%} transitions")
    lines.append(row("in-band error", f"{microvolts(jitter_error)} ({snr_db(jitter_error):.1f} dB at -6 dBFS)"))
    lines.append("")

    # loop simulations
    ideal = loop.discrete()
    leaky = loop.discrete(timing.leak1, timing.leak2)
    real = loop.continuous(timing, chosen)
    stale = loop.continuous(timing, closed_form(0.5))
    low, high = (tone_bin / loop.LENGTH * design.SAMPLE_RATE / 1e3 for tone_bin in
                 (min(loop.TONE_BINS), max(loop.TONE_BINS)))
    lines.append(f"loop simulation, -6 dBFS, {len(loop.TONE_BINS)} coherent tones from {low:.0f} "
                 f"to {high:.0f} kHz, {loop.LENGTH} samples each")
    lines.append(row("discrete-time, ideal", f"{ideal.sqnr_db:5.1f} dB, peaks "
                     f"{ideal.peak1:.2f} / {ideal.peak2:.2f}, transitions {ideal.transition_rate:.0%}"))
    lines.append(row("discrete-time, eps1 / eps2 above", f"{leaky.sqnr_db:5.1f} dB"))
    lines.append(row("continuous-time, chosen coefficients", f"{real.sqnr_db:5.1f} dB, peaks "
                     f"{real.peak1:.2f} / {real.peak2:.2f}, transitions {real.transition_rate:.0%}"))
    lines.append(row("continuous-time, 2, 1, 0.875", f"{stale.sqnr_db:5.1f} dB, peaks "
                     f"{stale.peak1:.2f} / {stale.peak2:.2f}"))
    if typical is not None:
        fixed = derive(results.loop_from_figures(typical))
        held = loop.continuous(timing, fixed)
        lines.append(row("continuous-time, tt coefficients", f"{held.sqnr_db:5.1f} dB, peaks "
                         f"{held.peak1:.2f} / {held.peak2:.2f} ("
                         + ", ".join(f"{value:.3f}" for value in fixed) + ")"))
    lines.append("")

    # total
    terms = [
        ("quantization, no RC trim residual", error_rms(real.sqnr_db)),
        ("first integrator, thermal, no flicker", split.total),
        ("clock jitter", jitter_error),
        ("second stage and quantizer, allowance", design.SECOND_STAGE_ALLOWANCE),
        ("distortion, allowance", design.DISTORTION_ALLOWANCE),
    ]
    total = math.sqrt(sum(value ** 2 for _, value in terms))
    allowed = error_rms(design.SNDR_ROW_DB)
    lines.append(f"error at -6 dBFS ({design.TEST_LEVEL_RMS * 1e3:.0f} mVrms) in 2 MHz")
    for label, value in terms:
        lines.append(row(label, microvolts(value)))
    lines.append(row("total", f"{microvolts(total)} ({snr_db(total):.1f} dB)"))
    lines.append(row(f"allowed at {design.SNDR_ROW_DB:.0f} dB", f"{microvolts(allowed)} "
                     f"(margin {snr_db(total) - design.SNDR_ROW_DB:.1f} dB)"))
    return lines


def lag_table(figures, ratios):
    timing = results.loop_from_figures(figures)
    lines = [f"coefficients with ideal integrators, tau = {design.SUMMER_TAU * 1e9:.2f} ns"]
    lines.append(row("tau'/tau, td", "    a1      a2      k0"))
    for delay in sorted({0.5, timing.delay}):
        for ratio in ratios:
            ideal = replace(timing, delay=delay, tau_prime=ratio * timing.tau,
                            ugf1=math.inf, ugf2=math.inf, leak1=0.0, leak2=0.0)
            lines.append(coefficient_row(f"{ratio:.2f}, {delay:.3f}", derive(ideal)))
    return lines


def worst_lines(name, directory, sense):
    (corner, value), values = results.worst_figure(name, directory, sense)
    if len(set(values.values())) == 1:
        return [f"worst {name}: equal at every corner ({value:g})"]
    listing = ", ".join(f"{key} {values[key]:g}" for key in results.CORNERS)
    return [f"worst {name}: {corner} = {value:g} ({listing})"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m budget")
    parser.add_argument("--corner", default="tt", help="corner whose block figures are used (tt)")
    parser.add_argument("--blocks", default=str(results.BLOCKS), help="directory of CORNER.txt files")
    parser.add_argument("--worst", metavar="FIGURE", help="print the worst corner of one block figure")
    parser.add_argument("--sense", choices=("min", "max"), help="direction that is worse for --worst")
    parser.add_argument("--lag-ratios", metavar="RATIO", type=float, nargs="+",
                        help="print coefficients against tau'/tau with ideal integrators")
    arguments = parser.parse_args(argv)
    try:
        if arguments.worst:
            lines = worst_lines(arguments.worst, arguments.blocks, arguments.sense)
        else:
            path = results.corner_file(arguments.corner, arguments.blocks)
            figures = results.read_corner(arguments.corner, arguments.blocks)
            if arguments.lag_ratios:
                lines = lag_table(figures, arguments.lag_ratios)
            else:
                typical = None
                if arguments.corner != "tt":
                    typical = results.read_corner("tt", arguments.blocks)
                lines = values_table(arguments.corner, figures, path, typical)
    except results.BlockResultError as error:
        print(f"budget: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0

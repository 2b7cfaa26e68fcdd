"""Eight DC levels through the whole converter"""

import os
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np

from scola.calibrate import COARSE_UPDATES, calibrate, update_steps
from scola.kit import run_ngspice, transient_control
from scola.linearity import check_slope, code_error_lsb, gain_error_pct
from scola.model import (Parameters, attenuation_from_load, comparator_deck, read_results, simulate,
                         top_plate_deck)
from scola.model import convert as model_convert
from scola.offset import rising_edges
from scola.waveforms import read_wrdata

PERIOD = 15.38e-9
CYCLES = 13
# Eight DC levels evenly spaced over +-1.16 V, codes 5 to 9 from either end at every corner, so
# that the calibrating firings after the last codes are judged too (Design review, R6-1 and
# the change to the converter bench's levels); +-1.178 V would read about code 0 at the fast corners
LEVELS_V = np.linspace(-1.16, 1.16, 8)
# Warm-up conversions 0.3 V beyond full scale, one on each comparator and of each sign, so that
# every run converts through saturation
WARMUP_LEVELS_V = np.array([1.5, -1.5])
WARMUP_CODES = [1023, 0]
WARMUP_CONVERSIONS = len(WARMUP_LEVELS_V)
FULL_SCALE_CODES = (0, 1023)
RESET_CYCLES = 8.25
COSIM = Path("build/rtl/sar_logic_cosim.so")
DELAY_FILE = Path(__file__).resolve().parent.parent / "flow" / "delays.toml"

# Controller ports in the order of the cosim vectors, most significant bit first
INPUTS = ["cmp_b", "cmp_a", "rst_n", "clk"]
DAC_BITS = [f"{side}_{half}{bit}" for side, half in (("dn", "l"), ("dn", "h"), ("dp", "l"), ("dp", "h"))
            for bit in range(8, -1, -1)]
OUTPUTS = (["valid"] + [f"data{bit}" for bit in range(9, -1, -1)] + DAC_BITS
           + ["coarse_b", "coarse_a", "pump_b", "pump_a", "clk_b", "clk_a", "short", "sample"])
TO_ANALOG = ["sample", "short", "clk_a", "clk_b", "pump_a", "pump_b", "coarse_a", "coarse_b"] + DAC_BITS
OBSERVED = ["valid"] + [f"data{bit}" for bit in range(9, -1, -1)] + ["sample"]
RESIDUE_NODES = ["top_p", "top_n", "clk_a", "clk_b", "pump_a", "pump_b"]
# Integration windows of the calibrating decision, from a quarter of the first stage's
# integration time at ss_hot to the core's decision time limit
KICK_SHORTEST = 0.25e-9
KICK_WINDOW = 4e-9
KICK_GRID = 0.05e-9
RESIDUE_PROBES = [f"v(xdut.{node})" for node in RESIDUE_NODES]


def conversion_start(index):
    """Time at which conversion index opens, counted from the first conversion after reset."""
    # The reset synchroniser takes two rising edges, and the third opens cycle 0.
    first = (np.ceil(RESET_CYCLES) + 2) * PERIOD
    return first + index * CYCLES * PERIOD


def input_levels():
    """Differential level of every conversion, the over-range warm-up ones first."""
    return np.concatenate([WARMUP_LEVELS_V, LEVELS_V])


def input_pwl(sign, vcm, levels):
    """PWL text of one input: each level is applied 4 T into the conversion before its own."""
    points = []
    for index, level in enumerate(levels):
        value = vcm + sign * level / 2
        if index == 0:
            points.append((0.0, value))
            continue
        edge = conversion_start(index - 1) + 4 * PERIOD
        points.append((edge, points[-1][1]))
        points.append((edge + 100e-12, value))
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def controller_delays(corner, path=DELAY_FILE):
    """Rise and fall delay in seconds of each controller output into the analog block, at one corner."""
    with open(path, "rb") as file:
        table = tomllib.load(file)
    if corner not in table:
        raise KeyError(f"{path} has no delays for corner {corner}")
    delays = {}
    for group, ports in table["groups"].items():
        entry = table[corner][group]
        for port in ports:
            delays[port.replace("[", "").replace("]", "")] = (1e-9 * entry["rise_ns"], 1e-9 * entry["fall_ns"])
    missing = [name for name in TO_ANALOG if name not in delays]
    if missing:
        raise KeyError(f"{path} has no delay for {', '.join(missing)}")
    return delays


def deck(header, netlist, root, vdd, vcm, state, levels, probes=(), corner="tt"):
    """Converter deck text for one conversion a level, the calibration nodes preloaded with state."""
    stop = conversion_start(len(levels)) + PERIOD
    delays = controller_delays(corner)
    saved = " ".join(f"v({n}_obs)" for n in OBSERVED) + " v(vin_p) v(vin_n) " + " ".join(probes)
    lines = [
        "SCOLA conversion of eight DC levels",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/circuits/scola_analog.spice",
        "",
        "* supplies through 1 ohm, reference through 10 ohm",
        f"vavdd avdd_source 0 {vdd}",
        "ravdd avdd_source avdd 1",
        f"vdvdd dvdd_source 0 {vdd}",
        "rdvdd dvdd_source dvdd 1",
        "vvref vref_source 0 {vref}",
        "rvref vref_source vref 10",
        "",
        "* clock, reset and inputs through 50 ohm",
        f"vclk clk_source 0 pulse(0 {vdd} 0 100p 100p {PERIOD / 2 - 100e-12:.6g} {PERIOD:.6g})",
        "rclk clk_source clk 50",
        f"vrst rst_source 0 pwl(0 0 {RESET_CYCLES * PERIOD:.6g} 0 {RESET_CYCLES * PERIOD + 100e-12:.6g} {vdd})",
        "rrst rst_source rst_n 50",
        "",
        "* the core's own reset stays released, so that the preloaded calibration holds",
        f"vrst_core rst_core_source 0 {vdd}",
        "rrst_core rst_core_source rst_core 50",
        f"vinp vin_p_source 0 pwl({input_pwl(+1, vcm, levels)})",
        "rinp vin_p_source vin_p 50",
        f"vinn vin_n_source 0 pwl({input_pwl(-1, vcm, levels)})",
        "rinn vin_n_source vin_n 50",
        "",
        "xdut vin_p vin_n rst_core " + " ".join(f"{name}_i" for name in TO_ANALOG[:8]) + " "
        + " ".join(f"{name}_i" for name in _scola_dac_order()) + " cmp_a cmp_b vref avdd dvdd 0 scola_analog",
        "",
        "* controller in Verilator",
        "abridge_in [" + " ".join(INPUTS) + "] [" + " ".join(f"{n}_d" for n in INPUTS) + "] bridge_in",
        f".model bridge_in adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=10p fall_delay=10p)",
        "acontroller [" + " ".join(f"{n}_d" for n in INPUTS) + "] [" + " ".join(f"{n}_d" for n in OUTPUTS)
        + "] controller",
        f".model controller d_cosim(simulation=\"{root / COSIM}\" delay=1p)",
        "",
        f"* routed controller's clock-to-output delays, {corner} corner",
        "* The cosim's own delay is kept to 1 ps, so that these stages carry the delay.",
    ]
    for name in TO_ANALOG:
        rise, fall = delays[name]
        lines += [f"adelay_{name} {name}_d {name}_q delay_{name}",
                  f".model delay_{name} d_buffer(rise_delay={rise:.4g} fall_delay={fall:.4g} input_load=0)"]
    lines += [
        "",
        "abridge_out [" + " ".join(f"{n}_q" for n in TO_ANALOG) + "] ["
        + " ".join(f"{n}_o" for n in TO_ANALOG) + "] bridge_out",
        "abridge_obs [" + " ".join(f"{n}_q" if n in TO_ANALOG else f"{n}_d" for n in OBSERVED) + "] ["
        + " ".join(f"{n}_obs" for n in OBSERVED) + "] bridge_out",
        f".model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)",
        "",
        "* controller outputs into the analog inputs, about a kit cell's drive",
    ]
    lines += [f"rout_{n} {n}_o {n}_i 500" for n in TO_ANALOG]
    lines += [
        "",
        "* calibrated state from the core's own calibration run",
        ".ic " + " ".join(f"v(xdut.xcore.{node})={value:.6f}" for node, value in state.items()),
        "",
    ]
    lines += transient_control(saved, stop, "codes.txt")
    return "\n".join(lines) + "\n"


def _scola_dac_order():
    """DAC control pins of scola_analog in its port order."""
    return [f"{side}_{half}{bit}" for side, half in (("dp", "h"), ("dp", "l"), ("dn", "h"), ("dn", "l"))
            for bit in range(8, -1, -1)]


def read_codes(path, vdd, probes=()):
    """Return each conversion's code, its sampling instant and the waveforms of the observed outputs."""
    names = OBSERVED + ["vin_p", "vin_n"] + list(probes)
    time, vectors = read_wrdata(path, names)
    half = vdd / 2
    valid = vectors["valid"] > half
    rises = np.flatnonzero(~valid[:-1] & valid[1:]) + 1
    falls = np.flatnonzero(valid[:-1] & ~valid[1:]) + 1
    codes = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            raise ValueError("a valid pulse does not end before the run does")
        middle = time[rise] + (time[later[0]] - time[rise]) / 2
        bits = [np.interp(middle, time, vectors[f"data{bit}"]) > half for bit in range(9, -1, -1)]
        codes.append(int("".join("1" if bit else "0" for bit in bits), 2))
    sample = vectors["sample"] > half
    instants = time[np.flatnonzero(sample[:-1] & ~sample[1:]) + 1]
    return np.array(codes), instants, time, vectors


def calibrating_edges(time, vectors, count):
    """Rising clock edge of the calibrating firing of each of count conversions.

    X (A in even conversions, B in odd ones) fires on the shorted plates at 12 T, and the
    edge is where its buffered clock rises through mid-supply.
    """
    found = []
    for index in range(count):
        edges = rising_edges(time, vectors["clk_a" if index % 2 == 0 else "clk_b"])
        start = conversion_start(index) + 11.5 * PERIOD
        stop = conversion_start(index) + 12.5 * PERIOD
        edges = edges[(edges > start) & (edges <= stop)]
        if len(edges) != 1:
            raise ValueError(f"conversion {index}: expected one calibrating firing, found {len(edges)} clock edges")
        found.append(edges[0])
    return np.array(found)


def pump_pulses(time, vectors, count):
    """Pump pulses of either comparator that each of count conversions starts.

    Conversion n's pump pulse comes at 12.5 T, so every pulse from its calibrating
    firing at 12 T to that of the next conversion belongs to it.
    """
    pulses = np.zeros(count, dtype=int)
    for name in ("pump_a", "pump_b"):
        rises = rising_edges(time, vectors[name])
        for index in range(count):
            start = conversion_start(index) + 12 * PERIOD
            stop = conversion_start(index + 1) + 12 * PERIOD
            pulses[index] += np.count_nonzero((rises > start) & (rises <= stop))
    return pulses


def saturated_pumps(codes, pulses):
    """Pump pulses after conversions at code 0 or 1023, and the mask of conversions that pumped.

    Every other conversion must pump exactly once, and at least one must saturate,
    or the run cannot show the over-range case.
    """
    codes = np.asarray(codes)
    pulses = np.asarray(pulses)
    if codes.shape != pulses.shape or codes.size == 0:
        raise ValueError(f"{codes.size} codes against {pulses.size} pump counts")
    saturated = np.isin(codes, FULL_SCALE_CODES)
    if not np.any(saturated):
        raise ValueError("no conversion saturated, so the over-range case was not converted")
    wrong = np.flatnonzero(~saturated & (pulses != 1))
    if wrong.size:
        raise ValueError(f"conversion {wrong[0]} (code {codes[wrong[0]]}) started {pulses[wrong[0]]} pump pulses, not one")
    return int(np.sum(pulses[saturated])), pulses > 0


def check_warmup(codes):
    """Fail unless the warm-up conversions saturated high on A and then low on B."""
    found = [int(code) for code in codes[:WARMUP_CONVERSIONS]]
    if found != WARMUP_CODES:
        raise ValueError(f"warm-up codes {found}, expected {WARMUP_CODES}, so the over-range case was not converted "
                         "on each comparator")


def check_levels(codes):
    """Codes from the nearest end of the range; a level at code 0 or 1023 fails.

    A saturated level moves no pump, so its calibrating firing would drop out of the kick
    and residue rows unnoticed.
    """
    codes = np.asarray(codes)
    if codes.size != len(LEVELS_V):
        raise ValueError(f"{codes.size} codes for {len(LEVELS_V)} levels")
    clipped = np.flatnonzero(np.isin(codes, FULL_SCALE_CODES))
    if clipped.size:
        index = clipped[0]
        raise ValueError(f"the level at {LEVELS_V[index]:+.4f} V read code {codes[index]}, so its calibrating "
                         "firing moved no pump and was not judged")
    return int(min(codes.min(), FULL_SCALE_CODES[1] - codes.max()))


def short_residues(time, vectors, edges):
    """Top-plate difference at each calibrating edge, in volts."""
    return np.interp(edges, time, vectors["top_p"]) - np.interp(edges, time, vectors["top_n"])


def short_kicks(time, vectors, edges, shortest=KICK_SHORTEST, longest=KICK_WINDOW):
    """Mean top-plate difference after each calibrating edge, over the window that makes it largest, in volts.

    The first stage integrates its input current from the edge, so the decision's bias is
    the mean difference over its integration time. Every window from shortest to longest
    after the edge is tried, because that time moves with the corner. The kick is a bipolar
    spike of about 0.3 ns, so the points are interpolated on a fine grid.
    """
    kicks = []
    difference = vectors["top_p"] - vectors["top_n"]
    windows = np.arange(shortest, longest + 1e-15, KICK_GRID)
    for edge in edges:
        if time[-1] < edge + longest:
            raise ValueError(f"the run ends inside the {longest * 1e9:.1f} ns after the edge at {edge:.4g} s")
        grid = edge + np.arange(0, longest + 1e-15, KICK_GRID / 10)
        values = np.interp(grid, time, difference)
        running = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))))
        means = np.interp(edge + windows, grid, running) / windows
        kicks.append(means[np.argmax(np.abs(means))])
    return np.array(kicks)


def short_peaks(time, vectors, edges, longest=KICK_WINDOW):
    """Largest top-plate difference from each calibrating edge to longest after it, in volts, with its sign."""
    peaks = []
    difference = vectors["top_p"] - vectors["top_n"]
    for edge in edges:
        inside = (time >= edge) & (time <= edge + longest)
        values = np.concatenate(([np.interp(edge, time, difference)], difference[inside]))
        peaks.append(values[np.argmax(np.abs(values))])
    return np.array(peaks)


def worst_residue(residues):
    """Largest residue magnitude, in mV."""
    residues = np.asarray(residues, dtype=float)
    if residues.size == 0 or not np.all(np.isfinite(residues)):
        raise ValueError("no usable short residue")
    return float(1e3 * np.max(np.abs(residues)))


def model_parameters(run_dir, header, netlist, vdd, vcm, vref):
    """Ideal model with this corner's attenuation and steps, from two short runs and the calibration run.

    The calibrated offsets stand at zero, because the pre-run's 100 updates leave
    each comparator in its limit cycle, within about one fine step of balance.
    Reading them would take a threshold search on the core. The steps are the
    pre-run's own changes of calp - caln, referred to the input by the gain of
    the calibration pair over that of the main pair at the held decision point.
    """
    text = simulate(run_dir, "top_plate", top_plate_deck(header, netlist, vdd, vcm))
    loads = read_results(text, ["held", "following"])
    attenuation, _ = attenuation_from_load(loads["held"], loads["following"])

    text = simulate(run_dir, "gain", comparator_deck(header, netlist, vdd, vcm, vref, noise=False, cm_offsets=(0.0,)))
    values = read_results(text, ["gm_input_a", "gm_input_b", "gm_cal_a_0", "gm_cal_b_0"])
    steps = update_steps(run_dir / "calibration.txt")
    coarse, fine = [], []
    for side in ("a", "b"):
        gain = values[f"gm_cal_{side}_0"] / values[f"gm_input_{side}"]
        if not 0 < gain < 1:
            raise ValueError(f"comparator {side.upper()}: calibration gain {gain:.4g} is not plausible")
        coarse.append(gain * float(np.mean(np.abs(steps[side][:COARSE_UPDATES]))))
        fine.append(gain * float(np.mean(np.abs(steps[side][COARSE_UPDATES:]))))
    parameters = replace(Parameters.ideal(coarse_step=float(np.mean(coarse)), fine_step=float(np.mean(fine)),
                                          vref=vref), attenuation=attenuation)
    print(f"convert: model attenuation {attenuation:.5f}, steps {1e3 * parameters.coarse_step:.4f} mV coarse and "
          f"{1e3 * parameters.fine_step:.4f} mV fine, calibrated offsets taken as zero")
    return parameters


def agreement(model_codes, codes):
    """Largest code difference between the model and the transistors, in LSB."""
    model_codes = np.asarray(model_codes)
    codes = np.asarray(codes)
    if model_codes.shape != codes.shape or codes.size == 0:
        raise ValueError(f"{model_codes.size} model codes against {codes.size} transistor codes")
    return int(np.max(np.abs(model_codes.astype(int) - codes.astype(int))))


def environment():
    """Project root, run folder, supply, common mode, kit header and cell netlist of a signoff command."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VCM", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
               if name not in os.environ]
    if missing:
        raise RuntimeError(f"{', '.join(missing)} not set: run this bench through signoff")
    root = Path.cwd()
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcm = float(os.environ["SIGNOFF_VCM"])
    if not (root / COSIM).is_file():
        raise FileNotFoundError(f"{COSIM} is missing: run make cosim first")
    return root, run_dir, vdd, vcm, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def corner_name():
    """Name of the signoff corner, which picks the controller's delays."""
    if "SIGNOFF_CORNER" not in os.environ:
        raise RuntimeError("SIGNOFF_CORNER not set: run this bench through signoff")
    return os.environ["SIGNOFF_CORNER"]


def main():
    root, run_dir, vdd, vcm, header, netlist = environment()
    state = calibrate(run_dir, header, netlist, vdd, vcm)
    deck_path = run_dir / "convert.sp"
    levels = input_levels()
    deck_path.write_text(deck(header, netlist, root, vdd, vcm, state, levels, RESIDUE_PROBES, corner_name()))
    print(f"convert: running {deck_path}", flush=True)
    run_ngspice(deck_path, run_dir / "convert.log", timeout=1800)

    codes, instants, time, vectors = read_codes(run_dir / "codes.txt", vdd, RESIDUE_NODES)
    if len(codes) != len(levels):
        raise RuntimeError(f"expected {len(levels)} conversions, found {len(codes)} valid pulses")
    edges = [conversion_start(i) + 4 * PERIOD for i in range(len(levels))]
    for instant in instants[: len(levels)]:
        if min(abs(instant - edge) for edge in edges) < 20e-9:
            raise RuntimeError(f"sampling instant {instant:.4g} s lies within 20 ns of an input step")

    # Count the pump pulses after saturated conversions
    check_warmup(codes)
    pulses = pump_pulses(time, vectors, len(levels))
    saturated_pulses, pumped = saturated_pumps(codes, pulses)

    # Read the plates at every calibrating firing whose decision reaches a pump
    edges = calibrating_edges(time, vectors, len(levels))
    residues = short_residues(time, vectors, edges)
    kicks = short_kicks(time, vectors, edges)
    peaks = short_peaks(time, vectors, edges)
    for index, (residue, kick, peak) in enumerate(zip(residues, kicks, peaks)):
        print(f"convert: conversion {index} at {levels[index]:+.4f} V, code {codes[index]}, "
              f"{pulses[index]} pump pulses, short residue {1e3 * residue:+.5f} mV, "
              f"kick {1e3 * kick:+.5f} mV mean, {1e3 * peak:+.5f} mV peak")

    # Check the slope before the fit, which a swapped or halved DAC would pass
    all_codes = codes
    codes = codes[WARMUP_CONVERSIONS:]
    print("convert: level_v  code")
    for level, code in zip(LEVELS_V, codes):
        print(f"convert: {level:+.4f}  {code}")
    slope = check_slope(LEVELS_V, codes)
    print(f"convert: slope {slope:.1f} codes/V")
    print(f"convert: nearest level {check_levels(codes)} codes from either end")
    print(f"code_error_lsb = {code_error_lsb(LEVELS_V, codes):.3f}")
    print(f"gain_error_pct = {gain_error_pct(LEVELS_V, codes):.3f}")
    print(f"short_residue_mv = {worst_residue(residues[pumped]):.5f}")
    print(f"short_kick_mv = {worst_residue(kicks[pumped]):.5f}")
    print(f"saturated_pump_pulses = {saturated_pulses}")

    # Convert the same levels in the model, warm-up first, and compare the eight codes
    parameters = model_parameters(run_dir, header, netlist, vdd, vcm, float(os.environ.get("SIGNOFF_VREF", "1.2")))
    model_codes = model_convert(parameters, levels).codes
    print("convert: level_v  code  model")
    for level, code, expected in zip(levels, all_codes, model_codes):
        print(f"convert: {level:+.4f}  {code}  {expected}")
    print(f"model_agreement_lsb = {agreement(model_codes[WARMUP_CONVERSIONS:], codes)}")
    print("convert: finished")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, RuntimeError, ValueError, KeyError) as error:
        print(f"convert: {error}", file=sys.stderr)
        sys.exit(1)

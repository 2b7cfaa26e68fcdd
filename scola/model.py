"""SCOLA converter model"""

import json
import math
import os
import sys
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from scola.calibrate import NODES, core_sources, update_readings
from scola.kit import run_ngspice
from scola.waveforms import read_wrdata

BITS = 10
CODES = 2 ** BITS
SATURATED = (0, CODES - 1)
PERIOD = 15.38e-9
CONVERSION = 13 * PERIOD
# Units of each half of the nine switched capacitors, MSB first, and one dummy unit per reference
HALF_UNITS = np.array([256, 128, 64, 32, 16, 8, 4, 2, 1])
DUMMY_UNITS = 2
COARSE_UPDATES = 80
BOLTZMANN = 1.380649e-23

# Dynamic test: -1 dBFS, coherent at 1755/4096 of the sample rate, which is also
# 3/7 to within 0.03 %, the frequency of the short sampler run
RECORD = 4096
SIGNAL_BIN = 1755
AMPLITUDE_DBFS = -1.0
# Three records, so that the last converts in the loop's steady state
RECORDS = 3
# The steady-state run converts a small tone that never saturates, so that
# each comparator updates once every 400 ns
STEADY_UPDATES = 10240
STEADY_DBFS = -20.0
SEED = 20261224


@dataclass(frozen=True)
class Parameters:
    """Everything that the model needs, in volts, ratios and seeds.

    Offsets, steps, droop and noise are referred to the differential input.
    Steps move an offset against the decision that calls them. The droop is the
    change of an offset over the 400 ns between two updates of one comparator.
    """

    vref: float = 1.2
    attenuation: float = 1.0
    unit_sigma: float = 0.0
    ktc_noise: float = 0.0
    distortion_2: float = 0.0
    distortion_3: float = 0.0
    noise_a: float = 0.0
    noise_b: float = 0.0
    offset_a: float = 0.0
    offset_b: float = 0.0
    coarse_step: float = 0.5e-3
    fine_step: float = 0.1e-3
    droop: float = 0.0
    supply: float = 1.8
    cm_start: float = 1.2
    cm_droop: float = 0.0
    share_up_coarse: float = 0.0
    share_down_coarse: float = 0.0
    share_up_fine: float = 0.0
    share_down_fine: float = 0.0
    gain_cm: tuple = ()
    gain_ratio: tuple = ()
    mismatch_seed: int = SEED
    noise_seed: int = SEED + 1
    sample_seed: int = SEED + 2

    @classmethod
    def ideal(cls, offset_a=0.0, offset_b=0.0, coarse_step=0.5e-3, fine_step=0.1e-3, vref=1.2):
        """A converter with no noise, mismatch or distortion, attenuation 1 and the given offsets and steps."""
        return cls(vref=vref, offset_a=offset_a, offset_b=offset_b, coarse_step=coarse_step, fine_step=fine_step)

    def check(self):
        """Raise on a parameter that no circuit can have."""
        for name, value in asdict(self).items():
            if isinstance(value, float) and not math.isfinite(value):
                raise ValueError(f"parameter {name} is not finite")
        if not 0.1 < self.attenuation <= 1.0:
            raise ValueError(f"attenuation {self.attenuation} lies outside 0.1 to 1")
        for name in ("unit_sigma", "ktc_noise", "noise_a", "noise_b", "coarse_step", "fine_step"):
            if getattr(self, name) < 0:
                raise ValueError(f"parameter {name} is negative")
        if len(self.gain_cm) != len(self.gain_ratio):
            raise ValueError("the gain table needs one ratio for each common mode")
        return self


@dataclass
class Run:
    """What each conversion did. Offsets and common modes are those before the conversion."""

    codes: np.ndarray
    x_is_a: np.ndarray
    updated: np.ndarray
    coarse: np.ndarray
    decision: np.ndarray
    offset_a: np.ndarray
    offset_b: np.ndarray
    cm_a: np.ndarray
    cm_b: np.ndarray
    sampled: np.ndarray = field(default=None)


def unit_capacitors(parameters):
    """Capacitance in units of each switched half, per side, and each side's total, from the mismatch seed.

    Rows are the P and N sides, columns the h and l halves, then MSB first.
    """
    rng = np.random.default_rng(parameters.mismatch_seed)
    halves = np.broadcast_to(HALF_UNITS, (2, 2, HALF_UNITS.size)).astype(float)
    halves = halves * (1 + parameters.unit_sigma * rng.standard_normal(halves.shape) / np.sqrt(halves))
    dummies = (1 + parameters.unit_sigma * rng.standard_normal((2, DUMMY_UNITS))).sum(axis=1)
    totals = halves.sum(axis=(1, 2)) + dummies
    return halves, totals


def dac_steps(parameters):
    """Differential fall of top_p - top_n for a high decision and rise for a low one, per bit, MSB first.

    A high decision takes P's h half from vref to vss and N's l half from vss to
    vref. The top-plate load divides each step by 1 + Cp/Carray.
    """
    halves, totals = unit_capacitors(parameters)
    load = totals / parameters.attenuation
    scale = parameters.vref
    high = scale * (halves[0, 0] / load[0] + halves[1, 1] / load[1])
    low = scale * (halves[0, 1] / load[0] + halves[1, 0] / load[1])
    return high, low


def sampler(parameters, levels, rng):
    """Differential top-plate value held at the sampling instant."""
    levels = np.asarray(levels, dtype=float)
    held = levels + parameters.distortion_2 * levels ** 2 + parameters.distortion_3 * levels ** 3
    return held + parameters.ktc_noise * rng.standard_normal(levels.size)


def gain_scale(parameters, cm):
    """Calibration gain at common mode cm against its value at the reset level."""
    if not parameters.gain_cm:
        return 1.0
    return float(np.interp(cm, parameters.gain_cm, parameters.gain_ratio))


def convert(parameters, levels):
    """Convert a sequence of differential input levels, from reset, as sar_logic sequences it.

    Conversion 0 is even, so X is A in even conversions and B in odd ones. X
    fires on cycles 2 to 10 and on the shorted plates at 12 T, Y on cycles 3 to 11.
    Each comparator counts its own updates, takes the coarse step for its first 80
    and the fine step after, and moves no pump after a code of 0 or 1023.
    """
    parameters.check()
    levels = np.asarray(levels, dtype=float)
    count = levels.size
    high, low = dac_steps(parameters)

    # Draw every random value up front
    noise_rng = np.random.default_rng(parameters.noise_seed)
    draws_a = noise_rng.standard_normal((count, 6))
    draws_b = noise_rng.standard_normal((count, 6))
    held = sampler(parameters, levels, np.random.default_rng(parameters.sample_seed))

    # Comparator state: offset, update count, common mode of the calibration nodes
    offset = [parameters.offset_a, parameters.offset_b]
    sigma = [parameters.noise_a, parameters.noise_b]
    updates = [0, 0]
    cm = [parameters.cm_start, parameters.cm_start]
    draws = [draws_a, draws_b]
    drift = parameters.droop / 2
    cm_drift = parameters.cm_droop / 2

    run = Run(codes=np.zeros(count, dtype=int), x_is_a=np.zeros(count, dtype=bool),
              updated=np.zeros(count, dtype=bool), coarse=np.zeros(count, dtype=bool),
              decision=np.zeros(count, dtype=bool), offset_a=np.zeros(count), offset_b=np.zeros(count),
              cm_a=np.zeros(count), cm_b=np.zeros(count), sampled=held)

    for n in range(count):
        x = n % 2
        y = 1 - x
        run.x_is_a[n] = x == 0
        run.offset_a[n], run.offset_b[n] = offset
        run.cm_a[n], run.cm_b[n] = cm

        # Take the ten decisions, X on even cycles and Y on odd ones
        residue = held[n]
        code = 0
        for cycle in range(2, 12):
            side = x if cycle % 2 == 0 else y
            draw = draws[side][n, (cycle - 2) // 2]
            decision = residue + offset[side] + sigma[side] * draw > 0
            code = (code << 1) | int(decision)
            if cycle <= 10:
                bit = cycle - 2
                residue = residue - high[bit] if decision else residue + low[bit]
        run.codes[n] = code

        # Calibrate X on the shorted plates
        decision = offset[x] + sigma[x] * draws[x][n, 5] > 0
        run.decision[n] = decision
        if code not in SATURATED:
            coarse = updates[x] < COARSE_UPDATES
            if coarse:
                updates[x] += 1
            step = parameters.coarse_step if coarse else parameters.fine_step
            step *= gain_scale(parameters, cm[x])
            offset[x] += -step if decision else step
            up, down = ((parameters.share_up_coarse, parameters.share_down_coarse) if coarse
                        else (parameters.share_up_fine, parameters.share_down_fine))
            cm[x] += 0.5 * (up * (parameters.supply - cm[x]) - down * cm[x])
            run.updated[n] = True
            run.coarse[n] = coarse

        # Droop of both comparators until the next conversion
        for side in (0, 1):
            offset[side] += drift
            cm[side] += cm_drift
    return run


def sine_levels(parameters, count, amplitude_dbfs=AMPLITUDE_DBFS, signal_bin=SIGNAL_BIN, record=RECORD,
                phase=0.3):
    """Coherent sine samples, periodic in record, at amplitude_dbfs of the differential full scale vref."""
    amplitude = parameters.vref * 10 ** (amplitude_dbfs / 20)
    n = np.arange(count)
    return amplitude * np.sin(2 * np.pi * signal_bin * n / record + phase)


def spectrum_figures(codes, signal_bin):
    """SNDR, ENOB and SFDR in dB of a coherent record of codes.

    The signal must be the largest bin and sit where it was put, or the record is
    not the expected tone and nothing is measured.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 16:
        raise ValueError("need a record of at least 16 codes")
    if not 1 <= signal_bin < codes.size / 2:
        raise ValueError(f"signal bin {signal_bin} lies outside the record's 1 to {codes.size // 2 - 1}")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0.0
    if codes.size % 2 == 0:
        power[-1] /= 2
    largest = int(np.argmax(power))
    if largest != signal_bin:
        raise ValueError(f"the largest bin is {largest}, not the signal bin {signal_bin}")
    signal = power[signal_bin]
    rest = power.sum() - signal
    spur = float(np.max(np.delete(power, [0, signal_bin])))
    if rest <= 0:
        raise ValueError("the record holds no noise or distortion, so it was not quantized")
    sndr = 10 * np.log10(signal / rest)
    return {"sndr_db": float(sndr), "enob": float((sndr - 1.76) / 6.02), "sfdr_db": float(10 * np.log10(signal / spur))}


def steady_offsets(run):
    """RMS offset of each comparator over the second half of its own updates, A then B."""
    result = []
    for is_a, offsets in ((True, run.offset_a), (False, run.offset_b)):
        mine = np.flatnonzero(run.updated & (run.x_is_a == is_a))
        if mine.size < 2:
            raise ValueError(f"comparator {'A' if is_a else 'B'} took fewer than two updates")
        second = mine[mine.size // 2:]
        result.append(float(np.sqrt(np.mean(offsets[second] ** 2))))
    return result


def steady_peaks(run):
    """Largest offset of each comparator before its own updates and largest offset difference, over the second half.

    Returns A's and B's peaks and the peak of A - B, in volts.
    """
    peaks = []
    for is_a, offsets in ((True, run.offset_a), (False, run.offset_b)):
        mine = np.flatnonzero(run.updated & (run.x_is_a == is_a))
        if mine.size < 2:
            raise ValueError(f"comparator {'A' if is_a else 'B'} took fewer than two updates")
        peaks.append(float(np.max(np.abs(offsets[mine[mine.size // 2:]]))))
    half = run.offset_a.size // 2
    return peaks[0], peaks[1], float(np.max(np.abs(run.offset_a[half:] - run.offset_b[half:])))


def check_steady_run(run, updates=STEADY_UPDATES):
    """Raise unless every conversion moved a pump and each comparator took at least updates of them."""
    if not np.all(run.updated):
        raise ValueError(f"{np.count_nonzero(~run.updated)} conversions of the steady-state run moved no pump")
    for is_a, name in ((True, "A"), (False, "B")):
        taken = int(np.count_nonzero(run.x_is_a == is_a))
        if taken < updates:
            raise ValueError(f"comparator {name} took {taken} updates, fewer than {updates}")


def worst(values):
    """Largest of a list of figures, which must all be finite."""
    values = [float(v) for v in values]
    if not values or not all(math.isfinite(v) for v in values):
        raise ValueError(f"cannot pick a worst of {values}")
    return max(values)


def linearity(parameters, per_code=16, margin=1.05):
    """DNL and INL in LSB of codes 1 to 1022 from a slow ramp over the whole range.

    The ramp spans the range that the attenuation leaves, and the end codes,
    which collect the overload, are left out.
    """
    span = margin * parameters.vref / parameters.attenuation
    levels = np.linspace(-span, span, int(per_code * CODES * margin / parameters.attenuation))
    codes = convert(parameters, levels).codes
    counts = np.bincount(codes, minlength=CODES)[1:CODES - 1].astype(float)
    if counts.sum() == 0:
        raise ValueError("the ramp reached no inner code")
    dnl = counts / counts.mean() - 1
    inl = np.cumsum(dnl)
    inl -= np.linspace(inl[0], inl[-1], inl.size)
    return dnl, inl


# Block runs

def netlist_names(netlist):
    """Top-level paths of comparator A's and B's first-stage nodes, extracted or schematic."""
    text = Path(netlist).read_text(errors="replace")
    separator = "_" if "xcmp_a_fn" in text else "."
    return {side: {node: f"xcore.xcmp_{side}{separator}{node}" for node in ("fn", "fp")} for side in ("a", "b")}


def supplies(vdd):
    return [
        "* supplies through 1 ohm, reference through 10 ohm",
        f"vavdd avdd_source 0 {vdd}",
        "ravdd avdd_source avdd 1",
        f"vdvdd dvdd_source 0 {vdd}",
        "rdvdd dvdd_source dvdd 1",
        "vvref vref_source 0 {vref}",
        "rvref vref_source vref 10",
    ]


GAIN_CM_OFFSETS = (-0.3, -0.15, 0.0, 0.15, 0.3)
NOISE_START = "10k"
NOISE_STOP = "100g"


def comparator_deck(header, netlist, vdd, vcm, vref, noise=True, cm_offsets=GAIN_CM_OFFSETS):
    """Deck of cmp_core held at its decision point: integration time, .noise, offset and calibration gain.

    As in the noise bench, fn and fp of each comparator are held at 0.75 vdd
    through zero-volt sense sources while its clock is high, and the
    differential current is read there. The core's vref pin feeds only the
    calibration reset, so moving it sets the calibration nodes' common mode.
    Without noise the deck reads the offset and the gains alone.
    """
    names = netlist_names(netlist)
    lines = [
        "SCOLA model: comparator noise, offset and calibration gain",
        f".include {header}",
        f".include {netlist}",
        ".param hold_r=1e12 ain=1 acal=0 vcal={vref}",
        "",
        f"vavdd avdd_source 0 {vdd}",
        "ravdd avdd_source avdd 1",
        f"vhalf half 0 {vdd / 2}",
        "vcal cal_source 0 {vcal}",
        "rcal cal_source vcal 10",
        "",
        "* inputs through 50 ohm, the ac source of .noise on the positive one",
        f"vcm cm 0 {vcm}",
        "vip ip cm dc 0 ac {ain}",
        "vin in cm dc 0",
        "rip top_p ip 50",
        "rin top_n in 50",
        "",
        "* calibration nodes held at vcal by the core's reset, pumps idle",
        "vrst rst_source 0 0",
        "rrst rst_n rst_source 50",
        "vlow low_source 0 0",
        "rpa pump_a low_source 50",
        "rpb pump_b low_source 50",
        "rka coarse_a low_source 50",
        "rkb coarse_b low_source 50",
        "",
        "* both clocks fire once for the transient and stay high for the other analyses",
        f"vca clk_a_source 0 dc {vdd} pulse(0 {vdd} 2n 0.1n 0.1n 7.6n {PERIOD:.6g})",
        f"vcb clk_b_source 0 dc {vdd} pulse(0 {vdd} 2n 0.1n 0.1n 7.6n {PERIOD:.6g})",
        "rca clk_a clk_a_source 50",
        "rcb clk_b clk_b_source 50",
        "",
        "xcore top_p top_n clk_a clk_b pump_a pump_b coarse_a coarse_b rst_n cmp_a cmp_b vcal avdd 0 cmp_core",
        "",
        "* hold points, open (1 Tohm) for the transient and closed (1 mohm) after it",
        f"vfix fix 0 {0.75 * vdd}",
    ]
    for side in ("a", "b"):
        lines += [
            f"vsp_{side} fix fix_p_{side} 0",
            f"vsn_{side} fix fix_n_{side} 0",
            f"rfp_{side} fix_p_{side} {names[side]['fn']} {{hold_r}} noisy=0",
            f"rfn_{side} fix_n_{side} {names[side]['fp']} {{hold_r}} noisy=0",
            f"hsense_{side} sense_{side} 0 vsp_{side} 1",
            f"hsense2_{side} sense2_{side} 0 vsn_{side} 1",
            f"iinjp_{side} 0 xcore.calp_{side} dc 0 ac {{acal}}",
            f"iinjn_{side} xcore.caln_{side} 0 dc 0 ac {{acal}}",
        ]
    saved = " ".join(f"v({names[s][n]})" for s in ("a", "b") for n in ("fn", "fp"))
    lines += [
        "",
        ".control",
        "set num_threads=1",
    ]
    if noise:
        lines += [
            "save v(half) v(clk_a) v(clk_b) " + saved,
            "tran 10p 10n",
            "wrdata integration.txt v(half) v(clk_a) v(clk_b) " + saved,
        ]
    lines += [
        "alterparam hold_r=1m",
        "reset",
    ]
    if noise:
        for side, plot in (("a", "noise1"), ("b", "noise3")):
            lines += [
                f"noise v(sense_{side}, sense2_{side}) vip dec 20 {NOISE_START} {NOISE_STOP}",
                f"setplot {plot}",
                f"wrdata noise_{side}.txt inoise_spectrum",
            ]
    lines += [
        "op",
        "let current_a = i(vsp_a) - i(vsn_a)",
        "let current_b = i(vsp_b) - i(vsn_b)",
        "echo result current_a $&current_a",
        "echo result current_b $&current_b",
        "ac lin 1 1e3 1e3",
        "let gm_a = real((i(vsp_a) - i(vsn_a)) / (v(top_p) - v(top_n)))",
        "let gm_b = real((i(vsp_b) - i(vsn_b)) / (v(top_p) - v(top_n)))",
        "echo result gm_input_a $&gm_a",
        "echo result gm_input_b $&gm_b",
        "alterparam ain=0",
        "alterparam acal=1e-6",
    ]
    for index, delta in enumerate(cm_offsets):
        level = vref + delta
        lines += [
            f"alterparam vcal={level:.4f}",
            "reset",
            "ac lin 1 1e3 1e3",
            "let gc_a = real((i(vsp_a) - i(vsn_a)) / (v(xcore.calp_a) - v(xcore.caln_a)))",
            "let gc_b = real((i(vsp_b) - i(vsn_b)) / (v(xcore.calp_b) - v(xcore.caln_b)))",
            f"echo result gm_cal_a_{index} $&gc_a",
            f"echo result gm_cal_b_{index} $&gc_b",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_results(text, names):
    """Values of 'result NAME VALUE' lines of a log, each name exactly once."""
    found = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] == "result":
            if parts[1] in found:
                raise ValueError(f"result {parts[1]} is printed twice")
            try:
                found[parts[1]] = float(parts[2])
            except ValueError:
                raise ValueError(f"result {parts[1]}: not a number: {parts[2]!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"the run printed no {', '.join(missing)}")
    for name in names:
        if not math.isfinite(found[name]):
            raise ValueError(f"result {name} is not finite")
    return found


def crossing(time, signal, level, rising, after=0.0):
    """First time after 'after' at which signal crosses level in the given direction, interpolated."""
    above = signal > level
    edges = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    edges = edges[time[edges + 1] > after]
    if edges.size == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {after:.4g} s")
    i = edges[0]
    return float(time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i]))


def integration_times(path):
    """Integration time of A and B: from the clock at half swing to the mean of fn and fp at vdd/2."""
    columns = ["half", "clk_a", "clk_b"] + [f"{s}_{n}" for s in ("a", "b") for n in ("fn", "fp")]
    time, vectors = read_wrdata(path, columns)
    half = float(np.mean(vectors["half"]))
    result = {}
    for side in ("a", "b"):
        clock = crossing(time, vectors[f"clk_{side}"], half, True)
        middle = 0.5 * (vectors[f"{side}_fn"] + vectors[f"{side}_fp"])
        fall = crossing(time, middle, half, False, after=clock)
        if not 0 < fall - clock < 5e-9:
            raise ValueError(f"comparator {side.upper()}: integration time {fall - clock:.3g} s is not plausible")
        result[side] = fall - clock
    return result


def windowed_noise(frequency, density, integration_time):
    """RMS input noise of an integrator of the given time: the density weighted by sinc^2(pi f tint)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 10 or frequency.shape != density.shape:
        raise ValueError("the noise spectrum needs at least ten points")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("the noise spectrum must rise in frequency and hold finite positive densities")
    x = np.pi * frequency * integration_time
    window = (np.sin(x) / x) ** 2
    power = density ** 2 * window
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))))


def read_spectrum(path):
    time, vectors = read_wrdata(path, ["density"])
    return time, vectors["density"]


def comparator_parameters(run_dir, text, vref):
    """Noise, raw offset and calibration gain table of A and B from the comparator run."""
    names = ["current_a", "current_b", "gm_input_a", "gm_input_b"]
    names += [f"gm_cal_{s}_{i}" for i in range(len(GAIN_CM_OFFSETS)) for s in ("a", "b")]
    values = read_results(text, names)
    times = integration_times(run_dir / "integration.txt")
    result = {}
    reset_index = GAIN_CM_OFFSETS.index(0.0)
    for side in ("a", "b"):
        gm_input = values[f"gm_input_{side}"]
        gm_cal = np.array([values[f"gm_cal_{side}_{i}"] for i in range(len(GAIN_CM_OFFSETS))])
        if gm_input <= 0 or np.any(gm_cal <= 0):
            raise ValueError(f"comparator {side.upper()}: a transconductance is not positive "
                             f"(input {gm_input:.4g}, calibration {gm_cal})")
        frequency, density = read_spectrum(run_dir / f"noise_{side}.txt")
        result[side] = {
            "integration_time": times[side],
            "noise": windowed_noise(frequency, density, times[side]),
            "offset": values[f"current_{side}"] / gm_input,
            "gain": gm_cal[reset_index] / gm_input,
            "gain_ratio": tuple(float(g) for g in gm_cal / gm_cal[reset_index]),
        }
    result["gain_cm"] = tuple(vref + delta for delta in GAIN_CM_OFFSETS)
    return result


def top_plate_deck(header, netlist, vdd, vcm):
    """Deck of one array side at vcm with its real load: switches and short off, core, clock driver.

    The first run holds every bottom plate and the second moves each with its
    top plate, so their difference counts the array's switched units alone. The
    comparators sit in reset, as at the sampling instant, because the charge
    sampled then sets the scale of the codes. The load of a firing comparator
    acts only on the size of each residue, not on where its sign changes.
    """
    halves = " ".join(["guard_h"] * 9) + " " + " ".join(["guard_l"] * 9)
    others = " ".join(["guard_hn"] * 9) + " " + " ".join(["guard_ln"] * 9)
    lines = [
        "SCOLA model: top-plate load of one array side",
        f".include {header}",
        f".include {netlist}",
        ".param follow=0",
        "",
    ] + supplies(vdd) + [
        "",
        "* top_p and its partner",
        f"vtop top 0 dc {vcm} ac 1",
        f"vother other 0 dc {vcm} ac 1 180",
        "",
        "* bottom plates held, or moving with their top plates",
        "vguard_h guard_h 0 dc {vref} ac {follow}",
        "vguard_l guard_l 0 dc 0 ac {follow}",
        f"xdac top {halves} vref 0 cdac",
        "vguard_hn guard_hn 0 dc {vref} ac {follow} 180",
        "vguard_ln guard_ln 0 dc 0 ac {follow} 180",
        f"xdac_n other {others} vref 0 cdac",
        "",
        "* clock driver with every input low: switch and short off, comparators in reset",
        "vlow low_source 0 0",
        "rlow low_source low 50",
        "xclock low low low low low low low low sample sample_n short short_n clk_a clk_b pump_a pump_b",
        "+ coarse_a coarse_b dvdd 0 clock_driver",
        f"vvin vin_source 0 {vcm}",
        "rvin vin_source vin 50",
        "xsw vin top sample sample_n avdd 0 bootstrap_switch",
        "xsw_n vin other sample sample_n avdd 0 bootstrap_switch",
        "xshort top other short short_n avdd 0 cal_short",
        f"vrst rst_source 0 {vdd}",
        "rrst rst_source rst_n 50",
        "",
        "* routing from each array to the core, as in scola_analog",
        "cwire_top top 0 15f",
        "cwire_other other 0 15f",
        "xcmp top other clk_a clk_b pump_a pump_b coarse_a coarse_b rst_n cmp_a cmp_b vref avdd 0 cmp_core",
        "",
        ".control",
        "set num_threads=1",
        "ac lin 1 1e6 1e6",
        "let held = -imag(vtop#branch) / (2 * pi * 1e6)",
        "echo result held $&held",
        "alterparam follow=1",
        "reset",
        "ac lin 1 1e6 1e6",
        "let following = -imag(vtop#branch) / (2 * pi * 1e6)",
        "echo result following $&following",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def attenuation_from_load(held, following):
    """Carray/(Carray + Cp) and the whole top-plate load from the two top-plate runs.

    The 1022 switched units move in the second run, and the two dummy units stay
    on vref and vss in both.
    """
    if not (0 < following < held):
        raise ValueError(f"top-plate loads {held:.4g} F held and {following:.4g} F following are not "
                         "positive with the held one larger")
    unit = (held - following) / (CODES - DUMMY_UNITS)
    return CODES * unit / held, held


def pump_deck(header, netlist, vdd, vcm, vref, coarse, fine, hold_cycles, input_v=0.03):
    """Deck of cmp_core from its reset level: coarse then fine updates of both comparators, then a hold.

    A fixed input of input_v makes every decision high, so each update takes the
    down node onto calp and the up node onto caln. The comparators keep firing in
    the hold, as they do between updates.
    """
    updates = coarse + fine
    first_a = 2 * PERIOD
    stop = first_a + (2 * updates + hold_cycles + 2) * PERIOD
    lines = [
        "SCOLA model: calibration pump steps, droop and common mode",
        f".include {header}",
        f".include {netlist}",
        "",
        f"vavdd avdd_source 0 {vdd}",
        "ravdd avdd_source avdd 1",
        "vvref vref_source 0 {vref}",
        "rvref vref_source vref 10",
        "",
        "* fixed differential input through 50 ohm",
        f"vtp tp 0 {vcm + input_v / 2}",
        f"vtn tn 0 {vcm - input_v / 2}",
        "rtop_p tp top_p 50",
        "rtop_n tn top_n 50",
        "",
    ]
    lines += core_sources(vdd, first_a, updates, coarse)
    saved = " ".join(f"v(xcore.{node})" for node in NODES)
    lines += [
        "",
        "xcore top_p top_n clk_a clk_b pump_a pump_b coarse_a coarse_b rst_n cmp_a cmp_b vref avdd 0 cmp_core",
        "",
        "* calibration nodes start at the reset level",
        ".ic " + " ".join(f"v(xcore.{node})={vref}" for node in NODES),
        "",
        ".options reltol=1e-4 klu",
        ".control",
        "set num_threads=1",
        "save " + saved,
        f"tran 100p {stop:.6g} 0 2n",
        "wrdata pump.txt " + saved,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Largest departure of one step from the mean of its kind; the steps shrink by about 1 % over a run
STEP_SPREAD = 0.05


def pump_parameters(path, vdd, coarse, fine, hold_cycles, gain):
    """Steps, share fractions, droop and common-mode drift of each comparator from the pump run.

    Each node is read in the middle of its comparator's reset cycle, before each
    update and after the last, and at the end of a hold of hold_cycles.
    """
    # Each firing kicks the nodes by about 1 mV, so every reading must fall in a reset cycle
    if hold_cycles % 2:
        raise ValueError(f"a hold of {hold_cycles} cycles ends in a firing cycle")
    time, vectors = read_wrdata(path, NODES)
    result = {}
    for side, first in (("a", 2 * PERIOD), ("b", 3 * PERIOD)):
        instants, positive, negative = update_readings(time, vectors, side, first, coarse + fine)
        end = instants[-1] + hold_cycles * PERIOD
        if end > time[-1]:
            raise ValueError("the pump run ends inside the hold")
        difference = np.diff(positive - negative)
        if not np.all(difference < 0):
            raise ValueError(f"comparator {side.upper()}: an update on a high decision did not lower "
                             "calp - caln, so the pump does not step against the decision")
        # calp shares a node precharged to vss, caln one precharged to the supply
        down = -np.diff(positive) / positive[:-1]
        up = np.diff(negative) / (vdd - negative[:-1])
        kinds = {"coarse": slice(0, coarse), "fine": slice(coarse, coarse + fine)}
        entry = {}
        for kind, part in kinds.items():
            steps = -difference[part]
            if np.max(np.abs(steps / np.mean(steps) - 1)) > STEP_SPREAD:
                raise ValueError(f"comparator {side.upper()}: its {kind} steps spread over "
                                 f"{1e3 * steps.min():.3f} to {1e3 * steps.max():.3f} mV, so a pulse was cut")
            entry[f"{kind}_step"] = gain[side] * float(np.mean(steps))
            entry[f"share_up_{kind}"] = float(np.mean(up[part]))
            entry[f"share_down_{kind}"] = float(np.mean(down[part]))
        start = np.interp(instants[-1], time, vectors[f"calp_{side}"] - vectors[f"caln_{side}"])
        stop = np.interp(end, time, vectors[f"calp_{side}"] - vectors[f"caln_{side}"])
        cm = 0.5 * (vectors[f"calp_{side}"] + vectors[f"caln_{side}"])
        scale = 2 * CONVERSION / (hold_cycles * PERIOD)
        entry["droop"] = gain[side] * (stop - start) * scale
        entry["cm_droop"] = float(np.interp(end, time, cm) - np.interp(instants[-1], time, cm)) * scale
        result[side] = entry
    return result


SAMPLER_COUNT = 7
SAMPLER_BIN = 3
SAMPLER_WARMUP = 1


def sampler_deck(header, netlist, vdd, vcm):
    """Deck of both switches with their arrays, drivers and the core: one warm-up and seven samples.

    The input sits at 3/7 of the sample rate and -1 dBFS, so that the seven samples
    hold the signal in bin 3 and the second and third harmonics alone in bins 1 and 2.
    """
    amplitude = 0.5 * 1.2 * 10 ** (AMPLITUDE_DBFS / 20)
    frequency = SAMPLER_BIN / SAMPLER_COUNT / CONVERSION
    stop = (SAMPLER_WARMUP + SAMPLER_COUNT - 1) * CONVERSION + 11.5 * PERIOD
    drive = "low " * 9 + "high " * 9
    lines = [
        "SCOLA model: short sampler run",
        f".include {header}",
        f".include {netlist}",
        "",
    ] + supplies(vdd) + [
        "rvss vss 0 1",
        "",
        "* input at -1 dBFS through 50 ohm",
        f"vinp vin_p_source 0 sin({vcm} {amplitude:.6g} {frequency:.8g} 0 0 0)",
        f"vinn vin_n_source 0 sin({vcm} {-amplitude:.6g} {frequency:.8g} 0 0 0)",
        "rinp vin_p_source vin_p 50",
        "rinn vin_n_source vin_n 50",
        "",
        "* sample phase through the clock driver, falling at 1.5 T of every conversion",
        f"vsample_i sample_source 0 pulse(0 {vdd} {0.5 * PERIOD - 50e-12:.6g} 100p 100p {PERIOD - 100e-12:.6g} "
        f"{CONVERSION:.6g})",
        "rsample_i sample_source sample_i 50",
        "vlow low_source 0 0",
        "rlow low_source low 50",
        f"vhigh high_source 0 {vdd}",
        "rhigh high_source high 50",
        "xclock sample_i low low low low low low low sample sample_n short short_n clk_a clk_b pump_a pump_b",
        "+ coarse_a coarse_b dvdd vss clock_driver",
        "xsw_p vin_p top_p sample sample_n avdd vss bootstrap_switch",
        "xsw_n vin_n top_n sample sample_n avdd vss bootstrap_switch",
        "xshort top_p top_n short short_n avdd vss cal_short",
        "",
        "* arrays held at the reset code by their drivers",
        "xdac_p top_p " + " ".join(f"b{h}{i}_p" for h in "hl" for i in range(8, -1, -1)) + " vref vss cdac",
        "xdac_n top_n " + " ".join(f"b{h}{i}_n" for h in "hl" for i in range(8, -1, -1)) + " vref vss cdac",
        f"xdrive_p {drive}" + " ".join(f"b{h}{i}_p" for h in "hl" for i in range(8, -1, -1))
        + " vref dvdd vss dac_driver",
        f"xdrive_n {drive}" + " ".join(f"b{h}{i}_n" for h in "hl" for i in range(8, -1, -1))
        + " vref dvdd vss dac_driver",
        "",
        "* comparators in reset with their clocks low, as at the sampling edge",
        "xcmp top_p top_n clk_a clk_b pump_a pump_b coarse_a coarse_b low cmp_a cmp_b vref avdd vss cmp_core",
        "",
        "* The 5 ns ceiling moved the held values by under 3 uV against the sampler bench's 1 ns.",
        ".options reltol=1e-5 vntol=1e-7 abstol=1e-13 method=gear klu",
        ".control",
        "set num_threads=1",
        "save v(top_p) v(top_n)",
        f"tran 0.1n {stop:.6g} 0 5n",
        "wrdata sampler.txt v(top_p) v(top_n)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sampled_values(path):
    """Differential top-plate value at 11 T of each sampled conversion, after the warm-up."""
    time, vectors = read_wrdata(path, ["top_p", "top_n"])
    instants = (SAMPLER_WARMUP + np.arange(SAMPLER_COUNT)) * CONVERSION + 11 * PERIOD
    if instants[-1] > time[-1]:
        raise ValueError("the sampler run ends before the last sample")
    return np.interp(instants, time, vectors["top_p"] - vectors["top_n"])


def harmonic_coefficients(samples, signal_bin=SAMPLER_BIN):
    """Coefficients c2 and c3 of y = x + c2 x^2 + c3 x^3 whose harmonics match those of the samples.

    In seven samples of a tone in bin 3 the second harmonic folds to bin 1 and the
    third to bin 2. Each coefficient takes the whole harmonic's amplitude, and its
    sign from the harmonic's phase against the tone's, so that the model keeps the
    power of the distortion whether it is static or dynamic.
    """
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count != SAMPLER_COUNT or not np.all(np.isfinite(samples)):
        raise ValueError(f"need {SAMPLER_COUNT} finite samples, found {count}")
    spectrum = np.fft.fft(samples) / count
    tone = 2 * spectrum[signal_bin]
    amplitude = abs(tone)
    if amplitude < 0.1:
        raise ValueError(f"the tone is only {amplitude:.3g} V, so the sampler did not track the input")
    magnitudes = 2 * np.abs(spectrum[: count // 2 + 1])
    if np.argmax(magnitudes[1:]) + 1 != signal_bin:
        raise ValueError("the largest bin is not the tone's")
    result = []
    for order, factor in ((2, 2.0), (3, 4.0)):
        folded = (order * signal_bin) % count
        harmonic = 2 * spectrum[folded]
        phase = np.angle(harmonic) - order * np.angle(tone)
        sign = 1.0 if np.cos(phase) >= 0 else -1.0
        result.append(sign * factor * abs(harmonic) / amplitude ** order)
    return result[0], result[1], amplitude


UNITS = 200


def units_deck(header):
    """Deck of single MIM units, each its own mismatch draw, with mismatch switched on."""
    lines = [
        "SCOLA model: MIM unit spread",
        f".include {header}",
        "* Mismatch is on here in every run, because the model draws its own array from the measured spread.",
        ".param MC_MM_SWITCH=1",
    ]
    for index in range(UNITS):
        lines += [f"xunit{index} unit{index} 0 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=1 mult=1",
                  f"vunit{index} unit{index} 0 dc 0 ac 1"]
    lines += [
        ".control",
        "set num_threads=1",
        "ac lin 1 1e6 1e6",
        f"let unit = vector({UNITS})",
        "let k = 0",
        f"while k < {UNITS}",
        "  set index = \"$&k\"",
        "  let unit[k] = -imag(vunit{$index}#branch) / (2 * pi * 1e6)",
        "  let k = k + 1",
        "end",
        "let unit_mean = mean(unit)",
        "let unit_sigma = sqrt(mean((unit - unit_mean)^2)) / unit_mean",
        "echo result unit_mean $&unit_mean",
        "echo result unit_sigma $&unit_sigma",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Model bench

PUMP_COARSE = 6
PUMP_FINE = 6
# Even, so that the hold ends in the same phase of the comparator's clock as it starts
PUMP_HOLD = 14


def environment():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VCM", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                                 "SIGNOFF_NETLIST", "SIGNOFF_CORNER") if name not in os.environ]
    if missing:
        raise RuntimeError(f"{', '.join(missing)} not set: run this bench through signoff")
    return {
        "run_dir": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vcm": float(os.environ["SIGNOFF_VCM"]),
        "vref": float(os.environ.get("SIGNOFF_VREF", "1.2")),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
    }


def simulate(run_dir, name, text):
    """Write and run one block deck and return its log."""
    deck = run_dir / f"{name}.sp"
    deck.write_text(text)
    print(f"model: running {deck}", flush=True)
    return run_ngspice(deck, run_dir / f"{name}.log", timeout=900)


def block_parameters(env):
    """Run the five block decks at the bench's corner and build the model's parameters."""
    run_dir, vdd, vcm, vref = env["run_dir"], env["vdd"], env["vcm"], env["vref"]
    header, netlist = env["header"], env["netlist"]

    text = simulate(run_dir, "comparator", comparator_deck(header, netlist, vdd, vcm, vref))
    comparators = comparator_parameters(run_dir, text, vref)

    text = simulate(run_dir, "top_plate", top_plate_deck(header, netlist, vdd, vcm))
    loads = read_results(text, ["held", "following"])
    attenuation, top_load = attenuation_from_load(loads["held"], loads["following"])

    simulate(run_dir, "pump", pump_deck(header, netlist, vdd, vcm, vref, PUMP_COARSE, PUMP_FINE, PUMP_HOLD))
    gains = {side: comparators[side]["gain"] for side in ("a", "b")}
    pumps = pump_parameters(run_dir / "pump.txt", vdd, PUMP_COARSE, PUMP_FINE, PUMP_HOLD, gains)

    simulate(run_dir, "sampler", sampler_deck(header, netlist, vdd, vcm))
    distortion_2, distortion_3, tone = harmonic_coefficients(sampled_values(run_dir / "sampler.txt"))

    text = simulate(run_dir, "units", units_deck(header))
    units = read_results(text, ["unit_mean", "unit_sigma"])
    if not 0 < units["unit_sigma"] < 0.1:
        raise ValueError(f"unit spread {units['unit_sigma']:.3g} is not plausible, so mismatch was not drawn")

    # Take each pump figure as the mean of A and B, which share one layout
    def mean(key):
        return 0.5 * (pumps["a"][key] + pumps["b"][key])

    kelvin = env["temp"] + 273.15
    parameters = Parameters(
        vref=vref,
        attenuation=attenuation,
        unit_sigma=units["unit_sigma"],
        ktc_noise=math.sqrt(2 * BOLTZMANN * kelvin / top_load),
        distortion_2=distortion_2,
        distortion_3=distortion_3,
        noise_a=comparators["a"]["noise"],
        noise_b=comparators["b"]["noise"],
        offset_a=comparators["a"]["offset"],
        offset_b=comparators["b"]["offset"],
        coarse_step=mean("coarse_step"),
        fine_step=mean("fine_step"),
        droop=max((pumps["a"]["droop"], pumps["b"]["droop"]), key=abs),
        supply=vdd,
        cm_start=vref,
        cm_droop=mean("cm_droop"),
        share_up_coarse=mean("share_up_coarse"),
        share_down_coarse=mean("share_down_coarse"),
        share_up_fine=mean("share_up_fine"),
        share_down_fine=mean("share_down_fine"),
        gain_cm=comparators["gain_cm"],
        gain_ratio=tuple(0.5 * (a + b) for a, b in zip(comparators["a"]["gain_ratio"], comparators["b"]["gain_ratio"])),
    ).check()
    details = {
        "top_load_pf": top_load * 1e12,
        "sampler_tone_v": tone,
        "unit_ff": units["unit_mean"] * 1e15,
        "comparators": {side: comparators[side] for side in ("a", "b")},
        "pumps": pumps,
    }
    return parameters, details


def working_range(parameters, run, floor=0.5):
    """Lowest and highest common mode of the calibration nodes, checked against the measured gain table.

    The nodes must stay inside the common modes where the calibration gain was
    measured and where it is at least floor of its value at the reset level.
    """
    cm = np.concatenate([run.cm_a, run.cm_b])
    low, high = float(cm.min()), float(cm.max())
    if parameters.gain_cm:
        table = np.asarray(parameters.gain_cm)
        if low < table.min() or high > table.max():
            raise ValueError(f"the calibration common mode spans {low:.3f} to {high:.3f} V, outside the "
                             f"{table.min():.3f} to {table.max():.3f} V where its gain was measured")
        if min(gain_scale(parameters, low), gain_scale(parameters, high)) < floor:
            raise ValueError(f"the calibration gain falls below {floor} of its reset value between {low:.3f} "
                             f"and {high:.3f} V")
    return low, high


def report(parameters, details, env):
    """Log the parameters, one a line."""
    print(f"model: parameters at {env['corner']} from the block runs in {env['run_dir']}")
    print(f"model: attenuation {parameters.attenuation:.5f} (top-plate load {details['top_load_pf']:.4f} pF)")
    print(f"model: unit spread {100 * parameters.unit_sigma:.4f} % of {details['unit_ff']:.4f} fF")
    print(f"model: kT/C noise {1e3 * parameters.ktc_noise:.4f} mV rms differential")
    print(f"model: sampler c2 {parameters.distortion_2:.5g} /V, c3 {parameters.distortion_3:.5g} /V^2 "
          f"(tone {details['sampler_tone_v']:.5f} V)")
    for side in ("a", "b"):
        entry = details["comparators"][side]
        pump = details["pumps"][side]
        print(f"model: comparator {side.upper()} noise {1e3 * entry['noise']:.4f} mV rms "
              f"(integration {1e12 * entry['integration_time']:.1f} ps), offset {1e3 * entry['offset']:.4f} mV, "
              f"calibration gain {entry['gain']:.5f}")
        print(f"model: comparator {side.upper()} coarse step {1e3 * pump['coarse_step']:.4f} mV, fine step "
              f"{1e3 * pump['fine_step']:.4f} mV, droop {1e3 * pump['droop']:.6f} mV per 400 ns, "
              f"common-mode drift {1e3 * pump['cm_droop']:.5f} mV per 400 ns")
    print(f"model: steps used {1e3 * parameters.coarse_step:.4f} mV coarse, {1e3 * parameters.fine_step:.4f} mV fine, "
          f"droop {1e3 * parameters.droop:.6f} mV per 400 ns")
    print(f"model: shares up {parameters.share_up_coarse:.5f} and down {parameters.share_down_coarse:.5f} coarse, "
          f"up {parameters.share_up_fine:.6f} and down {parameters.share_down_fine:.6f} fine")
    print("model: calibration gain against its reset value at "
          + ", ".join(f"{cm:.3f} V {ratio:.3f}" for cm, ratio in zip(parameters.gain_cm, parameters.gain_ratio)))


def write_record(path, parameters, run, figures, record):
    """Parameters, figures and the codes of the spectrum record, for plots."""
    data = {
        "parameters": {k: (list(v) if isinstance(v, tuple) else v) for k, v in asdict(parameters).items()},
        "figures": figures,
        "signal_bin": SIGNAL_BIN,
        "record": RECORD,
        "codes": [int(c) for c in run.codes[-record:]],
        "offset_a_v": [float(v) for v in run.offset_a[-record:]],
        "offset_b_v": [float(v) for v in run.offset_b[-record:]],
    }
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def main():
    start = time.process_time()
    env = environment()
    parameters, details = block_parameters(env)
    report(parameters, details, env)

    # Convert the -1 dBFS tone for three records and judge the last one
    count = RECORDS * RECORD
    run = convert(parameters, sine_levels(parameters, count))
    figures = spectrum_figures(run.codes[-RECORD:], SIGNAL_BIN)
    saturated = int(np.count_nonzero(np.isin(run.codes, SATURATED)))
    print(f"model: {count} conversions of the -1 dBFS tone, {saturated} of them at code 0 or 1023")
    print(f"model: figures from the numpy model at {env['corner']}, parameters from the block runs above")
    print(f"sndr_db = {figures['sndr_db']:.3f}")
    print(f"enob = {figures['enob']:.3f}")
    print(f"sfdr_db = {figures['sfdr_db']:.3f}")

    # Hold the loop at one update per 400 ns on a tone that never saturates
    steady = convert(parameters, sine_levels(parameters, 2 * STEADY_UPDATES, amplitude_dbfs=STEADY_DBFS))
    check_steady_run(steady)
    offsets = steady_offsets(steady)
    low, high = working_range(parameters, steady)
    print(f"model: {2 * STEADY_UPDATES} conversions of a {STEADY_DBFS:.0f} dBFS tone, {STEADY_UPDATES} updates "
          "of each comparator")
    print(f"model: steady offset rms {1e3 * offsets[0]:.4f} mV (A), {1e3 * offsets[1]:.4f} mV (B)")
    print(f"model: calibration common mode {low:.4f} to {high:.4f} V over the run")
    figures["steady_offset_mv"] = 1e3 * worst(offsets)
    peak_a, peak_b, peak_difference = steady_peaks(steady)
    print(f"model: steady offset peak {1e3 * peak_a:.4f} mV (A), {1e3 * peak_b:.4f} mV (B), difference peak "
          f"{1e3 * peak_difference:.4f} mV")
    figures["steady_offset_peak_mv"] = 1e3 * worst([peak_a, peak_b])
    figures["steady_difference_peak_mv"] = 1e3 * peak_difference
    print(f"steady_offset_mv = {figures['steady_offset_mv']:.4f}")
    print(f"steady_offset_peak_mv = {figures['steady_offset_peak_mv']:.4f}")
    print(f"steady_difference_peak_mv = {figures['steady_difference_peak_mv']:.4f}")
    write_record(env["run_dir"] / "model.json", parameters, run, figures, RECORD)
    print(f"model: {time.process_time() - start:.1f} s of CPU in this process")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, RuntimeError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

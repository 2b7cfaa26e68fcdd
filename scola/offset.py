"""Comparator offsets from the hold run"""

import argparse
import re
import sys

import numpy as np

from scola.waveforms import read_wrdata

NAMES = ["phase", "ramp", "clk_a", "clk_b", "cmp_a", "cmp_b", "cal_a", "cal_b"]

RESET, RAW, COARSE, FINE, HOLD, RESIDUAL, FORCED, GAIN = range(8)
REQUIRED = {RAW: "raw search", FINE: "fine updates", HOLD: "hold", RESIDUAL: "residual ramp",
            FORCED: "forced coarse updates", GAIN: "gain ramp"}
MIN_RAMP_FIRINGS = 10


def deck_phases(text):
    """Cycle counts (n_) and phase starts (t_) of the hold deck, from its .param lines."""
    values = {}
    for line in text.replace("\n+", " ").splitlines():
        if line.startswith(".param"):
            for name, expression in re.findall(r"(\w+)=\{?([^\s}]+)\}?", line[len(".param"):]):
                if name.startswith(("n_", "t_")):
                    values[name] = int(eval(expression, {"__builtins__": {}}, dict(values)))
    if "t_end" not in values:
        raise ValueError("the deck gives no phase lengths")
    return values


def rising_edges(time, clock):
    """Times at which the clock rises through half of its swing."""
    level = 0.5 * (np.max(clock) + np.min(clock))
    if np.max(clock) - np.min(clock) < 0.5:
        raise ValueError("the clock never switches")
    above = clock > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def firings(time, vectors, side):
    """One row per firing of a comparator: edge time, phase, ramp input, decision, calibration state.

    The decision is read at the capture instant, half a cycle after the clock rises. The
    calibration difference is read half a cycle before the firing and again one and a half
    cycles after it, both in the middle of the comparator's own reset cycle.
    """
    edges = rising_edges(time, vectors[f"clk_{side}"])
    if len(edges) < 3:
        raise ValueError(f"comparator {side.upper()} fires fewer than three times")
    cycle = 0.5 * float(np.median(np.diff(edges)))
    logic_high = np.max(vectors[f"clk_{side}"])

    phase = np.interp(edges + 0.25 * cycle, time, vectors["phase"])
    if np.any(np.abs(phase - np.round(phase)) > 0.1):
        raise ValueError("the phase marker is not an integer at a firing")
    after = edges + 1.5 * cycle
    return {
        "time": edges,
        "cycle": cycle,
        "phase": np.round(phase).astype(int),
        "ramp": np.interp(edges, time, vectors["ramp"]),
        "decision": np.interp(edges + 0.5 * cycle, time, vectors[f"cmp_{side}"]) > 0.5 * logic_high,
        "cal_before": np.interp(edges - 0.5 * cycle, time, vectors[f"cal_{side}"]),
        "cal_after": np.where(after <= time[-1], np.interp(after, time, vectors[f"cal_{side}"]), np.nan),
    }


def flip_point(ramp, decision):
    """Input at which the decisions of a ramp or a search change from low to high.

    The count of low decisions places the threshold, so that a decision that dithers
    near the flip still gives one point between two input values.
    """
    if len(ramp) < MIN_RAMP_FIRINGS:
        raise ValueError(f"a ramp needs at least {MIN_RAMP_FIRINGS} firings, found {len(ramp)}")
    if not np.all(np.isfinite(ramp)):
        raise ValueError("the input is not finite at every firing")
    order = np.argsort(ramp)
    ramp = np.asarray(ramp)[order]
    decision = np.asarray(decision, dtype=bool)[order]
    low = int(np.count_nonzero(~decision))
    if low == 0 or low == len(decision):
        raise ValueError(f"the input from {ramp[0] * 1e3:.3f} to {ramp[-1] * 1e3:.3f} mV has no flip")
    if np.mean(ramp[decision]) <= np.mean(ramp[~decision]):
        raise ValueError("the decisions fall as the input rises")
    return 0.5 * (ramp[low - 1] + ramp[low])


def bracket(ramp, decision):
    """Width of the bracket between the largest input that decided low and the smallest that decided high.

    Decisions that dither near the flip make the two overlap, and the width of the overlap
    is returned instead.
    """
    ramp = np.asarray(ramp)
    decision = np.asarray(decision, dtype=bool)
    if np.all(decision) or not np.any(decision):
        raise ValueError("the decisions never change, so there is no bracket")
    return abs(float(np.min(ramp[decision]) - np.max(ramp[~decision])))


def analyse(rows, side):
    """Offsets, gain and steps of one comparator, in volts."""
    name = side.upper()
    for phase, label in REQUIRED.items():
        if not np.any(rows["phase"] == phase):
            raise ValueError(f"comparator {name} has no firing in the {label}")

    def select(phase):
        return rows["phase"] == phase

    raw = flip_point(rows["ramp"][select(RAW)], rows["decision"][select(RAW)])
    raw_resolution = bracket(rows["ramp"][select(RAW)], rows["decision"][select(RAW)])
    residual = flip_point(rows["ramp"][select(RESIDUAL)], rows["decision"][select(RESIDUAL)])
    shifted = flip_point(rows["ramp"][select(GAIN)], rows["decision"][select(GAIN)])

    # input-referred gain of the calibration difference
    cal_residual = float(np.mean(rows["cal_before"][select(RESIDUAL)]))
    cal_shifted = float(np.mean(rows["cal_before"][select(GAIN)]))
    if abs(cal_shifted - cal_residual) < 1e-5:
        raise ValueError(f"comparator {name}: the forced updates did not move the calibration nodes")
    gain = (shifted - residual) / (cal_shifted - cal_residual)
    forced = int(np.count_nonzero(select(FORCED)))
    if shifted - residual <= 0:
        raise ValueError(f"comparator {name}: forced updates on a high input moved the offset down")

    fine = rows["cal_after"][select(FINE)] - rows["cal_before"][select(FINE)]
    if np.any(np.isnan(fine)):
        raise ValueError(f"comparator {name}: the run ends inside the fine updates")

    # hold from the reset cycle before the first hold firing to the one after the last
    hold = np.nonzero(select(HOLD))[0]
    first, last = hold[0], hold[-1]
    if np.isnan(rows["cal_after"][last]):
        raise ValueError(f"comparator {name}: the run ends inside the hold")
    held = (rows["time"][last] + 1.5 * rows["cycle"]) - (rows["time"][first] - 0.5 * rows["cycle"])
    drift = rows["cal_after"][last] - rows["cal_before"][first]

    coarse_step = (shifted - residual) / forced
    fine_step = abs(gain) * float(np.mean(np.abs(fine)))

    # reach of the updates from reset, at the measured steps
    reach = np.count_nonzero(select(COARSE)) * coarse_step + np.count_nonzero(select(FINE)) * fine_step

    return {
        "raw": raw,
        "raw_resolution": raw_resolution,
        "residual": residual,
        "gain": gain,
        "coarse_step": coarse_step,
        "fine_step": fine_step,
        "reach": reach,
        "droop": gain * drift,
        "hold_time": held,
        "forced": forced,
    }


def report(results):
    """Print the figures in millivolts, A before B wherever both are printed."""
    a, b = results["a"], results["b"]
    for side in (a, b):
        print(f"residual_offset_mv = {abs(side['residual']) * 1e3:.4f}")
    print(f"offset_difference_mv = {abs(a['residual'] - b['residual']) * 1e3:.4f}")
    print(f"raw_offset_mv = {max(abs(a['raw']), abs(b['raw'])) * 1e3:.4f}")
    print(f"raw_signed_a_mv = {a['raw'] * 1e3:.4f}")
    print(f"raw_signed_b_mv = {b['raw'] * 1e3:.4f}")
    print(f"raw_resolution_mv = {max(a['raw_resolution'], b['raw_resolution']) * 1e3:.4f}")
    print(f"droop_mv = {max(abs(a['droop']), abs(b['droop'])) * 1e3:.6f}")
    for side in (a, b):
        print(f"fine_step_mv = {side['fine_step'] * 1e3:.4f}")
    for side in (a, b):
        print(f"coarse_step_mv = {side['coarse_step'] * 1e3:.4f}")
    for side in (a, b):
        print(f"reach_mv = {side['reach'] * 1e3:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata file of the hold run, vectors in the order " + " ".join(NAMES))
    args = parser.parse_args(argv)
    try:
        print(f"offset: reading {args.file}")
        time, vectors = read_wrdata(args.file, NAMES)
        results = {}
        for side in ("a", "b"):
            rows = firings(time, vectors, side)
            results[side] = analyse(rows, side)
            r = results[side]
            print(f"offset: comparator {side.upper()} raw {r['raw'] * 1e3:.4f} mV "
                  f"(bracket {r['raw_resolution'] * 1e3:.4f} mV), residual "
                  f"{r['residual'] * 1e3:.4f} mV, gain {r['gain']:.4f}, {r['forced']} forced updates, "
                  f"hold {r['hold_time'] * 1e9:.1f} ns, droop {r['droop'] * 1e3:.5f} mV")
    except (OSError, ValueError) as error:
        print(f"offset: error: {error}", file=sys.stderr)
        return 1
    report(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())

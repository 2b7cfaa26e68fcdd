"""Offset updates inside the whole converter"""

import sys

import numpy as np

from scola.calibrate import NODES, calibrate
from scola.convert import CYCLES, PERIOD, conversion_start, corner_name, deck, environment, read_codes
from scola.kit import run_ngspice

# A DC level off a code boundary leaves a residue on the plates when the short closes
LEVEL_V = 0.37
CONVERSIONS = 13
# Calibration-node difference added to each comparator's calibrated state: 4.4 to 4.6 mV at the
# input at 0.11 to 0.115 mV per mV of calp - caln (hold bench's coarse steps at tt and ss_cold),
# so that the run's coarse updates end short of the balance
SHIFT_V = 0.04
PROBES = [f"v(xdut.xcore.{node})" for node in NODES]


def shifted(state):
    """Calibrated state moved off its balance, A up and B down."""
    start = dict(state)
    start["calp_a"] += SHIFT_V / 2
    start["caln_a"] -= SHIFT_V / 2
    start["calp_b"] -= SHIFT_V / 2
    start["caln_b"] += SHIFT_V / 2
    return start


def distances(time, difference, balance, comparator):
    """Distance of the calibration difference from its balance before the first update and after each one."""
    first = 0 if comparator == "a" else 1
    points = [conversion_start(first) + 12 * PERIOD]
    points += [conversion_start(index) + (CYCLES + 0.5) * PERIOD for index in range(first, CONVERSIONS, 2)]
    if points[-1] > time[-1]:
        raise ValueError("the run ends before the last update")
    return np.abs(np.interp(points, time, difference) - balance)


def judge(steps):
    """Count the updates that moved away from the balance and the share of the distance left."""
    steps = np.asarray(steps, dtype=float)
    if len(steps) < 2 or steps[0] <= 0:
        raise ValueError("need a nonzero starting distance and at least one update")
    against = int(np.sum(np.diff(steps) > 0))
    return against, float(100 * steps[-1] / steps[0])


def worst(results):
    """Largest count of updates against and largest share left over the comparators' (against, left) pairs."""
    results = list(results)
    if not results:
        raise ValueError("no comparator was judged")
    for against, left in results:
        if not (np.isfinite(left) and left >= 0 and against >= 0):
            raise ValueError(f"unusable result: {against} updates against, {left} % left")
    return max(against for against, _ in results), max(left for _, left in results)


def main():
    root, run_dir, vdd, vcm, header, netlist = environment()

    # Find the balance, then start the converter off it
    state = calibrate(run_dir, header, netlist, vdd, vcm)
    deck_path = run_dir / "loop.sp"
    levels = np.full(CONVERSIONS, LEVEL_V)
    deck_path.write_text(deck(header, netlist, root, vdd, vcm, shifted(state), levels, PROBES, corner_name()))
    print(f"loop: running {deck_path}", flush=True)
    run_ngspice(deck_path, run_dir / "loop.log", timeout=1800)

    # Judge each comparator's updates
    codes, _, time, vectors = read_codes(run_dir / "codes.txt", vdd, NODES)
    print(f"loop: codes {' '.join(str(code) for code in codes)}")
    results = []
    for comparator in ("a", "b"):
        difference = vectors[f"calp_{comparator}"] - vectors[f"caln_{comparator}"]
        balance = state[f"calp_{comparator}"] - state[f"caln_{comparator}"]
        steps = distances(time, difference, balance, comparator)
        print(f"loop: {comparator} distance from balance, mV: " + " ".join(f"{1e3 * s:.2f}" for s in steps))
        results.append(judge(steps))
    worst_against, worst_left = worst(results)
    print(f"loop_updates_against = {worst_against}")
    print(f"loop_offset_left_pct = {worst_left:.1f}")


if __name__ == "__main__":
    sys.exit(main())

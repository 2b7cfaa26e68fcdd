"""Average supply power over a window"""

import argparse
import sys

import numpy as np

from scola.waveforms import read_wrdata


def average_power(time, pairs, start, stop):
    """Mean of the sum of v * (-i) over [start, stop], for (voltage, source current) pairs.

    The current is ngspice's branch current of the source, which is negative while the source delivers.
    """
    if not start < stop:
        raise ValueError("the window must have start before stop")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start}..{stop} lies outside the run {time[0]}..{time[-1]}")
    # Integrate on the solver's own points so that no narrow current spike falls between samples
    inside = time[(time > start) & (time < stop)]
    grid = np.concatenate([[start], inside, [stop]])
    total = np.zeros_like(grid)
    for voltage, current in pairs:
        total += np.interp(grid, time, voltage) * -np.interp(grid, time, current)
    return float(np.trapezoid(total, grid) / (stop - start))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--supplies", nargs="+", required=True, help="names of the supplies, in file order")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    args = parser.parse_args(argv)
    names = [f"{kind}_{supply}" for supply in args.supplies for kind in ("v", "i")]
    time, vectors = read_wrdata(args.file, names)
    for supply in args.supplies:
        watts = average_power(time, [(vectors[f"v_{supply}"], vectors[f"i_{supply}"])], args.start, args.stop)
        print(f"{supply}_uw = {watts * 1e6:.3f}")
    pairs = [(vectors[f"v_{s}"], vectors[f"i_{s}"]) for s in args.supplies]
    print(f"total_uw = {average_power(time, pairs, args.start, args.stop) * 1e6:.3f}")


if __name__ == "__main__":
    sys.exit(main())

"""Controller test vectors from the numpy model"""

import argparse
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from scola.model import Parameters, convert

# Fractions of an LSB in the vector file
SCALE = 256
CONVERSIONS = 260
SEED = 7
LSB_V = 2.4 / 1024
# Ideal steps and raw offsets in 1/SCALE LSB, all even, so that no decision falls on a threshold.
# Both offsets drift by DRIFT each 400 ns, which the loops must follow.
COARSE_UNITS = 64
FINE_UNITS = 16
DRIFT_UNITS = 4
OFFSET_A_UNITS = 640
OFFSET_B_UNITS = -448


def to_units(lsb, odd=False):
    """Value in 1/SCALE LSB, made odd so that a level plus an even offset never lands on a threshold."""
    units = np.rint(np.asarray(lsb, dtype=float) * SCALE).astype(np.int64)
    if odd:
        units = np.where(units % 2 == 0, units + 1, units)
    return units


def input_sequence(count=CONVERSIONS, seed=SEED):
    """Differential levels in LSB: over range, full scale, a ramp through both ends, steps and random levels."""
    rng = np.random.default_rng(seed)
    levels = [600.0, -600.0, 511.6, -511.6, 510.6, -510.6, 0.3, -0.3]
    levels += list(np.linspace(-530.0, 530.0, 60))
    steps = 40
    levels += [300.5 if index % 2 == 0 else -300.5 for index in range(steps)]
    levels += list(rng.uniform(-540.0, 540.0, count - len(levels)))
    return to_units(levels[:count], odd=True) / SCALE


def ideal_parameters():
    """Ideal converter with the test's raw offsets, steps and drift, in volts."""
    volts = LSB_V / SCALE
    return replace(Parameters.ideal(offset_a=OFFSET_A_UNITS * volts, offset_b=OFFSET_B_UNITS * volts,
                                    coarse_step=COARSE_UNITS * volts, fine_step=FINE_UNITS * volts),
                   droop=DRIFT_UNITS * volts)


def word(level, offset_a, offset_b, code, x_is_a, update, coarse):
    """One 128-bit vector word as 32 hex digits."""
    fields = [(int(to_units(level)), 96), (int(to_units(offset_a)), 64), (int(to_units(offset_b)), 32)]
    value = 0
    for field, shift in fields:
        value |= (field & 0xFFFFFFFF) << shift
    if not 0 <= code <= 1023:
        raise ValueError(f"code {code} out of range")
    value |= 1 << 31 | int(coarse) << 15 | int(update) << 14 | int(x_is_a) << 13 | int(code)
    return f"{value:032x}"


def check_units(values, name, even):
    """Fail unless every value is a whole number of 1/SCALE LSB with the required parity."""
    units = np.asarray(values, dtype=float) * SCALE
    if not np.all(np.abs(units - np.rint(units)) < 1e-6):
        raise ValueError(f"{name} is not a whole number of 1/{SCALE} LSB")
    parity = np.rint(units).astype(np.int64) % 2
    if np.any(parity != (0 if even else 1)):
        raise ValueError(f"{name} has a value of the wrong parity, so a decision could fall on a threshold")


def vectors(count=CONVERSIONS, seed=SEED):
    """Vector words of the model's conversions of the test sequence."""
    levels = input_sequence(count, seed)
    run = convert(ideal_parameters(), levels * LSB_V)
    offset_a = run.offset_a / LSB_V
    offset_b = run.offset_b / LSB_V
    check_units(levels, "the input", even=False)
    check_units(offset_a, "A's offset", even=True)
    check_units(offset_b, "B's offset", even=True)
    return [word(*fields) for fields in zip(levels, offset_a, offset_b, run.codes, run.x_is_a, run.updated,
                                            run.coarse)], run


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="hex file for $readmemh")
    args = parser.parse_args(argv)
    try:
        words, run = vectors()
        saturated = int(np.count_nonzero(np.isin(run.codes, (0, 1023))))
        print(f"model_vectors: {len(words)} conversions, {saturated} saturated, "
              f"{int(np.count_nonzero(run.updated & run.coarse))} coarse and "
              f"{int(np.count_nonzero(run.updated & ~run.coarse))} fine updates")
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text("\n".join(words) + "\n")
        print(f"model_vectors: wrote {args.out}")
    except (OSError, ValueError) as error:
        print(f"model_vectors: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

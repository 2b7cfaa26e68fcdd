"""Spurious-free dynamic range of coherent samples"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

# Largest power allowed in each neighbour of the signal bin, relative to the
# signal, before the record counts as not coherent
LEAK_LIMIT = 1e-4


def read_samples(path, count):
    """Read one sample a line, bare or as ngspice prints it (held = 1.2e-01), exactly count of them."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no sample file")

    values = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("held") and "=" in text:
            text = text.split("=", 1)[1].strip()
        try:
            values.append(float(text))
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {text!r}") from None

    samples = np.array(values)
    if samples.size != count:
        raise ValueError(f"{path}: expected {count} samples, found {samples.size}")
    if not np.all(np.isfinite(samples)):
        raise ValueError(f"{path}: a sample is not finite")
    return samples


def one_sided_power(samples):
    """Power in bins 0 to N/2 of an unwindowed FFT, folded so that a full-scale sine reads A^2/2."""
    count = samples.size
    spectrum = np.fft.rfft(samples) / count
    power = np.abs(spectrum) ** 2
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    return power


def sfdr_db(samples, expected_bin):
    """Signal power in expected_bin over the largest other bin (DC excluded), in dB.

    The largest bin must be the expected one, so that a bench driven at another
    frequency, or a spur above the signal, fails instead of being measured.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8:
        raise ValueError("need a one-dimensional record of at least 8 samples")
    if not 1 <= expected_bin < samples.size / 2:
        raise ValueError(f"bin {expected_bin} lies outside 1 to {samples.size // 2 - 1}")

    # Find the signal bin
    power = one_sided_power(samples)
    power[0] = 0.0
    signal_bin = int(np.argmax(power))
    signal = power[signal_bin]
    if signal <= 0:
        raise ValueError("the record holds no signal")

    # Reject a record that leaks into its neighbours
    for neighbour in (signal_bin - 1, signal_bin + 1):
        if 1 <= neighbour < power.size and power[neighbour] > LEAK_LIMIT * signal:
            raise ValueError(
                f"signal in bin {signal_bin} leaks {power[neighbour] / signal:.2e} of its power "
                f"into bin {neighbour}, so the record is not coherent")

    # Require the signal where the bench puts it
    if signal_bin != expected_bin:
        raise ValueError(f"the largest bin is {signal_bin}, not the expected signal bin {expected_bin}")

    # Take the largest spur
    spurs = np.delete(power[1:], signal_bin - 1)
    spur = max(float(np.max(spurs)), signal * 1e-30)
    return float(10 * np.log10(signal / spur)), signal_bin


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", default="sampler_samples.txt",
                        help="sample file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--count", type=int, default=64, help="number of samples expected")
    parser.add_argument("--bin", type=int, default=31, dest="signal_bin",
                        help="bin in which the signal must lie, in cycles per record")
    arguments = parser.parse_args(argv)

    path = Path(arguments.file)
    if not path.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / path

    print(f"spectrum: reading {arguments.count} samples from {path}", file=sys.stderr)
    try:
        samples = read_samples(path, arguments.count)
        sfdr, signal_bin = sfdr_db(samples, arguments.signal_bin)
    except (OSError, ValueError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    print(f"spectrum: signal in bin {signal_bin} of {arguments.count}", file=sys.stderr)
    print(f"sfdr_db = {sfdr:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Datasheet plots"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from scola.model import CODES, Parameters, linearity  # noqa: E402
from scola.offset import COARSE, FINE, NAMES, RESIDUAL, analyse, firings  # noqa: E402
from scola.waveforms import read_wrdata  # noqa: E402

WIDTH_IN = 6.0
HEIGHT_IN = 3.2
DPI = 110
SAMPLE_RATE = 1 / (13 * 15.38e-9)
# Ramp points per code, so that the count of each code varies by under 0.1 LSB
LINEARITY_PER_CODE = 200


def convergence(time, vectors, side):
    """Update index and estimated input offset after each update of one comparator, in mV.

    The offset is referred to the input with the gain that the hold run measures at the
    calibrated point, so the early coarse updates read only roughly.
    """
    rows = firings(time, vectors, side)
    result = analyse(rows, side)
    updating = np.isin(rows["phase"], (COARSE, FINE))
    if not np.any(updating):
        raise ValueError(f"comparator {side.upper()} made no update")
    balance = float(np.mean(rows["cal_before"][rows["phase"] == RESIDUAL]))
    after = rows["cal_after"][updating]
    offset = result["residual"] + result["gain"] * (after - balance)
    return np.arange(1, len(after) + 1), 1e3 * offset, result


def plot_calibration(hold_file, out, label):
    """Estimated offset of A and B after each update of the hold run."""
    print(f"plots: reading {hold_file}")
    time, vectors = read_wrdata(hold_file, NAMES)
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    for side, colour in (("a", "tab:blue"), ("b", "tab:orange")):
        updates, offset, result = convergence(time, vectors, side)
        axes.plot(updates, offset, color=colour, lw=1.0, label=f"comparator {side.upper()}")
        axes.plot([0], [1e3 * result["raw"]], "o", color=colour, ms=4)
    axes.axvline(80.5, color="grey", lw=0.6, ls="--")
    axes.text(82, 0.05, "fine steps", fontsize=8, color="grey", transform=axes.get_xaxis_transform())
    axes.axhline(0, color="black", lw=0.5)
    axes.set_xlabel("update")
    axes.set_ylabel("input offset (mV)")
    axes.set_title(f"Background calibration from the zero state, {label}", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    print(f"plots: wrote {out}")


def read_model(path):
    """Parameters, figures and spectrum codes of one model run."""
    print(f"plots: reading {path}")
    data = json.loads(Path(path).read_text())
    values = {key: tuple(value) if isinstance(value, list) else value for key, value in data["parameters"].items()}
    return Parameters(**values), data


def plot_spectrum(data, out, label):
    """Spectrum of the model's record near Nyquist, in dB against full scale."""
    codes = np.asarray(data["codes"], dtype=float)
    if codes.size != data["record"]:
        raise ValueError(f"the record holds {codes.size} codes, not {data['record']}")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    full_scale = (CODES / 2) ** 2 * (codes.size / 2) ** 2
    spectrum_db = 10 * np.log10(np.maximum(spectrum, 1e-30) / full_scale)
    frequency = np.arange(spectrum.size) * SAMPLE_RATE / codes.size
    figures = data["figures"]
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    axes.plot(frequency[1:] / 1e6, spectrum_db[1:], lw=0.5, color="tab:blue")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-140, 5)
    axes.set_title(f"Model spectrum, {codes.size} samples at -1 dBFS, {label}: SNDR {figures['sndr_db']:.2f} dB, "
                   f"SFDR {figures['sfdr_db']:.1f} dB", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    print(f"plots: wrote {out}")


def plot_linearity(parameters, out, label):
    """DNL and INL of the model's codes 1 to 1022 from a slow ramp."""
    dnl, inl = linearity(parameters, per_code=LINEARITY_PER_CODE)
    codes = np.arange(1, 1 + dnl.size)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(WIDTH_IN, HEIGHT_IN * 1.4), dpi=DPI, sharex=True)
    top.plot(codes, dnl, lw=0.5, color="tab:blue")
    top.set_ylabel("DNL (LSB)")
    top.set_title(f"Model DNL and INL, {label}: DNL {dnl.min():+.3f} to {dnl.max():+.3f}, "
                  f"INL {inl.min():+.3f} to {inl.max():+.3f} LSB", fontsize=8)
    bottom.plot(codes, inl, lw=0.7, color="tab:orange")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    print(f"plots: wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--hold", help="wrdata file of a hold run")
    parser.add_argument("--hold-label", default="extracted core, tt")
    parser.add_argument("--model", help="model.json of a model run")
    parser.add_argument("--model-label", default="model")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        if args.hold:
            plot_calibration(args.hold, out / "calibration.png", args.hold_label)
        if args.model:
            parameters, data = read_model(args.model)
            plot_spectrum(data, out / "model_spectrum.png", args.model_label)
            plot_linearity(parameters, out / "model_linearity.png", args.model_label)
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Hold bench on the converter's top-plate network"""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

from scola.kit import CORNERS
from scola.offset import NAMES, RAW, RESIDUAL, analyse, deck_phases, firings
from scola.waveforms import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
HOLD = ROOT / "benches" / "hold.sp"
SOURCES = ["rip top_p ip2 50", "rin top_n in2 50"]
RAMP = "v(ip2)-v(ip1)-v(in2)+v(in1)"
PLATES = "v(top_p)-v(ip1)-v(top_n)+v(in1)"
EDGE = 0.1e-9
FIGURES = ["raw", "raw_resolution", "residual", "fine_step", "coarse_step"]

# Both windows open 0.05 T after the capture of the firing before, and the sample
# window closes 0.15 T (2.3 ns) ahead of the next firing, as the converter's quiet
# input requires. The boosted gate takes about 2.5 ns to rise at tt and 4 ns at
# ss_cold, so a shorter window leaves the switch nearly off and the plates lag the
# input by cycles.
SAMPLE = (0.55, 0.85)
SHORT_CLOSE = 0.55
SHORT_OPEN = 0.5


def pwl(points, vdd, period):
    """PWL text of a logic control from (cycle time, level) pairs, eight pairs a line."""
    pairs = [f"{time * period:.6g} {level * vdd:.6g}" for time, level in points]
    return "\n+ ".join(" ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8))


def pulse(start, stop, edge):
    """A high pulse from start to stop, in cycles."""
    return [(start, 0.0), (start + edge, 1.0), (stop, 1.0), (stop + edge, 0.0)]


def controls(phases, vdd, period):
    """sample_i and short_i as sar_logic drives them around each firing of the hold run.

    Every firing at cycle k + 1 outside the updates sees an input sampled in cycle k.
    The calibrating firings fire back to back, and sar_logic closes the short half a
    cycle before each and opens it a cycle after, so the short stays closed from half a
    cycle before the first update to the capture of the last.
    """
    edge = EDGE / period
    first, last = phases["t_coarse"], phases["t_hold"] - 1
    sample = [(0.0, 0.0)]
    for cycle in range(phases["t_end"]):
        if not first <= cycle + 1 <= last:
            sample += pulse(cycle + SAMPLE[0], cycle + SAMPLE[1], edge)
    short = [(0.0, 0.0)] + pulse(first - 1 + SHORT_CLOSE, last + SHORT_OPEN, edge)
    return pwl(sample, vdd, period), pwl(short, vdd, period)


def network(vdd, period, phases):
    """Lines that put the converter's top-plate network in place of the bench's 50 ohm sources."""
    sample, short = controls(phases, vdd, period)
    bottom = " ".join(f"b{{side}}_h{bit}" for bit in range(8, -1, -1)) + " " + \
        " ".join(f"b{{side}}_l{bit}" for bit in range(8, -1, -1))
    highs = " ".join(["lo"] * 9)
    lows = " ".join(["hi"] * 9)
    lines = [
        "* converter top-plate network in place of the 50 ohm sources",
        "vdvdd dvdd_src 0 {vdd}",
        "rdvdd dvdd dvdd_src 1",
        "vlo lo_src 0 0",
        "rlo lo lo_src 50",
        "vhi hi_src 0 {vdd}",
        "rhi hi hi_src 50",
        "rip vin_p ip2 50",
        "rin vin_n in2 50",
        "xswitch_p vin_p top_p sample sample_n avdd 0 bootstrap_switch",
        "xswitch_n vin_n top_n sample sample_n avdd 0 bootstrap_switch",
        "xdac_p top_p " + bottom.format(side="p") + " vref 0 cdac",
        "xdac_n top_n " + bottom.format(side="n") + " vref 0 cdac",
        "* reset code: every h half at vref and every l half at vss",
        f"xdrive_p {highs} {lows} " + bottom.format(side="p") + " vref dvdd 0 dac_driver",
        f"xdrive_n {highs} {lows} " + bottom.format(side="n") + " vref dvdd 0 dac_driver",
        "xshort top_p top_n short short_n avdd 0 cal_short",
        "cw_top_p top_p 0 15f",
        "cw_top_n top_n 0 15f",
        f"vsample sample_src 0 pwl({sample})",
        "rsample sample_i sample_src 50",
        f"vshort short_src 0 pwl({short})",
        "rshort short_i short_src 50",
        "xclocks sample_i short_i lo lo lo lo lo lo sample sample_n short short_n",
        "+ unused_clk_a unused_clk_b unused_pump_a unused_pump_b unused_coarse_a unused_coarse_b dvdd 0 clock_driver",
    ]
    return "\n".join(lines)


def deck(vdd, period=15.38e-9):
    """The hold deck with the converter's top-plate network."""
    text = HOLD.read_text()
    for line in SOURCES:
        if text.count(line + "\n") != 1:
            raise ValueError(f"{HOLD}: expected the line '{line}' once")
    for marker in (RAMP, ".save ", ".endc"):
        if text.count(marker) != 1:
            raise ValueError(f"{HOLD}: expected '{marker}' once")
    text = text.replace(SOURCES[1] + "\n", "")
    text = text.replace(SOURCES[0] + "\n", network(vdd, period, deck_phases(text)) + "\n")

    # Read the offsets against the held plates, since the source moves on after each
    # sample. The source ramp goes to plates.txt beside them.
    text = text.replace(RAMP, PLATES)
    text = text.replace(".save ", ".save v(top_p) v(top_n) ")
    text = text.replace(".endc", f"wrdata plates.txt v(clk_a) v(clk_b) {RAMP} {PLATES}\n.endc")
    title, body = text.split("\n", 1)
    return title + " (converter top-plate network)\n" + body


def configuration(deck_path):
    return "\n".join([
        'include = "signoff/scola.toml"',
        "",
        "[[bench]]",
        'name = "hold_network"',
        f'deck = "{deck_path}"',
        'post = "python3 -m scola.offset $SIGNOFF_DIR/hold.txt"',
        'as_printed = ["droop_mv"]',
        "minutes = 120",
        "",
    ])


def run(config, bench, corner, out, span):
    """One nominal run of a bench at one corner; returns each comparator's offsets and steps."""
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0",
               "--at", "vos_inject=0", "--at", f"res_span={span:g}", "--out", str(out), "-j", "1"]
    print("hold_network: " + " ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    waves = sorted(Path(out).glob(f"spec/{bench}/*/hold.txt"))
    if len(waves) != 1:
        raise RuntimeError(f"{bench} at {corner}: expected one hold.txt under {out}, found {len(waves)}")
    time, vectors = read_wrdata(waves[0], NAMES)
    rows = {side: firings(time, vectors, side) for side in ("a", "b")}
    plates = waves[0].with_name("plates.txt")
    if plates.is_file():
        lag(plates, rows, corner)
    return {side: analyse(rows[side], side) for side in ("a", "b")}


def lag(path, rows, corner):
    """Print how far the held plates sit from the source at the firings of the raw search and the residual ramp."""
    time, vectors = read_wrdata(path, ["clk_a", "clk_b", "source", "plates"])
    for side in ("a", "b"):
        for phase, label in ((RAW, "raw search"), (RESIDUAL, "residual ramp")):
            edges = rows[side]["time"][rows[side]["phase"] == phase]
            behind = np.interp(edges, time, vectors["plates"]) - np.interp(edges, time, vectors["source"])
            print(f"hold_network: {corner} {side.upper()} {label}, plates minus source "
                  f"{1e3 * np.mean(behind):+.4f} mV (from {1e3 * np.min(behind):+.4f} to {1e3 * np.max(behind):+.4f})")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,ss_cold")
    parser.add_argument("--out", default="build/hold_network")
    # A res_span of 0.001, a residual ramp of +-0.5 mV, reads each residual to within
    # 0.021 mV (half the ramp's step between two firings of one comparator), well inside
    # the 0.05 mV that decides the comparison. The bench's own ramp reads to 0.083 mV.
    parser.add_argument("--res-span", type=float, default=0.001)
    args = parser.parse_args(argv)
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    failed = False
    for corner in args.corners.split(","):
        deck_path = out / f"hold_network_{corner}.sp"
        deck_path.write_text(deck(CORNERS[corner][1]))
        config = out / f"hold_network_{corner}.toml"
        config.write_text(configuration(deck_path.relative_to(ROOT)))
        try:
            plain = run(config, "hold", corner, out / f"plain_{corner}", args.res_span)
            joined = run(config, "hold_network", corner, out / f"network_{corner}", args.res_span)
        except (RuntimeError, ValueError) as error:
            print(f"hold_network: error: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"hold_network: {corner}, mV with 50 ohm sources, then with the converter's network")
        for side in ("a", "b"):
            for name in FIGURES:
                first, second = 1e3 * plain[side][name], 1e3 * joined[side][name]
                print(f"hold_network: {corner} {side.upper()} {name} {first:.4f} {second:.4f} "
                      f"moved {second - first:+.4f}")
        difference = [1e3 * abs(result["a"]["residual"] - result["b"]["residual"]) for result in (plain, joined)]
        print(f"hold_network: {corner} offset difference {difference[0]:.4f} {difference[1]:.4f} "
              f"moved {difference[1] - difference[0]:+.4f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

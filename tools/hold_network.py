"""Hold bench on the converter's top-plate network"""

import argparse
import subprocess
import sys
from pathlib import Path

from scola.kit import CORNERS
from scola.offset import NAMES, analyse, deck_phases, firings
from scola.waveforms import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
HOLD = ROOT / "benches" / "hold.sp"
SOURCES = ["rip top_p ip2 50", "rin top_n in2 50"]
EDGE = 0.1e-9
FIGURES = ["raw", "residual", "fine_step", "coarse_step"]

# Each cycle is split around its firing at the cycle's start. After the capture at
# 0.5 the plates either track the input through the bootstrapped switches
# (SAMPLE) or are joined by cal_short for the next calibrating firing (SHORT).
SAMPLE = (0.80, 0.95)
SHORT_OPEN = (0.55, 0.75)


def pwl(points, vdd, period):
    """PWL text of a logic control from (cycle time, level) pairs, eight pairs a line."""
    pairs = [f"{time * period:.6g} {level * vdd:.6g}" for time, level in points]
    return "\n+ ".join(" ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8))


def controls(phases, vdd, period):
    """sample_i and short_i: track the input before ordinary firings, join the plates before calibrating ones."""
    edge = EDGE / period
    sample = [(0.0, 1.0)]
    short = [(0.0, 0.0)]
    sample += [(SAMPLE[1], 1.0), (SAMPLE[1] + edge, 0.0)]
    for cycle in range(phases["t_end"]):
        # a calibrating firing at cycle + 1
        if phases["t_coarse"] <= cycle + 1 < phases["t_hold"]:
            if cycle + 1 == phases["t_coarse"]:
                short += [(cycle + SHORT_OPEN[1], 0.0), (cycle + SHORT_OPEN[1] + edge, 1.0)]
            else:
                short += [(cycle + SHORT_OPEN[0], 1.0), (cycle + SHORT_OPEN[0] + edge, 0.0),
                          (cycle + SHORT_OPEN[1], 0.0), (cycle + SHORT_OPEN[1] + edge, 1.0)]
        else:
            if cycle + 1 == phases["t_hold"]:
                short += [(cycle + SHORT_OPEN[0], 1.0), (cycle + SHORT_OPEN[0] + edge, 0.0)]
            if cycle > 0:
                sample += [(cycle + SAMPLE[0], 0.0), (cycle + SAMPLE[0] + edge, 1.0),
                           (cycle + SAMPLE[1], 1.0), (cycle + SAMPLE[1] + edge, 0.0)]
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
    text = text.replace(SOURCES[1] + "\n", "")
    text = text.replace(SOURCES[0] + "\n", network(vdd, period, deck_phases(text)) + "\n")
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


def run(config, bench, corner, out):
    """One nominal run of a bench at one corner; returns each comparator's offsets and steps."""
    # A residual ramp of +-0.5 mV reads offsets to 0.04 mV, finer than the bench's own.
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0",
               "--at", "vos_inject=0", "--at", "res_span=0.002", "--out", str(out), "-j", "1"]
    print("hold_network: " + " ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    waves = sorted(Path(out).glob(f"spec/{bench}/*/hold.txt"))
    if len(waves) != 1:
        raise RuntimeError(f"{bench} at {corner}: expected one hold.txt under {out}, found {len(waves)}")
    time, vectors = read_wrdata(waves[0], NAMES)
    return {side: analyse(firings(time, vectors, side), side) for side in ("a", "b")}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,ss_cold")
    parser.add_argument("--out", default="build/hold_network")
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
            plain = run(config, "hold", corner, out / f"plain_{corner}")
            joined = run(config, "hold_network", corner, out / f"network_{corner}")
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

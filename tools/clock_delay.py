#!/usr/bin/env python3
"""Comparator clock driver delay"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scola.kit import CORNERS, corner_header, run_ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MEASURE = re.compile(r"^(rise_ns|fall_ns|release_ns)\s*=\s*([-+0-9.eE]+)", re.M)


def deck(corner):
    """Clock driver with a comparator on each clock: one firing of A alone, then one released by B."""
    half = CORNERS[corner][1] / 2
    lines = [
        "SCOLA clock driver delay, controller clk_a to the comparator's clock",
        corner_header(corner),
        f".include {ROOT}/circuits/clock_driver.spice",
        f".include {ROOT}/circuits/comparator.spice",
        "",
        "* supplies and idle inputs",
        "vdd dvdd 0 {vdd}",
        "vcm cm 0 {vcm}",
        "vrf vref 0 {vref}",
        "vlow low 0 0",
        "",
        "* A fires alone at 1 ns, then at 21 ns while B's clock falls 0.2 ns late",
        "vclka clk_a_i 0 pulse(0 {vdd} 1n 0.1n 0.1n 7.6n 20n 2)",
        "vclkb clk_b_i 0 pwl(0 0 11n 0 11.1n {vdd} 21.2n {vdd} 21.3n 0)",
        "",
        "xdriver low low clk_a_i clk_b_i low low low low",
        "+ sample sample_n short short_n clk_a clk_b pump_a pump_b coarse_a coarse_b dvdd 0 clock_driver",
        "xcmpa cm cm vref vref clk_a outp_a outn_a dvdd 0 comparator",
        "xcmpb cm cm vref vref clk_b outp_b outn_b dvdd 0 comparator",
        "",
        ".options reltol=1e-4",
        ".control",
        "set num_threads=1",
        "tran 2p 32n",
        f"meas tran rise_ns trig v(clk_a_i) val={half} rise=1 targ v(clk_a) val={half} rise=1",
        f"meas tran fall_ns trig v(clk_a_i) val={half} fall=1 targ v(clk_a) val={half} fall=1",
        f"meas tran release_ns trig v(clk_b_i) val={half} fall=1 targ v(clk_a) val={half} rise=2",
        "let rise_ns = rise_ns * 1e9",
        "let fall_ns = fall_ns * 1e9",
        "let release_ns = release_ns * 1e9",
        "print rise_ns fall_ns release_ns",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--out", default="build/clock_delay")
    args = parser.parse_args()

    # Write and run the deck
    out = Path(args.out) / args.corner
    out.mkdir(parents=True, exist_ok=True)
    deck_path = out / "clock_delay.sp"
    deck_path.write_text(deck(args.corner))
    print(f"clock_delay: running {deck_path}", flush=True)
    text = run_ngspice(deck_path, out / "clock_delay.log")

    # Read both edges
    found = dict(MEASURE.findall(text))
    if set(found) != {"rise_ns", "fall_ns", "release_ns"}:
        print(f"clock_delay: no delay measured, see {out / 'clock_delay.log'}", file=sys.stderr)
        return 1
    for name in ("rise_ns", "fall_ns", "release_ns"):
        print(f"{name} = {float(found[name]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""gm/ID and inverter delay tables"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scola.kit import CORNERS, corner_header, run_ngspice  # noqa: E402

DEVICES = {
    "nfet_01v8_lvt": "n",
    "nfet_01v8": "n",
    "pfet_01v8": "p",
}
LENGTHS = [0.15, 0.3, 0.5, 1.0, 2.0]
WIDTH = 5.0
TABLE_CORNERS = ["tt", "ss_hot", "ff_cold"]
INVERTER_WIDTHS = [0.42, 0.84, 1.68, 3.36]
INVERTER_LOADS_FF = [5, 20, 80, 320]
FIELDS = ["id", "gm", "gds", "cgg"]


def junctions(width):
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * width + 0.58:.4g} ps={2 * width + 0.58:.4g}"


def sweep_deck(device, corner):
    """Write a deck that sweeps Vgs at Vds = vdd/2 for every length."""
    polarity = DEVICES[device]
    vdd = CORNERS[corner][1]
    lines = [f"gm/ID sweep {device} {corner}", corner_header(corner)]
    if polarity == "n":
        lines += [f"vd d 0 {vdd / 2}", "vg g 0 0", "vb b 0 0"]
    else:
        lines += [f"vd d 0 {vdd / 2}", f"vg g 0 {vdd}", f"vb b 0 {vdd}", f"vs s 0 {vdd}"]
    saves = []
    for index, length in enumerate(LENGTHS):
        source = "0" if polarity == "n" else "s"
        lines.append(
            f"x{index} d g {source} b sky130_fd_pr__{device} w={WIDTH} l={length} {junctions(WIDTH)}"
        )
        for field in FIELDS:
            saves.append(f"@m.x{index}.msky130_fd_pr__{device}[{field}]")
    sweep = f"dc vg 0 {vdd} 0.01" if polarity == "n" else f"dc vg {vdd} 0 -0.01"
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(saves) + " v(g)",
        sweep,
        "wrdata sweep.txt v(g) " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_columns(path, count):
    """Read an ngspice wrdata file of count vectors into a (count, points) array."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise ValueError(f"{path}: expected {2 * count} columns, found {data.shape}")
    return data[:, 1::2].T


def gmid_table(device, corner, folder):
    deck = folder / f"sweep_{device}_{corner}.sp"
    deck.write_text(sweep_deck(device, corner))
    run_ngspice(deck, folder / f"sweep_{device}_{corner}.log")
    columns = read_columns(folder / "sweep.txt", 1 + len(LENGTHS) * len(FIELDS))
    vg = columns[0]
    vdd = CORNERS[corner][1]
    vgs = vg if DEVICES[device] == "n" else vdd - vg
    rows = []
    for index, length in enumerate(LENGTHS):
        drain, gm, gds, cgg = np.abs(columns[1 + index * 4: 5 + index * 4])
        keep = drain > 1e-12
        rows.append(np.column_stack([
            np.full(keep.sum(), length),
            vgs[keep],
            drain[keep] / WIDTH,
            gm[keep] / drain[keep],
            gm[keep] / (2 * np.pi * np.maximum(cgg[keep], 1e-18)),
            gm[keep] / np.maximum(gds[keep], 1e-15),
        ]))
    table = np.vstack(rows)
    header = "l_um,vgs_v,id_per_um_a,gm_id_per_v,ft_hz,intrinsic_gain"
    out = folder / f"gmid_{device}_{corner}.csv"
    np.savetxt(out, table, delimiter=",", header=header, comments="", fmt="%.6g")
    return out


def inverter_deck(corner):
    """Write a deck with one loaded inverter for every width and load, driven by one 100 ps ramp."""
    vdd = CORNERS[corner][1]
    lines = [f"inverter delay {corner}", corner_header(corner), f"vdd vdd 0 {vdd}",
             f"vin in 0 pwl(0 0 1n 0 1.1n {vdd} 10n {vdd} 10.1n 0)"]
    measures = []
    for i, width in enumerate(INVERTER_WIDTHS):
        for j, load in enumerate(INVERTER_LOADS_FF):
            node = f"o{i}_{j}"
            lines += [
                f"xp{i}_{j} {node} in vdd vdd sky130_fd_pr__pfet_01v8 w={2 * width} l=0.15 {junctions(2 * width)}",
                f"xn{i}_{j} {node} in 0 0 sky130_fd_pr__nfet_01v8 w={width} l=0.15 {junctions(width)}",
                f"c{i}_{j} {node} 0 {load}f",
            ]
            half = vdd / 2
            measures += [
                f"meas tran fall{i}_{j} trig v(in) val={half} rise=1 targ v({node}) val={half} fall=1",
                f"meas tran rise{i}_{j} trig v(in) val={half} fall=1 targ v({node}) val={half} rise=1",
            ]
    lines += [".control", "set num_threads=1", "tran 2p 20n"] + measures + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def inverter_table(corner, folder):
    deck = folder / f"inverter_{corner}.sp"
    deck.write_text(inverter_deck(corner))
    log = run_ngspice(deck, folder / f"inverter_{corner}.log")
    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=" and words[0].startswith(("fall", "rise")):
            values[words[0]] = float(words[2])
    rows = []
    for i, width in enumerate(INVERTER_WIDTHS):
        for j, load in enumerate(INVERTER_LOADS_FF):
            keys = (f"fall{i}_{j}", f"rise{i}_{j}")
            if any(key not in values for key in keys):
                raise RuntimeError(f"inverter {corner}: measure {keys} found no event")
            rows.append([width, 2 * width, load, values[keys[0]] * 1e12, values[keys[1]] * 1e12])
    out = folder / f"inverter_delay_{corner}.csv"
    np.savetxt(out, np.array(rows), delimiter=",", fmt="%.6g",
               header="wn_um,wp_um,load_ff,fall_ps,rise_ps", comments="")
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--corners", nargs="*", default=TABLE_CORNERS)
    args = parser.parse_args()
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for corner in args.corners:
        for device in DEVICES:
            print(f"gmid: {device} at {corner}", flush=True)
            print(f"  wrote {gmid_table(device, corner, folder)}", flush=True)
        print(f"gmid: inverter delay at {corner}", flush=True)
        print(f"  wrote {inverter_table(corner, folder)}", flush=True)


if __name__ == "__main__":
    main()

"""Calibrated state of the comparator core"""

from pathlib import Path

import numpy as np

from scola.kit import run_ngspice, transient_control
from scola.waveforms import read_wrdata

PERIOD = 15.38e-9
RESET_CYCLES = 8
# The converter benches run the nominal sample, whose raw offset of about 1 mV
# balances well inside 40 coarse updates, so the pre-run stops at 100.
UPDATES = 100
COARSE_UPDATES = 40
# Only the final node voltages are kept, so the steps may grow to 2 ns between
# firings. The short residue of the converter decks needs their 100 ps ceiling.
CEILING = "2n"
NODES = ["calp_a", "caln_a", "calp_b", "caln_b"]


def core_sources(vdd, first_a, updates, coarse):
    """Clock, pump, coarse and reset sources of cmp_core through 50 ohm, A firing first at first_a.

    Each comparator takes updates pump pulses, coarse of them with its coarse flag high. Each
    flag falls a quarter cycle before its own comparator's first fine firing, between its own
    pulses, as the controller moves it. Reset is released one cycle before first_a.
    """
    edge = 100e-12
    first_b = first_a + PERIOD

    def pulses(name, delay, width, count=0):
        repeat = f" {count}" if count else ""
        return (f"v{name} {name}_source 0 pulse(0 {vdd} {delay:.6g} {edge:.6g} {edge:.6g} "
                f"{width:.6g} {2 * PERIOD:.6g}{repeat})")

    lines = [
        "* comparator clocks, A on even cycles and B on odd ones",
        pulses("clk_a", first_a, PERIOD - edge),
        pulses("clk_b", first_b, PERIOD - edge),
        "",
        "* pump steps in the second half of each firing",
        pulses("pump_a", first_a + PERIOD / 2, PERIOD / 2 - edge, updates),
        pulses("pump_b", first_b + PERIOD / 2, PERIOD / 2 - edge, updates),
        "",
        "* coarse steps for the first updates, reset released on a clock edge",
    ]
    for side, first in (("a", first_a), ("b", first_b)):
        end = first + (2 * coarse - 0.25) * PERIOD
        lines.append(f"vcoarse_{side} coarse_{side}_source 0 pwl(0 {vdd} {end:.6g} {vdd} {end + edge:.6g} 0)")
    lines.append(f"vrst rst_source 0 pwl(0 0 {first_a - PERIOD:.6g} 0 {first_a - PERIOD + edge:.6g} {vdd})")
    for name in ("clk_a", "clk_b", "pump_a", "pump_b", "coarse_a", "coarse_b"):
        lines.append(f"r{name} {name}_source {name} 50")
    lines.append("rrst_n rst_source rst_n 50")
    return lines


def calibration_deck(header, netlist, vdd, vcm, updates=UPDATES):
    """Deck of cmp_core on a zero input: reset, then the updates of both comparators at the bit clock."""
    stop = (RESET_CYCLES + 2 * updates + 2) * PERIOD
    first_a = RESET_CYCLES * PERIOD
    lines = [
        "SCOLA comparator core calibration from reset",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies through 1 ohm, reference through 10 ohm",
        f"vavdd avdd_source 0 {vdd}",
        "ravdd avdd_source avdd 1",
        "vvref vref_source 0 {vref}",
        "rvref vref_source vref 10",
        "",
        "* both inputs at the common mode through 50 ohm",
        f"vcm cm 0 {vcm}",
        "rtop_p cm top_p 50",
        "rtop_n cm top_n 50",
        "",
    ]
    lines += core_sources(vdd, first_a, updates, COARSE_UPDATES)
    lines += [
        "",
        "xcore top_p top_n clk_a clk_b pump_a pump_b coarse_a coarse_b rst_n cmp_a cmp_b vref avdd 0 cmp_core",
        "",
        "* calibration nodes start at ground",
        ".ic " + " ".join(f"v(xcore.{node})=0" for node in NODES),
        "",
    ]
    lines += transient_control(" ".join(f"v(xcore.{node})" for node in NODES), stop, "calibration.txt",
                               CEILING)
    return "\n".join(lines) + "\n"


def read_state(path):
    """Final voltage of each calibration node."""
    _, vectors = read_wrdata(path, NODES)
    return {node: float(vectors[node][-1]) for node in NODES}


def calibrate(run_dir, header, netlist, vdd, vcm):
    """Run the calibration deck in run_dir and return the calibrated node voltages."""
    run_dir = Path(run_dir)
    deck_path = run_dir / "calibration.sp"
    deck_path.write_text(calibration_deck(header, netlist, vdd, vcm))
    print(f"calibrate: running {deck_path}", flush=True)
    run_ngspice(deck_path, run_dir / "calibration.log", timeout=1800)
    state = read_state(run_dir / "calibration.txt")
    if not all(np.isfinite(value) and 0 < value < vdd for value in state.values()):
        raise RuntimeError(f"calibration nodes out of range: {state}")
    for node, value in state.items():
        print(f"calibrate: {node} {value:.5f} V")
    return state


def update_readings(time, vectors, side, first, updates):
    """Instants, calp and caln of one comparator before each update and after the last.

    Each is read in the middle of the comparator's reset cycle, half a cycle before
    its firing, because every firing kicks the nodes by about 1 mV.
    """
    instants = first - 0.5 * PERIOD + 2 * PERIOD * np.arange(updates + 1)
    if instants[-1] > time[-1]:
        raise ValueError("the run ends before its last update")
    return (instants, np.interp(instants, time, vectors[f"calp_{side}"]),
            np.interp(instants, time, vectors[f"caln_{side}"]))


def update_steps(path, updates=UPDATES):
    """Change of calp - caln at each update of A and B in the calibration run, in volts.

    The first COARSE_UPDATES are coarse steps.
    """
    time, vectors = read_wrdata(path, NODES)
    steps = {}
    for side, first in (("a", RESET_CYCLES * PERIOD), ("b", (RESET_CYCLES + 1) * PERIOD)):
        _, positive, negative = update_readings(time, vectors, side, first, updates)
        steps[side] = np.diff(positive - negative)
    return steps

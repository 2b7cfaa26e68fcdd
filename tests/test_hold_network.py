"""Tests of the hold deck on the converter's top-plate network"""

import importlib.util
import re
from pathlib import Path

import numpy as np

from scola.offset import deck_phases

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("hold_network", ROOT / "tools" / "hold_network.py")
hold_network = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hold_network)

PERIOD = 15.38e-9
VDD = 1.8


def windows(text):
    """High intervals of a PWL control, in bit cycles."""
    values = [float(value) for value in re.findall(r"[-+0-9.e]+", text.replace("+", " "))]
    time = np.array(values[0::2]) / PERIOD
    level = np.array(values[1::2]) > VDD / 2
    rises = time[1:][~level[:-1] & level[1:]]
    falls = time[1:][level[:-1] & ~level[1:]]
    return list(zip(rises, falls))


def phases():
    return deck_phases(hold_network.HOLD.read_text())


def test_sample_closes_before_every_ordinary_firing():
    print("checking each sample window against the firing that follows it")
    cycles = phases()
    sample, _ = hold_network.controls(cycles, VDD, PERIOD)
    opened = windows(sample)
    ordinary = [k for k in range(1, cycles["t_end"] + 1) if not cycles["t_coarse"] <= k < cycles["t_hold"]]
    assert len(opened) == len(ordinary)
    for (rise, fall), firing in zip(opened, ordinary):
        assert rise >= firing - 0.5
        assert (firing - fall) * PERIOD >= 2e-9
        assert (fall - rise) * PERIOD >= 4e-9


def test_short_spans_every_calibrating_firing_and_never_meets_sample():
    print("checking the short against the calibrating firings and the sample windows")
    cycles = phases()
    sample, short = hold_network.controls(cycles, VDD, PERIOD)
    closed = windows(short)
    assert len(closed) == 1
    start, stop = closed[0]
    assert start <= cycles["t_coarse"] - 0.5 + 0.1
    assert stop >= cycles["t_hold"] - 1 + 0.5
    for rise, fall in windows(sample):
        assert fall < start or rise > stop


def test_deck_reads_the_plates_and_keeps_the_source_ramp():
    print("checking the network deck's written vectors")
    text = hold_network.deck(VDD)
    assert "rip top_p ip2 50" not in text and "rin top_n in2 50" not in text
    hold = next(line for line in text.splitlines() if line.startswith("wrdata hold.txt"))
    assert hold_network.PLATES in hold and hold_network.RAMP not in hold
    plates = next(line for line in text.splitlines() if line.startswith("wrdata plates.txt"))
    assert hold_network.RAMP in plates and hold_network.PLATES in plates


def test_behavioural_sources_stay_ahead_of_the_source_resistors():
    print("checking the terminals of the raw search's behavioural sources in both decks")
    stimulus = {"0", "ip1", "ips", "in1", "ins", "search", "search_a", "search_b"}
    for text in (hold_network.HOLD.read_text(), hold_network.deck(VDD)):
        sources = [line.split() for line in text.splitlines() if line[:1].lower() == "b"]
        assert len(sources) == 5
        for fields in sources:
            assert {fields[1], fields[2]} <= stimulus

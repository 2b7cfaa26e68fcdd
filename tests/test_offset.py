"""Tests of the offsets read from the hold run"""

import re
from pathlib import Path

import numpy as np
import pytest

from scola.offset import NAMES, analyse, bracket, deck_phases, firings, flip_point, main

TBIT = 15.38e-9
POINTS = 8          # samples a bit cycle
VDD = 1.8
DECK = Path(__file__).resolve().parent.parent / "benches" / "hold.sp"
PHASES = ["n_reset", "n_raw", "n_coarse", "n_fine", "n_hold", "n_residual", "n_forced", "n_gain"]


def deck_parameters():
    """The hold deck's cycle counts and phase starts, in bit cycles."""
    return dict(deck_phases(DECK.read_text()), tbit=1.0, vdd=1.0)


def deck_pulses(source):
    """Start, period and count, in bit cycles, of one pulse source of the hold deck."""
    line = next(line for line in DECK.read_text().splitlines() if line.startswith(source + " "))
    fields = re.search(r"pulse\((.*)\)", line).group(1).split()
    values = deck_parameters()

    def evaluate(field):
        return eval(field.strip("{}"), {}, dict(values))

    return evaluate(fields[2]), evaluate(fields[6]), evaluate(fields[7])


class Comparator:
    """A comparator whose threshold is offset + gain * calibration difference."""

    def __init__(self, offset, gain, cal, frozen=False, step_scale=1.0, search_ratio=0.7):
        self.offset, self.gain, self.cal, self.frozen = offset, gain, cal, frozen
        self.step_scale = step_scale
        self.search_ratio = search_ratio
        self.search, self.search_step = 0.0, 0.012

    def threshold(self):
        return self.offset + self.gain * self.cal


def synthetic_run(a, b, drift=0.0, flip_sign=False):
    """wrdata columns of a hold run: the phases of the bench, each comparator firing every other cycle.

    The phase lengths are the deck's own. In the raw phase each comparator's decisions
    drive its own search of the input, which starts at zero with a 12 mV step. In the
    update phases the calibration moves each comparator's threshold towards zero, and in
    the forced phase it moves it up by a fixed step.
    """
    parameters = deck_parameters()
    lengths = [int(parameters[name]) for name in PHASES]
    starts = np.concatenate([[0], np.cumsum(lengths)])
    cycles = int(starts[-1])
    time = np.arange(cycles * POINTS) * TBIT / POINTS
    phase = np.zeros_like(time)
    ramp = np.zeros_like(time)
    clocks = {"a": np.zeros_like(time), "b": np.zeros_like(time)}
    outs = {"a": np.zeros_like(time), "b": np.zeros_like(time)}
    cals = {"a": np.zeros_like(time), "b": np.zeros_like(time)}
    comparators = {"a": a, "b": b}
    for cycle in range(cycles):
        index = int(np.searchsorted(starts, cycle, side="right")) - 1
        span = slice(cycle * POINTS, (cycle + 1) * POINTS)
        phase[span] = index
        into = (cycle - starts[index]) / lengths[index]
        side = "a" if cycle % 2 == 0 else "b"
        comp = comparators[side]
        if index == 1:
            # step the search a quarter cycle before the edge, as the deck does
            ramp[cycle * POINTS - POINTS // 4:(cycle + 1) * POINTS - POINTS // 4] = comp.search
        elif index == 5:
            ramp[span] = -0.002 + 0.004 * into
        elif index == 7:
            ramp[span] = -0.0005 + 0.01 * into
        clocks[side][span] = VDD
        decision = ramp[cycle * POINTS] > comp.threshold()
        if flip_sign:
            decision = not decision
        if index == 1:
            comp.search += -comp.search_step if decision else comp.search_step
            comp.search_step *= comp.search_ratio
        # the decision appears a little after the edge and holds for two cycles
        start = cycle * POINTS + 1
        outs[side][start:start + 2 * POINTS] = VDD if decision else 0.0
        # updates in the second half of the firing cycle
        if index in (2, 3) and not comp.frozen:
            step = (0.0004 if index == 2 else 0.0001) * comp.step_scale
            comp.cal += (step if decision else -step) / comp.gain
        elif index == 6:
            comp.cal += 0.0004 * comp.step_scale / comp.gain
        elif index == 4:
            comp.cal += drift * 2 / (26 * comp.gain)
        for key in ("a", "b"):
            cals[key][cycle * POINTS + POINTS // 2:] = comparators[key].cal

    return time, [phase, ramp, clocks["a"], clocks["b"], outs["a"], outs["b"], cals["a"], cals["b"]]


def write_run(path, time, vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def figures(text):
    values = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values.setdefault(name, []).append(float(value))
    return values


def test_flip_point_is_between_the_last_low_and_first_high():
    ramp = np.linspace(-1e-3, 1e-3, 21)
    assert flip_point(ramp, ramp > 0.25e-3) == pytest.approx(0.25e-3)


def test_flip_point_refuses_a_falling_decision():
    ramp = np.linspace(-1e-3, 1e-3, 21)
    with pytest.raises(ValueError):
        flip_point(ramp, ramp < 0.25e-3)


def test_flip_point_refuses_a_ramp_with_no_flip():
    ramp = np.linspace(-1e-3, 1e-3, 21)
    with pytest.raises(ValueError):
        flip_point(ramp, ramp > 5e-3)


def test_bracket_of_a_search_is_read():
    print("reading a ten-firing search that closes on 5.3 mV")
    search = np.array([0, 8, 4, 6, 5, 5.5, 5.25, 5.375, 5.3125, 5.28125]) * 1e-3
    decision = search > 5.3e-3
    assert flip_point(search, decision) == pytest.approx(5.296875e-3, abs=1e-9)
    assert bracket(search, decision) == pytest.approx(0.03125e-3, rel=1e-6)


def test_bracket_of_dithering_decisions_is_their_overlap():
    print("reading a search whose decisions dither across 3 mV")
    search = np.array([-4, -3, -2, -1, 0, 1, 2, 3, 4, 5]) * 1e-3
    decision = np.array([0, 0, 0, 1, 0, 1, 0, 1, 1, 1], dtype=bool)
    assert bracket(search, decision) == pytest.approx(3e-3, rel=1e-6)


def test_bracket_refuses_a_search_with_no_flip():
    print("checking that a search with every decision low has no bracket")
    search = np.linspace(0, 39e-3, 20)
    with pytest.raises(ValueError):
        bracket(search, np.zeros(20, dtype=bool))


def test_flip_point_refuses_an_input_that_is_not_finite():
    print("checking that a search with a missing input point fails")
    search = np.linspace(-10e-3, 10e-3, 20)
    decision = search > 1e-3
    search[7] = np.nan
    with pytest.raises(ValueError):
        flip_point(search, decision)


@pytest.mark.parametrize("first, second", [(6e-3, -3e-3), (-3e-3, 6e-3)])
def test_raw_offset_is_the_larger_of_both_orders(tmp_path, capsys, first, second):
    print(f"searching raw offsets of {first * 1e3:+.1f} and {second * 1e3:+.1f} mV")
    time, vectors = synthetic_run(Comparator(first, -0.2, 0.0), Comparator(second, -0.2, 0.0))
    write_run(tmp_path / "hold.txt", time, vectors)
    assert main([str(tmp_path / "hold.txt")]) == 0
    values = figures(capsys.readouterr().out)
    # the search of 20 firings at a ratio of 0.7 ends on a 0.02 mV step
    assert values["raw_offset_mv"][0] == pytest.approx(6.0, abs=0.05)
    assert values["raw_signed_a_mv"] == [pytest.approx(first * 1e3, abs=0.05)]
    assert values["raw_signed_b_mv"] == [pytest.approx(second * 1e3, abs=0.05)]
    assert 0 < values["raw_resolution_mv"][0] < 0.1
    # the calibration brings each within a fine step of zero
    for residual in values["residual_offset_mv"]:
        assert residual < 0.2
    assert len(values["residual_offset_mv"]) == 2


def analysed(time, vectors, side):
    """Figures of one comparator from synthetic wrdata columns."""
    return analyse(firings(time, dict(zip(NAMES, vectors)), side), side)


@pytest.mark.parametrize("offset", [-30e-3, -17.3e-3, 0.2e-3, 11.7e-3, 30e-3])
def test_raw_search_recovers_a_known_offset(offset):
    print(f"searching a raw offset of {offset * 1e3:+.2f} mV")
    time, vectors = synthetic_run(Comparator(offset, -0.2, 0.0), Comparator(-offset, -0.2, 0.0))
    for side, expected in (("a", offset), ("b", -offset)):
        result = analysed(time, vectors, side)
        assert result["raw"] == pytest.approx(expected, abs=0.05e-3)
        assert abs(result["raw"] - expected) <= 0.5 * result["raw_resolution"] + 1e-12
        assert result["raw_resolution"] < 0.1e-3


@pytest.mark.parametrize("ratio_a, ratio_b", [(0.7, 0.8), (0.8, 0.7)])
def test_raw_resolution_is_the_wider_bracket_of_both_orders(tmp_path, capsys, ratio_a, ratio_b):
    print(f"searching with ratios {ratio_a} for A and {ratio_b} for B")
    a = Comparator(4.1e-3, -0.2, 0.0, search_ratio=ratio_a)
    b = Comparator(-2.3e-3, -0.2, 0.0, search_ratio=ratio_b)
    time, vectors = synthetic_run(a, b)
    write_run(tmp_path / "hold.txt", time, vectors)
    assert main([str(tmp_path / "hold.txt")]) == 0
    values = figures(capsys.readouterr().out)
    widths = {side: analysed(time, vectors, side)["raw_resolution"] for side in ("a", "b")}
    # the 0.8 search ends on a step about ten times the 0.7 one's
    coarse, fine = ("a", "b") if ratio_a > ratio_b else ("b", "a")
    assert widths[coarse] > 3 * widths[fine]
    assert values["raw_resolution_mv"] == [pytest.approx(widths[coarse] * 1e3, abs=1e-4)]


def test_raw_search_beyond_its_range_fails(tmp_path, capsys):
    print("searching a raw offset of +45 mV, beyond the search's reach")
    time, vectors = synthetic_run(Comparator(45e-3, -0.2, 0.0), Comparator(-1e-3, -0.2, 0.0))
    write_run(tmp_path / "hold.txt", time, vectors)
    assert main([str(tmp_path / "hold.txt")]) == 1
    assert "no flip" in capsys.readouterr().err


def test_raw_search_with_a_stuck_input_fails(tmp_path):
    print("checking a run whose raw input never leaves zero")
    time, vectors = synthetic_run(Comparator(3e-3, -0.2, 0.0), Comparator(-1e-3, -0.2, 0.0))
    raw = vectors[0] == 1
    vectors[1][raw] = 0.0
    vectors[4][raw] = np.where(np.arange(np.count_nonzero(raw)) % 16 < 8, VDD, 0.0)
    write_run(tmp_path / "hold.txt", time, vectors)
    assert main([str(tmp_path / "hold.txt")]) == 1


def test_run_without_a_raw_phase_fails(tmp_path, capsys):
    print("checking a run whose phase marker skips the raw search")
    time, vectors = synthetic_run(Comparator(3e-3, -0.2, 0.0), Comparator(-1e-3, -0.2, 0.0))
    vectors[0][vectors[0] == 1] = 0
    write_run(tmp_path / "hold.txt", time, vectors)
    assert main([str(tmp_path / "hold.txt")]) == 1
    assert "raw search" in capsys.readouterr().err


def test_residual_and_difference_come_from_each_side(tmp_path, capsys):
    # B's pump makes no update: it keeps its -1.5 mV
    b = Comparator(-1.5e-3, -0.2, 0.0, frozen=True)
    time, vectors = synthetic_run(Comparator(2e-3, -0.2, 0.0), b)
    write_run(tmp_path / "hold.txt", time, vectors)
    main([str(tmp_path / "hold.txt")])
    values = figures(capsys.readouterr().out)
    residual_a, residual_b = values["residual_offset_mv"]
    assert residual_a < 0.2
    assert residual_b == pytest.approx(1.5, abs=0.05)
    assert values["offset_difference_mv"][0] == pytest.approx(residual_a + 1.5, abs=0.25)


def test_difference_of_a_same_sign_pair_is_their_distance(tmp_path, capsys):
    # both pumps make no update: A keeps +1.5 mV and B +0.5 mV
    a = Comparator(1.5e-3, -0.2, 0.0, frozen=True)
    b = Comparator(0.5e-3, -0.2, 0.0, frozen=True)
    time, vectors = synthetic_run(a, b)
    write_run(tmp_path / "hold.txt", time, vectors)
    assert main([str(tmp_path / "hold.txt")]) == 0
    values = figures(capsys.readouterr().out)
    assert values["residual_offset_mv"][0] == pytest.approx(1.5, abs=0.1)
    assert values["residual_offset_mv"][1] == pytest.approx(0.5, abs=0.1)
    assert values["offset_difference_mv"][0] == pytest.approx(1.0, abs=0.15)


def test_forced_updates_are_counted_and_the_coarse_step_read(tmp_path):
    time, vectors = synthetic_run(Comparator(1e-3, -0.2, 0.0), Comparator(-1e-3, -0.2, 0.0))
    result = analysed(time, vectors, "b")
    assert result["forced"] == deck_parameters()["n_forced"] // 2
    assert result["coarse_step"] == pytest.approx(0.4e-3, rel=0.1)


@pytest.mark.parametrize("source, side", [("vpa2", 0), ("vpb2", 1)])
def test_forced_pulses_of_the_deck_fall_inside_the_forced_phase(source, side):
    values = deck_parameters()
    start, period, count = deck_pulses(source)
    pulses = start + period * np.arange(count)
    assert count == values["n_forced"] / 2
    assert np.all(pulses > values["t_forced"])
    assert np.all(pulses + 0.5 <= values["t_gain"])
    # each pulse lies in the second half of its own comparator's firing cycle
    assert np.all((np.floor(pulses) - values["t_forced"]) % 2 == side)


@pytest.mark.parametrize("source, side", [("vpa1", 0), ("vpb1", 1)])
def test_deck_makes_200_updates_of_each_comparator(source, side):
    values = deck_parameters()
    start, period, count = deck_pulses(source)
    pulses = start + period * np.arange(count)
    assert count == 200
    assert np.all(pulses > values["t_coarse"]) and np.all(pulses + 0.5 <= values["t_hold"])
    assert np.count_nonzero(pulses < values["t_fine"]) == 80


@pytest.mark.parametrize("scale_a, scale_b", [(1.0, 0.5), (0.5, 1.0)])
def test_reach_is_each_comparators_own(tmp_path, capsys, scale_a, scale_b):
    a = Comparator(1e-3, -0.2, 0.0, step_scale=scale_a)
    b = Comparator(-1e-3, -0.2, 0.0, step_scale=scale_b)
    time, vectors = synthetic_run(a, b)
    write_run(tmp_path / "hold.txt", time, vectors)
    assert main([str(tmp_path / "hold.txt")]) == 0
    values = figures(capsys.readouterr().out)
    # 80 coarse updates of 0.4 mV and 120 fine ones of 0.1 mV at full scale
    assert values["reach_mv"][0] == pytest.approx(44 * scale_a, rel=0.1)
    assert values["reach_mv"][1] == pytest.approx(44 * scale_b, rel=0.1)


def test_droop_over_the_hold_is_read(tmp_path, capsys):
    time, vectors = synthetic_run(Comparator(1e-3, -0.2, 0.0), Comparator(-1e-3, -0.2, 0.0), drift=0.05e-3)
    write_run(tmp_path / "hold.txt", time, vectors)
    main([str(tmp_path / "hold.txt")])
    values = figures(capsys.readouterr().out)
    assert values["droop_mv"][0] == pytest.approx(0.05, rel=0.2)


def test_gain_has_the_sign_of_the_calibration_pair():
    time, vectors = synthetic_run(Comparator(1e-3, -0.2, 0.0), Comparator(-1e-3, -0.2, 0.0))
    result = analysed(time, vectors, "a")
    assert result["gain"] == pytest.approx(-0.2, rel=0.2)


def test_inverted_decisions_fail(tmp_path):
    time, vectors = synthetic_run(Comparator(1e-3, -0.2, 0.0), Comparator(-1e-3, -0.2, 0.0), flip_sign=True)
    write_run(tmp_path / "hold.txt", time, vectors)
    assert main([str(tmp_path / "hold.txt")]) == 1


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "hold.txt")]) == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "hold.txt").write_text("0 1 2\nnot numbers\n")
    assert main([str(tmp_path / "hold.txt")]) == 1


def test_run_cut_short_fails(tmp_path):
    time, vectors = synthetic_run(Comparator(1e-3, -0.2, 0.0), Comparator(-1e-3, -0.2, 0.0))
    keep = time < (deck_parameters()["t_hold"] + 10) * TBIT
    write_run(tmp_path / "hold.txt", time[keep], [v[keep] for v in vectors])
    assert main([str(tmp_path / "hold.txt")]) == 1


def test_deck_phases_follow_their_lengths():
    values = deck_phases(".param n_a=8 n_b=40\n.param t_b={n_a} t_end={t_b+n_b}\n")
    assert values == {"n_a": 8, "n_b": 40, "t_b": 8, "t_end": 48}


def test_deck_phases_refuse_a_deck_without_them():
    with pytest.raises(ValueError):
        deck_phases("* no phases\n.param tbit=15.38n\n")

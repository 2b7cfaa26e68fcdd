"""Tests of the offsets read from the hold run"""

import numpy as np
import pytest

from scola.offset import analyse, firings, flip_point, main

TBIT = 15.38e-9
POINTS = 8          # samples a bit cycle
VDD = 1.8


class Comparator:
    """A comparator whose threshold is offset + gain * calibration difference."""

    def __init__(self, offset, gain, cal, frozen=False):
        self.offset, self.gain, self.cal, self.frozen = offset, gain, cal, frozen

    def threshold(self):
        return self.offset + self.gain * self.cal


def synthetic_run(a, b, drift=0.0, flip_sign=False):
    """wrdata columns of a hold run: the phases of the bench, each comparator firing every other cycle.

    Phase lengths in cycles: reset 8, raw ramp 120, coarse 160, fine 240, hold 26, residual ramp 120,
    forced coarse 16, gain ramp 80. In the update phases the calibration moves each comparator's
    threshold towards zero; in the forced phase it moves it up by a fixed step.
    """
    lengths = [8, 120, 160, 240, 26, 120, 16, 80]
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
        if index == 1:
            ramp[span] = -0.02 + 0.04 * into
        elif index == 5:
            ramp[span] = -0.002 + 0.004 * into
        elif index == 7:
            ramp[span] = -0.0005 + 0.01 * into
        side = "a" if cycle % 2 == 0 else "b"
        comp = comparators[side]
        clocks[side][span] = VDD
        decision = ramp[cycle * POINTS] > comp.threshold()
        if flip_sign:
            decision = not decision
        # the decision appears a little after the edge and holds for two cycles
        start = cycle * POINTS + 1
        outs[side][start:start + 2 * POINTS] = VDD if decision else 0.0
        # updates in the second half of the firing cycle
        if index in (2, 3) and not comp.frozen:
            step = 0.0004 if index == 2 else 0.0001
            comp.cal += (step if decision else -step) / comp.gain
        elif index == 6:
            comp.cal += 0.0004 / comp.gain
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


@pytest.mark.parametrize("first, second", [(6e-3, -3e-3), (-3e-3, 6e-3)])
def test_raw_offset_is_the_larger_of_both_orders(tmp_path, capsys, first, second):
    time, vectors = synthetic_run(Comparator(first, -0.2, 0.0), Comparator(second, -0.2, 0.0))
    write_run(tmp_path / "hold.txt", time, vectors)
    assert main([str(tmp_path / "hold.txt")]) == 0
    values = figures(capsys.readouterr().out)
    # the raw ramp steps by 0.67 mV a firing of one comparator
    assert values["raw_offset_mv"][0] == pytest.approx(6.0, abs=0.7)
    # the calibration brings each within a fine step of zero
    for residual in values["residual_offset_mv"]:
        assert residual < 0.2
    assert len(values["residual_offset_mv"]) == 2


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


def test_droop_over_the_hold_is_read(tmp_path, capsys):
    time, vectors = synthetic_run(Comparator(1e-3, -0.2, 0.0), Comparator(-1e-3, -0.2, 0.0), drift=0.05e-3)
    write_run(tmp_path / "hold.txt", time, vectors)
    main([str(tmp_path / "hold.txt")])
    values = figures(capsys.readouterr().out)
    assert values["droop_mv"][0] == pytest.approx(0.05, rel=0.2)


def test_gain_has_the_sign_of_the_calibration_pair():
    time, vectors = synthetic_run(Comparator(1e-3, -0.2, 0.0), Comparator(-1e-3, -0.2, 0.0))
    names = ["phase", "ramp", "clk_a", "clk_b", "cmp_a", "cmp_b", "cal_a", "cal_b"]
    rows = firings(time, dict(zip(names, vectors)), "a")
    result = analyse(rows, "a")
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
    keep = time < 600 * TBIT
    write_run(tmp_path / "hold.txt", time[keep], [v[keep] for v in vectors])
    assert main([str(tmp_path / "hold.txt")]) == 1

"""Tests of the in-converter update check"""

import numpy as np
import pytest

from scola import loop
from scola.calibrate import read_state
from scola.convert import CYCLES, PERIOD, conversion_start


def test_steady_approach_has_no_update_against():
    against, left = loop.judge([5.0, 4.5, 4.0, 3.5])
    assert against == 0
    assert left == pytest.approx(70.0)


def test_update_away_is_counted_in_either_place():
    assert loop.judge([5.0, 5.5, 5.0])[0] == 1
    assert loop.judge([5.0, 4.5, 5.0])[0] == 1


def test_zero_start_fails():
    with pytest.raises(ValueError):
        loop.judge([0.0, 0.1])


def test_distances_read_each_comparator_at_its_own_updates():
    # a staircase that falls 1 mV at the end of every conversion, balance at zero
    time = np.linspace(0, conversion_start(loop.CONVERSIONS) + PERIOD, 20001)
    difference = 0.02 - 1e-3 * np.floor((time - conversion_start(0)) / (CYCLES * PERIOD) + 1e-9).clip(0)
    steps_a = loop.distances(time, difference, 0.0, "a")
    steps_b = loop.distances(time, difference, 0.0, "b")
    assert steps_a[0] == pytest.approx(0.02)
    # one conversion end before A's first reading after an update, two between the later ones
    assert np.allclose(np.diff(steps_a), [-1e-3] + [-2e-3] * (len(steps_a) - 2))
    assert steps_b[0] == pytest.approx(0.019)
    assert len(steps_a) == len(steps_b) + 1


def test_short_run_fails():
    time = np.linspace(0, conversion_start(3), 100)
    with pytest.raises(ValueError):
        loop.distances(time, np.zeros_like(time), 0.0, "a")


def test_shift_moves_the_comparators_apart():
    state = {"calp_a": 0.6, "caln_a": 0.6, "calp_b": 0.6, "caln_b": 0.6}
    start = loop.shifted(state)
    assert start["calp_a"] - start["caln_a"] == pytest.approx(loop.SHIFT_V)
    assert start["calp_b"] - start["caln_b"] == pytest.approx(-loop.SHIFT_V)


def test_garbled_calibration_file_fails(tmp_path):
    path = tmp_path / "calibration.txt"
    path.write_text("time calp_a\n0 0.1 0\n")
    with pytest.raises(ValueError):
        read_state(path)
    with pytest.raises(FileNotFoundError):
        read_state(tmp_path / "missing.txt")


@pytest.mark.parametrize("results", [
    [(0, 21.0), (2, 33.8)],
    [(2, 33.8), (0, 21.0)],
])
def test_worst_of_two_takes_the_larger_in_either_order(results):
    print(f"checking the worst of {results}")
    assert loop.worst(results) == (2, pytest.approx(33.8))


@pytest.mark.parametrize("results", [
    [(3, 10.0), (0, 45.0)],
    [(0, 45.0), (3, 10.0)],
])
def test_worst_takes_each_figure_from_its_own_comparator(results):
    print(f"checking that count and share are picked apart in {results}")
    assert loop.worst(results) == (3, pytest.approx(45.0))


@pytest.mark.parametrize("results", [[], [(0, float("nan")), (0, 20.0)], [(0, -5.0), (0, 20.0)]])
def test_worst_of_nothing_or_garbage_fails(results):
    print(f"checking that {results} is refused")
    with pytest.raises(ValueError):
        loop.worst(results)

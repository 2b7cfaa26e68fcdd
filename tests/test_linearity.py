"""Tests of the best-fit code error"""

import numpy as np
import pytest

from scola.linearity import check_slope, code_error_lsb, gain_error_pct, ideal_codes

LEVELS = np.linspace(-1.1, 1.1, 8)


def test_ideal_converter_is_within_one_lsb():
    codes = ideal_codes(LEVELS)
    assert codes[0] == 42 and codes[-1] == 981
    assert code_error_lsb(LEVELS, codes) < 1
    assert abs(gain_error_pct(LEVELS, codes)) < 0.2


def test_one_code_off_by_three_is_seen_at_its_size():
    codes = ideal_codes(LEVELS)
    codes[3] += 3
    error = code_error_lsb(LEVELS, codes)
    # a 3 LSB step on one of eight points leaves about 2.6 LSB after the fit
    assert 2.2 < error < 3.0


@pytest.mark.parametrize("index", [0, 7])
def test_worst_code_is_found_at_either_end(index):
    codes = ideal_codes(LEVELS)
    codes[index] += 4 if index == 0 else -4
    assert code_error_lsb(LEVELS, codes) > 2.5


def test_gain_error_has_its_sign_and_size():
    low = np.round(512 + LEVELS / 2.4 * 1024 * 0.97)
    high = np.round(512 + LEVELS / 2.4 * 1024 * 1.02)
    assert -3.3 < gain_error_pct(LEVELS, low) < -2.7
    assert 1.7 < gain_error_pct(LEVELS, high) < 2.3


def test_swapped_inputs_give_negative_gain():
    codes = ideal_codes(-LEVELS)
    assert gain_error_pct(LEVELS, codes) < -190


@pytest.mark.parametrize("codes", [
    [512] * 7,
    [512, 600, np.nan, 700, 750, 800, 850, 900],
    [512, 600, 650, 700, 750, 800, 850, 1024],
    [512, 600, 650.5, 700, 750, 800, 850, 900],
])
def test_garbled_codes_fail(codes):
    with pytest.raises(ValueError):
        code_error_lsb(LEVELS, codes)


def test_flat_levels_fail():
    with pytest.raises(ValueError):
        code_error_lsb(np.zeros(8), ideal_codes(LEVELS))


def test_slope_near_ideal_is_accepted():
    print("checking that the ideal slope and one 9 % off are accepted")
    ideal = 1024 / 2.4
    assert check_slope(LEVELS, ideal_codes(LEVELS)) == pytest.approx(ideal, rel=0.005)
    levels = np.linspace(-1.0, 1.0, 8)
    assert check_slope(levels, np.round(512 + levels * ideal * 0.91)) == pytest.approx(0.91 * ideal, rel=0.005)
    assert check_slope(levels, np.round(512 + levels * ideal * 1.09)) == pytest.approx(1.09 * ideal, rel=0.005)


@pytest.mark.parametrize("gain", [0.5, 0.89, 1.11, 2.0])
def test_slope_far_from_ideal_fails(gain):
    print(f"checking that a gain of {gain} is refused")
    # keep the levels narrow so that twice the gain still fits in ten bits
    levels = np.linspace(-0.5, 0.5, 8)
    codes = np.round(512 + levels * 1024 / 2.4 * gain)
    assert code_error_lsb(levels, codes) < 1
    with pytest.raises(ValueError, match="off the ideal"):
        check_slope(levels, codes)


def test_swapped_inputs_fail_the_slope():
    print("checking that falling codes are refused")
    codes = ideal_codes(-LEVELS)
    assert code_error_lsb(LEVELS, codes) < 1
    with pytest.raises(ValueError, match="swapped"):
        check_slope(LEVELS, codes)


def test_garbled_codes_fail_the_slope():
    print("checking that a missing code fails the slope check")
    with pytest.raises(ValueError):
        check_slope(LEVELS, ideal_codes(LEVELS)[:7])

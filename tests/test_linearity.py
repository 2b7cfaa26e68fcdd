"""Tests of the best-fit code error"""

import numpy as np
import pytest

from scola.linearity import code_error_lsb, gain_error_pct, ideal_codes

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

"""Tests of the controller vectors from the model"""

import numpy as np
import pytest

from scola.model_vectors import (CONVERSIONS, SCALE, check_units, input_sequence, to_units, vectors,
                                 word)


def fields(text):
    value = int(text, 16)
    signed = [(value >> shift) & 0xFFFFFFFF for shift in (96, 64, 32)]
    signed = [field - (1 << 32) if field & (1 << 31) else field for field in signed]
    return signed, value & 0xFFFFFFFF


def test_word_packs_each_field():
    (level, offset_a, offset_b), flags = fields(word(1.5, -0.25, 2.0, 700, True, True, False))
    assert (level, offset_a, offset_b) == (384, -64, 512)
    assert flags == (1 << 31) | (1 << 14) | (1 << 13) | 700
    (_, _, _), flags = fields(word(0.0, 0.0, 0.0, 3, False, False, True))
    assert flags == (1 << 31) | (1 << 15) | 3


@pytest.mark.parametrize("code", [-1, 1024])
def test_code_out_of_range_fails(code):
    with pytest.raises(ValueError):
        word(0.0, 0.0, 0.0, code, True, True, True)


def test_levels_are_odd_and_offsets_even():
    assert list(to_units([0.5, 1.0, -1.0], odd=True)) == [129, 257, -255]
    check_units(np.array([1, 3, -5]) / SCALE, "levels", even=False)
    with pytest.raises(ValueError):
        check_units(np.array([1, 2]) / SCALE, "levels", even=False)
    with pytest.raises(ValueError):
        check_units(np.array([2, 3]) / SCALE, "offsets", even=True)
    with pytest.raises(ValueError):
        check_units([0.3 / SCALE], "offsets", even=True)


def test_sequence_reaches_both_ends_and_beyond():
    levels = input_sequence()
    assert levels.size == CONVERSIONS
    assert levels.max() > 512 and levels.min() < -512
    check_units(levels, "levels", even=False)


def test_model_run_exercises_every_case():
    words, run = vectors()
    assert len(words) == CONVERSIONS
    assert all(int(text, 16) >> 31 & 1 for text in words)
    assert list(run.x_is_a[:4]) == [True, False, True, False]
    for side in (True, False):
        for code in (0, 1023):
            skipped = (run.x_is_a == side) & (run.codes == code)
            assert np.any(skipped) and not np.any(run.updated[skipped])
        mine = run.updated & (run.x_is_a == side)
        assert np.count_nonzero(mine & run.coarse) == 80
        assert np.count_nonzero(mine & ~run.coarse) > 10
    # the loops follow the drift, so both offsets end within two fine steps of zero
    assert abs(run.offset_a[-1]) < 2 * 16 / SCALE * 2.4 / 1024 * 2
    assert abs(run.offset_b[-1]) < 2 * 16 / SCALE * 2.4 / 1024 * 2

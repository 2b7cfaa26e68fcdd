"""Tests of the controller bench figures"""

import pytest

from scola.logic import failures, unknown_outputs

SEQUENCE_LOG = """sar_logic sequence test
reset
first run: 180 conversions
PASS reset state (18 samples)
FAIL short window (900 of 11700 samples)
18 passed, 2 failed
"""

RESET_LOG = """sar_logic reset test
reset held for 4 cycles
  output bit 53 was unknown after release
unknown_outputs = 3
"""


def test_failures_come_from_the_failed_count():
    assert failures(SEQUENCE_LOG) == 2
    assert failures("2 passed, 18 failed\n") == 18


def test_clean_sequence_gives_zero():
    assert failures("20 passed, 0 failed\n") == 0


@pytest.mark.parametrize("text", ["", "sar_logic sequence test\nreset\n", "20 passed, O failed\n",
                                  "20 passed, 0 failed\n20 passed, 0 failed\n", "0 passed, 0 failed\n"])
def test_missing_or_garbled_verdict_fails(text):
    with pytest.raises(ValueError):
        failures(text)


def test_unknown_outputs_read():
    assert unknown_outputs(RESET_LOG) == 3
    assert unknown_outputs("unknown_outputs = 0\n") == 0


@pytest.mark.parametrize("text", ["", "unknown_outputs = \n", "unknown_outputs = x\n",
                                  "unknown_outputs = 0\nunknown_outputs = 0\n"])
def test_missing_or_garbled_reset_figure_fails(text):
    with pytest.raises(ValueError):
        unknown_outputs(text)

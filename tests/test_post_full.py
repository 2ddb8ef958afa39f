"""Tests of the full bench's reading of its code sequence"""

import sys
from pathlib import Path

import pytest

from dac8 import MeasureError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from make_full_stimulus import MSB_SEQUENCE, SINE_POINTS  # noqa: E402
from post_full import read_codes, sine_rows  # noqa: E402


def test_the_sine_follows_the_msb_sequence_of_the_bench():
    rows = read_codes()
    sine = sine_rows(rows)
    assert len(sine) == SINE_POINTS
    assert sine[0][1] == str(len(MSB_SEQUENCE))
    assert sine[0][2] == 128


def test_codes_that_do_not_start_with_the_msb_sequence_fail():
    rows = read_codes()
    codes = [row for row in rows if row[1] != "reset"]
    with pytest.raises(MeasureError, match="not the MSB sequence"):
        sine_rows(codes[1:])
    swapped = [codes[1], codes[0]] + codes[2:]
    with pytest.raises(MeasureError, match="not the MSB sequence"):
        sine_rows(swapped)
    with pytest.raises(MeasureError, match="no more than"):
        sine_rows(codes[:len(MSB_SEQUENCE)])

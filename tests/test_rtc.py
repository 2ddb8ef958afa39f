"""RTC selection reference tests"""

import pytest

from dac8 import MeasureError
from dac8.rtc import (LFSR_RESET, RESET, lfsr_next, lfsr_period, selections, start_positions,
                      unary_cells)

# Start cell per code from reset with RTC_EN high, as (first code, last code, cell)
START_RUNS = [(0, 3, 0), (4, 15, 15), (16, 19, 13), (20, 31, 5), (32, 47, 3), (48, 59, 11),
              (60, 63, 10)]
START_FROM_RESET = [cell for first, last, cell in START_RUNS for _ in range(first, last + 1)]


def cells(*indices):
    return sum(1 << index for index in indices)


# LFSR

def test_lfsr_period():
    assert lfsr_period() == 32767


def test_lfsr_first_shifts():
    assert lfsr_next(LFSR_RESET) == 0x0003
    assert lfsr_next(0x4000) == 0x0001
    assert lfsr_next(0x7FFF) == 0x7FFE


def test_lfsr_rejects_stuck_state():
    with pytest.raises(MeasureError, match=r"LFSR state is 0, outside 1\.\.32767"):
        lfsr_next(0)


# Start positions

def test_start_positions_from_reset():
    assert start_positions([True] * 64) == START_FROM_RESET


def test_rtc_en_low_holds_start():
    assert start_positions([False] * 64) == [0] * 64
    enables = [True] * 8 + [False] * 56
    assert start_positions(enables) == [0] * 4 + [15] * 60


def test_rtc_en_counts_only_at_a_hop():
    enables = [False] * 64
    enables[20] = True
    enables[21] = True
    assert start_positions(enables) == [0] * 20 + [5] * 44
    enables = [code % 4 != 0 for code in range(64)]
    assert start_positions(enables) == [0] * 64


def test_start_positions_on_a_larger_ring():
    positions = start_positions([True] * 20, ring=64)
    assert positions == [0] * 4 + [31] * 4 + [63] * 8 + [61] * 4


def test_start_positions_garbled_enable_fails():
    with pytest.raises(MeasureError, match=r"rtc_en\[2\] is 'yes', not a boolean"):
        start_positions([True, True, "yes"])
    with pytest.raises(MeasureError, match=r"rtc_en\[1\] is 2, not a boolean"):
        start_positions([1, 2])
    with pytest.raises(MeasureError, match=r"ring is 12, not a power of two"):
        start_positions([True], ring=12)


# Unary cells

def test_unary_cells_wrap():
    assert unary_cells(6, 15) == cells(15, 0, 1, 2, 3, 4)
    assert unary_cells(3, 2) == cells(2, 3, 4)
    assert unary_cells(0, 9) == 0
    assert unary_cells(15, 1) == cells(*range(16)) & ~cells(0)


def test_unary_cells_out_of_range_fails():
    with pytest.raises(MeasureError, match=r"msb is 16, outside 0\.\.15"):
        unary_cells(16, 0)
    with pytest.raises(MeasureError, match=r"start is 16, outside 0\.\.15"):
        unary_cells(3, 16)


# Selections

def test_fifth_code_of_msb_sequence():
    msbs = [7, 4, 5, 2, 6, 3, 1, 5]
    codes = [msb << 4 | 9 for msb in msbs]
    result = selections(codes, [True] * len(codes))
    assert result[4].start == 15
    assert result[4].unary == cells(15, 0, 1, 2, 3, 4)
    assert result[0].unary == cells(0, 1, 2, 3, 4, 5, 6)


def test_binary_is_low_nibble():
    codes = [0x00, 0x0F, 0xA5, 0xFF, 0x30]
    result = selections(codes, [True] * len(codes))
    assert [selection.binary for selection in result] == [0x0, 0xF, 0x5, 0xF, 0x0]
    assert [bin(selection.unary).count("1") for selection in result] == [0, 0, 10, 15, 3]


def test_reset_clears_outputs():
    assert RESET.unary == 0 and RESET.binary == 0


def test_selections_bad_input_fails():
    with pytest.raises(MeasureError, match=r"3 codes but 2 rtc_en values"):
        selections([1, 2, 3], [True, True])
    with pytest.raises(MeasureError, match=r"code 1 is 256, outside 0\.\.255"):
        selections([0, 256], [True, True])
    with pytest.raises(MeasureError, match=r"code 0 is 1\.5, not an integer"):
        selections([1.5], [True])

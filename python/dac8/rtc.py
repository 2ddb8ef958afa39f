"""Randomized thermometer coding reference"""

from typing import NamedTuple

import numpy as np

from . import MeasureError

LFSR_BITS = 15
LFSR_MASK = (1 << LFSR_BITS) - 1
LFSR_RESET = 0x0001
RING = 16
BINARY_BITS = 4
HOP = 4


class Selection(NamedTuple):
    start: int
    unary: int
    binary: int


# Reset clears every encoder output
RESET = Selection(start=0, unary=0, binary=0)


def _integer(value, name, low, high):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise MeasureError(f"{name} is {value!r}, not an integer")
    if not low <= value <= high:
        raise MeasureError(f"{name} is {value}, outside {low}..{high}")
    return int(value)


def _flag(value, name):
    if isinstance(value, (bool, np.bool_)):
        return bool(value)
    if isinstance(value, (int, np.integer)) and value in (0, 1):
        return bool(value)
    raise MeasureError(f"{name} is {value!r}, not a boolean")


def _ring(ring):
    ring = _integer(ring, "ring", 2, 1 << LFSR_BITS)
    if ring & (ring - 1):
        raise MeasureError(f"ring is {ring}, not a power of two")
    return ring


def lfsr_next(state):
    """State after one clock: shift toward q15 and load q1 with q1 XOR q15."""
    state = _integer(state, "LFSR state", 1, LFSR_MASK)
    feedback = (state ^ (state >> (LFSR_BITS - 1))) & 1
    return ((state << 1) & LFSR_MASK) | feedback


def lfsr_period():
    """Number of clocks until the LFSR returns to its reset state."""
    state = lfsr_next(LFSR_RESET)
    for count in range(1, LFSR_MASK + 1):
        if state == LFSR_RESET:
            return count
        state = lfsr_next(state)
    raise MeasureError(f"the LFSR does not return to {LFSR_RESET:#x} within {LFSR_MASK} clocks")


def start_positions(rtc_en, ring=RING, hop=HOP):
    """Start cell of the unary run for each code registered after reset.

    The LFSR shifts at every code. Every hop-th code from code hop on, and
    only while RTC_EN is registered high with that code, the start cell is
    reloaded from the low bits of the LFSR.
    """
    ring = _ring(ring)
    hop = _integer(hop, "hop", 1, LFSR_MASK)
    state = LFSR_RESET
    start = 0
    positions = []
    for code, enable in enumerate(rtc_en):
        if _flag(enable, f"rtc_en[{code}]") and code >= hop and code % hop == 0:
            start = state & (ring - 1)
        positions.append(start)
        state = lfsr_next(state)
    return positions


def unary_cells(msb, start, ring=RING):
    """Mask of the msb cells from start on, wrapping around the ring (bit n is cell n)."""
    ring = _ring(ring)
    msb = _integer(msb, "msb", 0, ring - 1)
    start = _integer(start, "start", 0, ring - 1)
    mask = 0
    for offset in range(msb):
        mask |= 1 << ((start + offset) % ring)
    return mask


def selections(codes, rtc_en, ring=RING, binary_bits=BINARY_BITS, hop=HOP):
    """Unary mask and binary word the encoder registers for each code."""
    codes = list(codes)
    rtc_en = list(rtc_en)
    if len(codes) != len(rtc_en):
        raise MeasureError(f"{len(codes)} codes but {len(rtc_en)} rtc_en values")
    ring = _ring(ring)
    binary_bits = _integer(binary_bits, "binary_bits", 0, 16)
    top = (ring << binary_bits) - 1
    positions = start_positions(rtc_en, ring, hop)
    result = []
    for index, (code, start) in enumerate(zip(codes, positions)):
        code = _integer(code, f"code {index}", 0, top)
        unary = unary_cells(code >> binary_bits, start, ring)
        result.append(Selection(start, unary, code & ((1 << binary_bits) - 1)))
    return result

"""Unary ring linearity under process gradients"""

import math
import struct
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import MeasureError

RING = 16
UNITS = 16
CELL_LSB = 16
AMPLITUDE = 0.01
KINDS = ("x", "y", "diagonal", "bowl")

UNIT_CELL = "unit_source"
RING_PROPERTY = 1


class RingInl(NamedTuple):
    inl_lsb: float
    start: int


def ring_inl_lsb(currents):
    """Worst end-point INL of the unary levels over every start position of the ring.

    Level n of start s is the sum of the n cells s, s + 1, ... (modulo 16), for
    n from 0 to 15. The line runs through levels 0 and 15 of the same start,
    and the error is in LSB of 1/16 of the mean cell. The first start with the
    largest magnitude is returned.
    """
    try:
        cells = np.asarray(currents, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("the cell currents are not numbers") from None
    if cells.shape != (RING,):
        raise MeasureError(f"need {RING} cell currents, got shape {cells.shape}")
    if not np.all(np.isfinite(cells)):
        raise MeasureError("a cell current is not finite")
    lsb = cells.mean() / CELL_LSB
    if not lsb > 0:
        raise MeasureError(f"the mean cell current is {cells.mean():.6g}, it must be positive")

    # levels of every start, one row each
    runs = cells[(np.arange(RING)[:, None] + np.arange(RING - 1)[None, :]) % RING]
    levels = np.cumsum(runs, axis=1)
    steps = np.arange(1, RING)
    error = (levels - steps * levels[:, -1:] / (RING - 1)) / lsb

    worst = np.abs(error).max(axis=1)
    start = int(np.argmax(worst))
    return RingInl(float(worst[start]), start)


def _checked_positions(positions):
    if not isinstance(positions, dict) or sorted(positions) != list(range(RING)):
        raise MeasureError(f"positions must map ring indices 0 to {RING - 1} to unit centres")
    checked = {}
    for index, centres in positions.items():
        array = np.asarray(centres, dtype=float)
        if array.shape != (UNITS, 2) or not np.all(np.isfinite(array)):
            raise MeasureError(f"cell {index} needs {UNITS} finite unit centres, got shape {array.shape}")
        checked[index] = array
    return checked


def cell_currents(positions, kind):
    """Cell currents, in units of the nominal cell, under a 1% gradient or bowl.

    Each unit carries 1 + 0.01 g. For x, y and diagonal, g runs linearly from
    -0.5 to +0.5 between the extreme cell centroids along that direction (the
    diagonal joins the lower left and upper right corners of the centroids'
    bounding box). For bowl, g = (r / r_corner)^2, where r is the distance from
    the centre of that box and r_corner that of the farthest cell centroid.
    """
    if kind not in KINDS:
        raise MeasureError(f"kind {kind!r} is not one of {', '.join(KINDS)}")
    cells = _checked_positions(positions)
    units = np.stack([cells[index] for index in range(RING)])
    centroids = units.mean(axis=1)
    low = centroids.min(axis=0)
    high = centroids.max(axis=0)
    middle = (low + high) / 2

    # gradient coordinate of every unit
    if kind == "bowl":
        reach = np.max(np.sum((centroids - middle) ** 2, axis=1))
        if not reach > 0:
            raise MeasureError("the cell centroids coincide")
        shape = np.sum((units - middle) ** 2, axis=2) / reach
    else:
        direction = {"x": np.array([1.0, 0.0]), "y": np.array([0.0, 1.0]), "diagonal": high - low}[kind]
        along = units @ direction
        ends = centroids @ direction
        span = ends.max() - ends.min()
        if not span > 0:
            raise MeasureError(f"the cell centroids do not spread along {kind}")
        shape = (along - (ends.max() + ends.min()) / 2) / span

    return (1.0 + AMPLITUDE * shape).mean(axis=1)


def gradient_figures(positions):
    """Ring INL under each gradient kind, as a dict kind -> RingInl."""
    return {kind: ring_inl_lsb(cell_currents(positions, kind)) for kind in KINDS}


def row_order(positions):
    """The same cell slots given to the ring indices in plain row-by-row order.

    Row 0 is the lowest row (least y) and column 0 the leftmost, so ring index
    k takes the slot at row k // 4, column k % 4.
    """
    cells = _checked_positions(positions)
    side = math.isqrt(RING)
    slots = sorted(cells.values(), key=lambda units: units.mean(axis=0)[1])
    rows = [sorted(slots[row * side:(row + 1) * side], key=lambda units: units.mean(axis=0)[0])
            for row in range(side)]
    return {index: rows[index // side][index % side] for index in range(RING)}


def _gds_real(data):
    # GDSII eight-byte real: sign, excess-64 base-16 exponent, 56-bit mantissa
    sign = -1.0 if data[0] & 0x80 else 1.0
    exponent = (data[0] & 0x7F) - 64
    mantissa = int.from_bytes(data[1:8], "big") / 2.0 ** 56
    return sign * mantissa * 16.0 ** exponent


def _gds_references(stream):
    """Every cell's references: name -> list of (referenced name, (x, y) in um, is an array, properties)."""
    cells = {}
    metres_per_unit = None
    current = None
    reference = None
    attribute = None
    offset = 0
    while offset < len(stream):
        if offset + 4 > len(stream):
            raise MeasureError(f"GDS record header cut off at byte {offset}")
        length, record, _ = struct.unpack(">HBB", stream[offset:offset + 4])
        if length < 4 or offset + length > len(stream):
            raise MeasureError(f"GDS record of length {length} at byte {offset} is garbled")
        data = stream[offset + 4:offset + length]
        offset += length

        if record == 0x03:
            if len(data) != 16:
                raise MeasureError("GDS UNITS record is garbled")
            metres_per_unit = _gds_real(data[8:16])
        elif record == 0x06:
            current = data.rstrip(b"\0").decode("ascii", "replace")
            cells[current] = []
        elif record in (0x0A, 0x0B):
            reference = {"name": None, "xy": None, "array": record == 0x0B, "properties": {}}
        elif record == 0x12 and reference is not None:
            reference["name"] = data.rstrip(b"\0").decode("ascii", "replace")
        elif record == 0x10 and reference is not None and reference["xy"] is None:
            if len(data) < 8:
                raise MeasureError("GDS reference has no origin")
            reference["xy"] = struct.unpack(">ii", data[:8])
        elif record == 0x2B and reference is not None:
            attribute = struct.unpack(">h", data[:2])[0]
        elif record == 0x2C and reference is not None:
            reference["properties"][attribute] = data.rstrip(b"\0").decode("ascii", "replace")
        elif record == 0x11:
            if reference is not None:
                if current is None or reference["name"] is None or reference["xy"] is None:
                    raise MeasureError("GDS reference outside a cell or without a name or origin")
                cells[current].append(reference)
            reference = None
        elif record == 0x04:
            break
    else:
        raise MeasureError("GDS stream ends without ENDLIB")

    if metres_per_unit is None or not metres_per_unit > 0:
        raise MeasureError("GDS stream has no UNITS record")
    scale = metres_per_unit / 1e-6
    return {name: [(ref["name"], (ref["xy"][0] * scale, ref["xy"][1] * scale), ref["array"], ref["properties"])
                   for ref in references]
            for name, references in cells.items()}


def read_unit_positions(gds_path, top="unary_array"):
    """Unit centres of each ring index from the drawn array, ring index -> (16, 2) array in um.

    Every unit source is a reference of cell unit_source in the top cell. The
    reference's origin is the centre of the unit's gate, and its GDS property
    1 holds the ring index as a decimal string.
    """
    path = Path(gds_path)
    try:
        stream = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(stream) < 4 or stream[2:4] != b"\x00\x02":
        raise MeasureError(f"{path} is not a GDS stream")
    cells = _gds_references(stream)
    if top not in cells:
        raise MeasureError(f"{path} has no cell {top}")

    # units of each ring index
    found = {}
    for name, origin, array, properties in cells[top]:
        if name != UNIT_CELL:
            continue
        if array:
            raise MeasureError(f"{UNIT_CELL} is placed as an array at {origin}, each unit must be its own reference")
        label = properties.get(RING_PROPERTY)
        try:
            index = int(label)
        except (TypeError, ValueError):
            raise MeasureError(f"a {UNIT_CELL} reference at {origin} has ring property {label!r}") from None
        if not 0 <= index < RING:
            raise MeasureError(f"a {UNIT_CELL} reference at {origin} has ring index {index}")
        found.setdefault(index, []).append(origin)

    counts = {index: len(found.get(index, [])) for index in range(RING)}
    wrong = {index: count for index, count in counts.items() if count != UNITS}
    if wrong:
        raise MeasureError(f"{path}: ring indices with other than {UNITS} units: {wrong}")
    return {index: np.array(found[index], dtype=float) for index in range(RING)}

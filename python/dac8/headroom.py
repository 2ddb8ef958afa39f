"""Headroom of the current cells at an operating point"""

from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import MeasureError
from .waves import read_wrdata

UNARY_CELLS = 16
UNARY_UNITS = 16
BINARY_UNITS = (1, 2, 4, 8)
CELLS = tuple(f"u{index}" for index in range(UNARY_CELLS)) + tuple(
    f"b{index}" for index in range(len(BINARY_UNITS)))
RAIL_TOLERANCE = 0.05


def unit_count(cell):
    """Number of unit devices in the source of a cell (u0 to u15, b0 to b3)."""
    if cell not in CELLS:
        raise MeasureError(f"no cell {cell!r}; the cells are u0 to u15 and b0 to b3")
    if cell.startswith("u"):
        return UNARY_UNITS
    return BINARY_UNITS[int(cell[1:])]


def asserted_cells(code):
    """Cells that steer into OUTN at a code, with the run starting at cell 0."""
    if not isinstance(code, (int, np.integer)) or isinstance(code, bool) or not 0 <= code <= 255:
        raise MeasureError(f"code {code!r} is not an integer from 0 to 255")
    asserted = {f"u{index}": code >= 16 * (index + 1) for index in range(UNARY_CELLS)}
    for bit in range(len(BINARY_UNITS)):
        asserted[f"b{bit}"] = bool(code >> bit & 1)
    return asserted


@dataclass(frozen=True)
class CellHeadroom:
    cell: str
    node_a: float
    cascode_vds: float
    cascode_vdsat: float
    source_vds: float
    source_vdsat: float

    @property
    def cascode_margin(self):
        return self.cascode_vds - self.cascode_vdsat

    @property
    def source_margin(self):
        return self.source_vds - self.source_vdsat


@dataclass(frozen=True)
class OperatingPoint:
    code: int
    avdd: float
    outp: float
    outn: float
    vbn: float
    vcn: float
    cells: tuple

    @property
    def out_drop(self):
        return self.avdd - min(self.outp, self.outn)


@dataclass(frozen=True)
class Headroom:
    cascode_margin: float
    cascode_worst: tuple
    source_margin: float
    source_worst: tuple
    node_a_min: float
    node_a_worst: tuple
    vcn: float
    vbn: float
    out_drop: float
    out_drop_code: int


def scalar(op, name):
    """One finite value of an operating point, from a float or a one-row vector."""
    if name not in op:
        raise MeasureError(f"the operating point holds no vector {name!r}")
    values = np.atleast_1d(np.asarray(op[name], dtype=float))
    if values.size != 1:
        raise MeasureError(f"vector {name!r} holds {values.size} values, an operating point has one")
    value = float(values[0])
    if not np.isfinite(value):
        raise MeasureError(f"vector {name!r} is {value}")
    return value


def positive(op, name):
    value = scalar(op, name)
    if value <= 0:
        raise MeasureError(f"vector {name!r} is {value:.6g}, a saturation voltage must be positive")
    return value


def read_operating_point(folder, code):
    """Gather the files that the headroom bench writes at one code into one mapping.

    headroom_CODE.txt holds the supplies, outputs and bias lines, and
    headroom_CODE_CELL.txt the vectors of one cell, which are renamed here as
    node_a_CELL, source_vdsat_CELL_UNIT and so on.
    """
    folder = Path(folder)
    op = dict(read_wrdata(folder / f"headroom_{code}.txt", min_rows=1))
    for cell in CELLS:
        waves = read_wrdata(folder / f"headroom_{code}_{cell}.txt", min_rows=1)
        for name in waves:
            if name.startswith("source_vdsat_"):
                op[f"source_vdsat_{cell}_{name[len('source_vdsat_'):]}"] = waves[name]
            else:
                op[f"{name}_{cell}"] = waves[name]
    return op


def operating_point(op, code):
    """Read the headroom of every cell at one code, and check the switch gates.

    Each gate must sit within RAIL_TOLERANCE of a rail, and the gate toward
    OUTN must be high exactly where the code asserts the cell, so an operating
    point that did not converge or a code that did not reach the switches fails.
    """
    if not isinstance(op, Mapping):
        raise MeasureError(f"an operating point must map vector names to values, not {type(op).__name__}")
    avdd = scalar(op, "v(avdd)")
    if avdd <= 0:
        raise MeasureError(f"AVDD is {avdd:.6g} V")
    asserted = asserted_cells(code)
    cells = []
    for cell in CELLS:
        # check the switch gates
        gate_n = scalar(op, f"gate_n_{cell}")
        gate_p = scalar(op, f"gate_p_{cell}")
        for name, gate, high in ((f"gate_n_{cell}", gate_n, asserted[cell]),
                                 (f"gate_p_{cell}", gate_p, not asserted[cell])):
            target = avdd if high else 0.0
            if abs(gate - target) > RAIL_TOLERANCE:
                raise MeasureError(
                    f"code {code}: {name} sits at {gate:.3f} V, it must be at {target:.3f} V")

        # take the worst unit of the source
        source_vdsat = max(positive(op, f"source_vdsat_{cell}_{unit}") for unit in range(unit_count(cell)))
        cells.append(CellHeadroom(
            cell=cell,
            node_a=scalar(op, f"node_a_{cell}"),
            cascode_vds=scalar(op, f"cascode_vds_{cell}"),
            cascode_vdsat=positive(op, f"cascode_vdsat_{cell}"),
            source_vds=scalar(op, f"source_vds_{cell}"),
            source_vdsat=source_vdsat,
        ))
    return OperatingPoint(
        code=code,
        avdd=avdd,
        outp=scalar(op, "v(outp)"),
        outn=scalar(op, "v(outn)"),
        vbn=scalar(op, "v(iref)"),
        vcn=scalar(op, "v(xdut.vcn)"),
        cells=tuple(cells),
    )


def headroom(points):
    """Least margins over every cell and code of a list of OperatingPoint.

    The worst places are (code, cell) pairs. VCN and VBN are the largest over
    the codes, and the output drop the largest AVDD - V(OUTP or OUTN).
    """
    points = list(points)
    if not points:
        raise MeasureError("no operating point to judge")
    if not all(isinstance(point, OperatingPoint) for point in points):
        raise MeasureError("every operating point must be read with operating_point()")
    if len({point.code for point in points}) != len(points):
        raise MeasureError("a code is given twice")
    entries = [(point.code, cell) for point in points for cell in point.cells]
    cascode = min(entries, key=lambda entry: entry[1].cascode_margin)
    source = min(entries, key=lambda entry: entry[1].source_margin)
    node_a = min(entries, key=lambda entry: entry[1].node_a)
    drop = max(points, key=lambda point: point.out_drop)
    return Headroom(
        cascode_margin=cascode[1].cascode_margin,
        cascode_worst=(cascode[0], cascode[1].cell),
        source_margin=source[1].source_margin,
        source_worst=(source[0], source[1].cell),
        node_a_min=node_a[1].node_a,
        node_a_worst=(node_a[0], node_a[1].cell),
        vcn=max(point.vcn for point in points),
        vbn=max(point.vbn for point in points),
        out_drop=drop.out_drop,
        out_drop_code=drop.code,
    )


"""ngspice wrdata reader"""

import re
from collections.abc import Mapping
from pathlib import Path

import numpy as np

from . import MeasureError

NUMBER = re.compile(r"[+-]?\d(?:\.(\d*))?e[+-]\d+$")


def normalize(name):
    """Key under which a vector is looked up: lower case, no blanks."""
    return "".join(name.split()).lower()


class Waves(Mapping):
    """Vectors of one wrdata file, looked up by name in any case."""

    def __init__(self, path, scale_name, scale, columns):
        self.path = Path(path)
        self.scale_name = scale_name
        self.scale = scale
        self.names = list(columns)
        self._columns = {normalize(name): values for name, values in columns.items()}

    @property
    def time(self):
        return self._scale_as("time")

    @property
    def frequency(self):
        return self._scale_as("frequency")

    def _scale_as(self, kind):
        if normalize(self.scale_name) != kind:
            raise MeasureError(f"{self.path}: the scale is {self.scale_name!r}, not {kind}")
        return self.scale

    def __getitem__(self, name):
        if name not in self:
            raise MeasureError(
                f"{self.path}: no vector {name!r}; the file holds {', '.join(self.names)}")
        return self._columns[normalize(name)]

    def __contains__(self, name):
        return isinstance(name, str) and normalize(name) in self._columns

    def get(self, name, default=None):
        return self[name] if name in self else default

    def __iter__(self):
        return iter(self.names)

    def __len__(self):
        return len(self.names)


def split_header(line, width, count):
    """The count vector names of a wrdata header whose fields are width wide.

    ngspice writes every name as " %-*s", so a name can hold blanks
    ("v(in) - v(out)") and a longer name pushes the next field along. Every
    split of the line into count such fields is tried, and exactly one must fit.
    """
    size = len(line)
    word_ends = [end for end in range(1, size + 1)
                 if line[end - 1] != " " and (end == size or line[end] == " ")]

    # Count the splits of each tail, keyed by the number of fields
    splits = {size: {0: (1, ())}}
    for position in range(size - 1, -1, -1):
        if line[position] != " " or position + 1 >= size or line[position + 1] == " ":
            continue
        start = position + 1
        fields = [start + width] if start + width <= size else []
        fields += [end for end in word_ends if end > start + width]

        # Accept a last field whose padding was trimmed
        if start + width > size and line[size - 1] != " ":
            fields.append(size)
        table = {}
        for end in fields:
            for number, (ways, names) in splits.get(end, {}).items():
                name = line[start:end].rstrip()
                known = table.get(number + 1, (0, None))
                table[number + 1] = (known[0] + ways, known[1] or (name,) + names)
        if table:
            splits[position] = table

    ways, names = splits.get(0, {}).get(count, (0, None))
    if ways == 0:
        raise MeasureError(f"the header does not split into {count} fields of {width} characters")
    if ways > 1:
        raise MeasureError(
            f"the header splits into {count} names in {ways} ways, because a name longer "
            f"than {width} characters holds blanks (write it without blanks)")
    return list(names)


def read_wrdata(path, names=None, complex_values=False, min_rows=2):
    """Read a file written by wrdata after `set wr_singlescale` and `set wr_vecnames`.

    An operating point is one row, so it is read with min_rows=1.

    With complex_values=True every vector must take two columns of the same
    name (real, then imaginary part), as ngspice writes an ac analysis, and
    comes back as a complex array.
    """
    path = Path(path)

    # Read the text
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise MeasureError(f"wrdata file {path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read wrdata file {path}: {error}") from None
    lines = text.splitlines()
    if not text.strip():
        raise MeasureError(f"wrdata file {path} is empty")

    # Check the header line
    header = lines[0]
    if not header.strip():
        raise MeasureError(f"{path}: line 1 is blank, not a header of vector names")
    try:
        [float(token) for token in header.split()]
    except ValueError:
        pass
    else:
        raise MeasureError(
            f"{path}: line 1 holds numbers, not vector names (set wr_vecnames before wrdata)")
    rows = lines[1:]
    if len(rows) < max(min_rows, 1):
        raise MeasureError(f"{path}: {len(rows)} data row(s), a record needs at least {max(min_rows, 1)}")

    # Split the header at the width of the first number
    first = rows[0].split()
    match = NUMBER.match(first[0]) if first else None
    if match is None:
        raise MeasureError(
            f"{path}, line 2: {rows[0].strip()!r} does not start with a wrdata number")
    width = len(match.group(1) or "") + 7
    try:
        columns = split_header(header, width, len(first))
    except MeasureError as error:
        raise MeasureError(
            f"{path}, line 1: {error} to match the {len(first)} values on line 2") from None

    # Parse the rows, and on any failure find the first bad line
    try:
        data = np.loadtxt(rows, dtype=float, comments=None, ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape != (len(rows), len(columns)):
        for index, row in enumerate(rows):
            tokens = row.split()
            if len(tokens) != len(columns):
                raise MeasureError(
                    f"{path}, line {index + 2}: {len(tokens)} values, but the header names "
                    f"{len(columns)} columns")
            for column, token in enumerate(tokens):
                try:
                    float(token)
                except ValueError:
                    raise MeasureError(
                        f"{path}, line {index + 2}: {token!r} in column {columns[column]!r} "
                        f"is not a number") from None
        raise MeasureError(f"{path}: the rows cannot be parsed as numbers")
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        index, column = bad[0]
        raise MeasureError(
            f"{path}, line {index + 2}: column {columns[column]!r} is "
            f"{rows[index].split()[column]}")

    # Check the scale
    scale_name, vectors = columns[0], columns[1:]
    scale = data[:, 0]
    if not vectors:
        raise MeasureError(f"{path}: the file holds the scale {scale_name!r} and no vectors")
    if any(normalize(name) == normalize(scale_name) for name in vectors):
        raise MeasureError(
            f"{path}: the scale {scale_name!r} repeats in the header "
            f"(set wr_singlescale before wrdata)")
    step = np.diff(scale)
    if normalize(scale_name) in ("time", "frequency"):
        bad = np.flatnonzero(step <= 0)
        kind = "increasing"
    elif step.size:
        bad = np.flatnonzero(step <= 0) if step[0] > 0 else np.flatnonzero(step >= 0)
        kind = "monotonic"
    else:
        bad = step
        kind = "monotonic"
    if bad.size:
        row = bad[0] + 1
        raise MeasureError(
            f"{path}, line {row + 2}: {scale_name} is not {kind} "
            f"({scale[row]:.9g} after {scale[row - 1]:.9g})")

    # Pair the columns
    values = {}
    if complex_values:
        real, imaginary = vectors[0::2], vectors[1::2]
        if len(real) != len(imaginary) or real != imaginary:
            raise MeasureError(
                f"{path}: the columns {' | '.join(vectors)} are not real and imaginary "
                f"pairs, so the file holds no complex data")
        for position, name in enumerate(real):
            values[name] = data[:, 1 + 2 * position] + 1j * data[:, 2 + 2 * position]
    else:
        for position, name in enumerate(vectors):
            if position and vectors[position - 1] == name:
                raise MeasureError(
                    f"{path}: vector {name!r} takes two columns, so the file holds "
                    f"complex data (read it with complex_values=True)")
        for position, name in enumerate(vectors):
            values[name] = data[:, 1 + position]
    seen = {}
    for name in values:
        if normalize(name) in seen:
            raise MeasureError(f"{path}: vector {name!r} is written twice")
        seen[normalize(name)] = name
    waves = Waves(path, scale_name, scale, values)

    # Check the requested names
    if isinstance(names, str):
        names = [names]
    missing = [name for name in names or () if name not in waves]
    if missing:
        raise MeasureError(
            f"{path}: no vector {', '.join(repr(name) for name in missing)}; "
            f"the file holds {', '.join(waves.names)}")
    return waves

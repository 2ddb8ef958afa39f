"""Noise density tables"""

import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import MeasureError
from .waves import read_wrdata

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


class Density(NamedTuple):
    frequency: np.ndarray
    density: np.ndarray


def read_density(path, name="onoise_spectrum"):
    """Density in units/sqrt(Hz) against frequency from a wrdata file of a noise analysis."""
    waves = read_wrdata(path, names=[name])
    return check_density(waves.frequency, waves[name], f"{path}: {name}")


def check_density(frequency, density, name="density"):
    """A Density of positive values on an increasing frequency grid above 0 Hz."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape:
        raise MeasureError(f"{name}: {density.size} values on {frequency.size} frequencies")
    if frequency.size < 2:
        raise MeasureError(f"{name}: {frequency.size} point(s), a table needs at least 2")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError(f"{name}: the table holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{name}: the frequencies are not positive and increasing")

    # A device with negative noise can pull a sum to zero or below
    bad = np.flatnonzero(density <= 0)
    if bad.size:
        raise MeasureError(
            f"{name}: the density is {density[bad[0]]:.4g} at {frequency[bad[0]]:.6g} Hz, "
            f"not positive")
    return Density(frequency, density)


def _inside(table, frequency, name):
    if not table.frequency[0] * (1 - 1e-9) <= frequency <= table.frequency[-1] * (1 + 1e-9):
        raise MeasureError(
            f"{name} = {frequency:.6g} Hz is outside the table "
            f"[{table.frequency[0]:.6g}, {table.frequency[-1]:.6g}] Hz")
    return min(max(frequency, table.frequency[0]), table.frequency[-1])


def density_at(table, frequency):
    """Density at one frequency, interpolated on log-log axes."""
    frequency = _inside(table, frequency, "frequency")
    return math.exp(np.interp(math.log(frequency), np.log(table.frequency), np.log(table.density)))


def integrated(table, start, stop):
    """Root of the power density integrated from start to stop.

    Between two points the power density is taken as a power of frequency, as
    ngspice does, so a table of a few points a decade integrates exactly a
    density that is flat or falls as 1/f.
    """
    start = _inside(table, start, "start")
    stop = _inside(table, stop, "stop")
    if stop <= start:
        raise MeasureError(f"the band [{start:.6g}, {stop:.6g}] Hz is empty")

    # Cut the table to the band
    log_f = np.log(table.frequency)
    log_p = 2 * np.log(table.density)
    inner = (table.frequency > start) & (table.frequency < stop)
    f = np.concatenate(([start], table.frequency[inner], [stop]))
    p = np.exp(np.interp(np.log(f), log_f, log_p))

    # Sum the power-law segments
    total = 0.0
    for f1, f2, p1, p2 in zip(f[:-1], f[1:], p[:-1], p[1:]):
        exponent = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return math.sqrt(total)


def thermal_density(resistance, temperature_c):
    """Open-circuit thermal noise density of a resistor, V/sqrt(Hz)."""
    if not resistance > 0:
        raise MeasureError(f"resistance {resistance!r} is not positive")
    if not temperature_c > -KELVIN:
        raise MeasureError(f"temperature {temperature_c!r} C is below absolute zero")
    return math.sqrt(4 * BOLTZMANN * (temperature_c + KELVIN) * resistance)


def read_raw_point(path):
    """Vectors of a one-point ASCII raw file written by ngspice, by name."""
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise MeasureError(f"raw file {path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read raw file {path}: {error}") from None

    # Read the header
    header = {}
    for index, line in enumerate(lines):
        key, colon, value = line.partition(":")
        if key in ("Variables", "Values", "Binary"):
            break
        if colon:
            header[key.strip()] = value.strip()
    else:
        raise MeasureError(f"{path}: no list of variables, so not an ngspice raw file")
    if key != "Variables":
        raise MeasureError(f"{path}: '{key}:' comes before the list of variables")
    if header.get("Flags") != "real":
        raise MeasureError(f"{path}: flags {header.get('Flags')!r}, expected real ASCII data")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: the header does not give the number of variables and points") from None
    if points != 1:
        raise MeasureError(f"{path}: {points} points, expected the one of a spot analysis")

    # Read the names and the values
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(len(names)):
            raise MeasureError(f"{path}: variable line {line.strip()!r} is out of order")
        names.append(fields[1])
    rest = lines[index + 1 + count:]
    if not rest or rest[0].strip() != "Values:":
        raise MeasureError(f"{path}: {count} variables are listed, then no 'Values:' line")
    tokens = " ".join(rest[1:]).split()
    if len(tokens) != count + 1 or tokens[0] != "0":
        raise MeasureError(f"{path}: {len(tokens) - 1} values for {count} variables")
    values = {}
    for name, token in zip(names, tokens[1:]):
        try:
            value = float(token)
        except ValueError:
            raise MeasureError(f"{path}: {name} is {token!r}, not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is {token}")
        if name in values:
            raise MeasureError(f"{path}: {name} is listed twice")
        values[name] = value
    return values


def device_densities(values, prefix="onoise"):
    """Each device's total output density from a spot analysis with a noise summary.

    ngspice names a device's total prefix.DEVICE for semiconductors and
    prefix_DEVICE for resistors, and each of its parts by one more field
    (.id, .1overf, _thermal). A name is a part where the name without its
    last field is listed too. Every part must be zero or above.
    """
    names = [name for name in values if name.startswith((prefix + ".", prefix + "_"))
             and name != prefix + "_spectrum"]
    if not names:
        raise MeasureError(f"no {prefix} contribution of any device, so the run had no noise summary")
    listed = set(names)
    devices = {}
    for name in names:
        stems = {name.rsplit(".", 1)[0], name.rsplit("_", 1)[0]} - {name}
        if stems & listed:
            if values[name] < 0:
                raise MeasureError(f"{name} is {values[name]:.4g}, below zero")
            continue
        density = values[name]
        if density < 0:
            raise MeasureError(f"{name} is {density:.4g}, below zero")
        devices[name[len(prefix) + 1:]] = density
    return devices


def group_power(devices, groups, rest="rest"):
    """Power density of the devices in each group, named by the first pattern that matches."""
    power = {name: 0.0 for name in list(groups) + [rest]}
    for device, density in devices.items():
        for name, pattern in groups.items():
            if re.search(pattern, device):
                power[name] += density ** 2
                break
        else:
            power[rest] += density ** 2
    return power

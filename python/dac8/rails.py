"""Source rail resistance and the unit current errors it causes"""

import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np
import scipy.sparse
import scipy.sparse.csgraph
import scipy.sparse.linalg

from . import MeasureError
from .measure import Worst, endpoint_inl_dnl, worst_over
from .ramp import compose_levels

RING = 16
BINARY_BITS = 4
RESIDUAL_LIMIT = 1e-9
SIZE_TOLERANCE_UM = 1e-6

QUOTED = re.compile(r'"([^"]*)"')


class Device(NamedTuple):
    name: str
    nodes: tuple
    model: str
    parameters: dict


class Network(NamedTuple):
    nodes: dict
    resistors: list


class Unit(NamedTuple):
    device: str
    node: str
    cell: str


class Label(NamedTuple):
    place: tuple
    piece: list


class Ramp(NamedTuple):
    inl: Worst
    dnl: Worst


def _read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    return path, path.read_text().splitlines()


def _positive(value, what):
    try:
        number = float(value)
    except ValueError:
        raise MeasureError(f"{what} is {value!r}, not a number") from None
    if not (math.isfinite(number) and number > 0):
        raise MeasureError(f"{what} is {number:g}, it must be positive")
    return number


def on_rail(node, net):
    """True for the net itself and for the nodes that resistance extraction splits it into."""
    return node == net or node.startswith(net + ".")


def read_devices(path):
    """Devices of a SPICE netlist written by Magic's ext2spice, with their nodes and parameters."""
    path, lines = _read_lines(path)

    # join continuation lines
    statements = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if text.startswith("+"):
            if not statements:
                raise MeasureError(f"{path}:{number}: continuation with nothing before it")
            statements[-1] = (statements[-1][0], statements[-1][1] + " " + text[1:])
        elif text and not text.startswith("*"):
            statements.append((number, text))

    devices = []
    for number, text in statements:
        words = text.split()
        kind = words[0][0].upper()
        if words[0].lower() in (".subckt", ".ends", ".end") or kind in "RC":
            continue
        if kind != "X":
            raise MeasureError(f"{path}:{number}: unexpected line {text[:60]!r}")
        split = next((place for place, word in enumerate(words) if "=" in word), len(words))
        positional = words[1:split]
        assignments = words[split:]
        if len(positional) < 2 or not all("=" in word for word in assignments):
            raise MeasureError(f"{path}:{number}: unparsed device {text[:60]!r}")
        parameters = {}
        for word in assignments:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
        devices.append(Device(words[0], tuple(positional[:-1]), positional[-1], parameters))
    if not devices:
        raise MeasureError(f"{path}: no devices")
    return devices


def read_network(path, um_per_unit):
    """Nodes (with their places in um) and resistors of one net from Magic's .res.ext file.

    The resistors are read here and not from the SPICE netlist, because
    ext2spice rounds every resistor up to the next milliohm.
    """
    path, lines = _read_lines(path)
    um_per_unit = _positive(um_per_unit, "the size of a layout unit")
    nodes = {}
    pending = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0] in ("scale", "device"):
            continue
        names = QUOTED.findall(line)
        rest = QUOTED.sub(" ", line).split()
        try:
            if words[0] == "rnode" and len(names) == 1 and len(rest) == 6:
                place = (int(rest[3]) * um_per_unit, int(rest[4]) * um_per_unit)
                nodes.setdefault(names[0], []).append(place)
                continue
            if words[0] == "resist" and len(names) == 2 and len(rest) == 2:
                pending.append((number, names[0], names[1], float(rest[1])))
                continue
        except ValueError:
            pass
        raise MeasureError(f"{path}:{number}: unparsed line {line[:60]!r}")

    # check that every resistor ends on a declared node
    resistors = []
    for number, first, second, ohms in pending:
        ohms = _positive(ohms, f"{path}:{number}: the resistance")
        for name in (first, second):
            if name not in nodes:
                raise MeasureError(f"{path}:{number}: resistor on node {name!r}, which has no rnode line")
        resistors.append((first, second, ohms))
    if not resistors:
        raise MeasureError(f"{path}: no resistors")
    return Network(nodes, resistors)


def _inside(point, polygon):
    """Even-odd test of a point against a polygon given as (x, y) vertices."""
    x, y = point
    vertices = np.asarray(polygon, dtype=float)
    following = np.roll(vertices, -1, axis=0)
    crosses = (vertices[:, 1] > y) != (following[:, 1] > y)
    rise = following - vertices
    with np.errstate(divide="ignore", invalid="ignore"):
        at = vertices[:, 0] + (y - vertices[:, 1]) * rise[:, 0] / rise[:, 1]
    return bool(np.count_nonzero(crosses & (x < at)) % 2)


def pin_nodes(network, net, labels):
    """Pair each label of the net with a node named exactly after the net; return the pairs.

    Magic makes such a node at every label and gives the rest of the net
    suffixed names. It may move the node across the labelled metal to the
    line of a contact, so a node is taken as a label's own when it lies on
    the label's piece of metal, the nearest first. labels holds Label tuples
    in um. Each pair is (label place, node place, distance in um).
    """
    places = list(network.nodes.get(net, []))
    if not labels:
        raise MeasureError(f"no label of {net} in the layout")
    if not places:
        raise MeasureError(f"the extraction has no node named {net}")

    pairs = []
    for label in labels:
        candidates = [place for place in places
                      if any(_inside(place, polygon) for polygon in label.piece)]
        if not candidates:
            raise MeasureError(f"no {net} node lies on the metal of the {net} label at "
                               f"({label.place[0]:.3f}, {label.place[1]:.3f}) um")
        place = min(candidates, key=lambda candidate: math.dist(candidate, label.place))
        places.remove(place)
        pairs.append((tuple(label.place), place, math.dist(place, label.place)))
    if places:
        raise MeasureError(f"the {net} node at ({places[0][0]:.3f}, {places[0][1]:.3f}) um has no {net} label")
    return pairs


def _size(device, key):
    if key not in device.parameters:
        raise MeasureError(f"device {device.name} has no {key}")
    return _positive(device.parameters[key], f"{key} of {device.name}")


def unit_sources(devices, net, gate, cascode_gate, width, length, model):
    """Unit sources: the given size, gate on the bias, exactly one diffusion on the rail.

    Each unit is assigned to the cell named by the far side of the cascode
    whose source its drain feeds. Dummies (gate on the rail) and cascodes
    (gate on the cascode bias) are left out, because neither sinks current
    into the rail.
    """
    cascodes = {}
    for device in devices:
        if len(device.nodes) == 4 and device.nodes[1] == cascode_gate:
            first, _, second, _ = device.nodes
            cascodes.setdefault(first, set()).add(second)
            cascodes.setdefault(second, set()).add(first)

    units = []
    for device in devices:
        if device.model != model or len(device.nodes) != 4 or device.nodes[1] != gate:
            continue
        if (abs(_size(device, "w") - width) > SIZE_TOLERANCE_UM
                or abs(_size(device, "l") - length) > SIZE_TOLERANCE_UM):
            continue
        first, _, second, _ = device.nodes
        sides = [node for node in (first, second) if on_rail(node, net)]
        if len(sides) != 1:
            raise MeasureError(f"unit source {device.name} has {len(sides)} diffusions on {net}, expected 1")
        rail = sides[0]
        inner = second if rail == first else first
        cells = cascodes.get(inner, set())
        if len(cells) != 1:
            raise MeasureError(f"unit source {device.name} feeds node {inner}, which reaches "
                               f"{len(cells)} cells through a cascode, expected 1")
        units.append(Unit(device.name, rail, next(iter(cells))))
    return units


def cell_members(units, expected):
    """Indices of each cell's units, checked against the number of units that each cell must have."""
    if len(units) != sum(expected.values()):
        raise MeasureError(f"found {len(units)} unit sources, expected {sum(expected.values())}")
    members = {name: [] for name in expected}
    for position, unit in enumerate(units):
        if unit.cell not in members:
            raise MeasureError(f"unit source {unit.device} feeds {unit.cell}, which is not a cell of the block")
        members[unit.cell].append(position)
    wrong = [f"{name} has {len(members[name])}, expected {count}" for name, count in expected.items()
             if len(members[name]) != count]
    if wrong:
        raise MeasureError("unit sources per cell: " + ", ".join(wrong))
    return members


def join(networks):
    """One network from several, each node prefixed with its block's name and a slash."""
    nodes = {}
    resistors = []
    for block, network in networks.items():
        for name, places in network.nodes.items():
            nodes[f"{block}/{name}"] = places
        resistors += [(f"{block}/{first}", f"{block}/{second}", ohms) for first, second, ohms in network.resistors]
    return Network(nodes, resistors)


def solve(network, currents, pins):
    """Node voltages of a resistor network with the pins held at 0 V.

    currents maps a node to the current in A that flows into the network
    there. The solve fails where a part of the network has no path to a pin,
    because its voltage is then undefined.
    """
    names = list(network.nodes)
    index = {name: position for position, name in enumerate(names)}
    pins = set(pins)
    for name in list(pins) + list(currents):
        if name not in index:
            raise MeasureError(f"node {name!r} is not in the network")
    if not pins:
        raise MeasureError("no pin to hold at 0 V")

    # find the parts with no path to a pin
    first = np.array([index[a] for a, _, _ in network.resistors])
    second = np.array([index[b] for _, b, _ in network.resistors])
    conductance = np.array([1.0 / ohms for _, _, ohms in network.resistors])
    links = scipy.sparse.coo_matrix((np.ones(len(first)), (first, second)), shape=(len(names), len(names)))
    _, part = scipy.sparse.csgraph.connected_components(links, directed=False)
    grounded = {part[index[pin]] for pin in pins}
    floating = [name for name in names if part[index[name]] not in grounded]
    if floating:
        raise MeasureError(f"singular network: {len(floating)} nodes have no path to a pin, "
                           f"for example {floating[0]!r}")

    # nodal equations of the nodes that are not pins
    free = [name for name in names if name not in pins]
    if not free:
        return {name: 0.0 for name in names}
    order = np.full(len(names), -1)
    order[[index[name] for name in free]] = np.arange(len(free))
    a, b = order[first], order[second]
    has_a, has_b = a >= 0, b >= 0
    both = has_a & has_b
    rows = np.concatenate([a[has_a], b[has_b], a[both], b[both]])
    columns = np.concatenate([a[has_a], b[has_b], b[both], a[both]])
    values = np.concatenate([conductance[has_a], conductance[has_b], -conductance[both], -conductance[both]])
    matrix = scipy.sparse.csc_matrix((values, (rows, columns)), shape=(len(free), len(free)))
    injected = np.zeros(len(free))
    for name, current in currents.items():
        if name not in pins:
            injected[order[index[name]]] += current

    voltages = scipy.sparse.linalg.spsolve(matrix, injected)
    residual = np.abs(matrix @ voltages - injected).max()
    if not np.all(np.isfinite(voltages)) or residual > RESIDUAL_LIMIT * max(np.abs(injected).max(), 1e-30):
        raise MeasureError(f"singular network: the solve leaves a residual of {residual:.3g} A")
    result = {name: 0.0 for name in pins}
    result.update({name: float(voltages[order[index[name]]]) for name in free})
    return result


def unit_weights(volts, gm_id):
    """Current of each unit relative to one with its source at 0 V: 1 - gm/ID x V."""
    volts = np.asarray(volts, dtype=float)
    gm_id = _positive(gm_id, "gm/ID")
    if volts.ndim != 1 or volts.size == 0 or not np.all(np.isfinite(volts)):
        raise MeasureError("the source voltages must be a non-empty list of numbers")
    weights = 1.0 - gm_id * volts
    if np.any(weights <= 0):
        raise MeasureError(f"a source voltage of {volts.max() * 1e3:.1f} mV turns the unit off at gm/ID {gm_id:g}")
    return weights


def unit_errors_lsb(weights):
    """Error of each unit against the mean unit, in LSB (one unit is one LSB)."""
    weights = np.asarray(weights, dtype=float)
    return weights / weights.mean() - 1.0


def worst_unit(errors, names):
    """The unit error of largest magnitude, with its sign and the unit's name."""
    if len(errors) != len(names):
        raise MeasureError(f"{len(errors)} errors for {len(names)} units")
    return worst_over(dict(zip(names, errors)))


def group_errors_lsb(weights, groups, mean):
    """Error of each group of units against as many mean units, in LSB.

    groups maps a group's name to the indices of its units in weights.
    """
    weights = np.asarray(weights, dtype=float)
    return {name: float(weights[list(members)].sum() / mean - len(members)) for name, members in groups.items()}


def ramp_linearity(cells, binary):
    """Worst end-point INL and DNL in LSB over every start position, from the weights of the sources.

    cells holds the 16 unary cells in ring order and binary the 1, 2, 4 and
    8 LSB sources. Level m of start s holds the m cells from s on, wrapping
    round, and each is composed with the 16 binary words as the ramp bench does.
    """
    cells = np.asarray(cells, dtype=float)
    binary = np.asarray(binary, dtype=float)
    if cells.shape != (RING,) or binary.shape != (BINARY_BITS,):
        raise MeasureError(f"need {RING} cell and {BINARY_BITS} binary weights, "
                           f"got {cells.shape} and {binary.shape}")
    words = np.arange(1 << BINARY_BITS)
    binary_levels = ((words[:, None] >> np.arange(BINARY_BITS)) & 1) @ binary
    full_scale = cells.sum() + binary.sum()
    inl = {}
    dnl = {}
    for start in range(RING):
        run = cells[(start + np.arange(RING - 1)) % RING]
        unary_levels = np.concatenate([[0.0], np.cumsum(run)])
        linearity = endpoint_inl_dnl(compose_levels(unary_levels, binary_levels), full_scale / 2)
        inl[start] = linearity.inl[np.argmax(np.abs(linearity.inl))]
        dnl[start] = linearity.dnl[np.argmax(np.abs(linearity.dnl))]
    return Ramp(worst_over(inl), worst_over(dnl))

#!/usr/bin/env python3
"""Source rail resistance of the drawn blocks"""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

import gdstk
import numpy as np
from gmid_lookup import QueryError, load_table, lookup

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from dac8 import MeasureError, rails  # noqa: E402

TCL = ROOT / "scripts" / "rails_extract.tcl"
NET = "AVSS"
GATE = "VBN"
CASCODE_GATE = "VCN"
MODEL = "sky130_fd_pr__nfet_01v8"
UNIT_WIDTH = 2.0
UNIT_LENGTH = 4.0
UNIT_CURRENT = 3.922e-6
SPREAD_LIMIT_MV = 0.2
MAGIC_TIMEOUT = 600

# GDS purposes of the kit's metal labels and drawing; the metal is grown by 10 nm,
# so that a node on its edge still counts
LABEL_PURPOSES = (5, 16)
DRAWING = 20
EDGE_GROWTH = 0.01

# Units in each cell, by the label on the cascode drain
BLOCKS = {
    "unary_array": {f"A_{index}": 16 for index in range(16)},
    "binary_sources": {f"A_{index}": 1 << index for index in range(4)},
}


class Failure(Exception):
    pass


def gm_id(corner, vds):
    """gm/ID of the unit source at its current density, from the kit's tables."""
    try:
        _, table = load_table(ROOT / "tables", "nfet_01v8", corner)
        point = lookup(table, UNIT_LENGTH, 0.0, vds, id_per_w=UNIT_CURRENT / UNIT_WIDTH)
    except QueryError as error:
        raise Failure(f"gm/ID lookup: {error}") from None
    return point["gm_id"]


def extract(cell, gds, folder):
    """Run Magic's resistance extraction of the rail on one block; return its outputs."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise Failure("PDK_ROOT is not set")
    rcfile = Path(pdk) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    for path in (rcfile, TCL, gds):
        if not path.is_file():
            raise Failure(f"{path}: no such file")

    # clear the last run's outputs, so that a failed run leaves none behind
    folder.mkdir(parents=True, exist_ok=True)
    flat = f"{cell}_flat"
    outputs = {suffix: folder / f"{flat}{suffix}" for suffix in (".spice", ".res.ext", ".units")}
    log = folder / "magic.log"
    for path in list(outputs.values()) + [folder / f"{flat}.ext", log]:
        path.unlink(missing_ok=True)

    environment = dict(os.environ, RAILS_GDS=str(gds.resolve()), RAILS_CELL=cell, RAILS_NET=NET)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(TCL)]
    try:
        with open(log, "w") as stream:
            status = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                    stdout=stream, stderr=subprocess.STDOUT, timeout=MAGIC_TIMEOUT).returncode
    except FileNotFoundError:
        raise Failure("magic is not installed") from None
    except subprocess.TimeoutExpired:
        raise Failure(f"{cell}: Magic ran for more than {MAGIC_TIMEOUT} s (log in {log})") from None
    if status != 0:
        tail = "".join(log.read_text().splitlines(keepends=True)[-5:])
        raise Failure(f"{cell}: Magic exited with status {status} (log in {log}):\n{tail}")
    for path in outputs.values():
        if not path.is_file() or path.stat().st_size == 0:
            raise Failure(f"{cell}: Magic wrote no {path} (log in {log})")
    return outputs


def labels(gds, cell, text):
    """Labels with the given text in the top cell, each with the merged metal under it, in um."""
    library = gdstk.read_gds(str(gds), unit=1e-6)
    tops = [item for item in library.cells if item.name == cell]
    if not tops:
        raise Failure(f"{gds} has no cell {cell}")
    flat = tops[0].copy(f"{cell}_flat").flatten()
    found = []
    for label in tops[0].labels:
        if label.text != text:
            continue
        if label.texttype not in LABEL_PURPOSES:
            raise Failure(f"{gds}: {text} label on {label.layer}/{label.texttype}, which is no label purpose")
        metal = [polygon for polygon in flat.polygons
                 if polygon.layer == label.layer and polygon.datatype == DRAWING]
        pieces = [piece for piece in gdstk.boolean(metal, [], "or") if piece.contain(label.origin)]
        if not pieces:
            raise Failure(f"{gds}: the {text} label at {label.origin} um lies on no metal of layer {label.layer}")
        grown = gdstk.offset(pieces, EDGE_GROWTH)
        found.append(rails.Label(tuple(label.origin), [polygon.points for polygon in grown]))
    return found


def read_block(cell, gds, outputs):
    """The block's rail network, its labels paired with their pin nodes, and its unit sources."""
    # Magic gives the unit size in single precision, so round it to six digits
    try:
        um_per_unit = float(f"{float(outputs['.units'].read_text().split()[0]):.6g}")
    except (ValueError, IndexError):
        raise Failure(f"{outputs['.units']}: no size of a layout unit") from None
    network = rails.read_network(outputs[".res.ext"], um_per_unit)
    pairs = rails.pin_nodes(network, NET, labels(gds, cell, NET))
    devices = rails.read_devices(outputs[".spice"])
    units = rails.unit_sources(devices, NET, GATE, CASCODE_GATE, UNIT_WIDTH, UNIT_LENGTH, MODEL)

    # hold the units to the cells of the design
    try:
        rails.cell_members(units, BLOCKS[cell])
    except MeasureError as error:
        raise Failure(f"{cell}: {error}") from None
    for unit in units:
        if unit.node not in network.nodes:
            raise Failure(f"{cell}: unit source {unit.device} sits on node {unit.node}, "
                          f"which the resistance extraction does not list")
    return network, pairs, units


def millivolts(values):
    return f"{values.min() * 1e3:.4f} to {values.max() * 1e3:.4f} mV, mean {values.mean() * 1e3:.4f} mV, " \
           f"spread {np.ptp(values) * 1e3:.4f} mV"


def report(title, volts, weights, names, places):
    """Print the source voltages of a set of units and its worst unit against its own mean unit."""
    errors = rails.unit_errors_lsb(weights)
    worst = rails.worst_unit(errors, names)
    x, y = places[names.index(worst.key)]
    print(f"{title}: {len(volts)} units, source {millivolts(volts)}")
    print(f"{title}: worst unit {worst.key} at ({x:.2f}, {y:.2f}) um, {worst.value:+.5f} LSB against the mean unit")
    return np.ptp(volts) * 1e3


def main():
    parser = argparse.ArgumentParser(description="Extract the resistance of AVSS in the source blocks and solve it")
    parser.add_argument("--block", action="append", required=True, metavar="CELL=GDS",
                        help=f"a block and its GDS, of {', '.join(BLOCKS)}")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "rails", help="run folder")
    parser.add_argument("--corner", default="tt", help="corner of the gm/ID table")
    parser.add_argument("--vds", type=float, default=0.4, help="drain voltage of the unit sources, V")
    arguments = parser.parse_args()

    blocks = {}
    for item in arguments.block:
        cell, equals, gds = item.partition("=")
        if not equals or cell not in BLOCKS or not gds:
            raise Failure(f"--block {item}: give CELL=GDS with CELL one of {', '.join(BLOCKS)}")
        blocks[cell] = Path(gds)

    ratio = gm_id(arguments.corner, arguments.vds)
    print(f"rails: gm/ID {ratio:.3f} per V at {arguments.corner}, L {UNIT_LENGTH:g} um, VDS {arguments.vds:g} V, "
          f"{UNIT_CURRENT / UNIT_WIDTH * 1e6:.3f} uA/um", flush=True)

    # extract and read each block
    networks, pins, units = {}, [], []
    for cell, gds in blocks.items():
        print(f"rails: {cell}: extracting {NET} from {gds}", flush=True)
        begin = time.monotonic()
        outputs = extract(cell, gds, arguments.out / cell)
        extracted = time.monotonic()
        network, pairs, block_units = read_block(cell, gds, outputs)
        print(f"rails: {cell}: Magic {extracted - begin:.2f} s, reading {time.monotonic() - extracted:.2f} s; "
              f"{len(network.nodes)} nodes, {len(network.resistors)} resistors, {len(block_units)} unit sources",
              flush=True)
        for label, node, distance in pairs:
            print(f"rails: {cell}: {NET} label at ({label[0]:.2f}, {label[1]:.2f}) um, "
                  f"pin node at ({node[0]:.2f}, {node[1]:.2f}) um on the same metal, {distance:.2f} um away")
        networks[cell] = network
        pins.append(f"{cell}/{NET}")
        units += [(cell, unit) for unit in block_units]

    # solve both blocks joined at their pins
    begin = time.monotonic()
    joined = rails.join(networks)
    volts = rails.solve(joined, {f"{cell}/{unit.node}": UNIT_CURRENT for cell, unit in units}, pins)
    print(f"rails: solved {len(joined.nodes)} nodes in {time.monotonic() - begin:.2f} s", flush=True)

    volts = np.array([volts[f"{cell}/{unit.node}"] for cell, unit in units])
    weights = rails.unit_weights(volts, ratio)
    names = [f"{unit.device} of {cell} {unit.cell}" for cell, unit in units]
    places = [networks[cell].nodes[unit.node][0] for cell, unit in units]

    # group the units by block and by cell
    owners = {cell: [index for index, (owner, _) in enumerate(units) if owner == cell] for cell in blocks}
    cells = {}
    for cell, members in owners.items():
        found = rails.cell_members([units[index][1] for index in members], BLOCKS[cell])
        cells.update({(cell, name): [members[index] for index in group] for name, group in found.items()})

    # print each block, then all blocks together
    print()
    for cell, members in owners.items():
        report(cell, volts[members], weights[members], [names[index] for index in members],
               [places[index] for index in members])
    spread = report("all blocks", volts, weights, names, places)

    # print each source against as many mean units
    mean = weights.mean()
    errors = rails.group_errors_lsb(weights, cells, mean)
    print(f"\ncurrent error of each source against as many mean units of all {len(units)}:")
    for (cell, name), members in cells.items():
        print(f"  {cell} {name:<5} {len(members):2d} units, source mean {volts[members].mean() * 1e3:.4f} mV, "
              f"{errors[cell, name]:+.5f} LSB")

    # compose the ramp from the rail alone
    if "unary_array" in blocks:
        unary = [weights[cells["unary_array", f"A_{index}"]].sum() for index in range(rails.RING)]
        if "binary_sources" in blocks:
            binary = [weights[cells["binary_sources", f"A_{bit}"]].sum() for bit in range(rails.BINARY_BITS)]
        else:
            # The schematic's binary sources sit on an ideal ground, as the sign-off simulated them
            # before they were drawn, so each unit sees 0 V at its source.
            print("binary_sources not extracted: each binary unit sits on an ideal ground, as in the schematic")
            ideal = float(rails.unit_weights(np.zeros(1), ratio)[0])
            binary = [ideal * (1 << bit) for bit in range(rails.BINARY_BITS)]
        ramp = rails.ramp_linearity(unary, binary)
        print(f"\nramp from the rail alone: INL {ramp.inl.value:+.4f} LSB at start {ramp.inl.key}, "
              f"DNL {ramp.dnl.value:+.4f} LSB at start {ramp.dnl.key}")
    else:
        print("\nramp not composed, because unary_array was not extracted")
    print(f"spread of the unit source voltages {spread:.4f} mV over {len(units)} units, "
          f"within {SPREAD_LIMIT_MV:g} mV: {'yes' if spread <= SPREAD_LIMIT_MV else 'no'}")


if __name__ == "__main__":
    try:
        main()
    except (Failure, MeasureError) as error:
        sys.exit(f"rails: error: {error}")

#!/usr/bin/env python3
"""Gate netlist to SPICE"""

import argparse
import json
import os
import re
import sys
from collections import Counter
from pathlib import Path

TOP = "rtc_encoder"
KIT_PREFIX = "sky130_fd_sc_hd__"
POWER_PINS = {"VPWR": "DVDD", "VPB": "DVDD", "VGND": "DVSS", "VNB": "DVSS"}
PORT_ORDER = ("clk", "rst_n", "rtc_en", "pd", "code", "unary", "bin")


class NetlistError(Exception):
    pass


def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None, None
    kit = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    return (kit / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib",
            kit / "spice" / "sky130_fd_sc_hd.spice")


def read_subckt_ports(path):
    """Port order of every .subckt in the kit netlist."""
    ports = {}
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    if not ports:
        raise NetlistError(f"no .subckt lines in {path}")
    return ports


def group_end(text, opening):
    """Index just past the brace that closes the group opened at text[opening]."""
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index + 1
    raise NetlistError("unbalanced braces in liberty file")


class Liberty:
    """Pin directions of the cells that are asked for."""

    def __init__(self, path):
        self.path = path
        self.text = Path(path).read_text()
        self.cells = {}

    def cell(self, name):
        if name in self.cells:
            return self.cells[name]
        pattern = re.compile(r'\bcell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(name))
        hint = self.text.find(name)
        match = None
        while hint >= 0 and not match:
            match = pattern.match(self.text, self.text.rfind("cell", 0, hint))
            hint = self.text.find(name, hint + 1)
        if not match:
            raise NetlistError(f"cell {name} not found in {self.path}")
        body = self.text[match.end() - 1:group_end(self.text, match.end() - 1)]
        pins = {}
        for pin in re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{', body):
            block = body[pin.end() - 1:group_end(body, pin.end() - 1)]
            direction = re.search(r'\bdirection\s*:\s*"?(\w+)"?', block)
            pins[pin.group(1)] = {"direction": direction.group(1) if direction else None}
        info = {"pins": pins}
        self.cells[name] = info
        return info

    def outputs(self, name):
        return [pin for pin, info in self.cell(name)["pins"].items()
                if info["direction"] == "output"]


def spice_name(text):
    name = re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_")
    # Prefix numbered nets, because ngspice may read 000 as ground
    if not name or name[0].isdigit():
        name = f"n{name}"
    return name


def port_nodes(module):
    """Node names of the top ports, in subcircuit order."""
    ports = module["ports"]
    if set(ports) != set(PORT_ORDER):
        raise NetlistError(f"top ports {sorted(ports)} differ from {sorted(PORT_ORDER)}")
    nodes = []
    for port in PORT_ORDER:
        bits = ports[port]["bits"]
        for index, bit in enumerate(bits):
            node = port.upper() if len(bits) == 1 else f"{port.upper()}_{index}"
            nodes.append((port, ports[port]["direction"], bit, node))
    return nodes


class Namer:
    """Unique, case-insensitive SPICE node names."""

    def __init__(self, reserved):
        self.used = {name.lower() for name in reserved}

    def take(self, wanted):
        name = wanted
        suffix = 1
        while name.lower() in self.used:
            name = f"{wanted}_{suffix}"
            suffix += 1
        self.used.add(name.lower())
        return name


def instance_line(instance, cell, kit_ports, connections):
    if cell not in kit_ports:
        raise NetlistError(f"{cell} has no .subckt in the kit netlist")
    nodes = []
    for pin in kit_ports[cell]:
        if pin in POWER_PINS:
            nodes.append(POWER_PINS[pin])
        elif pin in connections:
            nodes.append(connections[pin])
        else:
            raise NetlistError(f"{instance} ({cell}) leaves pin {pin} open")
    return " ".join([instance] + nodes + [cell])


def wrap(words, width=100):
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + 1 + len(word) > width:
            lines.append("+ " + word)
        else:
            lines[-1] += " " + word
    return lines


def read_spef(text):
    """Total capacitance of every net of a SPEF file, in farads, by net name."""
    scale = {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "F": 1.0}
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.MULTILINE)
    if not unit or unit.group(2).upper() not in scale:
        raise NetlistError("SPEF file has no capacitance unit")
    factor = float(unit.group(1)) * scale[unit.group(2).upper()]
    names = {}
    name_map = re.search(r"^\*NAME_MAP\s*$(.*?)^\s*$", text, re.MULTILINE | re.DOTALL)
    if name_map:
        for line in name_map.group(1).splitlines():
            fields = line.split()
            if len(fields) == 2:
                names[fields[0]] = fields[1]
    totals = {}
    for match in re.finditer(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.MULTILINE):
        name = names.get(match.group(1), match.group(1)).replace("\\", "")
        try:
            totals[name] = float(match.group(2)) * factor
        except ValueError:
            raise NetlistError(f"SPEF net {name} has capacitance {match.group(2)!r}") from None
    if not totals:
        raise NetlistError("SPEF file has no nets")
    return totals


def net_bits(module):
    """Bit of every named net, with bus bits as name[index]."""
    bits = {}
    nets = {**module.get("ports", {}), **module.get("netnames", {})}
    for netname, net in nets.items():
        offset = net.get("offset", 0)
        count = len(net["bits"])
        for index, bit in enumerate(net["bits"]):
            number = offset + (count - 1 - index if net.get("upto") else index)
            bits[netname if count == 1 else f"{netname}[{number}]"] = bit
    return bits


def convert(design, kit_ports, liberty, source, wire_loads=None):
    modules = design.get("modules", {})
    if TOP not in modules:
        raise NetlistError(f"module {TOP} not in the netlist")
    module = modules[TOP]
    ports = port_nodes(module)
    cells = module.get("cells", {})

    # Check the cells
    types = Counter()
    for name, cell in cells.items():
        kind = cell["type"]
        if not kind.startswith(KIT_PREFIX) or kind not in kit_ports:
            raise NetlistError(f"cell {name} is {kind}, not a kit cell")
        types[kind] += 1

    # Name the nets
    namer = Namer([node for _, _, _, node in ports] + ["DVDD", "DVSS"])
    names = {}
    for port, direction, bit, node in ports:
        if not isinstance(bit, int):
            raise NetlistError(f"port {node} is tied to constant {bit}")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {node} share one net")
        names[bit] = node
    for netname, net in sorted(module.get("netnames", {}).items()):
        if net.get("hide_name"):
            continue
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                label = netname if len(bits) == 1 else f"{netname}_{index}"
                names[bit] = namer.take(spice_name(label).lower())

    def node_of(bit, where):
        if not isinstance(bit, int):
            raise NetlistError(f"{where} is tied to constant {bit}")
        if bit not in names:
            names[bit] = namer.take(f"net_{bit}")
        return names[bit]

    # Instance the cells
    body = []
    drivers = {}
    for name in sorted(cells, key=lambda text: (len(text), text)):
        cell = cells[name]
        kind = cell["type"]
        outputs = set(liberty.outputs(kind))
        instance = f"X{spice_name(name)}"
        connections = {}
        for pin, bits in cell["connections"].items():
            if len(bits) != 1:
                raise NetlistError(f"{instance} pin {pin} has {len(bits)} bits")
            connections[pin] = node_of(bits[0], f"{instance} pin {pin}")
            if pin in outputs:
                drivers[bits[0]] = kind
        for pin in kit_ports[kind]:
            if pin not in POWER_PINS and pin not in connections:
                if pin not in outputs:
                    raise NetlistError(f"{instance} ({kind}) leaves input {pin} open")
                connections[pin] = namer.take(f"open_{spice_name(name)}_{pin}".lower())
        body.append(instance_line(instance, kind, kit_ports, connections))

    # Check what drives the outputs
    output_types = Counter()
    for port, direction, bit, node in ports:
        if direction == "output":
            if bit not in drivers:
                raise NetlistError(f"output {node} has no driving cell")
            output_types[drivers[bit]] += 1

    # Load every routed net with its extracted capacitance
    loads = []
    if wire_loads is not None:
        bits = net_bits(module)
        for net, capacitance in sorted(wire_loads.items()):
            if net not in bits:
                raise NetlistError(f"SPEF net {net} is not in the netlist")
            node = node_of(bits[net], f"SPEF net {net}")
            loads.append(f"Cwire_{spice_name(node)} {node} DVSS {capacitance * 1e15:.4f}f")

    # Assemble the file
    port_list = [node for _, _, _, node in ports] + ["DVDD", "DVSS"]
    lines = [
        f"* {TOP} gate netlist, generated by scripts/gates_to_spice.py from {source}",
        "* Kit cells are sky130_fd_sc_hd subcircuits, to be included from the kit netlist",
        "",
        *wrap([".subckt", TOP] + port_list),
        *body,
    ]
    if loads:
        lines += ["* extracted wire capacitance of each net, lumped to DVSS", *loads]
    lines += [f".ends {TOP}", ""]
    return "\n".join(lines), types, output_types, len(loads)


def main(argv=None):
    liberty_default, spice_default = kit_paths()
    parser = argparse.ArgumentParser(description="Write the encoder gate netlist as a SPICE subcircuit.")
    parser.add_argument("netlist", type=Path, help="Yosys JSON netlist")
    parser.add_argument("-o", "--output", type=Path, required=True, help="SPICE file to write")
    parser.add_argument("--spef", type=Path, help="extracted parasitics, lumped onto each net")
    parser.add_argument("--liberty", type=Path, default=liberty_default,
                        help="kit liberty file for pin directions (default from PDK_ROOT)")
    parser.add_argument("--kit-spice", type=Path, default=spice_default,
                        help="kit SPICE netlist for port orders (default from PDK_ROOT)")
    args = parser.parse_args(argv)

    if args.liberty is None or args.kit_spice is None:
        parser.error("PDK_ROOT is not set and --liberty or --kit-spice is missing")
    for path in (args.netlist, args.liberty, args.kit_spice, args.spef):
        if path is not None and not path.is_file():
            parser.error(f"{path} not found")

    try:
        design = json.loads(args.netlist.read_text())
        kit_ports = read_subckt_ports(args.kit_spice)
        liberty = Liberty(args.liberty)
        wire_loads = read_spef(args.spef.read_text()) if args.spef else None
        source = args.netlist.name + (f" and {args.spef.name}" if args.spef else "")
        text, types, output_types, loads = convert(design, kit_ports, liberty, source, wire_loads)
    except (NetlistError, json.JSONDecodeError, KeyError) as error:
        print(f"gates_to_spice: {error}", file=sys.stderr)
        return 1

    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)

    # Report
    print(f"wrote {args.output}")
    print(f"{sum(types.values())} cells in {TOP}")
    for kind, count in sorted(types.items()):
        print(f"  {count:4d}  {kind}")
    for kind, count in sorted(output_types.items()):
        print(f"outputs: {count} driven by {kind}")
    if args.spef:
        print(f"wire loads: {loads} nets from {args.spef.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

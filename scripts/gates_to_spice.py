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
CLOCK_CHAIN = "rtc_clock_chain"
INPUT_DELAY = "rtc_input_delay"
KIT_PREFIX = "sky130_fd_sc_hd__"
POWER_PINS = {"VPWR": "DVDD", "VPB": "DVDD", "VGND": "DVSS", "VNB": "DVSS"}
PORT_ORDER = ("clk", "rst_n", "rtc_en", "code", "unary", "bin")
CLOCK_PORT = "clk"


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
    """Pin directions and functions of the cells that are asked for."""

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
            function = re.search(r'\bfunction\s*:\s*"([^"]*)"', block)
            pins[pin.group(1)] = {
                "direction": direction.group(1) if direction else None,
                "function": function.group(1).replace(" ", "") if function else None,
            }
        info = {"pins": pins, "sequential": re.search(r'\b(ff|latch)\s*\(', body) is not None}
        self.cells[name] = info
        return info

    def outputs(self, name):
        return [pin for pin, info in self.cell(name)["pins"].items()
                if info["direction"] == "output"]

    def buffer_polarity(self, name):
        """True for a buffer, False for an inverter, an error for anything else."""
        pins = self.cell(name)["pins"]
        inputs = [pin for pin, info in pins.items() if info["direction"] == "input"]
        outputs = self.outputs(name)
        if len(inputs) != 1 or len(outputs) != 1:
            raise NetlistError(f"{name} is not a one-input, one-output cell")
        function = pins[outputs[0]]["function"]
        if function in (inputs[0], f"({inputs[0]})"):
            return True
        if function in (f"!{inputs[0]}", f"(!{inputs[0]})", f"!({inputs[0]})"):
            return False
        raise NetlistError(f"{name} is neither a buffer nor an inverter ({function})")


def spice_name(text):
    name = re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_")
    return name or "net"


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


def chain_lines(name, prefix, stages, kit_ports, liberty, input_node, output_node):
    """Instance lines of a buffer chain from input_node to output_node."""
    inverting = sum(not liberty.buffer_polarity(cell) for cell in stages)
    if inverting % 2:
        raise NetlistError(f"{name} would invert its signal ({inverting} inverting stages)")
    if not stages:
        return [f"Vshort {input_node} {output_node} 0"]
    lines = []
    node = input_node
    for number, cell in enumerate(stages, start=1):
        cell_input = next(pin for pin, info in liberty.cell(cell)["pins"].items()
                          if info["direction"] == "input")
        cell_output = liberty.outputs(cell)[0]
        last = number == len(stages)
        following = output_node if last else f"{prefix}_{number}"
        connections = {cell_input: node, cell_output: following}
        lines.append(instance_line(f"Xstage_{number}", cell, kit_ports, connections))
        node = following
    return lines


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


def convert(design, kit_ports, liberty, clock_stages, input_stages, source):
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
    namer = Namer([node for _, _, _, node in ports] + ["DVDD", "DVSS", "clk_root"])
    names = {}
    port_bits = {}
    for port, direction, bit, node in ports:
        if not isinstance(bit, int):
            raise NetlistError(f"port {node} is tied to constant {bit}")
        if bit in port_bits:
            raise NetlistError(f"ports {port_bits[bit]} and {node} share one net")
        port_bits[bit] = node
        if port == CLOCK_PORT:
            names[bit] = "clk_root"
        elif direction == "input":
            names[bit] = namer.take(f"{node.lower()}_delayed")
        else:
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

    # Assemble the file
    port_list = [node for _, _, _, node in ports] + ["DVDD", "DVSS"]
    lines = [
        f"* {TOP} gate netlist, generated by scripts/gates_to_spice.py from {source} (Yosys JSON)",
        f"* Kit cells are sky130_fd_sc_hd subcircuits, to be included from the kit netlist",
        "",
        f".subckt {CLOCK_CHAIN} CLK CLK_ROOT DVDD DVSS",
        *chain_lines(CLOCK_CHAIN, "clk", clock_stages, kit_ports, liberty, "CLK", "CLK_ROOT"),
        f".ends {CLOCK_CHAIN}",
        "",
        f".subckt {INPUT_DELAY} IN OUT DVDD DVSS",
        *chain_lines(INPUT_DELAY, "tap", input_stages, kit_ports, liberty, "IN", "OUT"),
        f".ends {INPUT_DELAY}",
        "",
        *wrap([".subckt", TOP] + port_list),
    ]
    for port, direction, bit, node in ports:
        if port == CLOCK_PORT:
            lines.append(f"Xclock {node} clk_root DVDD DVSS {CLOCK_CHAIN}")
    for port, direction, bit, node in ports:
        if port != CLOCK_PORT and direction == "input":
            lines.append(f"Xdelay_{node.lower()} {node} {names[bit]} DVDD DVSS {INPUT_DELAY}")
    lines += body
    lines += [f".ends {TOP}", ""]

    sequential = {kind for kind in output_types if liberty.cell(kind)["sequential"]}
    return "\n".join(lines), types, output_types, sequential


def main(argv=None):
    liberty_default, spice_default = kit_paths()
    parser = argparse.ArgumentParser(description="Write the encoder gate netlist as a SPICE subcircuit.")
    parser.add_argument("netlist", type=Path, help="Yosys JSON netlist")
    parser.add_argument("-o", "--output", type=Path, required=True, help="SPICE file to write")
    parser.add_argument("--clock-stages", type=int, default=2,
                        help="buffers from CLK to the flip-flops, counting the root (default 2)")
    parser.add_argument("--clock-cell", default=f"{KIT_PREFIX}clkbuf_4",
                        help="cell of every clock stage before the root")
    parser.add_argument("--clock-root-cell", default=f"{KIT_PREFIX}clkbuf_16",
                        help="cell of the last clock stage, which drives every flip-flop")
    parser.add_argument("--input-stages", type=int, default=3,
                        help="buffers in front of every data input (default 3, 0 for none)")
    parser.add_argument("--input-cell", default=f"{KIT_PREFIX}clkbuf_1",
                        help="cell of the input delay stages")
    parser.add_argument("--liberty", type=Path, default=liberty_default,
                        help="kit liberty file for pin directions (default from PDK_ROOT)")
    parser.add_argument("--kit-spice", type=Path, default=spice_default,
                        help="kit SPICE netlist for port orders (default from PDK_ROOT)")
    args = parser.parse_args(argv)

    if args.liberty is None or args.kit_spice is None:
        parser.error("PDK_ROOT is not set and --liberty or --kit-spice is missing")
    if args.clock_stages < 1:
        parser.error("--clock-stages must be at least 1")
    if args.input_stages < 0:
        parser.error("--input-stages cannot be negative")
    for path in (args.netlist, args.liberty, args.kit_spice):
        if not path.is_file():
            parser.error(f"{path} not found")

    clock_stages = [args.clock_cell] * (args.clock_stages - 1) + [args.clock_root_cell]
    input_stages = [args.input_cell] * args.input_stages

    try:
        design = json.loads(args.netlist.read_text())
        kit_ports = read_subckt_ports(args.kit_spice)
        liberty = Liberty(args.liberty)
        text, types, output_types, sequential = convert(
            design, kit_ports, liberty, clock_stages, input_stages, args.netlist.name)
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
    print("clock chain: " + " -> ".join(clock_stages))
    ports = design["modules"][TOP]["ports"]
    delayed = sum(len(port["bits"]) for name, port in ports.items()
                  if port["direction"] == "input" and name != CLOCK_PORT)
    if input_stages:
        print(f"input delay: {len(input_stages)} x {args.input_cell} on each of {delayed} inputs")
    else:
        print("input delay: none")
    for kind, count in sorted(output_types.items()):
        role = "flip-flop" if kind in sequential else "combinational cell"
        print(f"outputs: {count} driven by {role} {kind}")
    if len(sequential) != len(output_types):
        print("gates_to_spice: some outputs are not driven by flip-flops", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

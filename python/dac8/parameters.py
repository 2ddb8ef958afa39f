"""Model parameters from the transistors"""

import math
import os
import re
import subprocess
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import MeasureError
from .measure import crossings, trapezoid, window_samples
from .waves import read_wrdata

ROOT = Path(__file__).resolve().parent.parent.parent
FIXTURE = ROOT / "benches" / "model_core.spice"
CORE = ROOT / "circuits" / "dac8_core.spice"
KIT_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_4")

UNARY = 16
BINARY = 4
CELLS = UNARY + BINARY
FORCE_SOURCES = [f"vfu{index}" for index in range(UNARY)] + [f"vfb{index}" for index in range(BINARY)]
SIDES = ("p", "n")

# hold voltage below AVDD, and the step of each side at the second point (OUTN moves
# against OUTP so that the total load current stays constant)
HOLD_DROP = 0.25
HOLD_STEP = 0.1
STEPS = (HOLD_STEP, -HOLD_STEP)

# AC probe at mid-scale, about the output pole
AC_CODE = 128
AC_FREQUENCY = 100e6

# Clocked transient: unary cell 8 turns on at the falling edge at 20 ns and off at the one
# at 60 ns, and the cycle before each step holds the clock's feedthrough alone. Check the
# latency and areas with --at tran_reltol=1e-5.
TRANSIENT_CODE = 128
PERIOD = 20e-9
TURN_ON_EDGE = 0
TURN_OFF_EDGE = 2
TRANSIENT_STOP = 81e-9
TRANSIENT_RELTOL = float(os.environ.get("SIGNOFF_TRAN_RELTOL", "1e-4"))
SETTLED_WINDOW = 1e-9

# A cell must move at least this share of one LSB from one side to the other
MIN_STEER = 0.5
LSB_CURRENT = 62.75e-6 / 16

# a unary cell moves the output by 16 LSB, 62.75 mV, so a step below a quarter of that is no step
MIN_UNARY_STEP = 0.016


class Parameters(NamedTuple):
    hold_voltage: float
    load_voltage: tuple
    load_conductance: tuple
    capacitance: tuple
    latency: float
    area_on: float
    area_off: float
    high_side: tuple
    current: np.ndarray
    conductance: np.ndarray


def kit_cells(library):
    """The subcircuits of the kit cells that the fixture uses, from the kit's SPICE library."""
    try:
        text = Path(library).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the kit library {library}: {error}") from None
    blocks = []
    for name in KIT_CELLS:
        match = re.search(rf"^\.subckt {name} .*?^\.ends\b.*?$", text, flags=re.M | re.S | re.I)
        if match is None:
            raise MeasureError(f"{library} holds no subcircuit {name}")
        blocks.append(match.group(0))
    return "\n".join(blocks) + "\n"


def _alter_forces(levels, previous):
    """alter lines that set the force sources to levels, skipping those already there."""
    return [f"alter {source} dc = {level}" for source, level, old in zip(FORCE_SOURCES, levels, previous)
            if level != old]


def configurations():
    """Name and force levels of each held configuration: every cell low, every cell high,
    and each cell alone against the others."""
    result = [("low", [0] * CELLS), ("high", [1] * CELLS)]
    for cell in range(CELLS):
        result.append((f"low_{cell}", [int(index == cell) for index in range(CELLS)]))
    for cell in range(CELLS):
        result.append((f"high_{cell}", [int(index != cell) for index in range(CELLS)]))
    return result


def write_deck(folder, header, netlist, vdd, ramp_starts=(), clocked=True):
    """Write the parameter deck, and the transistor ramps at ramp_starts, into folder.

    Without the clocked transient the deck measures the static parameters and the
    output capacitance only.
    """
    folder = Path(folder)
    hold = vdd - HOLD_DROP
    lines = [
        "dac8 model parameters",
        f".include {header}",
        f".include {netlist}",
        ".include kit_cells.spice",
        f".include {CORE}",
        f".include {FIXTURE}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "",
        "* held outputs",
        "alter rholdp = 1e-3",
        "alter rholdn = 1e-3",
    ]
    levels = [0] * CELLS
    for name, wanted in configurations():
        lines += _alter_forces(wanted, levels)
        levels = wanted
        lines += [f"dc vhold {hold:.6f} {hold + HOLD_STEP:.6f} {HOLD_STEP:.6f}",
                  f"wrdata hold_{name}.txt i(vholdp) i(vholdn)",
                  f"echo \"held configuration {name}\""]
    lines += _alter_forces([0] * CELLS, levels)
    lines += [
        "",
        "* open outputs, output admittance at mid-scale",
        "alter rholdp = 1e12",
        "alter rholdn = 1e12",
        f"alter vcode dc = {AC_CODE}",
        "alter @iacp[acmag] = 1",
        f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
        "wrdata ac_p.txt v(outp)",
        "alter @iacp[acmag] = 0",
        "alter @iacn[acmag] = 1",
        f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
        "wrdata ac_n.txt v(outn)",
        "alter @iacn[acmag] = 0",
        "echo \"output admittance\"",
    ]
    if clocked:
        lines += [
            "",
            "* one unary cell on and off, clocked",
            f"alter vcode dc = {TRANSIENT_CODE}",
            f"option reltol={TRANSIENT_RELTOL:g}",
            "save v(clk) v(outp) v(outn) v(dvdd_src)",
            f"tran 10p {TRANSIENT_STOP:g} 0 50p",
            "wrdata transient.txt v(clk) v(outp) v(outn) v(dvdd_src)",
            "echo \"clocked transient\"",
            "option reltol=1e-3",
        ]
    lines += ["alter vcode dc = 0"]
    for start in ramp_starts:
        lines += [
            "",
            f"* every code at start position {start}, open outputs",
            f"alter vstart dc = {start}",
            "dc vcode 0 255 1",
            f"wrdata ramp_{start}.txt v(outp)-v(outn)",
            f"echo \"swept every code at start position {start}\"",
        ]
    lines += ["rusage time", "quit", ".endc", ".end", ""]
    deck = folder / "model_parameters.sp"
    deck.write_text("\n".join(lines))
    return deck


def run_deck(folder, header, netlist, vdd, ramp_starts=(), clocked=True, library=None):
    """Write and run the parameter deck in folder; return ngspice's CPU time in seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if library is None:
        library = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    (folder / "kit_cells.spice").write_text(kit_cells(library))

    # Remove the waveforms of an earlier run, so that a failed analysis cannot leave them
    for pattern in ("hold_*.txt", "ac_*.txt", "transient.txt", "ramp_*.txt"):
        for stale in folder.glob(pattern):
            stale.unlink()
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    deck = write_deck(folder, header, netlist, vdd, ramp_starts, clocked)
    log = folder / "model_parameters.log"
    print(f"running ngspice on {deck}", flush=True)
    before = os.times()
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, check=False)
    after = os.times()
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        if re.match(r"\s*error\b", line, flags=re.I):
            raise MeasureError(f"ngspice: {line.strip()} (see {log})")
    return (after.children_user - before.children_user) + (after.children_system - before.children_system)


def _hold_currents(folder, name, hold):
    """Hold currents of a configuration as [side][point], with the points checked."""
    waves = read_wrdata(Path(folder) / f"hold_{name}.txt", ["i(vholdp)", "i(vholdn)"])
    expected = np.array([hold, hold + HOLD_STEP])
    if waves.scale.size != 2 or not np.allclose(waves.scale, expected, atol=1e-6):
        raise MeasureError(f"hold_{name}.txt: the hold voltage runs {waves.scale}, not {expected}")
    return np.array([waves["i(vholdp)"], waves["i(vholdn)"]])


def cell_parameters(held, steps):
    """Polarity, current and conductance of each cell on each side from the held configurations.

    held[name] is the hold current injected into each side at the hold voltage and at
    that voltage plus the side's step, as [side][point]. A cell that goes high leaves its low side and joins
    its high side, so its current on a side is the change of that side's hold current.
    """
    high_side = []
    current = np.zeros((CELLS, 2))
    conductance = np.zeros((CELLS, 2))
    for cell in range(CELLS):
        rise = held[f"low_{cell}"] - held["low"]
        fall = held[f"high_{cell}"] - held["high"]

        # the side whose current rises when the cell goes high is its high side
        joined = int(np.argmax(rise[:, 0]))
        left = 1 - joined
        least = MIN_STEER * LSB_CURRENT
        if not (rise[joined, 0] > least and rise[left, 0] < -least
                and fall[joined, 0] < -least and fall[left, 0] > least):
            raise MeasureError(
                f"cell {cell} does not steer between the sides: going high moves "
                f"{rise[0, 0] * 1e6:+.3f} uA on P and {rise[1, 0] * 1e6:+.3f} uA on N, going low "
                f"{fall[0, 0] * 1e6:+.3f} uA and {fall[1, 0] * 1e6:+.3f} uA")
        high_side.append(joined)

        # high side from the low configurations, low side from the high ones
        current[cell, joined] = rise[joined, 0]
        conductance[cell, joined] = (rise[joined, 1] - rise[joined, 0]) / steps[joined]
        current[cell, left] = fall[left, 0]
        conductance[cell, left] = (fall[left, 1] - fall[left, 0]) / steps[left]
    return tuple(high_side), current, conductance


def load_parameters(held, high_side, current, conductance, hold, steps):
    """Open-circuit voltage and conductance of each side's load, off cells included.

    Each side is taken from the configuration, every cell low or every cell high, with
    the fewest cells on it, and those cells' own currents are taken out.
    """
    voltage = []
    load = []
    for side in range(2):
        on_when_low = [cell for cell in range(CELLS) if high_side[cell] != side]
        on_when_high = [cell for cell in range(CELLS) if high_side[cell] == side]
        name, cells = ("low", on_when_low) if len(on_when_low) <= len(on_when_high) else ("high", on_when_high)
        base = held[name][side].copy()
        for cell in cells:
            base -= current[cell, side] + conductance[cell, side] * np.array([0.0, steps[side]])

        # the hold source supplies G (V - V_L) when no cell is on the side
        slope = (base[1] - base[0]) / steps[side]
        if not slope > 0:
            raise MeasureError(f"side {SIDES[side].upper()} has load conductance {slope:.6g} S")
        load.append(slope)
        voltage.append(hold - base[0] / slope)
    return tuple(voltage), tuple(load)


def capacitance_from_ac(folder, side_name, frequency):
    """Capacitance and conductance of an output from its impedance to a unit AC current."""
    waves = read_wrdata(Path(folder) / f"ac_{side_name}.txt", complex_values=True, min_rows=1)
    impedance = waves[waves.names[0]]
    if impedance.size != 1 or not math.isclose(waves.scale[0], frequency, rel_tol=1e-6):
        raise MeasureError(f"ac_{side_name}.txt: expected one point at {frequency:g} Hz")
    admittance = 1.0 / impedance[0]
    capacitance = admittance.imag / (2 * math.pi * frequency)
    if not capacitance > 0:
        raise MeasureError(f"output {side_name.upper()} reads a capacitance of {capacitance:.6g} F")
    return capacitance, admittance.real


def step_response_area(time, vout, edge, old, new, latency, tau, stop):
    """Integral from edge to stop of vout less the step from old to new through the pole."""
    times, values = window_samples(time, vout, edge, stop)
    later = np.clip(times - edge - latency, 0.0, None)
    return trapezoid(times, values - (new + (old - new) * np.exp(-later / tau)))


def quiet_area(time, vout, start, stop):
    """Integral over a cycle without switching of vout less its settled value at the end."""
    settled = _settled(time, vout, stop)
    times, values = window_samples(time, vout, start, stop)
    return trapezoid(times, values - settled)


def _settled(time, vout, edge):
    """Mean of vout over the window before an edge."""
    inside = (time >= edge - SETTLED_WINDOW) & (time <= edge)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than 2 samples in the {SETTLED_WINDOW * 1e9:g} ns before {edge * 1e9:.3f} ns")
    return float(np.mean(vout[inside]))


def dynamics(time, clock, vout, half, tau):
    """Latency and the glitch areas of a cell turning on and off, from the clocked transient.

    tau is the differential output's time constant. The latency puts the midpoint of the
    modelled exponential at the midpoint crossing of the step. Each area is the integral
    over the cycle of vout less the model's own response, less the same integral over
    the quiet cycle before it, which holds the clock's own feedthrough.
    """
    falls = crossings(time, clock, half, "fall")
    needed = TURN_OFF_EDGE + 2
    if falls.size and falls[0] < 0.75 * PERIOD:
        raise MeasureError(f"the first falling clock edge is at {falls[0] * 1e9:.2f} ns, before one whole period")
    if falls.size < needed:
        raise MeasureError(f"the transient has {falls.size} falling clock edges, {needed} are needed")
    latencies = []
    steps = []
    for edge_index in (TURN_ON_EDGE, TURN_OFF_EDGE):
        edge = falls[edge_index]
        old = _settled(time, vout, edge)
        new = _settled(time, vout, falls[edge_index + 1])
        if abs(new - old) < MIN_UNARY_STEP:
            raise MeasureError(f"the output moves {abs(new - old) * 1e3:.2f} mV at {edge * 1e9:.2f} ns, "
                               f"too little for one unary cell")
        middle = crossings(time, vout, 0.5 * (old + new), "both")
        middle = middle[middle > edge]
        if middle.size == 0:
            raise MeasureError(f"the output never crosses its midpoint after {edge * 1e9:.2f} ns")
        latencies.append(middle[0] - edge - tau * math.log(2))
        steps.append((edge, old, new))
    latency = max(0.0, float(np.mean(latencies)))

    areas = []
    for edge, old, new in steps:
        following = falls[falls > edge + 0.5 * PERIOD][0]
        quiet = quiet_area(time, vout, max(edge - (following - edge), time[0]), edge)
        areas.append(step_response_area(time, vout, edge, old, new, latency, tau, following) - quiet)
    return latency, latencies, areas[0], areas[1]


def steered_side(high_side, cell, level):
    """Side (0 for P, 1 for N) that a cell's current goes to at a data level."""
    return high_side[cell] if level else 1 - high_side[cell]


def read_parameters(folder, vdd, clocked=True):
    """Every model parameter from a run of the parameter deck in folder.

    A deck run without its clocked transient leaves the latency and the glitch areas at
    zero, which a static ramp never reads because each code is held for whole cycles.
    """
    folder = Path(folder)
    hold = vdd - HOLD_DROP
    held = {name: _hold_currents(folder, name, hold) for name, _ in configurations()}
    high_side, current, conductance = cell_parameters(held, STEPS)
    load_voltage, load_conductance = load_parameters(held, high_side, current, conductance, hold, STEPS)

    # check superposition on the configurations left out
    report = []
    for name, levels in (("high", [1] * CELLS), ("low", [0] * CELLS)):
        for side in range(2):
            predicted = -load_conductance[side] * (load_voltage[side] - hold)
            for cell in range(CELLS):
                if steered_side(high_side, cell, levels[cell]) == side:
                    predicted += current[cell, side]
            report.append((name, SIDES[side], held[name][side][0] - predicted))

    capacitance = []
    for side in SIDES:
        value, _ = capacitance_from_ac(folder, side, AC_FREQUENCY)
        capacitance.append(value)

    if not clocked:
        parameters = Parameters(hold, load_voltage, load_conductance, tuple(capacitance), 0.0, 0.0, 0.0,
                                high_side, current, conductance)
        return parameters, {"superposition": report}

    # differential time constant at the transient's code, for the latency and areas
    waves = read_wrdata(folder / "transient.txt", ["v(clk)", "v(outp)", "v(outn)", "v(dvdd_src)"])
    vout = waves["v(outp)"] - waves["v(outn)"]
    half = 0.5 * float(np.median(waves["v(dvdd_src)"]))
    taus = []
    for side in range(2):
        total = load_conductance[side]
        for cell in range(CELLS):
            if steered_side(high_side, cell, _transient_level(cell)) == side:
                total += conductance[cell, side]
        taus.append(capacitance[side] / total)
    tau = float(np.mean(taus))
    latency, latencies, area_on, area_off = dynamics(waves.time, waves["v(clk)"], vout, half, tau)
    parameters = Parameters(hold, load_voltage, load_conductance, tuple(capacitance), latency,
                            area_on, area_off, high_side, current, conductance)
    return parameters, {"superposition": report, "latencies": latencies, "tau": tau}


def _transient_level(cell):
    """Data level of a cell before the toggled cell turns on in the transient."""
    msb = TRANSIENT_CODE >> 4
    if cell < UNARY:
        return int(cell < msb)
    return (TRANSIENT_CODE >> (cell - UNARY)) & 1


def format_parameters(sets):
    """Text of a parameter file holding each parameter set in turn."""
    lines = []
    for index, parameters in enumerate(sets):
        lines.append(f"set {index}")
        lines.append(f"hold_voltage {parameters.hold_voltage:.12g}")
        for side, name in enumerate(SIDES):
            lines.append(f"load_voltage_{name} {parameters.load_voltage[side]:.12g}")
            lines.append(f"load_conductance_{name} {parameters.load_conductance[side]:.12g}")
            lines.append(f"capacitance_{name} {parameters.capacitance[side]:.12g}")
        lines.append(f"latency {parameters.latency:.12g}")
        lines.append(f"area_on {parameters.area_on:.12g}")
        lines.append(f"area_off {parameters.area_off:.12g}")
        for cell in range(CELLS):
            lines.append(f"high_side_{cell} {parameters.high_side[cell]}")
            for side, name in enumerate(SIDES):
                lines.append(f"current_{name}_{cell} {parameters.current[cell, side]:.12g}")
                lines.append(f"conductance_{name}_{cell} {parameters.conductance[cell, side]:.12g}")
    return "\n".join(lines) + "\n"


def describe(parameters):
    """Lines that print every parameter."""
    lines = [f"hold voltage {parameters.hold_voltage:.6f} V"]
    for side, name in enumerate(SIDES):
        lines.append(f"side {name.upper()}: load {parameters.load_voltage[side]:.6f} V, "
                     f"{1 / parameters.load_conductance[side]:.3f} ohm, "
                     f"capacitance {parameters.capacitance[side] * 1e12:.4f} pF")
    lines.append(f"latency {parameters.latency * 1e9:.4f} ns, glitch area on {parameters.area_on * 1e12:+.4f} pV s, "
                 f"off {parameters.area_off * 1e12:+.4f} pV s")
    for cell in range(CELLS):
        label = f"unary {cell}" if cell < UNARY else f"binary {cell - UNARY}"
        lines.append(f"{label:9s}: high steers to {SIDES[parameters.high_side[cell]].upper()}, "
                     f"P {parameters.current[cell, 0] * 1e6:.5f} uA {parameters.conductance[cell, 0] * 1e9:+.4f} nS, "
                     f"N {parameters.current[cell, 1] * 1e6:.5f} uA {parameters.conductance[cell, 1] * 1e9:+.4f} nS")
    return lines

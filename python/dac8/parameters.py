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
from .reference import NOMINAL_IREF, VARIABLE, lsb_current
from .waves import read_wrdata

ROOT = Path(__file__).resolve().parent.parent.parent
FIXTURE = ROOT / "benches" / "model_core.spice"
CLOCK_LOAD = ROOT / "benches" / "model_clock_load.spice"
CORE = ROOT / "circuits" / "dac8_core.spice"
ENCODER = ROOT / "build" / "encoder" / "rtc_encoder.spice"
FIXTURE_KIT_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__dfxtp_1")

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

# Clocked transient at code 128: unary cell 8, which stands for every unary cell, and then
# each binary cell turn on at one falling edge and off two edges later, four edges apart,
# so the cycle before each step holds the clock's feedthrough alone. The force sources of
# the fixture follow this schedule. Check the timing and areas with --at tran_reltol=1e-5
# and --at tran_max_step=50e-12.
TRANSIENT_CODE = 128
PERIOD = 20e-9
TOGGLED = (8, UNARY, UNARY + 1, UNARY + 2, UNARY + 3)
EDGES_PER_CELL = 4
TURN_OFF_AFTER = 2
TRANSIENT_STOP = (len(TOGGLED) * EDGES_PER_CELL) * PERIOD + 1e-9

# The whole circuit's loads on CLK (the routed encoder's clock root and the bench flip-flops)
# run with unary cell 8 alone, in a deck of their own. They delay every cell by the same
# time, so the binary cells' skews and areas come from the transient above, where CLK drives
# the core alone. A largest step of 50 ps moves the latency by 2 ps and the areas by up to
# 0.3 pV s (0.004 LSB of a cycle) against 0.2 ns, at twice the CPU time.
LOADED_STOP = EDGES_PER_CELL * PERIOD + 1e-9
TRANSIENT_RELTOL = float(os.environ.get("SIGNOFF_TRAN_RELTOL", "1e-4"))
TRANSIENT_MAX_STEP = float(os.environ.get("SIGNOFF_TRAN_MAX_STEP", "0.2e-9"))
SETTLED_WINDOW = 1e-9

# A cell must move at least this share of one LSB, at the run's IREF, from one side to the other
MIN_STEER = 0.5

# A step in the transient must lie within this share of the one that the cell's held
# current gives, so that a cell toggled out of turn fails
STEP_TOLERANCE = 0.25


class Parameters(NamedTuple):
    hold_voltage: float
    load_voltage: tuple
    load_conductance: tuple
    capacitance: tuple
    latency: float
    high_side: tuple
    current: np.ndarray
    conductance: np.ndarray
    skew: np.ndarray
    area_on: np.ndarray
    area_off: np.ndarray


class CellDynamics(NamedTuple):
    latency: float
    latencies: tuple
    midpoints: tuple
    area_on: float
    area_off: float


def kit_library():
    """The kit's SPICE library of standard cells."""
    return Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def encoder_cells(netlist=ENCODER):
    """Names of the kit cells that the routed encoder instantiates."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the routed encoder {netlist} (run make encoder): {error}") from None
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    names = sorted(set(re.findall(r"\bsky130_fd_sc_hd__\w+", "\n".join(lines))))
    if ".subckt rtc_encoder " not in text or not names:
        raise MeasureError(f"{netlist} holds no rtc_encoder built from kit cells")
    return names


def kit_cells(library, names):
    """The subcircuits of the named kit cells, from the kit's SPICE library."""
    try:
        text = Path(library).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the kit library {library}: {error}") from None
    blocks = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends\b.*?$", text, flags=re.M | re.S | re.I)
        if match is None:
            raise MeasureError(f"{library} holds no subcircuit {name}")
        blocks.append(match.group(0))
    return "\n".join(blocks) + "\n"


def clock_tree_load(netlist=ENCODER, depth=2):
    """SPICE lines of the routed encoder's cells within depth stages of its CLK pin, with their wires.

    Every clock sink of the encoder sits behind the root buffer and one more stage, so the
    deeper tree does not load the CLK pin. Nets are renamed into the fixture's: CLK to clk,
    the supplies to 0 and dvdd, and every other net into enc_NET.
    """
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the routed encoder {netlist} (run make encoder): {error}") from None
    instances = [line.split() for line in text.splitlines() if line[:1] in "Xx" and len(line.split()) > 2]
    wires = [line.split() for line in text.splitlines() if line[:1] in "Cc" and len(line.split()) == 4]
    supplies = {"DVSS": "0", "DVDD": "dvdd"}

    # take each stage that shares a signal net with the stages before it
    reached, chosen = {"CLK"}, []
    for stage in range(depth):
        cells = [cell for cell in instances if cell not in chosen and reached & set(cell[1:-1])]
        if not cells:
            raise MeasureError(f"{netlist}: no cell at stage {stage + 1} from the CLK pin")
        chosen += cells
        reached |= {net for cell in cells for net in cell[1:-1] if net not in supplies}

    def rename(net):
        return supplies.get(net, "clk" if net == "CLK" else f"enc_{net}")

    lines = [" ".join([f"XENC_{cell[0][1:]}", *map(rename, cell[1:-1]), cell[-1]]) for cell in chosen]
    lines += [f"CENC_{name[1:]} {rename(a)} {rename(b)} {value}" for name, a, b, value in wires
              if {a, b} & reached and {a, b} <= reached | set(supplies)]
    return lines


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


def _deck_start(title, header, netlist, clock_load, iref):
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        ".include kit_cells.spice",
        f".include {CORE}",
    ]
    # Define iref once: the header holds it where the run sets it, because ngspice can
    # lose the parameter after one that is defined twice
    if VARIABLE not in os.environ:
        lines.append(f".param iref={iref:.12g}")
    lines.append(f".include {FIXTURE}")
    if clock_load:
        lines += [
            f".include {CLOCK_LOAD}",
            "",
            "* the routed encoder's clock root and the stage after it, with their wires",
            *clock_tree_load(),
        ]
    return lines + [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
    ]


def write_deck(folder, header, netlist, vdd, ramp_starts=(), clocked=True, iref=NOMINAL_IREF):
    """Write the parameter deck, and the transistor ramps at ramp_starts, into folder.

    Without the clocked transient the deck measures the static parameters and the
    output capacitance only.
    """
    folder = Path(folder)
    hold = vdd - HOLD_DROP
    lines = _deck_start("dac8 model parameters", header, netlist, clock_load=False, iref=iref)
    lines += [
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
            "* unary cell 8 and each binary cell on and off, clocked",
            f"alter vcode dc = {TRANSIENT_CODE}",
            f"option reltol={TRANSIENT_RELTOL:g}",
            "save v(clk) v(outp) v(outn) v(dvdd_src)",
            f"tran 10p {TRANSIENT_STOP:g} 0 {TRANSIENT_MAX_STEP:g}",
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


def write_loaded_deck(folder, header, netlist, iref=NOMINAL_IREF):
    """Write the clocked transient of unary cell 8 with the whole circuit's loads on CLK."""
    lines = _deck_start("dac8 model latency with the whole circuit's clock load", header, netlist, clock_load=True, iref=iref)
    lines += [
        "",
        "* unary cell 8 on and off, open outputs",
        f"alter vcode dc = {TRANSIENT_CODE}",
        f"option reltol={TRANSIENT_RELTOL:g}",
        "save v(clk) v(outp) v(outn) v(dvdd_src)",
        f"tran 10p {LOADED_STOP:g} 0 {TRANSIENT_MAX_STEP:g}",
        "wrdata transient_loaded.txt v(clk) v(outp) v(outn) v(dvdd_src)",
        "echo \"clocked transient with the clock load\"",
        "rusage time", "quit", ".endc", ".end", "",
    ]
    deck = Path(folder) / "model_loaded.sp"
    deck.write_text("\n".join(lines))
    return deck


def _ngspice(folder, deck):
    """Run one deck in folder, failing on a non-zero exit or an error line."""
    log = deck.with_suffix(".log")
    print(f"running ngspice on {deck}", flush=True)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        if re.match(r"\s*error\b", line, flags=re.I):
            raise MeasureError(f"ngspice: {line.strip()} (see {log})")


def run_deck(folder, header, netlist, vdd, ramp_starts=(), clocked=True, library=None, iref=NOMINAL_IREF):
    """Write and run the parameter decks in folder; return ngspice's CPU time in seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if library is None:
        library = kit_library()
    names = set(FIXTURE_KIT_CELLS)
    if clocked:
        names |= set(encoder_cells())
    (folder / "kit_cells.spice").write_text(kit_cells(library, sorted(names)))

    # Remove the waveforms of an earlier run, so that a failed analysis cannot leave them
    for pattern in ("hold_*.txt", "ac_*.txt", "transient*.txt", "ramp_*.txt"):
        for stale in folder.glob(pattern):
            stale.unlink()
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    before = os.times()
    _ngspice(folder, write_deck(folder, header, netlist, vdd, ramp_starts, clocked, iref))
    if clocked:
        _ngspice(folder, write_loaded_deck(folder, header, netlist, iref))
    after = os.times()
    return (after.children_user - before.children_user) + (after.children_system - before.children_system)


def _hold_currents(folder, name, hold):
    """Hold currents of a configuration as [side][point], with the points checked."""
    waves = read_wrdata(Path(folder) / f"hold_{name}.txt", ["i(vholdp)", "i(vholdn)"])
    expected = np.array([hold, hold + HOLD_STEP])
    if waves.scale.size != 2 or not np.allclose(waves.scale, expected, atol=1e-6):
        raise MeasureError(f"hold_{name}.txt: the hold voltage runs {waves.scale}, not {expected}")
    return np.array([waves["i(vholdp)"], waves["i(vholdn)"]])


def cell_parameters(held, steps, iref=NOMINAL_IREF):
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
        least = MIN_STEER * lsb_current(iref)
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


def cell_edges(position):
    """Indices of the falling edges at which the toggled cell at position turns on and off."""
    on = position * EDGES_PER_CELL
    return on, on + TURN_OFF_AFTER


def cell_dynamics(time, falls, vout, on_edge, off_edge, step, tau):
    """Latency, midpoint times and glitch areas of one cell turning on and off.

    step is the change of VOUT that the cell's held current gives when it turns on, and
    tau the differential output's time constant. The latency puts the midpoint of the
    modelled exponential at the midpoint crossing of the step. Each area is the integral
    over the cycle of vout less the model's own response with this latency, less the same
    integral over the quiet cycle before it, which holds the clock's own feedthrough.
    """
    needed = off_edge + 2
    if falls.size < needed:
        raise MeasureError(f"the transient has {falls.size} falling clock edges, {needed} are needed")
    latencies = []
    midpoints = []
    steps = []
    for edge_index, expected in ((on_edge, step), (off_edge, -step)):
        edge = falls[edge_index]
        old = _settled(time, vout, edge)
        new = _settled(time, vout, falls[edge_index + 1])
        if abs(new - old - expected) > STEP_TOLERANCE * abs(expected):
            raise MeasureError(f"the output moves {(new - old) * 1e3:+.3f} mV at {edge * 1e9:.2f} ns, "
                               f"where the cell's held current gives {expected * 1e3:+.3f} mV")
        middle = crossings(time, vout, 0.5 * (old + new), "both")
        middle = middle[middle > edge]
        if middle.size == 0:
            raise MeasureError(f"the output never crosses its midpoint after {edge * 1e9:.2f} ns")
        midpoints.append(middle[0] - edge)
        latencies.append(middle[0] - edge - tau * math.log(2))
        steps.append((edge, old, new))
    latency = max(0.0, float(np.mean(latencies)))

    areas = []
    for edge, old, new in steps:
        following = falls[falls > edge + 0.5 * PERIOD][0]
        quiet = quiet_area(time, vout, max(edge - (following - edge), time[0]), edge)
        areas.append(step_response_area(time, vout, edge, old, new, latency, tau, following) - quiet)
    return CellDynamics(latency, tuple(latencies), tuple(midpoints), areas[0], areas[1])


def dynamics(time, clock, vout, half, tau, steps):
    """Dynamics of the first toggled cells, one for each step, from a clocked transient.

    steps holds the change of VOUT that each toggled cell gives when it turns on.
    """
    if not 1 <= len(steps) <= len(TOGGLED):
        raise MeasureError(f"{len(steps)} steps for {len(TOGGLED)} toggled cells")
    falls = crossings(time, clock, half, "fall")
    if falls.size and falls[0] < 0.75 * PERIOD:
        raise MeasureError(f"the first falling clock edge is at {falls[0] * 1e9:.2f} ns, before one whole period")
    result = []
    for position, step in enumerate(steps):
        on_edge, off_edge = cell_edges(position)
        result.append(cell_dynamics(time, falls, vout, on_edge, off_edge, step, tau))
    return result


def steered_side(high_side, cell, level):
    """Side (0 for P, 1 for N) that a cell's current goes to at a data level."""
    return high_side[cell] if level else 1 - high_side[cell]


def cell_step(high_side, current, conductance_sum, cell):
    """Change of VOUT = V_P - V_N when a cell's data goes high, from its held currents."""
    joined = high_side[cell]
    left = 1 - joined
    rise = current[cell, left] / conductance_sum[left] + current[cell, joined] / conductance_sum[joined]
    return rise if joined == 1 else -rise


def per_cell(unloaded, loaded):
    """Latency, skews and glitch areas of all cells.

    The latency and the unary cells' areas come from unary cell 8 with the whole circuit's
    loads on CLK, and each binary cell's skew from the unary cell and its areas from the
    transient in which CLK drives the core alone.
    """
    if len(unloaded) != len(TOGGLED):
        raise MeasureError(f"{len(unloaded)} cells measured, {len(TOGGLED)} are toggled")
    skew = np.zeros(CELLS)
    area_on = np.full(CELLS, loaded.area_on)
    area_off = np.full(CELLS, loaded.area_off)
    for cell, measured in zip(TOGGLED[1:], unloaded[1:]):
        skew[cell] = measured.latency - unloaded[0].latency
        area_on[cell] = measured.area_on
        area_off[cell] = measured.area_off
    return loaded.latency, skew, area_on, area_off


def read_parameters(folder, vdd, clocked=True, iref=NOMINAL_IREF):
    """Every model parameter from a run of the parameter deck in folder.

    A deck run without its clocked transient leaves the latency, skews and glitch areas
    at zero, which a static ramp never reads because each code is held for whole cycles.
    """
    folder = Path(folder)
    hold = vdd - HOLD_DROP
    held = {name: _hold_currents(folder, name, hold) for name, _ in configurations()}
    high_side, current, conductance = cell_parameters(held, STEPS, iref)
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
        parameters = Parameters(hold, load_voltage, load_conductance, tuple(capacitance), 0.0,
                                high_side, current, conductance, np.zeros(CELLS), np.zeros(CELLS), np.zeros(CELLS))
        return parameters, {"superposition": report}

    # differential time constant at the transient's code
    waves = read_wrdata(folder / "transient.txt", ["v(clk)", "v(outp)", "v(outn)", "v(dvdd_src)"])
    vout = waves["v(outp)"] - waves["v(outn)"]
    half = 0.5 * float(np.median(waves["v(dvdd_src)"]))
    conductance_sum = []
    for side in range(2):
        total = load_conductance[side]
        for cell in range(CELLS):
            if steered_side(high_side, cell, _transient_level(cell)) == side:
                total += conductance[cell, side]
        conductance_sum.append(total)
    tau = float(np.mean([capacitance[side] / conductance_sum[side] for side in range(2)]))

    # each toggled cell with CLK on the core alone, then unary cell 8 with the whole load
    steps = [cell_step(high_side, current, conductance_sum, cell) for cell in TOGGLED]
    unloaded = dynamics(waves.time, waves["v(clk)"], vout, half, tau, steps)
    waves = read_wrdata(folder / "transient_loaded.txt", ["v(clk)", "v(outp)", "v(outn)", "v(dvdd_src)"])
    loaded = dynamics(waves.time, waves["v(clk)"], waves["v(outp)"] - waves["v(outn)"], half, tau, steps[:1])[0]
    latency, skew, area_on, area_off = per_cell(unloaded, loaded)
    parameters = Parameters(hold, load_voltage, load_conductance, tuple(capacitance), latency,
                            high_side, current, conductance, skew, area_on, area_off)
    return parameters, {"superposition": report, "dynamics": unloaded, "loaded": loaded, "tau": tau}


def _transient_level(cell):
    """Data level of a cell at the transient's code, before any toggled cell turns on."""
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
        for cell in range(CELLS):
            lines.append(f"high_side_{cell} {parameters.high_side[cell]}")
            for side, name in enumerate(SIDES):
                lines.append(f"current_{name}_{cell} {parameters.current[cell, side]:.12g}")
                lines.append(f"conductance_{name}_{cell} {parameters.conductance[cell, side]:.12g}")
            lines.append(f"skew_{cell} {parameters.skew[cell]:.12g}")
            lines.append(f"area_on_{cell} {parameters.area_on[cell]:.12g}")
            lines.append(f"area_off_{cell} {parameters.area_off[cell]:.12g}")
    return "\n".join(lines) + "\n"


def cell_label(cell):
    return f"unary {cell}" if cell < UNARY else f"binary {cell - UNARY}"


def describe(parameters):
    """Lines that print every parameter."""
    lines = [f"hold voltage {parameters.hold_voltage:.6f} V"]
    for side, name in enumerate(SIDES):
        lines.append(f"side {name.upper()}: load {parameters.load_voltage[side]:.6f} V, "
                     f"{1 / parameters.load_conductance[side]:.3f} ohm, "
                     f"capacitance {parameters.capacitance[side] * 1e12:.4f} pF")
    lines.append(f"latency {parameters.latency * 1e9:.4f} ns")
    for cell in range(CELLS):
        lines.append(f"{cell_label(cell):9s}: high steers to {SIDES[parameters.high_side[cell]].upper()}, "
                     f"P {parameters.current[cell, 0] * 1e6:.5f} uA {parameters.conductance[cell, 0] * 1e9:+.4f} nS, "
                     f"N {parameters.current[cell, 1] * 1e6:.5f} uA {parameters.conductance[cell, 1] * 1e9:+.4f} nS, "
                     f"skew {parameters.skew[cell] * 1e12:+.1f} ps, glitch area on "
                     f"{parameters.area_on[cell] * 1e12:+.4f} pV s, off {parameters.area_off[cell] * 1e12:+.4f} pV s")
    return lines

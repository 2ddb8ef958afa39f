#!/usr/bin/env python3
"""Cycle averages of the whole circuit on a sine against the model"""

import os
import re
import subprocess
import time

import numpy as np
from benchpath import ROOT
from clocked import WHOLE_CIRCUIT_CORE, clock_edges, gate_moves, gate_word
from make_full_stimulus import PERIOD_NS, RESET_CYCLES, pwl, rise_ns
from model_bench import characterise, environment, figure, main_guard

from dac8 import MeasureError
from dac8.dynamic import compare, cycle_averages
from dac8.model import compile_model, run_model
from dac8.parameters import ENCODER, FIXTURE_KIT_CELLS, encoder_cells, kit_cells, kit_library
from dac8.rtc import selections
from dac8.spectrum import stimulus
from dac8.waves import read_wrdata

WHOLE_CIRCUIT = ROOT / "benches" / "full.sp"
CIRCUITS = [ROOT / "circuits" / "dac8_core.spice", ROOT / "circuits" / "dac8.spice", ENCODER]

# A coherent 128-cycle sine in bin 11 (4.30 MHz), whose steps reach 66 codes. The record
# follows its own last 8 codes, so that its first cycle has a sine step before it.
RECORD = 128
TONE_BIN = 11
LEAD = 8
UNARY = 16
BINARY = 4
SAMPLE_BEFORE = 1e-9
GATES = [f"v({WHOLE_CIRCUIT_CORE}.xrow.g{side}{kind}_{index})"
         for kind, count in (("u", UNARY), ("b", BINARY)) for index in range(count) for side in "np"]
SAVED = ["v(clk)", "v(outp)", "v(outn)", "v(avdd)", "v(dvdd_src)"] + GATES


def sequence():
    """Codes from reset release, the lead first, and the record's first index."""
    codes = stimulus(TONE_BIN, RECORD)
    return np.concatenate((codes[-LEAD:], codes)), LEAD


def stimulus_lines(codes):
    """Sources of the bench flip-flops' data for codes registered from reset release on."""
    codes = [int(code) for code in codes]
    cycles = RESET_CYCLES + len(codes)
    reset_n = [0] * (RESET_CYCLES - 1) + [1] * (cycles - RESET_CYCLES + 1)
    code_at = [0] * (RESET_CYCLES - 1) + codes + [codes[-1]]
    lines = ["* bench stimulus of the dynamic agreement", pwl("VRSTN", "rst_n_d", reset_n), "VRTCEN rtc_en_d 0 {dvdd}"]
    for bit in range(8):
        lines.append(pwl(f"VCODE{bit}", f"code_d_{bit}", [(code >> bit) & 1 for code in code_at]))
    return lines


def circuit_body(text):
    """The whole circuit's bench from the full bench's deck, without its title, includes
    and control block."""
    lines = text.splitlines()[1:]
    body = []
    for line in lines:
        if line.strip().lower().startswith(".control"):
            break
        if line.strip().lower().startswith(".include"):
            continue
        body.append(line)
    else:
        raise MeasureError("the full bench's deck has no .control block")
    if not any(re.match(r"XDUT\s.*\sdac8\s*$", line, flags=re.I) for line in body):
        raise MeasureError("the full bench's deck instantiates no dac8 as XDUT")
    return body


def write_circuit_deck(folder, header, netlist, codes):
    """Write the whole circuit's deck for codes into folder; return it and its stop time."""
    stop = (rise_ns(RESET_CYCLES + len(codes) - 1) + 1.5 * PERIOD_NS + 1.0) * 1e-9
    (folder / "stimulus.spice").write_text("\n".join(stimulus_lines(codes)) + "\n")
    try:
        body = circuit_body(WHOLE_CIRCUIT.read_text())
    except OSError as error:
        raise MeasureError(f"cannot read {WHOLE_CIRCUIT}: {error}") from None
    lines = ["dac8 whole circuit on a sine, for the dynamic agreement", f".include {header}", f".include {netlist}",
             ".include kit_cells.spice"]
    lines += [f".include {path}" for path in CIRCUITS]
    lines += [".include stimulus.spice"] + body + [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "save " + " ".join(SAVED),
        f"tran 0.25n {stop * 1e9:g}n 0 2n",
        "wrdata circuit.txt " + " ".join(SAVED),
        "rusage time",
        ".endc",
        ".end",
        "",
    ]
    deck = folder / "circuit.sp"
    deck.write_text("\n".join(lines))
    return deck, stop


def start_circuit(folder, header, netlist, codes):
    """Start the whole circuit's run in folder and return the process."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "circuit.txt").unlink(missing_ok=True)
    names = sorted(set(FIXTURE_KIT_CELLS) | set(encoder_cells()))
    (folder / "kit_cells.spice").write_text(kit_cells(kit_library(), names))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    deck, stop = write_circuit_deck(folder, header, netlist, codes)
    print(f"running ngspice on {deck}, {stop * 1e9:.0f} ns of the whole circuit", flush=True)
    log = open(folder / "circuit.log", "w")
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish_circuit(process, folder):
    """Wait for the whole circuit's run and check its log."""
    status = process.wait()
    log = folder / "circuit.log"
    text = log.read_text(errors="replace")
    if status != 0:
        raise MeasureError(f"ngspice exited with {status} on the whole circuit, see {log}")
    for line in text.splitlines():
        if re.match(r"\s*error\b", line, flags=re.I):
            raise MeasureError(f"ngspice: {line.strip()} (see {log})")


def transistor_averages(folder, codes):
    """Cycle average of every code on the whole circuit, with its selection checked."""
    waves = read_wrdata(folder / "circuit.txt", SAVED)
    time_axis = waves.time
    rises, falls = clock_edges(waves)
    gate_half = 0.5 * float(np.median(waves["v(avdd)"]))

    # every switch gate moves at a falling edge
    moves = gate_moves(waves, rises, falls, WHOLE_CIRCUIT_CORE)
    if moves:
        raise MeasureError(f"switch gates moved while CLK was high, first at {moves[0] * 1e9:.2f} ns")

    # each code's cycle, from the falling edge after its register edge to the next
    reference = selections([int(code) for code in codes], [True] * len(codes))
    edges = []
    for index, expected in enumerate(reference):
        nominal = rise_ns(RESET_CYCLES + index) * 1e-9
        rise = rises[np.argmin(np.abs(rises - nominal))] if rises.size else np.nan
        if not abs(rise - nominal) <= 1e-9:
            raise MeasureError(f"no rising CLK edge near {nominal * 1e9:.1f} ns")
        updates = falls[falls > rise]
        if updates.size < 2:
            raise MeasureError(f"the record ends before the cycle of code {index} is over")
        sample = updates[1] - SAMPLE_BEFORE
        unary = gate_word(waves, sample, "u", UNARY, gate_half)
        binary = gate_word(waves, sample, "b", BINARY, gate_half)
        if (unary, binary) != (expected.unary, expected.binary):
            raise MeasureError(f"code {index} ({codes[index]}) switched unary {unary:04x} binary {binary:x}, "
                               f"not {expected.unary:04x} {expected.binary:x}")
        if edges and abs(edges[-1] - updates[0]) > 1e-12:
            raise MeasureError(f"code {index} does not start where code {index - 1} ends")
        if not edges:
            edges.append(updates[0])
        edges.append(updates[1])
    vout = waves["v(outp)"] - waves["v(outn)"]
    return cycle_averages(time_axis, vout, np.array(edges))


def main():
    folder, header, netlist, vdd = environment()
    codes, first = sequence()
    print(f"{len(codes)} codes: {LEAD} of lead and a {RECORD}-cycle sine in bin {TONE_BIN}, RTC on", flush=True)

    # Run the whole circuit beside the parameter decks, each in its own folder
    circuit_folder = folder / "circuit"
    started = time.monotonic()
    before = os.times()
    process = start_circuit(circuit_folder, header, netlist, codes)
    try:
        _, parameter_file = characterise(folder / "parameters", header, netlist, vdd)
        vvp = compile_model(folder)
        model = run_model(vvp, parameter_file, codes, 1, folder, "dynamic")[:, 0]
        print("model run done, waiting for the whole circuit", flush=True)
        finish_circuit(process, circuit_folder)
    finally:
        if process.poll() is None:
            process.terminate()
            process.wait()
    after = os.times()
    print(f"the whole circuit and the parameter decks took {after.children_user - before.children_user:.0f} s "
          f"of CPU, {time.monotonic() - started:.0f} s of wall time", flush=True)

    transistor = transistor_averages(circuit_folder, codes)
    result = compare(transistor[first:], model[first:], codes[first:], codes[first - 1], TONE_BIN)
    rows = ["index,code,transistor_v,model_v,difference_lsb"]
    for index in range(RECORD):
        rows.append(f"{index},{codes[first + index]},{transistor[first + index]:.9g},{model[first + index]:.9g},"
                    f"{result.difference_lsb[index]:.6f}")
    (folder / "dynamic_agreement.csv").write_text("\n".join(rows) + "\n")
    print(f"LSB {result.lsb * 1e3:.5f} mV from the transistors' line; mean difference {result.mean_lsb:+.4f} LSB")
    print(f"largest difference at record cycle {result.max_index} (code {codes[first + result.max_index]})")
    print(f"largest bin of the difference: bin {result.spur_bin} of {RECORD}")
    figure("rms_lsb", result.rms_lsb)
    figure("max_lsb", result.max_lsb)
    figure("step_sign_lsb", result.sign_lsb)
    figure("rms_left_lsb", result.left_rms_lsb)
    figure("spur_dbc", result.spur_dbc)


if __name__ == "__main__":
    main_guard(main)

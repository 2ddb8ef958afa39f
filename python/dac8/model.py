"""Icarus runs of the behavioural model"""

import subprocess
from pathlib import Path

import numpy as np

from . import MeasureError

ROOT = Path(__file__).resolve().parent.parent.parent
SOURCES = [ROOT / "rtl" / "rtc_encoder.sv", ROOT / "model" / "dac8_model.sv", ROOT / "model" / "tb_dac8_model.sv"]

# cycles each code of a static ramp is held, the last of which is read
RAMP_HOLD = 3


def _run(command, what):
    result = subprocess.run([str(part) for part in command], capture_output=True, text=True, check=False)
    if result.returncode != 0:
        detail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise MeasureError(f"{what} failed with exit status {result.returncode}: {' | '.join(detail)}")
    return result.stdout


def compile_model(folder, sets=1):
    """Compile the model and its testbench for sets parameter sets; return the vvp file."""
    if isinstance(sets, bool) or not isinstance(sets, int) or sets < 1:
        raise MeasureError(f"sets is {sets!r}, not a positive integer")
    output = Path(folder) / f"tb_dac8_model_{sets}.vvp"
    _run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", f"-Ptb_dac8_model.SETS={sets}", "-o", output,
          *SOURCES], "iverilog")
    return output


def run_model(vvp, parameters, codes, rtc_en, folder, name, start=None, sets=1):
    """Cycle averages of VOUT for each code, one column per parameter set."""
    folder = Path(folder)
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0 or not np.issubdtype(codes.dtype, np.integer):
        raise MeasureError("the codes must be a non-empty list of integers")
    if codes.min() < 0 or codes.max() > 255:
        raise MeasureError(f"a code lies outside 0..255 ({codes.min()} to {codes.max()})")
    code_file = folder / f"{name}_codes.txt"
    out_file = folder / f"{name}_vout.txt"
    code_file.write_text("\n".join(str(int(code)) for code in codes) + "\n")
    out_file.unlink(missing_ok=True)
    command = ["vvp", "-n", vvp, f"+codes={code_file}", f"+rtc_en={int(bool(rtc_en))}",
               f"+parameters={parameters}", f"+out={out_file}"]
    if start is not None:
        command.append(f"+start={int(start)}")
    _run(command, f"the model run {name}")
    return read_averages(out_file, codes.size, sets)


def read_averages(path, cycles, sets):
    """Cycle averages written by the testbench, checked for their count."""
    try:
        values = np.loadtxt(path, dtype=float, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read the model output {path}: {error}") from None
    if values.shape != (cycles, sets):
        raise MeasureError(f"{path} holds {values.shape[0]} x {values.shape[1]} values, "
                           f"expected {cycles} x {sets}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return values


def static_ramp(vvp, parameters, start, folder):
    """VOUT at every code with the start position held, each code held for whole cycles."""
    codes = np.repeat(np.arange(256), RAMP_HOLD)
    averages = run_model(vvp, parameters, codes, 0, folder, f"model_ramp_{start}", start=start)
    return averages[RAMP_HOLD - 1::RAMP_HOLD, 0]

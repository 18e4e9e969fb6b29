"""Build and run the real-number SystemVerilog model of the macro under Verilator."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import trim

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ROOT / "model"
TOP = "bayside_mux_model"
MODEL_STEP = 0.25e-12

PARAMETERS = (
    "rate_hz", "tck0", "divides", "m_swing", "m_edge", "m_delay", "d0_landing", "d1_landing",
    "data_swing", "data_edge",
    "sel_i", "sel_r", "sel_gain", "sel_select_gain", "sel_tz", "sel_rc", "sel_lc",
    "pre_i", "pre_r", "pre_gain", "pre_tz", "pre_rc", "pre_lc",
    "out_i", "out_r", "out_gain", "out_tz", "out_rc", "out_lc",
    "trim_code",
) + tuple(f"offset_{code}" for code in range(trim.CODES))

PARAMS_FILE = "params.txt"
BITS_FILE = "bits.txt"
RECORD_FILE = "model.txt"
HEADER = ["time", "out", "m"]


class ModelError(RuntimeError):
    pass


def checked(params):
    """The parameters as floats in the model's order. Any missing, extra or non-finite one raises."""
    if missing := [name for name in PARAMETERS if name not in params]:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    if extra := sorted(set(params) - set(PARAMETERS)):
        raise ModelError(f"parameters not in the model: {', '.join(extra)}")
    values = {}
    for name in PARAMETERS:
        try:
            values[name] = float(params[name])
        except (TypeError, ValueError):
            raise ModelError(f"{name} = {params[name]!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise ModelError(f"{name} = {values[name]} is not finite")
    return values


def write_params(path, params):
    """Write the parameter file, one 'name = value' line a parameter in the model's order."""
    values = checked(params)
    Path(path).write_text("".join(f"{name} = {value:.17g}\n" for name, value in values.items()))


def build(folder):
    """Verilate and compile the model in folder/obj_dir, and return the binary's path."""
    return verilate(folder, TOP, sorted(SOURCES.glob("*.sv"), key=lambda path: (not path.name.endswith("_pkg.sv"), path.name)))


def verilate(folder, top, sources):
    """Build a binary of top from the given sources in folder/obj_dir."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    verilator = shutil.which("verilator")
    if verilator is None:
        raise ModelError("verilator is not on PATH")
    if not sources:
        raise ModelError(f"no sources to build {top} from")

    # -O2 instead of Verilator's -Os makes the model about a fifth faster
    command = [verilator, "--binary", "-j", "1", "-CFLAGS", "-O2", "--top-module", top, "-Mdir", str(folder / "obj_dir")]
    done = subprocess.run(command + [str(path) for path in sources], cwd=folder, capture_output=True, text=True)
    (folder / "verilator.log").write_text(done.stdout + done.stderr)
    binary = folder / "obj_dir" / f"V{top}"
    if done.returncode != 0 or not binary.is_file():
        raise ModelError(f"verilator failed in {folder} (exit {done.returncode}): {tail(done.stderr or done.stdout)}")
    return binary


def tail(text, lines=3):
    return " | ".join(text.strip().splitlines()[-lines:])


def stop_time(params, count):
    """End of the record: tck0 + (count + 4) UI."""
    return params["tck0"] + (count + 4) / params["rate_hz"]


def decimation(step):
    """Model steps per record sample."""
    ratio = round(step / MODEL_STEP)
    if ratio < 1 or abs(ratio * MODEL_STEP - step) > 1e-6 * MODEL_STEP:
        raise ModelError(f"step {step:g} is no whole multiple of the model step {MODEL_STEP:g}")
    return ratio


def run(binary, folder, params, bits, step=1e-12):
    """Write the parameter and bits files into folder, run the model there, and return time, out and m."""
    values = checked(params)
    if values["divides"] == 0:
        raise ModelError("divides = 0: div2 does not divide at this rate, so the model does not apply")
    if len(bits) < 2 or any(value not in (0, 1) for value in bits):
        raise ModelError("bits must be at least two values of 0 or 1")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_params(folder / PARAMS_FILE, values)
    (folder / BITS_FILE).write_text("".join(f"{int(value)}\n" for value in bits))
    return execute(binary, folder, stop_time(values, len(bits)), step)


def execute(binary, folder, stop, step=1e-12):
    """Run the model on the parameter and bits files already in folder until stop, and read its record."""
    folder = Path(folder)
    decimation(step)
    record = folder / RECORD_FILE
    record.unlink(missing_ok=True)
    command = [str(Path(binary).resolve()), f"+params={PARAMS_FILE}", f"+bits={BITS_FILE}", f"+out={RECORD_FILE}",
               f"+step={step:.17g}", f"+stop={stop:.17g}"]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"cannot run the model {binary}: {error}") from None
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"the model failed in {folder} (exit {done.returncode}): {tail(done.stdout + done.stderr)}")
    return read_record(record, stop, step)


def read_record(path, stop, step=1e-12):
    """Columns time, out and m of a model record, which must hold every sample from 0 to stop."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise ModelError(f"the model wrote no record {path}")
    with open(path) as file:
        header = file.readline().split()
        if header != HEADER:
            raise ModelError(f"{path} does not start with the line '{' '.join(HEADER)}'")
        try:
            data = np.loadtxt(file, ndmin=2)
        except ValueError as error:
            raise ModelError(f"{path} holds a line that is not three numbers: {error}") from None

    # check the sample grid against the model's own count
    samples = int(math.floor(stop / MODEL_STEP + 1e-6)) // decimation(step) + 1
    if data.shape != (samples, len(HEADER)):
        raise ModelError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, "
                         f"not {samples} rows of {len(HEADER)}")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path} holds a value that is not finite")
    if np.max(np.abs(data[:, 0] - np.arange(samples) * step)) > 1e-3 * step:
        raise ModelError(f"{path} has times off the {step:g} s grid")
    return {name: data[:, index] for index, name in enumerate(HEADER)}

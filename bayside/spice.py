"""ngspice runs at a named corner for the project's own benches."""

import csv
import os
import re
import subprocess
from pathlib import Path

from . import corners

ROOT = Path(__file__).resolve().parent.parent
MODELS = "libs.tech/ngspice/models"


class SimulationError(RuntimeError):
    pass


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise SimulationError("PDK_ROOT does not hold ihp-sg13g2")
    return Path(root, "ihp-sg13g2")


def header(corner, vdd=None, temp=None, seed=None):
    """Model, temperature and supply lines, as a deck's opening."""
    found = corners.get(corner)
    folder = kit() / MODELS
    end = "_mismatch" if seed else ""
    lines = [
        f".lib {folder}/cornerMOSlv.lib mos_{found.process}{end}",
        f".lib {folder}/cornerRES.lib res_{found.passives}{end}",
        f".lib {folder}/cornerCAP.lib cap_{found.passives}{end}",
        f".option seed={seed or 1}",
        f".temp {found.temp if temp is None else temp}",
        f".param vdd={found.vdd if vdd is None else vdd}",
        f'.include "{ROOT}/models/coil.lib"',
    ]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """A start-up file in the run folder: one thread, the kit's compiled models."""
    osdi = kit() / "libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted|"
                    r"Unable to open|no such vector|Too (few|many) parameters", re.M)


def run(deck, folder, name="run"):
    """Run a deck in its own folder and return the log. Any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log):
        found = ERRORS.search(log)
        raise SimulationError(f"ngspice failed on {path}: {found[0] if found else f'exit {done.returncode}'}")
    return log


VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


def values(log):
    """{name: last value} of the lines 'name = number' in a log."""
    return {name.lower(): float(number) for name, number in VALUE.findall(log)}


def write_table(path, header, rows):
    """A CSV table beside a run: its header, then one line a row."""
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(header)
        table.writerows(rows)

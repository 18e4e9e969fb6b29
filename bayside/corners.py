"""Corners of the signoff configurations, the project's only corner table."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# benches/crossings.toml includes signoff/bayside_mux.toml, which includes the locked limits
TABLE = ROOT / "benches/crossings.toml"


class CornerError(KeyError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    passives: str
    vdd: float
    temp: float


def read(path=TABLE, seen=None):
    """Every [[corner]] of a configuration and of the files that it includes."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        raise CornerError(f"{path} includes itself")
    seen.add(path)
    data = tomllib.loads(path.read_text())
    found = {}
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        found.update(read(ROOT / name, seen))
    for entry in data.get("corner", []):
        if entry["name"] in found:
            raise CornerError(f"corner {entry['name']} is defined twice")
        if entry.get("res", "typ") != entry.get("cap", "typ"):
            raise CornerError(f"corner {entry['name']} mixes resistor and capacitor corners")
        found[entry["name"]] = Corner(entry["name"], entry["process"], entry.get("res", "typ"),
                                      float(entry["vdd"]), float(entry["temp"]))
    return found


def get(name):
    table = read()
    if name not in table:
        raise CornerError(f"no corner {name} in {TABLE.relative_to(ROOT)} or the files that it includes")
    return table[name]

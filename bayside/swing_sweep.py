"""Output swing at every swing code."""

import sys
import time

from . import macro, spice, trim

CODES = 8
TABLE = "swing_sweep.csv"


def swing(setting, code, vdd, temp, name="swing"):
    """Held output with the data at one less the held output with the data at zero, trim code at mid-scale."""
    high, low = macro.held_levels(setting, trim.MID, vdd, temp, name, swing=code)
    return high - low


def main():
    try:
        setting = macro.Setting()
        print(f"held output swing at {CODES} swing codes, {setting.vdd:g} V and {setting.temp:g} C", file=sys.stderr)
        found = {}
        for code in range(CODES):
            started = time.monotonic()
            found[code] = swing(setting, code, setting.vdd, setting.temp)
            print(f"SW {code:03b}: {found[code] * 1e3:7.2f} mV, {time.monotonic() - started:.1f} s", file=sys.stderr)
    except spice.SimulationError as error:
        print(f"swing sweep failed: {error}", file=sys.stderr)
        return 1

    # write the table beside the run
    spice.write_table(setting.folder / TABLE, ["code", "swing_mv"], ([code, f"{value * 1e3:.6g}"] for code, value in found.items()))

    for code, value in found.items():
        print(f"swing_code_{code}_mv = {value * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

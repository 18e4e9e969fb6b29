"""Trim transfer at the trim condition."""

import sys
import time

from . import macro, spice, trim

TABLE = "trim_sweep.csv"


def sweep(offset):
    """Offset in volts at every code, then the LSB from the two end codes."""
    found = {code: offset(code) for code in range(trim.CODES)}
    return found, trim.lsb(lambda code: found[code])


def main():
    try:
        setting = macro.Setting()
        print(f"offset at {trim.CODES} codes, {macro.TRIM_VDD} V and {macro.TRIM_TEMP} C", file=sys.stderr)

        # time each held operating point
        def offset(code):
            started = time.monotonic()
            value = macro.held_offset(setting, code, macro.TRIM_VDD, macro.TRIM_TEMP, "sweep")
            print(f"code {code:2d}: {value * 1e3:8.3f} mV, {time.monotonic() - started:.1f} s", file=sys.stderr)
            return value

        found, step = sweep(trim.Memo(offset))
    except (spice.SimulationError, trim.TrimError) as error:
        print(f"trim sweep failed: {error}", file=sys.stderr)
        return 1

    # write the table beside the run
    spice.write_table(setting.folder / TABLE, ["code", "offset_mv"], ([code, f"{value * 1e3:.6g}"] for code, value in found.items()))

    for code, value in found.items():
        print(f"offset_code_{code}_mv = {value * 1e3:.6g}")
    print(f"lsb_mv = {step * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

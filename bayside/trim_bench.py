"""Production trim at the sample's own process corner, 1.2 V and 27 C, and the residual at the row's conditions."""

import sys

from . import macro, spice, trim


def trim_memo(setting):
    """Offsets at the trim condition, each code measured once."""
    return trim.Memo(lambda code: macro.held_offset(setting, code, macro.TRIM_VDD, macro.TRIM_TEMP, "trim"))


def main():
    try:
        setting = macro.Setting()
        offset = trim_memo(setting)
        same = abs(setting.vdd - macro.TRIM_VDD) < 1e-9 and abs(setting.temp - macro.TRIM_TEMP) < 1e-9
        residual = offset if same else trim.Memo(
            lambda code: macro.held_offset(setting, code, setting.vdd, setting.temp, "residual"))
        print(f"trimming sample {setting.seed or 'none'} at {macro.TRIM_VDD} V and {macro.TRIM_TEMP} C", file=sys.stderr)
        found = trim.figures(offset, residual)
    except (spice.SimulationError, trim.TrimError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"operating_points = {2 * (len(offset.known) + (0 if residual is offset else len(residual.known)))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Duty-cycle distortion of the trimmed output on alternating data."""

import sys

import numpy as np

from . import eye, macro, prbs, spice, trim
from .trim_bench import trim_memo

# The record opens after div2's shift to the selector has settled. Its capacitor, charged from
# the held state, takes about 2.1 ns a time constant to reach its running charge, and until then
# the select crossings sit off centre: one sample read 4.8 ps from 1.5 ns and settles to 2 ps.
START = 9.5e-9
STOP = 11.6e-9
MIN_PULSES = 8


def distortion(time, differential, start=START):
    """abs(mean high time - mean low time) / 2 at the zero crossings after start."""
    times, signs = eye.crossings(time, differential)
    keep = times >= start
    times, signs = times[keep], signs[keep]
    if len(times) < 2 * MIN_PULSES + 1:
        raise eye.MeasureError(f"only {len(times)} zero crossings after {start * 1e9:g} ns")
    if np.any(signs[1:] == signs[:-1]):
        raise eye.MeasureError("two zero crossings in the same direction follow each other")
    widths = np.diff(times)
    high = widths[signs[:-1] > 0]
    low = widths[signs[:-1] < 0]
    if len(high) < MIN_PULSES or len(low) < MIN_PULSES:
        raise eye.MeasureError("too few whole pulses")
    return abs(high.mean() - low.mean()) / 2


def clock_lines():
    """The 10 GHz clock through 50 ohm with 20 ps edges, low before its first rise."""
    swing = macro.DATA_SWING
    edge, period, first = prbs.EDGE, prbs.UI, prbs.FIRST_EDGE - prbs.EDGE / 2
    width = period / 2 - edge
    return (f"vckp ckp_src 0 pulse({{vdd-{swing}}} {{vdd}} {first} {edge} {edge} {width} {period})\n"
            f"vckn ckn_src 0 pulse({{vdd}} {{vdd-{swing}}} {first} {edge} {edge} {width} {period})\n"
            "rckp ckp_src ckp 50\nrckn ckn_src ckn 50\n")


def transient(setting, code, data0, data1):
    body = macro.pins(code, data0, data1).replace("vckp ckp 0", "* vckp").replace("vckn ckn 0", "* vckn")
    body += clock_lines() + macro.forced(data0, data1)
    body += (f".option method=gear reltol=1e-4\n.tran 0.5p {STOP}\n.save v(outp) v(outn)\n.control\nrun\n"
             "set wr_singlescale\nset wr_vecnames\nlet diff = v(outp)-v(outn)\nwrdata dcd.txt diff\n.endc\n")
    setting.run(body, setting.vdd, setting.temp, f"dcd_{data0}{data1}")
    table = eye.read_table(setting.folder / "dcd.txt", ["diff"])
    return distortion(table["time"], table["diff"])


def main():
    try:
        setting = macro.Setting()
        code = trim.search(trim_memo(setting))
        print(f"sample {setting.seed or 'none'} trimmed to code {code}", file=sys.stderr)
        both = [transient(setting, code, 1, 0), transient(setting, code, 0, 1)]
    except (spice.SimulationError, trim.TrimError, eye.MeasureError) as error:
        print(f"dcd failed: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"dcd_d0_high_ps = {both[0] * 1e12:.4g}")
    print(f"dcd_d1_high_ps = {both[1] * 1e12:.4g}")
    print(f"dcd_ps = {max(both) * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

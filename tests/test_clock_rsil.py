"""The clock-path loads that make clock-rsil scales, read back from the scaled netlists."""

import re

import numpy as np
import pytest

from bayside import clock_rsil, eye, netlist


def ckbuf_loads(top):
    """{instance: load ohm} of each ckbuf instance line, from its swing, current and coil."""
    found = {}
    for line in top.split("\n"):
        words = line.split()
        if words[:1] and words[0].lower().startswith("x") and "ckbuf" in words:
            params = dict(word.split("=") for word in words if "=" in word)
            itail = float(params["itail"].rstrip("m")) * 1e-3
            found[words[0]] = float(params["swing"]) / itail - float(params["rcoil"])
    return found


def latch_loads(cells):
    start, end = cells.index(".subckt latch"), cells.index(".ends latch")
    return [260 * float(length) / (float(width) + 0.006) + 70 / float(width)
            for width, length in re.findall(r"rppd w=([\d.]+)u l=([\d.]+)u", cells[start:end])]


def test_every_clock_path_load_scales():
    plain, scaled = ckbuf_loads(netlist.TOP.read_text()), ckbuf_loads(clock_rsil.scaled_top(1.4))
    assert set(plain) == set(scaled) and len(plain) == 3
    for name in plain:
        assert scaled[name] == pytest.approx(1.4 * plain[name], rel=2e-3)
    loads = clock_rsil.div2_loads()
    line = next(line for line in clock_rsil.scaled_top(1.4).split("\n") if line.split()[-3:-2] == ["div2"])
    assert f"rmload={1.4 * loads['rmload']:.2f}" in line and f"rsload={1.4 * loads['rsload']:.2f}" in line
    before, after = latch_loads(netlist.cell_text()), latch_loads(clock_rsil.scaled_cells(1.4))
    assert len(before) == len(after) == 2
    assert after == pytest.approx([1.4 * ohm for ohm in before], rel=1e-3)


def test_unit_scale_leaves_the_latch_as_it_is():
    assert latch_loads(clock_rsil.scaled_cells(1.0)) == pytest.approx(latch_loads(netlist.cell_text()), rel=1e-4)


def test_edges_of_a_known_trapezoid():
    # every 100 ps: a 16.67 ps ramp from -1 to 1 (10 ps from 20 to 80%), 33.3 ps high, the ramp down, 33.3 ps low
    time = clock_rsil.START + 1e-12 * np.arange(0, 1000, 0.25)
    ramp = 10e-12 / 0.6
    phase = (time - clock_rsil.START) % 100e-12
    value = np.interp(phase, [0, ramp, 50e-12 - ramp, 50e-12, 100e-12], [-1, 1, 1, -1, -1])
    rise, swing = clock_rsil.edges(time, value)
    assert rise == pytest.approx(10e-12, rel=0.02)
    assert swing == pytest.approx(2.0, rel=0.01)


def test_a_flat_node_has_no_edges():
    time = clock_rsil.START + 1e-12 * np.arange(0, 500, 0.5)
    with pytest.raises(eye.MeasureError):
        clock_rsil.edges(time, 0 * time + 0.3)

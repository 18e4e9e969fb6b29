"""Headroom rules on synthetic device readings with known margins."""

import pytest

from bayside import headroom, spice


def reading(vds=0.3, sat=0.1, vgd=0.1, vov=0.1, ids=1e-3):
    return {"vds": vds, "sat": sat, "vgd": vgd, "vov": vov, "ids": ids}


def device(cell, name, role, source="tail"):
    return (f"xdut.x1.{name}", cell, name, role, ("x1", source if role == "clock" else ""))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_clock_device_with_less_current_is_judged_off(order):
    found = [device("latch", "xcp", "clock"), device("latch", "xcn", "clock")]
    readings = [reading(vgd=0.08, vov=0.2, ids=1e-3), reading(vgd=0.5, vov=-0.03, ids=1e-6)]
    found, readings = [found[i] for i in order], [readings[i] for i in order]
    verdicts = dict(zip([name for _, _, name, _, _ in found], headroom.judge(found, readings)))
    assert verdicts["xcp"] == ("clock", pytest.approx(0.03))
    assert verdicts["xcn"] == ("off", pytest.approx(-0.02))


def test_div2_clock_pairs_are_held_to_their_vds_when_on():
    found = [device("div2", "xmcp", "clock", "tm"), device("div2", "xmcn", "clock", "tm"),
             device("div2", "xscp", "clock", "ts"), device("div2", "xscn", "clock", "ts")]
    readings = [reading(vds=0.16, vgd=-0.2, ids=4e-3), reading(vov=-0.2, ids=1e-5),
                reading(vov=0.06, ids=3e-4), reading(vds=0.08, vgd=-0.3, ids=4e-3)]
    verdicts = headroom.judge(found, readings)
    assert [rule for rule, _ in verdicts] == ["switch", "off", "off", "switch"]
    assert [margin for _, margin in verdicts] == pytest.approx([0.06, 0.15, -0.11, -0.02])


def test_tails_and_conducting_top_devices_are_judged_and_idle_ones_are_not():
    found = [device("sel2", "xtail", "tail"), device("sel2", "xap", "top"), device("sel2", "xbp", "top")]
    readings = [reading(sat=0.03, ids=2e-3), reading(vgd=0.12, ids=2e-3), reading(vgd=-0.4, ids=1e-6)]
    assert headroom.judge(found, readings) == [("tail", pytest.approx(-0.02)), ("top", pytest.approx(0.07)), (None, None)]


def test_a_device_missing_from_the_log_fails(monkeypatch):
    monkeypatch.setattr(headroom.netlist, "deck", lambda body, corner: body)
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: "vds0 = 0.3\nsat0 = 0.1\n")
    with pytest.raises(spice.SimulationError, match="no operating point"):
        headroom.run("tt", False)

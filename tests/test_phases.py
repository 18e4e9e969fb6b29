"""Serialization from either divider phase, with the data timed from DCK."""

import numpy as np
import pytest

from bayside import eye, phases, prbs
from synthetic import phases_record

SERIAL = prbs.prbs7(prbs.BITS)


@pytest.mark.parametrize("phase", [0, 1])
def test_each_phase_is_read_at_its_own_latency(phase):
    print(f"measuring a clean record from divider phase {phase}")
    found = phases.measure(phases_record(SERIAL, phase), SERIAL, 1.2)
    assert found["phase"] == phase
    assert found["bit_errors"] == 0
    assert found["eye_mv"] == pytest.approx(400, abs=1)


@pytest.mark.parametrize("phase", [0, 1])
def test_data_from_the_other_phase_fails(phase):
    with pytest.raises(eye.MeasureError, match="not launched from DCK"):
        phases.measure(phases_record(SERIAL, phase, shift=prbs.UI), SERIAL, 1.2)


def test_late_launch_beyond_tolerance_fails():
    with pytest.raises(eye.MeasureError, match="not launched from DCK"):
        phases.measure(phases_record(SERIAL, 0, shift=1.5 * phases.LAUNCH_TOLERANCE), SERIAL, 1.2)


def test_divider_and_dck_that_disagree_fail():
    table = phases_record(SERIAL, 1)
    table["dck"] = phases_record(SERIAL, 0)["dck"]
    for name in ("d0", "d1"):
        table[name] = phases_record(SERIAL, 0)[name]
    with pytest.raises(eye.MeasureError, match="other phase"):
        phases.measure(table, SERIAL, 1.2)


def test_dck_phase_counts_the_edge_that_it_follows():
    time = np.arange(0, 4e-9, 0.25e-12)
    for phase, lag in ((0, 90e-12), (0, 170e-12), (1, 90e-12), (1, 170e-12)):
        rises = prbs.TCK0 + (np.arange(0, 18) * 2 + phase) * prbs.UI + lag
        moments = np.sort(np.concatenate([rises, rises + prbs.UI]))
        dck = np.where(np.searchsorted(moments, time) % 2 == 1, 0.2, -0.2)
        found, seen = phases.dck_phase(time, dck)
        assert found == phase
        assert len(seen) >= 4


def test_stopped_dck_fails():
    table = phases_record(SERIAL, 0)
    table["dck"] = np.full_like(table["time"], -0.2)
    with pytest.raises(eye.MeasureError, match="DCK does not toggle"):
        phases.measure(table, SERIAL, 1.2)


def test_missing_dck_column_fails(tmp_path):
    path = tmp_path / "phases.txt"
    path.write_text("time outp outn\n0 1 1\n1e-12 1 1\n")
    with pytest.raises(eye.MeasureError, match="lacks the columns"):
        eye.read_table(path, phases.COLUMNS)

"""Model parameters from div2 block records at 12.5 GHz."""

# The records are synthetic tables in the columns of the model's timing run, so that
# timing_record, block_parameters and rate_eye read them as they read ngspice's.

import numpy as np
import pytest

from bayside import model_bench, model_runs
from synthetic import ramps

RATE = 12.5e9
PERIOD = 1 / RATE
FIRST_EDGE = 20e-12
STEP = 0.25e-12
STOP = model_runs.TIMING_STOP
# M of ss_hot's size at 12.5 GHz: 181 mV of differential swing, a 35 ps edge
SWING = 0.181
EDGE = 35e-12
M_DELAY = 30e-12
LANDINGS = (25e-12, 45e-12)


def table(select_swing=SWING, divides=True, landings=LANDINGS):
    """Clock, M and the retimed D0' (Q2) and D1' (Q5), each side about a 1.0 V common mode."""
    time = np.arange(0, STOP, STEP)
    clock = FIRST_EDGE + PERIOD * np.arange(round(STOP / PERIOD) + 1)
    rises, falls = clock[1:-2:2] + M_DELAY, clock[2:-2:2] + M_DELAY
    if divides:
        moments = np.sort(np.concatenate([rises, falls]))
        signs = np.where(np.isin(moments, rises), 1, -1)
        select = ramps(time, moments, signs, select_swing, EDGE)
    else:
        select = np.full_like(time, select_swing)
    d0 = ramps(time, rises[::2] + landings[0], [1, -1] * (len(rises[::2]) // 2), 0.27, 20e-12)
    d1 = ramps(time, falls[1::2] + landings[1], [1, -1] * (len(falls[1::2]) // 2), 0.27, 20e-12)
    columns = {"time": time, "ck": np.sin(2 * np.pi * (time - FIRST_EDGE) / PERIOD)}
    for name, wave in (("m", select), ("q2", d0), ("q5", d1)):
        columns[f"{name}p"], columns[f"{name}n"] = 1.0 + wave / 2, 1.0 - wave / 2
    return columns


def block_parameters(monkeypatch, record):
    """block_parameters at 12.5 GHz on a synthetic timing record; its chain run gives 1 for each stage's figures."""
    monkeypatch.setattr(model_runs, "timing_parameters", lambda setting, rate: model_runs.timing_record(record, rate))
    chain = {name: 1.0 for name in model_runs.NAMES if name.startswith(("sel_", "pre_", "out_", "trim_", "offset_"))}
    monkeypatch.setattr(model_runs, "chain_parameters", lambda setting, levels: chain)
    return model_runs.block_parameters(None, RATE)


def test_block_record_gives_back_its_swing_edge_and_landings():
    found, levels = model_runs.timing_record(table(), RATE)
    assert found["divides"] == 1 and found["retimes"] == 1
    assert found["m_swing"] == pytest.approx(SWING, rel=1e-3)
    assert found["m_edge"] == pytest.approx(EDGE, rel=1e-3)
    assert found["m_delay"] == pytest.approx(M_DELAY, abs=0.1e-12)
    assert (found["d0_landing"], found["d1_landing"]) == pytest.approx(LANDINGS, abs=0.5e-12)
    assert levels["m"]["plus_high"] == pytest.approx(1.0 + SWING / 2, rel=1e-3)


def test_a_dividing_record_runs_the_model_at_its_rate(monkeypatch):
    found = block_parameters(monkeypatch, table())
    seen = []
    eye = model_bench.rate_eye(found, lambda params: seen.append(params) or 0.2)
    assert eye == pytest.approx(200.0)
    assert seen[0]["rate_hz"] == RATE and "retimes" not in seen[0]


@pytest.mark.parametrize("record", [table(divides=False), table(select_swing=0.04)], ids=["stuck", "small"])
def test_a_record_that_does_not_divide_makes_the_eye_zero(monkeypatch, record):
    found = block_parameters(monkeypatch, record)
    assert found["divides"] == 0 and found["retimes"] == 0
    assert model_bench.rate_eye(found, lambda params: pytest.fail("the model ran")) == 0.0


def test_data_that_lands_past_the_half_period_makes_the_eye_zero(monkeypatch):
    found = block_parameters(monkeypatch, table(landings=(25e-12, PERIOD + 10e-12)))
    assert found["divides"] == 1 and found["retimes"] == 0
    assert model_bench.rate_eye(found, lambda params: pytest.fail("the model ran")) == 0.0

"""Model parameter fits on synthetic records with known answers."""


import numpy as np
import pytest

from bayside import model_fit, model_runs
from synthetic import ramps

UI = 100e-12
FIRST_EDGE = 20e-12
STEP = 0.5e-12


def select_record(delay=40e-12, amplitude=0.4, edge=30e-12, stop=4e-9, period=UI, odd=True):
    """M rising after the odd clock edges (counted from the first) and falling after the even ones."""
    time = np.arange(0, stop, STEP)
    clock = FIRST_EDGE + period * np.arange(round(stop / period) + 1)
    moments = clock[1 if odd else 2:-2] + delay
    signs = np.where(np.arange(len(moments)) % 2 == 0, 1, -1)
    return time, ramps(time, moments, signs, amplitude, edge), clock


def step_record(tz, rc, lc, gain=2.0, swing=0.3, offset=0.01):
    """A stage's input steps up and down with 20 ps edges, and its output through the model."""
    time = np.arange(0, 1.5e-9, STEP)
    drive = ramps(time, [300e-12, 900e-12], [1, -1], 0.25, 12e-12)
    grid = np.arange(0, 1.5e-9, model_fit.STEP)
    output = model_fit.stage(np.interp(grid, time, drive), gain, swing, tz, rc, lc) + offset
    return time, drive, np.interp(time, grid, output)


# Peaked load

TRUE = {"tz": 20e-12, "rc": 30e-12, "lc": 500e-24}


def test_load_fit_recovers_a_known_load():
    time, drive, output = step_record(**TRUE)
    found = model_fit.load_fit(time, drive, output, 2.0, 0.3, 100e-12, 1.45e-9)
    for name, value in TRUE.items():
        assert found[name] == pytest.approx(value, rel=0.02)
    assert found["offset"] == pytest.approx(0.01, abs=1e-4)


def test_load_fit_follows_a_pole_moved_by_two():
    time, drive, output = step_record(TRUE["tz"], 2 * TRUE["rc"], TRUE["lc"])
    found = model_fit.load_fit(time, drive, output, 2.0, 0.3, 100e-12, 1.45e-9)
    assert found["rc"] == pytest.approx(2 * TRUE["rc"], rel=0.02)
    assert found["rc"] != pytest.approx(TRUE["rc"], rel=0.3)


def test_biquad_matches_a_single_pole_and_rests_at_its_first_input():
    time = np.arange(0, 100e-12, model_fit.STEP)
    drive = np.where(time > 0, 1.0, 0.0)
    found = model_fit.biquad(drive, 0.0, 20e-12, 0.0)
    assert found[0] == 0
    assert np.allclose(found[1:], 1 - np.exp(-(time[1:] - model_fit.STEP / 2) / 20e-12), atol=2e-3)
    found = model_fit.biquad(np.full(400, 0.7), TRUE["tz"], TRUE["rc"], TRUE["lc"])
    assert np.allclose(found, 0.7, atol=1e-12)


def test_load_fit_refuses_a_flat_output():
    time, drive, _ = step_record(**TRUE)
    with pytest.raises(model_fit.FitError, match="does not step"):
        model_fit.load_fit(time, drive, np.full_like(time, 0.1), 2.0, 0.3, 100e-12, 1.45e-9)


def test_load_fit_refuses_a_step_that_no_load_makes():
    # the output rises with the first input edge and stays up through the second
    time, drive, output = step_record(**TRUE)
    output = np.where(time > 900e-12, output[np.searchsorted(time, 900e-12)], output)
    with pytest.raises(model_fit.FitError, match="no peaked load"):
        model_fit.load_fit(time, drive, output, 2.0, 0.3, 100e-12, 1.45e-9)


# Limiter and select

@pytest.mark.parametrize("gain", [1.7, -1.7])
def test_limiter_fit_gives_gain_and_swing_with_their_sign(gain):
    x = np.linspace(-0.6, 0.6, 241)
    found = model_fit.limiter_fit(x, 0.02 + model_fit.limiter(x - 0.01, gain, 0.3))
    assert found["gain"] == pytest.approx(gain, rel=1e-4)
    assert found["swing"] == pytest.approx(0.3, rel=1e-4)
    assert found["x0"] == pytest.approx(0.01, abs=1e-5)
    assert found["y0"] == pytest.approx(0.02, abs=1e-5)


def test_limiter_fit_refuses_a_line_and_a_flat_curve():
    x = np.linspace(-0.6, 0.6, 241)
    with pytest.raises(model_fit.FitError):
        model_fit.limiter_fit(x, np.zeros_like(x))
    with pytest.raises(model_fit.FitError, match="no limiter"):
        model_fit.limiter_fit(x, np.where(np.abs(x) < 0.3, 0.5, -0.5))


def test_select_gain_takes_a_while_m_is_negative():
    select = np.linspace(-0.8, 0.8, 241)
    output = 0.28 * (1 - np.tanh(5.0 * select)) / 2 - 0.28 * (1 + np.tanh(5.0 * select)) / 2
    assert model_fit.select_gain(select, output) == pytest.approx(5.0, rel=1e-4)
    with pytest.raises(model_fit.FitError, match="while M is positive"):
        model_fit.select_gain(select, -output)


def test_unmixing_returns_a_own_limiter_and_the_load_fit_takes_the_share():
    x = np.linspace(-0.5, 0.5, 201)
    weight, other = model_fit.select_weight(5.0, -0.28), -0.27
    assert weight == pytest.approx(0.94268, abs=1e-5)
    mixed = weight * model_fit.limiter(x, 1.8, 0.4) + (1 - weight) * model_fit.limiter(other, 1.8, 0.4)
    found = model_fit.limiter_fit(x, model_fit.unmixed(x, mixed, weight, other))
    assert found["gain"] == pytest.approx(1.8, rel=1e-4)
    assert found["swing"] == pytest.approx(0.4, rel=1e-4)
    with pytest.raises(model_fit.FitError, match="not selected"):
        model_fit.unmixed(x, mixed, 1 - weight, other)
    with pytest.raises(model_fit.FitError, match="outside"):
        model_fit.unmixed(x, mixed, weight, -0.7)

    time, drive, _ = step_record(**TRUE)
    grid = np.arange(0, 1.5e-9, model_fit.STEP)
    limited = weight * model_fit.limiter(np.interp(grid, time, drive), 2.0, 0.3) + (1 - weight) * model_fit.limiter(other, 2.0, 0.3)
    output = np.interp(time, grid, model_fit.biquad(limited, **TRUE))
    found = model_fit.load_fit(time, drive, output, 2.0, 0.3, 100e-12, 1.45e-9, weight, other)
    for name, value in TRUE.items():
        assert found[name] == pytest.approx(value, rel=0.02)


# Divider

def test_divider_gives_swing_edge_delay_and_edge_zero():
    time, select, clock = select_record()
    found = model_fit.divider(time, select, clock, UI, 1.5e-9, 3.75e-9)
    assert found["divides"] == 1
    assert found["m_swing"] == pytest.approx(0.4, rel=1e-3)
    assert found["m_edge"] == pytest.approx(30e-12, rel=1e-3)
    assert found["m_delay"] == pytest.approx(40e-12, abs=0.1e-12)
    assert found["tck0"] == pytest.approx(FIRST_EDGE + UI)


def test_divider_edge_zero_follows_the_phase():
    time, select, clock = select_record(odd=False, delay=70e-12)
    found = model_fit.divider(time, select, clock, UI, 1.5e-9, 3.75e-9)
    assert found["tck0"] == pytest.approx(FIRST_EDGE)
    assert found["m_delay"] == pytest.approx(70e-12, abs=0.1e-12)


def test_stuck_fast_or_small_select_does_not_divide():
    time, select, clock = select_record()
    window = (time, clock, UI, 1.5e-9, 3.75e-9)
    assert model_fit.divider(time, np.full_like(time, 0.3), *window[1:]) == {"divides": 0}
    assert model_fit.divider(time, 0.1 * select, *window[1:]) == {"divides": 0}
    _, fast, _ = select_record(period=UI / 2)
    assert model_fit.divider(time, fast, *window[1:]) == {"divides": 0}


# Retimed data

def data_record(rise_delay, fall_delay):
    """M as above, D0' crossing rise_delay after M's rises, D1' crossing fall_delay after its falls."""
    time, select, clock = select_record()
    rises = clock[1:-2:2] + 40e-12
    falls = clock[2:-2:2] + 40e-12
    data0 = ramps(time, rises[::2] + rise_delay, [1, -1] * (len(rises[::2]) // 2), 0.27, 75e-12)
    data1 = ramps(time, falls[1::2] + fall_delay, [1, -1] * (len(falls[1::2]) // 2), 0.27, 75e-12)
    return time, select, data0, data1


@pytest.mark.parametrize("delays", [(30e-12, 60e-12), (60e-12, 30e-12)])
def test_landings_read_d0_after_rises_and_d1_after_falls(delays):
    time, select, data0, data1 = data_record(*delays)
    found = model_fit.landings(time, select, data0, data1, UI, 1.5e-9, 3.75e-9)
    assert found == pytest.approx(delays, abs=0.1e-12)


def test_landing_past_the_half_period_fails():
    time, select, data0, data1 = data_record(130e-12, 30e-12)
    with pytest.raises(model_fit.FitError, match="outside"):
        model_fit.landings(time, select, data0, data1, UI, 1.5e-9, 3.75e-9)


def test_data_off_the_m_period_does_not_retime():
    time, select, _, data1 = data_record(30e-12, 60e-12)
    _, _, clock = select_record()
    rises = (clock[1:-2:2] + 40e-12)[::2]
    delays = np.where(np.arange(len(rises)) % 2, 90e-12, 10e-12)
    data0 = ramps(time, rises + delays, [1, -1] * (len(rises) // 2), 0.27, 20e-12)
    with pytest.raises(model_fit.RetimeError, match="not whole M periods"):
        model_fit.landings(time, select, data0, data1, UI, 1.5e-9, 3.75e-9)
    with pytest.raises(model_fit.RetimeError, match="outside"):
        model_fit.landings(*data_record(130e-12, 30e-12), UI, 1.5e-9, 3.75e-9)


def test_data_swing_and_edge():
    time, _, data0, _ = data_record(30e-12, 60e-12)
    swing, edge = model_fit.swing_and_edge(time, data0, 1.5e-9, 3.75e-9)
    assert swing == pytest.approx(0.27, rel=1e-3)
    assert edge == pytest.approx(75e-12, rel=1e-3)


def test_runt_edge_fails():
    time = np.arange(0, 1e-9, STEP)
    wave = ramps(time, [200e-12, 400e-12, 600e-12, 800e-12], [1, -1, 1, -1], 0.27, 75e-12)
    wave[(time > 380e-12) & (time < 620e-12)] = np.clip(wave[(time > 380e-12) & (time < 620e-12)], -0.05, 0.3)
    with pytest.raises(model_fit.FitError, match="20 and 80"):
        model_fit.edge_time(time, wave, 0.27, -0.27, 0, 1e-9)


# Missing or garbled input

def test_garbled_tables_fail():
    good = " v-sweep a so\n-0.5 -0.5 -0.3\n0.5 0.5 0.3\n"
    assert model_fit.parse_table(good, ["a", "so"])["so"][1] == 0.3
    for text in ("", good.replace("0.5 0.5 0.3", "0.5 nan 0.3"), good.replace("0.5 0.5 0.3", "0.5 0.5"),
                 good.replace("-0.3", "x")):
        with pytest.raises(model_fit.FitError):
            model_fit.parse_table(text, ["a", "so"])
    with pytest.raises(model_fit.FitError, match="lacks"):
        model_fit.parse_table(good, ["a", "pd"])


def test_bad_arrays_fail():
    time = np.arange(0, 1e-9, STEP)
    wave = np.sin(2 * np.pi * 5e9 * time)
    with pytest.raises(model_fit.FitError, match="length"):
        model_fit.levels(time, wave[:-1], 0, 1e-9)
    with pytest.raises(model_fit.FitError, match="finite"):
        model_fit.levels(time, np.where(time > 0.5e-9, np.nan, wave), 0, 1e-9)
    with pytest.raises(model_fit.FitError, match="forward"):
        model_fit.levels(time[::-1], wave, 0, 1e-9)
    with pytest.raises(model_fit.FitError, match="fewer than three"):
        model_fit.levels(time, np.full_like(time, 0.2), 0, 1e-9)


# Chain deck

def test_chain_copies_every_coil_of_sel2_and_drv_through_an_ammeter():
    lines = model_runs.top_loads()
    assert sum(line.startswith("vam") for line in lines) == 6
    assert any(line.startswith("xlsop vdd_lsop LSOP VSS coil l=3.5n") for line in lines)
    assert any(line.startswith("xcwsop SOP VSS cparasitic c=4.5f") for line in lines)
    assert not any("LQ1P" in line for line in lines)


def test_chain_refuses_a_select_that_takes_b():
    side = {"plus_high": 1.17, "plus_low": 0.9, "minus_high": 0.9, "minus_low": 1.17}
    levels = {"m": {"plus_high": 0.57, "plus_low": 0.99, "minus_high": 0.99, "minus_low": 0.57}, "q2": side}
    with pytest.raises(model_runs.RunError, match="wrong sign"):
        model_runs.chain_deck(levels, 1.2, "chain")
    levels["m"] = side
    deck, held = model_runs.chain_deck(levels, 1.2, "chain")
    assert held["select"] == pytest.approx(-0.27)
    assert ".option method=gear reltol=1e-4" in deck

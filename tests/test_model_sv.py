"""The SystemVerilog model under Verilator: its blocks against closed forms, its input checks and a whole run."""

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bayside import eye, model_sim, prbs

ROOT = Path(__file__).resolve().parent.parent
STEP = model_sim.MODEL_STEP

STRONG = {
    "rate_hz": 10e9, "tck0": 20e-12, "divides": 1, "m_swing": 0.3, "m_edge": 15e-12, "m_delay": 25e-12,
    "d0_landing": 30e-12, "d1_landing": 35e-12, "data_swing": 0.3, "data_edge": 20e-12,
    "sel_i": 2e-3, "sel_r": 150, "sel_gain": 3, "sel_select_gain": 40, "sel_tz": 4e-12, "sel_rc": 10e-12,
    "sel_lc": 30e-24,
    "pre_i": 3e-3, "pre_r": 100, "pre_gain": 3, "pre_tz": 4e-12, "pre_rc": 10e-12, "pre_lc": 30e-24,
    "out_i": 8e-3, "out_r": 50, "out_gain": 2, "out_tz": 3e-12, "out_rc": 8e-12, "out_lc": 20e-24,
    "trim_code": 16,
} | {f"offset_{code}": (code - 16) * 1e-3 for code in range(32)}
BITS = prbs.prbs7(64)


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return model_sim.build(tmp_path_factory.mktemp("model"))


@pytest.fixture(scope="module")
def block_bench(tmp_path_factory):
    sources = [ROOT / "model/shapes_pkg.sv", ROOT / "model/limiter.sv", ROOT / "model/peaked_load.sv", ROOT / "tests/sv/block_bench.sv"]
    return model_sim.verilate(tmp_path_factory.mktemp("block_bench"), "block_bench", sources)


def run_bench(binary, folder, steps, **values):
    """Columns time, load, x and limited of one block bench run."""
    arguments = [f"+{name}={value:.17g}" for name, value in values.items()]
    done = subprocess.run([str(binary), *arguments, f"+steps={steps}", "+out=bench.txt"], cwd=folder,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    data = np.loadtxt(folder / "bench.txt", skiprows=1, ndmin=2)
    assert data.shape == (steps, 4)
    return data.T


def step_response(tz, rc, lc, time):
    """Inverse Laplace transform of H(s) / s by its residues, H(s) = (1 + s tz) / (1 + s rc + s^2 lc)."""
    poles = np.roots([lc, rc, 1.0]).astype(complex)
    value = np.ones_like(time, dtype=complex)
    for pole, other in ((poles[0], poles[1]), (poles[1], poles[0])):
        value += (1 + pole * tz) * np.exp(pole * time) / (pole * lc * (pole - other))
    return value.real


def from_poles(first, second):
    """(rc, lc) of the denominator 1 + s rc + s^2 lc with the given poles."""
    lc = (1 / (first * second)).real
    return (-(first + second) * lc).real, lc


LOADS = {
    "complex poles": (8e-12, 12e-12, 60e-24),
    "real poles": (5e-12, 20e-12, 50e-24),
}


@pytest.mark.parametrize("name", LOADS)
def test_peaked_load_step_follows_the_closed_form(block_bench, tmp_path, name):
    tz, rc, lc = LOADS[name]
    time, loaded, _, _ = run_bench(block_bench, tmp_path, 1200, tz=tz, rc=rc, lc=lc, current=1e-3,
                                   resistance=100, gain=1, span=0.1)
    print(f"{name}: step response over {time[-1] * 1e12:.0f} ps")

    # Tustin sees the step at sample 0 as a ramp over the interval before it, so the discrete step
    # is the continuous one advanced by half a step.
    tolerance = 1e-3
    error = np.max(np.abs(loaded - step_response(tz, rc, lc, time + STEP / 2)))
    assert error < tolerance

    # check that the test would catch tz or a pole off by a factor of 2
    poles = np.roots([lc, rc, 1.0]).astype(complex)
    wrong = {"tz doubled": (2 * tz, rc, lc)}
    if np.all(poles.imag == 0):
        wrong["first pole doubled"] = (tz, *from_poles(2 * poles[0], poles[1]))
        wrong["second pole doubled"] = (tz, *from_poles(poles[0], 2 * poles[1]))
    else:
        wrong["poles doubled"] = (tz, *from_poles(2 * poles[0], 2 * poles[1]))
    for label, (other_tz, other_rc, other_lc) in wrong.items():
        miss = np.max(np.abs(loaded - step_response(other_tz, other_rc, other_lc, time + STEP / 2)))
        assert miss > 10 * tolerance, label


def test_limiter_has_its_gain_and_swing_in_both_signs(block_bench, tmp_path):
    current, resistance, gain, span = 2e-3, 150.0, 4.0, 0.3
    swing = current * resistance
    _, _, x, limited = run_bench(block_bench, tmp_path, 1201, tz=0, rc=1e-12, lc=0, current=current,
                                 resistance=resistance, gain=gain, span=span)
    assert x[0] == pytest.approx(-span) and x[-1] == pytest.approx(span)

    expected = swing * np.tanh(gain * x / swing)
    assert np.max(np.abs(limited - expected)) < 1e-9
    assert np.max(np.abs(limited + expected)) > 0.1

    # small-signal gain at 0 and the saturated ends
    middle = len(x) // 2
    slope = (limited[middle + 1] - limited[middle - 1]) / (x[middle + 1] - x[middle - 1])
    assert slope == pytest.approx(gain, rel=1e-3)
    assert limited[-1] == pytest.approx(swing * math.tanh(gain * span / swing), rel=1e-9)
    assert limited[0] == pytest.approx(-swing * math.tanh(gain * span / swing), rel=1e-9)


def good_files(folder):
    model_sim.write_params(folder / model_sim.PARAMS_FILE, STRONG)
    (folder / model_sim.BITS_FILE).write_text("".join(f"{value}\n" for value in BITS))
    return (folder / model_sim.PARAMS_FILE).read_text().splitlines(keepends=True)


def drop(lines, name):
    return [line for line in lines if not line.startswith(f"{name} =")]


def swap(lines, first, second):
    index = [i for i, line in enumerate(lines) if line.split()[0] in (first, second)]
    lines = list(lines)
    lines[index[0]], lines[index[1]] = lines[index[1]], lines[index[0]]
    return lines


def replace(lines, name, value):
    return [f"{name} = {value}\n" if line.startswith(f"{name} =") else line for line in lines]


BROKEN = {
    "missing name": (lambda lines: drop(lines, "sel_rc"), "sel_lc found where sel_rc belongs"),
    "name out of order": (lambda lines: swap(lines, "pre_tz", "pre_rc"), "pre_rc found where pre_tz belongs"),
    "garbled number": (lambda lines: replace(lines, "m_edge", "1.5.0e-11"), "'1.5.0e-11' is not a number"),
    "number with a unit": (lambda lines: replace(lines, "data_edge", "20ps"), "'20ps' is not a number"),
    "not a number": (lambda lines: replace(lines, "sel_gain", "nan"), "'nan' is not a number"),
    "extra line": (lambda lines: lines + ["spare = 1\n"], "line 63 follows offset_31"),
    "last name missing": (lambda lines: lines[:-1], "ends before offset_31"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_parameter_file_stops_the_model(model, tmp_path, case):
    edit, message = BROKEN[case]
    lines = good_files(tmp_path)
    (tmp_path / model_sim.PARAMS_FILE).write_text("".join(edit(lines)))
    with pytest.raises(model_sim.ModelError, match="exit 1"):
        model_sim.execute(model, tmp_path, 1e-9)
    assert message in (tmp_path / "model.log").read_text()
    assert not (tmp_path / model_sim.RECORD_FILE).exists()


def test_missing_parameter_file_stops_the_model(model, tmp_path):
    good_files(tmp_path)
    (tmp_path / model_sim.PARAMS_FILE).unlink()
    with pytest.raises(model_sim.ModelError, match="exit 1"):
        model_sim.execute(model, tmp_path, 1e-9)
    assert "cannot open the parameter file" in (tmp_path / "model.log").read_text()


def test_garbled_bits_stop_the_model(model, tmp_path):
    good_files(tmp_path)
    (tmp_path / model_sim.BITS_FILE).write_text("1\n0\n2\n")
    with pytest.raises(model_sim.ModelError, match="exit 1"):
        model_sim.execute(model, tmp_path, 1e-9)
    assert "is not one bit" in (tmp_path / "model.log").read_text()


def sample(record, params, bits, latency):
    """The output at mid-UI of each bit for the given latency, after the loads' delay at DC."""
    ui = 1 / params["rate_hz"]
    delay = sum(params[f"{stage}_rc"] - params[f"{stage}_tz"] for stage in ("sel", "pre", "out"))
    times = params["tck0"] + (np.arange(len(bits)) + latency + 0.5) * ui + params["m_delay"] + delay
    return np.interp(times, record["time"], record["out"]) - params[f"offset_{params['trim_code']}"]


def test_whole_model_gives_the_bits_back_at_latency_three(model, tmp_path):
    record = model_sim.run(model, tmp_path, STRONG, BITS)
    ui = 1 / STRONG["rate_hz"]
    assert record["time"][-1] == pytest.approx(STRONG["tck0"] + (len(BITS) + 4) * ui, abs=1e-12)
    assert np.allclose(np.diff(record["time"]), 1e-12, rtol=0, atol=1e-18)

    # every load starts at rest, so the output holds still until M's first ramp
    quiet = record["time"] < STRONG["tck0"] + STRONG["m_delay"] - STRONG["m_edge"] / 1.2
    assert np.ptp(record["out"][quiet]) < 2e-9

    # M starts low and crosses zero at tck0 + k UI + m_delay, rising for even k
    assert record["m"][0] == pytest.approx(-STRONG["m_swing"])
    times, signs = eye.crossings(record["time"], record["m"])
    edges = STRONG["tck0"] + np.arange(len(times)) * ui + STRONG["m_delay"]
    assert np.max(np.abs(times - edges)) < 0.1e-12
    assert np.array_equal(signs, np.where(np.arange(len(times)) % 2 == 0, 1, -1))

    # every bit comes back with an open eye at latency 3, and not at latency 2 or 4
    values = sample(record, STRONG, BITS, 3)
    print(f"smallest eye sample {np.min(np.abs(values)) * 1e3:.0f} mV")
    assert np.array_equal(values > 0, np.array(BITS, dtype=bool))
    assert np.min(np.abs(values)) > 0.5 * STRONG["out_i"] * STRONG["out_r"]
    for latency in (2, 4):
        wrong = np.sum((sample(record, STRONG, BITS, latency) > 0) != np.array(BITS, dtype=bool))
        assert wrong > len(BITS) // 4, f"latency {latency}"


def test_reversed_select_does_not_give_the_bits_back(model, tmp_path):
    params = STRONG | {"sel_select_gain": -STRONG["sel_select_gain"]}
    record = model_sim.run(model, tmp_path, params, BITS)
    wrong = np.sum((sample(record, params, BITS, 3) > 0) != np.array(BITS, dtype=bool))
    print(f"{wrong} of {len(BITS)} bits wrong with the select reversed")
    assert wrong > len(BITS) // 4


def test_offset_of_the_trim_code_is_added(model, tmp_path):
    low = model_sim.run(model, tmp_path / "low", STRONG | {"trim_code": 3}, BITS)
    high = model_sim.run(model, tmp_path / "high", STRONG | {"trim_code": 29}, BITS)
    shift = high["out"] - low["out"]
    expected = STRONG["offset_29"] - STRONG["offset_3"]
    assert np.max(np.abs(shift - expected)) < 2e-9


@pytest.mark.parametrize("change, message", [
    ({"divides": 0}, "divides = 0"),
    ({"sel_gain": float("nan")}, "not finite"),
    ({"out_r": float("inf")}, "not finite"),
    ({"pre_i": "2 mA"}, "not a number"),
    ({"spare": 1.0}, "not in the model: spare"),
    ({"divides": "yes"}, "not a number"),
])
def test_runner_refuses_bad_parameters(tmp_path, change, message):
    with pytest.raises(model_sim.ModelError, match=message):
        model_sim.run(tmp_path / "no_binary", tmp_path, STRONG | change, BITS)


@pytest.mark.parametrize("bits", [[1], [1, 0, 2], [1, 0.5, 0], ["1", "0"]])
def test_runner_refuses_bad_bits(tmp_path, bits):
    with pytest.raises(model_sim.ModelError, match="bits"):
        model_sim.run(tmp_path / "no_binary", tmp_path, STRONG, bits)


def test_runner_refuses_a_missing_parameter(tmp_path):
    params = {name: value for name, value in STRONG.items() if name != "offset_7"}
    with pytest.raises(model_sim.ModelError, match="missing: offset_7"):
        model_sim.write_params(tmp_path / "params.txt", params)


def test_parameter_names_and_order():
    assert model_sim.PARAMETERS[:3] == ("rate_hz", "tck0", "divides")
    assert model_sim.PARAMETERS[29:] == ("trim_code",) + tuple(f"offset_{code}" for code in range(32))
    assert len(set(model_sim.PARAMETERS)) == len(model_sim.PARAMETERS) == 62


def write_record(path, rows, header="time out m"):
    path.write_text(header + "\n" + "".join(" ".join(str(value) for value in row) + "\n" for row in rows))
    return path


@pytest.mark.parametrize("case", ["garbled", "no header", "short", "off grid", "empty"])
def test_bad_record_is_refused(tmp_path, case):
    rows = [[index * 1e-12, 0.1, -0.3] for index in range(11)]
    if case == "garbled":
        rows[4][1] = "0.1x"
    elif case == "short":
        rows = rows[:-1]
    elif case == "off grid":
        rows[5][0] = 5.5e-12
    path = write_record(tmp_path / "model.txt", rows, header="out m" if case == "no header" else "time out m")
    if case == "empty":
        path.write_text("")
    with pytest.raises(model_sim.ModelError):
        model_sim.read_record(path, 10e-12)


def test_good_record_is_read(tmp_path):
    path = write_record(tmp_path / "model.txt", [[f"{index * 1000}e-15", 0.1, -0.3] for index in range(11)])
    record = model_sim.read_record(path, 10e-12)
    assert record["time"][-1] == pytest.approx(10e-12)
    assert record["out"].shape == record["m"].shape == (11,)

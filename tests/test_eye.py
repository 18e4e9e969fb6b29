"""Eye, edge and power measurement on records with known answers."""

import numpy as np
import pytest

from bayside import eye, prbs
from synthetic import record

SERIAL = prbs.prbs7(prbs.BITS)
CASES = __import__("pathlib").Path(__file__).parent / "cases"


def measure(table, vdd=1.2):
    return eye.measure(table, SERIAL, vdd)


def test_clean_record():
    found = measure(record(SERIAL, amplitude=0.2, rise=30e-12, fall=50e-12))
    assert found["eye_mv"] == pytest.approx(400, abs=1)
    assert found["bit_errors"] == 0
    assert found["bits_compared"] >= 127
    assert found["rise_ps"] == pytest.approx(18, abs=0.5)
    assert found["fall_ps"] == pytest.approx(30, abs=0.5)
    assert found["power_mw"] == pytest.approx(42, rel=1e-3)


def test_slow_edge_is_the_worst_wherever_it_lies():
    bits = np.array(SERIAL)
    lag = prbs.LATENCY
    first = round(eye.START / prbs.UI) + 10  # the record's own bits, clear of its opening
    edges = [index for index in range(first, first + 120) if bits[index - lag - 2] == bits[index - lag - 1] != bits[index - lag]]
    rising = [index for index in edges if bits[index - lag]]
    for index in (rising[0], rising[-1]):
        found = measure(record(SERIAL, rise=30e-12, fall=30e-12, slow=(index, 60e-12)))
        assert found["rise_ps"] == pytest.approx(36, abs=0.5)
        assert found["fall_ps"] == pytest.approx(18, abs=0.5)


def test_inverted_output_is_all_errors():
    table = record(SERIAL)
    table["outp"], table["outn"] = table["outn"], table["outp"]
    found = measure(table)
    assert found["eye_mv"] < 0
    assert found["bit_errors"] > 0
    assert "rise_ps" not in found and "fall_ps" not in found


def test_other_divider_phase_fails():
    with pytest.raises(eye.MeasureError, match="other phase"):
        measure(record(SERIAL, odd=True))


def test_reversed_supply_current_fails():
    with pytest.raises(eye.MeasureError, match="wrong sign"):
        measure(record(SERIAL, current=0.035))


def test_moving_bias_line_fails():
    with pytest.raises(eye.MeasureError, match="vbn moved"):
        measure(record(SERIAL, vbn_end=0.51))


def test_short_record_fails():
    with pytest.raises(eye.MeasureError, match="fewer than 127"):
        measure(record(SERIAL, stop=12e-9))


def test_missing_file_fails(tmp_path):
    with pytest.raises(eye.MeasureError, match="no waveform"):
        eye.read_table(tmp_path / "absent.txt", eye.COLUMNS)


@pytest.mark.parametrize("name", ["prbs_garbled.txt", "prbs_no_header.txt"])
def test_garbled_file_fails(name):
    with pytest.raises(eye.MeasureError):
        eye.read_table(CASES / name, eye.COLUMNS)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" time outp outn\n 0 1 1\n 1e-12 1 1\n")
    with pytest.raises(eye.MeasureError, match="lacks the columns"):
        eye.read_table(path, eye.COLUMNS)


def write_table(path, table):
    names = ["time", *eye.COLUMNS]
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9g}" for value in row) for row in rows) + "\n")


def test_the_12g5_bench_record_is_measured_at_its_rate(tmp_path, monkeypatch, capsys):
    """make prbs-12g5's post: 250 bits at 80 ps, folded on M at 12.5 GHz."""
    serial = prbs.prbs7(250)
    path = tmp_path / "prbs.txt"
    write_table(path, record(serial, ui=80e-12, amplitude=0.2, rise=30e-12, fall=30e-12))
    monkeypatch.setattr("sys.argv", ["eye", str(path), "--vdd", "1.2", "--rate", "12.5e9", "--bits", "250"])
    assert eye.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(printed["eye_mv"]) == pytest.approx(400, abs=1)
    assert float(printed["bit_errors"]) == 0
    assert float(printed["bits_compared"]) > 160
    assert float(printed["rise_ps"]) == pytest.approx(18, abs=0.5)

    # read at 10 Gb/s, M's 80 ps periods fall on the wrong clock edges, and the record fails
    monkeypatch.setattr("sys.argv", ["eye", str(path), "--vdd", "1.2"])
    assert eye.main() == 1
    assert "prbs record failed" in capsys.readouterr().err


def test_prbs7_period_and_split():
    bits = prbs.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    even, odd = prbs.split(bits[:10])
    assert even == bits[0:10:2] and odd == bits[1:10:2]


def test_prbs15_period():
    bits = prbs.prbs15(2 * 32767)
    assert bits[:32767] == bits[32767:]
    assert sum(bits[:32767]) == 16384
    for factor in (7, 31, 151, 217, 1057, 4681):
        assert bits[:factor] != bits[factor:2 * factor] or bits[:32767] != bits[factor:factor + 32767]
    with pytest.raises(ValueError):
        prbs.prbs15(4, seed=0)

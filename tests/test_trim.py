"""Trim search and figures on linear DACs with known answers."""

import math

import pytest

from bayside import trim


def linear(untrimmed, step):
    """Offset in volts of a DAC whose mid-scale code gives the untrimmed offset."""
    return trim.Memo(lambda code: untrimmed + step * (code - trim.MID))


@pytest.mark.parametrize("untrimmed", [12.3e-3, -12.3e-3])
@pytest.mark.parametrize("step", [1.75e-3, -1.75e-3])
def test_search_cancels_either_sign_with_either_polarity(untrimmed, step):
    offset = linear(untrimmed, step)
    found = trim.figures(offset)
    exact = trim.MID - untrimmed / step
    assert found["code"] == round(exact)
    assert found["offset_lsb"] <= 0.5 + 1e-9
    assert found["lsb_mv"] == pytest.approx(1.75)
    assert found["range_mv"] == pytest.approx(15 * 1.75)
    assert found["cover_mv"] == pytest.approx(abs(step) * 1e3 * (16 if (step > 0) == (untrimmed > 0) else 15) - 12.3)


def test_picks_the_better_neighbour():
    offset = linear(0.4e-3, 1e-3)
    assert trim.search(offset) == 16
    offset = linear(-0.6e-3, 1e-3)
    assert trim.search(offset) == 17


def test_uncovered_offset_gives_negative_cover():
    found = trim.figures(linear(40e-3, 1.75e-3))
    assert found["code"] == 0
    assert found["cover_mv"] == pytest.approx(16 * 1.75 - 40)
    assert found["offset_lsb"] == pytest.approx((40 - 16 * 1.75) / 1.75)


def test_residual_is_read_at_the_trimmed_code():
    offset = linear(5e-3, 2e-3)
    code = trim.search(offset)
    found = trim.figures(offset, residual=lambda chosen: 3e-3 if chosen == code else 1.0)
    assert found["residual_mv"] == pytest.approx(3)
    found = trim.figures(offset, residual=lambda chosen: -3e-3 if chosen == code else 1.0)
    assert found["residual_mv"] == pytest.approx(3)


def test_zero_lsb_fails():
    with pytest.raises(trim.TrimError, match="no usable step"):
        trim.figures(trim.Memo(lambda code: 3e-3))


def test_not_a_number_fails():
    with pytest.raises(trim.TrimError):
        trim.figures(trim.Memo(lambda code: math.nan))
    with pytest.raises(trim.TrimError):
        trim.figures(trim.Memo(lambda code: None))


def test_each_code_is_measured_once():
    calls = []
    offset = trim.Memo(lambda code: calls.append(code) or (code - 10.2) * 1e-3)
    trim.figures(offset)
    assert len(calls) == len(set(calls)) <= 9
    with pytest.raises(trim.TrimError):
        offset(32)

"""Duty-cycle distortion on square waves with known high and low times."""

import numpy as np
import pytest

from bayside import dcd, eye


def square(high, low, stop=dcd.STOP, edge=10e-12, step=0.25e-12):
    time = np.arange(0.0, stop, step)
    phase = np.mod(time, high + low)
    value = np.where(phase < high, 0.2, -0.2)
    ramp = np.convolve(value, np.ones(int(edge / step)) / int(edge / step), mode="same")
    return time, ramp


@pytest.mark.parametrize("high, low", [(104e-12, 96e-12), (96e-12, 104e-12)])
def test_either_long_half_reads_the_same(high, low):
    time, value = square(high, low)
    assert dcd.distortion(time, value) == pytest.approx(4e-12, abs=0.1e-12)


def test_even_duty_reads_zero():
    time, value = square(100e-12, 100e-12)
    assert dcd.distortion(time, value) == pytest.approx(0, abs=0.1e-12)


def test_flat_output_fails():
    time = np.arange(0.0, 4e-9, 1e-12)
    with pytest.raises(eye.MeasureError, match="zero crossings"):
        dcd.distortion(time, np.full_like(time, 0.1))

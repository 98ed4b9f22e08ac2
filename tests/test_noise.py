"""Noise figure estimate"""

import math

import pytest

from vband import noise
from vband.measure import MeasureError

SOURCE = 4 * noise.BOLTZMANN * noise.REFERENCE_KELVIN * 50


def test_noiseless_front_end_at_reference_temperature():
    assert noise.noise_factor(SOURCE, 50, noise.REFERENCE_KELVIN) == pytest.approx(1.0)
    assert noise.noise_factor(2 * SOURCE, 50, noise.REFERENCE_KELVIN) == pytest.approx(2.0)


def test_hot_source_noise_is_taken_out():
    hot = 4 * noise.BOLTZMANN * 358.15 * 50
    assert noise.noise_factor(hot + SOURCE, 50, 358.15) == pytest.approx(2.0)


def test_friis_core_term():
    gain = 10.0
    core = 2 * gain ** 2 * SOURCE * 3.0
    factor, term = noise.dsb_estimate(2.0, core, gain)
    assert term == pytest.approx(3.0)
    assert noise.db(factor) == pytest.approx(10 * math.log10(5.0))


@pytest.mark.parametrize("gain", [0.0, -1.0, float("nan")])
def test_zero_gain_fails_instead_of_printing(gain):
    with pytest.raises(MeasureError):
        noise.dsb_estimate(2.0, 1e-16, gain)


@pytest.mark.parametrize("density", [float("inf"), float("nan"), 0.0])
def test_infinite_input_noise_fails(density):
    with pytest.raises(MeasureError):
        noise.noise_factor(density, 50, 300.15)

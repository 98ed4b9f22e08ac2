"""Channel figures from synthetic waveforms"""

import numpy as np
import pytest

from vband import benches, measure


def test_known_gain_and_offsets(run_case):
    figures = benches.rx(run_case("rx_synthetic.sp"))
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.1)
    assert figures["offset_before_mv"] == pytest.approx(20.0, abs=0.05)
    assert figures["offset_after_mv"] == pytest.approx(3.0, abs=0.05)
    assert figures["cal_clocks"] == 15
    assert figures["code_before"] == 32 and figures["swap_before"] == 0
    assert figures["code_final"] == 37 and figures["code_end"] == 37
    assert figures["power_mw"] == pytest.approx(12.0, rel=1e-3)
    assert figures["lo_base_mv"] == pytest.approx(150.0, rel=5e-3)
    assert figures["lo_base_swing_mv"] == pytest.approx(160.0, rel=5e-3)


def test_gain_catches_factor_of_two(run_case):
    figures = benches.rx(run_case("rx_synthetic.sp", if_amp="20m"))
    assert figures["gain_db"] == pytest.approx(26.02, abs=0.1)


@pytest.mark.parametrize("before, after", [("20m", "-3m"), ("-20m", "3m")])
def test_offsets_of_either_sign(run_case, before, after):
    figures = benches.rx(run_case("rx_synthetic.sp", offset_before=before, offset_after=after))
    sign = -1 if before.startswith("-") else 1
    assert figures["offset_before_signed_mv"] == pytest.approx(20.0 * sign, abs=0.05)
    assert figures["offset_after_signed_mv"] == pytest.approx(-3.0 * sign, abs=0.05)
    assert figures["offset_before_mv"] == pytest.approx(20.0, abs=0.05)
    assert figures["offset_after_mv"] == pytest.approx(3.0, abs=0.05)


def test_tone_fit_on_uneven_points():
    t = np.sort(np.random.default_rng(1).uniform(0, 20e-9, 40000))
    t[0], t[-1] = 0.0, 20e-9
    wave = 0.004 + 0.010 * np.sin(2 * np.pi * 100e6 * t + 0.3) + 0.003 * np.cos(2 * np.pi * 300e6 * t)
    amplitude, = measure.tones(t, wave, [100e6], 0, 20e-9, step=1e-12)
    assert amplitude == pytest.approx(0.010, rel=1e-3)


def test_tone_window_must_hold_whole_periods():
    t = np.linspace(0, 25e-9, 1001)
    with pytest.raises(measure.MeasureError):
        measure.tones(t, np.sin(2 * np.pi * 100e6 * t), [100e6], 0, 25e-9)

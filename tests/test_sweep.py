"""Figures of the power sweep and the power-up record"""

import numpy as np
import pytest

from conftest import write_raw
from vband import benches
from vband.measure import MeasureError
from vband.raw import RawError


def sweep_run(folder, lo_hz=60.9e9, emf=2e-3, if_amplitude=10e-3, lo_line=True):
    # tone, a larger LO leak and the baseband of a channel with a known gain, 12 ns at 0.25 ps
    t = np.arange(0, 12e-9 + 1e-16, 0.25e-12)
    rf = emf * np.sin(2 * np.pi * (lo_hz + 100e6) * t) + 6.3e-3 * np.sin(2 * np.pi * lo_hz * t)
    baseband = 0.02 + if_amplitude * np.sin(2 * np.pi * 100e6 * t + 0.4)
    write_raw(folder / "sweep.raw", [{"time": t, "v(vdd)": np.full_like(t, 1.2), "v(rf_emf)": rf,
                                      "v(bb_p)": 1.0 + baseband / 2, "v(bb_n)": 1.0 - baseband / 2}])
    if lo_line:
        (folder / "run.log").write_text(f"Doing analysis at TEMP = 27.000000\nlo_ghz              =  {lo_hz / 1e9:.5e}\n")
    return folder


def test_sweep_gain_and_level(tmp_path):
    figures = benches.sweep(sweep_run(tmp_path))
    assert figures["input_dbm"] == pytest.approx(-50.0, abs=0.01)
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.05)
    assert figures["rf_ghz"] == pytest.approx(61.0)


def test_sweep_catches_factor_of_two(tmp_path):
    figures = benches.sweep(sweep_run(tmp_path, if_amplitude=20e-3))
    assert figures["gain_db"] == pytest.approx(26.02, abs=0.05)


def test_sweep_follows_the_tone_over_the_band(tmp_path):
    figures = benches.sweep(sweep_run(tmp_path, lo_hz=57e9, emf=4e-3))
    assert figures["rf_ghz"] == pytest.approx(57.1)
    assert figures["input_dbm"] == pytest.approx(-43.98, abs=0.01)
    assert figures["gain_db"] == pytest.approx(13.98, abs=0.05)


def test_sweep_without_a_tone_fails(tmp_path):
    with pytest.raises(MeasureError):
        benches.sweep(sweep_run(tmp_path, emf=0.0))


def test_sweep_without_the_lo_line_reads_the_default_lo(tmp_path):
    figures = benches.sweep(sweep_run(tmp_path, lo_line=False))
    assert figures["rf_ghz"] == pytest.approx(61.0)
    assert figures["input_dbm"] == pytest.approx(-50.0, abs=0.01)


def test_missing_sweep_raw_fails(tmp_path):
    with pytest.raises(RawError):
        benches.sweep(tmp_path)


def test_powerup_reads_after_the_ramp(tmp_path):
    t = np.arange(0, 300e-9, 0.01e-9)
    vdd = np.clip(t / 100e-9, 0, 1) * 1.2
    enable = np.where(t > 200e-9, 1.2, 0.0)
    done = np.where(t > 240e-9, 1.2, 0.0)
    clock = np.where((t % 2e-9) < 1e-9, 1.2, 0.0)
    difference = np.where(t < 240e-9, 0.03, -0.002)
    codes = {f"v(code{bit})": np.where(t > 240e-9, 1.2 * ((37 >> bit) & 1), 1.2 * ((32 >> bit) & 1)) for bit in range(6)}
    write_raw(tmp_path / "powerup.raw", [{"time": t, "v(vdd)": vdd, "v(clk)": clock, "v(cal_en)": enable,
                                          "v(cal_done)": done, "v(swap)": np.zeros_like(t),
                                          "v(bb_p)": 1.0 + difference / 2, "v(bb_n)": 1.0 - difference / 2, **codes}])
    figures = benches.powerup(tmp_path)
    assert figures["ramp_end_ns"] == pytest.approx(99.0, abs=0.1)
    assert figures["enable_after_ramp_ns"] == pytest.approx(101.0, abs=0.1)
    assert figures["offset_before_signed_mv"] == pytest.approx(30.0, abs=0.01)
    assert figures["offset_after_signed_mv"] == pytest.approx(-2.0, abs=0.01)
    assert figures["code_final"] == 37

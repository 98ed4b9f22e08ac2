"""Noise figure estimate"""

import math

import numpy as np
import pytest

from conftest import write_raw
from vband import benches, noise, raw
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


def noise_bench(folder, core_terms, frequencies=None, gain=8.0):
    """Raw files of the noise bench whose Friis terms are known: a front-end factor of 2 at 290 K and one core term a frequency."""
    t = np.arange(0, 10e-9 + 0.125e-12, 0.25e-12)
    tone = 2e-3
    write_raw(folder / "noise_gain.raw", [{
        "time": t,
        "v(bb_p)": 0.9 + gain * tone / 2 * np.cos(2 * np.pi * 100e6 * t + 0.4),
        "v(bb_n)": 0.9 - gain * tone / 2 * np.cos(2 * np.pi * 100e6 * t + 0.4),
        "v(rf_emf)": tone * np.sin(2 * np.pi * 61e9 * t) + 6.3e-3 * np.sin(2 * np.pi * 60.9e9 * t),
    }])
    write_raw(folder / "noise_frontend.raw", [{"frequency": np.array([61e9]), "inoise_spectrum": np.array([(2 * SOURCE) ** 0.5])}])
    density = lambda term: (2 * gain ** 2 * SOURCE * term) ** 0.5
    write_raw(folder / "noise_core.raw", [{"frequency": np.array([100e6]), "onoise_spectrum": np.array([density(core_terms[100e6])])}])
    for label, frequency in (("10khz", 10e3), ("1mhz", 1e6)):
        point = (frequencies or {}).get(label, frequency)
        plot = {"frequency": np.array([point]), "onoise_spectrum": np.array([density(core_terms[point])]),
                "onoise_n.xrx.xcore.xdac.xm50.nsg13_lv_pmos": np.array([density(core_terms[point]) * 0.6]),
                "onoise_rbb": np.array([density(core_terms[point]) * 0.8])}
        write_raw(folder / f"noise_core_{label}.raw", [plot])
    band = np.array(sorted(core_terms))
    write_raw(folder / "noise_core_band.raw", [{"frequency": band, "onoise_spectrum": np.array([density(core_terms[point]) for point in band])}])


def test_estimate_over_if(tmp_path):
    noise_bench(tmp_path, {10e3: 3.0, 1e6: 2.0, 100e6: 1.0})
    figures = benches.noise_estimate(tmp_path, noise.REFERENCE_KELVIN)
    assert figures["conversion_gain_db"] == pytest.approx(20 * math.log10(16.0), abs=0.01)
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(3.0), abs=0.01)
    assert figures["nf_dsb_10khz_db"] == pytest.approx(10 * math.log10(5.0), abs=0.01)
    assert figures["nf_dsb_1mhz_db"] == pytest.approx(10 * math.log10(4.0), abs=0.01)
    assert figures["core_term_10khz"] == pytest.approx(3.0, rel=5e-3)
    assert figures["nf_band_10000hz_db"] == pytest.approx(10 * math.log10(5.0), abs=0.01)
    assert figures["nf_band_100000000hz_db"] == pytest.approx(10 * math.log10(3.0), abs=0.01)
    assert figures["noise_10khz_dac_pct"] == pytest.approx(36.0)
    assert figures["noise_10khz_other_pct"] == pytest.approx(64.0)


def test_spectrum_at_the_wrong_frequency_fails(tmp_path):
    noise_bench(tmp_path, {100e3: 2.5, 1e6: 2.0, 100e6: 1.0}, frequencies={"10khz": 100e3})
    with pytest.raises(MeasureError, match="no point at 10000 Hz"):
        benches.noise_estimate(tmp_path, noise.REFERENCE_KELVIN)


def test_missing_spectrum_fails(tmp_path):
    noise_bench(tmp_path, {10e3: 3.0, 1e6: 2.0, 100e6: 1.0})
    (tmp_path / "noise_core_1mhz.raw").unlink()
    with pytest.raises(raw.RawError, match="no such raw file"):
        benches.noise_estimate(tmp_path, noise.REFERENCE_KELVIN)


def device_plot(parts, total=None):
    """A one-point .noise plot with per-device output, from each device's parts in V^2/Hz."""
    plot = {"frequency": np.array([10e3])}
    powers = {}
    for name, device_parts in parts.items():
        powers[name] = sum(device_parts.values())
        plot[f"onoise_{name}"] = np.array([powers[name] ** 0.5])
        plot |= {f"onoise_{name}_{part}": np.array([power ** 0.5]) for part, power in device_parts.items()}
    plot["onoise_spectrum"] = np.array([(total if total is not None else sum(powers.values())) ** 0.5])
    return plot


DEVICES = {
    "n.xrx.xcore.xdac.xm50.nsg13_lv_pmos": {"flicker": 3e-18, "idid": 1e-18},
    "n.xrx.xcore.xquad.xr1.nr1": {"body": 1.5e-18},
    "n.xrx.xcore.xquad.x19.nr1": {"body": 0.5e-18},
    "q.xrx.xcore.xquad.xq5.qnpn13g2": {"ic": 2.5e-18, "1overfbe": 0.5e-18},
    "n.xrx.xbias.xm16.nsg13_lv_pmos": {"flicker": 0.5e-18},
    "rbb": {"thermal": 0.5e-18},
}


def test_shares_of_known_devices(tmp_path):
    write_raw(tmp_path / "noise.raw", [device_plot(DEVICES)])
    devices = noise.contributions(raw.last(tmp_path / "noise.raw"))
    assert devices["n.xrx.xcore.xdac.xm50.nsg13_lv_pmos"] == pytest.approx(4e-18, rel=1e-9)
    found = noise.shares(devices, benches.NOISE_GROUPS)
    assert found == pytest.approx({"dac": 40.0, "quad_loads": 20.0, "quad": 30.0, "bias": 5.0, "other": 5.0})


def test_shares_that_do_not_add_up_fail(tmp_path):
    write_raw(tmp_path / "noise.raw", [device_plot(DEVICES, total=20e-18)])
    with pytest.raises(MeasureError, match="not the total"):
        noise.contributions(raw.last(tmp_path / "noise.raw"))


def test_plot_without_devices_fails(tmp_path):
    write_raw(tmp_path / "noise.raw", [{"frequency": np.array([10e3]), "onoise_spectrum": np.array([1e-8])}])
    with pytest.raises(MeasureError, match="no per-device"):
        noise.contributions(raw.last(tmp_path / "noise.raw"))

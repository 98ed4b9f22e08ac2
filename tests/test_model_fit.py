"""Model fit and model bench measurements"""

import json
import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate

from conftest import write_raw
from vband import fit, model
from vband.measure import MeasureError
from vband.raw import RawError

ROOT = Path(__file__).resolve().parent.parent


def cubic_gain_db(levels_dbm, a1, a3):
    """Gain of a1 x - a3 x^3 at the fundamental, from EMF/2 in dBm."""
    x = np.array([fit.amplitude(level) for level in levels_dbm])
    return 20 * np.log10(a1 - 0.75 * a3 * x ** 2)


def tanh_fundamental(x, limit):
    """Fundamental of limit tanh(x cos wt / limit), by quadrature."""
    value, _ = integrate.quad(lambda phase: limit * math.tanh(x * math.cos(phase) / limit) * math.cos(phase), 0, 2 * math.pi)
    return value / math.pi


def test_sweep_recovers_a_known_p1db():
    # a cubic's 1 dB point: a1 X - 3/4 a3 X^3 = a1 X 10^(-1/20)
    a1, a3 = 10.0, 2000.0
    known = fit.dbm(math.sqrt((1 - fit.ONE_DB) * 4 * a1 / (3 * a3)))
    levels = [-50, -40] + list(range(-36, 1, 2))
    levels = [level for level in levels if fit.amplitude(level) ** 2 < a1 / (3 * a3)]
    print(f"cubic with its 1 dB point at {known:.2f} dBm, swept to {levels[-1]} dBm")
    found = fit.p1db_from_sweep(levels, cubic_gain_db(levels, a1, a3))
    assert abs(found - known) < 0.5


def test_sweep_tells_a_gain_twice_as_large_apart():
    levels = [-50, -40] + list(range(-36, 1, 2))
    gains = cubic_gain_db(levels, 10.0, 20.0)
    assert fit.p1db_from_sweep(levels, gains) == pytest.approx(fit.p1db_from_sweep(levels, gains + 6.02), abs=1e-9)
    # twice the cubic term moves the point down by 3 dB
    assert fit.p1db_from_sweep(levels, gains) - fit.p1db_from_sweep(levels, cubic_gain_db(levels, 10.0, 40.0)) == pytest.approx(3.01, abs=0.3)


@pytest.mark.parametrize("levels, gains", [
    ([-50, -40, -30], [20.0, 19.9, 19.5]),
    ([-50, -40], [20.0, 18.0]),
    ([-50, -30, -40], [20.0, 19.0, 18.0]),
    ([-50, -40, -30], [20.0, float("nan"), 18.0]),
    ([-50, -40, -30], [20.0, 19.0]),
])
def test_sweep_refuses_a_garbled_or_uncompressed_sweep(levels, gains):
    with pytest.raises(MeasureError):
        fit.p1db_from_sweep(levels, gains)


def test_limiter_constant_matches_the_model():
    text = (ROOT / "model/vband_rx.va").read_text()
    constant = float(re.search(r"limiter_u1db\s*=\s*([0-9.eE+-]+)", text).group(1))
    print(f"model {constant}, fit {fit.LIMITER_U1DB}")
    assert constant == pytest.approx(fit.LIMITER_U1DB, rel=1e-6)
    assert tanh_fundamental(constant, 1.0) / constant == pytest.approx(fit.ONE_DB, rel=1e-5)


def test_limiter_fit_recovers_gain_and_limit():
    gain, limit = 0.042, 0.05
    inputs = [0.003, 0.016, 0.03, 0.05, 0.08]
    outputs = [gain * tanh_fundamental(x, limit) for x in inputs]
    stage = fit.fit_limiter(inputs, outputs)
    print(stage)
    assert stage["gain"] == pytest.approx(gain, rel=1e-3)
    assert stage["limit"] == pytest.approx(limit, rel=1e-3)
    assert fit.dbm(stage["input_1db"]) == pytest.approx(fit.dbm(fit.LIMITER_U1DB * limit), abs=0.05)


def test_limiter_fit_leaves_out_levels_past_its_depth():
    gain, limit = 0.2, 0.01
    # the fourth level is compressed by 6.5 dB, and the last two follow no limiter
    inputs = [0.003, 0.006, 0.012, 0.025, 0.05, 0.1]
    outputs = [gain * tanh_fundamental(x, limit) for x in inputs[:4]] + [0.003, 0.0031]
    stage = fit.fit_limiter(inputs, outputs)
    assert stage["limit"] == pytest.approx(limit, rel=1e-3)


def test_limiter_fit_of_a_linear_stage_has_no_limit():
    stage = fit.fit_limiter([1e-3, 1e-2, 1e-1], [2e-3, 2e-2, 2e-1])
    assert stage["gain"] == pytest.approx(2.0, rel=1e-3)
    assert stage["input_1db"] > 10 * 1e-1


@pytest.mark.parametrize("inputs, outputs", [
    ([0.01], [0.1]),
    ([0.02, 0.01], [0.2, 0.1]),
    ([0.01, 0.02], [0.1, -0.2]),
    ([0.01, float("inf")], [0.1, 0.2]),
])
def test_limiter_fit_refuses_garbled_levels(inputs, outputs):
    with pytest.raises(MeasureError):
        fit.fit_limiter(inputs, outputs)


def test_cascade_takes_the_second_stage_through_the_first_gain():
    first = {"gain": 10.0, "limit": math.inf}
    second = {"gain": 3.0, "limit": 0.1}
    # a linear gain of 10 ahead moves the 1 dB point 20 dB down
    assert fit.cascade_1db(first, second) == pytest.approx(fit.LIMITER_U1DB * 0.1 / 10, rel=1e-6)
    assert fit.cascade_1db(second | {"gain": 1.0}, {"gain": 5.0, "limit": math.inf}) == pytest.approx(fit.LIMITER_U1DB * 0.1, rel=1e-6)
    with pytest.raises(MeasureError):
        fit.cascade_1db(first, {"gain": 1.0, "limit": math.inf})


def test_output_network_without_the_load():
    ohm, farad, frequency = 600.0, 0.7e-12, 250e6
    admittance = complex(1 / ohm + 1 / 2000, 2 * math.pi * frequency * (farad + 100e-15))
    found = fit.output_network(frequency, 1 / admittance)
    assert found == pytest.approx((ohm, farad), rel=1e-9)
    assert fit.network_impedance(frequency, ohm, farad) == pytest.approx(1 / abs(admittance))
    with pytest.raises(MeasureError):
        fit.output_network(frequency, complex(1e4, 0))


def test_dac_line_step_span_and_sign():
    step, span, _ = fit.dac_line([0, 32, 63], [-0.1, 0.0016, 0.1])
    assert span == pytest.approx(0.1)
    assert step == pytest.approx(0.2 / 63, rel=0.01)
    with pytest.raises(MeasureError):
        fit.dac_line([0, 32, 63], [0.1, 0.0, -0.1])
    with pytest.raises(MeasureError):
        fit.dac_line([0, 32], [-0.1, 0.0])


@pytest.mark.parametrize("offset", [-2.3e-3, 1.7e-3])
def test_switch_point_of_either_sign(offset):
    inputs = [-5e-3, 5e-3, -2.5e-3, 2.5e-3, 0.0, 1.25e-3, -1.25e-3, 1.875e-3]
    point, gap = fit.switch_point([(value, value > offset) for value in inputs])
    assert abs(point - offset) <= gap / 2
    assert math.copysign(1, point) == math.copysign(1, offset)


def test_switch_point_refuses_crossed_or_one_sided_decisions():
    with pytest.raises(MeasureError):
        fit.switch_point([(-1e-3, True), (1e-3, False)])
    with pytest.raises(MeasureError):
        fit.switch_point([(-1e-3, True), (1e-3, True)])


def channel_plot(gain_db, offset):
    t = np.arange(0, 12e-9, 0.4e-12)
    tone = 2e-3
    emf = tone * np.sin(2 * np.pi * model.RF_HZ * t) + 6.3e-3 * np.sin(2 * np.pi * model.LO_HZ * t)
    output = tone / 2 * 10 ** (gain_db / 20) * np.sin(2 * np.pi * model.IF_HZ * t + 0.3)
    return {"time": t, "v(vdd)": np.full_like(t, 1.2), "v(rf_emf)": emf, "v(bb_p)": 1.0 + output / 2 + offset / 2, "v(bb_n)": 1.0 - output / 2 - offset / 2}


@pytest.mark.parametrize("gain_db, offset", [(20.8, 36e-3), (14.8, -12e-3)])
def test_channel_gain_and_signed_offset(tmp_path, gain_db, offset):
    write_raw(tmp_path / "channel.raw", [channel_plot(gain_db, offset)])
    figures = model.channel(tmp_path)
    print(figures)
    assert figures["gain_db_transistors"] == pytest.approx(gain_db, abs=0.02)
    assert figures["offset_mv"] == pytest.approx(offset * 1e3, abs=0.05)


def test_channel_refuses_a_missing_or_garbled_raw_file(tmp_path):
    with pytest.raises(RawError):
        model.channel(tmp_path)
    (tmp_path / "channel.raw").write_text("Title: cut\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 5\nVariables:\n")
    with pytest.raises(RawError):
        model.channel(tmp_path)


def test_publish_names_its_command_and_refuses_a_short_file(tmp_path):
    keys = {"corner": "tt_1v20_27", "gain_db": 20.1, "p1db_dbm": -22.0, "offset_mv": 36.0, "dac_step_mv": 3.4, "dac_span_mv": 108.0,
            "comparator_offset_mv": 0.1, "comparator_gain": 3.9, "comparator_noise_mv": 0.4}
    source = tmp_path / "params.json"
    source.write_text(json.dumps(keys))
    model.publish(source, tmp_path / "out.json", "tt_1v20_27", "make model CORNER=tt_1v20_27")
    assert json.loads((tmp_path / "out.json").read_text())["made_by"] == "make model CORNER=tt_1v20_27"
    with pytest.raises(MeasureError):
        model.publish(source, tmp_path / "out.json", "ss_1v08_m20", "make model CORNER=ss_1v08_m20")
    source.write_text(json.dumps({key: value for key, value in keys.items() if key != "p1db_dbm"}))
    with pytest.raises(MeasureError):
        model.publish(source, tmp_path / "out.json", "tt_1v20_27", "make model CORNER=tt_1v20_27")


def test_sweep_without_compression_says_so():
    with pytest.raises(fit.NoCompression):
        fit.p1db_from_sweep([-50.0, -40.0, -30.0], [20.0, 19.9, 19.5])

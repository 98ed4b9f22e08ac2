"""Model fit and model bench measurements"""

import json
import math
import re
import shutil
import subprocess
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


def law(x, cubic, leak):
    """x - cubic x^3 up to where its slope is the leak, then slope leak, written out apart from vband.fit."""
    limit = math.sqrt((1 - leak) / (3 * cubic))
    if abs(x) <= limit:
        return x - cubic * x ** 3
    return math.copysign(limit - cubic * limit ** 3, x) + leak * (x - math.copysign(limit, x))


def law_fundamental(x, cubic, leak):
    """Fundamental of law(x cos wt), by quadrature."""
    value, _ = integrate.quad(lambda phase: law(x * math.cos(phase), cubic, leak) * math.cos(phase), 0, 2 * math.pi, limit=200)
    return value / math.pi


def test_law_fundamental_is_the_cubic_within_its_limit_and_follows_quadrature_beyond():
    cubic, leak = 400.0, 0.3
    limit = fit.law_limit(cubic, leak)
    inside = np.array([0.1, 0.5, 0.99]) * limit
    assert fit.law_fundamental(inside, cubic, leak) == pytest.approx(inside - 0.75 * cubic * inside ** 3, rel=1e-6)
    for x in (1.5 * limit, 4 * limit):
        assert fit.law_fundamental(x, cubic, leak)[0] == pytest.approx(law_fundamental(x, cubic, leak), rel=1e-5)


@pytest.mark.parametrize("leak", [0.0, 0.3, fit.LEAK_MAX])
def test_law_is_one_db_down_at_its_point_whatever_the_leak(leak):
    cubic = 400.0
    point = fit.law_input_1db(cubic)
    assert point <= fit.law_limit(cubic, leak) * (1 + 1e-9)
    assert fit.law_fundamental(point, cubic, leak)[0] / point == pytest.approx(fit.ONE_DB, rel=1e-6)
    assert fit.law_cubic(point) == pytest.approx(cubic, rel=1e-12)


def test_law_slope_falls_to_the_leak_at_its_limit_and_stays_there():
    cubic, leak = 400.0, 0.25
    limit = fit.law_limit(cubic, leak)
    step = 1e-7 * limit
    for x in (limit - 2 * step, limit + 2 * step, 3 * limit, -3 * limit):
        slope = (fit.compression_law(x + step, cubic, leak) - fit.compression_law(x - step, cubic, leak)) / (2 * step)
        assert slope == pytest.approx(leak, abs=1e-5)
    assert fit.compression_law(2 * limit, cubic, leak) == pytest.approx(law(2 * limit, cubic, leak), rel=1e-12)


def test_model_bounds_the_leak_as_the_fit_does():
    text = (ROOT / "model/vband_rx.va").read_text()
    bound = float(re.search(r"compression_leak\s*=\s*[0-9.]+\s+from\s+\[0:([0-9.]+)\]", text).group(1))
    print(f"model {bound}, fit {fit.LEAK_MAX}")
    assert bound == fit.LEAK_MAX
    # the 1 dB point stays within the limit up to that leak
    assert fit.LEAK_MAX <= 1 - 4 * (1 - fit.ONE_DB)


def test_compiled_model_follows_the_law(run_case, tmp_path):
    # the Verilog-A model's DC transfer from RF to the outputs, with the LO held high, is the fit's law
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH, so the model cannot be compiled")
    done = subprocess.run(["openvaf", str(ROOT / "model/vband_rx.va"), "-o", str(tmp_path / "vband_rx.osdi")], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    for leak in (0.0, 0.4):
        folder = run_case("model_law.sp", p1db=-25, leak=leak)
        table = np.loadtxt(folder / "law.txt")
        x, out = table[:, 0], table[:, 1] - np.interp(0.0, table[:, 0], table[:, 1])
        expected = fit.compression_law(x, fit.law_cubic(fit.amplitude(-25)), leak)
        scale = np.dot(out, expected) / np.dot(expected, expected)
        departure = np.max(np.abs(out / scale - expected)) / np.max(np.abs(expected))
        print(f"leak {leak}: largest departure {departure:.2e} of full scale")
        assert departure < 1e-6


def test_limiter_fit_recovers_gain_cubic_and_leak():
    gain, cubic, leak = 0.042, 150.0, 0.3
    inputs = [fit.amplitude(level) for level in (-50, -40, -35, -30, -25, -20, -15)]
    outputs = [gain * law_fundamental(x, cubic, leak) for x in inputs]
    stage = fit.fit_limiter(inputs, outputs)
    print(stage)
    assert stage["gain"] == pytest.approx(gain, rel=1e-3)
    assert stage["cubic"] == pytest.approx(cubic, rel=1e-3)
    assert stage["leak"] == pytest.approx(leak, abs=0.01)
    assert fit.dbm(stage["input_1db"]) == pytest.approx(fit.dbm(fit.law_input_1db(cubic)), abs=0.02)


def test_limiter_fit_on_two_levels_has_no_leak():
    gain, cubic = 0.55, 1.0e5
    inputs = [40e-6, 1e-3]
    outputs = [gain * law_fundamental(x, cubic, 0.0) for x in inputs]
    stage = fit.fit_limiter(inputs, outputs, leak=False)
    assert stage["leak"] == 0.0
    assert stage["gain"] == pytest.approx(gain, rel=1e-6)
    assert stage["cubic"] == pytest.approx(cubic, rel=1e-4)
    # three levels fit no leak either, as one level alone would be left to check it
    assert fit.fit_limiter(inputs + [2e-3], outputs + [gain * law_fundamental(2e-3, cubic, 0.0)])["leak"] == 0.0


def test_limiter_fit_leaves_out_levels_past_its_depth():
    gain, cubic, leak = 0.2, 2000.0, 0.2
    # the fifth level is compressed by more than 3 dB, and the last two follow no law
    inputs = [0.003, 0.006, 0.012, 0.018, 0.025, 0.05, 0.1]
    outputs = [gain * law_fundamental(x, cubic, leak) for x in inputs[:5]] + [0.003, 0.0031]
    stage = fit.fit_limiter(inputs, outputs)
    assert stage["cubic"] == pytest.approx(cubic, rel=1e-3)
    assert stage["leak"] == pytest.approx(leak, abs=0.01)


def test_limiter_fit_refuses_a_curve_it_cannot_follow():
    # a gain that rises by 1 dB before it falls, which no compression law follows within 0.3 dB
    inputs = [fit.amplitude(level) for level in (-50, -40, -35, -30, -25)]
    gains_db = [0.0, 0.2, 1.0, -1.0, -4.0]
    outputs = [x * 10 ** (gain / 20) for x, gain in zip(inputs, gains_db)]
    with pytest.raises(MeasureError, match="misses a measured level"):
        fit.fit_limiter(inputs, outputs)


# Front end into the quad emitters with the Gm pair's emitters on vss
# (tests/faults/gm_degeneration_shorted.patch), model bench at ff_1v32_85, schematic:
# EMF/2 and emitter current at 61 GHz, in V and A, at -50, -40, -35, ..., -15 dBm,
# and at the bench's former levels -40, -32, -26, -22, -18 and -14 dBm.
FAULT_FF_INPUTS = [0.00099752, 0.0031547, 0.0056111, 0.0099752, 0.017741, 0.031547, 0.056111]
FAULT_FF_OUTPUTS = [0.00032453, 0.00098207, 0.0015243, 0.0020336, 0.0028341, 0.0039813, 0.0050901]
FAULT_FF_FORMER_INPUTS = [0.0031547, 0.0079253, 0.015811, 0.025058, 0.039711, 0.062944]
FAULT_FF_FORMER_OUTPUTS = [0.00098207, 0.0018292, 0.0026348, 0.0034925, 0.0044881, 0.0051391]


def test_limiter_fit_follows_a_front_end_without_degeneration():
    stage = fit.fit_limiter(FAULT_FF_INPUTS, FAULT_FF_OUTPUTS)
    print(stage)
    assert stage["error_db"] < 0.1
    assert stage["leak"] == pytest.approx(0.28, abs=0.02)
    assert fit.dbm(stage["input_1db"]) == pytest.approx(-36.98, abs=0.05)
    # the former levels hold no linear one, and the first of them is already 0.4 dB down
    with pytest.raises(MeasureError, match="misses a measured level"):
        fit.fit_limiter(FAULT_FF_FORMER_INPUTS, FAULT_FF_FORMER_OUTPUTS)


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


def stage(gain, cubic, leak=0.0):
    return {"gain": gain, "cubic": cubic, "leak": leak, "limit": fit.law_limit(cubic, leak), "input_1db": fit.law_input_1db(cubic)}


def test_cascade_takes_the_second_stage_through_the_first_gain():
    first = stage(10.0, 0.0)
    second = stage(3.0, 50.0)
    # a linear gain of 10 ahead moves the 1 dB point 20 dB down
    assert fit.cascade_1db(first, second) == pytest.approx(fit.law_input_1db(50.0) / 10, rel=1e-6)
    assert fit.cascade_1db(stage(1.0, 50.0, 0.3), stage(5.0, 0.0)) == pytest.approx(fit.law_input_1db(50.0), rel=1e-6)
    with pytest.raises(MeasureError):
        fit.cascade_1db(first, stage(1.0, 0.0))


def test_reduced_cascade_of_one_compressing_stage_is_that_stage():
    law_of_one = fit.reduce_cascade(stage(10.0, 0.0), stage(3.0, 50.0, 0.35))
    assert law_of_one["gain"] == pytest.approx(30.0)
    assert law_of_one["cubic"] == pytest.approx(50.0 * 100, rel=1e-6)
    assert law_of_one["leak"] == pytest.approx(0.35, abs=1e-3)
    assert law_of_one["error_db"] < 0.01


def test_reduced_cascade_keeps_its_1db_point_and_follows_it():
    first, second = stage(0.05, 300.0, 0.3), stage(0.55, 1.0e6)
    law_of_two = fit.reduce_cascade(first, second)
    print(law_of_two)
    assert law_of_two["input_1db"] == pytest.approx(fit.cascade_1db(first, second), rel=1e-9)
    for x in law_of_two["input_1db"] * 10 ** (np.arange(-20, 4) / 20):
        cascade = fit.limiter_output(second, fit.limiter_output(first, x))
        assert 20 * math.log10(fit.limiter_output(law_of_two, x) / cascade) == pytest.approx(0.0, abs=0.3)
    with pytest.raises(MeasureError, match="misses the cascade"):
        fit.reduce_cascade(first, second, tolerance_db=0.001)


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

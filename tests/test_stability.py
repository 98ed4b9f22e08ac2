"""Loop gain and phase margin of the stability bench"""

import math

import numpy as np
import pytest

from conftest import write_raw
from vband import loop, raw, stability
from vband.measure import MeasureError

CASE = {"gm1": 1e-3, "r1": 100e3, "c1": 10e-12, "gm2": 1e-3, "r2": 10e3, "c2": 0.25e-12, "rin": 10e3, "cin": 0.25e-12}


def case_gain(frequency, sign=1, **changes):
    """Loop gain of tests/cases/two_pole_loop.sp by hand: both stages, with the gate-side load on the return node."""
    values = CASE | changes
    s = 2j * np.pi * np.asarray(frequency)
    first = values["gm1"] * values["r1"] / (1 + s * values["r1"] * values["c1"])
    load = 1 / values["r2"] + 1 / values["rin"] + s * (values["c2"] + values["cin"])
    return sign * first * values["gm2"] / load


def unity_by_bisection(gain, low=1e3, high=10e9):
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    return low


def injections(frequency, gm, load_in, load_out):
    """Gate voltage and break current of a loop of transconductance gm, loaded by load_in and load_out."""
    total = load_in + load_out + gm
    return -load_out / total, -(load_out + gm) / total


def test_tian_gives_the_closed_loop_gain_with_loads_on_both_sides():
    frequency = np.logspace(3, 10, 141)
    s = 2j * np.pi * frequency
    gm = 2e-3 / (1 + s / (2 * np.pi * 300e6))
    load_in, load_out = 1e-5 + s * 2e-12, 2e-5 + s * 0.5e-12
    gate, current = injections(frequency, gm, load_in, load_out)
    expected = gm / (load_in + load_out)
    assert np.allclose(loop.tian_gain(gate, current), expected, rtol=1e-9)

    # the voltage injection alone overstates the gain by the gate-side load
    voltage_only = -(gate + 1) / gate
    assert abs(voltage_only[0] / expected[0]) > 1.3


def test_margins_of_a_two_pole_loop():
    frequency = np.logspace(3, 10, 281)
    gain = case_gain(frequency)
    unity = unity_by_bisection(lambda f: case_gain(f))
    expected = 180 + math.degrees(np.angle(case_gain(unity)))
    result = loop.margins(frequency, gain)
    assert result["unity_hz"] == pytest.approx(unity, rel=5e-3)
    assert result["phase_margin_deg"] == pytest.approx(expected, abs=0.3)
    assert result["low_gain"] == pytest.approx(500, rel=1e-3)
    assert result["crossings"] == 1


def test_margin_follows_a_doubled_gain():
    frequency = np.logspace(3, 10, 281)
    single = loop.margins(frequency, case_gain(frequency))
    double = loop.margins(frequency, 2 * case_gain(frequency))
    assert double["unity_hz"] > 1.3 * single["unity_hz"]
    assert double["phase_margin_deg"] < single["phase_margin_deg"] - 8


def test_positive_feedback_has_no_margin():
    frequency = np.logspace(3, 10, 281)
    result = loop.margins(frequency, case_gain(frequency, sign=-1))
    assert result["low_gain"] == pytest.approx(-500, rel=1e-3)
    assert result["phase_margin_deg"] < 0


def test_worst_of_several_crossings():
    exponent = np.linspace(3, 10, 701)
    log_magnitude = np.interp(exponent, [3, 6, 6.5, 7, 7.5, 10], [1, 0, -0.3, 0.2, 0, -2])
    phase = -90 - 40 * (exponent - 6)
    gain = 10 ** log_magnitude * np.exp(1j * np.radians(phase))
    result = loop.margins(10 ** exponent, gain)
    assert result["crossings"] == 3
    assert result["unity_hz"] == pytest.approx(10 ** 7.5, rel=1e-6)
    assert result["phase_margin_deg"] == pytest.approx(30, abs=1e-6)


@pytest.mark.parametrize("gain, message", [
    (lambda f: 0.5 / (1 + 1j * f / 1e6), "stays below 1"),
    (lambda f: 1e9 / (1 + 1j * f / 1e6), "stays above 1"),
    (lambda f: np.where(f > 1e6, np.nan, 10.0), "not finite"),
])
def test_margins_refuse_what_they_cannot_judge(gain, message):
    frequency = np.logspace(3, 10, 71)
    with pytest.raises(MeasureError, match=message):
        loop.margins(frequency, gain(frequency))


def test_margins_refuse_bad_frequencies():
    gain = np.array([10, 1, 0.1])
    with pytest.raises(MeasureError):
        loop.margins(np.array([1e3, 1e3, 1e4]), gain)
    with pytest.raises(MeasureError):
        loop.margins(np.array([1e3, 1e4]), gain)
    with pytest.raises(MeasureError):
        loop.tian_gain(np.ones(3), np.ones(4))


@pytest.mark.parametrize("sign", [1, -1])
def test_ngspice_case_against_hand_result(run_case, sign):
    folder = run_case("two_pole_loop.sp", sign=sign)
    plots = raw.read(folder / "two_pole_loop.raw")
    frequency = plots[0]["frequency"].real
    measured = loop.tian_gain(plots[0]["case_gate_v"], plots[1]["case_break_i"])
    assert np.allclose(measured, case_gain(frequency, sign), rtol=1e-6)

    figures = stability.loop_figures(plots, "case")
    if sign > 0:
        unity = unity_by_bisection(lambda f: case_gain(f))
        assert figures["case_unity_mhz"] == pytest.approx(unity / 1e6, rel=5e-3)
        assert figures["case_phase_margin_deg"] == pytest.approx(180 + math.degrees(np.angle(case_gain(unity))), abs=0.3)
        assert figures["case_loop_gain_db"] == pytest.approx(20 * math.log10(500), abs=0.01)
    else:
        assert figures["case_loop_gain"] == pytest.approx(-500, rel=1e-3)
        assert figures["case_phase_margin_deg"] < 0


def test_case_with_a_lost_injection_fails(run_case):
    folder = run_case("two_pole_loop.sp")
    plots = raw.read(folder / "two_pole_loop.raw")
    with pytest.raises(MeasureError, match="case_break_i"):
        stability.loop_figures(plots[:1], "case")


NETLIST = """* The cells of bench stability
.subckt bias_gen bias1 vdd vss
XM1 ptat_gate ptat_gate vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 m=1
XM2 ptat_base ptat_gate vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 m=1
XQ1 ptat_base ptat_base vss vss npn13G2 nx=1
XQ2 ptat_gate ptat_base ptat_emit vss npn13G2 nx=1
XR1 ptat_emit vss vss rppd w=2u l=8.21u m=1 b=0
XM6 vbe_gate vbe_gate vdd vdd sg13_lv_pmos w=40u
+ l=0.5u ng=8 m=1
XM12 bias1 ptat_gate vdd vdd sg13_lv_pmos w=400u l=0.5u ng=80 m=1
XC10 ptat_gate vdd cparasitic C=20f
.ends
.subckt other a vss
XM1 ptat_gate ptat_gate vss vss sg13_lv_nmos w=1u l=1u
.ends
"""


def test_split_moves_drains_and_keeps_gates():
    text, moved = stability.split_gate_lines(NETLIST)
    assert moved == {"ptat": ["XM1", "XQ2"], "vbe": ["XM6"]}
    lines = text.splitlines()
    assert "XM1 ptat_return ptat_gate vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 m=1" in lines
    assert "XM2 ptat_base ptat_gate vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 m=1" in lines
    assert "XM12 bias1 ptat_gate vdd vdd sg13_lv_pmos w=400u l=0.5u ng=80 m=1" in lines
    assert "XC10 ptat_gate vdd cparasitic C=20f" in lines
    assert "XM6 vbe_return vbe_gate vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 m=1" in lines
    body = lines[lines.index(".subckt bias_gen bias1 vdd vss"):lines.index(".ends")]
    assert "vbreak_ptat ptat_return ptat_gate dc 0 ac 0" in body
    assert "ibreak_vbe vss vbe_gate dc 0 ac 0" in body
    assert "XM1 ptat_gate ptat_gate vss vss sg13_lv_nmos w=1u l=1u" in lines


def test_split_refuses_a_gate_line_without_drains():
    with pytest.raises(MeasureError, match="vbe_gate"):
        stability.split_gate_lines(NETLIST.replace("XM6 vbe_gate", "XM6 vbe_other"))
    with pytest.raises(MeasureError, match="bias_gen"):
        stability.split_gate_lines(NETLIST.replace("bias_gen", "bias_other"))


def operating_point(tmp_path, emitter, resistor):
    values = {"vdd_v": 1.2, "ptat_gate_v": 0.73, "ptat_emit_v": emitter, "ptat_sense_v": 1.17,
              "vbe_gate_v": 0.72, "vbe_res_v": resistor, "vbe_sense_v": 1.17}
    write_raw(tmp_path / "stability_op.raw", [{"time": np.array([0.0])} | {name: np.array([value]) for name, value in values.items()}])
    return raw.last(tmp_path / "stability_op.raw")


def test_operating_point_at_normal_current(tmp_path):
    figures = stability.operating_point(operating_point(tmp_path, 0.056, 0.767), 27)
    assert figures["ptat_emitter_ratio"] == pytest.approx(0.056 / (0.025865 * math.log(8)), rel=1e-3)
    assert figures["ptat_sense_drop_mv"] == pytest.approx(30, abs=1e-6)


@pytest.mark.parametrize("emitter, resistor", [(0.001, 0.767), (0.056, 0.002)])
def test_operating_point_at_zero_current_fails(tmp_path, emitter, resistor):
    with pytest.raises(MeasureError, match="not at its operating point"):
        stability.operating_point(operating_point(tmp_path, emitter, resistor), 27)


def test_missing_run_fails(tmp_path):
    with pytest.raises(raw.RawError, match="no such raw file"):
        stability.figures(tmp_path, 27)

"""Comparator figures from synthetic latch runs"""

import numpy as np
import pytest

from conftest import write_raw
from vband import benches, raw
from vband.__main__ import main

VDD = 1.2
STEP = 5e-12
CODES = (0, 17, 32)


def clock(t):
    """clk_buf with rising edges at 1.1 + 2k ns and falling edges at 2.1 + 2k ns, 10 ps long."""
    phase = np.mod(t - 1.1e-9, 2e-9)
    rising = np.clip(phase / 10e-12, 0, 1)
    falling = np.clip((phase - 1e-9) / 10e-12, 0, 1)
    return VDD * (rising - falling) * (t >= 1.1e-9)


def ramp(t, start, length=10e-12):
    return np.clip((t - start) / length, 0, 1)


def code_bits(code, t):
    return {f"v(code{bit})": np.full_like(t, VDD * ((code >> bit) & 1)) for bit in range(6)}


def input_steps(t):
    """+0.5, -0.5, +0.5 and -0.5 mV for the evaluations at 2, 4, 6 and 8 ns, stepping at 1.2 + 2k ns."""
    signs = np.where(np.mod(np.floor((t - 1.2e-9) / 2e-9), 2) == 0, 1.0, -1.0)
    return 0.5e-3 * np.where(t < 1.2e-9, 1.0, signs)


def run(code, swap, kick=0.0, delay=0.5e-9, idle=False, wrong_at=None, ignore_swap=False, input_scale=1.0):
    t = np.arange(0, 9.5e-9 + STEP / 2, STEP)
    differential = input_scale * input_steps(t)
    clk = np.full_like(t, VDD) if idle else clock(t)
    comp = np.zeros_like(t)
    split = np.zeros_like(t)
    if not idle:
        for index, fall in enumerate(2.1e-9 + 2e-9 * np.arange(4)):
            sample = fall + 1e-9
            differential += kick * (ramp(t, fall + 0.1e-9) - ramp(t, fall + 0.6e-9))
            split += VDD * (ramp(t, fall + 0.2e-9, 200e-12) - ramp(t, sample + 0.1e-9))
            high = (input_scale * input_steps(np.array([fall]))[0] > 0) != (bool(swap) and not ignore_swap)
            if index == wrong_at:
                high = not high
            if high:
                comp += VDD * (ramp(t, fall + delay) - ramp(t, sample + 0.2e-9))
    plot = {"time": t, "v(bb_p)": 0.9 + differential / 2, "v(bb_n)": 0.9 - differential / 2,
            "v(clk_buf)": clk, "v(comp)": comp, "v(swap)": np.full_like(t, VDD * swap),
            "v(vdd)": np.full_like(t, VDD), "i(vsupply)": np.full_like(t, -10e-3 if idle else -10.1e-3)}
    plot |= code_bits(code, t)
    plot["v(xrx.xcore.xcomp.latch_p)"] = VDD - split
    plot["v(xrx.xcore.xcomp.latch_n)"] = np.full_like(t, VDD)
    return plot


def operating_point(code, differential):
    point = {"v(bb_p)": np.array([0.9 + differential / 2]), "v(bb_n)": np.array([0.9 - differential / 2]),
             "v(vdd)": np.array([VDD]), "i(vsupply)": np.array([-10e-3]), "v(swap)": np.array([0.0])}
    return point | {name: wave[:1] for name, wave in code_bits(code, np.zeros(1)).items()}


def bench(path, kicks=None, order=CODES, span=0.1, swap_options=None, input_scale=1.0):
    """latch.raw with operating points at codes 0 and 63, then three runs at each code."""
    kicks = kicks or {0: (-1e-3, -1e-3), 17: (0.5e-3, -0.5e-3), 32: (0.2e-3, 0.2e-3)}
    swap_options = swap_options or {}
    plots = [operating_point(0, -span), operating_point(63, span)]
    for code in order:
        for swap in (0, 1):
            options = swap_options.get(swap, {})
            plots.append(run(code, swap, kick=kicks[code][swap], input_scale=input_scale, **options))
        plots.append(run(code, 0, idle=True, input_scale=input_scale))
    write_raw(path / "latch.raw", plots)
    return path


def test_known_margin_kickback_and_current(tmp_path):
    figures = benches.latch(bench(tmp_path))
    assert figures["lsb_mv"] == pytest.approx(200 / 63, rel=1e-6)
    assert figures["decisions"] == 24 and figures["wrong_decisions"] == 0
    assert figures["margin_ps"] == pytest.approx(496, abs=1)
    assert figures["clk_to_comp_rise_ps"] == pytest.approx(500, abs=1)
    assert figures["comp_hold_ps"] == pytest.approx(200, abs=1)
    assert figures["kickback_code0_mv"] == pytest.approx(-1.0, abs=1e-3)
    assert figures["kickback_code17_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["kickback_lsb"] == pytest.approx(0.315, abs=1e-3)
    assert figures["kickback_worst_code"] == 0
    assert figures["clocked_current_ua"] == pytest.approx(100, rel=1e-3)
    assert figures["input_min_mv"] == pytest.approx(0.5, abs=1e-3)


def test_kickback_catches_factor_of_two(tmp_path):
    figures = benches.latch(bench(tmp_path, kicks={0: (-2e-3, -2e-3), 17: (0, 0), 32: (0, 0)}))
    assert figures["kickback_lsb"] == pytest.approx(0.630, abs=1e-3)


def test_kickback_of_opposite_signs_cancels_over_swap(tmp_path):
    figures = benches.latch(bench(tmp_path, kicks={0: (1e-3, -1e-3), 17: (0.3e-3, 0.3e-3), 32: (0, 0)}))
    assert figures["kickback_worst_code"] == 17
    assert figures["kickback_lsb"] == pytest.approx(0.3 / (200 / 63), abs=1e-3)


@pytest.mark.parametrize("order", [CODES, CODES[::-1]])
def test_worst_code_in_both_orders(tmp_path, order):
    figures = benches.latch(bench(tmp_path, kicks={0: (0.2e-3, 0.2e-3), 17: (0, 0), 32: (-0.8e-3, -0.8e-3)}, order=order))
    assert figures["kickback_worst_code"] == 32
    assert figures["kickback_lsb"] == pytest.approx(0.8 / (200 / 63), abs=1e-3)


@pytest.mark.parametrize("slow_swap", [0, 1])
def test_slowest_decision_sets_margin_in_both_orders(tmp_path, slow_swap):
    figures = benches.latch(bench(tmp_path, swap_options={slow_swap: {"delay": 0.8e-9}}))
    assert figures["margin_ps"] == pytest.approx(196, abs=1)


def test_late_decision_gives_negative_margin(tmp_path):
    figures = benches.latch(bench(tmp_path, swap_options={0: {"delay": 1.1e-9}}))
    assert figures["margin_ps"] < 0
    assert figures["wrong_decisions"] == 6


def test_wrong_decision_fails_the_margin(tmp_path):
    figures = benches.latch(bench(tmp_path, swap_options={1: {"wrong_at": 1}}))
    assert figures["wrong_decisions"] == 3
    assert figures["margin_ps"] < 0


def test_ignored_swap_is_caught(tmp_path):
    figures = benches.latch(bench(tmp_path, swap_options={1: {"ignore_swap": True}}))
    assert figures["wrong_decisions"] == 12
    assert figures["margin_ps"] < 0


def test_too_small_test_input_fails(tmp_path):
    with pytest.raises(benches.MeasureError, match="test input"):
        benches.latch(bench(tmp_path, input_scale=0.5))


def test_missing_idle_run_fails(tmp_path):
    bench(tmp_path)
    plots = raw.read(tmp_path / "latch.raw")
    write_raw(tmp_path / "latch.raw", [plot.vectors for plot in plots[:-1]])
    with pytest.raises(benches.MeasureError, match="idle"):
        benches.latch(tmp_path)


def test_missing_and_garbled_raw_files_fail(tmp_path, capsys):
    assert main(["latch", "--dir", str(tmp_path)]) == 1
    assert "no such raw file" in capsys.readouterr().err
    (tmp_path / "latch.raw").write_text("Title: cut\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(comp)\tvoltage\nValues:\n 0\t0\n\t1\n")
    assert main(["latch", "--dir", str(tmp_path)]) == 1
    assert "cut short" in capsys.readouterr().err

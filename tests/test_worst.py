"""Worst-of picks"""

import numpy as np
import pytest

from conftest import write_raw
from vband import benches, measure


@pytest.mark.parametrize("values", [{"q1": 1.2, "q5": 1.5}, {"q5": 1.5, "q1": 1.2}])
def test_largest_in_both_orders(values):
    assert measure.worst(values) == ("q5", 1.5)


@pytest.mark.parametrize("values", [[-7.5, -9.0], [-9.0, -7.5]])
def test_smallest_in_both_orders(values):
    assert measure.worst(values, largest=False)[1] == -9.0


def test_worst_refuses_empty_and_nan():
    with pytest.raises(measure.MeasureError):
        measure.worst({})
    with pytest.raises(measure.MeasureError):
        measure.worst({"a": 1.0, "b": float("nan")})


@pytest.mark.parametrize("order", [0, 1])
def test_stress_takes_largest_over_plots(tmp_path, order):
    t = np.array([0.0, 1e-9])
    low = {"time": t, "vce_q1": np.array([1.1, 1.2]), "vbc_q5": np.array([0.3, 0.2])}
    high = {"time": t, "vce_q1": np.array([1.0, 1.45]), "vbc_q5": np.array([0.41, 0.1])}
    write_raw(tmp_path / "stress.raw", [low, high] if order == 0 else [high, low])
    figures = benches.stress(tmp_path)
    assert figures["vce_max_v"] == pytest.approx(1.45)
    assert figures["vbc_quad_max_v"] == pytest.approx(0.41)


@pytest.mark.parametrize("late", ["ptat", "flat"])
def test_startup_takes_slowest_branch(tmp_path, late):
    t = np.linspace(0, 1.2e-6, 1201)
    fast, slow = 1e-3 * (t > 100e-9), 2e-3 * (t > 300e-9)
    currents = {"ptat": slow, "flat": fast} if late == "ptat" else {"ptat": fast, "flat": slow}
    design = {name: float(wave[-1]) for name, wave in currents.items()}
    for name in ("startup.raw", "startup_forced.raw"):
        write_raw(tmp_path / name, [{"time": t} | {f"i(vsense_{key})": wave for key, wave in currents.items()}])
    figures = benches.startup(tmp_path, design)
    assert figures["settle_ns"] == pytest.approx(300, abs=2)
    assert figures[f"settle_{late}_ns"] == pytest.approx(300, abs=2)


def test_dead_loop_never_settles(tmp_path):
    t = np.linspace(0, 1.2e-6, 1201)
    for name in ("startup.raw", "startup_forced.raw"):
        write_raw(tmp_path / name, [{"time": t, "i(vsense_ptat)": 1e-9 + 0 * t}])
    figures = benches.startup(tmp_path, {"ptat": 1e-3})
    assert figures["settle_ns"] == pytest.approx(1200)

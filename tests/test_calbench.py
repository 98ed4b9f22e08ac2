"""Calibration logic bench: model, reference search and results"""

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from vband.calbench import model, results
from vband.calbench.__main__ import CASES, main

EXAMPLE = Path(__file__).parent / "cases" / "model_params_example.json"
ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def params():
    return model.load_params(EXAMPLE)


def write_params(tmp_path, **changes):
    values = json.loads(EXAMPLE.read_text())
    values.update(changes)
    for key in [key for key, value in changes.items() if value is None]:
        del values[key]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(values))
    return path


# Model parameters

def test_example_params_load(params):
    assert params["dac_step_mv"] == 3.3 and params["comparator_offset_mv"] == 3


def test_missing_params_file_fails(tmp_path):
    with pytest.raises(model.ParamsError, match="cannot read"):
        model.load_params(tmp_path / "absent.json")


def test_garbled_params_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"corner": "tt_1v20_27", "offset_mv": 30,')
    with pytest.raises(model.ParamsError, match="not JSON"):
        model.load_params(path)


@pytest.mark.parametrize("changes", [{"dac_step_mv": None}, {"comparator_gain": "4"}, {"comparator_noise_mv": float("nan")},
                                     {"dac_step_mv": -3.3}, {"made_by": ""}, {"offset_mv": True}])
def test_bad_params_values_fail(tmp_path, changes):
    with pytest.raises(model.ParamsError):
        model.load_params(write_params(tmp_path, **changes))


# Reference search

def test_comp_low_keeps_pass_a_bits_and_drops_pass_b_bits():
    trajectory, passes = model.reference_search(model.ConstantComparator(0))
    assert passes == (63, 1)
    assert [code for code, _, _ in trajectory] == [32, 48, 48, 56, 56, 60, 60, 62, 62, 32, 32, 16, 16, 8, 8, 4, 4, 2, 2, 32]
    assert [swap for _, swap, _ in trajectory] == [0] * 9 + [1] * 10 + [0]
    assert [done for _, _, done in trajectory] == [0] * 19 + [1]


def test_comp_high_drops_pass_a_bits_and_keeps_pass_b_bits():
    trajectory, passes = model.reference_search(model.ConstantComparator(1))
    assert passes == (1, 63)
    assert trajectory[-1] == (32, 0, 1)


@pytest.mark.parametrize("pass_a, pass_b, mean", [(63, 63, 63), (1, 1, 1), (41, 43, 42), (43, 41, 42), (1, 63, 32), (61, 63, 62)])
def test_forced_passes_and_rounded_mean(pass_a, pass_b, mean):
    trajectory, passes = model.reference_search(model.ForcedComparator(pass_a, pass_b))
    assert passes == (pass_a, pass_b)
    assert trajectory[-1] == (mean, 0, 1)


@pytest.mark.parametrize("offset_mv, code", [(31, 22), (-31, 42)])
def test_noiseless_search_nulls_offsets_of_either_sign(params, offset_mv, code):
    # passes end at 23 and 21 for +31 mV, 43 and 41 for -31 mV, with a 3 mV comparator offset
    params["comparator_noise_mv"] = 0
    trajectory, _ = model.reference_search(model.Comparator(params, offset_mv, seed=1))
    assert trajectory[-1][0] == code
    assert len(trajectory) == model.CLOCKS_TO_DONE == 20


def test_comparator_swap_and_threshold(params):
    params["comparator_noise_mv"] = 0
    comparator = model.Comparator(params, offset_mv=4, seed=1)
    assert comparator.decide(32, 0) is True
    assert comparator.decide(32, 1) is False
    assert model.Comparator(params, offset_mv=2, seed=1).decide(32, 0) is False


def test_noise_decides_at_threshold_and_repeats_with_its_seed(params):
    offset = params["comparator_offset_mv"]
    first = [model.Comparator(params, offset, seed).decide(32, 0) for seed in range(20)]
    again = [model.Comparator(params, offset, seed).decide(32, 0) for seed in range(20)]
    assert first == again and set(first) == {False, True}


# Physics check

def test_physics_accepts_a_residual_within_one_lsb(params):
    assert model.physics_error(params, 31, 22) is None
    assert model.physics_error(params, -31, 41) is None


def test_physics_rejects_a_code_off_by_two_lsb_or_on_the_wrong_side(params):
    assert model.physics_error(params, 31, 20) is not None
    assert model.physics_error(params, 31, 42) is not None


def test_physics_allows_the_comparator_offset_where_one_pass_saturates(params):
    params.update(dac_step_mv=2.5, dac_span_mv=80, comparator_offset_mv=12)
    # at -72 mV pass A ends at 63 short of +12 mV, pass B at 55, and their mean 59 leaves -4.5 mV
    assert model.physics_error(params, -72, 59) is None
    assert model.physics_error(params, -72, 50) is not None
    # at -40 mV both passes reach their thresholds, so one LSB and noise is all that is allowed
    assert model.physics_error(params, -40, 47) is None
    assert model.physics_error(params, -40, 45) is not None
    assert model.full_range_mv(params) == pytest.approx(31 * 2.5 - 12 - 2 * 3.7)


def test_physics_wants_saturation_beyond_the_span(params):
    assert model.physics_error(params, 150, 1) is None
    assert model.physics_error(params, 150, 0) is not None
    assert model.physics_error(params, 150, 3) is not None
    assert model.physics_error(params, -150, 63) is None
    assert model.physics_error(params, -150, 62) is not None


# Results

def write_xml(path, cases):
    lines = ['<testsuites name="results"><testsuite name="all" package="all">']
    for name, outcome in cases.items():
        body = "" if outcome is None else f'<{outcome} message="broke" />'
        lines.append(f'<testcase classname="vband.calbench.cases" name="{name}" time="0.1">{body}</testcase>')
    lines.append("</testsuite></testsuites>")
    path.write_text("\n".join(lines))
    return path


def test_results_count_failures_errors_and_skips(tmp_path):
    path = write_xml(tmp_path / "results.xml", {"one": None, "two": "failure", "three": "error", "four": "skipped"})
    outcomes = results.read_results(path, ["one", "two", "three", "four"])
    assert outcomes["one"] is None
    assert [outcomes[name] is not None for name in ("two", "three", "four")] == [True, True, True]


def test_missing_results_file_fails(tmp_path):
    with pytest.raises(results.ResultsError, match="no results file"):
        results.read_results(tmp_path / "results.xml", ["one"])


def test_garbled_results_file_fails(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite><testcase name="one">')
    with pytest.raises(results.ResultsError, match="not XML"):
        results.read_results(path, ["one"])


def test_results_missing_a_case_fail(tmp_path):
    path = write_xml(tmp_path / "results.xml", {"one": None})
    with pytest.raises(results.ResultsError, match="no result for two"):
        results.read_results(path, ["one", "two"])


def test_unknown_output_report(tmp_path):
    path = tmp_path / "unknown.json"
    path.write_text('{"unknown_outputs": 2, "bits": ["swap", "cal_done"]}')
    assert results.read_unknown_outputs(path) == 2
    path.write_text('{"unknown_outputs": "none"}')
    with pytest.raises(results.ResultsError):
        results.read_unknown_outputs(path)
    path.write_text("{")
    with pytest.raises(results.ResultsError):
        results.read_unknown_outputs(path)
    with pytest.raises(results.ResultsError):
        results.read_unknown_outputs(tmp_path / "absent.json")


def test_case_names_cover_the_review_cases():
    names = results.case_names(CASES)
    assert len(names) == len(set(names)) == 21
    assert {"reset_leaves_no_unknown_output", "mean_of_63_and_63_is_63", "cal_en_low_during_search_abandons_it"} <= set(names)


# Entry point

def test_entry_point_fails_without_params(tmp_path, capsys):
    assert main(["--params", str(tmp_path / "absent.json"), "--build", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().out


def test_entry_point_fails_on_garbled_params(tmp_path, capsys):
    path = tmp_path / "params.json"
    path.write_text("offset_mv = 30\n")
    assert main(["--params", str(path), "--build", str(tmp_path)]) == 1
    assert "not JSON" in capsys.readouterr().out


def test_bench_passes_on_the_example_params(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH, so the bench cannot run")
    print("running the calbench on the example parameters")
    done = subprocess.run([sys.executable, "-m", "vband.calbench", "--params", str(EXAMPLE), "--build", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    figures = [line for line in done.stdout.splitlines() if " = " in line]
    assert figures == ["failures = 0", "unknown_outputs = 0"], done.stdout[-3000:]

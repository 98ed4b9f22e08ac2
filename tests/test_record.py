"""Lines of a recorded run"""

from vband.record import parse_line


def test_figures_of_a_run():
    label, values, reason = parse_line("sweep tt_1v20_27 tone_dbm=-30: rf_ghz=61, input_dbm=-30.002, gain_db=-1.5e+01")
    assert label == "sweep tt_1v20_27 tone_dbm=-30"
    assert values == {"rf_ghz": 61.0, "input_dbm": -30.002, "gain_db": -15.0}
    assert reason == ""


def test_failed_run_keeps_its_reason():
    label, values, reason = parse_line("powerup ss_1v08_m20: ngspice: Error: timestep too small, and 2 more; see run.log")
    assert values == {}
    assert "timestep too small" in reason


def test_garbled_value_is_a_failure():
    _, values, reason = parse_line("sweep ff_1v32_85: gain_db=12.1, input_dbm=nan")
    assert values == {"gain_db": 12.1}
    assert reason == "input_dbm=nan"

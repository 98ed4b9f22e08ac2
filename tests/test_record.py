"""Lines of a recorded run"""

from vband.record import parse_line, printed, run_folder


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


def test_shortened_list_is_not_a_failure():
    _, values, reason = parse_line("noise tt_1v20_27: nf_dsb_db=6.0062, nf_band_398107hz_db=6.0495 and 12 more")
    assert values == {"nf_dsb_db": 6.0062}
    assert reason == ""


def test_printed_figures_of_a_run_folder(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.000000\noffset_code7_mv = -88.718\nNo. of Data Rows : 1\n")
    (tmp_path / "post.log").write_text("gain_db = 20.1\nrf_ghz = 61\n")
    assert printed(tmp_path) == {"offset_code7_mv": -88.718, "gain_db": 20.1, "rf_ghz": 61.0}


def test_run_folder_of_a_swept_run():
    assert run_folder("build/runs/sweep_p1db.tt_1v20_27", "sweep", "sweep tt_1v20_27 tone_dbm=-22.0").name == "tt_1v20_27_tone_dbm_-22.0"

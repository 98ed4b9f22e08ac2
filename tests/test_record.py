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


def test_mismatch_samples_are_read_one_by_one(tmp_path, monkeypatch):
    # signoff sim prints one line of ranges for the samples; each sample's logs give its row
    from vband.record import main
    monkeypatch.chdir(tmp_path)
    out = tmp_path / "build/runs/cal_launch.ss_1v08_m20"
    out.parent.mkdir(parents=True)
    (out.parent / "cal_launch.ss_1v08_m20.log").write_text(
        "callaunch ss_1v08_m20 launch=0.8n mismatch: cal_clocks=20, residual_offset_mv=1.4..3.2(sigma 0.7)\n")
    for sample, residual in ((1, "1.4132"), (2, "3.17022")):
        folder = out / "spec/callaunch" / f"ss_1v08_m20_launch_0.8n_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"cal_clocks = 20\nresidual_offset_mv = {residual}\n")
    assert main(["callaunch", "--corner", "ss_1v08_m20", "--samples", "3", "--at", "launch=0.8n",
                 "--output", "cal_launch.csv", "--from-logs"]) == 0
    lines = (tmp_path / "cal_launch.csv").read_text().splitlines()
    assert lines[2].startswith("callaunch ss_1v08_m20 launch=0.8n sample 1,ok,,20.0,1.4132")
    assert lines[3].startswith("callaunch ss_1v08_m20 launch=0.8n sample 2,ok,,20.0,3.17022")
    # a sample with no logs is a failure, never a skip
    assert lines[4].startswith("callaunch ss_1v08_m20 launch=0.8n sample 3,FAIL,no figures")

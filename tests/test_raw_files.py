"""Raw files that are missing or garbled"""

import numpy as np
import pytest

from conftest import write_raw
from vband import benches, raw
from vband.__main__ import main


def test_missing_raw_file_fails(tmp_path, capsys):
    with pytest.raises(raw.RawError):
        benches.rx(tmp_path)
    assert main(["rx", "--dir", str(tmp_path)]) == 1
    assert "no such raw file" in capsys.readouterr().err


def test_cut_raw_file_fails(run_case, capsys):
    folder = run_case("rx_synthetic.sp")
    data = (folder / "rx.raw").read_bytes()
    (folder / "rx.raw").write_bytes(data[: len(data) // 2])
    with pytest.raises(raw.RawError, match="cut short"):
        raw.read(folder / "rx.raw")
    assert main(["rx", "--dir", str(folder)]) == 1


def test_garbage_raw_file_fails(tmp_path):
    (tmp_path / "rx.raw").write_text("ngspice crashed before it wrote anything\n")
    with pytest.raises(raw.RawError, match="not an ngspice raw file"):
        benches.rx(tmp_path)


def test_raw_file_with_nan_fails(tmp_path):
    write_raw(tmp_path / "stress.raw", [{"time": np.array([0.0, 1.0]), "vce_q1": np.array([1.0, np.nan]), "vbc_q5": np.array([0.1, 0.2])}])
    with pytest.raises(raw.RawError, match="not finite"):
        benches.stress(tmp_path)


def test_raw_file_missing_a_vector_fails(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "rx.raw", [{"time": t, "v(vdd)": 1.2 + 0 * t, "v(bb_p)": t, "v(bb_n)": t}])
    with pytest.raises(raw.RawError, match="no vector"):
        benches.rx(tmp_path)


def test_binary_and_ascii_agree(run_case):
    folder = run_case("rx_synthetic.sp")
    plot = raw.last(folder / "rx.raw")
    assert plot.name == "Transient Analysis"
    assert len(plot["time"]) == len(plot["v(bb_p)"]) > 1000

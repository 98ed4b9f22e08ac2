"""DAC step error at the comparator's sampling edge"""

import numpy as np
import pytest

from conftest import write_raw
from vband import benches, raw
from vband.__main__ import main
from vband.measure import MeasureError

VDD = 1.2
LEVELS = {0: -0.100, 63: 0.100, 31: -0.0016, 32: 0.0016}
LSB = 0.200 / 63


def operating_points(levels=LEVELS):
    plots = []
    for code, level in levels.items():
        plot = {"v(vdd)": np.array([VDD]), "v(bb_p)": np.array([0.9 + level / 2]), "v(bb_n)": np.array([0.9 - level / 2])}
        plot |= {f"v(code{bit})": np.array([VDD * ((code >> bit) & 1)]) for bit in range(5, -1, -1)}
        plots.append(plot)
    return plots


def edges(t, rising, falling, width=50e-12):
    """A logic wave from its 50 % crossing times."""
    times, values = [0.0], [0.0]
    for up, down in zip(rising, falling):
        times += [up - width / 2, up + width / 2, down - width / 2, down + width / 2]
        values += [0.0, VDD, VDD, 0.0]
    return np.interp(t, times, values)


def step_run(first_error, second_error, codes=(31, 32), sample_delay=110e-12):
    """Code 31 to 32 after the 3 ns clock edge and back after the 7 ns edge, read at the buffered clock's falling edges."""
    before, after = codes
    t = np.arange(0, 9e-9 + 0.5e-12, 1e-12)
    rising = [1e-9, 3e-9, 5e-9, 7e-9]
    falling = [2e-9, 4e-9, 6e-9, 8e-9]
    clock = edges(t, rising, falling)
    buffered = edges(t, [edge + sample_delay for edge in rising], [edge + sample_delay for edge in falling])
    word = np.where((t > 3.03e-9) & (t < 7.03e-9), after, before)
    low, high = LEVELS[before], LEVELS[after]
    differential = np.interp(t, [0, 3.05e-9, 3.3e-9, 3.95e-9, 4.25e-9, 4.6e-9, 7.05e-9, 7.3e-9, 7.95e-9, 8.25e-9, 8.6e-9, 9e-9],
                             [low, low, high - 0.01, high + first_error, high + first_error, high, high, low + 0.01,
                              low + second_error, low + second_error, low, low])
    plot = {"time": t, "v(vdd)": VDD + 0 * t, "v(bb_p)": 0.9 + differential / 2, "v(bb_n)": 0.9 - differential / 2,
            "v(clk)": clock, "v(clk_buf)": buffered}
    plot |= {f"v(code{bit})": VDD * ((word >> bit) & 1) for bit in range(5, -1, -1)}
    return plot


def write_bench(folder, first_error, second_error, levels=LEVELS, **options):
    write_raw(folder / "dacstep_op.raw", operating_points(levels))
    write_raw(folder / "dacstep.raw", [step_run(first_error, second_error, **options)])


def test_known_errors_and_step(tmp_path):
    write_bench(tmp_path, -0.5e-3, 0.8e-3)
    figures = benches.dacstep(tmp_path)
    assert figures["lsb_mv"] == pytest.approx(LSB * 1e3, rel=1e-6)
    assert figures["span_mv"] == pytest.approx(100.0, rel=1e-6)
    assert figures["error_31_to_32_mv"] == pytest.approx(-0.5, abs=1e-3)
    assert figures["error_32_to_31_mv"] == pytest.approx(0.8, abs=1e-3)
    assert figures["sample_delay_31_to_32_ns"] == pytest.approx(1.11, abs=1e-3)
    assert figures["worst_step"] == "32_to_31"
    assert figures["error_mv"] == pytest.approx(0.8, abs=1e-3)
    assert figures["error_lsb"] == pytest.approx(0.8e-3 / LSB, abs=1e-3)


@pytest.mark.parametrize("first, second, worst", [(-0.9e-3, 0.3e-3, "31_to_32"), (0.3e-3, -0.9e-3, "32_to_31")])
def test_worst_step_in_both_orders(tmp_path, first, second, worst):
    write_bench(tmp_path, first, second)
    figures = benches.dacstep(tmp_path)
    assert figures["worst_step"] == worst
    assert figures["error_lsb"] == pytest.approx(0.9e-3 / LSB, abs=1e-3)


def test_sampled_at_the_buffered_clock(tmp_path):
    write_bench(tmp_path, 0.0, 0.0, sample_delay=400e-12)
    figures = benches.dacstep(tmp_path)
    assert figures["sample_delay_32_to_31_ns"] == pytest.approx(1.4, abs=1e-3)
    assert figures["error_lsb"] < 1e-3


def test_falling_dac_fails(tmp_path):
    write_bench(tmp_path, 0.0, 0.0, levels={code: -level for code, level in LEVELS.items()})
    with pytest.raises(MeasureError, match="does not raise"):
        benches.dacstep(tmp_path)


def test_missing_end_of_range_fails(tmp_path):
    write_bench(tmp_path, 0.0, 0.0, levels={code: level for code, level in LEVELS.items() if code != 63})
    with pytest.raises(MeasureError, match="not both 0 and 63"):
        benches.dacstep(tmp_path)


def test_code_that_never_steps_fails(tmp_path):
    write_bench(tmp_path, 0.0, 0.0, codes=(31, 31))
    with pytest.raises(MeasureError, match="never changes"):
        benches.dacstep(tmp_path)


def test_missing_or_garbled_raw_files_fail(tmp_path, capsys):
    assert main(["dacstep", "--dir", str(tmp_path)]) == 1
    assert "no such raw file" in capsys.readouterr().err
    write_bench(tmp_path, 0.0, 0.0)
    data = (tmp_path / "dacstep.raw").read_bytes()
    (tmp_path / "dacstep.raw").write_bytes(data[: len(data) // 3])
    with pytest.raises(raw.RawError):
        benches.dacstep(tmp_path)

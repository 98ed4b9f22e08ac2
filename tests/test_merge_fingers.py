"""Finger merge of extracted netlists"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "layout"))
import merge_fingers  # noqa: E402

CASES = Path(__file__).parent / "cases"


def devices(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("X"):
            values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            found[words[0]] = (words[1:6], values)
    return found


def test_fingers_join_with_summed_sizes():
    lines, count, fingers = merge_fingers.merge((CASES / "fingers.spice").read_text().splitlines())
    found = devices(lines)
    assert (count, fingers) == (3, 6)
    nodes, values = found["X0"]
    assert nodes == ["a", "g", "vss", "vss", "sg13_lv_nmos"]
    assert float(values["w"]) == pytest.approx(12e-6)
    assert values["ng"] == "3"
    # X1 is written source first, so its junctions swap sides
    assert float(values["ad"]) == pytest.approx(0.76e-12 + 0.5e-12 + 0.76e-12)
    assert float(values["as"]) == pytest.approx(1.36e-12 + 0.76e-12 + 0.76e-12)
    assert float(values["ps"]) == pytest.approx(8.68e-6 + 4.38e-6 + 4.38e-6)
    assert float(devices(lines)["X3"][1]["w"]) == pytest.approx(4e-6)


def test_other_gates_and_elements_are_kept():
    lines, _, _ = merge_fingers.merge((CASES / "fingers.spice").read_text().splitlines())
    found = devices(lines)
    assert found["X5"][0][1] == "g" and found["X5"][1]["ng"] == "1"
    assert "X6 vdd a vss rppd l=4.355u w=4u b=0" in lines
    assert "Cw0 a b 1.5e-15" in lines
    assert lines[1].startswith(".subckt") and lines[2].startswith("X0")


def test_missing_width_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge([".subckt c a g", "X0 a g 0 0 sg13_lv_nmos l=1u", ".ends"])


def test_garbled_value_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge([".subckt c a g", "X0 a g 0 0 sg13_lv_nmos w=4x l=1u", ".ends"])


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_resistors_join_with_summed_width():
    lines, count, units, _ = merge_fingers.merge_resistors((CASES / "resistors.spice").read_text().splitlines())
    assert (count, units) == (3, 5)
    joined = [line for line in lines if line.startswith("X0 ")]
    assert joined == ["X0 vdd degen1 vss rppd w=6e-06 l=30.5u b=0"]
    assert not any(line.startswith(("X1 ", "X4 ")) for line in lines)


def test_resistors_with_both_ends_on_one_net_are_left_out():
    lines, _, _, dummies = merge_fingers.merge_resistors((CASES / "resistors.spice").read_text().splitlines())
    assert dummies == 2
    assert not any(line.startswith(("X3 ", "X5 ")) for line in lines)


def test_unpaired_resistors_and_other_elements_are_kept():
    lines, _, _, _ = merge_fingers.merge_resistors((CASES / "resistors.spice").read_text().splitlines())
    assert "X2 vdd degen0 vss rppd l=30.5u w=2u b=0" in lines
    assert "X6 vdd degen1 vss rppd l=15u w=2u b=0" in lines
    assert lines[-3].startswith("X7 ") and lines[-2] == "C0 degen1 vss 2.5e-15"


def test_resistor_without_length_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge_resistors([".subckt c a b", "X0 a b 0 rppd w=2u", ".ends"])

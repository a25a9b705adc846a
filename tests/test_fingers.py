"""Merging the parallel fingers of an extracted netlist."""

import pathlib

import pytest

from powvane import fingers

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "fingers"


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def test_two_fingers_merge_with_their_areas_summed():
    print("merging two fingers of one device, the second drawn with drain and source swapped")
    lines, count, merged = fingers.merge(CASES / "pair.spice")
    found = devices(lines)
    print(found)
    assert (count, merged) == (3, 2)
    assert found["X0"].split()[1:6] == ["A", "G", "B", "VSS", "sg13_lv_nmos"]
    words = dict(word.split("=") for word in found["X0"].split()[6:])
    assert float(words["w"]) == pytest.approx(3e-6)
    assert words["ng"] == "2"
    # X1 has its source on A, so its as joins X0's ad
    assert float(words["ad"]) == pytest.approx(0.5e-12)
    assert float(words["as"]) == pytest.approx(0.9e-12)
    assert float(words["pd"]) == pytest.approx(2.5e-6)
    assert float(words["ps"]) == pytest.approx(5e-6)
    assert words["l"] == "10u" and words["pre_layout"] == "0"
    assert "ng=1" in found["X2"] and "C0 A VSS 1.5f" in lines


def test_other_widths_and_lengths_stay_apart():
    print("keeping fingers of another width or length as devices of their own")
    lines, count, merged = fingers.merge(CASES / "sizes.spice")
    assert (count, merged) == (3, 3)
    assert all("ng=1" in line for line in devices(lines).values())


def test_missing_and_garbled_netlists_fail(tmp_path):
    print("refusing a missing netlist, a garbled area and a netlist with no device")
    with pytest.raises(SystemExit, match="absent.spice: no such netlist"):
        fingers.main([str(CASES / "absent.spice"), str(tmp_path / "out.spice")])
    with pytest.raises(SystemExit, match=r"garbled.spice:3: not a number: '0.2q'"):
        fingers.main([str(CASES / "garbled.spice"), str(tmp_path / "out.spice")])
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt cell A B\nR0 A B 1k\n.ends cell\n")
    with pytest.raises(SystemExit, match="no kit MOS device found"):
        fingers.main([str(empty), str(tmp_path / "out.spice")])
    assert not (tmp_path / "out.spice").exists()

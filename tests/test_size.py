"""Sizing from gm/ID tables."""

import pathlib

import pytest

from powvane import size
from powvane.units import parse_si

CASES = pathlib.Path(__file__).parent / "cases"


def test_nmos_at_table_point():
    rows = size.load_table(CASES / "nmos_small.csv")
    width, vgs = size.size(rows, 1.5e-6, 24, 1.0, 0.6)
    assert width == pytest.approx(150.0, rel=1e-6)
    assert vgs == pytest.approx(0.3, abs=1e-9)


def test_nmos_between_points_is_log_interpolated():
    rows = size.load_table(CASES / "nmos_small.csv")
    width, vgs = size.size(rows, 1.5e-6, 20, 1.0, 0.6)
    assert width == pytest.approx(1.5e-6 / (1e-8 * 1e-7) ** 0.5, rel=1e-6)
    assert vgs == pytest.approx(0.35, abs=1e-9)


def test_nmos_other_length():
    rows = size.load_table(CASES / "nmos_small.csv")
    width, _ = size.size(rows, 1e-6, 25, 2.0, 0.6)
    assert width == pytest.approx(200.0, rel=1e-6)


def test_pmos_at_table_point():
    rows = size.load_table(CASES / "pmos_small.csv")
    width, vgs = size.size(rows, 1e-6, 22, 10.0, 0.6)
    assert width == pytest.approx(200.0, rel=1e-6)
    assert vgs == pytest.approx(0.4, abs=1e-9)


def test_out_of_table_gmid_gives_none():
    rows = size.load_table(CASES / "pmos_small.csv")
    assert size.size(rows, 1e-6, 40, 10.0, 0.6) is None


def test_missing_length_fails():
    rows = size.load_table(CASES / "pmos_small.csv")
    with pytest.raises(size.TableError, match="L = 0.5"):
        size.size(rows, 1e-6, 20, 0.5, 0.6)


def test_command_prints_width_and_length(capsys):
    size.main(["--id", "1.5u", "--gmid", "24", "--l", "1u", "--table", str(CASES / "nmos_small.csv")])
    assert capsys.readouterr().out.strip() == "W = 150 um  L = 1 um  VGS = 0.300 V"


def test_command_pmos(capsys):
    size.main(["--id", "1u", "--gmid", "22", "--type", "pmos", "--l", "10u",
               "--table", str(CASES / "pmos_small.csv")])
    assert "W = 200 um  L = 10 um" in capsys.readouterr().out


def test_missing_table_fails():
    with pytest.raises(SystemExit, match="no such table"):
        size.main(["--id", "1u", "--gmid", "20", "--table", str(CASES / "absent.csv")])


def test_garbled_table_names_file_and_line():
    with pytest.raises(SystemExit, match=r"table_garbled.csv:3: not a number"):
        size.main(["--id", "1u", "--gmid", "20", "--table", str(CASES / "table_garbled.csv")])


def test_short_row_names_file_and_line():
    with pytest.raises(size.TableError, match=r"table_short_row.csv:2: expected 7 fields"):
        size.load_table(CASES / "table_short_row.csv")


def test_si_prefixes():
    assert parse_si("1.5u") == pytest.approx(1.5e-6)
    assert parse_si("20k") == pytest.approx(2e4)
    assert parse_si("3meg") == pytest.approx(3e6)
    with pytest.raises(ValueError):
        parse_si("fast")

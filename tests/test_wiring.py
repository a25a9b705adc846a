"""Wiring capacitance read from extracted netlists."""

import os
import pathlib
import subprocess
import sys

import pytest

from powvane import wiring

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/wiring"


def read(name, read_figures, cell="pair"):
    print(f"reading INP and INN of {cell} in {name}")
    wiring.main(["--netlist", str(CASES / name), "--cell", cell, "INP", "INN"])
    return read_figures()


def refused(name, capsys, cell="pair"):
    print(f"reading {name}, which must be refused")
    with pytest.raises(SystemExit) as caught:
        wiring.main(["--netlist", str(CASES / name), "--cell", cell, "INP", "INN"])
    message = str(caught.value.code)
    with capsys.disabled():
        print(f"  refused: {message}")
    return message


def test_known_answer(read_figures):
    printed = read("inp_larger.spice", read_figures)
    assert printed["inp_ff"] == pytest.approx(1.75, rel=1e-5)
    assert printed["inn_ff"] == pytest.approx(1.45, rel=1e-5)
    assert printed["cap_ratio"] == pytest.approx(1.75 / 1.45, rel=1e-5)


def test_larger_net_in_either_order(read_figures):
    printed = read("inn_larger.spice", read_figures)
    assert printed["inp_ff"] == pytest.approx(1.45, rel=1e-5)
    assert printed["inn_ff"] == pytest.approx(1.75, rel=1e-5)
    assert printed["cap_ratio"] == pytest.approx(1.75 / 1.45, rel=1e-5)


def test_spice_suffixes_and_continuations():
    print("checking SPICE numbers and a capacitor continued on the next line")
    assert wiring.spice_number("0.5f") == pytest.approx(0.5e-15)
    assert wiring.spice_number("3meg") == pytest.approx(3e6)
    assert wiring.spice_number("2.5e-15") == pytest.approx(2.5e-15)
    assert wiring.spice_number("0.5q") is None
    totals = wiring.wiring_capacitance(CASES / "inp_larger.spice", "pair", ["OUT"])
    assert totals["OUT"] == pytest.approx(3.0, rel=1e-5)


def test_missing_netlist(capsys):
    assert "no such netlist" in refused("absent.spice", capsys)


def test_garbled_value(capsys):
    message = refused("garbled_value.spice", capsys)
    assert "garbled_value.spice:7" in message and "not a capacitance" in message


def test_garbled_fields(capsys):
    message = refused("garbled_fields.spice", capsys)
    assert "garbled_fields.spice:8" in message


def test_net_without_capacitor_is_no_zero(capsys):
    assert "no capacitor on INN" in refused("inn_open.spice", capsys)


def test_missing_cell(capsys):
    assert "no .subckt pv_amp" in refused("inp_larger.spice", capsys, cell="pv_amp")


def test_run_as_module_from_the_bench_environment():
    print("running python3 -m powvane.wiring with SIGNOFF_NETLIST set, as the inputs bench does")
    environment = {**os.environ, "SIGNOFF_NETLIST": str(CASES / "inp_larger.spice")}
    result = subprocess.run([sys.executable, "-m", "powvane.wiring", "--cell", "pair", "INP", "INN"],
                            capture_output=True, text=True, cwd=ROOT, env=environment)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "cap_ratio = 1.2069" in result.stdout
    environment.pop("SIGNOFF_NETLIST")
    result = subprocess.run([sys.executable, "-m", "powvane.wiring", "--cell", "pair", "INP", "INN"],
                            capture_output=True, text=True, cwd=ROOT, env=environment)
    assert result.returncode != 0 and "SIGNOFF_NETLIST" in result.stderr

"""Tests of the model's fit and comparison."""

import math
import pathlib

import pytest

from powvane import model
from powvane.measure import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"
KNOWN = {"runit": 20e3, "tcr1": 1.7e-4, "tcr2": 4e-7, "n0": 1.75, "n1": -4e-4, "n2": 8e-6,
         "vth0": 0.12, "kvt": 4.3e-4, "xti": 6.0, "mirror": 0.992, "tcmirror": 1.4e-5,
         "kline": 0.016, "vfit": 1.2, "kdd": 4.44}


def synthetic(params):
    """Transistor points that follow the model's own equations exactly."""
    points, ends = {}, {}
    for temp in model.FIT_TEMPS:
        dt = temp + 273.15 - model.TNOM
        unit, _, vgs1, current = model.branch(params, temp)
        slope = params["n0"] + params["n1"] * dt + params["n2"] * dt * dt
        top = model.vtop(params, temp, params["vfit"])
        points[temp] = {"va": vgs1, "n2": vgs1 - slope * model.thermal(temp) * math.log(8),
                        "vtop": top, "idd": params["kdd"] * current, "runit": unit}
        ends[temp] = tuple(model.vtop(params, temp, supply) for supply in model.SUPPLIES)
    return points, ends


def test_thermal_voltage_at_27_c():
    print("checking kT/q at 27 C")
    assert model.thermal(27.0) == pytest.approx(25.865e-3, rel=1e-4)


def test_solve_known_system():
    print("solving a 3 by 3 system with a zero first pivot")
    assert model.solve([[0, 2, 1], [1, 1, 1], [2, 0, -1]], [7, 6, -1]) == pytest.approx([1, 2, 3])


def test_solve_singular_fails():
    with pytest.raises(MeasureError, match="singular"):
        model.solve([[1, 2], [2, 4]], [1, 2])


def test_line_fit_known_slope():
    print("fitting y = 3 - 2x")
    assert model.line_fit([0, 1, 2], [3, 1, -1]) == pytest.approx((3, -2))


def test_fit_recovers_known_parameters():
    print("fitting points made by the model's own equations")
    points, ends = synthetic(KNOWN)
    fitted = model.fit(points, ends, KNOWN["vfit"])
    for name in model.PARAMETERS:
        assert fitted[name] == pytest.approx(KNOWN[name], rel=1e-6, abs=1e-12), name


def test_fit_follows_a_wider_stack():
    print("a larger Delta VGS must raise n0 and nothing must change sign")
    wider = dict(KNOWN, n0=2.1)
    fitted = model.fit(*synthetic(wider), wider["vfit"])
    assert fitted["n0"] == pytest.approx(2.1, rel=1e-6)
    assert fitted["kvt"] > 0 and fitted["kline"] > 0


def test_fit_needs_three_temperatures():
    points, ends = synthetic(KNOWN)
    del points[27.0]
    with pytest.raises(MeasureError, match="three temperatures"):
        model.fit(points, ends, 1.2)


def test_worst_difference_either_order():
    print("picking the largest difference from either side")
    transistors = {"a": 0.500, "b": 0.800}
    assert model.worst_difference({"a": 0.502, "b": 0.799}, transistors) == pytest.approx((0.002, "a"))
    assert model.worst_difference({"a": 0.501, "b": 0.797}, transistors) == pytest.approx((0.003, "b"))


def test_worst_difference_missing_point_fails():
    with pytest.raises(MeasureError, match="no value"):
        model.worst_difference({"a": 0.5}, {"a": 0.5, "b": 0.8})


def test_partial_start_fails():
    print("refusing a sweep whose injector is still on")
    with pytest.raises(MeasureError, match="not a complete start at -40 C"):
        model.fit_points(CASES / "model_partial", 1.08)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such waveform file"):
        model.fit_points(tmp_path, 1.2)


def test_garbled_model_grid_fails():
    with pytest.raises(MeasureError, match=r"model_0_1.08.dat:3: not a number"):
        model.grid(CASES / "model_garbled", "model", ["temp-sweep", "vref", "idd"], joined=False)


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        model.main(["bench"])
    assert "not all set" in str(stop.value.code)


def test_transistor_deck_reads_both_files():
    print("checking the deck of transistor runs")
    deck = model.transistor_deck("/run/header.spice", "/run/cells.spice", 1.08)
    assert '.include "/run/header.spice"' in deck and '.include "/run/cells.spice"' in deck
    assert deck.count("dc temp 25 105 5") == 4 and deck.count("dc temp 27 105 78") == 2


def test_read_params_garbled_fails(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("runit = 2e4\nn0 = one\n")
    with pytest.raises(MeasureError, match=r"params.txt:2: not a parameter line"):
        model.read_params(path)


def test_read_params_incomplete_fails(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("runit = 2e4\n")
    with pytest.raises(MeasureError, match="no value for tcr1"):
        model.read_params(path)

"""Tests of the model's fit and comparison."""

import math
import pathlib
import shutil

import pytest

from powvane import model
from powvane.measure import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"
KNOWN = {"runit": 20e3, "tcr1": 1.7e-4, "tcr2": 4e-7, "n0": 1.75, "n1": -4e-4, "n2": 8e-6,
         "vth0": 0.12, "kvt": 4.3e-4, "xti": 6.0, "kdvgs": 0.26, "kvgs": 0.32, "mirror": 0.992, "tcmirror": 1.4e-5,
         "kline": 0.016, "vfit": 1.2, "kdd": 4.44, "ioff": 2.5e-9}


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


def synthetic_codes(params):
    """Points of the other codes at the fit supply, from the model's own equations."""
    coded = {}
    for bits in model.TRIMMED:
        coded[bits] = {}
        for temp in model.FIT_TEMPS:
            dt = temp + 273.15 - model.TNOM
            _, i1, vgs1, _ = model.branch(params, temp, model.CODES[bits])
            unit = params["runit"] * (1 + params["tcr1"] * dt + params["tcr2"] * dt * dt)
            coded[bits][temp] = {"va": vgs1, "n2": vgs1 - i1 * model.r1_units(model.CODES[bits]) * unit}
    return coded


def test_thermal_voltage_at_27_c():
    print("checking kT/q at 27 C")
    assert model.thermal(27.0) == pytest.approx(25.865e-3, rel=1e-4)


def test_line_fit_known_slope():
    print("fitting y = 3 - 2x")
    assert model.line_fit([0, 1, 2], [3, 1, -1]) == pytest.approx((3, -2))


def synthetic_off(path, params):
    """Run with EN low whose supply current is the model's own off current throughout."""
    rows = [f"{step * 1e-6:.8e} 0 {params['ioff']:.8e}" for step in range(101)]
    path.write_text("\n".join([" ".join(model.OFF_COLUMNS), *rows, ""]))
    return path


def test_fit_recovers_known_parameters(tmp_path):
    print("fitting points made by the model's own equations, at every code and with EN low")
    points, ends = synthetic(KNOWN)
    fitted = model.fit_code(model.fit(points, ends, KNOWN["vfit"]), points, synthetic_codes(KNOWN))
    fitted["ioff"] = model.fit_off(synthetic_off(tmp_path / "off.dat", KNOWN))
    for name in model.PARAMETERS:
        assert fitted[name] == pytest.approx(KNOWN[name], rel=1e-6, abs=1e-12), name


def test_r1_follows_the_code():
    print("checking R1 and the current shift at codes -2 and +1")
    assert model.r1_units(-2) == pytest.approx(15.444) and model.r1_units(1) == pytest.approx(14.844)
    assert model.shift(-2) == pytest.approx(math.log(15.044 / 15.444))
    assert model.shift(1) == pytest.approx(math.log(15.044 / 14.844))


def test_code_fit_recovers_either_sign():
    for kdvgs, kvgs in ((0.26, 0.32), (-0.13, 0.64)):
        print(f"fitting the code terms back from kdvgs = {kdvgs} and kvgs = {kvgs}")
        known = dict(KNOWN, kdvgs=kdvgs, kvgs=kvgs)
        points, _ = synthetic(known)
        fitted = model.fit_code(dict(KNOWN, kdvgs=0.0, kvgs=0.0), points, synthetic_codes(known))
        assert fitted["kdvgs"] == pytest.approx(kdvgs, rel=1e-6)
        assert fitted["kvgs"] == pytest.approx(kvgs, rel=1e-6)


def test_code_fit_follows_the_transistors():
    print("fitting tt transistor runs and comparing the VTOP step of every code")
    folder = CASES / "model_codes" / "tt"
    points, ends = model.fit_points(folder, 1.2)
    coded = model.code_points(folder, 1.2)
    params = model.fit_code(model.fit(points, ends, 1.2), points, coded)
    assert params["kdvgs"] == pytest.approx(0.26, abs=0.01) and params["kvgs"] == pytest.approx(0.325, abs=0.01)
    for bits in model.TRIMMED:
        for temp in model.FIT_TEMPS:
            step = coded[bits][temp]["vtop"] - points[temp]["vtop"]
            fitted = model.vtop(params, temp, 1.2, model.CODES[bits]) - model.vtop(params, temp, 1.2)
            print(f"  code {bits} at {temp:g} C: transistors {step * 1e3:+.3f} mV, model {fitted * 1e3:+.3f} mV")
            assert fitted == pytest.approx(step, abs=0.4e-3)


def test_code_fit_needs_every_code():
    print("refusing a code fit without code 11")
    points, _ = synthetic(KNOWN)
    coded = synthetic_codes(KNOWN)
    del coded["11"]
    with pytest.raises(MeasureError, match="needs code 11"):
        model.fit_code(KNOWN, points, coded)


def test_missing_code_sweep_fails(tmp_path):
    print("refusing a run without the hot sweep of code 01")
    for path in (CASES / "model_codes" / "tt").iterdir():
        shutil.copy(path, tmp_path)
    (tmp_path / "trim01_fit_1.2_hot.dat").unlink()
    with pytest.raises(MeasureError, match=r"trim01_fit_1.2_hot.dat: no such waveform file"):
        model.code_points(tmp_path, 1.2)


def test_garbled_code_sweep_fails():
    print("refusing a code 10 sweep with a letter in a number")
    with pytest.raises(MeasureError, match=r"trim10_fit_1.2_hot.dat:3: not a number"):
        model.code_points(CASES / "model_codes" / "garbled", 1.2)


def test_worst_code_either_order():
    print("picking the code with the largest VREF difference from either side")
    assert model.worst_code({"10": 2e-3, "11": 1e-3, "01": 0.5e-3}) == pytest.approx((2e-3, "10"))
    assert model.worst_code({"10": 0.5e-3, "11": 1e-3, "01": 2e-3}) == pytest.approx((2e-3, "01"))


def test_worst_code_missing_code_fails():
    print("refusing a worst code without code 01")
    with pytest.raises(MeasureError, match="no VREF difference for code 01"):
        model.worst_code({"10": 2e-3, "11": 1e-3})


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
    assert "Xcore vdd 0 pg va vb vat vbt vtap vtop trim1 trim0 pv_core" in deck
    assert deck.count("dc temp 25 105 5") == 4 + 2 * 3 and deck.count("dc temp 27 105 78") == 2 + 3
    for bits in model.TRIMMED:
        assert f"wrdata trim{bits}_grid_1_1.08_cold.dat" in deck and f"wrdata trim{bits}_fit_1.08_hot.dat" in deck


def test_code_pins():
    print("tying TRIM1 high and TRIM0 low for code 10, and the reverse for 01")
    assert model.set_code("10") == ["alter Rtrim1low 1e12", "alter Rtrim1high 10k",
                                    "alter Rtrim0low 10k", "alter Rtrim0high 1e12"]
    assert model.set_code("01") == ["alter Rtrim1low 10k", "alter Rtrim1high 1e12",
                                    "alter Rtrim0low 1e12", "alter Rtrim0high 10k"]


def test_model_decks_use_the_trim_pins():
    print("checking the model's ports in both decks")
    deck = model.model_deck("powvane.osdi", KNOWN)
    assert "Npv vdd 0 en rsel trim1 trim0 vref pvmodel" in deck
    assert all(f"wrdata trim{bits}_model_{rsel}_1.2.dat" in deck for bits in model.TRIMMED for rsel in model.RANGES)
    supply = model.supply_deck("powvane.osdi", KNOWN, 27.0)
    assert "Npv vdd 0 en rsel trim1 trim0 vref pvmodel" in supply and "Vtrim0 trim0 0 0" in supply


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


def test_off_current_known_answer():
    print("averaging the supply current and VREF over the last 10 us of a run with EN low")
    path = CASES / "model_off" / "good" / "off.dat"
    assert model.fit_off(path) == pytest.approx(3.5e-9, rel=1e-6)
    assert model.off_state(path) == pytest.approx((28e-6, 3.5e-9), rel=1e-6)


def test_missing_off_run_fails(tmp_path):
    print("refusing a bench folder without the run with EN low")
    with pytest.raises(MeasureError, match=r"off.dat: no such waveform file"):
        model.fit_off(tmp_path / "off.dat")


def test_garbled_off_run_fails():
    print("refusing a run with EN low that has a letter in a number")
    with pytest.raises(MeasureError, match=r"off.dat:4: not a number"):
        model.fit_off(CASES / "model_off" / "garbled" / "off.dat")


def test_short_off_run_fails(tmp_path):
    print("refusing a run with EN low that stops at 60 us")
    lines = (CASES / "model_off" / "good" / "off.dat").read_text().splitlines()
    path = tmp_path / "off.dat"
    path.write_text("\n".join([*lines[:3], " 6.00000000e-05  2.00000000e-05  3.00000000e-09", ""]))
    with pytest.raises(MeasureError, match="ends at 60 us, not at 100 us"):
        model.fit_off(path)


def test_reversed_off_current_fails(tmp_path):
    print("refusing a supply current with EN low that flows out of VDD")
    path = synthetic_off(tmp_path / "off.dat", dict(KNOWN, ioff=-2.5e-9))
    with pytest.raises(MeasureError, match="not above zero"):
        model.fit_off(path)


def test_decks_switch_en_low_last():
    print("checking that both decks tie EN low only for the run after the sweeps")
    decks = {"off": model.transistor_deck("/run/header.spice", "/run/cells.spice", 1.08),
             "model_off": model.model_deck("powvane.osdi", KNOWN, 105.0)}
    for name, deck in decks.items():
        lines = deck.splitlines()
        assert "Renhigh en vdd 10k" in lines and "Renlow en 0 1e12" in lines
        low = lines.index("alter Renlow 10k")
        assert low > max(index for index, line in enumerate(lines) if line.startswith("dc temp"))
        assert {"alter Renhigh 1e15", model.OFF_RUN, f"wrdata {name}.dat vref idd"} <= set(lines[low:])
    assert ".temp 105" in decks["model_off"] and "ioff=2.5e-09" in decks["model_off"]


def test_read_params_needs_off_current(tmp_path):
    print("refusing a parameter file without ioff")
    path = tmp_path / "params.txt"
    path.write_text("".join(f"{name} = {KNOWN[name]}\n" for name in model.PARAMETERS if name != "ioff"))
    with pytest.raises(MeasureError, match="no value for ioff"):
        model.read_params(path)

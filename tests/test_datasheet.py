"""Tests of the datasheet's readers and tables."""

import pathlib

import pytest

from powvane import datasheet
from powvane.measure import MeasureError

CASES = pathlib.Path(__file__).parent / "cases" / "datasheet"
WINDOW = {"name": "vref_corners", "figure": "vref.vref05_v", "min": 0.45, "max": 0.55, "unit": "V"}


def test_worst_of_a_window_either_side():
    print("picking the value nearest either end of a window")
    assert datasheet.worst(WINDOW, [("tt", 0.50), ("slow_cold", 0.539), ("fast_hot", 0.465)]) == ("slow_cold", 0.539)
    assert datasheet.worst(WINDOW, [("tt", 0.50), ("slow_cold", 0.535), ("fast_hot", 0.455)]) == ("fast_hot", 0.455)


def test_worst_of_a_lone_limit_either_order():
    row = {"name": "pm", "figure": "loop.pm_deg", "min": 50}
    assert datasheet.worst(row, [("a", 66.7), ("b", 59.5)]) == ("b", 59.5)
    assert datasheet.worst(row, [("b", 59.5), ("a", 66.7)]) == ("b", 59.5)
    row = {"name": "idd", "figure": "vref.idd_ua", "max": 12}
    assert datasheet.worst(row, [("a", 5.59), ("b", 18.1)]) == ("b", 18.1)


def test_status_of_met_unmet_and_listed():
    pending = {"powvane:spec:mirror_headroom"}
    row = {"name": "mirror_headroom", "figure": "vref.vsd12_v", "min": 0.28}
    assert datasheet.status("powvane", row, 0.218, pending) == "unmet, listed in signoff/pending"
    assert datasheet.status("powvane", row, 0.40, pending) == "met"
    assert datasheet.status("powvane", dict(row, name="other"), 0.218, pending) == "unmet"
    assert datasheet.status("powvane", row, None, pending) == "not measured"


def test_limit_text():
    assert datasheet.limit_text(WINDOW) == "0.45 to 0.55 V"
    assert datasheet.limit_text({"max": 3, "unit": "mV"}) == "at most 3 mV"


def test_values_and_typical():
    print("reading a values table of signoff")
    values = datasheet.read_values(CASES / "values.csv")
    assert datasheet.typical(WINDOW, values["vref_corners"]) == 0.4998
    assert datasheet.typical({"name": "spread05", "max": 0.0166667}, values["spread05"]) == 0.0083


def test_typical_takes_the_worst_tt_point():
    row = {"name": "settle", "max": 200}
    values = [("tt ramp_us=10 rsel=0", 7.8), ("tt ramp_us=1000 rsel=1", 2.0), ("slow_cold ramp_us=10 rsel=1", 17.7)]
    assert datasheet.typical(row, values) == 7.8
    assert datasheet.typical(row, values[::-1]) == 7.8


def test_number_keeps_large_values_whole():
    assert datasheet.number(1591.1, 3) == "1591"
    assert datasheet.number(0.49983) == "0.4998"
    assert datasheet.number(None) == ""


def test_garbled_values_fail():
    with pytest.raises(MeasureError, match=r"values_garbled.csv:3: no number"):
        datasheet.read_values(CASES / "values_garbled.csv")


def test_missing_values_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        datasheet.read_values(tmp_path / "values.csv")


def test_crossing_spread_takes_the_vref_table():
    print("reading VREF05 at the crossings")
    assert datasheet.crossing_spread(CASES / "crossings.rst") == {"ss_hot_low": 0.5486, "ff_wcs_hot": 0.4384}


def test_crossing_spread_without_table_fails(tmp_path):
    path = tmp_path / "crossings.rst"
    path.write_text("Crossings\n=========\n")
    with pytest.raises(MeasureError, match="no table of VREF05"):
        datasheet.crossing_spread(path)


def test_log_figures_refuse_an_aborted_run(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("noise05_1k_nv = 1591.1\nsimulation(s) aborted\n")
    with pytest.raises(MeasureError, match=r"run.log:2"):
        datasheet.read_log_figures(path)


def test_log_figures_read_both_forms(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("psrr05_1k_db        =  -4.280960e+01\nunit_kohm = 20.0068\n")
    assert datasheet.read_log_figures(path) == {"psrr05_1k_db": -42.8096, "unit_kohm": 20.0068}


def test_trim_figures_read_every_corner():
    print("reading the nominal trim runs")
    found = datasheet.trim_figures(CASES / "signoff")
    assert [found[corner]["code"] for corner in datasheet.CORNERS] == [0, 1, -2]
    assert found["tt"]["vref05_m2_v"] == 0.49403 and found["tt"]["step_uvk"] == 9.8612


def test_trim_table_orders_codes_by_r1():
    print("writing the table of the four codes")
    text = datasheet.trim_table(datasheet.trim_figures(CASES / "signoff")["tt"])
    rows = datasheet.list_tables(text)[0]
    assert [row[:3] for row in rows[1:]] == [["-2", "10", "15.444"], ["-1", "11", "15.244"], ["0", "00", "15.044"],
                                             ["+1", "01", "14.844"]]
    assert rows[1][3:] == ["0.4940", "-21.7"] and rows[4][3:] == ["0.5028", "7.9"]


def test_trim_figures_missing_a_figure_fail(tmp_path):
    for corner in datasheet.CORNERS:
        folder = tmp_path / "powvane" / "spec" / "trim" / corner
        folder.mkdir(parents=True)
        text = (CASES / "signoff" / "powvane" / "spec" / "trim" / corner / "command.log").read_text()
        (folder / "command.log").write_text(text.replace("step_uvk", "step") if corner == "tt" else text)
    with pytest.raises(MeasureError, match="step_uvk not printed"):
        datasheet.trim_figures(tmp_path)


def test_crossing_trim_takes_the_trim_table():
    print("reading the trimmed TC at the crossings")
    assert datasheet.crossing_trim(CASES / "crossings.rst") == {"ss_hot_low": (1, 20.4), "ff_wcs_hot": (-2, 72.8)}


def test_crossing_trim_without_table_fails(tmp_path):
    path = tmp_path / "crossings.rst"
    path.write_text("Crossings\n=========\n")
    with pytest.raises(MeasureError, match="no table of the trim"):
        datasheet.crossing_trim(path)


def test_corner_worst_takes_each_corner_alone_in_both_orders():
    print("taking the largest off current of each corner from points listed in either order")
    row = {"name": "idd_off", "max": 100}
    values = [("tt rsel=0 seq=0", 2.5), ("fast_hot rsel=1 seq=2", 49.0), ("tt rsel=1 seq=0", 2.6),
              ("fast_hot rsel=0 seq=0", 48.4)]
    for order in (values, values[::-1]):
        assert datasheet.corner_worst(row, order, "tt") == 2.6
        assert datasheet.corner_worst(row, order, "fast_hot") == 49.0
    with pytest.raises(MeasureError, match="row idd_off has no value at slow_cold"):
        datasheet.corner_worst(row, values, "slow_cold")


def test_powerdown_table_needs_every_row():
    print("refusing a configuration without the dip row")
    rows = [{"name": name, "max": 1} for name, _, _ in datasheet.POWERDOWN if name != "dip_settle"]
    values = {row["name"]: [(f"{corner} rsel=0", 0.5) for corner in datasheet.CORNERS] for row in rows}
    params = {corner: {"ioff": 1e-9} for corner in datasheet.CORNERS}
    with pytest.raises(MeasureError, match="no row dip_settle"):
        datasheet.powerdown_table(rows, values, params)
    rows.append({"name": "dip_settle", "max": 200})
    values["dip_settle"] = [(f"{corner} rsel=1", 15.5) for corner in datasheet.CORNERS]
    text = datasheet.powerdown_table(rows, values, params)
    assert "   * - Off current of the model (ioff), settled\n     - nA\n     - 1\n     - 1\n     - 1\n" in text
    assert "     - us\n     - 15.5\n     - 15.5\n     - 15.5\n" in text


def write_macro(folder, pins):
    """Write a top cell powvane with one block and Metal3 pins, each as (name, left, bottom, right, top)."""
    import gdstk

    library = gdstk.Library()
    block = library.new_cell("pv_block")
    block.add(gdstk.rectangle((0, 0), (10, 5), layer=31, datatype=0))
    top = library.new_cell("powvane")
    top.add(gdstk.Reference(block, (20, 4)))
    top.add(gdstk.rectangle((0, 0), (50, 30), layer=189, datatype=4))
    for name, left, bottom, right, upper in pins:
        top.add(gdstk.rectangle((left, bottom), (right, upper), layer=30, datatype=2))
        top.add(gdstk.Label(name, ((left + right) / 2, (bottom + upper) / 2), layer=30, texttype=25))
    path = folder / "powvane.gds"
    library.write_gds(str(path))
    return path


def test_macro_layout_gives_edges_positions_and_blocks(tmp_path):
    print("reading pins on the left, bottom, right and top edges of a 50 um by 30 um macro")
    path = write_macro(tmp_path, [("VDD", 0, 9, 0.8, 11), ("EN", 14.6, 0, 15.4, 3), ("VREF", 49.2, 20, 50, 21),
                                  ("RSEL", 30, 27, 31, 30)])
    (width, height), blocks, pins = datasheet.macro_layout(path)
    assert (width, height) == pytest.approx((50, 30))
    assert blocks == {"pv_block": pytest.approx((20, 4, 10, 5))}
    assert pins == [("VDD", "left", pytest.approx(10), "Metal3"), ("EN", "bottom", pytest.approx(15), "Metal3"),
                    ("VREF", "right", pytest.approx(20.5), "Metal3"), ("RSEL", "top", pytest.approx(30.5), "Metal3")]


def test_macro_layout_refuses_an_inner_pin_and_a_missing_file(tmp_path):
    print("refusing a pin that stops short of the boundary, and a missing GDS")
    path = write_macro(tmp_path, [("VDD", 0.5, 9, 1.3, 11)])
    with pytest.raises(MeasureError, match="pin VDD .* does not reach the boundary"):
        datasheet.macro_layout(path)
    with pytest.raises(MeasureError, match="absent.gds: no such layout"):
        datasheet.macro_layout(tmp_path / "absent.gds")

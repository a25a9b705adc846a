"""The core layout script's floorplan data and what it draws."""

import importlib.util
import pathlib
import subprocess
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


layout = load("layout/pv_core.py", "layout_pv_core")
netlist = load("spice/pv_core.py", "spice_pv_core")


def test_unit_order_is_a_palindrome_about_r1():
    print("checking the resistor unit order")
    order = layout.UNIT_ORDER
    assert len(order) == 89
    assert order == order[::-1]
    assert order[len(order) // 2] == "R1"
    assert order[0] == order[-1] == "dummy"
    assert {name: order.count(name) for name in set(order)} == {
        "dummy": 2, "R1": 15, "R2A": 20, "R2B": 20, "R3": 32}


def test_unit_counts_follow_the_netlist():
    print("comparing resistor unit counts with spice/pv_core.py")
    units = {name: resistor["units"] for name, resistor in layout.RESISTORS.items()}
    assert units == {"R1": netlist.R1_UNITS, "R2A": netlist.R2_UNITS, "R2B": netlist.R2_UNITS,
                     "R3": 8 * netlist.R3_GROUP_UNITS}
    for name in units:
        assert layout.UNIT_ORDER.count(name) == units[name]


def test_stack_column_shares_a_centroid():
    print("checking the column of stacks")
    column = layout.STACK_COLUMN
    assert column == ["dummy", "M2A", "M2B", "M2C", "M2D", "M1", "M2E", "M2F", "M2G", "M2H", "dummy"]
    assert column[len(column) // 2] == "M1"


def test_mirror_row_shares_a_centroid():
    print("checking the mirror row")
    gates = [gate for island in layout.MIRROR_ROW for gate in island[1::2]]
    assert gates == ["dummy"] + ["A", "B", "C", "C", "B", "A"] * 2 + ["dummy"]
    for device in "ABC":
        places = [index for index, gate in enumerate(gates) if gate == device]
        assert len(places) == 4
        assert sum(places) / len(places) == (len(gates) - 1) / 2
    for island in layout.MIRROR_ROW:
        if "dummy" in island:
            assert set(island[0::2]) == {"VDD"}


def test_taps_sit_where_the_netlist_has_them():
    print("checking the tap joints of R2A, R2B and R3")
    assert layout.RESISTORS["R2A"]["taps"] == {netlist.R2_UNITS - netlist.R2_TAP_UNITS: "VAT"}
    assert layout.RESISTORS["R2B"]["taps"] == {netlist.R2_UNITS - netlist.R2_TAP_UNITS: "VBT"}
    assert layout.RESISTORS["R3"]["taps"] == {12: "VTAP"}
    assert 32 - 12 == 5 * layout.R3_GROUP_UNITS


def test_joints_alternate_above_and_below():
    print("checking the sides of the R3 joints")
    sides = [side for _, side, _ in layout.joints("R3")]
    assert len(sides) == 31
    assert sides[:3] == ["above", "below", "above"]
    assert [tap for _, _, tap in layout.joints("R3") if tap] == ["VTAP"]
    assert layout.joints("R3")[11] == (12, "below", "VTAP")


def test_script_draws_every_device_and_port(tmp_path):
    out = tmp_path / "pv_core.gds"
    print(f"drawing the core into {out}")
    result = subprocess.run([sys.executable, str(ROOT / "layout/pv_core.py"), "--out", str(out)],
                            capture_output=True, text=True, check=True)
    print(result.stdout)
    printed = dict(line.removeprefix("pv_core.py: ").split(" = ", 1)
                   for line in result.stdout.splitlines() if " = " in line)
    assert printed["sg13_lv_nmos"] == "540"
    assert printed["sg13_lv_pmos fingers"] == "12"
    assert printed["rppd"] == "87"
    assert float(printed["area_um2"].split()[0]) > 0
    library = gdstk.read_gds(str(out))
    assert [cell.name for cell in library.top_level()] == ["pv_core"]
    labels = {label.text for label in library.top_level()[0].labels
              if (label.layer, label.texttype) == layout.METAL1_TEXT}
    assert labels == set(layout.PORTS) | {"N2"}

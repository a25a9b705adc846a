"""The committed core netlist is the one its script types out."""

import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_core_netlist_is_up_to_date():
    print("typing out the core netlist and comparing it with spice/pv_core.spice")
    spec = importlib.util.spec_from_file_location("pv_core", ROOT / "spice/pv_core.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    assert (ROOT / "spice/pv_core.spice").read_text() == script.netlist()


def test_core_stacks_have_no_multiplier():
    text = (ROOT / "spice/pv_core.spice").read_text()
    assert " m=" not in text
    stacks = [line for line in text.splitlines() if line.startswith(("XM1_", "XM2"))]
    assert len(stacks) == 9 * 60
    assert all("sg13_lv_nmos" in line for line in stacks)

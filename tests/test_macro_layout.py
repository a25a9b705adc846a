"""The macro's top cell as its script draws it."""

import pathlib
import subprocess
import sys

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCKS = ["pv_core", "pv_amp", "pv_startup", "pv_select"]
PORTS = ["VDD", "VSS", "EN", "RSEL", "TRIM1", "TRIM0", "VREF"]
AREA_LIMIT_UM2 = 45000


@pytest.fixture(scope="module")
def macro(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    for name in BLOCKS:
        print(f"drawing {name} into {folder}")
        subprocess.run([sys.executable, str(ROOT / "layout" / f"{name}.py"), "--out", str(folder / f"{name}.gds")],
                       check=True, capture_output=True, text=True)
    out = folder / "powvane.gds"
    result = subprocess.run([sys.executable, str(ROOT / "layout/powvane.py"), "--blocks", str(folder), "--out", str(out)],
                            check=True, capture_output=True, text=True)
    print(result.stdout)
    return gdstk.read_gds(str(out)).top_level()[0], result.stdout


def test_macro_places_the_four_blocks_once(macro):
    top, _ = macro
    names = sorted(reference.cell.name for reference in top.references)
    print(f"references {names}")
    assert top.name == "powvane" and names == sorted(BLOCKS)


def test_macro_area_within_its_budget(macro):
    top, printed = macro
    (left, bottom), (right, upper) = top.bounding_box()
    area = (right - left) * (upper - bottom)
    print(f"bounding box {right - left:.2f} um x {upper - bottom:.2f} um, {area:.0f} um2")
    assert (left, bottom) == (0, 0)
    assert area <= AREA_LIMIT_UM2
    assert f"area_um2 = {area:.0f}" in printed


def test_every_port_is_a_metal3_pin_on_the_boundary(macro):
    top, _ = macro
    (_, _), (right, upper) = top.bounding_box()
    pins = [polygon.bounding_box() for polygon in top.get_polygons(depth=0, layer=30, datatype=2)]
    labels = [label for label in top.labels if (label.layer, label.texttype) == (30, 25)]
    print(f"pin labels {sorted(label.text for label in labels)}")
    assert {label.text for label in labels} == set(PORTS)
    for label in labels:
        x, y = label.origin
        (x0, y0), (x1, y1) = next(pin for pin in pins if pin[0][0] <= x <= pin[1][0] and pin[0][1] <= y <= pin[1][1])
        assert min(x0, y0, right - x1, upper - y1) == pytest.approx(0, abs=1e-6), label.text


def test_blocks_keep_metal3_and_above_free(macro):
    top, _ = macro
    for reference in top.references:
        if reference.cell.name == "pv_core":
            continue
        layers = {(polygon.layer, polygon.datatype) for polygon in reference.cell.get_polygons()}
        print(f"{reference.cell.name} layers {sorted(layers)}")
        assert not any(layer in (29, 30, 49, 50, 66, 67, 125, 126, 133, 134) for layer, _ in layers)

"""What the selector's layout script draws for the macro."""

import pathlib
import subprocess
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
TOP_PORTS = {"VDD", "VSS", "VTAP", "VTOP"}
BOTTOM_PORTS = {"RSEL", "VREF"}
SUPPLIES = {"VDD", "VSS"}


def draw(tmp_path):
    out = tmp_path / "pv_select.gds"
    print(f"drawing the selector into {out}")
    result = subprocess.run([sys.executable, str(ROOT / "layout/pv_select.py"), "--out", str(out)],
                            capture_output=True, text=True, check=True)
    print(result.stdout)
    printed = dict(line.removeprefix("pv_select.py: ").split(" = ", 1)
                   for line in result.stdout.splitlines() if " = " in line)
    return gdstk.read_gds(str(out)), printed


def pad_under(cell, text):
    """Return the bounding box of the widest Metal2 rectangle under a port's label, in its narrower side."""
    (spot,) = [label.origin for label in cell.labels if label.text == text]
    found = []
    for polygon in cell.get_polygons(layer=METAL2[0], datatype=METAL2[1]):
        (left, bottom), (right, top) = polygon.bounding_box()
        if left <= spot[0] <= right and bottom <= spot[1] <= top:
            found.append((left, bottom, right, top))
    assert found, f"no Metal2 under the label {text}"
    return max(found, key=lambda edges: min(edges[2] - edges[0], edges[3] - edges[1]))


def test_one_flat_cell_within_its_box(tmp_path):
    library, printed = draw(tmp_path)
    assert printed["sg13_lv_nmos"] == "3"
    assert printed["sg13_lv_pmos"] == "3"
    assert [cell.name for cell in library.cells] == ["pv_select"]
    cell = library.cells[0]
    assert not cell.references
    (left, bottom), (right, top) = cell.bounding_box()
    print(f"  box {right - left:.2f} um x {top - bottom:.2f} um")
    assert right - left <= 30
    assert top - bottom <= 44
    layers = {(polygon.layer, polygon.datatype) for polygon in cell.polygons}
    assert not {layer for layer in layers if layer[0] in (29, 30, 49, 50, 66, 67, 125, 126, 133, 134)}


def test_ports_sit_on_their_edges(tmp_path):
    library, _ = draw(tmp_path)
    cell = library.cells[0]
    (_, cell_bottom), (_, cell_top) = cell.bounding_box()
    labels = {label.text for label in cell.labels if (label.layer, label.texttype) == METAL2_TEXT}
    assert labels == TOP_PORTS | BOTTOM_PORTS
    for text in sorted(labels):
        left, bottom, right, top = pad_under(cell, text)
        print(f"  {text}: pad {right - left:.2f} um x {top - bottom:.2f} um from y = {bottom:.2f} to {top:.2f}")
        assert right - left >= (2.0 if text in SUPPLIES else 0.8) - 1e-9
        assert top - bottom >= 0.8 - 1e-9
        if text in TOP_PORTS:
            assert abs(top - cell_top) < 1e-6
        else:
            assert abs(bottom - cell_bottom) < 1e-6

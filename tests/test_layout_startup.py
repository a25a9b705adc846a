"""The start-up layout script's devices and the edge that it offers the macro."""

import importlib.util
import pathlib
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT / "layout"))

spec = importlib.util.spec_from_file_location("layout_pv_startup", ROOT / "layout/pv_startup.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)

METAL3_AND_ABOVE = {30, 50, 67, 126, 134}
TOP_PORTS = {"VDD": 2.0, "VSS": 2.0, "PG": 0.8, "VTOP": 0.8}
BOTTOM_PORTS = {"EN": 0.8}


def schematic_devices():
    """Instances of spice/pv_startup.spice as name: (model, w in um, l in um)."""
    devices = {}
    for line in (ROOT / "spice/pv_startup.spice").read_text().splitlines():
        if not line.startswith("X"):
            continue
        words = line.split("$")[0].split()
        sizes = dict(word.split("=") for word in words[6:])
        devices[words[0]] = (words[5], float(sizes["w"].rstrip("u")), float(sizes["l"].rstrip("u")))
    return devices


def drawn(tmp_path):
    library, counts = layout.draw()
    path = tmp_path / "pv_startup.gds"
    library.write_gds(path)
    return gdstk.read_gds(path).top_level()[0]


def test_devices_match_the_schematic():
    print("comparing the drawn device table with spice/pv_startup.spice")
    assert layout.DEVICES == schematic_devices()


def test_rows_hold_every_device_once():
    print("checking that each device stands in exactly one row")
    rows = layout.SENSE_ROW + layout.INJECTOR_ROW + layout.PULLUP_ROW + layout.OFF_ROW
    assert sorted(item for item in rows if item in layout.DEVICES) == sorted(layout.DEVICES)


def test_block_fits_its_slot(tmp_path):
    print("drawing the start-up and measuring its bounding box")
    cell = drawn(tmp_path)
    (left, bottom), (right, top) = cell.bounding_box()
    assert right - left <= 35 and top - bottom <= 44
    assert not cell.references
    assert not {polygon.layer for polygon in cell.polygons} & METAL3_AND_ABOVE


def test_ports_sit_on_their_edges(tmp_path):
    print("finding each port's Metal2 pad on the block's edge")
    cell = drawn(tmp_path)
    (_, bottom), (_, top) = cell.bounding_box()
    labels = {label.text: label.origin for label in cell.labels if (label.layer, label.texttype) == (10, 25)}
    assert sorted(labels) == sorted({**TOP_PORTS, **BOTTOM_PORTS})
    for name, origin in labels.items():
        pads = [polygon.bounding_box() for polygon in cell.polygons
                if (polygon.layer, polygon.datatype) == (10, 0) and polygon.contain(origin)]
        edge = top if name in TOP_PORTS else bottom
        width = {**TOP_PORTS, **BOTTOM_PORTS}[name]
        assert any(pad_right - pad_left >= width - 1e-6 and pad_top - pad_bottom >= 0.8 - 1e-6
                   and min(abs(pad_bottom - edge), abs(pad_top - edge)) < 1e-6
                   for (pad_left, pad_bottom), (pad_right, pad_top) in pads), name

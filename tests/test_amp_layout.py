"""The amplifier layout script's finger orders and what it draws."""

import collections
import importlib.util
import pathlib
import re
import subprocess
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent

# The layout scripts import their shared device primitives from beside them.
sys.path.append(str(ROOT / "layout"))
spec = importlib.util.spec_from_file_location("layout_pv_amp", ROOT / "layout/pv_amp.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)

SWAP = {"A": "B", "B": "A", "SP": "SN", "SN": "SP", "fold_p": "fold_n", "fold_n": "fold_p"}
METAL3_AND_ABOVE = {29, 30, 49, 50, 66, 67, 125, 126, 133, 134}


def fingers(islands):
    return [name for island in islands for name in island[1::2]]


def centroid(names, device):
    places = [index for index, name in enumerate(names) if name == device]
    return sum(places) / len(places)


def schematic_fingers():
    """Fingers of each device in spice/pv_amp.spice, from ng."""
    found = {}
    for line in (ROOT / "spice/pv_amp.spice").read_text().splitlines():
        if line.startswith("X"):
            match = re.search(r"\bng=(\d+)", line)
            found[line.split()[0]] = int(match.group(1)) if match else 1
    return found


def test_pair_rows_are_crossed_and_share_a_centroid():
    print("checking the input pair rows")
    top, bottom = layout.PAIR_ROWS
    assert bottom == [[SWAP.get(name, name) for name in reversed(island)] for island in reversed(top)]
    for row in (top, bottom):
        names = fingers(row)
        print(f"  {' '.join(names)}")
        assert names[0] == names[-1] == "dummy"
        assert all(set(island[0::2]) == {"common"} for island in row if "dummy" in island)
        assert names.count("A") == names.count("B") == 4
        assert centroid(names, "A") == centroid(names, "B") == (len(names) - 1) / 2
    assert fingers(top)[1:5] == ["A", "B", "B", "A"] and fingers(bottom)[1:5] == ["B", "A", "A", "B"]
    assert fingers(top).index("SP") == fingers(bottom).index("SN")


def test_pair_tracks_are_turned_with_the_rows():
    print("checking the pair's Metal2 tracks")
    top, bottom = layout.PAIR_TRACKS
    assert {SWAP.get(net, net): layout.PAIR_WIDTH - height for net, height in top.items()} == bottom


def test_sink_rows_interleave_both_sides():
    print("checking the sink stacks")
    rows = layout.SINK_ROWS
    stacks = collections.Counter(name for row in rows for name in row)
    assert stacks == {"P": 9, "N": 9, "D": 2, "dummy": 10}
    for row in rows:
        print(f"  {' '.join(row)}")
        assert row[0] == row[-1] == "dummy"
        layout.stack_islands(row)
    for row in rows[:-1]:
        assert row == rows[0]
        assert centroid(row, "P") == centroid(row, "N")
    names = [finger for row in rows for stack in row[1:-1] for finger in layout.STACKS[stack][1::2]]
    counts = collections.Counter(layout.SINK_FINGERS[name] for name in names)
    expected = schematic_fingers()
    for device, count in counts.items():
        assert count == expected[device], device


def test_load_and_cascode_pairs_sit_side_by_side_between_dummies():
    print("checking the mirror load, booster legs and cascodes")
    loads = fingers(layout.LOAD_ROW)
    assert loads[0] == loads[-1] == "dummy"
    assert abs(loads.index("LP") - loads.index("LN")) == 1
    assert ["mirror", "LP", "VDD", "LN", "OUT"] in layout.LOAD_ROW
    cascodes = fingers(layout.CASCODE_ROW)
    assert cascodes == ["dummy", "CP", "CN", "dummy"]
    expected = schematic_fingers()
    assert 2 * len(layout.TAIL_ROW[0][1::2]) == expected["XTAIL"]


def test_script_draws_every_device_and_port(tmp_path):
    out = tmp_path / "pv_amp.gds"
    print(f"drawing the amplifier into {out}")
    result = subprocess.run([sys.executable, str(ROOT / "layout/pv_amp.py"), "--out", str(out)],
                            capture_output=True, text=True, check=True)
    print(result.stdout)
    printed = dict(line.removeprefix("pv_amp.py: ").split(" = ", 1)
                   for line in result.stdout.splitlines() if " = " in line)
    for device, count in schematic_fingers().items():
        assert int(printed[device]) == count, device

    library = gdstk.read_gds(str(out))
    assert [cell.name for cell in library.top_level()] == ["pv_amp"]
    cell = library.top_level()[0]
    assert not cell.references
    (left, bottom), (right, top) = cell.bounding_box()
    print(f"  bounding box {right - left:.2f} um x {top - bottom:.2f} um")
    assert right - left <= 180 and top - bottom <= 44
    assert not {polygon.layer for polygon in cell.polygons} & METAL3_AND_ABOVE

    # every port on a Metal2 pad at the top edge, supplies 2 um wide
    labels = {label.text: label.origin for label in cell.labels
              if (label.layer, label.texttype) == layout.METAL2_TEXT}
    assert set(labels) == set(layout.PORTS)
    metal2 = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layout.METAL2]
    for net, (x, y) in labels.items():
        width = 2.0 if net in ("VDD", "VSS") else 0.8
        pad = gdstk.rectangle((x - width / 2, top - 0.8), (x + width / 2, top))
        print(f"  {net}: label at ({x:.2f}, {y:.2f}), Metal2 over {width} um by 0.8 um at the top edge")
        assert top - 0.8 <= y <= top
        assert not gdstk.boolean(pad, metal2, "not", precision=1e-4)

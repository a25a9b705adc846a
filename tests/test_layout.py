"""The core layout script's floorplan data and what it draws."""

import collections
import importlib.util
import pathlib
import re
import subprocess
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
INNER_NODE = re.compile(r"^[a-z0-9]+_\d+$")

# The layout scripts import their shared device primitives from beside them.
sys.path.append(str(ROOT / "layout"))


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


layout = load("layout/pv_core.py", "layout_pv_core")
netlist = load("spice/pv_core.py", "spice_pv_core")


def resistor(chain):
    return "R1" if chain.startswith("R1") else chain


def netlist_pieces():
    """Series pieces of resistor units in spice/pv_core.spice, as (sorted end nets, unit count)."""
    units = [line.split()[1:3] for line in (ROOT / "spice/pv_core.spice").read_text().splitlines()
             if line.startswith("XR")]
    groups = list(range(len(units)))

    def find(index):
        while groups[index] != index:
            index = groups[index]
        return index

    # join units that share an inner node
    by_node = collections.defaultdict(list)
    for index, nodes in enumerate(units):
        for node in nodes:
            if INNER_NODE.match(node):
                by_node[node].append(index)
    for members in by_node.values():
        for index in members[1:]:
            groups[find(index)] = find(members[0])

    pieces = collections.defaultdict(list)
    for index, nodes in enumerate(units):
        pieces[find(index)].append(index)
    found = []
    for members in pieces.values():
        ends = sorted(node for index in members for node in units[index] if not INNER_NODE.match(node))
        found.append((tuple(ends), len(members)))
    return sorted(found)


def layout_pieces():
    """Series pieces of the drawn chains, split at their taps."""
    found = []
    for chain in layout.CHAINS.values():
        first, last = chain["ends"]
        cuts = [0] + sorted(chain.get("taps", {})) + [chain["units"]]
        nets = [first] + [chain["taps"][cut] for cut in cuts[1:-1]] + [last]
        for index in range(len(cuts) - 1):
            found.append((tuple(sorted(nets[index:index + 2])), cuts[index + 1] - cuts[index]))
    return sorted(found)


def test_unit_order_is_a_palindrome_about_r1x():
    print("checking the resistor unit order")
    order = layout.UNIT_ORDER
    assert len(order) == 107
    assert order[0] == order[-1] == "dummy"
    centre = len(order) // 2
    assert order[centre] == "R1X"
    mirrored = [{"R1F1": "R1F2", "R1F2": "R1F1"}.get(name, name) for name in reversed(order)]
    assert order == mirrored
    counts = collections.Counter(resistor(name) for name in order)
    assert counts == {"dummy": 2, "R1": 33, "R2A": 20, "R2B": 20, "R3": 32}
    for name in ("R1", "R2A", "R2B", "R3"):
        places = [index for index, unit in enumerate(order) if resistor(unit) == name]
        print(f"  {name}: {len(places)} units, centroid at unit {sum(places) / len(places):g} of {len(order)}")
        assert sum(places) / len(places) == centre


def test_unit_counts_follow_the_netlist():
    print("comparing resistor unit counts with spice/pv_core.py")
    units = {name: chain["units"] for name, chain in layout.CHAINS.items()}
    assert units["R1"] == netlist.R1_UNITS - netlist.R1_TRIM_UNITS
    assert units["R2A"] == units["R2B"] == netlist.R2_UNITS
    assert units["R3"] == 8 * netlist.R3_GROUP_UNITS
    lines = []
    netlist.trim_lines(lines)
    trim_units = sum(1 for line in lines if line.startswith("XR1"))
    assert trim_units == sum(count for name, count in units.items() if name.startswith("R1") and name != "R1")
    for name, count in units.items():
        assert layout.UNIT_ORDER.count(name) == count


def test_chains_join_as_the_netlist_does():
    print("comparing the drawn chains with the XR lines of spice/pv_core.spice")
    drawn, typed = layout_pieces(), netlist_pieces()
    for piece in drawn:
        print(f"  {piece[0][0]} to {piece[0][1]}, units: {piece[1]}")
    assert drawn == typed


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
    assert layout.CHAINS["R2A"]["taps"] == {netlist.R2_UNITS - netlist.R2_TAP_UNITS: "VAT"}
    assert layout.CHAINS["R2B"]["taps"] == {netlist.R2_UNITS - netlist.R2_TAP_UNITS: "VBT"}
    assert layout.CHAINS["R3"]["taps"] == {12: "VTAP"}
    assert 32 - 12 == 5 * layout.R3_GROUP_UNITS


def test_joints_alternate_above_and_below():
    print("checking the sides of the R3 joints and the chain ends")
    sides = [side for _, side, _ in layout.joints("R3")]
    assert len(sides) == 31
    assert sides[:3] == ["above", "below", "above"]
    assert [tap for _, _, tap in layout.joints("R3") if tap] == ["VTAP"]
    assert layout.joints("R3")[11] == (12, "below", "VTAP")
    above = {chain["ends"][1] for name, chain in layout.CHAINS.items() if layout.last_side(name) == "above"}
    assert above == {"r1x"}
    assert "r1x" in layout.CHANNEL


def test_no_chain_overlaps_itself_on_a_track():
    print("checking that the segments of each chain's tracks are apart")
    positions = layout.unit_positions()
    for name in layout.CHAINS:
        for side in ("above", "below"):
            spans = sorted((positions[name][number - 1], positions[name][number])
                           for number, joint_side, _ in layout.joints(name) if joint_side == side)
            for (_, right), (left, _) in zip(spans, spans[1:]):
                assert right < left, f"{name} {side}: segments meet at unit {right}"
            if spans:
                assert name in (layout.TRACKS_ABOVE if side == "above" else layout.TRACKS_BELOW)


def test_script_draws_every_device_and_port(tmp_path):
    out = tmp_path / "pv_core.gds"
    print(f"drawing the core into {out}")
    result = subprocess.run([sys.executable, str(ROOT / "layout/pv_core.py"), "--out", str(out)],
                            capture_output=True, text=True, check=True)
    print(result.stdout)
    printed = dict(line.removeprefix("pv_core.py: ").split(" = ", 1)
                   for line in result.stdout.splitlines() if " = " in line)
    assert printed["sg13_lv_nmos"] == "543"
    assert printed["sg13_lv_pmos fingers"] == "13"
    assert printed["rppd"] == "105"
    assert float(printed["area_um2"].split()[0]) > 0
    library = gdstk.read_gds(str(out))
    assert [cell.name for cell in library.top_level()] == ["pv_core"]
    cell = library.top_level()[0]
    labels = [label.text for label in cell.labels]
    assert sorted(labels) == sorted(set(layout.PORTS) | {"N2"})

    # The top cell takes these ports at the bottom edge.
    (_, bottom), _ = cell.bounding_box()
    edge = {label.text for label in cell.labels if abs(label.origin[1] - (bottom + layout.EDGE_PAD / 2)) < 1e-6}
    assert edge == set(layout.TAP_PORTS) | set(layout.DROPS)

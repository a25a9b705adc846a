#!/usr/bin/env python3
"""Draws the Powvane macro from its four blocks."""

import argparse
import pathlib

import gdstk

from devices import (METAL1, METAL1_TEXT, METAL2, METAL2_TEXT, METAL3, METAL3_PIN, METAL3_TEXT, PR_BOUNDARY, VIA1,
                     VIA2, box, label, via)

ROOT = pathlib.Path(__file__).resolve().parent.parent

# blocks in the strip under the rails, left to right, with the space before each
STRIP = [("pv_startup", 10.0), ("pv_amp", None), ("pv_select", 4.0)]

# The amplifier stands with INN under the core's VAT pad, so that the two share one vertical
# wire, and it keeps at least this much space from the start-up.
ALIGNED = ("pv_amp", "INN", "VAT")
LEAST_SPACE = 2.0

# The core's left edge leaves room for the trim pins.
CORE_LEFT = 3.0
RIGHT_MARGIN = 0.5

# rails and channel, bottom to top: pin stubs, the strip, the channel, VDD, VSS, then the core
BOTTOM_GAP = 1.5
CHANNEL_GAP = 1.0
TRACK_PITCH = 1.0
TRACK = 0.4
RAIL = 2.0
RAIL_GAP = 1.0
WIRE = 0.4
PIN = 0.8

# Nets that run in the channel, bottom track first, each joining the core's pad to the blocks' pins.
# The amplifier's OUT is PG in the macro.
CHANNEL = [
    ("PG", [("pv_core", "PG"), ("pv_amp", "PG"), ("pv_amp", "OUT"), ("pv_startup", "PG")]),
    ("VTOP", [("pv_core", "VTOP"), ("pv_startup", "VTOP"), ("pv_select", "VTOP")]),
    ("VAT", [("pv_core", "VAT"), ("pv_amp", "INN")]),
    ("VBT", [("pv_core", "VBT"), ("pv_amp", "INP")]),
    ("VTAP", [("pv_core", "VTAP"), ("pv_select", "VTAP")]),
]

# macro pins at the bottom edge, from these block pins
BOTTOM_PINS = [("EN", "pv_startup", "EN"), ("RSEL", "pv_select", "RSEL"), ("VREF", "pv_select", "VREF")]

# Trim pins at the left edge, as (rise from the core's label, x of the jog). The core's two trim
# lines are 0.6 um apart, so one jogs down and the other up, each at its own x.
TRIM_PINS = {"TRIM1": (-1.5, 1.95), "TRIM0": (1.5, 1.2)}

PORTS = ["VDD", "VSS", "EN", "RSEL", "TRIM1", "TRIM0", "VREF"]


def read_block(folder, name):
    """Return a block's cell from its GDS."""
    path = pathlib.Path(folder) / f"{name}.gds"
    if not path.is_file():
        raise SystemExit(f"powvane.py: {path}: no such GDS, draw the block first")
    library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.top_level()}
    if list(cells) != [name]:
        raise SystemExit(f"powvane.py: {path}: top cells {sorted(cells)}, expected {name} alone")
    return cells[name]


def block_pins(cell):
    """Return each labelled port as (layer, left, bottom, right, top) of the pad under its label."""
    layers = {METAL1_TEXT: METAL1, METAL2_TEXT: METAL2, METAL3_TEXT: METAL3}
    pins = {}
    for text in cell.labels:
        layer = layers.get((text.layer, text.texttype))
        if layer is None:
            continue
        x, y = text.origin
        pads = [polygon.bounding_box() for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1])
                if polygon.contain(text.origin)]
        if not pads:
            raise SystemExit(f"powvane.py: {cell.name}: label {text.text} at ({x:g}, {y:g}) is on no pad")
        (left, bottom), (right, top) = min(pads, key=lambda pad: (pad[1][0] - pad[0][0]) * (pad[1][1] - pad[0][1]))
        pins[text.text] = (layer, left, bottom, right, top)
    return pins


def shifted(pin, dx, dy):
    layer, left, bottom, right, top = pin
    return layer, left + dx, bottom + dy, right + dx, top + dy


def centre(pin):
    _, left, bottom, right, top = pin
    return (left + right) / 2, (bottom + top) / 2


def vertical(cell, layer, x, low, high, width=WIRE):
    """Draw a vertical wire that covers a via at either end."""
    box(cell, layer, x - width / 2, min(low, high) - width / 2, x + width / 2, max(low, high) + width / 2)


def horizontal(cell, layer, y, left, right, width=WIRE):
    box(cell, layer, min(left, right), y - width / 2, max(left, right), y + width / 2)


def pin(cell, name, left, bottom, right, top):
    """Draw a macro pin on Metal3 with its pin shape and label."""
    box(cell, METAL3, left, bottom, right, top)
    box(cell, METAL3_PIN, left, bottom, right, top)
    label(cell, name, (left + right) / 2, (bottom + top) / 2, METAL3_TEXT)


def draw(folder):
    """Place the core above the rails and the strip of blocks below, and join them; return the library and sizes."""
    cells = {name: read_block(folder, name) for name in ["pv_core"] + [name for name, _ in STRIP]}
    bounds = {name: cell.bounding_box() for name, cell in cells.items()}
    local = {name: block_pins(cell) for name, cell in cells.items()}
    library = gdstk.Library("powvane")
    top = library.new_cell("powvane")
    for cell in cells.values():
        library.add(cell)

    # strip of blocks, tops aligned
    tallest = max(bounds[name][1][1] - bounds[name][0][1] for name, _ in STRIP)
    strip_top = BOTTOM_GAP + tallest
    origins = {}
    (core_left, core_low), (core_right, core_high) = bounds["pv_core"]
    x = CORE_LEFT
    for name, space in STRIP:
        (left, bottom), (right, block_top) = bounds[name]
        if space is None:
            block, port, core_port = ALIGNED
            target = centre(local["pv_core"][core_port])[0] + CORE_LEFT - core_left
            origin = target - centre(local[block][port])[0]
            if origin + left - x < LEAST_SPACE:
                raise SystemExit(f"powvane.py: {name} would stand {origin + left - x:.2f} um from its neighbour")
            x = origin + left
        else:
            x += space
        origins[name] = (x - left, strip_top - block_top)
        x += right - left

    # channel, rails and core
    tracks = {net: strip_top + CHANNEL_GAP + index * TRACK_PITCH for index, (net, _) in enumerate(CHANNEL)}
    vdd_rail = max(tracks.values()) + CHANNEL_GAP + RAIL / 2
    vss_rail = vdd_rail + RAIL + RAIL_GAP
    core_bottom = vss_rail + RAIL / 2 + RAIL_GAP
    origins["pv_core"] = (CORE_LEFT - core_left, core_bottom - core_low)
    width = max(CORE_LEFT + core_right - core_left, x) + RIGHT_MARGIN
    height = core_bottom + core_high - core_low
    for name, cell in cells.items():
        top.add(gdstk.Reference(cell, origins[name]))
    pins = {name: {port: shifted(place, *origins[name]) for port, place in local[name].items()}
            for name in cells}

    # signal nets through the channel, from pads at the core's bottom edge and the blocks' top edges
    for net, ends in CHANNEL:
        y = tracks[net]
        xs = []
        for name, port in ends:
            layer, _, bottom, _, top_edge = pins[name][port]
            x, _ = centre(pins[name][port])
            land = bottom + PIN / 2 if name == "pv_core" else top_edge - PIN / 2
            if layer == METAL3:
                via(top, VIA2, x, land)
            vertical(top, METAL2, x, land, y)
            via(top, VIA2, x, y)
            xs.append(x)
        horizontal(top, METAL3, y, min(xs) - TRACK / 2, max(xs) + TRACK / 2, TRACK)

    # supply rails across the macro, with their pins at both ends
    for net, y in (("VDD", vdd_rail), ("VSS", vss_rail)):
        box(top, METAL3, 0, y - RAIL / 2, width, y + RAIL / 2)
        for left in (0, width - PIN):
            box(top, METAL3_PIN, left, y - RAIL / 2, left + PIN, y + RAIL / 2)
            label(top, net, left + PIN / 2, y, METAL3_TEXT)

    # core supplies: VSS straight down on Metal3, VDD under the VSS rail on Metal2
    x, _ = centre(pins["pv_core"]["VSS"])
    vertical(top, METAL3, x, pins["pv_core"]["VSS"][2], vss_rail, PIN)
    x, _ = centre(pins["pv_core"]["VDD"])
    bottom = pins["pv_core"]["VDD"][2]
    via(top, VIA2, x, bottom + PIN / 2)
    vertical(top, METAL2, x, bottom + PIN / 2, vdd_rail, PIN)
    via(top, VIA2, x, vdd_rail)

    # block supplies up on Metal2
    for name, _ in STRIP:
        for net, y in (("VDD", vdd_rail), ("VSS", vss_rail)):
            x, _ = centre(pins[name][net])
            vertical(top, METAL2, x, pins[name][net][4] - PIN / 2, y, PIN)
            via(top, VIA2, x, y)

    # bottom pins on Metal3 from the blocks' pads
    for net, name, port in BOTTOM_PINS:
        x, y = centre(pins[name][port])
        via(top, VIA2, x, y)
        pin(top, net, x - PIN / 2, 0, x + PIN / 2, y + PIN / 2)

    # trim pins at the left edge
    for net, (rise, jog) in TRIM_PINS.items():
        _, left, bottom, right, top_edge = pins["pv_core"][net]
        x, y = left + 0.25, (bottom + top_edge) / 2
        via(top, VIA1, x, y)
        box(top, METAL2, jog - 0.2, y - 0.15, x + 0.2, y + 0.15)
        vertical(top, METAL2, jog, y, y + rise)
        via(top, VIA2, jog, y + rise)
        pin(top, net, 0, y + rise - PIN / 2, CORE_LEFT - 0.8, y + rise + PIN / 2)

    box(top, PR_BOUNDARY, 0, 0, width, height)
    return library, {name: origins[name] for name in cells}, (width, height)


def main():
    parser = argparse.ArgumentParser(description="Draw the Powvane macro.")
    parser.add_argument("--blocks", default=str(ROOT / "build/gds"), help="folder of the blocks' GDS files")
    parser.add_argument("--out", default=str(ROOT / "build/gds/powvane.gds"))
    args = parser.parse_args()
    library, origins, (width, height) = draw(args.blocks)
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    for name, (x, y) in origins.items():
        print(f"powvane.py: {name} at ({x:.2f}, {y:.2f})")
    print(f"powvane.py: area_um2 = {width * height:.0f} ({width:.2f} um x {height:.2f} um)")
    print(f"powvane.py: wrote {out}")


if __name__ == "__main__":
    main()

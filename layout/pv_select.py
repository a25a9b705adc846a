#!/usr/bin/env python3
"""Draws the Powvane output selector."""

import gdstk

from devices import (CONT, CUT, GATE_OVERHANG, GATPOLY, METAL1, METAL2, METAL2_TEXT, NWELL, PSD, STRAP, TIE_WIDTH,
                     VIA1, WIRE, box, finger_row, label, run, tie_ring, via)

# Rows, left to right, as islands of (width, length, [diffusion net, gate net, diffusion net...]).
# The RSEL inverter stands at the left, and the tap and top gates share their VREF diffusion
# in the pair island, so that both gates load VREF alike.
NMOS_ROW = [
    (0.3, 0.13, ["RSELB", "RSEL", "VSS"]),
    (1.0, 0.13, ["VTAP", "RSELB", "VREF", "RSEL", "VTOP"]),
]
PMOS_ROW = [
    (0.6, 0.5, ["RSELB", "RSEL", "VDD"]),
    (2.0, 0.13, ["VTAP", "RSEL", "VREF", "RSELB", "VTOP"]),
]
# The pair stands far enough right that the VSS, VDD and VTAP pads fit side by side on the top edge.
ISLAND_LEFT = [TIE_WIDTH + 0.6, 4.8]

# The gate nets swap sides between the rows, so each row joins its gates on two levels
# between the rows, nearest the active first.
NMOS_LEVELS = ["RSELB", "RSEL"]
PMOS_LEVELS = ["RSEL", "RSELB"]
NEAR_LEVEL = 0.45
LEVEL_PITCH = 0.6
PAD = 0.3

# ring spacing from the active below and from the far level above
RING_BELOW = 0.5
RING_ABOVE = 0.55
WELL_MARGIN = 0.31
WELL_SPACE = 0.32

# RSEL crosses between the rows beside the inverter
RSEL_X = 3.6

# port pads
PAD_HEIGHT = 1.0
SUPPLY_PAD = 2.0
SIGNAL_PAD = 0.8
PAD_SPACE = 0.3
TOP_PAD_OFFSET = 0.75


def gate_pad(cell, x, y, length):
    size = max(length, PAD)
    box(cell, GATPOLY, x - size / 2, y - PAD / 2, x + size / 2, y + PAD / 2)
    box(cell, CONT, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def mos_row(name, islands, levels, supply, p_type):
    """Draw one row of islands from y = 0, its gate levels above and its tie ring; return the cell and its pins."""
    cell = gdstk.Cell(name)
    active_top = max(width for width, _, _ in islands)
    level_y = {net: active_top + NEAR_LEVEL + index * LEVEL_PITCH for index, net in enumerate(levels)}
    ring_bottom = -RING_BELOW - TIE_WIDTH
    ring_top = max(level_y.values()) + PAD / 2 + RING_ABOVE
    spans = {net: [] for net in levels}
    pins = {"diffusions": {}, "vias": {}, "levels": level_y}

    for left, (width, length, nets) in zip(ISLAND_LEFT, islands):
        gate_nets = nets[1::2]
        extents = [(GATE_OVERHANG, level_y[net] + PAD / 2 - width) for net in gate_nets]
        centres, fingers, right = finger_row(cell, left, 0, width, length, len(gate_nets), strap_inset=0,
                                             extents=extents)

        # gates up to their levels
        for (gate_left, gate_right), net in zip(fingers, gate_nets):
            x = (gate_left + gate_right) / 2
            gate_pad(cell, x, level_y[net], length)
            spans[net] += [x - CUT / 2 - 0.02, x + CUT / 2 + 0.02]

        # diffusions up to a level, down to the ring, or out on Metal2
        for x, net in zip(centres, nets[0::2]):
            pins["diffusions"].setdefault(net, []).append(x)
            if net in level_y:
                # Run the level past the strap, so that a via on the corner has its endcap (V1.c1).
                box(cell, METAL1, x - STRAP / 2, 0, x + STRAP / 2, level_y[net] + STRAP / 2)
                spans[net] += [x - STRAP / 2 - 0.03, x + STRAP / 2 + 0.03]
            elif net == supply:
                box(cell, METAL1, x - STRAP / 2, ring_bottom + TIE_WIDTH / 2, x + STRAP / 2, width)
            else:
                via(cell, VIA1, x, width / 2)
                pins["vias"][net] = (x, width / 2)
        pins["right"] = right

    # gate levels
    for net, y in level_y.items():
        box(cell, METAL1, min(spans[net]), y - STRAP / 2, max(spans[net]), y + STRAP / 2)

    # tie ring, and for PMOS the implant and the n-well
    ring_right = pins["right"] + 0.6
    tie_ring(cell, 0, ring_right, ring_bottom, ring_top, p_type=p_type)
    if not p_type:
        box(cell, PSD, ISLAND_LEFT[0] - 0.3, -0.3, pins["right"] + 0.3, ring_top - 0.3)
        box(cell, NWELL, -WELL_MARGIN, ring_bottom - WELL_MARGIN, ring_right + TIE_WIDTH + WELL_MARGIN,
            ring_top + TIE_WIDTH + WELL_MARGIN)
    pins["outer"] = ring_bottom
    pins["inner"] = ring_top
    return cell, pins


def wire(cell, x, bottom, top, width=WIRE):
    box(cell, METAL2, x - width / 2, bottom, x + width / 2, top)


def pad(cell, net, left, right, bottom, top):
    box(cell, METAL2, left, bottom, right, top)
    label(cell, net, (left + right) / 2, (bottom + top) / 2, layer=METAL2_TEXT)


def draw():
    """Place the NMOS row with the PMOS row mirrored above it, join them and add the pads; return the library and counts."""
    library = gdstk.Library("pv_select")
    top = library.new_cell("pv_select")
    nmos, nmos_pins = mos_row("pv_select_nmos", NMOS_ROW, NMOS_LEVELS, "VSS", p_type=True)
    pmos, pmos_pins = mos_row("pv_select_pmos", PMOS_ROW, PMOS_LEVELS, "VDD", p_type=False)
    for cell in (nmos, pmos):
        library.add(cell)

    # PMOS row mirrored above the substrate ring, its levels facing the NMOS row's
    nmos_ring_top = nmos_pins["inner"] + TIE_WIDTH
    origin = nmos_ring_top + WELL_SPACE + WELL_MARGIN + TIE_WIDTH + pmos_pins["inner"]
    top.add(gdstk.Reference(nmos, (0, 0)))
    top.add(gdstk.Reference(pmos, (0, origin), x_reflection=True))

    def pmos_y(y):
        return origin - y

    # edges of the cell
    bottom_edge = nmos_pins["outer"] - 0.2
    top_edge = pmos_y(pmos_pins["outer"]) + WELL_MARGIN + 0.1
    left_edge = -WELL_MARGIN

    # RSELB from the inverter drains across both rings
    x = nmos_pins["diffusions"]["RSELB"][0]
    low, high = nmos_pins["levels"]["RSELB"], pmos_y(pmos_pins["levels"]["RSELB"])
    wire(top, x, low - 0.15, high + 0.15)
    via(top, VIA1, x, low)
    via(top, VIA1, x, high)

    # RSEL from the PMOS gates past the NMOS gates to its pad
    low, high = nmos_pins["levels"]["RSEL"], pmos_y(pmos_pins["levels"]["RSEL"])
    wire(top, RSEL_X, bottom_edge, high + 0.15)
    via(top, VIA1, RSEL_X, low)
    via(top, VIA1, RSEL_X, high)
    pad(top, "RSEL", RSEL_X - SIGNAL_PAD / 2, RSEL_X + SIGNAL_PAD / 2, bottom_edge, bottom_edge + PAD_HEIGHT)

    # VREF down from the shared diffusions to its pad
    vref_x, y = pmos_pins["vias"]["VREF"]
    wire(top, vref_x, bottom_edge, pmos_y(y) + 0.15, width=STRAP)
    pad(top, "VREF", vref_x - SIGNAL_PAD / 2, vref_x + SIGNAL_PAD / 2, bottom_edge, bottom_edge + PAD_HEIGHT)

    # VTAP and VTOP up from both rows to pads placed alike about VREF
    for net, side in (("VTAP", -1), ("VTOP", 1)):
        x, y = nmos_pins["vias"][net]
        wire(top, x, y - 0.15, top_edge, width=STRAP)
        middle = vref_x + side * TOP_PAD_OFFSET
        pad(top, net, middle - SIGNAL_PAD / 2, middle + SIGNAL_PAD / 2, top_edge - PAD_HEIGHT, top_edge)

    # VSS up the left side of both rings to its pad at the top left
    x = TIE_WIDTH / 2
    y = nmos_pins["inner"] + TIE_WIDTH / 2
    via(top, VIA1, x, y)
    wire(top, x, y - 0.15, top_edge)
    pad(top, "VSS", left_edge, left_edge + SUPPLY_PAD, top_edge - PAD_HEIGHT, top_edge)

    # VDD onto the n-well ring's outer strip
    left = left_edge + SUPPLY_PAD + PAD_SPACE
    pad(top, "VDD", left, left + SUPPLY_PAD, top_edge - PAD_HEIGHT, top_edge)
    y = pmos_y(pmos_pins["outer"] + TIE_WIDTH / 2)
    for index in range(4):
        via(top, VIA1, left + 0.325 + index * 0.45, y)

    top.flatten()
    for cell in (nmos, pmos):
        library.remove(cell)

    counts = {
        "sg13_lv_nmos": sum(len(nets) // 2 for _, _, nets in NMOS_ROW),
        "sg13_lv_pmos": sum(len(nets) // 2 for _, _, nets in PMOS_ROW),
    }
    return library, counts


def main():
    run(draw, "pv_select", "Draw the Powvane output selector.", area_format="{:.1f}")


if __name__ == "__main__":
    main()

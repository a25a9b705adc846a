#!/usr/bin/env python3
"""Draws the Powvane start-up."""

import gdstk

from devices import (ACTIV, CONT, CUT, CUT_IN_ACTIV, CUT_TO_GATE, GATE_OVERHANG, GATPOLY, METAL1, METAL2,
                     METAL2_TEXT, NWELL, PSD, STRAP, THICKGATEOX, TIE_WIDTH, TRACK, VIA1, box, contact_column,
                     gate_strap, label, run, tie_ring, via)

# devices as (model, width, length), as the schematic sizes them
DEVICES = {
    "XSP": ("sg13_hv_pmos", 0.3, 11.0),
    "XSN1": ("sg13_hv_nmos", 0.76, 0.45),
    "XSN2": ("sg13_hv_nmos", 0.76, 0.45),
    "XSN3": ("sg13_hv_nmos", 0.76, 0.45),
    "XSN4": ("sg13_hv_nmos", 0.76, 0.45),
    "XSN5": ("sg13_hv_nmos", 0.76, 0.45),
    "XSN6": ("sg13_hv_nmos", 0.76, 0.45),
    "XINJ": ("sg13_hv_nmos", 0.3, 3.0),
    "XDEG": ("sg13_hv_nmos", 0.3, 13.0),
    "XFOOT": ("sg13_hv_nmos", 0.76, 0.45),
    "XOFF": ("sg13_lv_pmos", 0.15, 2.0),
}

# Rows, left to right, as diffusion nets and gates. Two gates side by side share an
# uncontacted diffusion, so the sense stack and the foot sit on one strip.
SENSE_ROW = ["FOOT", "XFOOT", "VSS", "XSN6", "XSN5", "XSN4", "XSN3", "XSN2", "XSN1", "SENSE"]
INJECTOR_ROW = ["FOOT", "XDEG", "XINJ", "PG"]
PULLUP_ROW = ["SENSE", "XSP", "VDD"]
OFF_ROW = ["PG", "XOFF", "VDD"]

# Thick-oxide gates of one stack stand 0.3 um apart, over Gat.b1's 0.25 um.
STACK_SPACE = 0.3
CONTACT_PAD = 2 * CUT_IN_ACTIV + CUT
BAR = 0.44
TRACK_PITCH = 0.64
# ThickGateOx reaches 0.34 um past every thick gate (TGO.c) and stays over 0.27 um off other Activ (TGO.b).
OXIDE_MARGIN = 0.34
OXIDE_SPACE = 0.3
WELL_MARGIN = 0.31
GATE_REACH = 0.5
PAD = 1.0
SUPPLY_PAD = 2.0


def strip(cell, left, bottom, items):
    """Draw one active strip of a row; return the x of each diffusion, the (left, right) of each gate and the right edge.

    A strip narrower than a contact gets a contact pad at each diffusion, with its gates 0.07 um
    clear of the pads (Gat.d), as the kit's PCell draws it.
    """
    width = DEVICES[next(item for item in items if item in DEVICES)][1]
    height = max(width, CONTACT_PAD)
    narrow = bottom + (height - width) / 2
    to_gate = CUT_TO_GATE if width >= CONTACT_PAD else CUT_IN_ACTIV + 0.07
    diffusions, gates = {}, {}
    edge, previous = left, None
    for item in items:
        if item in DEVICES:
            gate = edge + (STACK_SPACE if previous in DEVICES else to_gate)
            edge = gate + DEVICES[item][2]
            box(cell, GATPOLY, gate, narrow - GATE_OVERHANG, edge, narrow + width + GATE_OVERHANG)
            gates[item] = (gate, edge)
        else:
            centre = edge + (CUT_IN_ACTIV if previous is None else to_gate) + CUT / 2
            contact_column(cell, centre, bottom, bottom + height)
            box(cell, METAL1, centre - STRAP / 2, bottom, centre + STRAP / 2, bottom + height)
            box(cell, ACTIV, centre - CONTACT_PAD / 2, bottom, centre + CONTACT_PAD / 2, bottom + height)
            diffusions[item] = centre
            edge = centre + CUT / 2
        previous = item
    right = edge + CUT_IN_ACTIV
    box(cell, ACTIV, left, narrow, right, narrow + width)
    return diffusions, gates, right


def gate_contact(cell, x, edge, side):
    """Take a gate out to Metal2 at x, GATE_REACH beyond its poly end at edge; return the y of the via."""
    y = edge + side * GATE_REACH
    box(cell, GATPOLY, x - CONTACT_PAD / 2, min(edge, y - CONTACT_PAD / 2), x + CONTACT_PAD / 2, max(edge, y + CONTACT_PAD / 2))
    box(cell, CONT, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    landing(cell, x, y)
    return y


def landing(cell, x, y):
    """Join Metal1 to Metal2 at one point, with enough Metal1 for M1.d."""
    box(cell, METAL1, x - 0.15, y - 0.2, x + 0.15, y + 0.2)
    via(cell, VIA1, x, y)
    box(cell, METAL2, x - TRACK / 2, y - TRACK / 2, x + TRACK / 2, y + TRACK / 2)


def wire(cell, x1, y1, x2, y2):
    """Draw a straight Metal2 wire between two points on one line."""
    box(cell, METAL2, min(x1, x2) - TRACK / 2, min(y1, y2) - TRACK / 2, max(x1, x2) + TRACK / 2, max(y1, y2) + TRACK / 2)


def port(cell, name, x, width, edge, side):
    """Draw a Metal2 pad on the block's edge, with its label."""
    inner = edge - side * PAD
    box(cell, METAL2, x - width / 2, min(edge, inner), x + width / 2, max(edge, inner))
    label(cell, name, x, (edge + inner) / 2, layer=METAL2_TEXT)


def oxide(cell, shapes):
    """Cover a group of thick-oxide devices with one ThickGateOx box; return its extent."""
    left = min(shape[0] for shape in shapes) - OXIDE_MARGIN
    bottom = min(shape[1] for shape in shapes) - OXIDE_MARGIN
    right = max(shape[2] for shape in shapes) + OXIDE_MARGIN
    top = max(shape[3] for shape in shapes) + OXIDE_MARGIN
    box(cell, THICKGATEOX, left, bottom, right, top)
    return left, bottom, right, top


def draw():
    """Draw the NMOS rows in a substrate ring and the PMOS rows in an n-well above them; return the library and counts."""
    library = gdstk.Library("pv_startup")
    cell = library.new_cell("pv_startup")
    stack_width = DEVICES["XSN1"][1]
    injector_width = DEVICES["XINJ"][1]

    # draw the sense stack and the foot from y = 0, and join the stack's gates above it
    sense, sense_gates, sense_right = strip(cell, 0, 0, SENSE_ROW)
    en_x = sum(sense_gates["XFOOT"]) / 2
    en_low = gate_contact(cell, en_x, -GATE_OVERHANG, -1)
    comb = stack_width + GATE_OVERHANG
    stack_left = min(left for name, (left, right) in sense_gates.items() if name.startswith("XSN"))
    vtop_x = sense["SENSE"] + TRACK_PITCH
    gate_strap(cell, stack_left, vtop_x + 0.25, comb, comb + BAR)
    vtop_low = comb + BAR / 2
    via(cell, VIA1, vtop_x, vtop_low)

    # draw the injector above, its gate taken down to the stack's SENSE end
    injector_bottom = comb + BAR + 0.25 + CONTACT_PAD / 2 + GATE_REACH + GATE_OVERHANG
    injector, injector_gates, injector_right = strip(cell, 0, injector_bottom, INJECTOR_ROW)
    # Take the short injector's gate down and along Metal1 to SENSE, and join the long one's gate
    # to the foot's below it, both on EN.
    injector_x = sum(injector_gates["XINJ"]) / 2
    sense_y = gate_contact(cell, injector_x, injector_bottom - GATE_OVERHANG, -1)
    box(cell, METAL1, sense["SENSE"] - 0.15, sense_y - 0.15, injector_x, sense_y + 0.15)
    landing(cell, sense["SENSE"], sense_y)
    shared = (max(injector_gates["XDEG"][0], sense_gates["XFOOT"][0]), min(injector_gates["XDEG"][1], sense_gates["XFOOT"][1]))
    box(cell, GATPOLY, shared[0], stack_width, shared[1], injector_bottom)
    landing(cell, sense["SENSE"], stack_width / 2)
    landing(cell, sense["VSS"], stack_width / 2)
    landing(cell, injector["PG"], injector_bottom + injector_width / 2)
    box(cell, METAL1, sense["FOOT"] - STRAP / 2, 0, sense["FOOT"] + STRAP / 2, injector_bottom + injector_width)
    injector_top = injector_bottom + injector_width
    nmos = oxide(cell, [(0, en_low - CONTACT_PAD / 2, injector_right, injector_top + GATE_OVERHANG)])

    # ring the NMOS with substrate ties
    ring_left = nmos[0] - OXIDE_SPACE - TIE_WIDTH
    ring_right = nmos[2] + OXIDE_SPACE
    ring_bottom = nmos[1] - OXIDE_SPACE - TIE_WIDTH
    ring_top = nmos[3] + OXIDE_SPACE
    tie_ring(cell, ring_left, ring_right, ring_bottom, ring_top, p_type=True)
    vss_x = ring_left + TIE_WIDTH / 2

    # draw the power-down pull-up in the n-well, its drain over the injector's
    well_bottom = ring_top + TIE_WIDTH + 0.5
    nring_bottom = well_bottom + WELL_MARGIN
    off_bottom = nring_bottom + TIE_WIDTH + 0.6
    off_left = injector["PG"] - CUT_IN_ACTIV - CUT / 2
    off, off_gates, off_right = strip(cell, off_left, off_bottom, OFF_ROW)
    off_top = off_bottom + CONTACT_PAD
    # Reach pSD 0.3 um past the thin gate (pSD.i) here and 0.4 um past the thick one above (pSD.i1).
    box(cell, PSD, off_left - 0.18, off_bottom - 0.225, off_right + 0.18, off_top + 0.225)
    off_gate_x = sum(off_gates["XOFF"]) / 2
    narrow_top = off_bottom + (CONTACT_PAD + DEVICES["XOFF"][1]) / 2
    en_high = gate_contact(cell, off_gate_x, narrow_top + GATE_OVERHANG, 1)
    landing(cell, off["PG"], off_bottom + CONTACT_PAD / 2)
    box(cell, METAL1, off["VDD"] - STRAP / 2, nring_bottom, off["VDD"] + STRAP / 2, off_top)

    # draw the sense pull-up above it, its drain over the stack's SENSE end
    pullup_width = DEVICES["XSP"][1]
    pullup_bottom = en_high + CONTACT_PAD / 2 + OXIDE_SPACE + OXIDE_MARGIN + CONTACT_PAD / 2 + GATE_REACH + GATE_OVERHANG
    pullup_left = sense["SENSE"] - CUT_IN_ACTIV - CUT / 2
    pullup, pullup_gates, pullup_right = strip(cell, pullup_left, pullup_bottom, PULLUP_ROW)
    pullup_top = pullup_bottom + pullup_width
    box(cell, PSD, pullup_left - 0.18, pullup_bottom - 0.4, pullup_right + 0.18, pullup_top + 0.4)
    vtop_high = gate_contact(cell, vtop_x, pullup_bottom - GATE_OVERHANG, -1)
    landing(cell, pullup["SENSE"], pullup_bottom + pullup_width / 2)
    pmos = oxide(cell, [(pullup_left, vtop_high - CONTACT_PAD / 2, pullup_right, pullup_top + GATE_OVERHANG)])

    # ring both with well ties in one n-well
    nring_left = pmos[0] - OXIDE_SPACE - TIE_WIDTH
    nring_right = max(pmos[2], off_right + 0.5) + OXIDE_SPACE
    nring_top = pmos[3] + OXIDE_SPACE
    tie_ring(cell, nring_left, nring_right, nring_bottom, nring_top, p_type=False)
    box(cell, METAL1, pullup["VDD"] - STRAP / 2, pullup_bottom, nring_right + 0.1,
        pullup_bottom + pullup_width)
    top = nring_top + TIE_WIDTH + WELL_MARGIN
    box(cell, NWELL, nring_left - WELL_MARGIN, well_bottom, nring_right + TIE_WIDTH + WELL_MARGIN, top)
    bottom = ring_bottom - 1.0

    # take the nets up to the top edge and EN down to the bottom edge
    wire(cell, sense["SENSE"], stack_width / 2, sense["SENSE"], pullup_bottom + pullup_width / 2)
    wire(cell, vtop_x, vtop_low, vtop_x, top - PAD / 2)
    wire(cell, injector["PG"], injector_bottom + injector_width / 2, injector["PG"], top - PAD / 2)
    wire(cell, sense["VSS"], stack_width / 2, vss_x, stack_width / 2)
    box(cell, METAL2, vss_x - 0.3, ring_bottom + 0.1, vss_x + 0.3, top - PAD / 2)
    for y in (ring_bottom + TIE_WIDTH / 2, stack_width / 2, ring_top + TIE_WIDTH / 2):
        via(cell, VIA1, vss_x, y)
    wire(cell, en_x, en_low, en_x, bottom + PAD / 2)
    wire(cell, en_x, bottom + PAD / 2, off_gate_x, bottom + PAD / 2)
    wire(cell, off_gate_x, bottom + PAD / 2, off_gate_x, en_high)

    # join VDD to the well's top ties
    vdd_x = (vtop_x + injector["PG"]) / 2
    for index in range(4):
        via(cell, VIA1, vdd_x - 0.75 + index * 0.5, nring_top + TIE_WIDTH / 2)

    # place the ports
    port(cell, "VSS", ring_left + SUPPLY_PAD / 2, SUPPLY_PAD, top, 1)
    port(cell, "VDD", vdd_x, SUPPLY_PAD, top, 1)
    port(cell, "VTOP", vtop_x, PAD, top, 1)
    port(cell, "PG", injector["PG"], PAD, top, 1)
    port(cell, "EN", en_x, PAD, bottom, -1)

    counts = {}
    for model, width, length in DEVICES.values():
        counts[model] = counts.get(model, 0) + 1
    return library, counts


def main():
    run(draw, "pv_startup", "Draw the Powvane start-up.")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Draws the Powvane core."""

import gdstk

from devices import (ACTIV, CONT, CUT, CUT_IN_ACTIV, END, GATE_OVERHANG, GATPOLY, INNER, METAL1, METAL1_TEXT, METAL2,
                     METAL2_TEXT, METAL3, METAL3_TEXT, METAL4, METAL5, MIM_TOP_INSET, NWELL, PSD, STRAP, TIE_WIDTH, TOPMETAL1,
                     TOPVIA1, TRACK, VIA1, VIA2, VIA3, VIA4, WIRE, box, contact_column, contact_row, finger_row, gate_strap,
                     label, mim_capacitor, rppd_unit, run, tap, tie_ring, via)

TRACK_PITCH = 0.8

# diode stacks
STACK_WIDTH = 5.67
STACK_GATES = 60
GATE_LENGTH = 0.3
GATE_PITCH = 0.55
STACK_PITCH = 7.0

# Column of stacks, top to bottom. A dummy strip is the poly of a stack without
# its active strip, so it draws no device that LVS would have to drop.
STACK_COLUMN = ["dummy", "M2A", "M2B", "M2C", "M2D", "M1", "M2E", "M2F", "M2G", "M2H", "dummy"]
STACK_DRAIN = {"M1": "VA", "M2A": "N2", "M2B": "N2", "M2C": "N2", "M2D": "N2",
               "M2E": "N2", "M2F": "N2", "M2G": "N2", "M2H": "N2"}

# VA capacitor, 31.6 um square for 1.5 pF
CAPACITOR_SIDE = 31.6
FINGER = 2.0
TOP_VIA = 0.42
TOP_ENCLOSURE = 0.42

# output mirror
MIRROR_WIDTH = 8.0
MIRROR_LENGTH = 10.0
ISLAND_SPACE = 0.6
MIRROR_GATES = {"A": "PG", "B": "PG", "C": "PG", "dummy": "VDD"}

# Mirror row, left to right, as islands of diffusion net, gate, diffusion net...
# A B C C B A shares only sources, so each drain ends an island, and the end
# dummies stand on islands of their own with every terminal on VDD.
MIRROR_ROW = [
    ["VDD", "dummy", "VDD"],
    ["VA", "A", "VDD", "B", "VB"],
    ["VDD", "C", "VTOP", "C", "VDD"],
    ["VB", "B", "VDD", "A", "VA"],
    ["VA", "A", "VDD", "B", "VB"],
    ["VDD", "C", "VTOP", "C", "VDD"],
    ["VB", "B", "VDD", "A", "VA"],
    ["VDD", "dummy", "VDD"],
]
MIRROR_DRAINS = ["VA", "VB", "VTOP"]

# resistor units, as the kit's rppd cell draws them
UNIT_WIDTH = 1.0
UNIT_LENGTH = 77.6
UNIT_PITCH = 2.0
HEAD = 0.43

# Resistor units, left to right, by chain: a palindrome about its centre unit R1X, except that
# the single units R1F1 and R1F2 mirror each other. Every R1 chain counts towards R1's centroid.
UNIT_ORDER = """
    dummy R3    R1    R2A   R2B   R3    R1YS  R2A   R2B   R3    R1XS  R3    R1    R2A   R2B
    R3    R1F1  R2A   R3    R2B   R1YS  R3    R1    R2A   R2B   R3    R1Y   R3    R2A   R2B
    R1    R3    R1YS  R2A   R2B   R3    R1XS  R3    R2A   R2B   R1    R3    R1F3  R3    R2A
    R2B   R1YS  R3    R2A   R2B   R1    R3    R1F3  R1X   R1F3  R3    R1    R2B   R2A   R3    R1YS  R2B
    R2A   R3    R1F3  R3    R1    R2B   R2A   R3    R1XS  R3    R2B   R2A   R1YS  R3    R1
    R2B   R2A   R3    R1Y   R3    R2B   R2A   R1    R3    R1YS  R2B   R3    R2A   R1F2  R3
    R2B   R2A   R1    R3    R1XS  R3    R2B   R2A   R1YS  R3    R2B   R2A   R1    R3    dummy
""".split()

# Each chain runs from its first end, at the foot of its first unit, to its last end. Taps are
# counted in joints from the first end, and R3's tap is counted in groups from VSS.
R3_GROUP_UNITS = 4
R3_TAP_GROUPS_FROM_VSS = 5
CHAINS = {
    "R1": {"units": 12, "ends": ("VB", "r1f")},
    "R1F1": {"units": 1, "ends": ("r1f", "r1x")},
    "R1F2": {"units": 1, "ends": ("r1f", "r1x")},
    "R1F3": {"units": 4, "ends": ("r1f", "r1x")},
    # Run R1X up from r1y, so that every net of the trim row ends below the array.
    "R1X": {"units": 1, "ends": ("r1y", "r1x")},
    "R1XS": {"units": 4, "ends": ("r1x", "r1xs")},
    "R1Y": {"units": 2, "ends": ("r1y", "N2")},
    "R1YS": {"units": 8, "ends": ("r1y", "r1ys")},
    "R2A": {"units": 20, "ends": ("VA", "VSS"), "taps": {4: "VAT"}},
    "R2B": {"units": 20, "ends": ("VB", "VSS"), "taps": {4: "VBT"}},
    "R3": {"units": 32, "ends": ("VTOP", "VSS"),
           "taps": {32 - R3_TAP_GROUPS_FROM_VSS * R3_GROUP_UNITS: "VTAP"}},
}

# Tracks beside the resistor array, nearest first. The nets of the trim row come last below,
# because their tracks run on under the stacks to the row.
TRACKS_ABOVE = ["R1", "R1F3", "R1XS", "R1Y", "R1YS", "R2A", "R2B", "R3", "r1x"]
TRACKS_BELOW = ["R1", "R1F3", "R1XS", "R1YS", "R2A", "R2B", "R3", "VA", "VB", "VTOP", "r1f", "r1x",
                "VSS", "N2", "r1y", "r1xs", "r1ys", "VDD"]

# vertical wires between the stacks and the array, left to right
CHANNEL = ["VDD", "r1x", "N2", "VA", "VSS", "VB", "VTOP"]
CHANNEL_PITCH = 1.0

# Trim devices, as (model, width, length, left net, gate net, right net). The row holds, left to
# right, a well tie, XTRIMP in its own n-well, XTRIMN, a substrate tie, XSY and XSX.
TRIM_DEVICES = {
    "XTRIMP": ("sg13_lv_pmos", 0.6, 0.5, "VDD", "TRIM1", "trim1_b"),
    "XTRIMN": ("sg13_lv_nmos", 0.3, 0.13, "trim1_b", "TRIM1", "VSS"),
    "XSY": ("sg13_lv_nmos", 1.5, 0.13, "N2", "trim1_b", "r1ys"),
    "XSX": ("sg13_lv_nmos", 1.5, 0.13, "r1y", "TRIM0", "r1xs"),
}
GATE_PAD = 1.8
PAD = 0.3
TIE_HEIGHT = 1.5
WELL_MARGIN = 0.4
JOIN_Y = -0.6
TRIM1_Y = 2.4
TRIM0_Y = 3.0
ROW_BOTTOM = -1.0

PORTS = ["VDD", "VSS", "PG", "VA", "VB", "VAT", "VBT", "VTAP", "VTOP", "TRIM1", "TRIM0"]

# Ports that the top cell takes at the bottom edge. The taps come down on Metal1 to a Metal2 pad.
# The other nets drop on Metal3 at these x from their tracks below the array (PG from the mirror's
# gate strap), clear of the channel and of one another.
EDGE_BOTTOM = -0.5
EDGE_PAD = 0.8
TAP_PORTS = ["VAT", "VBT", "VTAP"]
DROPS = {"VDD": 30.0, "VTOP": 47.0, "VSS": 60.0, "PG": 100.0}


def stack_length():
    return 2 * END + (STACK_GATES - 1) * GATE_PITCH + GATE_LENGTH


def poly_comb(cell, bottom):
    """Draw the gate fingers of one stack joined above the strip, with a finger beyond each end."""
    end = END
    length = stack_length()
    top = bottom + STACK_WIDTH + GATE_OVERHANG
    for index in range(STACK_GATES):
        x = end + index * GATE_PITCH
        box(cell, GATPOLY, x, bottom - GATE_OVERHANG, x + GATE_LENGTH, top)

    # Place the end fingers 0.07 um beyond the active edge (Gat.d), so they are no devices.
    box(cell, GATPOLY, -0.07 - GATE_LENGTH, bottom - GATE_OVERHANG, -0.07, top)
    box(cell, GATPOLY, length + 0.07, bottom - GATE_OVERHANG, length + 0.07 + GATE_LENGTH, top)
    box(cell, GATPOLY, -0.07 - GATE_LENGTH, top, length + 0.07 + GATE_LENGTH, top + WIRE)
    contact_row(cell, top + WIRE / 2, 0.5, length - 0.5)
    return top


def diode_stack(cell, bottom):
    """Draw one diode-connected stack, source at the left, drain and gates joined at the right."""
    length = stack_length()
    box(cell, ACTIV, 0, bottom, length, bottom + STACK_WIDTH)
    top = poly_comb(cell, bottom)
    source = CUT_IN_ACTIV + CUT / 2
    drain = length - CUT_IN_ACTIV - CUT / 2
    contact_column(cell, source, bottom, bottom + STACK_WIDTH)
    contact_column(cell, drain, bottom, bottom + STACK_WIDTH)
    box(cell, METAL1, source - 0.13, bottom + 0.185, source + 0.13, bottom + STACK_WIDTH - 0.185)
    box(cell, METAL1, drain - 0.13, bottom + 0.185, drain + 0.13, top + WIRE)
    box(cell, METAL1, 0.45, top, drain + 0.13, top + WIRE)
    return source, drain


def stack_column(column=STACK_COLUMN):
    """Draw the column of stacks in a ring of substrate ties; return the cell and its pins."""
    cell = gdstk.Cell("stacks")
    length = stack_length()

    # Keep the tie columns clear of the end fingers by more than Gat.d and of N+ by pSD's own space.
    left_tie = -0.54 - TIE_WIDTH
    right_tie = length + 0.77
    ring_bottom = -1.2
    ring_top = (len(column) - 1) * STACK_PITCH + 6.5
    pins = {"N2": [], "VA": [], "VSS": []}

    for row, name in enumerate(reversed(column)):
        bottom = row * STACK_PITCH
        middle = bottom + STACK_WIDTH / 2
        if name == "dummy":
            # tie the dummy poly to VSS
            top = poly_comb(cell, bottom)
            box(cell, METAL1, left_tie + 0.05, top, length - 0.45, top + WIRE)
            pins["VSS"].append((right_tie + TIE_WIDTH / 2, middle))
            continue
        # source to the left ties, drain out on Metal2
        source, drain = diode_stack(cell, bottom)
        box(cell, METAL1, left_tie + 0.05, middle - WIRE / 2, source + 0.13, middle + WIRE / 2)
        via(cell, VIA1, drain, middle)
        pins[STACK_DRAIN[name]].append((drain, middle))

    # substrate ties on every side, so that no N+ point is far from one (LU.b)
    tie_ring(cell, left_tie, right_tie, ring_bottom, ring_top, p_type=True)
    for x, y in pins["VSS"]:
        via(cell, VIA1, x, y)
    pins["label"] = (left_tie + TIE_WIDTH / 2, ring_bottom + TIE_WIDTH / 2)
    pins["right"] = right_tie + TIE_WIDTH
    return cell, pins


def mirror_row(row=MIRROR_ROW):
    """Draw the mirror islands in one n-well with a tie ring; return the cell and its pins."""
    cell = gdstk.Cell("mirror")
    straps = {net: 1.0 + index * (MIRROR_WIDTH - 2.0) / max(1, len(MIRROR_DRAINS) - 1)
              for index, net in enumerate(MIRROR_DRAINS)}
    pins = {net: [] for net in MIRROR_DRAINS}
    ring_gap = 1.6
    ring_top = MIRROR_WIDTH + 0.9 + ring_gap
    x = 0.0
    signal_gates = []
    columns = []

    for island in row:
        gates = island[1::2]
        nets = island[0::2]
        extents = [(GATE_OVERHANG, 0.9) if gate == "dummy" else (0.35, GATE_OVERHANG) for gate in gates]
        centres, fingers, right = finger_row(cell, x, 0, MIRROR_WIDTH, MIRROR_LENGTH, len(gates), extents=extents)
        for centre, net in zip(centres, nets):
            columns.append((centre, net))
            if net == "VDD":
                box(cell, METAL1, centre - STRAP / 2, 0.09, centre + STRAP / 2, ring_top + 0.1)
            if net in straps:
                via(cell, VIA1, centre, straps[net])
                pins[net].append(centre)
        for (gate, gate_right), name in zip(fingers, gates):
            if name == "dummy":
                # Tie the dummy gate to VDD above the active, so every terminal is on VDD.
                contact_row(cell, MIRROR_WIDTH + 0.68, gate + 0.3, gate_right - 0.3)
                box(cell, METAL1, gate + 0.2, MIRROR_WIDTH + 0.53, gate_right - 0.2, ring_top + 0.1)
            else:
                signal_gates.append((gate, gate_right))
        x = right + ISLAND_SPACE
    width = x - ISLAND_SPACE

    # join the signal gates below the active
    left, right = signal_gates[0][0], signal_gates[-1][1]
    gate_strap(cell, left, right, -0.75, -0.35)

    # implant, n-well and its tie ring
    box(cell, PSD, -0.3, -1.0, width + 0.3, MIRROR_WIDTH + 1.1)
    ring_left, ring_right, ring_bottom = -0.3 - ring_gap - TIE_WIDTH, width + 0.3 + ring_gap, -1.0 - ring_gap - TIE_WIDTH
    tie_ring(cell, ring_left, ring_right, ring_bottom, ring_top, p_type=False)
    box(cell, NWELL, ring_left - 0.31, ring_bottom - 0.31, ring_right + TIE_WIDTH + 0.31, ring_top + TIE_WIDTH + 0.31)

    pins["straps"] = straps
    pins["columns"] = columns
    pins["PG"] = (left + 1.0, -0.55)
    pins["VDD"] = (ring_left + TIE_WIDTH / 2, ring_bottom + TIE_WIDTH / 2)
    pins["left"] = ring_left
    pins["bottom"] = ring_bottom - 0.31
    pins["width"] = ring_right + TIE_WIDTH + 0.31 - (ring_left - 0.31)
    return cell, pins


def resistor_unit(cell, left):
    rppd_unit(cell, left, UNIT_WIDTH, UNIT_LENGTH, HEAD)


def transistor(cell, left, width, length):
    """Draw one transistor from y = 0 with its gate contact above; return the x of its diffusions, gate and right edge."""
    diffusions, ((gate_left, gate_right),), right = finger_row(
        cell, left, 0, width, length, 1, strap_inset=0, extents=[(GATE_OVERHANG, GATE_PAD - width)])
    gate = (gate_left + gate_right) / 2
    pad = max(length, PAD)
    box(cell, GATPOLY, gate - pad / 2, GATE_PAD, gate + pad / 2, GATE_PAD + PAD)
    box(cell, CONT, gate - CUT / 2, GATE_PAD + (PAD - CUT) / 2, gate + CUT / 2, GATE_PAD + (PAD + CUT) / 2)
    box(cell, METAL1, gate - STRAP / 2, GATE_PAD + 0.02, gate + STRAP / 2, GATE_PAD + PAD - 0.02)
    return diffusions[0], gate, diffusions[1], right


def strap(cell, x, top, bottom):
    box(cell, METAL1, x - STRAP / 2, bottom, x + STRAP / 2, top)


def trim_device(cell, name, left, diffusions, gates):
    """Draw one trim device and note the x of its nets; return its right edge."""
    model, width, length, left_net, gate_net, right_net = TRIM_DEVICES[name]
    left_x, gate, right_x, right = transistor(cell, left, width, length)
    if model == "sg13_lv_pmos":
        box(cell, PSD, left - 0.18, -0.3, right + 0.18, width + 0.3)
    diffusions.setdefault(left_net, []).append(left_x)
    diffusions.setdefault(right_net, []).append(right_x)
    gates.setdefault(gate_net, []).append(gate)
    return right


def trim_row():
    """Draw the TRIM1 inverter and the two trim switches from y = 0; return the cell and its pins."""
    cell = gdstk.Cell("trim")
    diffusions = {"VDD": [TIE_WIDTH / 2]}
    gates = {}

    # well tie and the inverter's PMOS in their own n-well
    tap(cell, 0, 0, TIE_WIDTH, TIE_HEIGHT, p_type=False)
    right = trim_device(cell, "XTRIMP", TIE_WIDTH + 0.8, diffusions, gates)
    well_right = right + WELL_MARGIN
    box(cell, NWELL, -WELL_MARGIN, -WELL_MARGIN, well_right, TIE_HEIGHT + WELL_MARGIN)

    # the inverter's NMOS, a substrate tie and the two switches
    right = trim_device(cell, "XTRIMN", well_right + 0.5, diffusions, gates)
    left = right + 0.5
    tap(cell, left, 0, left + TIE_WIDTH, TIE_HEIGHT, p_type=True)
    diffusions["VSS"].append(left + TIE_WIDTH / 2)
    right = trim_device(cell, "XSY", left + TIE_WIDTH + 0.6, diffusions, gates)
    right = trim_device(cell, "XSX", right + 0.8, diffusions, gates)

    # every other diffusion down to its track below
    output = sorted(diffusions.pop("trim1_b"))
    for xs in diffusions.values():
        for x in xs:
            strap(cell, x, 0.1, ROW_BOTTOM)

    # inverter output, joined below the row and taken to the gate of XSY on Metal2
    for x in output:
        strap(cell, x, 0.1, JOIN_Y - STRAP / 2)
    box(cell, METAL1, output[0] - STRAP / 2, JOIN_Y - STRAP / 2, output[-1] + STRAP / 2, JOIN_Y + STRAP / 2)
    join = (output[0] + output[-1]) / 2
    via(cell, VIA1, join, JOIN_Y)
    gate = gates["trim1_b"][0]
    gate_via = GATE_PAD + PAD + 0.12
    strap(cell, gate, gate_via + 0.15, GATE_PAD + 0.02)
    via(cell, VIA1, gate, gate_via)
    box(cell, METAL2, join - 0.15, JOIN_Y - 0.15, gate + 0.15, JOIN_Y + 0.15)
    box(cell, METAL2, gate - 0.15, JOIN_Y - 0.15, gate + 0.15, gate_via + 0.15)

    # TRIM1 and TRIM0 out to the left edge of the row
    pins = {"straps": diffusions, "bottom": ROW_BOTTOM, "width": right}
    for net, y in (("TRIM1", TRIM1_Y), ("TRIM0", TRIM0_Y)):
        for x in gates[net]:
            strap(cell, x, y + STRAP / 2, GATE_PAD + 0.02)
        box(cell, METAL1, 0, y - STRAP / 2, max(gates[net]) + STRAP / 2, y + STRAP / 2)
        pins[net] = (0.15, y)
    return cell, pins


def unit_positions(order=UNIT_ORDER):
    """Return each chain's unit indices in the row, left to right."""
    positions = {}
    for index, name in enumerate(order):
        positions.setdefault(name, []).append(index)
    return positions


def joints(name):
    """Return each joint of a chain as (joint number, side, net or None)."""
    chain = CHAINS[name]
    taps = chain.get("taps", {})
    return [(number, "above" if number % 2 else "below", taps.get(number))
            for number in range(1, chain["units"])]


def last_side(name):
    return "above" if CHAINS[name]["units"] % 2 else "below"


def track_y(side, name):
    body_edge = UNIT_LENGTH + HEAD if side == "above" else -HEAD
    tracks = TRACKS_ABOVE if side == "above" else TRACKS_BELOW
    step = TRACK_PITCH if side == "above" else -TRACK_PITCH
    return body_edge + step * (tracks.index(name) + 1) + (0.4 if side == "above" else -0.4)


def stub(cell, x, side, to_y):
    """Join a unit's head to a track at to_y with Metal1 and a via."""
    if side == "above":
        box(cell, METAL1, x - WIRE / 2, UNIT_LENGTH + HEAD - WIRE, x + WIRE / 2, to_y + 0.2)
    else:
        box(cell, METAL1, x - WIRE / 2, to_y - 0.2, x + WIRE / 2, -HEAD + WIRE)
    via(cell, VIA1, x, to_y)


def track(cell, y, left, right):
    box(cell, METAL2, left - 0.2, y - TRACK / 2, right + 0.2, y + TRACK / 2)


def resistor_array(order=UNIT_ORDER):
    """Draw the resistor units side by side and join them; return the cell and its pins."""
    cell = gdstk.Cell("resistors")
    centres = [index * UNIT_PITCH + UNIT_WIDTH / 2 for index in range(len(order))]
    for index in range(len(order)):
        resistor_unit(cell, index * UNIT_PITCH)
    positions = unit_positions(order)
    bottom_end = track_y("below", TRACKS_BELOW[-1]) - 1.5
    ends = {}
    taps = {}

    for name, chain in CHAINS.items():
        units = [centres[index] for index in positions[name]]
        for number, side, tap in joints(name):
            y = track_y(side, name)
            stub(cell, units[number - 1], side, y)
            stub(cell, units[number], side, y)
            track(cell, y, units[number - 1], units[number])
            if tap:
                # Take the tap between two units, clear of every unit's own stub.
                x = units[number - 1] + UNIT_PITCH / 2
                via(cell, VIA1, x, y)
                box(cell, METAL1, x - WIRE / 2, bottom_end, x + WIRE / 2, y + 0.2)
                taps[tap] = (x, bottom_end + 0.3)
        first, last = chain["ends"]
        for net, x, side in ((first, units[0], "below"), (last, units[-1], last_side(name))):
            stub(cell, x, side, track_y(side, net))
            ends.setdefault((net, side), []).append(x)

    # Tie both heads of each dummy unit to VSS beside it, so LVS drops it.
    for index, name in enumerate(order):
        if name != "dummy":
            continue
        outer = centres[index] + (-1.0 if index == 0 else 1.0) * UNIT_PITCH / 2
        low, high = sorted((outer, centres[index]))
        box(cell, METAL1, outer - WIRE / 2, -HEAD, outer + WIRE / 2, UNIT_LENGTH + HEAD)
        box(cell, METAL1, low - WIRE / 2, -HEAD, high, -HEAD + WIRE)
        box(cell, METAL1, low - WIRE / 2, UNIT_LENGTH + HEAD - WIRE, high, UNIT_LENGTH + HEAD)
        stub(cell, centres[index], "below", track_y("below", "VSS"))
        ends[("VSS", "below")].append(centres[index])

    # join the ends of each net along its track
    for (net, side), xs in ends.items():
        track(cell, track_y(side, net), min(xs), max(xs))

    pins = {"ends": {(net, side): (min(xs), track_y(side, net)) for (net, side), xs in ends.items()},
            "taps": taps,
            "width": len(order) * UNIT_PITCH,
            "bottom": bottom_end,
            "top": track_y("above", TRACKS_ABOVE[-1]) + TRACK / 2}
    return cell, pins


def channel_wire(cell, x, ys):
    """Draw one vertical Metal3 wire at x, joined to Metal2 at every y."""
    box(cell, METAL3, x - TRACK / 2, min(ys) - 0.2, x + TRACK / 2, max(ys) + 0.2)
    for y in ys:
        via(cell, VIA2, x, y)


def up_to_metal5(cell, x, y):
    """Join a Metal3 wire at (x, y) to Metal5 through a Metal4 pad."""
    box(cell, METAL4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    via(cell, VIA4, x, y)
    via(cell, VIA3, x, y)


def va_capacitor(cell, centre, channel):
    """Draw the VA capacitor centred over M1, its plate down to the VSS wire and its top plate to the VA wire."""
    x, y = centre
    half = CAPACITOR_SIDE / 2
    plate = mim_capacitor(cell, x - half, y - half, CAPACITOR_SIDE)

    # bottom plate to VSS along its lower edge
    vss = channel["VSS"]
    box(cell, METAL5, plate[2], plate[1], vss + 0.5, plate[1] + FINGER)
    up_to_metal5(cell, vss, plate[1] + FINGER / 2)

    # top plate to VA along its upper edge, through a Metal5 island clear of the plate
    va = channel["VA"]
    top = y + half - MIM_TOP_INSET
    finger_y = top - FINGER / 2
    box(cell, TOPMETAL1, x + half - MIM_TOP_INSET - FINGER, top - FINGER, va + TOP_VIA / 2 + TOP_ENCLOSURE + 0.2, top)
    box(cell, METAL5, va - 0.5, finger_y - 0.5, va + 0.5, finger_y + 0.5)
    box(cell, TOPVIA1, va - TOP_VIA / 2, finger_y - TOP_VIA / 2, va + TOP_VIA / 2, finger_y + TOP_VIA / 2)
    up_to_metal5(cell, va, finger_y)


def draw():
    """Place the mirror, the resistor array, the stacks and the trim row, and join them; return the library and counts."""
    library = gdstk.Library("pv_core")
    top = library.new_cell("pv_core")
    stacks, stack_pins = stack_column()
    mirror, mirror_pins = mirror_row()
    resistors, resistor_pins = resistor_array()
    trim, trim_pins = trim_row()
    for cell in (stacks, mirror, resistors, trim):
        library.add(cell)

    # stacks at the left with the trim row under them, the channel, then the array with the mirror above it
    array_bottom = 1.0 - resistor_pins["bottom"]
    stack_origin = (0.54 + TIE_WIDTH + 0.5, array_bottom + 1.0)
    channel_left = stack_origin[0] + stack_pins["right"] + 1.5
    array_left = channel_left + len(CHANNEL) * CHANNEL_PITCH + 2.0
    array_origin = (array_left, array_bottom)
    mirror_origin = (array_left + (resistor_pins["width"] - mirror_pins["width"]) / 2 - mirror_pins["left"] + 0.31,
                     array_origin[1] + resistor_pins["top"] + 1.0 - mirror_pins["bottom"])
    row_tracks = [array_bottom + track_y("below", net) for net in trim_pins["straps"]]
    trim_origin = (0.5, max(row_tracks) + 1.5)
    top.add(gdstk.Reference(stacks, stack_origin))
    top.add(gdstk.Reference(resistors, array_origin))
    top.add(gdstk.Reference(mirror, mirror_origin))
    top.add(gdstk.Reference(trim, trim_origin))
    channel = {net: channel_left + index * CHANNEL_PITCH for index, net in enumerate(CHANNEL)}
    spurs = {net: [] for net in CHANNEL}

    # stacks to the channel
    for net in ("N2", "VA", "VSS"):
        for x, y in stack_pins[net]:
            x, y = x + stack_origin[0], y + stack_origin[1]
            box(top, METAL2, x - 0.2, y - TRACK / 2, channel[net] + 0.2, y + TRACK / 2)
            spurs[net].append(y)

    # array tracks on to the channel
    for (net, side), (x, y) in resistor_pins["ends"].items():
        if net in channel:
            x, y = x + array_origin[0], y + array_origin[1]
            track(top, y, channel[net], x)
            spurs[net].append(y)

    # trim row straps down to their tracks, and the tracks on to the channel and the array
    for net, xs in trim_pins["straps"].items():
        y = array_bottom + track_y("below", net)
        xs = [x + trim_origin[0] for x in xs]
        for x in xs:
            box(top, METAL1, x - STRAP / 2, y - 0.2, x + STRAP / 2, trim_origin[1] + trim_pins["bottom"])
            via(top, VIA1, x, y)
        reach = [channel[net]] if net in channel else []
        if (net, "below") in resistor_pins["ends"]:
            reach.append(resistor_pins["ends"][(net, "below")][0] + array_origin[0])
        track(top, y, min(xs), max(reach))
        if net in channel:
            spurs[net].append(y)

    # mirror drains to the channel
    for net, y in mirror_pins["straps"].items():
        y += mirror_origin[1]
        right = max(mirror_pins[net]) + mirror_origin[0]
        box(top, METAL2, channel[net] - 0.2, y - TRACK / 2, right + 0.2, y + TRACK / 2)
        spurs[net].append(y)

    # mirror's well ties to the channel, for the trim row's n-well
    x, y = mirror_pins["VDD"][0] + mirror_origin[0], mirror_pins["VDD"][1] + mirror_origin[1]
    via(top, VIA1, x, y)
    track(top, y, channel["VDD"], x)
    spurs["VDD"].append(y)

    for net, ys in spurs.items():
        channel_wire(top, channel[net], ys)

    # VA capacitor over the stack column, centred on M1 so that it covers the M2 units evenly
    m1_y = stack_pins["VA"][0][1] + stack_origin[1]
    va_capacitor(top, (stack_origin[0] + stack_length() / 2, m1_y), channel)

    top.flatten()
    for cell in (stacks, mirror, resistors, trim):
        library.remove(cell)

    places = {}

    # taps down to Metal2 pads at the bottom edge
    for net in TAP_PORTS:
        x, y = resistor_pins["taps"][net]
        x, y = x + array_origin[0], y + array_origin[1]
        via(top, VIA1, x, y)
        box(top, METAL2, x - EDGE_PAD / 2, EDGE_BOTTOM, x + EDGE_PAD / 2, y + 0.2)
        label(top, net, x, EDGE_BOTTOM + EDGE_PAD / 2, METAL2_TEXT)

    # supplies, VTOP and PG down on Metal3 to the bottom edge
    tops = {net: array_bottom + track_y("below", net) for net in ("VDD", "VTOP", "VSS")}
    tops["PG"] = mirror_pins["PG"][1] + mirror_origin[1]
    via(top, VIA1, DROPS["PG"], tops["PG"])
    box(top, METAL2, DROPS["PG"] - TRACK / 2, tops["PG"] - TRACK / 2, DROPS["PG"] + TRACK / 2, tops["PG"] + TRACK / 2)
    for net, x in DROPS.items():
        via(top, VIA2, x, tops[net])
        box(top, METAL3, x - EDGE_PAD / 2, EDGE_BOTTOM, x + EDGE_PAD / 2, tops[net] + TRACK / 2)
        label(top, net, x, EDGE_BOTTOM + EDGE_PAD / 2, METAL3_TEXT)

    # other port labels on Metal1
    for centre, net in mirror_pins["columns"]:
        if net in ("VA", "VB") and net not in places:
            label(top, net, centre + mirror_origin[0], mirror_origin[1] + MIRROR_WIDTH / 2)
            places[net] = (centre, MIRROR_WIDTH / 2)
    for net in ("TRIM1", "TRIM0"):
        x, y = trim_pins[net]
        label(top, net, x + trim_origin[0], y + trim_origin[1])
    x, y = stack_pins["N2"][0]
    label(top, "N2", x + stack_origin[0], y + stack_origin[1])

    counts = {
        "sg13_lv_nmos": sum(STACK_GATES for name in STACK_COLUMN if name != "dummy")
        + sum(1 for device in TRIM_DEVICES.values() if device[0] == "sg13_lv_nmos"),
        "sg13_lv_pmos fingers": sum(1 for island in MIRROR_ROW for gate in island[1::2] if gate != "dummy")
        + sum(1 for device in TRIM_DEVICES.values() if device[0] == "sg13_lv_pmos"),
        "rppd": sum(1 for name in UNIT_ORDER if name != "dummy"),
        "cap_cmim": 1,
        "dummy stack strips": STACK_COLUMN.count("dummy"),
        "dummy mirror fingers": sum(1 for island in MIRROR_ROW for gate in island[1::2] if gate == "dummy"),
        "dummy rppd units": UNIT_ORDER.count("dummy"),
    }
    return library, counts


def main():
    run(draw, "pv_core", "Draw the Powvane core.")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Draws the Powvane error amplifier."""

import gdstk

from devices import (ACTIV, CONT, CUT, CUT_IN_ACTIV, CUT_TO_GATE, END, GATE_OVERHANG, GATPOLY, INNER, METAL1, METAL2,
                     METAL2_TEXT, NWELL, PSD, STRAP, TIE_WIDTH, VIA1, WIRE, box, contact_row, finger_row, label, run,
                     tap, tie_ring, via)

ISLAND_SPACE = 0.6
STRAP_GAP = 0.4
STRAP_HEIGHT = 0.4
REACH = STRAP_GAP + STRAP_HEIGHT
TRACK_PITCH = 0.7
RING_GAP = 0.45
WELL_MARGIN = 0.31
PAD = 0.8
SUPPLY_PAD = 2.0

# Input pair, top row first, as islands of diffusion net, finger, diffusion net... A is a finger
# of XPAIR_P on INP, B one of XPAIR_N on INN, SP and SN the split fingers. The bottom row is the
# top row turned by 180 degrees with A and B swapped, so both sides share one centroid, and
# INP's gate straps and wiring are INN's turned.
PAIR_WIDTH = 5.0
PAIR_LENGTH = 3.0
PAIR_ROWS = [
    [["common", "dummy", "common"],
     ["fold_p", "A", "common", "B", "fold_n", "B", "common", "A", "fold_p"],
     ["common", "SP", "sink_gate"],
     ["fold_p", "A", "common", "B", "fold_n", "B", "common", "A", "fold_p"],
     ["common", "dummy", "common"]],
    [["common", "dummy", "common"],
     ["fold_n", "B", "common", "A", "fold_p", "A", "common", "B", "fold_n"],
     ["sink_gate", "SN", "common"],
     ["fold_n", "B", "common", "A", "fold_p", "A", "common", "B", "fold_n"],
     ["common", "dummy", "common"]],
]
PAIR_FINGERS = {"A": "XPAIR_P", "B": "XPAIR_N", "SP": "XSPLIT_P", "SN": "XSPLIT_N"}
PAIR_GATES = {"A": "INP", "B": "INN", "SP": "INP", "SN": "INN"}

# Metal2 tracks over each pair row, as height above the row's lower edge
PAIR_TRACKS = [
    {"sink_gate": 0.75, "fold_n": 1.9, "fold_p": 3.1, "common": 4.25},
    {"common": 0.75, "fold_n": 1.9, "fold_p": 3.1, "sink_gate": 4.25},
]

# folding sinks and sink diodes, as stacks of three fingers from the folding node to VSS
SINK_WIDTH = 1.5
SINK_LENGTH = 10.0
SINK_PITCH = SINK_WIDTH + 2 * STRAP_GAP + STRAP_HEIGHT
STACKS = {
    "P": ["fold_p", "P1", "sink_p1", "P2", "sink_p2", "P3", "VSS"],
    "N": ["fold_n", "N1", "sink_n1", "N2", "sink_n2", "N3", "VSS"],
    "D": ["sink_gate", "D1", "sink_diode1", "D2", "sink_diode2", "D3", "VSS"],
}
SINK_FINGERS = {"P1": "XSINK_P1", "P2": "XSINK_P2", "P3": "XSINK_P3", "N1": "XSINK_N1", "N2": "XSINK_N2",
                "N3": "XSINK_N3", "D1": "XDIODE_SINK1", "D2": "XDIODE_SINK2", "D3": "XDIODE_SINK3"}

# Rows of stacks, top row first. Every other stack is turned, so that neighbours share VSS or
# their top net, and a dummy on its own island ends each row. The four upper rows are alike, so
# each diffusion column carries one net from row to row.
SINK_ROWS = [
    ["dummy", "P", "N", "N", "P", "dummy"],
    ["dummy", "P", "N", "N", "P", "dummy"],
    ["dummy", "P", "N", "N", "P", "dummy"],
    ["dummy", "P", "N", "N", "P", "dummy"],
    ["dummy", "P", "D", "D", "N", "dummy"],
]

# Metal2 tracks over sink rows, by row from the top and height above its lower edge, then above the rows
SINK_ROW_TRACKS = {0: {"sink_p1": 0.375, "sink_p2": 1.125}, 1: {"sink_n1": 0.375, "sink_n2": 1.125},
                   4: {"sink_diode2": 0.375, "sink_diode1": 1.125}}
SINK_TOP_TRACKS = ["fold_p", "fold_n", "sink_gate"]

# tail, booster legs and mirror load in one n-well on VDD, the tail in two rows alike about the PG strap
TAIL_WIDTH = 2.0
TAIL_LENGTH = 10.0
TAIL_ROW = [["VDD", "T", "common", "T", "VDD", "T", "common", "T", "VDD", "T",
             "common", "T", "VDD", "T", "common", "T", "VDD", "T", "common"]]
LOAD_WIDTH = 1.0
LOAD_LENGTH = 10.0
LOAD_ROW = [["VDD", "dummy", "VDD"],
            ["boost_p", "GP", "VDD", "GN", "boost_n"],
            ["mirror", "LP", "VDD", "LN", "OUT"],
            ["VDD", "dummy", "VDD"]]
LOAD_FINGERS = {"GP": "XBOOST_LEG_P", "GN": "XBOOST_LEG_N", "LP": "XLOAD_P", "LN": "XLOAD_N"}

# cascodes and their boosters
CASCODE_WIDTH = 4.0
CASCODE_LENGTH = 2.0
CASCODE_ROW = [["VSS", "dummy", "VSS"], ["mirror", "CP", "fold_p"], ["fold_n", "CN", "OUT"], ["VSS", "dummy", "VSS"]]
CASCODE_FINGERS = {"CP": "XCASCODE_P", "CN": "XCASCODE_N"}
BOOSTER_WIDTH = 0.25
BOOSTER_LENGTH = 10.0
BOOSTER_SPACE = 0.25
BOOSTERS = {"BN": ("boost_n", "fold_n"), "BP": ("boost_p", "fold_p")}

# block outline, tracks between the substrate ring and the VDD well, and wires down beside the pair
WIDTH = 180.0
IMPLANT = 0.03
VSS_LEFT = 0.2
CHANNEL = ["boost_n", "boost_p", "mirror", "OUT"]
DROPS = ["common", "fold_p", "fold_n", "sink_gate"]
PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "PG"]


def wire(cell, layer, x1, y1, x2, y2, width=WIRE):
    """Draw a straight wire between two points, reaching half its width beyond each."""
    half = width / 2
    box(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def hop(cell, x, low, high):
    """Cross a tie strip on Metal2 between two Metal1 wire ends."""
    via(cell, VIA1, x, low)
    via(cell, VIA1, x, high)
    wire(cell, METAL2, x, low, x, high)


def poly_bar(cell, left, right, middle):
    """Join gate fingers by a poly bar with a contact row and Metal1 along it."""
    box(cell, GATPOLY, left, middle - STRAP_HEIGHT / 2, right, middle + STRAP_HEIGHT / 2)
    contact_row(cell, middle, left, right)
    box(cell, METAL1, left, middle - WIRE / 2, right, middle + WIRE / 2)


def dummy_pad(cell, finger, edge, level):
    """Tie a dummy finger's gate to its own two diffusions by a contact row at level, beyond the strip's edge."""
    left, right, _ = finger
    columns = (left - CUT / 2 - CUT_TO_GATE, right + CUT / 2 + CUT_TO_GATE)
    contact_row(cell, level, left, right)
    box(cell, METAL1, columns[0] - STRAP / 2, level - WIRE / 2, columns[1] + STRAP / 2, level + WIRE / 2)
    for x in columns:
        box(cell, METAL1, x - STRAP / 2, min(edge, level), x + STRAP / 2, max(edge, level))


def island_row(cell, left, bottom, width, length, islands, reach):
    """Draw a row of diffusion islands, each given as net, finger, net...

    reach gives each finger's poly below and above the strip from its place in the row and its name.
    Return the diffusion columns as (x, net), the fingers as (left, right, name) and the right edge.
    """
    columns, fingers = [], []
    x = left
    for island in islands:
        names = island[1::2]
        extents = [reach(len(fingers) + index, name) for index, name in enumerate(names)]
        centres, gates, right = finger_row(cell, x, bottom, width, length, len(names), strap_inset=0, extents=extents)
        columns += list(zip(centres, island[0::2]))
        fingers += [(gate_left, gate_right, name) for (gate_left, gate_right), name in zip(gates, names)]
        x = right + ISLAND_SPACE
    return columns, fingers, x - ISLAND_SPACE


def row_width(islands, length):
    fingers = [len(island) // 2 for island in islands]
    return sum(2 * END + count * length + (count - 1) * INNER for count in fingers) + (len(islands) - 1) * ISLAND_SPACE


def pair_reach(index, name):
    """INP fingers reach down to their strap and INN fingers up, the left dummy up and the right one down."""
    if name == "dummy":
        return (GATE_OVERHANG, REACH) if index == 0 else (REACH, GATE_OVERHANG)
    return (REACH, GATE_OVERHANG) if PAIR_GATES[name] == "INP" else (GATE_OVERHANG, REACH)


def pair_block(cell, left, bottom):
    """Draw the input pair and its split fingers in a well tie ring, from the lower left corner of its n-well."""
    x_inp = left + WELL_MARGIN + TIE_WIDTH + RING_GAP + WIRE / 2
    content_bottom = bottom + WELL_MARGIN + TIE_WIDTH + RING_GAP
    lower_row = content_bottom + REACH
    upper_row = lower_row + PAIR_WIDTH + 2 * REACH + 0.3
    content_top = upper_row + PAIR_WIDTH + REACH
    pins = {"tracks": {}}

    for row, bottom_edge in ((0, upper_row), (1, lower_row)):
        top_edge = bottom_edge + PAIR_WIDTH
        columns, fingers, right = island_row(cell, x_inp + 0.5, bottom_edge, PAIR_WIDTH, PAIR_LENGTH,
                                             PAIR_ROWS[row], pair_reach)
        x_inn = right + 0.5
        below = bottom_edge - STRAP_GAP - STRAP_HEIGHT / 2
        above = top_edge + STRAP_GAP + STRAP_HEIGHT / 2

        # run INP straps left, INN straps right
        inp = [finger for finger in fingers if PAIR_GATES.get(finger[2]) == "INP"]
        inn = [finger for finger in fingers if PAIR_GATES.get(finger[2]) == "INN"]
        poly_bar(cell, x_inp - WIRE / 2, inp[-1][1], below)
        poly_bar(cell, inn[0][0], x_inn + WIRE / 2, above)

        # tie dummies to common
        dummy_pad(cell, fingers[0], top_edge, above)
        dummy_pad(cell, fingers[-1], bottom_edge, below)

        # join diffusions to their tracks
        for x, net in columns:
            via(cell, VIA1, x, bottom_edge + PAIR_TRACKS[row][net])
        for net, height in PAIR_TRACKS[row].items():
            pins["tracks"].setdefault(net, []).append(bottom_edge + height)

    # join each input's straps
    for x in (x_inp, x_inn):
        box(cell, METAL1, x - WIRE / 2, content_bottom, x + WIRE / 2, content_top)
        via(cell, VIA1, x, content_top - WIRE / 2)
    box(cell, PSD, x_inp - 0.3, content_bottom - 0.1, x_inn + 0.3, content_top + 0.1)

    # draw the well and its tie ring
    ring_left = x_inp - WIRE / 2 - RING_GAP - TIE_WIDTH
    ring_right = x_inn + WIRE / 2 + RING_GAP
    tie_ring(cell, ring_left, ring_right, content_bottom - RING_GAP - TIE_WIDTH, content_top + RING_GAP, p_type=False)
    top = content_top + RING_GAP + TIE_WIDTH + WELL_MARGIN
    right = ring_right + TIE_WIDTH + WELL_MARGIN
    box(cell, NWELL, left, bottom, right, top)
    for y in pins["tracks"]["common"]:
        via(cell, VIA1, ring_right + TIE_WIDTH / 2, y)

    pins.update({"INP": (x_inp, content_top - WIRE / 2), "INN": (x_inn, content_top - WIRE / 2),
                 "track_left": x_inp - WIRE / 2 - 0.2, "ring_right": ring_right + TIE_WIDTH, "right": right, "top": top})
    return pins


def stack_islands(row):
    """Expand a row of stacks into its islands: a dummy at each end and the stacks on one strip."""
    strip = []
    for index, name in enumerate(row[1:-1]):
        stack = STACKS[name] if index % 2 == 0 else STACKS[name][::-1]
        if strip and strip[-1] != stack[0]:
            raise ValueError(f"{name} shares no diffusion with its left neighbour in {row}")
        strip += stack[1:] if strip else stack
    dummy = ["VSS", "dummy", "VSS"]
    return [dummy, strip, dummy]


def sink_array(cell, left, bottom, floor):
    """Draw the sink rows from the lower left corner of the bottom row, with their columns and tracks.

    floor is the upper edge of the substrate ring's lower strip, which the VSS columns reach. Return the
    height of each track above the rows, the x of every tap on it, the right edge and the ring's upper strip.
    """
    rows = []
    for level, stacks in enumerate(reversed(SINK_ROWS)):
        bottom_edge = bottom + level * SINK_PITCH
        top_edge = bottom_edge + SINK_WIDTH
        columns, fingers, right = island_row(cell, left, bottom_edge, SINK_WIDTH, SINK_LENGTH, stack_islands(stacks),
                                             lambda index, name: (GATE_OVERHANG, REACH))

        # strap gates, tie dummies to VSS
        strap = top_edge + STRAP_GAP + STRAP_HEIGHT / 2
        box(cell, GATPOLY, fingers[1][0], strap - STRAP_HEIGHT / 2, fingers[-2][1], strap + STRAP_HEIGHT / 2)
        for finger in (fingers[0], fingers[-1]):
            dummy_pad(cell, finger, top_edge, strap)
        rows.append((bottom_edge, columns, fingers, strap))

    top_level = len(rows) - 1
    above = rows[-1][3] + STRAP_HEIGHT / 2 + 0.5
    tracks = {net: above + index * TRACK_PITCH for index, net in enumerate(SINK_TOP_TRACKS)}
    row_tracks = {net: rows[top_level - index][0] + height
                  for index, heights in SINK_ROW_TRACKS.items() for net, height in heights.items()}
    taps = {net: [] for net in list(tracks) + list(row_tracks)}
    ceiling = max(tracks.values()) + 1.0
    jog = bottom - 0.5

    # strap each column's runs of rows
    for column, (x, _) in enumerate(rows[0][1]):
        nets = [columns[column][1] for _, columns, _, _ in rows]
        start = 0
        while start < len(nets):
            net = nets[start]
            end = start
            while end < top_level and nets[end + 1] == net:
                end += 1
            low, high = rows[start][0], rows[end][0] + SINK_WIDTH
            if net == "VSS":
                box(cell, METAL1, x - STRAP / 2, floor if start == 0 else low, x + STRAP / 2,
                    ceiling if end == top_level else high)
            elif net in row_tracks and low < row_tracks[net] < high:
                box(cell, METAL1, x - STRAP / 2, low, x + STRAP / 2, high)
                via(cell, VIA1, x, row_tracks[net])
                taps[net].append(x)
            elif net in tracks and end == top_level:
                box(cell, METAL1, x - STRAP / 2, low, x + STRAP / 2, tracks[net] + WIRE / 2)
                via(cell, VIA1, x, tracks[net])
                taps[net].append(x)
            else:
                # Take a bottom-row net that its column can't carry up under the row and over the gate on its left.
                if start != 0:
                    raise ValueError(f"sink column {column} has {net} with no way to its track")
                gate = max(finger for finger in rows[0][2] if finger[1] < x)
                middle = (gate[0] + gate[1]) / 2
                target = row_tracks.get(net, tracks.get(net))
                box(cell, METAL1, x - STRAP / 2, jog, x + STRAP / 2, high)
                wire(cell, METAL1, middle, jog, x, jog)
                wire(cell, METAL1, middle, jog, middle, target)
                via(cell, VIA1, middle, target)
                taps[net].append(middle)
                if net == "sink_gate":
                    for _, _, _, strap in rows:
                        box(cell, CONT, middle - CUT / 2, strap - CUT / 2, middle + CUT / 2, strap + CUT / 2)
            start = end + 1

    # join columns over the rows
    for net, y in row_tracks.items():
        wire(cell, METAL2, min(taps[net]), y, max(taps[net]), y)
    return {"tracks": tracks, "taps": {net: taps[net] for net in tracks}, "right": right, "ceiling": ceiling}


def booster(cell, left, bottom):
    """Draw one booster, two narrow gates in series on one strip with a contact pad at each end.

    Return the x of both pads and the middle of the poly bar that joins the gates.
    """
    pad = CUT + 2 * CUT_IN_ACTIV
    centre = bottom + BOOSTER_WIDTH / 2
    first = left + pad + 0.07
    second = first + BOOSTER_LENGTH + BOOSTER_SPACE
    right = second + BOOSTER_LENGTH + 0.07 + pad
    box(cell, ACTIV, left, bottom, right, bottom + BOOSTER_WIDTH)

    # The strip is narrower than a contact, so each end widens into a pad 0.07 um clear of the gate.
    ends = (left + pad / 2, right - pad / 2)
    for x in ends:
        box(cell, ACTIV, x - pad / 2, centre - pad / 2, x + pad / 2, centre + pad / 2)
        box(cell, CONT, x - CUT / 2, centre - CUT / 2, x + CUT / 2, centre + CUT / 2)
        box(cell, METAL1, x - WIRE / 2, centre - 0.2, x + WIRE / 2, centre + 0.2)
    for gate in (first, second):
        box(cell, GATPOLY, gate, bottom - GATE_OVERHANG, gate + BOOSTER_LENGTH, bottom + BOOSTER_WIDTH + REACH)
    middle = first + BOOSTER_LENGTH + BOOSTER_SPACE / 2
    bar = bottom + BOOSTER_WIDTH + STRAP_GAP + STRAP_HEIGHT / 2
    poly_bar(cell, middle - 0.6, middle + 0.6, bar)
    return ends, (middle, bar)


def cascode_block(cell, left, right, floor, ring, tracks, entry):
    """Draw the cascodes over their boosters between left and right, above floor and below the fold tracks.

    The boosters' sources go to the ring at x = ring, and the nets that come from the VDD well rise to
    height entry. Return the x of each net's rise and of each tap on a fold track.
    """
    rises = {"boost_n": left + 1.2, "boost_p": left + 1.9}
    taps = {"fold_p": [], "fold_n": []}

    # draw boosters, BN above BP
    pads = {}
    for name, (x, y) in {"BN": (left + 0.2, floor + 5.2), "BP": (left + 2.7, floor + 2.2)}.items():
        drain, gate = BOOSTERS[name]
        (drain_x, source_x), (middle, bar) = booster(cell, x, y)
        centre = y + BOOSTER_WIDTH / 2
        wire(cell, METAL1, rises[drain], centre, drain_x, centre)
        wire(cell, METAL1, source_x, centre, ring + TIE_WIDTH / 2, centre)
        wire(cell, METAL1, middle, bar, middle, tracks[gate])
        via(cell, VIA1, middle, tracks[gate])
        taps[gate].append(middle)
        pads[drain] = centre
    for net, x in rises.items():
        wire(cell, METAL1, x, pads[net], x, entry)

    # draw the cascode row
    bottom = floor + 8.7
    top = bottom + CASCODE_WIDTH
    columns, fingers, _ = island_row(cell, right - row_width(CASCODE_ROW, CASCODE_LENGTH), bottom, CASCODE_WIDTH, CASCODE_LENGTH, CASCODE_ROW,
                                     lambda index, name: (GATE_OVERHANG, REACH) if name == "dummy"
                                     else (REACH, GATE_OVERHANG))
    level = bottom - STRAP_GAP - STRAP_HEIGHT / 2
    for (gate_left, gate_right, name), net, y in zip(fingers[1:3], ("boost_p", "boost_n"), (level, level - 0.7)):
        middle = (gate_left + gate_right) / 2
        contact_row(cell, level, gate_left, gate_right)
        box(cell, METAL1, gate_left, level - WIRE / 2, gate_right, level + WIRE / 2)
        wire(cell, METAL1, middle, level, middle, y)
        via(cell, VIA1, middle, y)
        via(cell, VIA1, rises[net], y)
        wire(cell, METAL2, rises[net], y, middle, y)
    for finger in (fingers[0], fingers[-1]):
        dummy_pad(cell, finger, top, top + STRAP_GAP + STRAP_HEIGHT / 2)

    # join drains, sources and dummies
    jumper = bottom + CASCODE_WIDTH / 2
    dummies = [x for x, net in columns if net == "VSS"]
    for x, net in columns:
        if net in taps:
            wire(cell, METAL1, x, top, x, tracks[net])
            via(cell, VIA1, x, tracks[net])
            taps[net].append(x)
        elif net != "VSS":
            wire(cell, METAL1, x, top, x, entry)
            rises[net] = x
        else:
            via(cell, VIA1, x, jumper)
    wire(cell, METAL2, dummies[0], jumper, dummies[-1], jumper)
    wire(cell, METAL1, dummies[-1], jumper, ring + TIE_WIDTH / 2, jumper)
    return {"rises": rises, "taps": taps}


def supply_well(cell, left, right, bottom, channel):
    """Draw the tail, the booster legs and the mirror load in one n-well on VDD, from its lower edge.

    The load row's drains go down to their tracks in channel. Return the pins.
    """
    levels = well_levels(bottom)
    load_bottom, load_strap, lower, upper = levels["load"], levels["load_strap"], levels["lower"], levels["upper"]
    load_top = load_bottom + LOAD_WIDTH
    pg_strap, tie_bottom, top = levels["pg_strap"], levels["tie"], levels["top"]
    tie_left = right - WELL_MARGIN - TIE_WIDTH
    tie_x = tie_left + TIE_WIDTH / 2
    common_x = left + 0.1
    pins = {"common": [], "top": top, "tie": tie_bottom + TIE_WIDTH / 2}

    # draw the tail rows
    for y, reach in ((upper, (REACH, GATE_OVERHANG)), (lower, (GATE_OVERHANG, REACH))):
        columns, fingers, tail_right = island_row(cell, left + 0.6, y, TAIL_WIDTH, TAIL_LENGTH, TAIL_ROW,
                                                  lambda index, name: reach)
        common = y + TAIL_WIDTH / 2 if y == upper else y + TAIL_WIDTH / 4
        supply = y + 3 * TAIL_WIDTH / 4
        for x, net in columns:
            if net == "common":
                via(cell, VIA1, x, common)
            elif y == upper:
                box(cell, METAL1, x - STRAP / 2, y + TAIL_WIDTH, x + STRAP / 2, tie_bottom + 0.1)
            else:
                via(cell, VIA1, x, supply)
        wire(cell, METAL2, common_x, common, max(x for x, net in columns if net == "common"), common)
        pins["common"].append(common)
        if y == lower:
            wire(cell, METAL2, min(x for x, net in columns if net == "VDD"), supply, tie_x, supply)
            via(cell, VIA1, tie_x, supply)
            lower_fingers = fingers
        else:
            pins["PG"] = ((fingers[0][0] + fingers[0][1]) / 2, upper + TAIL_WIDTH + STRAP_GAP)
    poly_bar(cell, lower_fingers[0][0], lower_fingers[-1][1], pg_strap)
    x, y = pins["PG"]
    wire(cell, METAL1, x, pg_strap, x, y)
    via(cell, VIA1, x, y)
    wire(cell, METAL1, common_x, min(pins["common"]), common_x, tie_bottom - 0.4)
    for y in pins["common"]:
        via(cell, VIA1, common_x, y)
    pins["join"] = (common_x, tie_bottom - 0.4)
    via(cell, VIA1, *pins["join"])

    # draw legs and load, right-aligned
    load_left = tie_left - 0.6 - row_width(LOAD_ROW, LOAD_LENGTH)
    columns, fingers, load_right = island_row(cell, load_left, load_bottom, LOAD_WIDTH, LOAD_LENGTH, LOAD_ROW,
                                              lambda index, name: (GATE_OVERHANG, REACH))
    gates = {name: (gate_left, gate_right) for gate_left, gate_right, name in fingers}
    poly_bar(cell, gates["GP"][0], gates["GN"][1], load_strap)
    mirror_x = min(x for x, net in columns if net == "mirror")
    poly_bar(cell, gates["LP"][0], gates["LN"][1], load_strap)
    box(cell, METAL1, mirror_x - STRAP / 2, load_top, gates["LP"][0], load_strap + WIRE / 2)
    for finger in (fingers[0], fingers[-1]):
        dummy_pad(cell, finger, load_top, load_strap)

    # join the legs' gates to PG
    leg = next((gate_left + gate_right) / 2 for gate_left, gate_right, _ in lower_fingers
               if gates["GP"][0] + 0.5 < (gate_left + gate_right) / 2 < gates["GN"][1] - 0.5)
    wire(cell, METAL1, leg, load_strap, leg, pg_strap)

    # join sources and drains
    middle = load_bottom + LOAD_WIDTH / 2
    pins["drains"] = {}
    for x, net in columns:
        if net == "VDD":
            via(cell, VIA1, x, middle)
        else:
            wire(cell, METAL1, x, load_bottom, x, channel[net])
            via(cell, VIA1, x, channel[net])
            pins["drains"][net] = x
    wire(cell, METAL2, columns[0][0], middle, tie_x, middle)
    via(cell, VIA1, tie_x, middle)

    # add implant, ties and well
    box(cell, PSD, left + 0.3, lower - 0.3, tail_right + 0.3, upper + TAIL_WIDTH + 0.3)
    box(cell, PSD, load_left - 0.3, load_bottom - 0.3, load_right + 0.3, lower - 0.3)
    tap(cell, left + WELL_MARGIN, tie_bottom, right - WELL_MARGIN, tie_bottom + TIE_WIDTH, p_type=False)
    tap(cell, tie_left, load_bottom - 0.3, tie_left + TIE_WIDTH, tie_bottom, p_type=False)
    box(cell, NWELL, left, bottom, right, top)
    return pins


def well_levels(bottom):
    """Heights in the VDD well: load row, tail rows, PG strap, tie and top."""
    levels = {"load": bottom + 0.6}
    levels["load_strap"] = levels["load"] + LOAD_WIDTH + STRAP_GAP + STRAP_HEIGHT / 2
    levels["lower"] = levels["load"] + LOAD_WIDTH + REACH + 0.4
    levels["pg_strap"] = levels["lower"] + TAIL_WIDTH + STRAP_GAP + STRAP_HEIGHT / 2
    levels["upper"] = levels["lower"] + TAIL_WIDTH + 2 * REACH - STRAP_HEIGHT
    levels["tie"] = levels["upper"] + TAIL_WIDTH + REACH
    levels["top"] = levels["tie"] + TIE_WIDTH + WELL_MARGIN
    return levels


def pad(cell, net, x, top, width=PAD):
    """Draw a port's Metal2 pad on the top edge with its label."""
    box(cell, METAL2, x - width / 2, top - PAD, x + width / 2, top)
    label(cell, net, x, top - PAD / 2, METAL2_TEXT)


def draw():
    """Place the sinks and cascodes in their substrate ring, the pair and the VDD well above, and join them."""
    library = gdstk.Library("pv_amp")
    cell = library.new_cell("pv_amp")

    # Draw the sinks at the left and the cascodes at the right in one substrate ring, inset by the
    # ring's implant beyond its active, so that the block starts at zero.
    floor = IMPLANT + TIE_WIDTH
    sinks = sink_array(cell, floor + 0.5, floor + 0.97, floor)
    ring_top = sinks["ceiling"]
    ring_right = WIDTH - IMPLANT - TIE_WIDTH
    tie_ring(cell, IMPLANT, ring_right, IMPLANT, ring_top, p_type=True)
    entry_low = ring_top - 0.45
    entry_high = ring_top + TIE_WIDTH + 0.45
    cascodes = cascode_block(cell, sinks["right"] + 0.6, ring_right - 0.42, floor, ring_right, sinks["tracks"],
                             entry_low)

    # place the pair and the VDD well
    pair = pair_block(cell, VSS_LEFT + SUPPLY_PAD + 0.4, ring_top + TIE_WIDTH + 0.27)
    drops = {net: pair["ring_right"] + RING_GAP + index * TRACK_PITCH for index, net in enumerate(DROPS)}
    channel = {net: entry_high + 0.72 + index * TRACK_PITCH for index, net in enumerate(CHANNEL)}
    well_left = max(drops.values()) + 0.6
    well_bottom = max(max(channel.values()) + 0.5, pair["top"] - well_levels(0)["top"])
    out_x = WIDTH - 0.45
    well = supply_well(cell, well_left, out_x - 0.65, well_bottom, channel)
    top = max(pair["top"], well["top"])

    # drop the pair's nets to the sinks
    for net, x in drops.items():
        for y in pair["tracks"][net]:
            wire(cell, METAL2, pair["track_left"], y, x, y)
            via(cell, VIA1, x, y)
        if net == "common":
            y = well["join"][1]
            wire(cell, METAL1, x, min(pair["tracks"][net]), x, y)
            wire(cell, METAL2, x, y, well["join"][0], y)
            via(cell, VIA1, x, y)
            continue
        wire(cell, METAL1, x, max(pair["tracks"][net]), x, entry_high)
        hop(cell, x, entry_low, entry_high)
        wire(cell, METAL1, x, entry_low, x, sinks["tracks"][net])
        via(cell, VIA1, x, sinks["tracks"][net])
        sinks["taps"][net].append(x)
    for net, y in sinks["tracks"].items():
        xs = sinks["taps"][net] + cascodes["taps"].get(net, [])
        wire(cell, METAL2, min(xs), y, max(xs), y)

    # route the load row's drains, OUT on up the right edge
    for net, y in channel.items():
        x = cascodes["rises"][net]
        xs = [well["drains"][net], x] + ([out_x] if net == "OUT" else [])
        wire(cell, METAL2, min(xs), y, max(xs), y)
        via(cell, VIA1, x, y)
        wire(cell, METAL1, x, y, x, entry_high)
        hop(cell, x, entry_low, entry_high)
    via(cell, VIA1, out_x, channel["OUT"])
    wire(cell, METAL1, out_x, channel["OUT"], out_x, top - PAD / 2)
    via(cell, VIA1, out_x, top - PAD / 2)
    pad(cell, "OUT", WIDTH - PAD / 2, top)

    # take the inputs up
    for net in ("INP", "INN"):
        x, y = pair[net]
        wire(cell, METAL2, x, y, x, top - PAD / 2)
        pad(cell, net, x, top)

    # bring PG and the supplies to pads
    x, y = well["PG"]
    box(cell, METAL2, x - PAD / 2, y - WIRE / 2, x + PAD / 2, top)
    pad(cell, "PG", x, top)
    x = (well_left + out_x) / 2
    box(cell, METAL2, x - SUPPLY_PAD / 2, well["tie"] - 0.3, x + SUPPLY_PAD / 2, top)
    for offset in (-0.6, 0, 0.6):
        via(cell, VIA1, x + offset, well["tie"])
    pad(cell, "VDD", x, top, SUPPLY_PAD)
    x = VSS_LEFT + SUPPLY_PAD / 2
    box(cell, METAL2, x - SUPPLY_PAD / 2, ring_top + 0.1, x + SUPPLY_PAD / 2, top)
    for offset in (-0.6, 0, 0.6):
        via(cell, VIA1, x + offset, ring_top + TIE_WIDTH / 2)
    pad(cell, "VSS", x, top, SUPPLY_PAD)

    counts = finger_counts()
    return library, counts


def finger_counts():
    """Count the drawn fingers of each device and the dummies."""
    counts = {}
    names = [name for row in PAIR_ROWS for island in row for name in island[1::2]]
    names += [finger for row in SINK_ROWS for stack in row[1:-1] for finger in STACKS[stack][1::2]]
    names += [name for row in SINK_ROWS for name in row if name == "dummy"]
    names += ["XTAIL"] * 2 * len(TAIL_ROW[0][1::2])
    names += [name for island in LOAD_ROW for name in island[1::2]]
    names += [name for island in CASCODE_ROW for name in island[1::2]]
    names += ["XBOOST_P1", "XBOOST_P2", "XBOOST_N1", "XBOOST_N2"]
    devices = {**PAIR_FINGERS, **SINK_FINGERS, **LOAD_FINGERS, **CASCODE_FINGERS}
    for name in names:
        key = "dummy fingers" if name == "dummy" else devices.get(name, name)
        counts[key] = counts.get(key, 0) + 1
    return counts


def main():
    run(draw, "pv_amp", "Draw the Powvane error amplifier.")


if __name__ == "__main__":
    main()

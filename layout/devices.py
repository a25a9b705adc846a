"""Device primitives of the Powvane layouts."""

import argparse
import pathlib

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent

# layers of the kit, as its PCells draw them
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
SALBLOCK = (28, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
MIM = (36, 0)
THICKGATEOX = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
HEATRES = (52, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
EXTBLOCK = (111, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
POLYRES = (128, 0)
VMIM = (129, 0)
PR_BOUNDARY = (189, 4)

GRID = 0.005

# contacts, vias and wires
CUT = 0.16
CUT_PITCH = 0.36
CUT_IN_ACTIV = 0.07
CUT_TO_GATE = 0.11
VIA = 0.19
WIRE = 0.3
TRACK = 0.4
STRAP = 0.26
GATE_OVERHANG = 0.18
TIE_WIDTH = 0.78

# diffusion end beyond a gate, to the far side of its contact column
END = CUT_IN_ACTIV + CUT + CUT_TO_GATE

# space between two gates that share a contacted diffusion
INNER = 2 * CUT_TO_GATE + CUT


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, left, bottom, right, top):
    cell.add(gdstk.rectangle((snap(left), snap(bottom)), (snap(right), snap(top)),
                             layer=layer[0], datatype=layer[1]))


def cut_count(length):
    return int((length - 2 * CUT_IN_ACTIV - CUT) / CUT_PITCH + 1e-9) + 1


def contact_column(cell, centre, bottom, top):
    count = cut_count(top - bottom)
    start = (bottom + top - (count - 1) * CUT_PITCH - CUT) / 2
    for index in range(count):
        y = start + index * CUT_PITCH
        box(cell, CONT, centre - CUT / 2, y, centre + CUT / 2, y + CUT)


def contact_row(cell, centre, left, right):
    count = cut_count(right - left)
    start = (left + right - (count - 1) * CUT_PITCH - CUT) / 2
    for index in range(count):
        x = start + index * CUT_PITCH
        box(cell, CONT, x, centre - CUT / 2, x + CUT, centre + CUT / 2)


def via(cell, layer, x, y):
    box(cell, layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def label(cell, text, x, y, layer=METAL1_TEXT):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


def tap(cell, left, bottom, right, top, p_type):
    """Draw one tie strip, a substrate tie when p_type is set, else a well tie."""
    box(cell, ACTIV, left, bottom, right, top)
    if p_type:
        box(cell, PSD, left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)
    box(cell, METAL1, left, bottom, right, top)
    if right - left > top - bottom:
        contact_row(cell, (bottom + top) / 2, left + 0.3, right - 0.3)
    else:
        contact_column(cell, (left + right) / 2, bottom + 0.3, top - 0.3)


def tie_ring(cell, left, right, bottom, top, p_type):
    """Draw a ring of four tie strips whose lower left corners are at left or right and bottom or top."""
    tap(cell, left, bottom, left + TIE_WIDTH, top + TIE_WIDTH, p_type)
    tap(cell, right, bottom, right + TIE_WIDTH, top + TIE_WIDTH, p_type)
    tap(cell, left + TIE_WIDTH, bottom, right, bottom + TIE_WIDTH, p_type)
    tap(cell, left + TIE_WIDTH, top, right, top + TIE_WIDTH, p_type)


def finger_row(cell, left, bottom, width, length, fingers, strap_inset=None, extents=None):
    """Draw one active strip with a gate finger per entry of fingers and a contacted diffusion between.

    extents gives each finger's poly below and above the strip, by default the overhang on both sides.
    The Metal1 straps stop 0.09 um inside the strip, or less where the end contacts come closer
    than 0.14 um to its ends, so that they keep the 0.05 um endcap of M1.c1.
    Return the x of every diffusion, the (left, right) of every finger and the strip's right edge.
    """
    if strap_inset is None:
        first_cut = (width - (cut_count(width) - 1) * CUT_PITCH - CUT) / 2
        strap_inset = max(0.0, min(0.09, first_cut - 0.05))
    right = left + 2 * END + fingers * length + (fingers - 1) * INNER
    box(cell, ACTIV, left, bottom, right, bottom + width)
    centre = left + CUT_IN_ACTIV + CUT / 2
    diffusions, gates = [], []
    for index in range(fingers + 1):
        diffusions.append(centre)
        contact_column(cell, centre, bottom, bottom + width)
        box(cell, METAL1, centre - STRAP / 2, bottom + strap_inset, centre + STRAP / 2, bottom + width - strap_inset)
        if index == fingers:
            break
        gate = centre + CUT / 2 + CUT_TO_GATE
        below, above = extents[index] if extents else (GATE_OVERHANG, GATE_OVERHANG)
        box(cell, GATPOLY, gate, bottom - below, gate + length, bottom + width + above)
        gates.append((gate, gate + length))
        centre = gate + length + CUT_TO_GATE + CUT / 2
    return diffusions, gates, right


def gate_strap(cell, left, right, bottom, top):
    """Join gate fingers by a poly bar from bottom to top with a contact row and Metal1 along it."""
    box(cell, GATPOLY, left, bottom, right, top)
    contact_row(cell, (bottom + top) / 2, left + 0.2, right - 0.2)
    box(cell, METAL1, left + 0.1, bottom + 0.05, right - 0.1, top - 0.05)


def rppd_unit(cell, left, width, length, head):
    """Draw one rppd unit with the layers of the kit's own cell, body from y = 0."""
    right = left + width
    box(cell, POLYRES, left, 0, right, length)
    box(cell, HEATRES, left, 0, right, length)
    box(cell, SALBLOCK, left - 0.2, 0, right + 0.2, length)
    box(cell, PSD, left - 0.18, -head - 0.18, right + 0.18, length + head + 0.18)
    box(cell, EXTBLOCK, left - 0.18, -head - 0.18, right + 0.18, length + head + 0.18)
    box(cell, EXTBLOCK, left - 0.2, 0, right + 0.2, length)
    for bottom, top in ((-head, 0), (length, length + head)):
        box(cell, GATPOLY, left, bottom, right, top)
        cut = bottom + 0.07 if bottom < 0 else top - 0.07 - CUT
        box(cell, CONT, left + 0.07, cut, right - 0.07, cut + CUT)
        metal = bottom if bottom < 0 else top - WIRE
        box(cell, METAL1, left + 0.02, metal, right - 0.02, metal + WIRE)


# MIM capacitor, as the kit's cmim cell draws it
MIM_PLATE_ENCLOSURE = 0.6
MIM_TOP_INSET = 0.14
VMIM_CUT = 0.42
VMIM_PITCH = 1.26
VMIM_IN_MIM = 0.56


def mim_capacitor(cell, left, bottom, side):
    """Draw a square MIM capacitor with its Vmim array; return its Metal5 plate as (left, bottom, right, top)."""
    box(cell, MIM, left, bottom, left + side, bottom + side)
    plate = (left - MIM_PLATE_ENCLOSURE, bottom - MIM_PLATE_ENCLOSURE,
             left + side + MIM_PLATE_ENCLOSURE, bottom + side + MIM_PLATE_ENCLOSURE)
    box(cell, METAL5, *plate)
    box(cell, TOPMETAL1, left + MIM_TOP_INSET, bottom + MIM_TOP_INSET, left + side - MIM_TOP_INSET,
        bottom + side - MIM_TOP_INSET)
    count = int((side - 2 * VMIM_IN_MIM - VMIM_CUT) / VMIM_PITCH) + 1
    start = (side - (count - 1) * VMIM_PITCH - VMIM_CUT) / 2
    for row in range(count):
        for column in range(count):
            x = left + start + column * VMIM_PITCH
            y = bottom + start + row * VMIM_PITCH
            box(cell, VMIM, x, y, x + VMIM_CUT, y + VMIM_CUT)
    return plate


def run(draw, name, description, area_format="{:.0f}"):
    """Draw a cell with draw(), write its GDS to --out and print its device counts and area."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / f"{name}.gds"))
    args = parser.parse_args()
    library, counts = draw()
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    (left, bottom), (right, top) = library.top_level()[0].bounding_box()
    for device, count in counts.items():
        print(f"{name}.py: {device} = {count}")
    area = area_format.format((right - left) * (top - bottom))
    print(f"{name}.py: area_um2 = {area} ({right - left:.2f} um x {top - bottom:.2f} um)")
    print(f"{name}.py: wrote {out}")

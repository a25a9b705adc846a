#!/usr/bin/env python3
"""Types out spice/pv_core.spice."""

import argparse
import pathlib

# diode unit, stack depth and resistor counts
DIODE_WIDTH_UM = 5.67
DIODE_LENGTH_UM = 0.3
DIODE_UNITS = 60
MIRROR = "sg13_lv_pmos w=32u l=10u ng=4"
RESISTOR = "rppd w=1u l=77.6u b=0"
R1_UNITS = 15
R2_UNITS = 20
R2_TAP_UNITS = 16
R3_GROUP_UNITS = 4


def stack(lines, name, top, label, reason, width):
    """Append a diode-connected series stack from top to VSS."""
    lines.append(f"* {label}")
    node = top
    for index in range(1, DIODE_UNITS + 1):
        below = "VSS" if index == DIODE_UNITS else f"{name.lower()}_{index}"
        note = f" $ {reason}" if index == 1 else ""
        lines.append(f"X{name}_{index} {node} {top} {below} VSS sg13_lv_nmos w={width:g}u l={DIODE_LENGTH_UM:g}u{note}")
        node = below
    lines.append("")


def chain(lines, name, nodes, reason):
    """Append resistor units in series through the given nodes."""
    for index, (upper, lower) in enumerate(zip(nodes, nodes[1:]), start=1):
        note = f" $ {reason}" if index == 1 else ""
        lines.append(f"X{name}_{index} {upper} {lower} VSS {RESISTOR}{note}")


def series_nodes(prefix, top, bottom, count, taps=None):
    """Return the nodes of count units from top to bottom, with named taps by units from the top."""
    taps = taps or {}
    inner = [taps.get(index, f"{prefix}_{index}") for index in range(1, count)]
    return [top] + inner + [bottom]


def netlist(r1_units=R1_UNITS, r2_units=R2_UNITS, width=DIODE_WIDTH_UM):
    lines = [
        "* Powvane core",
        "* Typed out by spice/pv_core.py, so change the sizes there and run 'make netlist'.",
        "",
        ".subckt pv_core VDD VSS PG VA VB VAT VBT VTAP VTOP",
        "",
        "* branch and output mirror",
        f"XM10 VA PG VDD VDD {MIRROR} $ W/L of 3.2 keeps M12 out of triode at 1.08 V and ss, 105 C, where 1.6 lost 11 mV of line",
        f"XM11 VB PG VDD VDD {MIRROR} $ same as M10",
        f"XM12 VTOP PG VDD VDD {MIRROR} $ same as M10",
        "",
        "* Short units are stacked because a long channel's threshold is too low to keep VGS1 above 0.37 V",
        "* in weak inversion. The stack also averages the per-instance length draw of the mismatch model.",
    ]
    area = width * DIODE_LENGTH_UM * DIODE_UNITS
    stack(lines, "M1", "VA", "reference diode",
          f"{DIODE_UNITS} units in series give {area:.0f} um2, the width centres the TC", width)
    for letter in "ABCDEFGH":
        stack(lines, f"M2{letter}", "N2", f"diode array, unit {letter}", "same stack as M1", width)

    lines.append("* PTAT resistor")
    lines.append("* Every resistor is the same rppd unit of 20 kohm, so the ratios hold over process and temperature.")
    chain(lines, "R1", series_nodes("r1", "VB", "N2", r1_units), f"{r1_units} units of 20 kohm set the PTAT share")
    lines.append("")

    for side, top, tap in (("A", "VA", "VAT"), ("B", "VB", "VBT")):
        lines.append(f"* CTAT resistor on {top}")
        reason = f"{r2_units} units, {tap} at {R2_TAP_UNITS} units from VSS" if side == "A" else "same as R2A"
        nodes = series_nodes(f"r2{side.lower()}", top, "VSS", r2_units, {r2_units - R2_TAP_UNITS: tap})
        chain(lines, f"R2{side}", nodes, reason)
        lines.append("")

    lines.append("* output resistor")
    lines.append("* VTAP is taken after the fifth of eight equal groups from VSS, so VTOP over VTAP is 1.6 by construction.")
    total = 8 * R3_GROUP_UNITS
    nodes = series_nodes("r3", "VTOP", "VSS", total, {3 * R3_GROUP_UNITS: "VTAP"})
    chain(lines, "R3", nodes, f"8 groups of {R3_GROUP_UNITS} units, 400 kohm below VTAP for 0.5 V at 1.25 uA")
    lines.append("")

    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Type out the core netlist.")
    parser.add_argument("--out", default=str(pathlib.Path(__file__).with_suffix(".spice")))
    parser.add_argument("--r1-units", type=int, default=R1_UNITS, help="units of R1, to step it")
    parser.add_argument("--r2-units", type=int, default=R2_UNITS, help="units of R2A and R2B, to step them")
    parser.add_argument("--unit-width", type=float, default=DIODE_WIDTH_UM, help="width of the M1 and M2 units in um, to sweep it")
    args = parser.parse_args()
    pathlib.Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(args.out).write_text(netlist(args.r1_units, args.r2_units, args.unit_width))
    print(f"pv_core.py: wrote {args.out}")


if __name__ == "__main__":
    main()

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
R1_TRIM_UNITS = 3
SWITCH = "sg13_lv_nmos w=1.5u l=0.13u"
INVERTER_N = "sg13_lv_nmos w=0.3u l=0.13u"
INVERTER_P = "sg13_lv_pmos w=0.6u l=0.5u"
R2_UNITS = 20
R2_TAP_UNITS = 16
R3_GROUP_UNITS = 4
CAPACITOR = "cap_cmim w=31.6u l=31.6u"

# rppd as the kit models it: sheet resistance over the drawn width plus 0.006 um, and a head of
# 35 ohm um at each end
RPPD_UNIT_LENGTH_UM = 77.6
RPPD_SHEET_OHM = 260.0
RPPD_WIDTH_BIAS_UM = 0.006
RPPD_HEAD_OHM_UM = 35.0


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


def partial_length(share, width=1.0):
    """Length in um of an rppd of the unit's width whose resistance is share of one unit's."""
    heads = 2 * RPPD_HEAD_OHM_UM / width
    body = RPPD_SHEET_OHM / (width + RPPD_WIDTH_BIAS_UM)
    unit = body * RPPD_UNIT_LENGTH_UM + heads
    return (share * unit - heads) / body


def r1_lines(lines, units):
    """Append the fixed part of R1 from VB to R1F, with a shorter last unit where units is not whole."""
    fixed = units - R1_TRIM_UNITS
    whole = int(fixed)
    share = round(fixed - whole, 6)
    count = whole + (1 if share else 0)
    nodes = series_nodes("r1", "VB", "r1f", count)
    chain(lines, "R1", nodes[:whole + 1], f"{fixed:g} units of 20 kohm and the trim's 3.044 at code 00 set the PTAT share")
    if share:
        length = partial_length(share)
        lines.append(f"XR1_{count} {nodes[-2]} r1f VSS rppd w=1u l={length:.3f}u b=0 $ {share:g} of a unit, for the steps only")


def trim_lines(lines):
    """Append the trim part of R1 from R1F to N2, with its switches and the TRIM1 inverter."""
    lines += [
        "* R1 trim, 3.044 units at code 00, in steps of 0.2 unit (4 kohm, about 10 uV/K at tt)",
        "* Every branch is the rppd unit, so the trimmed R1 tracks R2 and R3. A closed switch only shunts",
        "* a segment through a branch four times longer, so its on resistance reaches R1 scaled by 0.04.",
        f"XR1F_1 r1f r1x VSS {RESISTOR} $ branches of 1, 1 and 4 units make 0.444 unit: 0.044 unit more than 0.4 holds code 00 2.2 uV/K lower, so code -2 reaches the steepest seeds at fast_hot",
        f"XR1F_2 r1f r1x VSS {RESISTOR}",
    ]
    chain(lines, "R1F3", series_nodes("r1f3", "r1f", "r1x", 4), "four units in series, the third branch")
    chain(lines, "R1X", series_nodes("r1x", "r1x", "r1y", 1), "one unit, 0.8 unit with its shunt")
    chain(lines, "R1XS", series_nodes("r1xs", "r1x", "r1xs", 4), "4 units take 0.2 unit off R1 with TRIM0 high")
    chain(lines, "R1Y", series_nodes("r1y", "r1y", "N2", 2), "two units, 1.6 units with their shunt")
    chain(lines, "R1YS", series_nodes("r1ys", "r1y", "r1ys", 8), "8 units take 0.4 unit off R1 with TRIM1 low")
    lines += [
        "",
        "* Trim switches sit at the N2 end, where the gate drive is largest. Keep them small, because",
        "* the gate leaks into the M2 branch: 10 um of width cost 0.4 mV of VREF05 at fast_hot.",
        f"XSX r1xs TRIM0 r1y VSS {SWITCH} $ 2.2 kohm at slow_cold is 86 ohm of R1, and 0.25 nA of gate current at fast_hot",
        f"XSY r1ys trim1_b N2 VSS {SWITCH} $ same as XSX, closed at code 00",
        f"XTRIMN trim1_b TRIM1 VSS VSS {INVERTER_N} $ shortest length leaks least when hot",
        f"XTRIMP trim1_b TRIM1 VDD VDD {INVERTER_P} $ long channel leaks a tenth of a minimum PMOS at 105 C",
    ]


def netlist(r1_units=R1_UNITS, r2_units=R2_UNITS, width=DIODE_WIDTH_UM):
    lines = [
        "* Powvane core",
        "* Typed out by spice/pv_core.py, so change the sizes there and run 'make netlist'.",
        "",
        ".subckt pv_core VDD VSS PG VA VB VAT VBT VTAP VTOP TRIM1 TRIM0",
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

    lines += [
        "* VA capacitor",
        "* The M2 array's gate area holds N2, so after a fast change of the branch current VB lags VA,",
        "* and the amplifier drives PG the wrong way for microseconds. A capacitor on VA slows VA to match.",
        f"XCA VA VSS {CAPACITOR} $ 1.5 pF, because 1.2 pF restarted once on 12 of 40 mismatch seeds at ss, wcs, -40 C, 1.32 V, and 2 pF leaves 50 deg of phase margin at slow_cold",
        "",
    ]

    lines.append("* PTAT resistor")
    lines.append("* Every resistor is the same rppd unit of 20 kohm, so the ratios hold over process and temperature.")
    r1_lines(lines, r1_units)
    lines.append("")
    trim_lines(lines)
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
    parser.add_argument("--r1-units", type=float, default=R1_UNITS, help="units of R1, to step it, fractions too")
    parser.add_argument("--r2-units", type=int, default=R2_UNITS, help="units of R2A and R2B, to step them")
    parser.add_argument("--unit-width", type=float, default=DIODE_WIDTH_UM, help="width of the M1 and M2 units in um, to sweep it")
    args = parser.parse_args()
    pathlib.Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(args.out).write_text(netlist(args.r1_units, args.r2_units, args.unit_width))
    print(f"pv_core.py: wrote {args.out}")


if __name__ == "__main__":
    main()

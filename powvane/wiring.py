"""Wiring capacitance of nets in an extracted netlist."""

import argparse
import os
import pathlib
import sys

from powvane.measure import figure

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class WiringError(Exception):
    """A netlist that can't be read."""


def spice_number(text):
    """Value of a SPICE number such as 2.5e-15, 2.5f or 3meg; None if it is none."""
    lower = text.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if lower.endswith(suffix):
            lower, scale = lower[:-len(suffix)], SUFFIXES[suffix]
            break
    else:
        scale = 1.0
    try:
        return float(lower) * scale
    except ValueError:
        return None


def logical_lines(path):
    """Yield (line number, text) with continuation lines joined to the line they continue."""
    number, text = 0, None
    with open(path) as handle:
        for index, line in enumerate(handle, start=1):
            line = line.strip()
            if line.startswith("+") and text is not None:
                text += " " + line[1:].strip()
                continue
            if text is not None:
                yield number, text
            number, text = index, line
    if text is not None:
        yield number, text


def wiring_capacitance(path, cell, nets):
    """Sum in fF of every capacitor in cell's subcircuit with a terminal on each of nets.

    Node names are compared without regard to case, as ngspice does.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such netlist")
    wanted = {net.lower(): net for net in nets}
    totals = {net: 0.0 for net in nets}
    found = {net: 0 for net in nets}
    inside = seen = False
    for number, line in logical_lines(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            seen = seen or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            if len(words) != 4:
                raise WiringError(f"{path}:{number}: expected a capacitor as NAME NODE NODE VALUE, found {line!r}")
            value = spice_number(words[3])
            if value is None or value < 0:
                raise WiringError(f"{path}:{number}: {words[3]!r} is not a capacitance")
            for node in {words[1].lower(), words[2].lower()} & set(wanted):
                totals[wanted[node]] += value * 1e15
                found[wanted[node]] += 1
    if not seen:
        raise WiringError(f"{path}: no .subckt {cell}")
    missing = [net for net in nets if not found[net]]
    if missing:
        raise WiringError(f"{path}: no capacitor on {', '.join(missing)} in {cell}, so its wiring was not extracted")
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the wiring capacitance of two nets and the larger over the smaller.")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--cell", required=True)
    parser.add_argument("nets", nargs=2, metavar="NET")
    args = parser.parse_args(argv)
    if not args.netlist:
        sys.exit("wiring: no --netlist given and SIGNOFF_NETLIST is not set")
    try:
        totals = wiring_capacitance(args.netlist, args.cell, args.nets)
    except WiringError as error:
        sys.exit(f"wiring: {error}")
    print(f"wiring: {args.cell} in {args.netlist}", flush=True)
    for net, value in totals.items():
        figure(f"{net.lower()}_ff", value)
    if min(totals.values()) <= 0:
        sys.exit(f"wiring: zero capacitance on {min(totals, key=totals.get)}, so no ratio can be taken")
    figure("cap_ratio", max(totals.values()) / min(totals.values()))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Writes metal3_rails.gds, two Metal3 supply rails too close for their width."""

import datetime
import pathlib

import gdstk

METAL3 = (30, 0)
RAIL_WIDTH = 2.0
GAP = 0.22
LENGTH = 20.0

# Stamp the file with the Unix epoch, so that the committed GDS is the generator's output byte for byte.
STAMP = datetime.datetime(1970, 1, 1)


def library():
    """Return the rails cell: VSS below, VDD above, 0.22 um apart over 20 um."""
    library = gdstk.Library("metal3_rails")
    cell = library.new_cell("rails")
    for bottom in (0.0, RAIL_WIDTH + GAP):
        cell.add(gdstk.rectangle((0, bottom), (LENGTH, bottom + RAIL_WIDTH), layer=METAL3[0], datatype=METAL3[1]))
    return library


def main():
    out = pathlib.Path(__file__).with_suffix(".gds")
    library().write_gds(out, timestamp=STAMP)
    print(f"metal3_rails.py: wrote {out}")


if __name__ == "__main__":
    main()

"""Transistor width and length from a gm/ID table."""

import argparse
import csv
import math
import pathlib
import sys

from powvane.tables import COLUMNS, DEVICES
from powvane.units import parse_si


class TableError(Exception):
    """A gm/ID table that can't be used."""


def load_table(path):
    """Return the rows of a gm/ID table as dictionaries of floats."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table (run 'make tables')")
    rows = []
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise TableError(f"{path}:1: header is {header}, expected {COLUMNS}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise TableError(f"{path}:{number}: expected {len(COLUMNS)} fields, found {len(fields)}")
            try:
                row = {name: float(value) for name, value in zip(COLUMNS[1:], fields[1:])}
            except ValueError:
                raise TableError(f"{path}:{number}: not a number in {fields}") from None
            if row["id_per_um_a"] <= 0:
                raise TableError(f"{path}:{number}: current density must be positive")
            row["device"] = fields[0]
            rows.append(row)
    if not rows:
        raise TableError(f"{path}: the table has no rows")
    return rows


def curve(rows, length_um, vds_v):
    """Return the rows of one L and VDS, in order of VGS."""
    chosen = [row for row in rows if math.isclose(row["l_um"], length_um, rel_tol=1e-6)
              and math.isclose(row["vds_v"], vds_v, rel_tol=1e-6)]
    return sorted(chosen, key=lambda row: row["vgs_v"])


def point_at_gmid(points, gmid):
    """Interpolate VGS and log current density at a gm/ID, from the strong-inversion side."""
    for lower, upper in zip(points, points[1:]):
        low, high = sorted((lower["gm_over_id"], upper["gm_over_id"]))
        if low <= gmid <= high and high > low:
            share = (gmid - lower["gm_over_id"]) / (upper["gm_over_id"] - lower["gm_over_id"])
            log_density = math.log(lower["id_per_um_a"]) + share * (
                math.log(upper["id_per_um_a"]) - math.log(lower["id_per_um_a"]))
            vgs = lower["vgs_v"] + share * (upper["vgs_v"] - lower["vgs_v"])
            return vgs, math.exp(log_density)
    return None


def size(rows, current_a, gmid, length_um, vds_v):
    """Return (W in um, VGS) for a drain current and gm/ID at one L, or None if out of the table."""
    points = curve(rows, length_um, vds_v)
    if not points:
        raise TableError(f"no rows at L = {length_um} um and VDS = {vds_v} V")

    # search from strong inversion, so the monotonic branch is found first
    found = point_at_gmid(list(reversed(points)), gmid)
    if found is None:
        return None
    vgs, density = found
    return current_a / density, vgs


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print W and L for a drain current and gm/ID.")
    parser.add_argument("--id", required=True, help="drain current, such as 1.5u")
    parser.add_argument("--gmid", required=True, type=float, help="gm/ID in 1/V")
    parser.add_argument("--type", choices=sorted(DEVICES), default="nmos")
    parser.add_argument("--l", help="a fixed length, such as 2u (default: every length in the table)")
    parser.add_argument("--vds", default="0.6", help="drain-source voltage magnitude (default 0.6)")
    parser.add_argument("--table", help="table file (default build/tables/<device>.csv)")
    args = parser.parse_args(argv)

    try:
        current = parse_si(args.id)
        vds = parse_si(args.vds)
        table = args.table or f"build/tables/{DEVICES[args.type]}.csv"
        rows = load_table(table)
        if args.l:
            lengths = [parse_si(args.l) * 1e6]
        else:
            lengths = sorted({row["l_um"] for row in rows})
        printed = 0
        for length in lengths:
            result = size(rows, current, args.gmid, length, vds)
            if result is None:
                print(f"L = {length:g} um: gm/ID {args.gmid:g} is out of the table")
                continue
            width, vgs = result
            print(f"W = {width:.4g} um  L = {length:g} um  VGS = {vgs:.3f} V")
            printed += 1
    except (TableError, ValueError) as error:
        sys.exit(f"size: {error}")
    if not printed:
        sys.exit(f"size: gm/ID {args.gmid:g} is reached at no length of {table}")


if __name__ == "__main__":
    main()

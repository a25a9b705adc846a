"""Noise contributions of the datasheet benches."""

import argparse
import math
import os
import pathlib
import re
import sys

from powvane.measure import MeasureError, figure

# groups of device contributions, by the instance path that ngspice gives them
GROUPS = [
    ("rppd", re.compile(r"^n\.xcore\..*\.nr1$")),
    ("core", re.compile(r"^n\.xcore\..*\.nsg13_")),
    ("amp", re.compile(r"^n\.xamp\.")),
]


def read_raw(path):
    """Return [(name, [floats])] from an ngspice ASCII raw file of real vectors."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    lines = path.read_text().splitlines()
    header = {}
    number = 0
    for number, line in enumerate(lines, start=1):
        if line == "Variables:":
            break
        key, _, value = line.partition(":")
        header[key] = value.strip()
    else:
        raise MeasureError(f"{path}: no Variables section")
    if header.get("Flags") != "real":
        raise MeasureError(f"{path}: flags are {header.get('Flags')!r}, expected real")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no readable variable or point count") from None

    # variables, one a line: index, name (may hold spaces), type
    names = []
    for offset in range(count):
        fields = lines[number + offset].split("\t") if number + offset < len(lines) else []
        if len(fields) != 4 or fields[1] != str(offset):
            raise MeasureError(f"{path}:{number + offset + 1}: expected variable {offset}")
        names.append(fields[2])
    start = number + count
    if start >= len(lines) or lines[start] != "Values:":
        raise MeasureError(f"{path}:{start + 1}: expected Values:")

    # values, each point led by its index
    columns = [[] for _ in names]
    tokens = []
    for line_number in range(start + 1, len(lines)):
        tokens.extend((line_number + 1, token) for token in lines[line_number].split())
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}: {len(tokens)} numbers, expected {points * (count + 1)}")
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0][1] != str(point):
            raise MeasureError(f"{path}:{row[0][0]}: expected point {point}")
        for column, (line_number, token) in zip(columns, row[1:]):
            try:
                value = float(token)
            except ValueError:
                raise MeasureError(f"{path}:{line_number}: not a number: {token!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{line_number}: value is not finite")
            column.append(value)
    return list(zip(names, columns))


def device_noise(path, variables):
    """Return (output density, {device: density}) at the first point, in V^2/Hz.

    A device's own vector is the sum of its sources, which ngspice names after it with a suffix.
    """
    noise = {name[len("onoise_"):]: values[0] for name, values in variables if name.startswith("onoise_")}
    if "spectrum" not in noise:
        raise MeasureError(f"{path}: no onoise_spectrum")
    for name, values in variables:
        if name.startswith("onoise_") and values[0] < 0:
            raise MeasureError(f"{path}: {name} is negative ({values[0]:.3g} V^2/Hz)")
    total = noise.pop("spectrum")
    devices = {}
    for name, value in noise.items():
        parts = name.split("_")
        if not any("_".join(parts[:cut]) in noise for cut in range(1, len(parts))):
            devices[name] = value
    if not math.isclose(sum(devices.values()), total, rel_tol=1e-6):
        raise MeasureError(f"{path}: devices add up to {sum(devices.values()):.6g} V^2/Hz, "
                           f"not the output's {total:.6g}")
    return total, devices


def group_shares(path, total, devices):
    """Return {group: percent of the output noise power}, with the rest under "other"."""
    if total <= 0:
        raise MeasureError(f"{path}: the output noise is {total:.3g} V^2/Hz, not positive")
    shares = {name: 0.0 for name, _ in GROUPS}
    shares["other"] = 0.0
    for device, value in devices.items():
        group = next((name for name, pattern in GROUPS if pattern.match(device)), "other")
        shares[group] += 100 * value / total
    if shares["rppd"] <= 0:
        raise MeasureError(f"{path}: the core's rppd resistors make no output noise")
    return shares


def run_noise(folder):
    """noise bench: shares of the output noise at 1 kHz on both ranges."""
    for label in ("05", "08"):
        path = folder / f"noise{label}.raw"
        total, devices = device_noise(path, read_raw(path))
        print(f"noise: {len(devices)} devices add up to {1e9 * math.sqrt(total):.4g} nV/sqrt(Hz) "
              f"on the {label[0]}.{label[1]} V range", flush=True)
        for group, share in group_shares(path, total, devices).items():
            figure(f"{group}{label}_pct", share)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the noise shares of the datasheet's noise bench.")
    parser.add_argument("bench", choices=["noise"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        run_noise(pathlib.Path(args.dir))
    except MeasureError as error:
        sys.exit(f"integrator {args.bench}: {error}")


if __name__ == "__main__":
    main()

"""Curvature trim code from three tester reads."""

import argparse
import math
import pathlib
import sys

TEMPERATURES = (-40.0, 27.0, 105.0)
CODES = (-2, -1, 0, 1)

# slope step of one code at tt, as the trim bench measures it on the schematic
STEP_UVK = 9.9

# centre and half width of -40 C to 105 C
CENTRE = 32.5
HALF_SPAN = 72.5
HEADER = "temperature_c,vref05_v"


class TrimError(Exception):
    """Reads or a code that can't be trimmed."""


def check(reads):
    """Raise TrimError unless reads hold one finite, positive VREF05 at each of the three temperatures."""
    for temperature in reads:
        if temperature not in TEMPERATURES:
            shown = f"{temperature:g}" if isinstance(temperature, (int, float)) else repr(temperature)
            raise TrimError(f"a read at {shown} C is not at -40, 27 or 105 C")
    for temperature in TEMPERATURES:
        if temperature not in reads:
            raise TrimError(f"no read at {temperature:g} C")
        value = reads[temperature]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise TrimError(f"the read at {temperature:g} C is {value!r}, not a number")
        if not math.isfinite(value):
            raise TrimError(f"the read at {temperature:g} C is {value} V, not finite")
        if value <= 0:
            raise TrimError(f"the read at {temperature:g} C is {value:g} V, not positive")


def fit(reads):
    """Return (a, b, c) of the parabola about 32.5 C through the three reads."""
    check(reads)
    x1, x2, x3 = (temperature - CENTRE for temperature in TEMPERATURES)
    v1, v2, v3 = (reads[temperature] for temperature in TEMPERATURES)

    # solve by divided differences
    first = (v2 - v1) / (x2 - x1)
    second = (v3 - v2) / (x3 - x2)
    c = (second - first) / (x3 - x1)
    b = first - c * (x1 + x2)
    a = v1 - b * x1 - c * x1 * x1
    return a, b, c


def box_tc_ppm(a, b, c):
    """Box TC in ppm/C of the parabola over -40 C to 105 C."""
    values = [a + b * x + c * x * x for x in (-HALF_SPAN, HALF_SPAN)]
    if c != 0 and abs(b / (2 * c)) < HALF_SPAN:
        values.append(a - b * b / (4 * c))

    # take the mean over the interval, not over the points
    mean = a + c * HALF_SPAN ** 2 / 3
    if mean <= 0:
        raise TrimError(f"the mean VREF05 over the range is {mean:g} V, not positive")
    return (max(values) - min(values)) / (mean * 2 * HALF_SPAN) * 1e6


def predict(reads, step):
    """Return {code: predicted box TC in ppm/C} for a slope step in V/K per code."""
    if not (math.isfinite(step) and step > 0):
        raise TrimError(f"the step is {step * 1e6:g} uV/K, not positive")
    a, b, c = fit(reads)
    return {code: box_tc_ppm(a, b + code * step, c) for code in CODES}


def pick(predicted):
    """Code with the smallest predicted TC, the one nearer 0 on a tie."""
    return min(predicted, key=lambda code: (predicted[code], abs(code)))


def choose(reads, step):
    """Trim code for the reads."""
    return pick(predict(reads, step))


def bits(code):
    """Return (TRIM1, TRIM0) of a code."""
    if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
        raise TrimError(f"code {code} is outside -2 to 1")
    return (code >> 1) & 1, code & 1


def code_of(trim1, trim0):
    """Code set by the pins TRIM1 and TRIM0."""
    if trim1 not in (0, 1) or trim0 not in (0, 1):
        raise TrimError(f"TRIM1 and TRIM0 must be 0 or 1, not {trim1} and {trim0}")
    return trim0 - 2 * trim1


def read_file(path):
    """Return {temperature in C: VREF05 in V} from a CSV file of tester reads."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TrimError(f"{path}: no such reads file")
    lines = path.read_text().splitlines()
    header = lines[0].strip() if lines else ""
    if header != HEADER:
        raise TrimError(f"{path}:1: header is {header!r}, expected {HEADER!r}")

    # read one temperature and one VREF05 a row
    reads = {}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split(",")
        try:
            temperature, value = (float(field) for field in fields)
        except ValueError:
            raise TrimError(f"{path}:{number}: expected two numbers, found {line.strip()!r}") from None
        if not (math.isfinite(temperature) and math.isfinite(value)):
            raise TrimError(f"{path}:{number}: value is not finite")
        if temperature in reads:
            raise TrimError(f"{path}:{number}: a second read at {temperature:g} C")
        reads[temperature] = value

    try:
        check(reads)
    except TrimError as error:
        raise TrimError(f"{path}: {error}") from None
    return reads


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the curvature trim code of a part from its three reads.")
    parser.add_argument("reads")
    parser.add_argument("--step-uvk", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        reads = read_file(args.reads)
        predicted = predict(reads, args.step_uvk * 1e-6)
        _, slope, curvature = fit(reads)
    except TrimError as error:
        sys.exit(f"trim: {error}")
    for code, tc in predicted.items():
        print(f"tc05_code_{code}_ppm = {tc:.1f}")
    print(f"slope_uvk = {slope * 1e6:.3f}")
    print(f"curvature = {curvature:.3e}")
    print(f"code = {pick(predicted)}")


if __name__ == "__main__":
    main()

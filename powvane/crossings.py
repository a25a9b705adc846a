"""Tables of the crossing runs for the documents."""

import argparse
import pathlib
import re
import sys

# bench, corner, optional conditions, then the figures or a failure
LINE = re.compile(r"^(?P<bench>[a-z]+) (?P<corner>[a-z_]+)(?P<conditions>( [a-z_]+=[-0-9.e]+)*): (?P<rest>.*)$")
FIGURE = re.compile(r"^(?P<name>[a-z0-9_]+)=(?P<value>[-+0-9.e]+)$")

# columns of the tables: (bench, figure, heading, format)
COLUMNS = {
    "output": [
        ("vref", "vref05_v", "VREF05 (V)", "{:.4f}"),
        ("vref", "ratio", "Ratio", "{:.4f}"),
        ("vref", "idd_ua", "IDD (uA)", "{:.2f}"),
        ("vref", "vsd12_v", "VSD12 (V)", "{:.3f}"),
        ("tc", "tc05_ppm", "TC05 (ppm/C)", "{:.1f}"),
        ("tc", "vds2_vt", "VDS2/VT", "{:.2f}"),
        ("line", "dvref05_mv", "Line05 (mV)", "{:.2f}"),
        ("line", "dvref08_mv", "Line08 (mV)", "{:.2f}"),
    ],
    "loop": [
        ("loop", "pm_deg", "PM (deg)", "{:.1f}"),
        ("loop", "gain_db", "Loop gain (dB)", "{:.1f}"),
        ("settle", "settle_us", "Settle, worst (us)", "{:.1f}"),
        ("injector", "inj_zero_ua", "Injector (uA)", "{:.3f}"),
        ("startup", "trip_frac", "Trip share", "{:.3f}"),
        ("startup", "drive_frac", "2 mV share", "{:.3f}"),
        ("headroom", "m12_mv", "M12 (mV)", "{:.0f}"),
        ("headroom", "pair_mv", "Pair (mV)", "{:.0f}"),
        ("headroom", "sink_mv", "Sinks (mV)", "{:.0f}"),
    ],
    "trim": [
        ("tc", "slope05_uvk", "Slope, tc fit (uV/K)", "{:.1f}"),
        ("tc", "curvature05_nvk2", "Curvature, tc fit (nV/K2)", "{:.0f}"),
        ("trim", "slope_uvk", "Slope at 00 (uV/K)", "{:.1f}"),
        ("trim", "curvature_nvk2", "Curvature (nV/K2)", "{:.0f}"),
        ("trim", "tc05_untrimmed_ppm", "TC05 at 00 (ppm/C)", "{:.1f}"),
        ("trim", "code", "Code", "{:.0f}"),
        ("trim", "tc05_ppm", "TC05 trimmed (ppm/C)", "{:.1f}"),
        ("trim", "step_uvk", "Step (uV/K)", "{:.2f}"),
        ("trim", "step_min_uvk", "Smallest step (uV/K)", "{:.2f}"),
    ],
    "power-down": [
        ("enable", "wake_us", "Wake-up, worst (us)", "{:.1f}"),
        ("enable", "idd_off_na", "Off current (nA)", "{:.2f}"),
        ("enable", "vref_off_mv", "VREF off (mV)", "{:.3f}"),
        ("dip", "dip_us", "Dip recovery, worst (us)", "{:.1f}"),
        ("injector", "pullup_leak_na", "Pull-up leakage (nA)", "{:.2g}"),
    ],
}


# benches that run only under conditions at the crossings
CONDITIONED = {"settle", "headroom", "enable", "dip"}


class CrossingError(Exception):
    """A log of crossing runs that can't be read."""


def parse(path):
    """Return {(bench, corner): [(conditions, figures)]} from the printed lines of signoff sim."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CrossingError(f"{path}: no such log")
    runs = {}
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        match = LINE.match(text)
        if not match or match["bench"] == "row":
            continue
        fields = match["rest"].split(", ")
        if "=" not in fields[0]:
            figures = {"failed": f"{path}:{number}: {match['rest']}"}
        else:
            figures = {}
            for field in fields:
                found = FIGURE.match(field)
                if not found:
                    raise CrossingError(f"{path}:{number}: can't read the figure {field!r}")
                figures[found["name"]] = float(found["value"])
        runs.setdefault((match["bench"], match["corner"]), []).append((match["conditions"].strip(), figures))
    if not runs:
        raise CrossingError(f"{path}: no bench lines found")
    return runs


def largest(runs, bench, corner, name, conditioned=False):
    """Largest figure over the runs of one bench at one corner, or the failure that stopped one.

    Runs under extra conditions (temp=105 of a stretch row) count only where conditioned is set.
    """
    values = []
    for conditions, figures in runs.get((bench, corner), []):
        if conditions and not conditioned:
            continue
        if "failed" in figures:
            raise CrossingError(figures["failed"])
        if name not in figures:
            raise CrossingError(f"{bench} at {corner} printed no {name}")
        values.append(figures[name])
    if not values:
        raise CrossingError(f"no run of {bench} at {corner}")
    return max(values)


def table(runs, corners, columns):
    """Return an RST list-table of the columns at the given corners."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Crossing"]
    lines += [f"     - {heading}" for _, _, heading, _ in columns]
    for corner in corners:
        lines.append(f"   * - {corner}")
        for bench, name, _, form in columns:
            try:
                value = largest(runs, bench, corner, name, conditioned=bench in CONDITIONED)
                lines.append(f"     - {form.format(value)}")
            except CrossingError as error:
                lines.append(f"     - failed ({error})")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the crossing tables from the log of make crossings.")
    parser.add_argument("log")
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args(argv)
    try:
        runs = parse(args.log)
    except CrossingError as error:
        sys.exit(f"crossings: {error}")
    for group, columns in COLUMNS.items():
        print(f"crossings: table {group}", file=sys.stderr)
        print(table(runs, args.corners, columns))


if __name__ == "__main__":
    main()

"""Tables of the crossing runs for the documents."""

import argparse
import csv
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


# trimmed box TC that a part must hold, the limit of tc05_trimmed
TRIM_LIMIT_PPM = 45.0
SAMPLE = re.compile(r"^(?P<corner>[a-z_]+) sample (?P<sample>[0-9]+)$")
CODE = re.compile(r"^code = (?P<code>-?[0-9]+)$", re.MULTILINE)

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


def trim_seeds(folder, corners, samples):
    """Return {corner: [(sample, trimmed TC, code)]} from the row values and run logs of signoff sim."""
    folder = pathlib.Path(folder)
    values = folder / "spec" / "values.csv"
    if not values.is_file():
        raise CrossingError(f"{values}: no such file")
    seeds = {corner: [] for corner in corners}
    with values.open(newline="") as handle:
        for number, row in enumerate(csv.DictReader(handle), start=2):
            if row.get("row") != "tc05_trimmed":
                continue
            match = SAMPLE.match(row.get("where") or "")
            if not match:
                raise CrossingError(f"{values}:{number}: can't read the run {row.get('where')!r}")
            if match["corner"] not in seeds:
                continue
            try:
                tc = float(row["value"])
            except (TypeError, ValueError):
                raise CrossingError(f"{values}:{number}: not a number: {row.get('value')!r}") from None
            log = folder / "spec" / "trim" / f"{match['corner']}_sample_{match['sample']}" / "command.log"
            if not log.is_file():
                raise CrossingError(f"{log}: no such run log")
            codes = CODE.findall(log.read_text(errors="replace"))
            if len(codes) != 1:
                raise CrossingError(f"{log}: {len(codes)} codes printed, expected one")
            seeds[match["corner"]].append((int(match["sample"]), tc, int(codes[0])))
    for corner, found in seeds.items():
        if len(found) != samples:
            raise CrossingError(f"{values}: {len(found)} seeds at {corner}, expected {samples}")
    return seeds


def code_text(code):
    return f"{code:+d}" if code else "0"


def trim_table(seeds):
    """Return an RST list-table of the worst trimmed TC at each crossing, with its seed and code."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Crossing", "     - Seeds",
             "     - TC05 trimmed, worst (ppm/C)", "     - Seed", "     - Code", f"     - Seeds above {TRIM_LIMIT_PPM:g} ppm/C"]
    for corner, found in seeds.items():
        sample, tc, code = max(found, key=lambda seed: seed[1])
        above = sum(1 for _, value, _ in found if value > TRIM_LIMIT_PPM)
        lines += [f"   * - {corner}", f"     - {len(found)}", f"     - {tc:.1f}", f"     - {sample}",
                  f"     - {code_text(code)}", f"     - {above}"]
    return "\n".join(lines) + "\n"


def main_trim(folder, corners, samples):
    seeds = trim_seeds(folder, corners, samples)
    print("crossings: table trim over mismatch seeds", file=sys.stderr)
    print(trim_table(seeds))
    for corner, found in seeds.items():
        for sample, tc, code in sorted(found):
            if tc > TRIM_LIMIT_PPM:
                print(f"crossings: {corner} seed {sample} trims to {tc:.1f} ppm/C at code {code_text(code)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the crossing tables from the log of make crossings.")
    parser.add_argument("log", help="log of make crossings, or with --trim the output folder of the trim runs")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--trim", type=int, metavar="SEEDS", help="read the trim runs over this many seeds")
    args = parser.parse_args(argv)
    try:
        if args.trim is not None:
            main_trim(args.log, args.corners, args.trim)
            return
        runs = parse(args.log)
    except CrossingError as error:
        sys.exit(f"crossings: {error}")
    for group, columns in COLUMNS.items():
        print(f"crossings: table {group}", file=sys.stderr)
        print(table(runs, args.corners, columns))


if __name__ == "__main__":
    main()

"""Datasheet of the reference, from the last sign-off runs."""

import argparse
import csv
import json
import math
import pathlib
import re
import tomllib

from powvane import model, plots, trim
from powvane.trim_bench import code_name
from powvane.measure import MeasureError

CONFIGS = ["powvane", "powvane_cold", "pv_core", "pv_amp", "pv_startup", "pv_select", "powvane_macro"]
BLOCKS = {"pv_core": "Drawn core", "pv_amp": "Drawn amplifier", "pv_startup": "Drawn start-up",
          "pv_select": "Drawn selector", "powvane_macro": "Assembled macro"}
TRIM_LIMIT = 45
CORNERS = ["tt", "slow_cold", "fast_hot"]
INTEGRATOR = [
    ("noise", "noise05_1k_nv", "Output noise density at 1 kHz, 0.5 V range", "nV/sqrt(Hz)"),
    ("noise", "noise08_1k_nv", "Output noise density at 1 kHz, 0.8 V range", "nV/sqrt(Hz)"),
    ("noise", "noise05_lf_uv", "Output noise from 0.1 Hz to 10 Hz, 0.5 V range", "uV rms"),
    ("noise", "noise08_lf_uv", "Output noise from 0.1 Hz to 10 Hz, 0.8 V range", "uV rms"),
    ("noise", "rppd05_pct", "Share of the noise power at 1 kHz from the poly resistors, 0.5 V range", "%"),
    ("noise", "core05_pct", "Share of the noise power at 1 kHz from the core's transistors, 0.5 V range", "%"),
    ("noise", "amp05_pct", "Share of the noise power at 1 kHz from the amplifier, 0.5 V range", "%"),
    ("psrr", "psrr05_1k_db", "Supply rejection at 1 kHz, 0.5 V range", "dB"),
    ("psrr", "psrr05_100k_db", "Supply rejection at 100 kHz, 0.5 V range", "dB"),
    ("psrr", "psrr08_1k_db", "Supply rejection at 1 kHz, 0.8 V range", "dB"),
    ("psrr", "psrr08_100k_db", "Supply rejection at 100 kHz, 0.8 V range", "dB"),
    ("zout", "zout05_dc_kohm", "Output impedance at 1 Hz, 0.5 V range", "kohm"),
    ("zout", "zout08_dc_kohm", "Output impedance at 1 Hz, 0.8 V range", "kohm"),
]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def load_rows(path):
    """Specification rows of a configuration and the files that it includes, in order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such configuration")
    with open(path, "rb") as handle:
        try:
            config = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise MeasureError(f"{path}: {error}") from None
    rows = []
    for included in [config["include"]] if isinstance(config.get("include"), str) else config.get("include", []):
        rows += load_rows(included)
    return rows + config.get("spec", [])


def read_values(path):
    """{row: [(where, value)]} from a values.csv that signoff wrote."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; run make test first")
    values = {}
    with open(path, newline="") as handle:
        table = csv.reader(handle)
        if next(table, None) != ["row", "where", "value", "unit", "netlist"]:
            raise MeasureError(f"{path}:1: not a values table of signoff")
        for number, fields in enumerate(table, start=2):
            try:
                value = float(fields[2])
            except (IndexError, ValueError):
                raise MeasureError(f"{path}:{number}: no number in {fields}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: value is not finite")
            values.setdefault(fields[0], []).append((fields[1], value))
    return values


def worst(row, values):
    """The value nearest its limit or beyond it, with where it was."""
    if not values:
        raise MeasureError(f"row {row['name']} has no values")

    def margin(item):
        value = item[1]
        margins = []
        if "min" in row:
            margins.append(value - row["min"])
        if "max" in row:
            margins.append(row["max"] - value)
        return min(margins) if margins else 0.0

    return min(values, key=margin)


def at_corner(values, corner):
    """The points of one corner, whose place starts with the corner's name."""
    return [item for item in values if re.split(r"[ ,]", item[0])[0] == corner]


def typical(row, values):
    """The value nearest the limit among the points of the tt corner."""
    found = at_corner(values, "tt")
    return worst(row, found)[1] if found else None


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return f"at least {row['min']:g}{unit}"


def view(config, row):
    if row["figure"].startswith("model."):
        return "model against transistors" if row["name"] == "model" else "model fit"
    if config in ("powvane", "powvane_cold"):
        return "extracted blocks"
    return "extracted macro" if config == "powvane_macro" else "extracted block"


def pending_keys(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip()}


def status(config, row, value, pending):
    if value is None:
        return "not measured"
    inside = row.get("min", -math.inf) <= value <= row.get("max", math.inf)
    word = "met" if inside else "unmet, listed in signoff/pending" if f"{config}:spec:{row['name']}" in pending else "unmet"
    return word + " (stretch)" * bool(row.get("stretch"))


def read_report(folder):
    path = pathlib.Path(folder) / "report.json"
    if not path.is_file():
        raise MeasureError(f"{path}: no such report; run make test first")
    try:
        report = json.loads(path.read_text())
        return report["verdict"], {name: check["status"] for name, check in report["checks"].items()}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: not a report of signoff ({error})") from None


def read_log_figures(path):
    """Every "name = number" line of a run's logs."""
    figures = {}
    for number, line in enumerate(plots.check_log(path), start=1):
        if match := FIGURE_LINE.match(line):
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    return figures


def integrator_figures(folder):
    """{(bench, corner): figures} of the noise, psrr and zout benches, each holding the table's."""
    found = {}
    for bench in sorted({bench for bench, *_ in INTEGRATOR}):
        for corner in CORNERS:
            run = pathlib.Path(folder) / "spec" / bench / corner
            figures = read_log_figures(run / "run.log")
            if (run / "post.log").is_file():
                figures |= read_log_figures(run / "post.log")
            for name in [name for owner, name, *_ in INTEGRATOR if owner == bench]:
                if name not in figures:
                    raise MeasureError(f"{run}: {name} is not printed")
            found[bench, corner] = figures
    return found


def list_tables(text):
    """Rows of cells of every reStructuredText list-table in text."""
    tables = []
    for line in text.splitlines():
        if line.startswith(".. list-table::"):
            tables.append([])
        elif tables and (row := re.match(r"\s+\* - (.*)", line)):
            tables[-1].append([row[1].strip()])
        elif tables and tables[-1] and (cell := re.match(r"\s+- (.*)", line)):
            tables[-1][-1].append(cell[1].strip())
    return tables


def crossing_spread(path):
    """VREF05 at each crossing, from the list-table of the crossing record."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such record")
    for rows in list_tables(path.read_text()):
        if rows and rows[0][:2] == ["Crossing", "VREF05 (V)"]:
            try:
                return {row[0]: float(row[1]) for row in rows[1:]}
            except (IndexError, ValueError):
                raise MeasureError(f"{path}: the VREF05 table has a row without a number") from None
    raise MeasureError(f"{path}: no table of VREF05 at the crossings")


# Metal3 text and pin shapes of the macro's pins, as the top cell draws them
PIN_TEXT = (30, 25)
PIN_SHAPE = (30, 2)


def macro_layout(gds):
    """Return the macro's (width, height), its blocks as {name: (x, y, width, height)} and its pins.

    Each pin is (name, edge, position along the edge from the lower-left corner, layer), one for
    every pin shape that its label marks.
    """
    import gdstk

    gds = pathlib.Path(gds)
    if not gds.is_file():
        raise MeasureError(f"{gds}: no such layout; run make gds first")
    library = gdstk.read_gds(str(gds))
    tops = [cell for cell in library.top_level() if cell.name == "powvane"]
    if len(tops) != 1:
        raise MeasureError(f"{gds}: no top cell powvane")
    top = tops[0]
    (left, bottom), (right, upper) = top.bounding_box()
    blocks = {}
    for reference in top.references:
        (x0, y0), (x1, y1) = reference.bounding_box()
        blocks[reference.cell.name] = (x0 - left, y0 - bottom, x1 - x0, y1 - y0)
    shapes = [polygon.bounding_box() for polygon in top.get_polygons(depth=0, layer=PIN_SHAPE[0],
                                                                      datatype=PIN_SHAPE[1])]
    pins = []
    for text in top.labels:
        if (text.layer, text.texttype) != PIN_TEXT:
            continue
        x, y = text.origin
        found = [shape for shape in shapes if shape[0][0] <= x <= shape[1][0] and shape[0][1] <= y <= shape[1][1]]
        if not found:
            raise MeasureError(f"{gds}: pin label {text.text} at ({x:g}, {y:g}) is on no pin shape")
        (x0, y0), (x1, y1) = found[0]
        edges = {"left": x0 - left, "right": right - x1, "bottom": y0 - bottom, "top": upper - y1}
        edge = min(edges, key=edges.get)
        if edges[edge] > 1e-3:
            raise MeasureError(f"{gds}: pin {text.text} at ({x:g}, {y:g}) does not reach the boundary")
        position = (y0 + y1) / 2 - bottom if edge in ("left", "right") else (x0 + x1) / 2 - left
        pins.append((text.text, edge, position, "Metal3"))
    if not pins:
        raise MeasureError(f"{gds}: no pins on Metal3")
    return (right - left, upper - bottom), blocks, pins


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def number(value, digits=4):
    if value is None:
        return ""
    text = f"{value:.{digits}g}"
    return f"{value:.0f}" if "e+" in text else text


PINS = [
    ("VDD", "supply", "1.08 V to 1.32 V"),
    ("VSS", "ground", ""),
    ("EN", "static CMOS input", "high runs the reference, low powers it down with VREF at 0 V"),
    ("RSEL", "static CMOS input", "low selects 0.5 V, high selects 0.8 V"),
    ("TRIM1, TRIM0", "static CMOS inputs", "curvature trim code, two's complement from -2 to +1, 00 untrimmed"),
    ("VREF", "output", "drives a capacitor or a thick-oxide MOS gate, at most 2 pF, no DC load"),
]
CONDITIONS = [
    ("Supply", "1.08 V to 1.32 V"),
    ("Temperature", "-40 C to 105 C"),
    ("EN", "held at VDD for every row but the power-down rows, which drive it"),
    ("RSEL", "held at VSS or VDD"),
    ("Load on VREF", "a capacitor or a thick-oxide MOS gate, at most 2 pF, because VREF is the resistor tap "
                     "itself. The gate current of a thin-oxide gate is a DC load, and each nA of it lowers VREF by "
                     "the output impedance given under Figures for integration"),
    ("TRIM1, TRIM0", "held at VSS or VDD, code 00 for every row unless the row names the trim"),
]
# trim codes as (code, TRIM1, TRIM0), in order of R1
TRIM_CODES = [(code, *trim.bits(code)) for code in trim.CODES]
PLOTS = ["vref_temperature.png", "vref_supply.png", "vref_trim.png", "startup.png", "powerdown.png", "loop.png",
         "mismatch.png"]
# power-down rows of signoff/powvane.toml, each as (row, words, unit)
POWERDOWN = [
    ("idd_off", "Supply current 100 us after EN falls", "nA"),
    ("vref_off", "VREF 100 us after EN falls", "mV"),
    ("wake_settle", "Settling to 1% after EN rises, slowest of the four sequences and both ranges", "us"),
    ("dip_settle", "Back within 1% of the level before a dip to 0.5 V for 18 us, both ranges", "us"),
    ("pullup_leak", "Leakage of the PG pull-up into PG while the macro runs", "nA"),
]


def spec_table(config, rows, values, pending):
    lines = []
    for row in rows:
        found = values.get(row["name"], [])
        typ = typical(row, found)
        bad = worst(row, found) if found else None
        lines.append([
            row["name"], row.get("about", ""), limit_text(row), number(typ),
            number(bad[1]) if bad else "", bad[0] if bad else "", view(config, row),
            status(config, row, bad[1] if bad else None, pending),
        ])
    return table(["Row", "What", "Limit", "tt", "Worst", "Where", "View", "Status"], lines)


def integrator_table(runs):
    rows = [[words, unit, *(number(runs[bench, corner][name], 3) for corner in CORNERS)]
            for bench, name, words, unit in INTEGRATOR]
    return table(["Figure", "Unit", *CORNERS], rows)


def corner_worst(row, values, corner):
    """The value nearest the row's limit among the points of one corner."""
    found = at_corner(values, corner)
    if not found:
        raise MeasureError(f"row {row['name']} has no value at {corner}")
    return worst(row, found)[1]


def powerdown_table(rows, values, params):
    """Power-down rows at each corner, and the off current of the model fitted there."""
    named = {row["name"]: row for row in rows}
    lines = []
    for name, words, unit in POWERDOWN:
        if name not in named:
            raise MeasureError(f"no row {name} in the configuration")
        lines.append([words, unit, *(number(corner_worst(named[name], values.get(name, []), corner), 3)
                                     for corner in CORNERS)])
    lines.append(["Off current of the model (ioff), settled", "nA",
                  *(number(params[corner]["ioff"] * 1e9, 3) for corner in CORNERS)])
    return table(["Figure", "Unit", *CORNERS], lines)


def trim_figures(signoff):
    """{corner: figures} of the nominal trim runs, with every code's figures at tt."""
    found = {}
    for corner in CORNERS:
        log = pathlib.Path(signoff) / "powvane" / "spec" / "trim" / corner / "command.log"
        figures = read_log_figures(log)
        names = ["code", "tc05_ppm"]
        if corner == "tt":
            names += ["step_uvk", "step_min_uvk", "step_max_uvk"]
            for code in trim.CODES:
                names += [f"vref05_{code_name(code)}_v", f"slope_{code_name(code)}_uvk"]
        if missing := [name for name in names if name not in figures]:
            raise MeasureError(f"{log}: {', '.join(missing)} not printed")
        found[corner] = figures
    return found


def code_text(code):
    return f"{code:+.0f}" if code else "0"


def trim_table(figures):
    rows = []
    for code, trim1, trim0 in TRIM_CODES:
        name = code_name(code)
        rows.append([code_text(code), f"{trim1}{trim0}", f"{model.r1_units(code):g}",
                     f"{figures[f'vref05_{name}_v']:.4f}", f"{figures[f'slope_{name}_uvk']:.1f}"])
    return table(["Code", "TRIM1 TRIM0", "R1 (units of rppd)", "VREF05 at 27 C (V)", "Slope at 32.5 C (uV/K)"], rows)


def crossing_trim(path):
    """{crossing: (code, trimmed TC)} from the trim table of the crossing record."""
    path = pathlib.Path(path)
    for rows in list_tables(path.read_text()):
        if rows and rows[0][0] == "Crossing" and "TC05 trimmed (ppm/C)" in rows[0]:
            code, trimmed = rows[0].index("Code"), rows[0].index("TC05 trimmed (ppm/C)")
            try:
                return {row[0]: (int(row[code]), float(row[trimmed])) for row in rows[1:]}
            except (IndexError, ValueError):
                raise MeasureError(f"{path}: the trim table has a row without a number") from None
    raise MeasureError(f"{path}: no table of the trim at the crossings")


def model_table(folder):
    params = {corner: model.read_params(pathlib.Path(folder) / "spec" / "model" / corner / "params.txt")
              for corner in CORNERS}
    rows = [[name, *(f"{params[corner][name]:.5g}" for corner in CORNERS)] for name in model.PARAMETERS]
    return table(["Parameter", *CORNERS], rows)


def block_table(signoff, config, title, verdict, pending):
    """One drawn block's rows, with the verdict and checks of its configuration."""
    checks = ", ".join(f"{name} {state}" for name, state in sorted(verdict[1].items()))
    rows = spec_table(config, load_rows(f"signoff/{config}.toml"), read_values(signoff / config / "spec" / "values.csv"),
                      pending)
    return f"""{title}
{"~" * len(title)}

``signoff run signoff/{config}.toml`` ends SIGNOFF {verdict[0]} ({checks}).

{rows}"""


def front(signoff, pending):
    """Title, description, pins, conditions and the specification tables."""
    verdicts = {config: read_report(signoff / config) for config in CONFIGS}
    return f""".. Made by make datasheet (python3 -m powvane.datasheet) from the last sign-off runs.
.. Change the generator, not this file.

Powvane datasheet
=================

Powvane is an all-CMOS voltage reference macro for IHP SG13G2. It gives 0.5 V or 0.8 V on VREF,
chosen by the static pin RSEL, from a 1.08 V to 1.32 V supply over -40 C to 105 C. Two stacks of
weak-inversion NMOS diodes (M1, and M2 of eight units) set a PTAT current in R1 and a CTAT
current in R2, a PMOS mirror copies their sum into R3, and R3 is tapped at 5/8 of its length for
the 0.5 V range. Every resistor is one rppd unit, so the ratio of the ranges is 1.6 by
construction. Its level is untrimmed. A two-bit curvature trim on TRIM1 and TRIM0 changes R1 in
steps of 0.2 unit, which tilts VREF against temperature, so that a production test can centre
the curvature of each part in the temperature range. The macro holds no logic, because RSEL and
the trim pins are static pins that transistor-level gates take directly or through an inverter.
EN powers the macro down: it pulls PG to VDD, which turns off the mirror and the amplifier, and
opens the injector's foot, so the macro draws only leakage and VREF falls to 0 V.

Pins
----

{table(["Pin", "Type", "Use"], PINS)}
Operating conditions
--------------------

{table(["Condition", "Range"], CONDITIONS)}
Specification
-------------

The table holds every row of the specification and the project's own rows, with its limit, the
value at tt and the value nearest the limit over the corners, with where it was. The corners
are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff, 1.32 V,
105 C, bcs passives). The rows of the whole macro come from ``signoff run signoff/powvane.toml``
(verdict SIGNOFF {verdicts["powvane"][0]}), which simulates the four leaf blocks, each from its own
extraction by Magic, wired as the top subcircuit wires them. The amplifier's extracted fingers
are merged into multi-finger devices there (``make merged``). Each drawn block is also judged
on its own, with the other blocks from their schematics, and the assembled macro from the
extraction of its top cell, wiring included. All of them ran in ``make test`` on the revision
that this datasheet was made from. In the view column, "extracted blocks" is the whole macro
from the blocks' extractions, "extracted block" is the block of its table from its extraction,
"extracted macro" is the top cell's extraction, and "model" is the Verilog-A model.

Whole macro
~~~~~~~~~~~

{spec_table("powvane", load_rows("signoff/powvane.toml"), read_values(signoff / "powvane" / "spec" / "values.csv"), pending)}
Start at -40 C above 1.08 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/powvane_cold.toml`` (verdict SIGNOFF {verdicts["powvane_cold"][0]}) starts the macro, with the same
four extracted blocks, on the 10 us ramp with RSEL high at -40 C, at tt with 1.32 V (tt_cold_high)
and at ss with wcs passives at 1.14 V, 1.2 V and 1.32 V (ss_cold_114, ss_cold_120, ss_cold_132).
The locked corners pair ss only with 1.08 V, and a higher supply makes the sense inverter let go later.

{spec_table("powvane_cold", load_rows("signoff/powvane_cold.toml"), read_values(signoff / "powvane_cold" / "spec" / "values.csv"), pending)}
{"".join(block_table(signoff, config, title, verdicts[config], pending) for config, title in BLOCKS.items())}"""


def curves(captions):
    """The plots, each with its caption."""
    parts = ["""
Curves
------
"""]
    for name in PLOTS + ["powvane.png"]:
        caption = captions.get(name, "The drawn macro (make png, from build/gds/powvane.gds).")
        parts.append(f"""
.. figure:: {name}

   {caption}
""")
    return "".join(parts)


def integration(integrator, crossings):
    """Noise, supply rejection, output impedance and the untrimmed spread of the level."""
    runs = integrator_figures(integrator)
    spread = crossing_spread(crossings)
    low, high = min(spread.values()), max(spread.values())
    low_at = min(spread, key=spread.get)
    high_at = max(spread, key=spread.get)
    unit = runs["noise", "tt"]
    return f"""
Figures for integration
-----------------------

No row holds the figures below. They come from ``signoff sim tb/datasheet.toml noise psrr zout``
at the three corners (``make datasheet``), with every block from its extraction, as
signoff/powvane.toml simulates them. Noise comes from ngspice's ``.noise`` at the DC operating point, so it holds
the thermal and flicker noise of the kit's device models. In the same noise run one rppd unit of
{unit["unit_kohm"]:.4g} kohm gives {unit["unit_noise_nv"]:.3g} nV/sqrt(Hz), which is sqrt(4kTR), so the
poly resistors make noise in these runs. ngspice's noise of each device gives the shares below,
and most of the noise is flicker noise of the core's transistors. Supply rejection is VREF over a small signal on VDD,
so a more negative number is better. The output impedance is that of the resistor tap behind
the transmission gate, so VREF must drive a gate and no DC load.
These figures leave out the top cell's wiring, which couples the supply into VREF, so the drawn
macro rejects less at 100 kHz than the table gives.

{integrator_table(runs)}
The level of VREF is untrimmed, so it carries the process spread of the NMOS threshold and the
passives. In the crossing record (``make crossings``, doc/crossings.rst) VREF on the 0.5 V range
lies between {low:.4f} V ({low_at}) and {high:.4f} V ({high_at}), which is {100 * (low / 0.5 - 1):+.1f}% to
{100 * (high / 0.5 - 1):+.1f}% of 0.5 V.
"""


PLACES = {"pv_core": "top, above the rails", "pv_amp": "under the rails, in the middle",
          "pv_startup": "under the rails, at the left", "pv_select": "under the rails, at the right"}


def layout_section(gds):
    """Area, where each block sits, and the pins with their edge, position and layer."""
    (width, height), blocks, pins = macro_layout(gds)
    placed = [[name, PLACES.get(name, ""), f"{x:.2f}, {y:.2f}", f"{w:.2f} x {h:.2f}"]
              for name, (x, y, w, h) in sorted(blocks.items(), key=lambda item: -item[1][1])]
    listed = [[name, edge, f"{position:.2f}", layer] for name, edge, position, layer in pins]
    return f"""
Layout
------

The macro is {width:.2f} um by {height:.2f} um ({width * height:.0f} um², from build/gds/powvane.gds,
made by ``make gds``). The core lies across the top. Under it, VSS and then VDD run as 2 um
Metal3 rails across the whole macro, and a channel of Metal3 tracks joins the core's pads on its
bottom edge to the amplifier, the start-up and the selector, which stand side by side under the
rails. These three blocks keep Metal3 free, and every pin is on Metal3 at the boundary. The
core's 1.5 pF MIM capacitor on VA stands over its stack column on Metal5 and TopMetal1, with via
pads on Metal4, and the LEF obstructs those layers. The origin is the lower left corner, and
positions run along the edge from there, in um.

{table(["Block", "Place", "Lower left (um)", "Size (um)"], placed)}
{table(["Pin", "Edge", "Position (um)", "Layer"], listed)}
VDD and VSS have a pin at each end of their rails. ``make lef`` writes build/lef/powvane.lef with
Magic from the same GDS, and the LEF check of ``signoff run signoff/powvane_macro.toml`` compares
it with the layout. xschem/powvane.sym is the symbol, with the pins in the order of the top
subcircuit.
"""


def power_down(signoff):
    """EN, the brown-out and their table."""
    params = {corner: model.read_params(signoff / "powvane" / "spec" / "model" / corner / "params.txt")
              for corner in CORNERS}
    return f"""
Power-down and brown-out
------------------------

EN is 1 to run. With EN at 0, a PMOS in the start-up pulls PG to VDD, which turns off the output
mirror, the core's mirror and the amplifier, and an NMOS in series with the injector opens, so
the start-up draws nothing either. VREF falls to VSS through the selector and R3. When EN rises,
the pull-up lets go and the injector starts the loop from VTOP at 0 V as at power-up, so EN may
rise before, during or after the supply ramp, and may toggle. The enable bench holds EN low
through the supply ramp and raises it 100 us later, toggles it low three times for 20 us, raises
it before the supply, or raises it with the supply steady, at every corner on both ranges, and
each wake-up must be a complete start. It then lowers EN, and the off current and VREF are
averaged from 100 us to 110 us after EN falls, from the transient. The dip bench lowers the
supply of the running macro to 0.5 V in 2 us, holds it there 18 us and raises it again in 2 us.
The table gives the value nearest the limit at each corner, from ``signoff run
signoff/powvane.toml`` by ``make test`` (extracted blocks). The model's off
current ioff comes from the model bench of the same run: the transistors' supply current over
the last 10 us of 100 us with EN low, run from an operating point with EN already low. It is
lower than the figure 100 us after EN falls from the running state, because then PG is still
closing on VDD through the pull-up and the mirror still conducts a little.

In a transient of the macro, write a fast supply edge with corners at most 0.1 us apart, or hold
ngspice's step there to 0.1 us. With one straight piece for a 2 us edge and steps of up to 1 us,
ngspice stopped with "timestep too small" at some cold crossings while the start-up's sensing
loop was closed (doc/failures.rst).

{powerdown_table(load_rows("signoff/powvane.toml"), read_values(signoff / "powvane" / "spec" / "values.csv"), params)}"""


def curvature_trim(signoff, crossings):
    """The trim codes and the production procedure."""
    trims = trim_figures(signoff)
    trimmed = trims["tt"]
    reach = crossing_trim(crossings)
    beyond = {name: value for name, value in reach.items() if value[1] > TRIM_LIMIT}
    return f"""
Curvature trim
--------------

At code 00 VREF05 against temperature is a convex bow, tilted by the process. The trim changes
R1, and with it the PTAT share of the branch current, by 0.2 rppd unit (about 4 kohm) a code, so
each code adds a nearly equal step to the slope of VREF05 and moves its level by about 0.6%.
A higher code means a smaller R1 and a slope tilted up with temperature. The table gives the
four codes at tt from the trim bench of ``signoff run signoff/powvane.toml`` (extracted
blocks). The slope is fitted through VREF05 at -40 C, 27 C and 105 C, as the
production procedure fits it.

{trim_table(trimmed)}
The mean step there is {trimmed["step_uvk"]:.2f} uV/K, between {trimmed["step_min_uvk"]:.2f} and {trimmed["step_max_uvk"]:.2f} uV/K from
one code to the next. The rows ``trim_step``,
``trim_step_spread`` and ``trim_monotonic`` above hold the step at tt and the order of the codes
at every corner, and ``tc05_trimmed`` holds the box TC at the chosen code in every one of 40
mismatch seeds at each corner.

Production trim
~~~~~~~~~~~~~~~

Trim each part once, from three reads of VREF at code 00. The procedure uses nothing but the
reads.

1. Power the part at 1.2 V with TRIM1, TRIM0 and RSEL at VSS, so that VREF is the untrimmed
   0.5 V range. Load VREF with a high-impedance meter only, because VREF is a resistor tap.
2. Read VREF at -40 C, 27 C and 105 C, each once the part has settled at its temperature.
   Write the reads into a CSV file with the header ``temperature_c,vref05_v`` and one row for
   each read, in any order.
3. Run ``python3 -m powvane.trim READS.csv --step-uvk {trim.STEP_UVK:g}``. It fits
   V(T) = a + b (T - 32.5 C) + c (T - 32.5 C)² exactly through the three reads, predicts the
   box TC from -40 C to 105 C of each code with the slope b + k·{trim.STEP_UVK:g} uV/K, and
   prints the predicted TC of each code and the code with the smallest (``code = k``). It stops
   with a message and exit status 1 on a missing, repeated or garbled read.
4. Store the code in the host chip's fuses or register, and drive TRIM1 and TRIM0 from it as the
   table above gives.

The step of {trim.STEP_UVK:g} uV/K is the step at tt. Because the slope b comes from the difference
of the reads at -40 C and 105 C, an error of e in each of those reads moves b by up to
2e / 145 K, so read VREF within about 70 uV to keep that below a tenth of a step. The curvature
comes from all three reads, so the procedure holds for slow and fast parts alike, where a fixed
curvature would not.

In the trim bench of the same run the procedure chooses, on the nominal transistors,
{", ".join(f"code {code_text(trims[corner]['code'])} at {corner} ({trims[corner]['tc05_ppm']:.1f} ppm/C)" for corner in CORNERS)}.
The trim reaches the tilt of matched process and passives. At the crossings of fast transistors
with slow passives and the reverse the tilt lies beyond two bits, and the crossing record
(``make crossings``) gives these trimmed box TCs above {TRIM_LIMIT} ppm/C:
{", ".join(f"{name} {value[1]:.1f} ppm/C at code {code_text(value[0])}" for name, value in sorted(beyond.items())) or "none"}.
Over 20 mismatch seeds at six of the crossings (``make crossing-trim``, every block extracted) the
seeds that exceed {TRIM_LIMIT} ppm/C are listed in the crossing record and under ``crossing_trim`` in
signoff/pending.
"""


def model_section(signoff):
    """The model's equations and its parameters at the corners."""
    return f"""
Model
-----

model/powvane.va gives VREF and the supply current against temperature, supply, EN, RSEL and the
trim code k, in continuous time. With VT = kT/q, dT = T - 27 C and r the rppd unit at T,

.. code-block:: text

   R1     = ({model.UNITS['r1']:g} - {model.TRIM_STEP:g} k) r
   shift  = ln({model.UNITS['r1']:g} / ({model.UNITS['r1']:g} - {model.TRIM_STEP:g} k))
   n      = n0 + n1 dT + n2 dT^2
   dVGS   = n VT ln 8 (1 + kdvgs shift)
   I1     = dVGS / R1
   VGS1   = vth0 - kvt dT + n VT (ln(I1 / ispec) + kvgs shift - xti ln(T / 300.15 K))
   I      = VGS1 / (20 r) + I1
   VTOP   = mirror (1 + tcmirror dT) 32 r I (1 + kline (VDD - vfit))
   VREF   = VTOP (RSEL high) or 5/8 VTOP (RSEL low), 0 V with EN low
   IDD    = kdd I, ioff with EN low

The model bench of ``signoff run signoff/powvane.toml`` fits these parameters at each corner from
DC sweeps of the macro's transistors at -40 C, 27 C and 105 C (n from VA less the top of the M2 stack,
not from the subthreshold slope), with kline from the ends of the supply range. It then builds the
model with OpenVAF and runs it and the transistors at every 5 C from -40 C to 105 C, at 1.08 V
and 1.32 V, on both ranges. The row ``model`` above gives the largest VREF difference at code 00.
The bench also runs the transistors at the other three codes at the corner's supply, fits kdvgs
and kvgs from the change of VA less N2 and of VA against code 00 at -40 C, 27 C and 105 C, and
compares every 5 C on both ranges, and the row ``model_codes`` gives the largest difference
there. Last, the transistors run for 100 us with EN tied low through 10 kohm at the corner's
supply and temperature, and ioff is their average supply current over the last 10 us. The model
runs the same transient, and the bench prints the difference of VREF between the two. The
parameters of that run are below.

{model_table(signoff / "powvane")}"""


def open_items(pending_path):
    """Every row of signoff/pending with its reason."""
    listed = [line for line in pathlib.Path(pending_path).read_text().splitlines() if line.strip()]
    return ("""
Open items
----------

The rows below stand in signoff/pending, each with its reason.

""" + "\n".join(f"- ``{line.split(maxsplit=1)[0]}``: {line.split(maxsplit=1)[1].strip()}" for line in listed) + "\n")


def render(signoff, integrator, crossings, gds, captions, pending_path):
    return "".join([front(signoff, pending_keys(pending_path)), curves(captions),
                    integration(integrator, crossings), layout_section(gds), power_down(signoff),
                    curvature_trim(signoff, crossings), model_section(signoff), open_items(pending_path)])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from the last sign-off runs.")
    parser.add_argument("--signoff", type=pathlib.Path, default=pathlib.Path("build/signoff"))
    parser.add_argument("--integrator", type=pathlib.Path, default=pathlib.Path("build/datasheet/integrator"))
    parser.add_argument("--crossings", type=pathlib.Path, default=pathlib.Path("doc/crossings.rst"))
    parser.add_argument("--gds", type=pathlib.Path, default=pathlib.Path("build/gds/powvane.gds"))
    parser.add_argument("--model", type=pathlib.Path, default=pathlib.Path("build/model"))
    parser.add_argument("--pending", type=pathlib.Path, default=pathlib.Path("signoff/pending"))
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc"))
    args = parser.parse_args(argv)
    try:
        print(f"datasheet: drawing the plots into {args.out}", flush=True)
        captions = plots.main(["--run", str(args.signoff / "powvane"), "--model", str(args.model),
                               "--trim", str(args.signoff / "powvane"), "--powerdown", str(args.signoff / "powvane"),
                               "--out", str(args.out)])
        print("datasheet: writing the tables", flush=True)
        text = render(args.signoff, args.integrator, args.crossings, args.gds, captions, args.pending)
        (args.out / "datasheet.rst").write_text(text)
        print(f"datasheet: wrote {args.out / 'datasheet.rst'}", flush=True)
    except MeasureError as error:
        raise SystemExit(f"datasheet: {error}")


if __name__ == "__main__":
    main()

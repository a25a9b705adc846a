"""Verilog-A model of the reference, fitted to the transistors."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

from powvane.measure import MeasureError, figure, join_sweeps, loop_started, read_wrdata, solve, window_average

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
TNOM = 300.15
FIT_TEMPS = (-40.0, 27.0, 105.0)
CORNER_TEMPS = {"tt": 27.0, "slow_cold": -40.0, "fast_hot": 105.0}
SUPPLIES = (1.08, 1.32)
RANGES = {0: 0.5, 1: 0.8}
CODES = {"10": -2, "11": -1, "00": 0, "01": 1}
TRIMMED = ("10", "11", "01")
PINS = ("rsel", "trim1", "trim0")
# R1 at code 00: 12 units, the trim's fixed branches of 0.444 unit, one unit and 1.6 units
UNITS = {"r1": 15.044, "r2": 20, "r3": 32}
TRIM_STEP = 0.2
DIODES = 8
ISPEC = 1e-9
UNIT_VOLTS = 0.05
PARAMETERS = ("runit", "tcr1", "tcr2", "n0", "n1", "n2", "vth0", "kvt", "xti", "kdvgs", "kvgs",
              "mirror", "tcmirror", "kline", "vfit", "kdd", "ioff")
COLUMNS = ["temp-sweep", "vref", "va", "vb", "n2", "vtop", "idd", "inj", "runit"]
OFF_COLUMNS = ["time", "vref", "idd"]
OFF_STOP = 100e-6
OFF_WINDOW = 10e-6
OFF_RUN = f"tran 0.5u {OFF_STOP * 1e6:g}u 0 0.5u"
ERRORS = re.compile(r"(?im)^\s*(?:error|fatal)\b(?!\s*=).*$|^.*(?:simulation\(s\) aborted|timestep too small|"
                    r"no such vector|unable to open|is not a valid|undefined parameter).*$")
SOURCE = pathlib.Path(__file__).resolve().parent.parent / "model" / "powvane.va"


def thermal(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def offset(celsius):
    """Temperature from 27 C in kelvin, the dT of the model's equations."""
    return celsius + 273.15 - TNOM


def slope_factor(params, celsius):
    dt = offset(celsius)
    return params["n0"] + params["n1"] * dt + params["n2"] * dt * dt


def quadratic(temps, values):
    """Coefficients c0, c1, c2 of c0 + c1*dt + c2*dt^2 through three points, dt from 27 C."""
    return solve([[1, offset(celsius), offset(celsius) ** 2] for celsius in temps], values)


def line_fit(xs, ys):
    """Least-squares a, b of y = a + b*x."""
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise MeasureError("a line fit needs two distinct points")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return mean_y - slope * mean_x, slope


def r1_units(code):
    """R1 in resistor units at a trim code from -2 to +1."""
    return UNITS["r1"] - TRIM_STEP * code


def shift(code):
    """Log of the M1 current that a code gives over that of code 00, with Delta VGS held."""
    return math.log(UNITS["r1"] / r1_units(code))


def branch(params, celsius, code=0):
    """Model equations: resistor unit, M1 current, VGS1 and branch current."""
    dt = offset(celsius)
    volts = thermal(celsius)
    unit = params["runit"] * (1 + params["tcr1"] * dt + params["tcr2"] * dt * dt)
    slope = slope_factor(params, celsius)
    dvgs = slope * volts * math.log(DIODES) * (1 + params["kdvgs"] * shift(code))
    i1 = dvgs / (r1_units(code) * unit)
    vgs1 = (params["vth0"] - params["kvt"] * dt
            + slope * volts * (math.log(i1 / ISPEC) + params["kvgs"] * shift(code)
                               - params["xti"] * math.log((celsius + 273.15) / TNOM)))
    current = vgs1 / (UNITS["r2"] * unit) + i1
    return unit, i1, vgs1, current


def vtop(params, celsius, supply, code=0):
    unit, _, _, current = branch(params, celsius, code)
    mirror = params["mirror"] * (1 + params["tcmirror"] * offset(celsius))
    return mirror * UNITS["r3"] * unit * current * (1 + params["kline"] * (supply - params["vfit"]))


def fit(points, ends, vfit):
    """Fit the model's parameters.

    points: {temp: {va, n2, vtop, idd, runit}} at the fit supply vfit and the three fit temperatures.
    ends: {temp: (vtop at 1.08 V, vtop at 1.32 V)} at the same temperatures.
    """
    temps = sorted(points)
    if len(temps) != 3 or sorted(ends) != temps:
        raise MeasureError(f"the fit needs three temperatures on both sweeps, found {temps} and {sorted(ends)}")
    params = {"vfit": vfit, "kdvgs": 0.0, "kvgs": 0.0}

    # resistor unit
    c0, c1, c2 = quadratic(temps, [points[t]["runit"] for t in temps])
    params.update(runit=c0, tcr1=c1 / c0, tcr2=c2 / c0)

    # slope factor from Delta VGS of the stacks
    slopes = [(points[t]["va"] - points[t]["n2"]) / (thermal(t) * math.log(DIODES)) for t in temps]
    params["n0"], params["n1"], params["n2"] = quadratic(temps, slopes)

    # threshold term and the temperature exponent of the specific current
    params.update(vth0=0.0, kvt=0.0, xti=0.0)
    rows, values = [], []
    for t in temps:
        _, i1, _, _ = branch(params, t)
        slope = slope_factor(params, t)
        rows.append([1, -offset(t), -slope * thermal(t) * math.log((t + 273.15) / TNOM)])
        values.append(points[t]["va"] - slope * thermal(t) * math.log(i1 / ISPEC))
    params["vth0"], params["kvt"], params["xti"] = solve(rows, values)

    # output mirror against temperature
    params.update(mirror=1.0, tcmirror=0.0, kline=0.0)
    gains = [points[t]["vtop"] / vtop(params, t, vfit) for t in temps]
    gain, slope = line_fit([offset(t) for t in temps], gains)
    params.update(mirror=gain, tcmirror=slope / gain)

    # line term, relative to VTOP at the fit supply
    spread = SUPPLIES[1] - SUPPLIES[0]
    params["kline"] = sum((ends[t][1] - ends[t][0]) / (spread * points[t]["vtop"]) for t in temps) / 3

    # supply current as a multiple of the branch current
    currents = [branch(params, t)[3] for t in temps]
    params["kdd"] = sum(points[t]["idd"] * i for t, i in zip(temps, currents)) / sum(i * i for i in currents)
    return params


def through_origin(xs, ys):
    """Least-squares b of y = b*x."""
    spread = sum(x * x for x in xs)
    if spread == 0:
        raise MeasureError("a fit through the origin needs a point away from it")
    return sum(x * y for x, y in zip(xs, ys)) / spread


def fit_code(params, points, coded):
    """Fit kdvgs and kvgs, the code's effect on Delta VGS and on VGS1, against code 00.

    points: {temp: {va, n2, ...}} of code 00 at the fit supply, as for fit.
    coded: {bits: {temp: {va, n2, ...}}} of the other codes at the same supply and temperatures.
    """
    temps = sorted(points)
    for bits in TRIMMED:
        if sorted(coded.get(bits, {})) != temps:
            raise MeasureError(f"the code fit needs code {bits} at {temps}, found {sorted(coded.get(bits, {}))}")
    params = dict(params, kdvgs=0.0, kvgs=0.0)

    # Delta VGS against the shift
    shifts, gains = [], []
    for bits in TRIMMED:
        for t in temps:
            shifts.append(shift(CODES[bits]))
            gains.append((coded[bits][t]["va"] - coded[bits][t]["n2"]) / (points[t]["va"] - points[t]["n2"]) - 1)
    params["kdvgs"] = through_origin(shifts, gains)

    # VGS1 beyond n*VT*ln(I1)
    terms, excess = [], []
    for bits in TRIMMED:
        for t in temps:
            moved = branch(params, t, CODES[bits])[2] - branch(params, t)[2]
            terms.append(slope_factor(params, t) * thermal(t) * shift(CODES[bits]))
            excess.append(coded[bits][t]["va"] - points[t]["va"] - moved)
    params["kvgs"] = through_origin(terms, excess)
    return params


def worst_difference(model, transistors):
    """Largest |model - transistor| over matching keys, with its key."""
    missing = sorted(set(transistors) - set(model))
    if missing or not transistors:
        raise MeasureError(f"the model has no value at {missing[:3] or 'any point'}")
    key = max(transistors, key=lambda k: abs(model[k] - transistors[k]))
    return abs(model[key] - transistors[key]), key


def check_started(data, nominal, where):
    for index, temp in enumerate(data["temp-sweep"]):
        if not loop_started(data["inj"][index], data["vb"][index] - data["va"][index], data["vref"][index], nominal):
            raise MeasureError(f"{where}: not a complete start at {temp:g} C (VREF {data['vref'][index]:.4g} V, "
                               f"VB - VA {1e3 * (data['vb'][index] - data['va'][index]):.3g} mV, "
                               f"injector {1e9 * data['inj'][index]:.3g} nA)")


# macro blocks as the top cell wires them, with the injector's current probed, and node sets near the
# running state, which let the first point of most sweeps converge without ngspice's transient fallback
MACRO = [
    "* macro blocks, wired as in the top cell",
    "Xcore vdd 0 pg va vb vat vbt vtap vtop trim1 trim0 pv_core",
    "Xamp vdd 0 vbt vat pg pg pv_amp",
    "Xstart vdd 0 pg vtop en pv_startup",
    "Xselect vdd 0 rsel vtap vtop vref pv_select",
    ".probe i(Xstart,3)",
    "Cload vref 0 2p",
    "Renlow en 0 1e12",
    "Renhigh en vdd 10k",
]
NODESET = [
    "* start each sweep near the running state, as the tc bench does",
    ".nodeset v(va)=0.35 v(vb)=0.35 v(vat)=0.28 v(vbt)=0.28 v(vtap)=0.49 v(vtop)=0.78 v(pg)={vdd-0.4}",
]


def pin_resistors(pins=PINS):
    """Each pin through 10 kohm to VSS, with an open resistor to VDD that tie() swaps in."""
    return [line for pin in pins for line in (f"R{pin}low {pin} 0 10k", f"R{pin}high {pin} vdd 1e12")]


def tie(pin, high):
    """Alter lines that tie a pin through 10 kohm to VDD when high, or else to VSS."""
    return [f"alter R{pin}low {'1e12' if high else '10k'}", f"alter R{pin}high {'10k' if high else '1e12'}"]


def set_code(bits):
    return tie("trim1", bits[0] == "1") + tie("trim0", bits[1] == "1")


def transistor_deck(header, netlist, vfit):
    """Deck of DC sweeps over temperature, outwards from one solved point, at every trim code."""
    lines = [
        "* Powvane transistor runs for the model",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "* supply, RSEL and the trim pins, each pin through 10 kohm to one rail",
        f"Vsup vsup 0 {vfit}",
        "Rsup vsup vdd 1",
        *pin_resistors(),
        "",
        *MACRO,
        "",
        *NODESET,
        "",
        "* Keep the default solver. With KLU a sweep at tt settled in a state with the injector on.",
        "",
        "* one rppd unit, for the resistors' absolute value",
        f"Vunit unit 0 {UNIT_VOLTS}",
        "XRunit unit 0 0 rppd w=1u l=77.6u b=0",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(vref) v(va) v(vb) v(xcore.n2) v(vtop) i(Vsup) xstart:pg#branch i(Vunit)",
    ]

    def sweep(name, start, stop, step):
        lines.extend([
            f"dc temp {start} {stop} {step}",
            "let vref = v(vref)", "let va = v(va)", "let vb = v(vb)", "let n2 = v(xcore.n2)", "let vtop = v(vtop)",
            "let idd = -i(Vsup)", "let inj = xstart:pg#branch", f"let runit = -{UNIT_VOLTS}/i(Vunit)",
            f"wrdata {name}.dat vref va vb n2 vtop idd inj runit",
        ])

    def fit_sweeps(prefix, supply):
        cold, middle, hot = (f"{celsius:g}" for celsius in FIT_TEMPS)
        sweep(f"{prefix}_{supply:g}_hot", middle, hot, f"{FIT_TEMPS[2] - FIT_TEMPS[1]:g}")
        sweep(f"{prefix}_{supply:g}_cold", middle, cold, f"{FIT_TEMPS[0] - FIT_TEMPS[1]:g}")

    def grid_sweeps(prefix, supplies):
        for rsel in RANGES:
            lines.extend(tie("rsel", rsel))
            for supply in supplies:
                lines.append(f"alter Vsup {supply}")
                sweep(f"{prefix}_{rsel}_{supply:g}_hot", 25, 105, 5)
                sweep(f"{prefix}_{rsel}_{supply:g}_cold", 25, -40, -5)

    # code 00 at the corner's supply and both ends of the range
    for supply in sorted({vfit, *SUPPLIES}):
        lines.append(f"alter Vsup {supply}")
        fit_sweeps("fit", supply)
    grid_sweeps("grid", SUPPLIES)

    # other codes at the corner's supply
    for bits in TRIMMED:
        lines += set_code(bits) + tie("rsel", False) + [f"alter Vsup {vfit}"]
        fit_sweeps(f"trim{bits}_fit", vfit)
        grid_sweeps(f"trim{bits}_grid", [vfit])

    lines += off_run(vfit, "off") + [".endc", ".end", ""]
    return "\n".join(lines)


def off_run(supply, name):
    """Control lines of a transient with EN low, at code 00, RSEL low and the corner's temperature.

    It runs after the sweeps, which put the temperature back when they end.
    """
    # every pin low, at the corner's supply
    lines = [*set_code("00"), *tie("rsel", False), *tie("en", False), f"alter Vsup {supply}"]

    # Open the pull-ups further, because at 1e12 ohm the four of them draw 5 pA of supply current.
    lines += [f"alter R{pin}high 1e15" for pin in (*PINS, "en")]

    # transient
    return lines + [OFF_RUN, "let vref = v(vref)", "let idd = -i(Vsup)", f"wrdata {name}.dat vref idd"]


def model_card(title, osdi, params):
    """Title, OSDI load and model card of a deck of the model."""
    card = " ".join(f"{name}={params[name]:.10g}" for name in PARAMETERS)
    return [title, ".control", f"pre_osdi {osdi}", ".endc", f".model pvmodel powvane {card}"]


def model_deck(osdi, params, celsius=27.0):
    """Deck of the model over the same grids as the transistors, and with EN low at the corner's temperature."""
    lines = model_card("* Powvane model runs", osdi, params) + [
        f".temp {celsius:g}",
        "",
        "* supply, EN, RSEL and the trim pins",
        "Vsup vsup 0 1.2",
        "Rsup vsup vdd 1",
        *pin_resistors(),
        "Renlow en 0 1e12",
        "Renhigh en vdd 10k",
        "Npv vdd 0 en rsel trim1 trim0 vref pvmodel",
        "Cload vref 0 2p",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]

    def grid_sweeps(prefix, supplies):
        for rsel in RANGES:
            lines.extend(tie("rsel", rsel))
            for supply in supplies:
                lines.extend([f"alter Vsup {supply}", "dc temp -40 105 5", "let vref = v(vref)", "let idd = -i(Vsup)",
                              f"wrdata {prefix}_{rsel}_{supply:g}.dat vref idd"])

    grid_sweeps("model", SUPPLIES)
    for bits in TRIMMED:
        lines.extend(set_code(bits))
        grid_sweeps(f"trim{bits}_model", [params["vfit"]])

    lines += off_run(params["vfit"], "model_off") + [".endc", ".end", ""]
    return "\n".join(lines)


def ngspice(folder, deck, name):
    """Run one deck in batch mode, and fail on any error in its log."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    problems = ERRORS.findall(log.read_text(errors="replace"))
    if done.returncode != 0 or problems:
        raise MeasureError(f"{log}: ngspice failed (exit {done.returncode}): {(problems or ['no message'])[0].strip()}")


def fit_sweep(folder, prefix, supply):
    """Fit points of one supply, checked for a complete start at every temperature."""
    data = join_sweeps(read_wrdata(folder / f"{prefix}_{supply:g}_cold.dat", COLUMNS),
                       read_wrdata(folder / f"{prefix}_{supply:g}_hot.dat", COLUMNS))
    check_started(data, RANGES[0], f"{prefix} at {supply:g} V")
    return {round(temp, 6): {name: data[name][index] for name in COLUMNS[1:]}
            for index, temp in enumerate(data["temp-sweep"])}


def fit_points(folder, vfit):
    points, ends = {}, {}
    for supply in sorted({vfit, *SUPPLIES}):
        for temp, values in fit_sweep(folder, "fit", supply).items():
            if supply == vfit:
                points[temp] = values
            ends.setdefault(temp, {})[supply] = values["vtop"]
    return points, {temp: (values[SUPPLIES[0]], values[SUPPLIES[1]]) for temp, values in ends.items()}


def code_points(folder, vfit):
    """Fit points of every code other than 00, at the fit supply."""
    return {bits: fit_sweep(folder, f"trim{bits}_fit", vfit) for bits in TRIMMED}


def grid(folder, prefix, names, joined, supplies=SUPPLIES):
    """VREF and supply current on both ranges every 5 C, keyed by (RSEL, supply, temperature)."""
    values = {}
    for rsel in RANGES:
        for supply in supplies:
            if joined:
                data = join_sweeps(read_wrdata(folder / f"{prefix}_{rsel}_{supply:g}_cold.dat", names),
                                   read_wrdata(folder / f"{prefix}_{rsel}_{supply:g}_hot.dat", names))
                check_started(data, RANGES[rsel], f"{prefix} at {supply:g} V, RSEL {rsel}")
            else:
                data = read_wrdata(folder / f"{prefix}_{rsel}_{supply:g}.dat", names)
            for index, temp in enumerate(data["temp-sweep"]):
                values[(rsel, supply, round(temp, 6))] = (data["vref"][index], data["idd"][index])
    expected = len(RANGES) * len(supplies) * 30
    if len(values) != expected:
        raise MeasureError(f"{folder}: expected {expected} points of {prefix}, found {len(values)}")
    return values


def off_state(path):
    """VREF and supply current with EN low, averaged over the last 10 us of the 100 us run."""
    data = read_wrdata(path, OFF_COLUMNS)
    end = data["time"][-1]
    if abs(end - OFF_STOP) > 1e-3 * OFF_STOP:
        raise MeasureError(f"{path}: the run with EN low ends at {end * 1e6:g} us, not at {OFF_STOP * 1e6:g} us")
    try:
        return tuple(window_average(data["time"], data[name], OFF_STOP - OFF_WINDOW, OFF_STOP)
                     for name in ("vref", "idd"))
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def fit_off(path):
    """Off current ioff from the transistors' run with EN low."""
    _, current = off_state(path)

    # A supply current that flows out of VDD means a broken deck, not a small leakage.
    if current <= 0:
        raise MeasureError(f"{path}: supply current with EN low is {current:.3g} A, not above zero")
    return current


def build(folder):
    osdi = folder / "powvane.osdi"
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    if done.returncode != 0 or not osdi.is_file():
        raise MeasureError(f"openvaf could not build {SOURCE}: {done.stderr.strip() or done.stdout.strip()}")
    return osdi


def vref_error(folder, prefix, supplies):
    """Largest |model - transistors| of VREF over one code's grid, with its RSEL, supply and temperature."""
    transistors = grid(folder, f"{prefix}grid", COLUMNS, joined=True, supplies=supplies)
    model = grid(folder, f"{prefix}model", ["temp-sweep", "vref", "idd"], joined=False, supplies=supplies)
    return worst_difference({key: value[0] for key, value in model.items()},
                            {key: value[0] for key, value in transistors.items()}), transistors, model


def worst_code(errors):
    """Largest of the codes' VREF differences, with its code."""
    if missing := [bits for bits in TRIMMED if bits not in errors]:
        raise MeasureError(f"no VREF difference for code {', '.join(missing)}")
    bits = max(TRIMMED, key=lambda name: errors[name])
    return errors[bits], bits


def bench(folder, header, netlist, vfit, celsius):
    """Fit at one corner, then compare the model with the transistors at every code."""
    print(f"model: transistor runs of code 00 at {vfit:g} V and at {SUPPLIES[0]:g} and {SUPPLIES[1]:g} V, "
          f"of codes {', '.join(TRIMMED)} at {vfit:g} V, and with EN low at {vfit:g} V, {celsius:g} C", flush=True)
    ngspice(folder, transistor_deck(header, netlist, vfit), "transistors")
    points, ends = fit_points(folder, vfit)
    params = fit_code(fit(points, ends, vfit), points, code_points(folder, vfit))
    params["ioff"] = fit_off(folder / "off.dat")
    print(f"model: off current {params['ioff'] * 1e9:.4g} nA, the average over the last "
          f"{OFF_WINDOW * 1e6:g} us of {OFF_STOP * 1e6:g} us with EN low", flush=True)
    (folder / "params.txt").write_text("".join(f"{name} = {params[name]:.10g}\n" for name in PARAMETERS))

    print("model: building it with OpenVAF and running it over the same grids", flush=True)
    osdi = build(folder)
    ngspice(folder, model_deck(osdi.name, params, celsius), "model")

    # code 00 on both ranges at both ends of the supply range
    (error, (rsel, supply, temp)), transistors, model = vref_error(folder, "", SUPPLIES)
    current, _ = worst_difference({k: v[1] for k, v in model.items()}, {k: v[1] for k, v in transistors.items()})
    print(f"model: code 00 differs most at RSEL {rsel}, {supply:g} V, {temp:g} C", flush=True)

    # other codes on both ranges at the fit supply
    errors = {}
    for bits in TRIMMED:
        (errors[bits], (rsel, _, temp)), _, _ = vref_error(folder, f"trim{bits}_", [vfit])
        print(f"model: code {bits} differs by {errors[bits] * 1e3:.3f} mV at most, at RSEL {rsel}, {temp:g} C",
              flush=True)
    worst, bits = worst_code(errors)
    print(f"model: code {bits} differs most of the codes other than 00", flush=True)

    # EN low
    vref_off, _ = off_state(folder / "off.dat")
    model_off, model_idd = off_state(folder / "model_off.dat")
    print(f"model: with EN low VREF is {vref_off * 1e3:.4g} mV on the transistors and {model_off * 1e3:.4g} mV "
          f"on the model, which draws {model_idd * 1e9:.4g} nA", flush=True)

    figure("err_mv", error * 1e3)
    figure("err_codes_mv", worst * 1e3)
    figure("idd_err_ua", current * 1e6)
    figure("ioff_na", params["ioff"] * 1e9)
    figure("vref_off_err_mv", abs(model_off - vref_off) * 1e3)
    for name in PARAMETERS:
        figure(name, params[name])


def read_params(path):
    """Parameters from a params.txt that the bench wrote."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such parameter file")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        name, equals, value = line.partition(" = ")
        try:
            params[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a parameter line: {line!r}") from None
        if not equals or name not in PARAMETERS:
            raise MeasureError(f"{path}:{number}: unknown parameter {name!r}")
    if missing := [name for name in PARAMETERS if name not in params]:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return params


def supply_deck(osdi, params, celsius):
    """Deck of the model against supply on both ranges, at one temperature and code 00."""
    return "\n".join(model_card("* Powvane model against supply", osdi, params) + [
        f".temp {celsius}",
        "Vsup vdd 0 1.2",
        "Ren en vdd 10k",
        "Vsel rsel 0 0",
        "Vtrim1 trim1 0 0",
        "Vtrim0 trim0 0 0",
        "Npv vdd 0 en rsel trim1 trim0 vref pvmodel",
        "Cload vref 0 2p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "dc Vsup 1.08 1.32 0.005",
        "let vref05 = v(vref)",
        "let idd = -i(Vsup)",
        "alter Vsel dc = 1.32",
        "dc Vsup 1.08 1.32 0.005",
        "let vref08 = v(vref)",
        "let vref05 = dc1.vref05",
        "let idd = dc1.idd",
        "wrdata supply.dat vref05 vref08 idd",
        ".endc",
        ".end",
        "",
    ])


def record(run, out, corners):
    """Fitted parameters of each corner, and the model's VREF against supply at the corner's temperature."""
    out.mkdir(parents=True, exist_ok=True)
    for corner, celsius in corners:
        folder = run / "spec" / "model" / corner
        params = read_params(folder / "params.txt")
        (out / f"{corner}.params").write_text((folder / "params.txt").read_text())
        print(f"model: {corner} parameters in {out / f'{corner}.params'}", flush=True)
        for name in PARAMETERS:
            print(f"  {name} = {params[name]:.6g}", flush=True)
        work = out / corner
        work.mkdir(exist_ok=True)
        osdi = build(work)
        ngspice(work, supply_deck(osdi.name, params, celsius), "supply")
        data = read_wrdata(work / "supply.dat", ["v-sweep", "vref05", "vref08", "idd"])
        print(f"model: {corner} VREF against supply in {work / 'supply.dat'}, {len(data['v-sweep'])} points", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the Verilog-A model and compare it with the transistors.")
    commands = parser.add_subparsers(dest="command", required=True)
    bench_parser = commands.add_parser("bench", help="fit at one corner inside signoff, then compare")
    bench_parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    bench_parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    bench_parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    bench_parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    bench_parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"))
    record_parser = commands.add_parser("record", help="collect the fitted parameters of a run of the model bench")
    record_parser.add_argument("run", help="signoff output folder of the model bench")
    record_parser.add_argument("out")
    record_parser.add_argument("--corner", action="append", default=[], metavar="NAME:CELSIUS")
    args = parser.parse_args(argv)
    try:
        if args.command == "bench":
            if not all([args.dir, args.header, args.netlist, args.vdd]) or args.temp is None:
                raise MeasureError("the run folder, header, netlist, supply and temperature are not all set "
                                   "(SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_TEMP)")
            bench(pathlib.Path(args.dir).resolve(), pathlib.Path(args.header).resolve(),
                  pathlib.Path(args.netlist).resolve(), float(args.vdd), args.temp)
        else:
            corners = list(CORNER_TEMPS.items())
            if args.corner:
                corners = [(text.partition(":")[0], float(text.partition(":")[2])) for text in args.corner]
            record(pathlib.Path(args.run), pathlib.Path(args.out), corners)
    except (MeasureError, ValueError) as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()

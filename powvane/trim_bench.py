"""Trim bench: the production procedure run on the transistors."""

import argparse
import os
import pathlib
import sys

from powvane import model, trim
from powvane.measure import MeasureError, box_tc_ppm, figure, join_sweeps, loop_started, read_wrdata

COLUMNS = ["temp-sweep", "vref", "va", "vb", "inj"]
NOMINAL = 0.5


def code_name(code):
    return f"m{-code}" if code < 0 else f"{code}"


# DC runs by name, as (first, last, step) in C. Every run starts from a solved point near room
# temperature, because an operating point solved from nothing at -40 C can land in a wrong state.
# The reads step once from 27 C to each end of the range; the sweep runs out from 25 C.
PARTS = {"read_hot": (27, 105, 78), "read_cold": (27, -40, -67), "hot": (25, 105, 5), "cold": (25, -40, -5)}
READS = ("read_hot", "read_cold")
SWEEP = ("hot", "cold")


def deck(header, netlist, codes, nodeset=True, parts=READS + SWEEP):
    """Deck of the given parts at each code, on the 0.5 V range."""
    lines = [
        "* Powvane trim runs",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "* supply, RSEL low, trim pins through 10 kohm to either rail",
        "Vsup vsup 0 {vdd}",
        "Rsup vsup vdd 1",
        *model.pin_resistors(),
        "",
        *model.MACRO,
        "",
        *(model.NODESET if nodeset else []),
        "",
        "* Keep the default solver. With KLU some mismatch seeds at fast_hot fell back to a transient",
        "* at the first point of a sweep, and one of them failed there.",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(vref) v(va) v(vb) xstart:pg#branch",
    ]
    for code in codes:
        name = code_name(code)
        lines.append(f"* code {code}")
        lines += model.set_code("".join(map(str, trim.bits(code))))
        for part in parts:
            start, stop, step = PARTS[part]
            lines += [f"dc temp {start} {stop} {step}",
                      "let vref = v(vref)", "let va = v(va)", "let vb = v(vb)", "let inj = xstart:pg#branch",
                      f"wrdata code_{name}_{part}.dat vref va vb inj"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def check_started(data, where):
    for index, temp in enumerate(data["temp-sweep"]):
        vab = data["vb"][index] - data["va"][index]
        if not loop_started(data["inj"][index], vab, data["vref"][index], NOMINAL):
            raise MeasureError(f"{where}: not a complete start at {temp:g} C (VREF {data['vref'][index]:.4g} V, "
                               f"VB - VA {1e3 * vab:.3g} mV, injector {1e9 * data['inj'][index]:.3g} nA)")


def read_reads(folder, name, code):
    """Return VREF at -40 C, 27 C and 105 C from the two read runs, each checked for a complete start."""
    hot = read_wrdata(folder / f"code_{name}_read_hot.dat", COLUMNS, least=2)
    cold = read_wrdata(folder / f"code_{name}_read_cold.dat", COLUMNS, least=2)
    check_started(hot, f"code {code} read")
    check_started(cold, f"code {code} read")
    if hot["temp-sweep"] != [27, 105] or cold["temp-sweep"] != [27, -40]:
        raise MeasureError(f"code {code}: the reads are at {hot['temp-sweep'] + cold['temp-sweep'][1:]} C, "
                           "not at 27 C, 105 C and -40 C")
    return {-40.0: cold["vref"][1], 27.0: hot["vref"][0], 105.0: hot["vref"][1]}


def read_sweep(folder, name, code):
    """Return the -40 C to 105 C sweep of one code, checked for a complete start."""
    sweep = join_sweeps(read_wrdata(folder / f"code_{name}_cold.dat", COLUMNS),
                        read_wrdata(folder / f"code_{name}_hot.dat", COLUMNS))
    check_started(sweep, f"code {code}")
    temps = sweep["temp-sweep"]
    if min(temps) != -40 or max(temps) != 105:
        raise MeasureError(f"code {code}: the sweep runs from {min(temps):g} C to {max(temps):g} C, not -40 C to 105 C")
    return sweep


def read_code(folder, code, parts=READS + SWEEP):
    """Return the sweep and the three reads of one code, None for a part that was not run."""
    name = code_name(code)
    sweep = read_sweep(folder, name, code) if SWEEP[0] in parts else None
    reads = read_reads(folder, name, code) if READS[0] in parts else None
    return sweep, reads


def steps(slopes):
    """Return (mean, smallest, largest) slope step between neighbouring codes, in V/K."""
    if sorted(slopes) != sorted(trim.CODES):
        raise MeasureError(f"slopes of codes {sorted(slopes)}, expected {list(trim.CODES)}")
    rises = [slopes[code + 1] - slopes[code] for code in trim.CODES[:-1]]
    mean = (slopes[trim.CODES[-1]] - slopes[trim.CODES[0]]) / (len(trim.CODES) - 1)
    return mean, min(rises), max(rises)


def simulate(folder, header, netlist, codes, name, parts=READS + SWEEP):
    """Return {code: (sweep, reads)}, run once more without node sets where the first run went wrong.

    Node sets near the running state let the first point of a sweep converge at fast_hot, but at some
    mismatch seeds they mislead it into ngspice's transient fallback, and then the default start converges.
    """
    for nodeset in (True, False):
        try:
            model.ngspice(folder, deck(header, netlist, codes, nodeset, parts), name)
            if "Transient op started" in (folder / f"{name}.log").read_text(errors="replace"):
                raise MeasureError(f"{folder / name}.log: ngspice fell back to a transient for an operating point")
            return {code: read_code(folder, code, parts) for code in codes}
        except MeasureError as error:
            print(f"trim: {error}", flush=True)
        if nodeset:
            print("trim: running the codes again without node sets", flush=True)
    raise MeasureError(f"codes {', '.join(map(str, codes))} solve neither with node sets nor without them")


def bench(folder, header, netlist, nominal_run):
    """Read at code 00, choose the code, sweep it; at the nominal run sweep every code for the step.

    A mismatch seed reads code 00 at the procedure's three temperatures only, as production does, and
    sweeps the chosen code alone.
    """
    if nominal_run:
        print(f"trim: codes {', '.join(map(str, trim.CODES))} read and swept from -40 C to 105 C", flush=True)
        runs = simulate(folder, header, netlist, trim.CODES, "reads")
    else:
        print(f"trim: code 0 read at {', '.join(f'{t:g} C' for t in trim.TEMPERATURES)}", flush=True)
        runs = simulate(folder, header, netlist, (0,), "reads", parts=READS)
    reads = {each: runs[each][1] for each in runs}

    code = trim.choose(reads[0], trim.STEP_UVK * 1e-6)
    predicted = trim.predict(reads[0], trim.STEP_UVK * 1e-6)[code]
    print(f"trim: reads {', '.join(f'{reads[0][t]:.6f} V at {t:g} C' for t in trim.TEMPERATURES)} choose code {code}",
          flush=True)
    sweeps = {each: sweep for each, (sweep, _) in runs.items() if sweep is not None}
    if code not in sweeps:
        print(f"trim: sweeping code {code}", flush=True)
        sweeps[code] = simulate(folder, header, netlist, (code,), "chosen", parts=SWEEP)[code][0]

    _, slope, curvature = trim.fit(reads[0])
    figure("code", code)
    figure("slope_uvk", slope * 1e6)
    figure("curvature_nvk2", curvature * 1e9)
    if 0 in sweeps:
        figure("tc05_untrimmed_ppm", box_tc_ppm(sweeps[0]["temp-sweep"], sweeps[0]["vref"]))
    else:
        print("trim: code 0 was read at three temperatures only, so its box TC is not printed", flush=True)
    figure("tc05_predicted_ppm", predicted)
    figure("tc05_ppm", box_tc_ppm(sweeps[code]["temp-sweep"], sweeps[code]["vref"]))
    if nominal_run:
        slopes = {each: trim.fit(reads[each])[1] for each in trim.CODES}
        mean, smallest, largest = steps(slopes)
        for each in trim.CODES:
            figure(f"vref05_{code_name(each)}_v", reads[each][27.0])
            figure(f"slope_{code_name(each)}_uvk", slopes[each] * 1e6)
        figure("step_uvk", mean * 1e6)
        figure("step_min_uvk", smallest * 1e6)
        figure("step_max_uvk", largest * 1e6)
        if smallest > 0:
            figure("step_spread", largest / smallest)
        else:
            print("trim: the codes are not monotonic, so no step spread is printed", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the trim procedure on the transistors at one corner.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--seed", default=os.environ.get("SIGNOFF_SEED", ""))
    args = parser.parse_args(argv)
    try:
        if not all([args.dir, args.header, args.netlist]):
            raise MeasureError("the run folder, header and netlist are not all set (SIGNOFF_DIR, SIGNOFF_HEADER, "
                               "SIGNOFF_NETLIST)")
        bench(pathlib.Path(args.dir).resolve(), pathlib.Path(args.header).resolve(),
              pathlib.Path(args.netlist).resolve(), nominal_run=not args.seed)
    except (MeasureError, trim.TrimError) as error:
        sys.exit(f"trim: {error}")


if __name__ == "__main__":
    main()

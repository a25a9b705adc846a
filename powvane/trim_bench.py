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


def deck(header, netlist, codes, nodeset=True):
    """Deck of the 27 C read and the -40 C to 105 C sweep at each code, on the 0.5 V range."""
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
        for part, (start, stop, step) in (("read", (27, 27, 1)), ("hot", (25, 105, 5)), ("cold", (25, -40, -5))):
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


def read_code(folder, code):
    """Return the sweep of one code and its three reads, each checked for a complete start."""
    name = code_name(code)
    read = read_wrdata(folder / f"code_{name}_read.dat", COLUMNS, least=1)
    sweep = join_sweeps(read_wrdata(folder / f"code_{name}_cold.dat", COLUMNS),
                        read_wrdata(folder / f"code_{name}_hot.dat", COLUMNS))
    check_started(read, f"code {code} at 27 C")
    check_started(sweep, f"code {code}")
    temps = sweep["temp-sweep"]
    if min(temps) != -40 or max(temps) != 105:
        raise MeasureError(f"code {code}: the sweep runs from {min(temps):g} C to {max(temps):g} C, not -40 C to 105 C")
    reads = {-40.0: sweep["vref"][temps.index(-40)], 27.0: read["vref"][0], 105.0: sweep["vref"][temps.index(105)]}
    return sweep, reads


def steps(slopes):
    """Return (mean, smallest, largest) slope step between neighbouring codes, in V/K."""
    if sorted(slopes) != sorted(trim.CODES):
        raise MeasureError(f"slopes of codes {sorted(slopes)}, expected {list(trim.CODES)}")
    rises = [slopes[code + 1] - slopes[code] for code in trim.CODES[:-1]]
    mean = (slopes[trim.CODES[-1]] - slopes[trim.CODES[0]]) / (len(trim.CODES) - 1)
    return mean, min(rises), max(rises)


def simulate(folder, header, netlist, codes, name):
    """Return {code: (sweep, reads)}, run once more without node sets where the first run went wrong.

    Node sets near the running state let the first point of a sweep converge at fast_hot, but at some
    mismatch seeds they mislead it into ngspice's transient fallback, and then the default start converges.
    """
    for nodeset in (True, False):
        try:
            model.ngspice(folder, deck(header, netlist, codes, nodeset), name)
            if "Transient op started" in (folder / f"{name}.log").read_text(errors="replace"):
                raise MeasureError(f"{folder / name}.log: ngspice fell back to a transient for an operating point")
            return {code: read_code(folder, code) for code in codes}
        except MeasureError as error:
            print(f"trim: {error}", flush=True)
        if nodeset:
            print("trim: running the codes again without node sets", flush=True)
    raise MeasureError(f"codes {', '.join(map(str, codes))} solve neither with node sets nor without them")


def bench(folder, header, netlist, nominal_run):
    """Read at code 00, choose the code, sweep it; at the nominal run sweep every code for the step."""
    first = trim.CODES if nominal_run else (0,)
    print(f"trim: codes {', '.join(map(str, first))} at 27 C and from -40 C to 105 C", flush=True)
    runs = simulate(folder, header, netlist, first, "reads")
    reads = {each: runs[each][1] for each in first}

    code = trim.choose(reads[0], trim.STEP_UVK * 1e-6)
    predicted = trim.predict(reads[0], trim.STEP_UVK * 1e-6)[code]
    print(f"trim: reads {', '.join(f'{reads[0][t]:.6f} V at {t:g} C' for t in trim.TEMPERATURES)} choose code {code}",
          flush=True)
    if code not in runs:
        print(f"trim: sweeping code {code}", flush=True)
        runs |= simulate(folder, header, netlist, (code,), "chosen")
    sweeps = {each: runs[each][0] for each in runs}

    _, slope, curvature = trim.fit(reads[0])
    figure("code", code)
    figure("slope_uvk", slope * 1e6)
    figure("curvature_nvk2", curvature * 1e9)
    figure("tc05_untrimmed_ppm", box_tc_ppm(sweeps[0]["temp-sweep"], sweeps[0]["vref"]))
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

"""Datasheet plots from the benches' run folders."""

import argparse
import math
import pathlib
import re
import statistics

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

from powvane import model, trim, trim_bench  # noqa: E402
from powvane.measure import (DIP_COLUMNS, ENABLE_COLUMNS, SETTLE_COLUMNS, MeasureError, join_sweeps,  # noqa: E402
                             loop_margins, read_wrdata)

CORNERS = ["tt", "slow_cold", "fast_hot"]
TC_NAMES = ["temp-sweep", "vref05", "vref08", "vds2", "inj"]
SIZE = (6.4, 4.0)


def run_folders(folder):
    """The folder itself when it holds spec/, else its subfolders that do."""
    folder = pathlib.Path(folder)
    runs = [folder] if (folder / "spec").is_dir() else sorted(path.parent for path in folder.glob("*/spec"))
    if not runs:
        raise MeasureError(f"{folder}: no run folder with a spec/ folder in it")
    return runs


def find_points(runs, bench, pattern):
    folders = sorted(folder for run in runs for folder in (run / "spec" / bench).glob("*") if folder.is_dir())
    return [(folder, match) for folder in folders if (match := re.fullmatch(pattern, folder.name))]


def one_point(runs, bench, pattern):
    """The one point folder of bench that matches pattern, from a run that was not aborted."""
    found = [folder for folder, _ in find_points(runs, bench, pattern)]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} {bench} runs, not one, match {pattern} in {', '.join(map(str, found or runs))}")
    check_log(found[0] / "run.log")
    return found[0]


def check_log(path):
    """The lines of a run's log, which must exist and hold no abort or error."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    lines = path.read_text(errors="replace").splitlines()
    for number, line in enumerate(lines, start=1):
        if re.search(r"aborted|^\s*error", line, re.IGNORECASE):
            raise MeasureError(f"{path}:{number}: {line.strip()}")
    return lines


def source(folders):
    """Caption text naming the views that the points simulated and the runs that hold them."""
    seen = set()
    for path in (folder / "cells.spice" for folder in folders):
        if not path.is_file():
            raise MeasureError(f"{path}: no such netlist")
        text = path.read_text()
        cells = re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
        extracted = set(re.findall(r"^\*\s*(\S+), extracted", text, re.MULTILINE))
        seen.add((tuple(c for c in cells if c in extracted), tuple(c for c in cells if c not in extracted)))
    if len(seen) != 1:
        raise MeasureError(f"the points simulated different views: {sorted(seen)}")
    parts = [(", ".join(cells[:-1]) + " and " if len(cells) > 1 else "") + f"{cells[-1]} from {view}"
             for cells, view in zip(seen.pop(), ["layout extraction", "schematics"]) if cells]

    # signoff run leaves report.json in its folder, signoff sim does not
    runs = list(dict.fromkeys(folder.parent.parent.parent for folder in folders))
    command = "signoff run" if all((run / "report.json").is_file() for run in runs) else "signoff sim"
    return f"Simulated with {' and '.join(parts)}. Runs of {command} in {', '.join(map(str, runs))}."


def named(path, function, *args):
    try:
        return function(*args)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def read_tc(folder):
    cold, hot = read_wrdata(folder / "tc_cold.dat", TC_NAMES), read_wrdata(folder / "tc_hot.dat", TC_NAMES)
    data = named(folder / "tc_hot.dat", join_sweeps, cold, hot)
    if min(data["temp-sweep"]) > -40 or max(data["temp-sweep"]) < 105:
        raise MeasureError(f"{folder}: the tc sweeps do not cover -40 to 105 C")
    return data


def read_to_end(path, names, end):
    """A waveform file, which must reach the deck's end."""
    data = read_wrdata(path, names)
    if data["time"][-1] < end - 1e-9:
        raise MeasureError(f"{path}: ends at {data['time'][-1] * 1e6:.4g} us, not {end * 1e6:g} us")
    return data


def read_settle(folder, ramp_us):
    """settle.dat of one run, which must reach 250 us past the ramp's end as the deck asks."""
    return read_to_end(folder / "settle.dat", SETTLE_COLUMNS, (ramp_us + 250) * 1e-6)


def read_loop(folder):
    data = read_wrdata(folder / "loop.dat", ["frequency", "gain", "phase"])
    return data, named(folder / "loop.dat", loop_margins, data["frequency"], data["gain"], data["phase"])


def read_figure(path, name):
    """The one value that a run's log prints as `name = number`."""
    found = [(number, line) for number, line in enumerate(check_log(path), start=1)
             if re.match(rf"\s*{name}\s*=", line)]
    if len(found) != 1:
        raise MeasureError(f"{path}: {name} is printed {len(found)} times, not once")
    number, line = found[0]
    try:
        value = float(line.split("=")[1].split()[0])
    except (ValueError, IndexError):
        value = math.nan
    if not math.isfinite(value):
        raise MeasureError(f"{path}:{number}: {name} is not a number in {line.strip()!r}")
    return value


def mean_sigma(values):
    """Mean and sample standard deviation, as signoff's sigma/mean takes them."""
    if len(values) < 2:
        raise MeasureError(f"{len(values)} mismatch samples, too few for a sigma")
    return statistics.mean(values), statistics.stdev(values)


def read_mismatch(runs, corner="tt"):
    """VREF on the 0.5 V range of every mismatch sample, from the runs' logs."""
    points = sorted(find_points(runs, "vref", rf"{corner}_sample_(\d+)"), key=lambda item: int(item[1].group(1)))
    values = [read_figure(folder / "run.log", "vref05_v") for folder, _ in points]
    named(", ".join(map(str, runs)), mean_sigma, values)
    return [folder for folder, _ in points], values


def save(figure, path):
    for axis in figure.axes:
        axis.grid(True, which="both", alpha=0.3)
    figure.axes[0].legend(fontsize=8, loc="center right" if len(figure.axes[0].lines) == 3 else "best")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    if path.stat().st_size == 0:
        raise MeasureError(f"{path}: empty file written")


def draw_tc(curves, path):
    figure, axes = pyplot.subplots(1, 2, figsize=SIZE)
    for axis, name, title in zip(axes, ["vref05", "vref08"], ["0.5 V range", "0.8 V range"]):
        for corner, data in curves.items():
            axis.plot(data["temp-sweep"], [value * 1e3 for value in data[name]], label=corner)
        axis.set(title=title, xlabel="temperature (C)", ylabel="VREF (mV)")
    save(figure, path)


def draw_startup(waves, path):
    figure, axes = pyplot.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, ramp_us in zip(axes, [10, 1000]):
        for rsel in (0, 1):
            wave = waves[ramp_us, rsel]
            axis.plot([time * 1e6 for time in wave["time"]], wave["vref"], label=f"RSEL {rsel}")
        axis.axvline(ramp_us, color="gray", linestyle="--", label="ramp end")
        axis.set(title=f"{ramp_us:g} us ramp", xlabel="time from ramp start (us)")
    axes[0].set_ylabel("VREF (V)")
    save(figure, path)


def draw_loop(loops, path):
    figure, (gain_axis, phase_axis) = pyplot.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner, (data, (margin, unity, _)) in loops.items():
        label = f"{corner}: {unity / 1e3:.0f} kHz, PM {margin:.0f} deg"
        line, = gain_axis.semilogx(data["frequency"], data["gain"], label=label)
        phase_axis.semilogx(data["frequency"], data["phase"], color=line.get_color())
        gain_axis.plot(unity, 0, "o", color=line.get_color())
        phase_axis.plot(unity, margin - 180, "o", color=line.get_color())
    gain_axis.axhline(0, color="gray", linewidth=0.8)
    gain_axis.set(ylabel="loop gain (dB)")
    phase_axis.set(ylabel="phase (deg)", xlabel="frequency (Hz)")
    save(figure, path)


def draw_mismatch(values, path):
    figure, axis = pyplot.subplots(figsize=SIZE)
    axis.hist([value * 1e3 for value in values], bins=12, edgecolor="black")
    axis.axvline(mean_sigma(values)[0] * 1e3, color="gray", linestyle="--", label="mean")
    axis.set(xlabel="VREF, 0.5 V range (mV)", ylabel="samples")
    save(figure, path)


def draw_trim(curves, path):
    figure, axes = pyplot.subplots(1, 2, figsize=SIZE, sharey=True)

    def draw(axis, data, style, color, label):
        mean = sum(data["vref"]) / len(data["vref"])
        axis.plot(data["temp-sweep"], [(value - mean) * 1e3 for value in data["vref"]], style, color=color,
                  label=label)

    # every code at tt
    _, sweeps = curves["tt"]
    for index, (code, data) in enumerate(sorted(sweeps.items())):
        draw(axes[0], data, "-", f"C{index}", f"code {code:+d}" if code else "code 0")
    axes[0].set(title="every code at tt", xlabel="temperature (C)", ylabel="VREF05 less its mean (mV)")

    # code 00 and the chosen code at each corner
    for index, corner in enumerate(CORNERS):
        chosen, sweeps = curves[corner]
        draw(axes[1], sweeps[0], "--", f"C{index}", f"{corner}, code 0")
        if chosen:
            draw(axes[1], sweeps[chosen], "-", f"C{index}", f"{corner}, code {chosen:+d}")
    axes[1].set(title="code 00 and the chosen code", xlabel="temperature (C)")
    axes[1].legend(fontsize=7)
    save(figure, path)


def draw_supply(curves, path):
    figure, axes = pyplot.subplots(1, 2, figsize=SIZE)
    for axis, name, title in zip(axes, ["vref05", "vref08"], ["0.5 V range", "0.8 V range"]):
        for corner, (model, transistors) in curves.items():
            line, = axis.plot(model["v-sweep"], [value * 1e3 for value in model[name]], label=f"{corner} model")
            supplies, values = transistors[name]
            axis.plot(supplies, [value * 1e3 for value in values], "o", color=line.get_color())
        axis.set(title=title, xlabel="VDD (V)", ylabel="VREF (mV)")
    save(figure, path)


def window(data, names, start, stop, shift):
    """Times in us from shift, and the named columns, between start and stop."""
    kept = [index for index, time in enumerate(data["time"]) if start <= time <= stop]
    return [(data["time"][index] - shift) * 1e6 for index in kept], [[data[name][index] for index in kept]
                                                                    for name in names]


def draw_powerdown(waves, path):
    figure, axes = pyplot.subplots(1, 2, figsize=SIZE, sharey=True)
    for index, corner in enumerate(CORNERS):
        enable, dip = waves[corner]
        times, (vref, en) = window(enable, ["vref", "en"], 105e-6, 150e-6, 110e-6)
        axes[0].plot(times, vref, color=f"C{index}", label=corner)
        if index == 0:
            axes[0].plot(times, en, color="gray", linestyle=":", label="EN")
        times, (vref, vdd) = window(dip, ["vref", "vdd"], 95e-6, 160e-6, 122e-6)
        axes[1].plot(times, vref, color=f"C{index}", label=f"{corner} VREF")
        axes[1].plot(times, vdd, color=f"C{index}", linestyle="--", label=f"{corner} VDD")
    axes[0].set(title="wake-up on EN", xlabel="time from EN's rise (us)", ylabel="V")
    axes[1].set(title="supply dip to 0.5 V", xlabel="time from the supply's return (us)")
    axes[1].legend(fontsize=6)
    save(figure, path)


def read_supply(folder, run, corner, celsius):
    """The model against supply, and the transistors' VREF05 and VTOP at the corner's temperature."""
    curve = read_wrdata(folder / corner / "supply.dat", ["v-sweep", "vref05", "vref08", "idd"])
    supplies, vref05, vref08 = [], [], []
    for path in sorted((run / "spec" / "model" / corner).glob("fit_*_hot.dat")):
        supply = float(path.name.split("_")[1])
        data = named(path, join_sweeps, read_wrdata(path.with_name(path.name.replace("_hot", "_cold")), model.COLUMNS),
                     read_wrdata(path, model.COLUMNS))
        temps = [round(value, 6) for value in data["temp-sweep"]]
        if celsius not in temps:
            raise MeasureError(f"{path}: no point at {celsius:g} C")
        index = temps.index(celsius)
        supplies.append(supply)
        vref05.append(data["vref"][index])
        vref08.append(data["vtop"][index])
    if len(supplies) < 2:
        raise MeasureError(f"{run / 'spec' / 'model' / corner}: fewer than two supplies of transistor runs")
    return curve, {"vref05": (supplies, vref05), "vref08": (supplies, vref08)}


def supply_plots(folder):
    run = folder / "run"
    curves = {corner: read_supply(folder, run, corner, model.CORNER_TEMPS[corner]) for corner in CORNERS}
    folders = [run / "spec" / "model" / corner for corner in CORNERS]
    return [("vref_supply.png", draw_supply, curves, folders, "VREF against supply at each corner's temperature, "
             "from the Verilog-A model fitted at that corner (lines, make model), with the transistors' VREF at "
             "0.5 V and VTOP at 0.8 V from the same model bench (dots).")]


def corner_plots(runs):
    tc = {corner: one_point(runs, "tc", corner) for corner in CORNERS}
    loop = {corner: one_point(runs, "loop", corner) for corner in CORNERS}
    loops = {corner: read_loop(folder) for corner, folder in loop.items()}
    margins = ", ".join(f"{unity / 1e3:.0f} kHz and {margin:.1f} deg at {corner}"
                        for corner, (_, (margin, unity, _)) in loops.items())
    return [("vref_temperature.png", draw_tc, {corner: read_tc(folder) for corner, folder in tc.items()}, tc.values(),
             "VREF against temperature on the 0.5 V and 0.8 V ranges at tt, slow_cold and fast_hot (tc bench)."),
            ("loop.png", draw_loop, loops, loop.values(), "Loop gain and phase, broken at the amplifier output "
             f"(loop bench). Unity gain and phase margin are {margins}.")]


def startup_plots(runs):
    folders = {(ramp, rsel): one_point(runs, "settle", rf"tt_ramp_us_{ramp}(\.0)?_rsel_{rsel}(\.0)?")
               for ramp in (10, 1000) for rsel in (0, 1)}
    waves = {key: read_settle(folder, key[0]) for key, folder in folders.items()}
    return [("startup.png", draw_startup, waves, folders.values(), "VREF after a supply ramp of 10 us and of 1 ms "
             "at tt, with RSEL at 0 (0.5 V) and at 1 (0.8 V) (settle bench). Time counts from the ramp's start, "
             "and the dashed line marks its end.")]


def mismatch_plots(runs):
    folders, values = read_mismatch(runs)
    mean, sigma = mean_sigma(values)
    return [("mismatch.png", draw_mismatch, values, folders, f"VREF on the 0.5 V range over {len(values)} mismatch "
             f"samples at tt (vref bench), with a mean of {mean * 1e3:.2f} mV and a sigma of {sigma * 1e3:.2f} mV "
             f"({sigma / mean * 100:.2f}% of the mean).")]


def trim_plots(runs):
    """VREF05 at every code at tt, and at code 00 and the chosen code at each corner, from the trim bench."""
    curves, folders = {}, []
    for corner in CORNERS:
        found = [folder for folder, _ in find_points(runs, "trim", corner)]
        if len(found) != 1:
            raise MeasureError(f"{len(found)} trim runs, not one, match {corner} in {', '.join(map(str, runs))}")
        chosen = int(read_figure(found[0] / "command.log", "code"))
        codes = trim.CODES if corner == "tt" else sorted({0, chosen})
        curves[corner] = chosen, {code: named(found[0], trim_bench.read_code, found[0], code)[0] for code in codes}
        folders.append(found[0])
        print(f"plots: {corner} trim run chose code {chosen}", flush=True)
    return [("vref_trim.png", draw_trim, curves, folders, "VREF on the 0.5 V range less its mean over -40 C to "
             "105 C, at every trim code at tt (left), and at code 00 (dashed) and the code that the production "
             "procedure chooses (solid) at each corner (right) (trim bench).")]


def powerdown_plots(runs):
    """Wake-up after EN rises with VDD steady, and the dip, on the 0.5 V range at each corner."""
    folders = {corner: (one_point(runs, "enable", rf"{corner}_rsel_0(\.0)?_seq_0(\.0)?"),
                        one_point(runs, "dip", rf"{corner}_rsel_0(\.0)?")) for corner in CORNERS}
    # each run must reach its deck's end, 575 us for enable and 372 us for dip
    waves = {corner: (read_to_end(enable / "enable.dat", ENABLE_COLUMNS, 575e-6),
                      read_to_end(dip / "dip.dat", DIP_COLUMNS, 372e-6)) for corner, (enable, dip) in folders.items()}
    return [("powerdown.png", draw_powerdown, waves, [folder for pair in folders.values() for folder in pair],
             "VREF on the 0.5 V range at tt, slow_cold and fast_hot: after EN rises through 10 kohm with the "
             "supply steady (left, enable bench, sequence 0), and around a supply dip to 0.5 V for 18 us with the "
             "supply (dashed) (right, dip bench). Time counts from EN's rise and from the supply's return.")]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from run folders.")
    parser.add_argument("--run", help="one run folder that holds every corner's runs and the mismatch samples")
    parser.add_argument("--corners", help="run folder, or a folder of run folders, with tc and loop at every corner")
    parser.add_argument("--settle", help="run folder, or a folder of run folders, with the settle runs at tt")
    parser.add_argument("--mismatch", help="run folder with the vref bench's mismatch samples at tt")
    parser.add_argument("--model", type=pathlib.Path, help="folder that make model fills (build/model)")
    parser.add_argument("--trim", help="run folder with the trim bench at every corner")
    parser.add_argument("--powerdown", help="run folder with the enable and dip benches at every corner")
    parser.add_argument("--out", required=True, type=pathlib.Path)
    args = parser.parse_args(argv)
    corners, mismatch = args.corners or args.run, args.mismatch or args.run
    settle = args.settle or corners
    if not (corners or mismatch or args.model or args.trim or args.powerdown):
        parser.error("give --run, or --corners and --mismatch, or --model, or --trim, or --powerdown")
    out = args.out
    try:
        # read every input before drawing, so that a bad file leaves no partial set
        folders = dict.fromkeys(filter(None, [corners, settle, mismatch, args.powerdown]))
        print(f"plots: reading {', '.join(folders)}", flush=True)
        plots = corner_plots(run_folders(corners)) + startup_plots(run_folders(settle)) if corners else []
        if mismatch:
            plots += mismatch_plots(run_folders(mismatch))
        if args.model:
            plots += supply_plots(args.model)
        if args.trim:
            plots += trim_plots(run_folders(args.trim))
        if args.powerdown:
            plots += powerdown_plots(run_folders(args.powerdown))
        plots = [(name, draw, data, f"{text} {source(list(folders))}") for name, draw, data, folders, text in plots]
        out.mkdir(parents=True, exist_ok=True)
        for name, draw, data, caption in plots:
            draw(data, out / name)
            print(f"plots: wrote {out / name} ({(out / name).stat().st_size // 1024} kB)", flush=True)
            print(f"caption: {caption}", flush=True)
    except MeasureError as error:
        raise SystemExit(f"plots: {error}")
    return {name: caption for name, _, _, caption in plots}


if __name__ == "__main__":
    main()

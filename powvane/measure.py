"""Figures from the benches' waveform files."""

import argparse
import math
import os
import pathlib
import sys


# columns of the waveform files that the settle, enable and dip decks write
SETTLE_COLUMNS = ["time", "vref", "inj", "vtop", "start", "dvab"]
ENABLE_COLUMNS = ["time", "vref", "supply", "en", "idd", "inj", "start", "dvab"]
DIP_COLUMNS = ["time", "vdd", "vref", "inj", "start", "dvab"]
MACRO_COLUMNS = ["time", "vref", "idd", "dvab"]

# Supply current above which a settled macro is taken for stuck, the specification's 12 uA
MACRO_IDD_MAX = 12e-6


class MeasureError(Exception):
    """A waveform file or figure that can't be measured."""


def read_wrdata(path, names, least=2):
    """Return {name: [floats]} from an ngspice wrdata file with vector names and one scale."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    with open(path) as handle:
        header = handle.readline().split()
        if header != list(names):
            raise MeasureError(f"{path}:1: columns are {header}, expected {list(names)}")
        columns = {name: [] for name in names}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(names):
                raise MeasureError(f"{path}:{number}: expected {len(names)} numbers, found {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: value is not finite")
            for name, value in zip(names, values):
                columns[name].append(value)
    if len(columns[names[0]]) < least:
        raise MeasureError(f"{path}: fewer than {least} points")
    return columns


def box_tc_ppm(temperatures, values):
    """Box-method temperature coefficient in ppm/C, about the mean of the values."""
    if len(values) != len(temperatures) or len(values) < 2:
        raise MeasureError("temperature sweep needs two or more matching points")
    mean = sum(values) / len(values)
    span = max(temperatures) - min(temperatures)
    if mean <= 0 or span <= 0:
        raise MeasureError("box TC needs a positive mean and a temperature span")
    return (max(values) - min(values)) / (mean * span) * 1e6


def solve(matrix, vector):
    """Solve a small square linear system by Gaussian elimination with pivoting."""
    size = len(vector)
    rows = [list(map(float, row)) + [float(value)] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda index: abs(rows[index][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise MeasureError("the fit's equations are singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for index in range(size):
            if index != column:
                share = rows[index][column] / rows[column][column]
                rows[index] = [a - share * b for a, b in zip(rows[index], rows[column])]
    return [rows[index][size] / rows[index][index] for index in range(size)]


def parabola(temperatures, values, centre=32.5):
    """Least-squares a, b, c of a + b*(T - centre) + c*(T - centre)^2."""
    if len(values) != len(temperatures) or len(set(temperatures)) < 3:
        raise MeasureError("a parabola needs three or more distinct temperatures with one value each")
    powers = [[(temp - centre) ** power for power in range(3)] for temp in temperatures]
    matrix = [[sum(row[i] * row[j] for row in powers) for j in range(3)] for i in range(3)]
    vector = [sum(row[i] * value for row, value in zip(powers, values)) for i in range(3)]
    return solve(matrix, vector)


def within(value, nominal, share):
    """True when value lies within share of nominal."""
    return abs(value - nominal) <= share * abs(nominal)


def loop_started(injector, dvab, vref, nominal):
    """True when the injector is off (0.5 nA), VB - VA is within 3 mV and VREF within 15% of nominal."""
    return abs(injector) <= 0.5e-9 and abs(dvab) <= 3e-3 and within(vref, nominal, 0.15)


def complete_start(injector, dvab, startup, vref, nominal):
    """Print the start-up's state and return True for a complete start, with the start-up block at 10 nA at most."""
    figure("inj_na", injector * 1e9)
    figure("dvab_mv", dvab * 1e3)
    figure("istart_na", startup * 1e9)
    return loop_started(injector, dvab, vref, nominal) and startup <= 10e-9


def settle_time(times, values, start, band):
    """Time after start at which values last enter and then stay within band of the final value."""
    return recovery_time(times, values, start, values[-1], band)


def pulses(values, threshold):
    """Number of times values rise above threshold, a first sample above it counting as one."""
    if not values:
        raise MeasureError("no samples to count pulses in")
    above = [value > threshold for value in values]
    return int(above[0]) + sum(1 for before, after in zip(above, above[1:]) if after and not before)


def overshoot(values):
    """Peak of values over their final value, less one."""
    if not values:
        raise MeasureError("no samples to take an overshoot from")
    if values[-1] <= 0:
        raise MeasureError(f"the final value is {values[-1]:g}, not positive")
    return max(values) / values[-1] - 1


def release_fraction(times, injector, sensed, threshold):
    """Sensed value, as a share of its final value, when the injector last falls below threshold.

    Returns None when the injector never exceeded the threshold, as when leakage alone starts the core.
    """
    final = sensed[-1]
    if final <= 0:
        raise MeasureError("the sensed branch never carries current")
    if max(injector) <= threshold:
        return None
    if injector[-1] > threshold:
        raise MeasureError("the injector never released")
    release = None
    for index in range(1, len(times)):
        if injector[index - 1] > threshold >= injector[index]:
            release = index
    share = (injector[release - 1] - threshold) / (injector[release - 1] - injector[release])
    value = sensed[release - 1] + share * (sensed[release] - sensed[release - 1])
    return value / final


def loop_margins(frequencies, gain_db, phase_deg):
    """Return (phase margin, unity-gain frequency, low-frequency gain) of a loop gain."""
    if gain_db[0] <= 0:
        raise MeasureError(f"the loop gain starts at {gain_db[0]:.1f} dB, below unity")
    for index in range(1, len(frequencies)):
        if gain_db[index - 1] > 0 >= gain_db[index]:
            share = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
            log_f = math.log10(frequencies[index - 1]) + share * (
                math.log10(frequencies[index]) - math.log10(frequencies[index - 1]))
            phase = phase_deg[index - 1] + share * (phase_deg[index] - phase_deg[index - 1])
            return 180.0 + phase, 10 ** log_f, gain_db[0]
    raise MeasureError("the loop gain never falls to unity in the swept band")


def ascending(path, vtop, *columns, floor=1e-3):
    """Return the columns ordered by rising VTOP, from the last point below floor.

    Below the floor VTOP is leakage and may drift either way. Above it VTOP must rise through the sweep.
    """
    if vtop[-1] < vtop[0]:
        vtop, columns = vtop[::-1], [column[::-1] for column in columns]
    start = max((index for index, value in enumerate(vtop) if value < floor), default=0)
    vtop, columns = vtop[start:], [column[start:] for column in columns]
    if len(vtop) < 2 or not all(later > earlier for earlier, later in zip(vtop, vtop[1:])):
        raise MeasureError(f"{path}: VTOP does not rise through the sweep above {floor * 1e3:g} mV")
    return (vtop, *columns)


def first_passing(vtop, values, level, falling):
    """Lowest VTOP at which values pass level, downwards when falling, else upwards, or None."""
    for index in range(1, len(vtop)):
        before, after = values[index - 1], values[index]
        if (before > level >= after) if falling else (before < level <= after):
            share = (before - level) / (before - after)
            return vtop[index - 1] + share * (vtop[index] - vtop[index - 1])
    return None


def startup_window(vtop_v, trip_v, drive_v):
    """Return (trip share, drive share, release margin) of the corner's own VTOP."""
    if vtop_v <= 0:
        raise MeasureError(f"the closed-loop VTOP is {vtop_v} V, not positive")
    trip_frac = trip_v / vtop_v
    drive_frac = drive_v / vtop_v
    return trip_frac, drive_frac, trip_frac - drive_frac


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def join_sweeps(cold, hot, scale="temp-sweep"):
    """Join two sweeps that run outwards from one solved point into one set of columns."""
    if cold[scale][0] != hot[scale][0]:
        raise MeasureError(f"the sweeps start at {cold[scale][0]} and {hot[scale][0]}, not at one solved point")
    return {name: cold[name][::-1] + hot[name][1:] for name in cold}


def run_tc(folder):
    """tc bench: box TC on both ranges and VDS of M2 over VT when hot."""
    names = ["temp-sweep", "vref05", "vref08", "vds2", "inj"]
    data = join_sweeps(read_wrdata(folder / "tc_cold.dat", names), read_wrdata(folder / "tc_hot.dat", names))
    temps = data["temp-sweep"]
    hot = temps.index(max(temps))
    if not all(within(v, 0.5, 0.15) for v in data["vref05"]):
        raise MeasureError("VREF on the 0.5 V range leaves 15% of nominal in the sweep")
    if not all(within(v, 0.8, 0.15) for v in data["vref08"]):
        raise MeasureError("VREF on the 0.8 V range leaves 15% of nominal in the sweep")
    figure("tc05_ppm", box_tc_ppm(temps, data["vref05"]))
    _, slope, curvature = parabola(temps, data["vref05"])
    figure("slope05_uvk", slope * 1e6)
    figure("curvature05_nvk2", curvature * 1e9)
    figure("tc08_ppm", box_tc_ppm(temps, data["vref08"]))
    thermal = 1.380649e-23 * (temps[hot] + 273.15) / 1.602176634e-19
    figure("vds2_vt", data["vds2"][hot] / thermal)
    figure("tc_inj_na", max(abs(value) for value in data["inj"]) * 1e9)


def run_settle(folder, ramp_end, nominal):
    """settle bench: settling time, printed only for a complete start."""
    data = read_wrdata(folder / "settle.dat", SETTLE_COLUMNS)
    complete = complete_start(abs(data["inj"][-1]), abs(data["dvab"][-1]), abs(data["start"][-1]), data["vref"][-1],
                              nominal)
    # An injector that still conducts at the end is a stuck start, which the row must refuse, not a broken run.
    if abs(data["inj"][-1]) > 10e-9:
        print("settle: the injector still carries more than 10 nA at the end, so no release figure is printed",
              flush=True)
    elif (release := release_fraction(data["time"], data["inj"], data["vtop"], 10e-9)) is None:
        print("settle: the injector never exceeded 10 nA, so no release figure is printed", flush=True)
    else:
        figure("release_frac", release)

    # Count every firing of the injector, so that a start that restarts before it settles shows.
    figure("inj_pulses", pulses([abs(value) for value in data["inj"]], 10e-9))
    if not complete:
        print("settle: no time printed, because the start is incomplete", flush=True)
        return
    figure("vtop_over_pct", overshoot(data["vtop"]) * 100)
    figure("settle_us", settle_time(data["time"], data["vref"], ramp_end, 0.01) * 1e6)


def run_macro(folder, ramp_end, nominal):
    """macro bench: settling time of the macro alone, printed only for a complete start.

    The flat macro shows no start-up currents, so a complete start is judged from VB - VA, VREF and
    the supply current at the end.
    """
    data = read_wrdata(folder / "macro.dat", MACRO_COLUMNS)
    if data["time"][-1] <= ramp_end:
        raise MeasureError(f"{folder / 'macro.dat'}: the run ends at {data['time'][-1] * 1e6:g} us, "
                           f"before the ramp ends at {ramp_end * 1e6:g} us")
    idd, dvab, vref = data["idd"][-1], data["dvab"][-1], data["vref"][-1]
    figure("idd_ua", idd * 1e6)
    figure("dvab_mv", dvab * 1e3)
    if abs(dvab) > 3e-3 or not within(vref, nominal, 0.15) or not 0 < idd <= MACRO_IDD_MAX:
        print(f"macro: no time printed, because the start is incomplete (VREF {vref:.4g} V, VB - VA "
              f"{dvab * 1e3:.3g} mV, supply {idd * 1e6:.3g} uA)", flush=True)
        return
    figure("settle_us", settle_time(data["time"], data["vref"], ramp_end, 0.01) * 1e6)


def crossings(times, values, level):
    """Interpolated times at which values pass level, as (rising, falling) lists."""
    rising, falling = [], []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) or (before > level >= after):
            share = (level - before) / (after - before)
            (rising if after > before else falling).append(
                times[index - 1] + share * (times[index] - times[index - 1]))
    return rising, falling


def window_average(times, values, start, stop):
    """Time average of a piecewise-linear waveform from start to stop."""
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"the window {start * 1e6:g} us to {stop * 1e6:g} us lies outside the run, "
                           f"{times[0] * 1e6:g} us to {times[-1] * 1e6:g} us")

    def at(moment):
        index = next(i for i in range(1, len(times)) if times[i] >= moment)
        share = (moment - times[index - 1]) / (times[index] - times[index - 1])
        return values[index - 1] + share * (values[index] - values[index - 1])

    points = [(start, at(start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, at(stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def run_enable(folder, nominal, off_wait=100e-6, off_window=10e-6, guard=1e-6):
    """enable bench: wake-up after EN rises, then the off current and VREF after EN falls."""
    path = folder / "enable.dat"
    data = read_wrdata(path, ENABLE_COLUMNS)
    times, supply, enable = data["time"], data["supply"], data["en"]
    level = supply[-1]
    if level <= 0:
        raise MeasureError(f"{path}: the supply ends at {level:g} V")

    # find the power-down edge and the start of the wake-up
    rising, falling = crossings(times, enable, level / 2)
    if not falling or (rising and rising[-1] > falling[-1]):
        raise MeasureError(f"{path}: EN does not end low")
    fall = falling[-1]
    powered = next((t for t, v in zip(times, supply) if v >= 0.999 * level), None)
    if powered is None or powered >= fall:
        raise MeasureError(f"{path}: the supply reaches its level only after EN falls")
    wake = max([powered] + [t for t in rising if t < fall])
    if enable[next(i for i, t in enumerate(times) if t >= wake)] < level / 2:
        raise MeasureError(f"{path}: EN is low when the supply reaches its level and never rises")

    # check the start just before EN begins to fall
    end = max((i for i, t in enumerate(times) if t < fall - guard), default=None)
    if end is None or times[end] <= wake:
        raise MeasureError(f"{path}: EN falls {(fall - wake) * 1e6:.3g} us after the wake-up starts")
    first = next(i for i, t in enumerate(times) if t >= wake)
    if not complete_start(abs(data["inj"][end]), abs(data["dvab"][end]), abs(data["start"][end]), data["vref"][end],
                          nominal):
        print("enable: no wake-up time printed, because the start is incomplete", flush=True)
    else:
        figure("wake_us", settle_time(times[first:end + 1], data["vref"][first:end + 1], wake, 0.01) * 1e6)

    # off current and VREF after EN has been low for the wait
    start, stop = fall + off_wait, fall + off_wait + off_window
    figure("idd_off_na", window_average(times, data["idd"], start, stop) * 1e9)
    figure("vref_off_mv", window_average(times, data["vref"], start, stop) * 1e3)


def recovery_time(times, values, start, target, band):
    """Time after start at which values last enter and then stay within band of target.

    Returns None when the last value lies outside the band, because then they never recover.
    """
    limit = band * abs(target)
    if abs(values[-1] - target) > limit:
        return None
    outside = [index for index, value in enumerate(values) if abs(value - target) > limit]
    if not outside:
        return 0.0
    last = outside[-1]

    # interpolate the entry into the band
    t0, t1 = times[last], times[last + 1]
    e0 = abs(values[last] - target) - limit
    e1 = abs(values[last + 1] - target) - limit
    entry = t0 + (t1 - t0) * e0 / (e0 - e1)
    return max(0.0, entry - start)


def run_dip(folder, nominal, before_window=10e-6, guard=1e-6):
    """dip bench: time from the supply's return until VREF is back within 1% of its level before the dip."""
    path = folder / "dip.dat"
    data = read_wrdata(path, DIP_COLUMNS)
    times, supply, vref = data["time"], data["vdd"], data["vref"]
    level = supply[-1]
    if level <= 0:
        raise MeasureError(f"{path}: the supply ends at {level:g} V")

    # one dip below 90% of the final supply, after the ramp
    powered = next((t for t, v in zip(times, supply) if v >= 0.999 * level), None)
    _, falling = crossings(times, supply, 0.9 * level)
    falling = [t for t in falling if powered is not None and t > powered]
    if len(falling) != 1:
        raise MeasureError(f"{path}: the supply falls below 90% of {level:.4g} V {len(falling)} times "
                           "after its ramp, not once")
    dip = falling[0]
    # the supply ends at its level, so it returns at the latest on the last point
    back = next(t for t, v in zip(times, supply) if t > dip and v >= 0.999 * level)
    start, stop = dip - guard - before_window, dip - guard
    if start < powered:
        raise MeasureError(f"{path}: the dip starts {(dip - powered) * 1e6:.3g} us after the ramp, "
                           f"before a {before_window * 1e6:g} us window of VREF")
    before = window_average(times, vref, start, stop)
    figure("vref_before_v", before)

    # the macro must run before the dip, and again at the end
    ahead = max(index for index, time in enumerate(times) if time <= stop)
    if not loop_started(data["inj"][ahead], data["dvab"][ahead], vref[ahead], nominal):
        print("dip: no recovery time printed, because the macro is not running before the dip", flush=True)
        return
    if not complete_start(abs(data["inj"][-1]), abs(data["dvab"][-1]), abs(data["start"][-1]), vref[-1], nominal):
        print("dip: no recovery time printed, because the restart is incomplete", flush=True)
        return
    first = next(index for index, time in enumerate(times) if time >= back)
    recovery = recovery_time(times[first:], vref[first:], back, before, 0.01)
    if recovery is None:
        print(f"dip: no recovery time printed, because VREF ends {(vref[-1] - before) * 1e3:.4g} mV "
              "from its level before the dip", flush=True)
        return
    figure("dip_us", recovery * 1e6)


def run_startup(folder, nominal, drive_mv):
    """startup bench: trip point and loop drive point as shares of the closed-loop VTOP."""
    closed_path = folder / "closed.dat"
    closed = read_wrdata(closed_path, ["vtop", "dvab", "inj", "vref"], least=1)
    vtop_v, dvab, injector, vref = (closed[name][0] for name in ("vtop", "dvab", "inj", "vref"))
    if not loop_started(injector, dvab, vref, nominal):
        raise MeasureError(f"{closed_path}:2: the closed-loop operating point is not a complete start "
                           f"(VREF {vref:.4g} V, VB - VA {dvab * 1e3:.4g} mV, injector {injector * 1e9:.4g} nA)")

    # the loop raises the current while VBT is below VAT
    sweep_path = folder / "sweep.dat"
    sweep = read_wrdata(sweep_path, ["v-sweep", "vtop", "drive", "inj"])
    vtop, drive, injector = ascending(sweep_path, sweep["vtop"], sweep["drive"], sweep["inj"])
    if vtop[-1] < vtop_v:
        raise MeasureError(f"{sweep_path}: the sweep ends at VTOP = {vtop[-1]:.4g} V, below the operating point")
    if injector[0] <= 10e-9:
        raise MeasureError(f"{sweep_path}: the injector carries at most 10 nA at the lowest VTOP")
    if drive[0] <= -drive_mv * 1e-3:
        raise MeasureError(f"{sweep_path}: the drive already exceeds {drive_mv} mV at the lowest VTOP")
    trip_v = first_passing(vtop, injector, 10e-9, falling=True)
    if trip_v is None:
        raise MeasureError(f"{sweep_path}: the injector never falls to 10 nA")
    drive_v = first_passing(vtop, drive, -drive_mv * 1e-3, falling=True)
    if drive_v is None or drive_v > vtop_v:
        raise MeasureError(f"{sweep_path}: the loop's drive never exceeds {drive_mv} mV below the operating point")

    trip_frac, drive_frac, margin = startup_window(vtop_v, trip_v, drive_v)
    figure("vtop_v", vtop_v)
    figure("trip_v", trip_v)
    figure("drive_v", drive_v)
    figure("trip_frac", trip_frac)
    figure("drive_frac", drive_frac)
    figure("release_margin", margin)


def run_loop(folder):
    """loop bench: phase margin, unity-gain frequency and low-frequency loop gain."""
    data = read_wrdata(folder / "loop.dat", ["frequency", "gain", "phase"])
    margin, unity, low = loop_margins(data["frequency"], data["gain"], data["phase"])
    figure("pm_deg", margin)
    figure("ugf_hz", unity)
    figure("gain_db", low)


def nominal(rsel):
    """Nominal VREF of the range that RSEL selects."""
    if rsel is None:
        raise MeasureError("RSEL is not set (SIGNOFF_RSEL)")
    if float(rsel) not in (0.0, 1.0):
        raise MeasureError(f"RSEL must be 0 or 1, not {rsel}")
    return 0.8 if float(rsel) else 0.5


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print a bench's figures from its waveform files.")
    parser.add_argument("bench", choices=["tc", "settle", "macro", "enable", "dip", "loop", "startup"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--ramp-us", type=float, default=os.environ.get("SIGNOFF_RAMP_US"))
    parser.add_argument("--rsel", type=float, default=os.environ.get("SIGNOFF_RSEL"))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.dir)
    try:
        if args.bench == "tc":
            run_tc(folder)
        elif args.bench in ("settle", "macro"):
            if args.ramp_us is None or args.rsel is None:
                raise MeasureError("the ramp time and RSEL are not set (SIGNOFF_RAMP_US, SIGNOFF_RSEL)")
            run = run_settle if args.bench == "settle" else run_macro
            run(folder, float(args.ramp_us) * 1e-6, nominal(args.rsel))
        elif args.bench == "enable":
            run_enable(folder, nominal(args.rsel))
        elif args.bench == "dip":
            run_dip(folder, nominal(args.rsel))
        elif args.bench == "startup":
            run_startup(folder, 0.5, 2.0)
        else:
            run_loop(folder)
    except MeasureError as error:
        sys.exit(f"measure {args.bench}: {error}")


if __name__ == "__main__":
    main()

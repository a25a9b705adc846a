"""Figures from the benches' waveform files."""

import argparse
import math
import os
import pathlib
import sys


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


def span_mv(values):
    """Largest minus smallest value, in mV."""
    if not values:
        raise MeasureError("no values")
    return (max(values) - min(values)) * 1e3


def within(value, nominal, share):
    """True when value lies within share of nominal."""
    return abs(value - nominal) <= share * abs(nominal)


def settle_time(times, values, start, band):
    """Time after start at which values last enter and then stay within band of the final value."""
    final = values[-1]
    limit = band * abs(final)
    last_outside = None
    for index, value in enumerate(values):
        if abs(value - final) > limit:
            last_outside = index
    if last_outside is None:
        return 0.0

    # interpolate the entry into the band
    t0, t1 = times[last_outside], times[last_outside + 1]
    e0 = abs(values[last_outside] - final) - limit
    e1 = abs(values[last_outside + 1] - final) - limit
    entry = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
    return max(0.0, entry - start)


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


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def run_tc(folder):
    """tc bench: box TC on both ranges and VDS of M2 over VT when hot."""
    data = read_wrdata(folder / "tc.dat", ["temp-sweep", "vref05", "vref08", "vds2", "inj"])
    temps = data["temp-sweep"]
    hot = temps.index(max(temps))
    if not all(within(v, 0.5, 0.15) for v in data["vref05"]):
        raise MeasureError("VREF on the 0.5 V range leaves 15% of nominal in the sweep")
    if not all(within(v, 0.8, 0.15) for v in data["vref08"]):
        raise MeasureError("VREF on the 0.8 V range leaves 15% of nominal in the sweep")
    figure("tc05_ppm", box_tc_ppm(temps, data["vref05"]))
    figure("tc08_ppm", box_tc_ppm(temps, data["vref08"]))
    thermal = 1.380649e-23 * (temps[hot] + 273.15) / 1.602176634e-19
    figure("vds2_vt", data["vds2"][hot] / thermal)
    figure("tc_inj_na", max(abs(value) for value in data["inj"]) * 1e9)


def run_line(folder):
    """line bench: VREF change over the supply range on both ranges."""
    for name, nominal in (("05", 0.5), ("08", 0.8)):
        data = read_wrdata(folder / f"line{name}.dat", ["v-sweep", "vref"])
        if not all(within(v, nominal, 0.15) for v in data["vref"]):
            raise MeasureError(f"VREF on the {nominal} V range leaves 15% of nominal in the sweep")
        figure(f"dvref{name}_mv", span_mv(data["vref"]))


def run_settle(folder, ramp_end, nominal):
    """settle bench: settling time, printed only for a complete start."""
    data = read_wrdata(folder / "settle.dat", ["time", "vref", "inj", "vtop", "start", "dvab"])
    injector = abs(data["inj"][-1])
    dvab = abs(data["dvab"][-1])
    startup = abs(data["start"][-1])
    figure("inj_na", injector * 1e9)
    figure("dvab_mv", dvab * 1e3)
    figure("istart_na", startup * 1e9)
    release = release_fraction(data["time"], data["inj"], data["vtop"], 10e-9)
    if release is None:
        print("settle: the injector never exceeded 10 nA, so no release figure is printed", flush=True)
    else:
        figure("release_frac", release)
    complete = injector <= 0.5e-9 and dvab <= 3e-3 and startup <= 10e-9 and within(data["vref"][-1], nominal, 0.15)
    if not complete:
        print("settle: no time printed, because the start is incomplete", flush=True)
        return
    figure("settle_us", settle_time(data["time"], data["vref"], ramp_end, 0.01) * 1e6)


def run_loop(folder):
    """loop bench: phase margin, unity-gain frequency and low-frequency loop gain."""
    data = read_wrdata(folder / "loop.dat", ["frequency", "gain", "phase"])
    margin, unity, low = loop_margins(data["frequency"], data["gain"], data["phase"])
    figure("pm_deg", margin)
    figure("ugf_hz", unity)
    figure("gain_db", low)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print a bench's figures from its waveform files.")
    parser.add_argument("bench", choices=["tc", "line", "settle", "loop"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--ramp-us", type=float, default=os.environ.get("SIGNOFF_RAMP_US"))
    parser.add_argument("--rsel", type=float, default=os.environ.get("SIGNOFF_RSEL"))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.dir)
    try:
        if args.bench == "tc":
            run_tc(folder)
        elif args.bench == "line":
            run_line(folder)
        elif args.bench == "settle":
            if args.ramp_us is None or args.rsel is None:
                raise MeasureError("the ramp time and RSEL are not set (SIGNOFF_RAMP_US, SIGNOFF_RSEL)")
            if float(args.rsel) not in (0.0, 1.0):
                raise MeasureError(f"RSEL must be 0 or 1, not {args.rsel}")
            run_settle(folder, float(args.ramp_us) * 1e-6, 0.8 if float(args.rsel) else 0.5)
        else:
            run_loop(folder)
    except MeasureError as error:
        sys.exit(f"measure {args.bench}: {error}")


if __name__ == "__main__":
    main()

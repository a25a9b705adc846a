"""gm/ID tables of the kit's LV transistors."""

import argparse
import csv
import os
import pathlib
import subprocess
import sys

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
LENGTHS_UM = [0.13, 0.2, 0.3, 0.5, 1.0, 2.0, 5.0, 10.0]
VDS_V = [0.1, 0.3, 0.6]
WIDTH_UM = 5.0
VGS_STEP_V = 0.01
VGS_MAX_V = 1.2
DVDS_V = 0.01
COLUMNS = ["device", "l_um", "vds_v", "vgs_v", "id_per_um_a", "gm_over_id", "gds_over_id"]
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"


def deck_text(device, data_dir):
    """Return an ngspice deck that sweeps VGS for every L and VDS of the table."""
    sign = -1 if device == "pmos" else 1
    lines = [
        f"* gm/ID sweep of {DEVICES[device]}",
        f".lib {os.path.expandvars(MODELS)}/cornerMOSlv.lib mos_tt",
        ".param length=1u",
        f"Vg g 0 0",
        f"Vd d 0 0",
        f"X1 d g 0 0 {DEVICES[device]} w={WIDTH_UM}u l={{length}}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for length in LENGTHS_UM:
        lines.append(f"alterparam length={length}u")
        lines.append("reset")
        for vds in VDS_V:
            for index, drain in enumerate((vds, vds + DVDS_V)):
                lines.append(f"alter Vd dc={sign * drain:.4f}")
                lines.append(f"dc Vg 0 {sign * VGS_MAX_V} {sign * VGS_STEP_V}")
                lines.append("let id = abs(i(Vd))")
                lines.append(f"wrdata {data_dir}/{device}_{length}_{vds}_{index}.dat id")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_sweep(path):
    """Return (vgs, id) lists from one wrdata file, failing on a garbled line."""
    vgs, current = [], []
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) != 2:
            raise ValueError(f"{path}:1: expected two column names, found {header}")
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected two numbers, found {line.strip()!r}")
            vgs.append(abs(float(fields[0])))
            current.append(float(fields[1]))
    if len(vgs) < 3:
        raise ValueError(f"{path}: too few points ({len(vgs)})")
    return vgs, current


def table_rows(device, length, vds, sweep, sweep_dvds):
    """Return table rows from a VGS sweep at VDS and at VDS + DVDS."""
    vgs, current = sweep
    _, current_dvds = sweep_dvds
    rows = []
    for index in range(1, len(vgs) - 1):
        if current[index] <= 0:
            continue
        gm = (current[index + 1] - current[index - 1]) / (vgs[index + 1] - vgs[index - 1])
        gds = (current_dvds[index] - current[index]) / DVDS_V
        rows.append([device, length, vds, round(vgs[index], 4), current[index] / WIDTH_UM,
                     gm / current[index], gds / current[index]])
    return rows


def write_table(device, out_dir, work_dir):
    """Simulate one device and write its CSV table."""
    deck = work_dir / f"{device}.sp"
    deck.write_text(deck_text(device, work_dir))
    print(f"tables: simulating {DEVICES[device]}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work_dir, capture_output=True, text=True)
    (work_dir / f"{device}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"tables: ngspice failed on {deck} (see {work_dir / (device + '.log')})")
    out = out_dir / f"{DEVICES[device]}.csv"
    with open(out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for length in LENGTHS_UM:
            for vds in VDS_V:
                sweeps = [read_sweep(work_dir / f"{device}_{length}_{vds}_{index}.dat") for index in (0, 1)]
                writer.writerows(table_rows(device, length, vds, *sweeps))
    print(f"tables: wrote {out}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write gm/ID tables at tt and 27 C.")
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args(argv)
    if "PDK_ROOT" not in os.environ:
        sys.exit("tables: PDK_ROOT is not set")
    out_dir = pathlib.Path(args.out).resolve()
    work_dir = out_dir / "sim"
    work_dir.mkdir(parents=True, exist_ok=True)
    spiceinit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    text = spiceinit.read_text().replace("$PDK_ROOT/$PDK", os.environ["PDK_ROOT"] + "/ihp-sg13g2")
    (work_dir / ".spiceinit").write_text(text + "\nset num_threads=1\n")
    for device in DEVICES:
        write_table(device, out_dir, work_dir)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ==============================================================================
# gmid.py : gm/ID tables of the sg13_hv devices
# ==============================================================================

import argparse
import concurrent.futures
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT         = Path(__file__).resolve().parents[1]
TABLE_DIR    = ROOT / "build" / "gmid"
MAX_JOBS     = 2

# ------------------------------------------------------------------------------
# Sweep settings
# ------------------------------------------------------------------------------

CORNERS = {
    "tt":        {"lib": "mos_tt", "temp": 27},
    "slow_cold": {"lib": "mos_ss", "temp": -40},
    "fast_hot":  {"lib": "mos_ff", "temp": 85},
}

DEVICES = {
    "nmos": {"cell": "sg13_hv_nmos", "sign": 1,  "lengths": (0.45, 1, 2, 4, 8)},
    "pmos": {"cell": "sg13_hv_pmos", "sign": -1, "lengths": (0.40, 1, 2, 4, 8)},
}

WIDTH_UM     = 10.0
EXTENSION_UM = 0.3
VDS          = 0.9
VGS_STOP     = 1.8
VGS_STEP     = 0.01
VGS_POINTS   = int(round(VGS_STOP / VGS_STEP)) + 1

COLUMNS      = ("l_um", "vgs", "id_per_w", "gm_id", "gm_gds", "ft_hz", "vth")
QUANTITIES   = ("ids", "gm", "gds", "cgg", "vth")

SUMMARY_GM_ID   = (10, 15, 20)
SUMMARY_LENGTHS = (1, 2, 4)


class SweepError(Exception):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def operating_point(device, index, quantity):
    # The kit's subcircuit holds the PSP instance N<cell>, so the model's own
    # operating point is reachable through the subcircuit path.
    cell = DEVICES[device]["cell"]
    return f"@n.x{index}.n{cell}[{quantity}]"


def operating_points(device):
    return [operating_point(device, index, quantity)
            for index in range(1, len(DEVICES[device]["lengths"]) + 1)
            for quantity in QUANTITIES]


def write_deck(corner, device, path, data_path):
    spec      = DEVICES[device]
    sign      = spec["sign"]
    area      = WIDTH_UM * EXTENSION_UM * 1e-12
    perimeter = 2 * (WIDTH_UM + EXTENSION_UM) * 1e-6
    lines     = [
        f"* {corner} {spec['cell']} gm/ID sweep",
        f".lib cornerMOShv.lib {CORNERS[corner]['lib']}",
        f".temp {CORNERS[corner]['temp']}",
        ".option method=gear reltol=1e-4 num_threads=1",
        "",
        "* devices under test",
    ]
    for index, length in enumerate(spec["lengths"], start=1):
        lines.append(
            f"X{index} d g 0 0 {spec['cell']} w={WIDTH_UM:g}u l={length:g}u ng=1 "
            f"as={area:.4g} ad={area:.4g} ps={perimeter:.4g} pd={perimeter:.4g}")
    vectors = operating_points(device)
    lines += [
        "",
        "* bias",
        f"Vds d 0 {sign * VDS:g}",
        "Vgs g 0 0",
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(vectors),
        f"dc Vgs 0 {sign * VGS_STOP:g} {sign * VGS_STEP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata {data_path.name} " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ]
    path.write_text("\n".join(lines))
    return vectors


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run_deck(corner, device, work_dir):
    stem      = f"{corner}_{device}"
    deck      = work_dir / f"{stem}.sp"
    data_path = work_dir / f"{stem}.dat"
    log_path  = work_dir / f"{stem}.log"
    for stale in (data_path, log_path):
        stale.unlink(missing_ok=True)
    vectors = write_deck(corner, device, deck, data_path)

    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=work_dir,
                                    stdout=log, stderr=subprocess.STDOUT,
                                    env=environment)
    except OSError as problem:
        raise SweepError(f"{stem}: cannot start ngspice ({problem})") from problem

    log_text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise SweepError(f"{stem}: ngspice exited with {result.returncode}, see {log_path}")
    for line in log_text.splitlines():
        if line.lower().startswith("error") or "simulation(s) aborted" in line:
            raise SweepError(f"{stem}: {line.strip()} (see {log_path})")
    return read_data(stem, data_path, vectors)


def read_data(stem, data_path, vectors, points=VGS_POINTS):
    if not data_path.exists():
        raise SweepError(f"{stem}: ngspice wrote no data ({data_path} is missing)")
    with open(data_path) as handle:
        header = handle.readline().split()
    missing = [name for name in vectors if name not in header]
    if missing:
        raise SweepError(f"{stem}: missing columns {', '.join(missing)}")
    try:
        values = np.loadtxt(data_path, skiprows=1, ndmin=2)
    except ValueError as problem:
        raise SweepError(f"{stem}: unreadable data in {data_path} ({problem})") from problem
    if values.shape != (points, len(header)):
        raise SweepError(f"{stem}: expected {points} rows of {len(header)} columns, "
                         f"read {values.shape}")
    if not np.all(np.isfinite(values)):
        raise SweepError(f"{stem}: data holds nan or inf")
    vgs = np.abs(values[:, 0])
    return vgs, {name: values[:, header.index(name)] for name in vectors}


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def build_rows(corner, device, vgs, data, width_um=WIDTH_UM):
    spec = DEVICES[device]
    stem = f"{corner}_{device}"
    rows = []
    for index, length in enumerate(spec["lengths"], start=1):
        ids = np.abs(data[operating_point(device, index, "ids")])
        gm  = np.abs(data[operating_point(device, index, "gm")])
        gds = np.abs(data[operating_point(device, index, "gds")])
        cgg = np.abs(data[operating_point(device, index, "cgg")])
        vth = np.abs(data[operating_point(device, index, "vth")])
        if ids[-1] <= 0 or np.any(ids <= 0) or np.any(gds <= 0) or np.any(cgg <= 0):
            raise SweepError(f"{stem}: zero current, gds or gate charge at L {length:g} um")

        # gm cross-check
        # A wrong instance path, sign or scale reads as a gm far from the slope of id.
        slope  = np.gradient(ids, vgs)
        strong = ids > 1e-3 * ids[-1]
        error  = np.abs(slope[strong] - gm[strong]) / gm[strong]
        if np.median(error) > 0.02:
            raise SweepError(f"{stem}: gm differs from d(id)/d(vgs) by "
                             f"{100 * np.median(error):.1f}% at L {length:g} um")

        id_per_w = ids / (width_um * 1e-6)
        gm_id    = gm / ids
        gm_gds   = gm / gds
        ft_hz    = gm / (2 * math.pi * cgg)
        for point in range(len(vgs)):
            rows.append((length, vgs[point], id_per_w[point], gm_id[point],
                         gm_gds[point], ft_hz[point], vth[point]))
    return rows


def write_table(path, rows):
    # Written aside and renamed, so a failed run leaves no table behind.
    partial = path.with_suffix(".csv.partial")
    with open(partial, "w") as handle:
        handle.write(",".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(f"{row[0]:g},{row[1]:.4f}," +
                         ",".join(f"{value:.6g}" for value in row[2:]) + "\n")
    partial.replace(path)


def sweep_one(corner, device, out_dir, work_dir):
    table = out_dir / f"{corner}_{device}.csv"
    table.unlink(missing_ok=True)
    vgs, data = run_deck(corner, device, work_dir)
    write_table(table, build_rows(corner, device, vgs, data))
    return table


def sweep(corners, devices, out_dir, jobs):
    if not os.environ.get("PDK_ROOT"):
        raise SweepError("PDK_ROOT is not set")
    work_dir = out_dir / "work"
    work_dir.mkdir(parents=True, exist_ok=True)
    init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not init.exists():
        raise SweepError(f"{init} is missing")
    shutil.copyfile(init, work_dir / ".spiceinit")

    runs     = [(corner, device) for corner in corners for device in devices]
    count    = max(1, min(jobs, MAX_JOBS))
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=count) as pool:
        futures = {pool.submit(sweep_one, corner, device, out_dir, work_dir): (corner, device)
                   for corner, device in runs}
        for future in concurrent.futures.as_completed(futures):
            try:
                print(f"wrote {future.result()}")
            except SweepError as problem:
                failures.append(str(problem))
    for failure in sorted(failures):
        print(f"gmid: {failure}", file=sys.stderr)
    return not failures


# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------

def read_table(path):
    path = Path(path)
    if not path.exists():
        raise SweepError(f"{path} is missing (make gmid writes it)")
    with open(path) as handle:
        header = handle.readline().strip().split(",")
    if tuple(header) != COLUMNS:
        raise SweepError(f"{path}: columns {header}, expected {list(COLUMNS)}")
    try:
        values = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except ValueError as problem:
        raise SweepError(f"{path}: unreadable table ({problem})") from problem
    if values.size == 0 or values.shape[1] != len(COLUMNS):
        raise SweepError(f"{path}: empty or ragged table")
    return {name: values[:, index] for index, name in enumerate(COLUMNS)}


def interpolate(table, length, gm_id):
    chosen = np.isclose(table["l_um"], length, rtol=0, atol=1e-6)
    if not np.any(chosen):
        lengths = ", ".join(f"{value:g}" for value in np.unique(table["l_um"]))
        raise SweepError(f"no L {length:g} um in the table, only {lengths}")
    rows = {name: column[chosen] for name, column in table.items()}

    # Above its weak-inversion peak gm/ID falls with vgs, so it is single valued there.
    peak    = int(np.argmax(rows["gm_id"]))
    falling = rows["gm_id"][peak:]
    if not falling[-1] <= gm_id <= falling[0]:
        raise SweepError(f"gm/ID {gm_id:g} /V lies outside "
                         f"{falling[-1]:.2f} to {falling[0]:.2f} /V at L {length:g} um")
    if np.any(np.diff(falling) > 0):
        raise SweepError(f"gm/ID is not monotonic above its peak at L {length:g} um")

    point = {}
    for name in ("vgs", "id_per_w", "gm_gds", "ft_hz", "vth"):
        point[name] = float(np.interp(gm_id, falling[::-1], rows[name][peak:][::-1]))
    return point


def lookup(device, corner, length, gm_id, table_dir=TABLE_DIR):
    """Operating point at a target gm/ID, with id_per_w in uA/um (A/m)."""
    table = read_table(Path(table_dir) / f"{corner}_{device}.csv")
    return interpolate(table, length, gm_id)


def summary(table_dir=TABLE_DIR):
    lines = [f"ID/W in uA/um at VDS {VDS:g} V (|VDS| for pmos)",
             f"{'device':8}{'L um':>6}{'gm/ID':>7}" +
             "".join(f"{corner:>11}" for corner in CORNERS)]
    for device in DEVICES:
        tables = {corner: read_table(Path(table_dir) / f"{corner}_{device}.csv")
                  for corner in CORNERS}
        for length in SUMMARY_LENGTHS:
            for gm_id in SUMMARY_GM_ID:
                cells = []
                for corner in CORNERS:
                    try:
                        cells.append(f"{interpolate(tables[corner], length, gm_id)['id_per_w']:11.3g}")
                    except SweepError:
                        cells.append(f"{'n/a':>11}")
                lines.append(f"{device:8}{length:6g}{gm_id:7g}" + "".join(cells))
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main():
    parser   = argparse.ArgumentParser(description="gm/ID tables of sg13_hv_nmos and sg13_hv_pmos")
    commands = parser.add_subparsers(dest="command", required=True)

    sweeper = commands.add_parser("sweep", help="simulate, write the tables and print the summary")
    sweeper.add_argument("--corner", nargs="+", choices=CORNERS, default=list(CORNERS))
    sweeper.add_argument("--device", nargs="+", choices=DEVICES, default=list(DEVICES))
    sweeper.add_argument("--out-dir", default=str(TABLE_DIR))
    sweeper.add_argument("--jobs", type=int, default=MAX_JOBS)

    finder = commands.add_parser("lookup", help="operating point at one gm/ID")
    finder.add_argument("--device", choices=DEVICES, required=True)
    finder.add_argument("--corner", choices=CORNERS, required=True)
    finder.add_argument("--l", type=float, required=True, help="channel length in um")
    finder.add_argument("--gm-id", type=float, required=True, help="gm/ID in 1/V")
    finder.add_argument("--dir", default=str(TABLE_DIR))

    reporter = commands.add_parser("summary", help="ID/W of the three corners")
    reporter.add_argument("--dir", default=str(TABLE_DIR))

    arguments = parser.parse_args()
    try:
        if arguments.command == "sweep":
            out_dir = Path(arguments.out_dir)
            if not sweep(arguments.corner, arguments.device, out_dir, arguments.jobs):
                return 1
            if set(arguments.corner) == set(CORNERS) and set(arguments.device) == set(DEVICES):
                text = summary(out_dir)
                (out_dir / "summary.txt").write_text(text + "\n")
                print(text)
        elif arguments.command == "lookup":
            point = lookup(arguments.device, arguments.corner, arguments.l, arguments.gm_id,
                           arguments.dir)
            print(f"{arguments.corner} {arguments.device} L {arguments.l:g} um, "
                  f"gm/ID {arguments.gm_id:g} /V")
            print(f"  id_per_w  {point['id_per_w']:10.4g} uA/um")
            print(f"  vgs       {point['vgs']:10.4f} V")
            print(f"  gm_gds    {point['gm_gds']:10.4g}")
            print(f"  ft        {point['ft_hz'] / 1e9:10.4g} GHz")
        else:
            print(summary(arguments.dir))
    except SweepError as problem:
        print(f"gmid: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

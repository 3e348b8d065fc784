# ==============================================================================
# blocks.py : block runs in ngspice that give the model its parameters
# ==============================================================================

import json
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

from model import equations
from model.measure import MeasureError, read_numbers, read_table


DECKS = Path(__file__).resolve().parent / "decks"

# Supplies at which the DC blocks are characterised. The corner's own VIN is
# added to them.
VIN_LEVELS = (1.62, 1.71, 1.80, 1.89, 1.98)

# Output level at which the blocks that see VOUT are held
VOUT_LEVEL = 1.2

# Loads of the agreement points and of the wake
AGREEMENT_LOADS = (0.0, 0.01)
WAKE_LOAD       = 0.01

# ss at which the soft-start input's load is taken, mid-way up the ramp
RAMP_MIDPOINT   = 0.5

# Outer sweeps of the amplifier's decks: the sense current of ea.sp and the ss
# level of ea_wake.sp, as their dc lines step them
EA_SENSE_STEPS = tuple(step * 5e-6 for step in range(17))
WAKE_SS_STEPS  = tuple(round(0.2 + step * 0.02, 4) for step in range(41))


class RunError(Exception):
    pass


# ------------------------------------------------------------------------------
# Simulator
# ------------------------------------------------------------------------------

class Simulator:
    """Runs the model's decks on the sign-off's header and netlist."""

    def __init__(self, work, header, netlist, root, vddl):
        self.work    = Path(work)
        self.header  = Path(header)
        self.netlist = Path(netlist)
        self.root    = Path(root)
        self.vddl    = vddl
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise RunError(f"{path} is missing")

    def spiceinit(self):
        osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                 "set wr_singlescale", "set wr_vecnames"]
        lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
        return "\n".join(lines) + "\n"

    def run(self, deck, name, **params):
        folder = self.work / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)

        # run folder
        shutil.copy(self.header, folder / "header.spice")
        shutil.copy(self.netlist, folder / "cells.spice")
        (folder / ".spiceinit").write_text(self.spiceinit())
        (folder / "core.spice").write_text(f'.include "{self.root / "spice" / "snap_rail_core.sp"}"\n')
        values = {"vddl": self.vddl, "vout_level": VOUT_LEVEL} | params
        (folder / "params.spice").write_text("".join(f".param {key} = {float(value)!r}\n" for key, value in values.items()))
        shutil.copy(DECKS / deck, folder / "deck.sp")

        # simulation
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / "run.log").write_text(log)
        failed = [line for line in log.splitlines()
                  if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()
                  or "no such vector" in line.lower() or "doanalyses: timestep too small" in line.lower()]
        if result.returncode != 0 or failed:
            detail = failed[0] if failed else f"exit {result.returncode}"
            raise RunError(f"{name}: {detail} (see {folder / 'run.log'})")
        return folder


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

def sweep_grid(scale, column, outer_count):
    """The inner sweep's scale and the column as rows of the outer sweep.

    wrdata writes the inner scale again for each outer step, so a row ends
    where the scale falls back.
    """
    restarts = np.flatnonzero(np.diff(scale) < 0)
    inner_count = int(restarts[0]) + 1 if restarts.size else len(scale)
    if len(scale) != inner_count * outer_count:
        raise MeasureError(f"{len(scale)} points are not {outer_count} sweeps of {inner_count}")
    return scale[:inner_count], column.reshape(outer_count, inner_count)


def characterise(simulator, corner_vin):
    """Run every block and return the model's parameter tables."""
    vin_levels = sorted(set(VIN_LEVELS) | {round(corner_vin, 4)})
    tables = {"vin_levels": vin_levels, "vddl": simulator.vddl}

    # divider
    folder = simulator.run("divider.sp", "divider")
    vout, columns = read_table(folder / "divider_dc.txt", ["v(fb)", "v(pgtap)", "i(vout_source)"])
    frequency, noise = read_table(folder / "divider_noise.txt", ["onoise_spectrum"])
    ac_frequency, ac = read_table(folder / "divider_ac.txt", ["fb_real", "fb_imag", "pgtap_real", "pgtap_imag"])
    tables["divider"] = {
        "vout":     vout.tolist(),
        "fb":       columns["v(fb)"].tolist(),
        "pgtap":    columns["v(pgtap)"].tolist(),
        "current":  (-columns["i(vout_source)"]).tolist(),
        "noise_frequency": frequency.tolist(),
        "noise_fb": noise["onoise_spectrum"].tolist(),
        "ac_frequency": ac_frequency.tolist(),
        "fb_ac":    {"real": ac["fb_real"].tolist(), "imag": ac["fb_imag"].tolist()},
        "pgtap_ac": {"real": ac["pgtap_real"].tolist(), "imag": ac["pgtap_imag"].tolist()},
    }

    # soft-start's settled level; the wake's ramp is run later with its load
    settled_ss = {}
    for vin in vin_levels:
        folder = simulator.run("softstart.sp", f"softstart_{vin:.2f}", vin_level=vin, ss_load=0.0)
        _, columns = read_table(folder / "softstart_tran.txt", ["v(ss)"])
        settled_ss[vin] = float(columns["v(ss)"][-1])
    tables["softstart"] = {"settled": [settled_ss[vin] for vin in vin_levels]}

    # pass device and transient path, per VIN
    tables["pass"] = []
    tables["fastpath"] = []
    for vin in vin_levels:
        isense_level = 0.75
        folder = simulator.run("pass.sp", f"pass_{vin:.2f}", vin_level=vin, isense_level=isense_level)
        drive, columns = read_table(folder / "pass_dc.txt", ["v(drive)", "i(vout_source)", "i(visense)"])
        tables["pass"].append({
            "drive":   columns["v(drive)"].tolist(),
            "current": columns["i(vout_source)"].tolist(),
            "sense":   columns["i(visense)"].tolist(),
            "isense_level": isense_level,
        })

        folder = simulator.run("fastpath.sp", f"fastpath_{vin:.2f}", vin_level=vin, ss_level=settled_ss[vin])
        _, columns = read_table(folder / "fastpath_dc.txt", ["v(drive)", "i(vout_source)", "i(vsg_source)"])
        tables["fastpath"].append({
            "drive":         columns["v(drive)"].tolist(),
            "vout_current":  (-columns["i(vout_source)"]).tolist(),
            "drive_current": columns["i(vsg_source)"].tolist(),
        })

    # amplifier DC transfer, per VIN
    tables["ea"] = []
    for vin in vin_levels:
        folder = simulator.run("ea.sp", f"ea_{vin:.2f}", vin_level=vin, ss_level=settled_ss[vin], drive_current=0.0)
        scale, columns = read_table(folder / "ea_dc.txt", ["v(drive)", "v(isense)"])
        fb, drive = sweep_grid(scale, columns["v(drive)"], len(EA_SENSE_STEPS))
        _, isense = sweep_grid(scale, columns["v(isense)"], len(EA_SENSE_STEPS))
        tables["ea"].append({"fb": fb.tolist(), "sense": list(EA_SENSE_STEPS),
                             "drive": drive.tolist(), "isense": isense.tolist()})

    # amplifier current on the ramp
    folder = simulator.run("ea_tail.sp", "ea_tail", vin_level=corner_vin)
    on_current, off_current = read_numbers(folder / "ea_tail.txt", 2)
    tables["ea_current"] = on_current - off_current

    # power-good comparator
    folder = simulator.run("pgcomp.sp", "pgcomp", vin_level=corner_vin)
    tap_up, rise = read_table(folder / "pgcomp_rise.txt", ["v(bad)"])
    tap_down, fall = read_table(folder / "pgcomp_fall.txt", ["v(bad)"])
    time, tran = read_table(folder / "pgcomp_tran.txt", ["v(tap)", "v(bad)"])
    tables["pgcomp"] = {
        "tap_up": tap_up.tolist(), "bad_up": rise["v(bad)"].tolist(),
        "tap_down": tap_down.tolist(), "bad_down": fall["v(bad)"].tolist(),
        "time": time.tolist(), "tap": tran["v(tap)"].tolist(), "bad": tran["v(bad)"].tolist(),
    }

    # sequencer
    folder = simulator.run("seq.sp", "seq")
    time, columns = read_table(folder / "seq_tran.txt", ["v(en)", "v(pass_en)", "v(bad)", "v(pg)"])
    tables["seq"] = {"time": time.tolist()} | {name: values.tolist() for name, values in columns.items()}

    return tables


def characterise_operating_points(simulator, model, corner_vin):
    """Noise and wake runs, which need the DC balance the model finds."""
    tables = model.tables
    tables["noise"] = {}
    for load in AGREEMENT_LOADS:
        point = equations.operating_point(model, load, corner_vin)
        folder = simulator.run("ea_noise.sp", f"ea_noise_{load * 1e3:g}mA", vin_level=corner_vin,
                               ss_level=point.ss, fb_level=point.fb, isense_current=point.sense,
                               drive_current=point.drive_current)
        frequency, noise = read_table(folder / "ea_noise.txt", ["inoise_spectrum"])
        _, drive = read_table(folder / "ea_noise_op.txt", ["v(drive)"])
        if abs(float(drive["v(drive)"][0]) - point.drive) > 0.05:
            raise RunError(f"ea_noise at {load * 1e3:g} mA: drive {drive['v(drive)'][0]:.3f} V, "
                           f"the balance gave {point.drive:.3f} V")
        tables["noise"][f"{load:g}"] = {"frequency": frequency.tolist(), "ea_input": noise["inoise_spectrum"].tolist()}

    folder = simulator.run("reference.sp", "reference")
    frequency, noise = read_table(folder / "reference_noise.txt", ["onoise_spectrum"])
    tables["reference_noise"] = {"frequency": frequency.tolist(), "density": noise["onoise_spectrum"].tolist()}

    point = equations.operating_point(model, WAKE_LOAD, corner_vin)
    folder = simulator.run("ea_wake.sp", "ea_wake", vin_level=corner_vin, isense_current=point.sense,
                           drive_current=point.drive_current)
    scale, columns = read_table(folder / "ea_wake_dc.txt", ["v(drive)"])
    fb, drive = sweep_grid(scale, columns["v(drive)"], len(WAKE_SS_STEPS))
    tables["ea_wake"] = {"fb": fb.tolist(), "ss": list(WAKE_SS_STEPS), "drive": drive.tolist(),
                         "drive_needed": point.drive}

    # soft-start input as the ramp loads it, then the ramp again with that load
    ss_grid, fb_grid = equations.ramp_balances(model)
    mid = RAMP_MIDPOINT
    folder = simulator.run("ea_ss_input.sp", "ea_ss_input", vin_level=corner_vin, ss_level=mid,
                           fb_level=float(np.interp(mid, ss_grid, fb_grid)), isense_current=point.sense,
                           drive_current=point.drive_current)
    self_capacitance, coupling = read_numbers(folder / "ea_ss_input.txt", 2)
    follow = float(np.interp(mid + 0.01, ss_grid, fb_grid) - np.interp(mid - 0.01, ss_grid, fb_grid)) / 0.02
    load = self_capacitance + coupling * follow
    if load < 0:
        raise RunError(f"the soft-start input's load reads {load:.3g} F")
    folder = simulator.run("softstart.sp", "softstart_loaded", vin_level=corner_vin, ss_load=load)
    time, columns = read_table(folder / "softstart_tran.txt", ["v(ss)", "v(pass_en)"])
    tables["softstart"]["input_load"] = load
    tables["softstart"]["ramp"] = {"time": time.tolist(), "ss": columns["v(ss)"].tolist(),
                                   "pass_en": columns["v(pass_en)"].tolist(), "vin": corner_vin}
    return tables


def circuit_reference(simulator, corner_vin):
    """Whole core with every block at 0 and 10 mA, from a settled transient."""
    folder = simulator.run("circuit.sp", "circuit", vin_level=corner_vin)
    no_load, no_load_early, full_load, full_load_early = read_numbers(folder / "circuit_vout.txt", 4)
    drift = max(abs(no_load - no_load_early), abs(full_load - full_load_early))
    return {"vout": [no_load, full_load], "drift": drift}


def save(tables, path):
    Path(path).write_text(json.dumps(tables))


def load(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise RunError(f"{path}: {error}") from error

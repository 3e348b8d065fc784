#!/usr/bin/env python3
# ==============================================================================
# tian.py : loop gain and phase margin from Tian probe runs
# ==============================================================================

import argparse
import math
import sys

import numpy as np

from waves import read_wrdata


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

PROBE_HEADER = ["frequency", "vd1", "vd1", "vg1", "vg1", "ig2", "ig2"]


class ProbeError(Exception):
    pass


def read_probe(path):
    """Read an ngspice wrdata file holding vd1, vg1 and ig2 as complex columns."""
    data = read_wrdata(path, PROBE_HEADER, error=ProbeError, plot_prefix=True)
    drive = data[:, 1] + 1j * data[:, 2]
    gate = data[:, 3] + 1j * data[:, 4]
    current = data[:, 5] + 1j * data[:, 6]
    return data[:, 0], drive, gate, current


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def loop_gain(drive, gate, current):
    """Combine the voltage and current injections (Tian et al., 2001).

    drive and gate are the driver-side and load-side voltages with 1 V
    injected between them; current is the current into the load side with
    1 A injected into the driver node.
    """
    voltage_ratio = -drive / gate
    current_ratio = (1 - current) / current
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------

def crossings(frequency, gain):
    """Phase margin at every downward unity-gain crossing, as (hz, degrees)."""
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))

    if magnitude_db[0] <= 0:
        raise ProbeError("loop gain is below unity at the lowest frequency")

    found = []
    for k in range(len(frequency) - 1):
        if magnitude_db[k] > 0 >= magnitude_db[k + 1]:
            share = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
            log_hz = math.log10(frequency[k]) + share * (
                math.log10(frequency[k + 1]) - math.log10(frequency[k]))
            at_cross = phase[k] + share * (phase[k + 1] - phase[k])
            margin = (180 + at_cross + 180) % 360 - 180
            found.append((10 ** log_hz, margin))

    if not found:
        raise ProbeError("loop gain never falls through unity")
    return found


def worst_margin(frequency, gain):
    return min(crossings(frequency, gain), key=lambda item: item[1])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="phase margin from Tian probes")
    parser.add_argument("probes", nargs="+", metavar="NAME=FILE")
    arguments = parser.parse_args(argv)

    try:
        for probe in arguments.probes:
            name, separator, path = probe.partition("=")
            if not separator or not name or not path:
                raise ProbeError(f"{probe}: expected NAME=FILE")
            frequency, drive, gate, current = read_probe(path)
            gain = loop_gain(drive, gate, current)
            hz, margin = worst_margin(frequency, gain)
            print(f"pm = {margin:.2f}")
            print(f"pm_{name} = {margin:.2f}")
            print(f"crossover_{name}_mhz = {hz / 1e6:.4g}")
    except ProbeError as error:
        print(f"tian: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

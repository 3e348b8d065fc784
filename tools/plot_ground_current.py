#!/usr/bin/env python3
# ==============================================================================
# plot_ground_current.py : ground current against load current
# ==============================================================================

import argparse
import math
import re
import sys

from waves import CurveError, parse_pairs

FIGURE    = re.compile(r"^iq = (\S+)\s*$")
MIN_LOADS = 2
CAPTION   = "iq bench as ground_current, tt, extracted amplifier"


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_supply_ua(path):
    """The one iq figure, VIN's average current in uA, of a run log."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CurveError(f"{path}: {error.strerror}")

    if not lines:
        raise CurveError(f"{path}: empty")

    found = [match[1] for match in map(FIGURE.match, lines) if match]
    if len(found) != 1:
        raise CurveError(f"{path}: {len(found)} iq lines, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise CurveError(f"{path}: iq {found[0]} is not a number")
    if not math.isfinite(value):
        raise CurveError(f"{path}: iq is {found[0]}")
    return value


# ------------------------------------------------------------------------------
# Ground current
# ------------------------------------------------------------------------------

def ground_current_ua(load_a, supply_ua):
    """VIN current less the load, in uA."""
    # The bench's sink fades below 20 mV, so at 1.2 V it carries 0.014% less
    # than its nominal load, and this reads 1.4 uA low at 10 mA.
    return supply_ua - load_a * 1e6


def ground_curve(runs):
    """(load in mA, ground current in uA) for each LOAD=LOG pair, in order of load."""
    pairs = parse_pairs(runs)
    if len(pairs) < MIN_LOADS:
        raise CurveError(f"{len(pairs)} loads given, a curve needs at least {MIN_LOADS}")
    return [(load * 1e3, ground_current_ua(load, read_supply_ua(path))) for load, path in pairs]


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot(curve, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    loads, ground = zip(*curve)
    figure, axis = plt.subplots(figsize=(6, 4))
    axis.plot(loads, ground, "o-")
    for load, current in curve:
        axis.annotate(f"{current:.0f}", (load, current), textcoords="offset points",
                      xytext=(0, 6), ha="center", fontsize="small")
    axis.set_xlabel("load current (mA)")
    axis.set_ylabel("ground current (uA)")
    axis.set_ylim(0, 1.15 * max(ground))
    axis.grid(True, linewidth=0.3)
    axis.set_title(f"snap-rail ground current, VIN current less the load\n{CAPTION}",
                   fontsize="medium")
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="ground current from iq runs at several loads")
    parser.add_argument("target", metavar="PNG")
    parser.add_argument("runs", nargs="+", metavar="LOAD=LOG")
    arguments = parser.parse_args(argv)

    try:
        curve = ground_curve(arguments.runs)
        for load, current in curve:
            print(f"ground_ua_{load:g}ma".replace(".", "p") + f" = {current:.2f}")
        plot(curve, arguments.target)
    except CurveError as error:
        print(f"plot_ground_current: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ==============================================================================
# plot_loop.py : loop gain and phase from the Tian probes
# ==============================================================================

import argparse
import math
import sys

import numpy as np

from waves import CurveError, parse_pairs
from tian import ProbeError, loop_gain, read_probe, worst_margin

PROBES  = ("gate", "fb")
STYLES  = {"gate": "-", "fb": "--"}
CAPTION = "loop bench, tt, extracted amplifier"


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

class Probe:
    """One probe's loop gain and the crossing of least phase margin."""

    def __init__(self, path):
        try:
            frequency, drive, gate, current = read_probe(path)
            self.frequency = frequency
            self.gain      = loop_gain(drive, gate, current)
            self.crossover_hz, self.margin = worst_margin(frequency, self.gain)
        except ProbeError as error:
            message = str(error)
            raise CurveError(message if message.startswith(str(path)) else f"{path}: {message}")

    def magnitude_db(self):
        return 20 * np.log10(np.abs(self.gain))

    def phase_deg(self):
        return np.degrees(np.unwrap(np.angle(self.gain)))

    def phase_at_crossover(self):
        """The plotted phase at the marked crossing, on the curve's own branch."""
        return float(np.interp(math.log10(self.crossover_hz), np.log10(self.frequency),
                               self.phase_deg()))


def read_loads(pairs):
    """LOAD=GATE_FILE,FB_FILE arguments as (load in A, {probe: Probe})."""
    loads = []
    for amps, files in parse_pairs(pairs):
        paths = files.split(",")
        if len(paths) != len(PROBES) or not all(paths):
            raise CurveError(f"{files}: expected GATE_FILE,FB_FILE")
        loads.append((amps, {name: Probe(path) for name, path in zip(PROBES, paths)}))
    return loads


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot(loads, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    for index, (amps, probes) in enumerate(loads):
        colour = f"C{index}"
        for name in PROBES:
            probe = probes[name]
            label = (f"{amps * 1e3:g} mA {name}: {probe.margin:.1f} deg at "
                     f"{probe.crossover_hz / 1e6:.3g} MHz")
            top.semilogx(probe.frequency, probe.magnitude_db(), STYLES[name],
                         color=colour, label=label)
            bottom.semilogx(probe.frequency, probe.phase_deg(), STYLES[name], color=colour)
            top.plot(probe.crossover_hz, 0, "o", color=colour)
            bottom.plot(probe.crossover_hz, probe.phase_at_crossover(), "o", color=colour)

    # Unity gain and the phase that the margins count from
    top.axhline(0, color="grey", linewidth=0.8)
    bottom.axhline(-180, color="grey", linewidth=0.8)

    top.set_ylabel("loop gain (dB)")
    top.legend(loc="lower left", fontsize="small", title="phase margin at unity gain",
               title_fontsize="small")
    top.grid(True, which="both", linewidth=0.3)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(True, which="both", linewidth=0.3)
    figure.suptitle(f"snap-rail loop gain, gate probe solid, fb probe dashed\n{CAPTION}",
                    fontsize="medium")
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="loop gain curves from loop runs")
    parser.add_argument("target", metavar="PNG")
    parser.add_argument("runs", nargs="+", metavar="LOAD=GATE_FILE,FB_FILE")
    arguments = parser.parse_args(argv)

    try:
        loads = read_loads(arguments.runs)
        for amps, probes in loads:
            for name in PROBES:
                tag = f"{name}_{amps * 1e3:g}ma".replace(".", "p")
                print(f"pm_{tag} = {probes[name].margin:.2f}")
                print(f"crossover_{tag}_mhz = {probes[name].crossover_hz / 1e6:.4g}")
        plot(loads, arguments.target)
    except CurveError as error:
        print(f"plot_loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ==============================================================================
# plot_psrr.py : supply rejection against frequency
# ==============================================================================

import argparse
import math
import sys

import numpy as np

from waves import CurveError, parse_pairs, read_wrdata

HEADER  = ["frequency", "ripple", "ripple"]
MARK_HZ = 100e3
CAPTION = "psrr_curve bench, tt, extracted amplifier"


# ------------------------------------------------------------------------------
# Rejection
# ------------------------------------------------------------------------------

def read_rejection(path):
    """Frequency and PSRR in dB from a wrdata file of VOUT over VIN."""
    data   = read_wrdata(path, HEADER)
    ripple = np.abs(data[:, 1] + 1j * data[:, 2])
    if np.any(ripple <= 0):
        raise CurveError(f"{path}: zero ripple gain")
    return data[:, 0], -20 * np.log10(ripple)


def rejection_at(frequency, rejection_db, hz):
    """PSRR at hz, linear in dB against log frequency."""
    if not frequency[0] <= hz <= frequency[-1]:
        raise CurveError(f"{hz:g} Hz is outside {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(math.log10(hz), np.log10(frequency), rejection_db))


def least_rejection(frequency, rejection_db):
    """The smallest PSRR of the curve and its frequency, as (hz, dB)."""
    index = int(np.argmin(rejection_db))
    return float(frequency[index]), float(rejection_db[index])


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot(curves, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 4))
    for amps, (frequency, rejection_db) in curves:
        at_mark = rejection_at(frequency, rejection_db, MARK_HZ)
        line, = axis.semilogx(frequency, rejection_db,
                              label=f"{amps * 1e3:g} mA, {at_mark:.1f} dB at 100 kHz")
        axis.plot(MARK_HZ, at_mark, "o", color=line.get_color())

    axis.axvline(MARK_HZ, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("ripple frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="upper right", fontsize="small")
    axis.set_title(f"snap-rail PSRR, VIN to VOUT\n{CAPTION}", fontsize="medium")
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="PSRR curves from psrr_curve runs")
    parser.add_argument("target", metavar="PNG")
    parser.add_argument("runs", nargs="+", metavar="LOAD=FILE")
    arguments = parser.parse_args(argv)

    try:
        curves = [(amps, read_rejection(path)) for amps, path in parse_pairs(arguments.runs)]
        for amps, (frequency, rejection_db) in curves:
            name = f"{amps * 1e3:g}ma".replace(".", "p")
            hz, least = least_rejection(frequency, rejection_db)
            print(f"psrr_100k_{name} = {rejection_at(frequency, rejection_db, MARK_HZ):.2f}")
            print(f"psrr_least_{name} = {least:.2f}")
            print(f"psrr_least_{name}_hz = {hz:.4g}")
        plot(curves, arguments.target)
    except CurveError as error:
        print(f"plot_psrr: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ==============================================================================
# plot_noise.py : output noise density of the whole circuit
# ==============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

from waves import CurveError, parse_pairs, read_wrdata

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import measure

HEADER    = ["frequency", "onoise_spectrum"]
LOW_HZ    = 10
HIGH_HZ   = 1e6
MARK_HZ   = 10e3
BAND_SLIP = 1e-6
CAPTION   = "noise bench, tt, extracted amplifier"


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_density(path):
    """Frequency and output noise density in V/sqrt(Hz) over the 10 Hz to 1 MHz band."""
    data = read_wrdata(path, HEADER)
    frequency, density = data[:, 0], data[:, 1]
    # A device model with negative thermal noise can pull the density to zero
    # or below, and such a curve is refused.
    if np.any(density <= 0):
        raise CurveError(f"{path}: noise density not positive")
    if abs(frequency[0] / LOW_HZ - 1) > BAND_SLIP or abs(frequency[-1] / HIGH_HZ - 1) > BAND_SLIP:
        raise CurveError(f"{path}: band {frequency[0]:g} to {frequency[-1]:g} Hz is not 10 Hz to 1 MHz")
    return frequency, density


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def integrated_rms(frequency, density):
    """Noise in V rms over the curve's band, by the model's own integration."""
    try:
        return measure.integrated_rms(frequency, density, frequency[0], frequency[-1])
    except measure.MeasureError as error:
        raise CurveError(str(error)) from error


def density_at(frequency, density, hz):
    """Density at hz, linear in log density against log frequency."""
    try:
        return measure.density_at(frequency, density, hz)
    except measure.MeasureError as error:
        raise CurveError(str(error)) from error


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot(curves, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 4))
    for amps, (frequency, density) in curves:
        at_mark = density_at(frequency, density, MARK_HZ) * 1e9
        rms     = integrated_rms(frequency, density) * 1e6
        line, = axis.loglog(frequency, density * 1e9,
                            label=f"{amps * 1e3:g} mA, {rms:.1f} uV rms, {at_mark:.0f} nV/rtHz at 10 kHz")
        axis.plot(MARK_HZ, at_mark, "o", color=line.get_color())

    axis.axvline(MARK_HZ, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("VOUT noise density (nV/sqrt(Hz))")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="upper right", fontsize="small")
    axis.set_title(f"snap-rail output noise, rms over 10 Hz to 1 MHz\n{CAPTION}", fontsize="medium")
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="output noise curves from noise runs")
    parser.add_argument("target", metavar="PNG")
    parser.add_argument("runs", nargs="+", metavar="LOAD=FILE")
    arguments = parser.parse_args(argv)

    try:
        curves = [(amps, read_density(path)) for amps, path in parse_pairs(arguments.runs)]
        for amps, (frequency, density) in curves:
            name = f"{amps * 1e3:g}ma".replace(".", "p")
            print(f"noise_uv_rms_{name} = {integrated_rms(frequency, density) * 1e6:.3f}")
            print(f"noise_density_10k_nv_{name} = {density_at(frequency, density, MARK_HZ) * 1e9:.2f}")
        plot(curves, arguments.target)
    except CurveError as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ==============================================================================
# plot_step.py : load step and release waveforms
# ==============================================================================

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from waves import read_columns


COLUMNS = ["v(vout)", "v(gate)", "supply_ma", "sink_ma", "pull_ma", "clamp_ma"]

# title, edge start and window in seconds, as the step bench drives the load
WINDOWS = [
    ("0.1 to 10 mA", 10e-6, -50e-9, 450e-9),
    ("10 mA to 0",   17e-6, -50e-9, 450e-9),
]


def main(source, target):
    time, column = read_columns(source, COLUMNS, "plot_step")

    figure, axes = plt.subplots(3, 2, sharex="col", figsize=(8, 6))

    for index, (title, edge, before, after) in enumerate(WINDOWS):
        inside = (time >= edge + before) & (time <= edge + after)
        time_ns = (time[inside] - edge) * 1e9
        top, middle, bottom = axes[:, index]

        # Output and gate
        top.plot(time_ns, column["v(vout)"][inside], label="VOUT")
        top.plot(time_ns, column["v(gate)"][inside], label="gate")
        top.set_title(title)
        top.set_ylabel("V")
        top.legend(loc="right", fontsize="small")

        # Input current
        middle.plot(time_ns, column["supply_ma"][inside], label="VIN current")
        middle.set_ylabel("mA")
        middle.legend(loc="right", fontsize="small")

        # Transient path, magnitudes
        bottom.plot(time_ns, np.abs(column["sink_ma"][inside]), label="droop sink")
        bottom.plot(time_ns, np.abs(column["pull_ma"][inside]), label="drive pull-up")
        bottom.plot(time_ns, np.abs(column["clamp_ma"][inside]), label="VOUT clamp")
        bottom.set_ylabel("mA")
        bottom.set_xlabel("time from edge start (ns)")
        bottom.legend(loc="right", fontsize="small")

    figure.suptitle("snap-rail load step, tt, schematic")
    figure.tight_layout()
    figure.savefig(target, dpi=70)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_step.py WAVES PNG")
    main(sys.argv[1], sys.argv[2])

#!/usr/bin/env python3
# ==============================================================================
# plot_wake.py : wake-up waveforms of the whole circuit
# ==============================================================================

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from waves import read_columns


SIGNALS = [
    ("v(vout)",            "VOUT"),
    ("v(pg)",              "pg"),
    ("v(en)",              "en"),
    ("v(xmacro.bias_en)",  "bias_en"),
    ("v(xmacro.amp_en)",   "amp_en"),
    ("v(xmacro.pass_en)",  "pass_en"),
    ("v(xmacro.gate)",     "pass gate"),
]


def main(source, target):
    time, column = read_columns(source, [name for name, _ in SIGNALS], "plot_wake")
    time_us = time * 1e6

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))

    # Analog nodes
    for name in ("v(vout)", "v(xmacro.gate)"):
        top.plot(time_us, column[name], label=dict(SIGNALS)[name])
    top.axhline(1.104, color="grey", linestyle=":", linewidth=0.8)
    top.set_ylabel("V")
    top.legend(loc="right")

    # Sequencer outputs, stacked
    logic = ["v(en)", "v(xmacro.bias_en)", "v(xmacro.amp_en)", "v(xmacro.pass_en)", "v(pg)"]
    for offset, name in enumerate(logic):
        bottom.plot(time_us, column[name] + 1.5 * offset, label=dict(SIGNALS)[name])
    bottom.set_yticks([])
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="right", fontsize="small")

    figure.suptitle("snap-rail wake-up, tt, 10 mA, extracted amplifier")
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_wake.py WAVES PNG")
    main(sys.argv[1], sys.argv[2])

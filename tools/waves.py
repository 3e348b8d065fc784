#!/usr/bin/env python3
# ==============================================================================
# waves.py : ngspice wrdata reader for the plot scripts
# ==============================================================================

import sys

import numpy as np


def read_columns(source, names, tool):
    """Return time and a dict of the named columns of a wrdata file."""
    with open(source) as handle:
        header = handle.readline().split()
    data = np.loadtxt(source, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(header):
        sys.exit(f"{tool}: {source} does not match its header")

    missing = [name for name in names if name not in header]
    if missing:
        sys.exit(f"{tool}: {source} lacks {', '.join(missing)}")

    return data[:, 0], {name: data[:, header.index(name)] for name in names}

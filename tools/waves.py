#!/usr/bin/env python3
# ==============================================================================
# waves.py : ngspice wrdata reader for the plot scripts
# ==============================================================================

import sys

import numpy as np


def read_columns(source, names, tool):
    """Return time and a dict of the named columns of a wrdata file."""
    try:
        with open(source) as handle:
            header = handle.readline().split()
        data = np.loadtxt(source, skiprows=1, ndmin=2)
    except OSError as error:
        sys.exit(f"{tool}: {source}: {error.strerror}")
    except ValueError:
        sys.exit(f"{tool}: {source} holds a value that is not a number")
    if not header or data.size == 0:
        sys.exit(f"{tool}: {source} holds no data")
    if data.shape[1] != len(header):
        sys.exit(f"{tool}: {source} does not match its header")

    missing = [name for name in names if name not in header]
    if missing:
        sys.exit(f"{tool}: {source} lacks {', '.join(missing)}")

    return data[:, 0], {name: data[:, header.index(name)] for name in names}

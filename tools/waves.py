#!/usr/bin/env python3
# ==============================================================================
# waves.py : ngspice wrdata readers for the plot scripts
# ==============================================================================

import math
import sys

import numpy as np


class CurveError(Exception):
    pass


# ------------------------------------------------------------------------------
# Transient waveforms
# ------------------------------------------------------------------------------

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


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------

def read_wrdata(path, expected, error=CurveError, plot_prefix=False):
    """Rows of an ngspice wrdata file whose header reads expected, as an array.

    The scale is a frequency, positive and increasing. With plot_prefix, each
    header name loses a plot prefix such as ac1. before the comparison.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as failure:
        raise error(f"{path}: {failure.strerror}")

    if not lines:
        raise error(f"{path}: empty")

    header = lines[0].split()
    names = [name.split(".")[-1] for name in header] if plot_prefix else header
    if names != expected:
        raise error(f"{path}: header {header} is not {expected}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(expected):
            raise error(f"{path}:{number}: {len(fields)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise error(f"{path}:{number}: not a number")

    if len(rows) < 2:
        raise error(f"{path}: fewer than two frequencies")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise error(f"{path}: non-finite value")
    if data[0, 0] <= 0 or np.any(np.diff(data[:, 0]) <= 0):
        raise error(f"{path}: frequencies not positive and increasing")
    return data


def parse_pairs(pairs):
    """LOAD=VALUE arguments as (load in A, value), in order of load."""
    found = {}
    for pair in pairs:
        load, separator, value = pair.partition("=")
        try:
            amps = float(load)
        except ValueError:
            raise CurveError(f"{pair}: expected LOAD=FILE with the load in A")
        if not separator or not value or not math.isfinite(amps) or amps < 0:
            raise CurveError(f"{pair}: expected LOAD=FILE with the load in A")
        if amps in found:
            raise CurveError(f"{pair}: load {load} given twice")
        found[amps] = value
    return sorted(found.items())

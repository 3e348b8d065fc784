# ==============================================================================
# measure.py : readers and measurements for the model's block runs
# ==============================================================================

import math

import numpy as np


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_table(path, names):
    """Return the scale and the named columns of a wrdata file with a header."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")

    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields for {len(header)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}: line {number} is not numeric") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")

    return data[:, 0], {name: data[:, header.index(name)] for name in names}


def read_numbers(path, count):
    """Return the numbers of a one-line result file."""
    try:
        with open(path) as handle:
            fields = handle.read().split()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    if len(fields) != count:
        raise MeasureError(f"{path}: {len(fields)} values for {count}")
    try:
        values = [float(field) for field in fields]
    except ValueError as error:
        raise MeasureError(f"{path}: a value is not numeric") from error
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: a value is not finite")
    return values


# ------------------------------------------------------------------------------
# Crossings and inverses
# ------------------------------------------------------------------------------

def crossing(x, y, level, direction):
    """First x at which y passes level in the given direction, interpolated."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"unknown direction {direction}")
    above = np.asarray(y) >= level
    for index in range(1, len(above)):
        rising = above[index] and not above[index - 1]
        falling = above[index - 1] and not above[index]
        if (direction == "rise" and rising) or (direction == "fall" and falling):
            x0, x1 = x[index - 1], x[index]
            y0, y1 = y[index - 1], y[index]
            return x0 + (level - y0) * (x1 - x0) / (y1 - y0)
    raise MeasureError(f"no {direction} through {level:g}")


def inverse(x, y, target):
    """x at which a monotonic y equals target, interpolated."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    steps = np.diff(y)
    if np.all(steps < 0):
        x, y = x[::-1], y[::-1]
    elif not np.all(steps > 0):
        raise MeasureError("not monotonic")
    if not y[0] <= target <= y[-1]:
        raise MeasureError(f"{target:g} lies outside {y[0]:g} to {y[-1]:g}")
    return float(np.interp(target, y, x))


def slope(x, y, at):
    """dy/dx at x = at, from the two nearest points that straddle it."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if not x[0] < at < x[-1]:
        raise MeasureError(f"{at:g} lies outside {x[0]:g} to {x[-1]:g}")
    index = int(np.searchsorted(x, at))
    return float((y[index] - y[index - 1]) / (x[index] - x[index - 1]))


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def integrated_rms(frequency, density, low, high):
    """RMS over low to high of a density in units per root hertz."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if low >= high:
        raise MeasureError("empty band")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the density covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")
    if np.any(density < 0):
        raise MeasureError("negative density")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    frequency, power = frequency[inside], density[inside] ** 2

    # Each interval is integrated as a power law through its two ends, which
    # is exact for white and for 1/f noise alike.
    total = 0.0
    for f0, f1, p0, p1 in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        if p0 <= 0 or p1 <= 0:
            total += 0.5 * (p0 + p1) * (f1 - f0)
            continue
        exponent = math.log(p1 / p0) / math.log(f1 / f0)
        if abs(exponent + 1) < 1e-9:
            total += p0 * f0 * math.log(f1 / f0)
        else:
            total += p0 * f0 / (exponent + 1) * ((f1 / f0) ** (exponent + 1) - 1)
    return math.sqrt(total)


def density_at(frequency, density, at):
    """Density at one frequency, interpolated on log scales."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the density")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))


# ------------------------------------------------------------------------------
# Worst cases
# ------------------------------------------------------------------------------

def largest_magnitude(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    return max(values, key=abs)


def extremes(values):
    """Lowest and highest value."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    return min(values), max(values)

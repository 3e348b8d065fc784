# ==============================================================================
# equations.py : DC error, noise and wake-up of the LDO
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np

from model.measure import MeasureError, crossing, integrated_rms, inverse, slope


REFERENCE = 0.6          # V, the reference at the amplifier's input

# The tail is a 4:1 copy of the amplifier's bias line, so it carries four
# fifths of the amplifier's own current.
TAIL_SHARE = 4 / 5
CCO        = 4e-12       # F, VOUT to the split node

# The wake bench's clock: rising edges at 25 ns + k * 50 ns
CLOCK_FIRST_EDGE = 25e-9
CLOCK_PERIOD     = 50e-9

NOISE_BAND = (10.0, 1e6)  # Hz
ITERATIONS = 12


# ------------------------------------------------------------------------------
# Block views
# ------------------------------------------------------------------------------

def balance_crossing(fb, drive, target):
    """fb at which drive, rising or falling with fb, reaches target."""
    direction = "rise" if drive[-1] > drive[0] else "fall"
    return crossing(fb, drive, target, direction)


def along(x, xs, ys):
    """Linear interpolation on a sweep in either direction."""
    xs = np.asarray(xs)
    ys = np.asarray(ys)
    if xs[0] > xs[-1]:
        xs, ys = xs[::-1], ys[::-1]
    if not xs[0] <= x <= xs[-1]:
        raise MeasureError(f"{x:g} lies outside the sweep {xs[0]:g} to {xs[-1]:g}")
    return float(np.interp(x, xs, ys))


class Model:
    """The LDO at one corner, built from its blocks' runs.

    Each block was run at every supply of vin_levels, and the balance is
    solved at each of them. A supply between two is interpolated on the
    solved results, since the drive voltages follow VIN.
    """

    def __init__(self, tables):
        self.tables = tables
        self.levels = tables["vin_levels"]
        divider = tables["divider"]
        self.beta     = along(1.2, divider["vout"], divider["fb"]) / 1.2
        self.pg_ratio = along(1.2, divider["vout"], divider["pgtap"]) / 1.2

    # divider
    def divider_current(self, vout):
        divider = self.tables["divider"]
        return along(vout, divider["vout"], divider["current"])

    # pass device, at supply level number
    def drive_for(self, current, level):
        """Drive voltage at which the pass device delivers current."""
        table = self.tables["pass"][level]
        return inverse(table["drive"], table["current"], current)

    def sense_current(self, drive, level):
        table = self.tables["pass"][level]
        return along(drive, table["drive"], table["sense"])

    # transient path at rest
    def clamp_current(self, drive, level):
        table = self.tables["fastpath"][level]
        return along(drive, table["drive"], table["vout_current"])

    def drive_sink(self, drive, level):
        table = self.tables["fastpath"][level]
        return along(drive, table["drive"], table["drive_current"])

    # amplifier
    def transfer(self, sense, level):
        """Drive against fb with the sense copy's current, from the amplifier's sweep."""
        table = self.tables["ea"][level]
        rows  = np.array(table["drive"])
        if not table["sense"][0] <= sense <= table["sense"][-1]:
            raise MeasureError(f"sense current {sense:g} A lies outside the amplifier's sweep")
        upper = min(int(np.searchsorted(table["sense"], sense, side="right")), len(table["sense"]) - 1)
        low, high = table["sense"][upper - 1], table["sense"][upper]
        share = (sense - low) / (high - low)
        row = rows[upper - 1] + share * (rows[upper] - rows[upper - 1])
        return np.array(table["fb"]), row

    def balance(self, drive, sense, level):
        """fb at which the amplifier holds drive."""
        fb, row = self.transfer(sense, level)
        return balance_crossing(fb, row, drive)

    def gain(self, fb, sense, level):
        """Amplifier gain from fb to drive at the balance."""
        fbs, row = self.transfer(sense, level)
        return slope(fbs, row, fb)

    def settled_ss(self, level):
        return self.tables["softstart"]["settled"][level]


# ------------------------------------------------------------------------------
# DC output
# ------------------------------------------------------------------------------

@dataclass
class OperatingPoint:
    vout:          float
    fb:            float
    drive:         float
    sense:         float
    pass_current:  float
    drive_current: float
    ss:            float
    gain:          float


def balance_at_level(model, load, level):
    """The loop's balance: the pass device's need meets the amplifier's output.

    VOUT = fb / beta, where fb is the amplifier input that holds the drive
    voltage at which the pass device carries load + divider + clamp current.
    """
    vout  = REFERENCE / model.beta
    drive = model.drive_for(load + model.divider_current(vout), level)
    for _ in range(ITERATIONS):
        pass_current = load + model.divider_current(vout) + model.clamp_current(drive, level)
        drive = model.drive_for(pass_current, level)
        sense = model.sense_current(drive, level)
        fb    = model.balance(drive, sense, level)
        vout  = fb / model.beta
    return OperatingPoint(vout, fb, drive, sense, pass_current, model.drive_sink(drive, level),
                          model.settled_ss(level), model.gain(fb, sense, level))


def operating_point(model, load, vin):
    """Balance at VIN, interpolated between the characterised supplies."""
    levels = model.levels
    if not levels[0] - 1e-9 <= vin <= levels[-1] + 1e-9:
        raise MeasureError(f"VIN {vin:g} V lies outside {levels[0]:g} to {levels[-1]:g} V")
    upper = min(int(np.searchsorted(levels, vin - 1e-9)), len(levels) - 1)
    if abs(levels[upper] - vin) < 1e-9:
        return balance_at_level(model, load, upper)
    low, high = balance_at_level(model, load, upper - 1), balance_at_level(model, load, upper)
    share = (vin - levels[upper - 1]) / (levels[upper] - levels[upper - 1])
    return OperatingPoint(*[a + share * (b - a) for a, b in zip(vars(low).values(), vars(high).values())])


@dataclass
class ErrorBudget:
    ratio_mv:      float     # 0.6 V over beta against 1.20 V
    offset_mv:     float     # amplifier's balance at no load, at VOUT
    load_mv:       float     # finite gain: the balance's move at this load
    gain_db:       float     # amplifier gain from fb to drive


def error_budget(model, load, vin):
    """VOUT - 1.20 V = (0.6 / beta - 1.20) + Vos / beta + (drive - drive_0) / (A * beta)."""
    point   = operating_point(model, load, vin)
    no_load = operating_point(model, 0.0, vin)
    return ErrorBudget(
        ratio_mv  = 1e3 * (REFERENCE / model.beta - 1.2),
        offset_mv = 1e3 * (no_load.fb - REFERENCE) / model.beta,
        load_mv   = 1e3 * (point.fb - no_load.fb) / model.beta,
        gain_db   = 20 * math.log10(abs(point.gain)),
    )


# ------------------------------------------------------------------------------
# Output noise
# ------------------------------------------------------------------------------

def output_noise(model, load):
    """Output density: amplifier input, reference path and divider at fb, each over beta.

    The loop gain is taken as large across the band, so each source at the
    amplifier's input reaches VOUT as 1/beta.
    """
    noise     = model.tables["noise"][f"{load:g}"]
    frequency = np.array(noise["frequency"])
    amplifier = np.array(noise["ea_input"])
    reference = np.interp(frequency, model.tables["reference_noise"]["frequency"],
                          model.tables["reference_noise"]["density"])
    divider   = np.interp(frequency, model.tables["divider"]["noise_frequency"],
                          model.tables["divider"]["noise_fb"])
    terms = {"amplifier": amplifier / model.beta, "reference": reference / model.beta,
             "divider": divider / model.beta}
    total = np.sqrt(sum(term ** 2 for term in terms.values()))
    return frequency, total, terms


def noise_rms(model, load):
    frequency, total, _ = output_noise(model, load)
    return integrated_rms(frequency, total, *NOISE_BAND)


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------

@dataclass
class Wake:
    pass_en:    float    # s, en to pass_en
    cross:      float    # s, pass_en to the pg tap at its rising trip
    comparator: float    # s, trip to bad falling
    hold:       float    # s, bad falling to pg
    total:      float    # s, en to pg
    trip:       float    # V, rising trip at VOUT
    slew_limit: float    # V/s at VOUT


def ramp_balances(model):
    """fb that the amplifier settles to at each ss of the soft-start sweep."""
    table  = model.tables["ea_wake"]
    target = table["drive_needed"]
    return np.array(table["ss"]), np.array([balance_crossing(table["fb"], row, target) for row in table["drive"]])


def feed_forward(model, tap="fb"):
    """Zero and pole of tap / VOUT = beta (1 + s tz) / (1 + s tp), fitted to the divider's AC run.

    beta tz - H tp = (H - beta) / (j w) is linear in tz and tp, so a least-squares
    solve over every frequency gives both. Divided by j w, the equations weigh
    each frequency alike instead of the highest most.
    """
    divider = model.tables["divider"]
    omega = 2 * math.pi * np.array(divider["ac_frequency"])
    gain = np.array(divider[f"{tap}_ac"]["real"]) + 1j * np.array(divider[f"{tap}_ac"]["imag"])
    beta = gain[0].real
    columns = np.column_stack([np.full(len(gain), beta, dtype=complex), -gain])
    rows = np.vstack([columns.real, columns.imag])
    right = (gain - beta) / (1j * omega)
    right = np.concatenate([right.real, right.imag])
    (zero, pole), *_ = np.linalg.lstsq(rows, right, rcond=None)
    if zero <= 0 or pole <= 0:
        raise MeasureError("the divider's AC run gives no feed-forward zero and pole")
    return zero, pole


def tap_on_ramp(model, time, vout):
    """The power-good tap, which leads VOUT through the same feed-forward."""
    zero, pole = feed_forward(model, "pgtap")
    tap = np.zeros(len(time))
    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        vout_slope = (vout[index] - vout[index - 1]) / step
        drive = model.pg_ratio * (vout[index] + zero * vout_slope)
        tap[index] = tap[index - 1] + (drive - tap[index - 1]) * step / (pole + step)
    return tap


def vout_on_ramp(model, time, ss):
    """VOUT along the ramp: the loop holds fb at its balance F, so

        tz dVOUT/dt + VOUT = (F + tp dF/dt) / beta

    through the divider's feed-forward, and VOUT moves at most at the slew limit.
    """
    slew_limit = TAIL_SHARE * model.tables["ea_current"] / CCO
    zero, pole = feed_forward(model)
    ss_grid, fb_grid = ramp_balances(model)

    # Below the swept range the balance follows ss one for one.
    fb = np.where(ss < ss_grid[0], ss - ss_grid[0] + fb_grid[0], np.interp(ss, ss_grid, fb_grid))
    fb = np.maximum(fb, 0.0)

    vout = np.zeros(len(time))
    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        fb_slope = (fb[index] - fb[index - 1]) / step
        drive = (fb[index] + pole * fb_slope) / model.beta
        change = (drive - vout[index - 1]) * step / (zero + step)
        vout[index] = vout[index - 1] + min(change, slew_limit * step)
    return vout, slew_limit


def wake(model):
    vddl = model.tables["vddl"]
    half = vddl / 2

    # sequencer steps
    seq  = model.tables["seq"]
    time = np.array(seq["time"])
    en_rise      = crossing(time, seq["v(en)"], half, "rise")
    pass_en_rise = crossing(time, seq["v(pass_en)"], half, "rise")
    bad_fall     = crossing(time, seq["v(bad)"], half, "fall")
    pg_rise      = crossing(time, seq["v(pg)"], half, "rise")
    first_edge   = math.ceil((bad_fall - CLOCK_FIRST_EDGE) / CLOCK_PERIOD)
    last_edge    = math.floor((pg_rise - CLOCK_FIRST_EDGE) / CLOCK_PERIOD)
    hold_edges   = last_edge - first_edge + 1
    clock_to_pg  = pg_rise - (CLOCK_FIRST_EDGE + last_edge * CLOCK_PERIOD)

    # ramp to the rising trip
    pgcomp = model.tables["pgcomp"]
    tap_rise = crossing(pgcomp["tap_up"], pgcomp["bad_up"], half, "fall")
    trip = tap_rise / model.pg_ratio
    ramp = model.tables["softstart"]["ramp"]
    ramp_time = np.array(ramp["time"])
    ramp_start = crossing(ramp_time, ramp["pass_en"], ramp["vin"] / 2, "rise")
    vout, slew_limit = vout_on_ramp(model, ramp_time, np.array(ramp["ss"]))
    tap = tap_on_ramp(model, ramp_time, vout)
    cross = crossing(ramp_time, tap, tap_rise, "rise") - ramp_start

    # comparator delay on the tap's ramp
    comparator_time = np.array(pgcomp["time"])
    comparator = (crossing(comparator_time, pgcomp["bad"], half, "fall")
                  - crossing(comparator_time, pgcomp["tap"], tap_rise, "rise"))

    # pg at the hold's last edge after bad falls
    bad_at = pass_en_rise + cross + comparator
    edge = math.ceil((bad_at - CLOCK_FIRST_EDGE) / CLOCK_PERIOD) + hold_edges - 1
    pg_at = CLOCK_FIRST_EDGE + edge * CLOCK_PERIOD + clock_to_pg
    return Wake(pass_en=pass_en_rise - en_rise, cross=cross, comparator=comparator,
                hold=pg_at - bad_at, total=pg_at - en_rise, trip=trip, slew_limit=slew_limit)

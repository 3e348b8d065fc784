# ==============================================================================
# test_model.py : tests of the model's measurements and equations
# ==============================================================================

import math
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import equations, mismatch
from model.measure import (MeasureError, crossing, density_at, extremes, integrated_rms, inverse,
                           largest_magnitude, read_numbers, read_table, slope)


CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

class ReadTable(unittest.TestCase):

    def test_valid(self):
        scale, columns = read_table(CASES / "model_table_valid.txt", ["v(fb)", "i(vout_source)"])
        self.assertEqual(len(scale), 3)
        self.assertAlmostEqual(scale[1], 1.2)
        self.assertAlmostEqual(columns["v(fb)"][1], 0.6)
        self.assertAlmostEqual(columns["i(vout_source)"][2], -1.05e-5)

    def test_missing_file(self):
        with self.assertRaises(MeasureError):
            read_table(CASES / "model_table_absent.txt", ["v(fb)"])

    def test_missing_column(self):
        with self.assertRaises(MeasureError):
            read_table(CASES / "model_table_valid.txt", ["v(pgtap)"])

    def test_garbled(self):
        with self.assertRaises(MeasureError):
            read_table(CASES / "model_table_garbled.txt", ["v(fb)"])

    def test_short_line(self):
        with self.assertRaises(MeasureError):
            read_table(CASES / "model_table_truncated.txt", ["v(fb)"])

    def test_empty(self):
        with self.assertRaises(MeasureError):
            read_table(CASES / "model_table_empty.txt", ["v(fb)"])


class ReadNumbers(unittest.TestCase):

    def test_valid(self):
        self.assertEqual(read_numbers(CASES / "model_numbers_valid.txt", 4),
                         [1.2023, 1.2023, 1.1967, 1.1967])

    def test_wrong_count(self):
        with self.assertRaises(MeasureError):
            read_numbers(CASES / "model_numbers_valid.txt", 2)

    def test_garbled(self):
        with self.assertRaises(MeasureError):
            read_numbers(CASES / "model_numbers_garbled.txt", 4)


# ------------------------------------------------------------------------------
# Crossings, inverses and slopes
# ------------------------------------------------------------------------------

class Crossings(unittest.TestCase):

    def setUp(self):
        self.x = np.linspace(0.0, 4.0, 9)
        self.y = np.abs(self.x - 2.0)          # falls to 0 at 2, rises after

    def test_fall(self):
        self.assertAlmostEqual(crossing(self.x, self.y, 1.0, "fall"), 1.0)

    def test_rise(self):
        self.assertAlmostEqual(crossing(self.x, self.y, 1.0, "rise"), 3.0)

    def test_no_crossing(self):
        with self.assertRaises(MeasureError):
            crossing(self.x, self.y, 5.0, "rise")

    def test_unknown_direction(self):
        with self.assertRaises(MeasureError):
            crossing(self.x, self.y, 1.0, "up")


class Inverse(unittest.TestCase):

    def test_rising(self):
        x = np.linspace(0.0, 1.0, 11)
        self.assertAlmostEqual(inverse(x, 3.0 * x, 1.5), 0.5)

    def test_falling(self):
        x = np.linspace(0.0, 1.0, 11)
        self.assertAlmostEqual(inverse(x, -3.0 * x, -0.6), 0.2)

    def test_outside(self):
        x = np.linspace(0.0, 1.0, 11)
        with self.assertRaises(MeasureError):
            inverse(x, x, 2.0)

    def test_not_monotonic(self):
        x = np.linspace(0.0, 1.0, 11)
        with self.assertRaises(MeasureError):
            inverse(x, (x - 0.5) ** 2, 0.1)


class Slope(unittest.TestCase):

    def test_sign_and_size(self):
        x = np.linspace(0.0, 1.0, 101)
        self.assertAlmostEqual(slope(x, -40.0 * x + 1.0, 0.503), -40.0)

    def test_outside(self):
        with self.assertRaises(MeasureError):
            slope([0.0, 1.0], [0.0, 1.0], 1.5)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

class Noise(unittest.TestCase):

    def setUp(self):
        self.frequency = np.logspace(1, 6, 101)

    def test_white(self):
        # 100 nV/rtHz over 10 Hz to 1 MHz is 100 uV rms
        density = np.full(len(self.frequency), 100e-9)
        self.assertAlmostEqual(integrated_rms(self.frequency, density, 10.0, 1e6) / (100e-9 * math.sqrt(1e6 - 10.0)),
                               1.0, delta=1e-6)

    def test_doubled_density_doubles_rms(self):
        density = np.full(len(self.frequency), 50e-9)
        single = integrated_rms(self.frequency, density, 10.0, 1e6)
        double = integrated_rms(self.frequency, 2 * density, 10.0, 1e6)
        self.assertAlmostEqual(double / single, 2.0)

    def test_flicker(self):
        # 1/f power: rms = a * sqrt(ln(f2 / f1))
        density = 1e-6 / np.sqrt(self.frequency)
        expected = 1e-6 * math.sqrt(math.log(1e5))
        self.assertAlmostEqual(integrated_rms(self.frequency, density, 10.0, 1e6) / expected, 1.0, delta=1e-6)

    def test_band_outside(self):
        with self.assertRaises(MeasureError):
            integrated_rms(self.frequency, np.ones(len(self.frequency)), 1.0, 1e6)

    def test_negative_density(self):
        with self.assertRaises(MeasureError):
            integrated_rms(self.frequency, -np.ones(len(self.frequency)), 10.0, 1e6)

    def test_density_at(self):
        density = 1e-6 / np.sqrt(self.frequency)
        self.assertAlmostEqual(density_at(self.frequency, density, 1e4) / 1e-8, 1.0, delta=1e-6)


# ------------------------------------------------------------------------------
# Worst cases
# ------------------------------------------------------------------------------

class Worst(unittest.TestCase):

    def test_largest_magnitude_both_orders(self):
        self.assertEqual(largest_magnitude([0.2, -3.0, 1.0]), -3.0)
        self.assertEqual(largest_magnitude([1.0, -3.0, 0.2][::-1]), -3.0)
        self.assertEqual(largest_magnitude([3.0, -0.2]), 3.0)
        self.assertEqual(largest_magnitude([-0.2, 3.0]), 3.0)

    def test_extremes_both_orders(self):
        self.assertEqual(extremes([1.19, 1.21]), (1.19, 1.21))
        self.assertEqual(extremes([1.21, 1.19]), (1.19, 1.21))

    def test_empty(self):
        with self.assertRaises(MeasureError):
            largest_magnitude([])
        with self.assertRaises(MeasureError):
            extremes([])


# ------------------------------------------------------------------------------
# DC equations on a linear circuit
# ------------------------------------------------------------------------------

def linear_tables(offset, gain, beta, vin=1.8):
    """Blocks with a known answer.

    The pass device needs drive = vin - 0.5 - 50 * I, and the amplifier gives
    drive = 1.0 + gain * (fb - 0.6 - offset), so the balance is
    fb = 0.6 + offset + (drive - 1.0) / gain and VOUT = fb / beta.
    """
    drive  = np.linspace(vin - 1.3, vin - 0.3, 201)
    pass_current = np.clip((vin - 0.5 - drive) / 50.0, -1.0, None)
    fb     = np.linspace(0.57, 0.63, 301)
    sense  = [step * 5e-6 for step in range(17)]
    vout   = np.linspace(1.1, 1.3, 101)
    return {
        "vin_levels": [vin],
        "vddl": 1.2,
        "divider":  {"vout": vout.tolist(), "fb": (beta * vout).tolist(), "pgtap": (0.54 * vout).tolist(),
                     "current": np.zeros(len(vout)).tolist()},
        "pass":     [{"drive": drive.tolist(), "current": pass_current.tolist(),
                      "sense": np.zeros(len(drive)).tolist()}],
        "fastpath": [{"drive": drive.tolist(), "vout_current": np.zeros(len(drive)).tolist(),
                      "drive_current": np.zeros(len(drive)).tolist()}],
        "ea":       [{"fb": fb.tolist(), "sense": sense,
                      "drive": [(1.0 + gain * (fb - 0.6 - offset)).tolist() for _ in sense]}],
        "softstart": {"settled": [vin]},
    }


class Balance(unittest.TestCase):

    def test_known_output(self):
        model = equations.Model(linear_tables(offset=2e-3, gain=100.0, beta=0.5))
        for load in (0.001, 0.005):
            drive = 1.8 - 0.5 - 50.0 * load
            expected = (0.6 + 2e-3 + (drive - 1.0) / 100.0) / 0.5
            self.assertAlmostEqual(equations.operating_point(model, load, 1.8).vout, expected, delta=1e-6)

    def test_offset_sign(self):
        raised  = equations.Model(linear_tables(offset=+3e-3, gain=100.0, beta=0.5))
        lowered = equations.Model(linear_tables(offset=-3e-3, gain=100.0, beta=0.5))
        difference = (equations.operating_point(raised, 0.002, 1.8).vout
                      - equations.operating_point(lowered, 0.002, 1.8).vout)
        self.assertAlmostEqual(difference, 12e-3, delta=1e-6)

    def test_budget(self):
        model = equations.Model(linear_tables(offset=1e-3, gain=200.0, beta=0.5))
        budget = equations.error_budget(model, 0.004, 1.8)
        self.assertAlmostEqual(budget.offset_mv, (1e-3 + (1.3 - 1.0) / 200.0) / 0.5 * 1e3, delta=1e-3)
        self.assertAlmostEqual(budget.load_mv, -50.0 * 0.004 / 200.0 / 0.5 * 1e3, delta=1e-3)
        self.assertAlmostEqual(budget.gain_db, 20 * math.log10(200.0), delta=1e-3)

    def test_vin_outside(self):
        model = equations.Model(linear_tables(offset=0.0, gain=100.0, beta=0.5))
        with self.assertRaises(MeasureError):
            equations.operating_point(model, 0.001, 2.5)


# ------------------------------------------------------------------------------
# Mismatch table
# ------------------------------------------------------------------------------

class MismatchTable(unittest.TestCase):

    def test_spread(self):
        samples = [{"offset term": value} for value in (1.0, 3.0, 5.0)]
        row = [line for line in mismatch.table(samples, "cases").splitlines() if line.startswith("| offset")][0]
        fields = [field.strip() for field in row.strip("|").split("|")]
        self.assertEqual(fields[1:], ["3.000", "2.000", "1.000", "5.000"])

    def test_too_few_samples(self):
        with self.assertRaises(MeasureError):
            mismatch.main(CASES, "/dev/null")


# ------------------------------------------------------------------------------
# Divider feed-forward
# ------------------------------------------------------------------------------

def divider_ac(beta, zero, pole):
    frequency = np.logspace(4, 9, 101)
    s = 2j * math.pi * frequency
    gain = beta * (1 + s * zero) / (1 + s * pole)
    return {"vout": [1.1, 1.3], "fb": [1.1 * beta, 1.3 * beta], "pgtap": [0.6, 0.7],
            "ac_frequency": frequency.tolist(),
            "fb_ac": {"real": gain.real.tolist(), "imag": gain.imag.tolist()},
            "pgtap_ac": {"real": gain.real.tolist(), "imag": gain.imag.tolist()}}


class FeedForward(unittest.TestCase):

    def fitted(self, zero, pole):
        model = equations.Model({"vin_levels": [1.8], "divider": divider_ac(0.5, zero, pole)})
        return equations.feed_forward(model)

    def test_known_zero_and_pole(self):
        zero, pole = self.fitted(120e-9, 60e-9)
        self.assertAlmostEqual(zero / 120e-9, 1.0, delta=1e-3)
        self.assertAlmostEqual(pole / 60e-9, 1.0, delta=1e-3)

    def test_order_kept(self):
        zero, pole = self.fitted(30e-9, 90e-9)
        self.assertAlmostEqual(zero / 30e-9, 1.0, delta=1e-3)
        self.assertAlmostEqual(pole / 90e-9, 1.0, delta=1e-3)

    def test_ramp_lag(self):
        # The amplifier balances at fb = ss below vref. On a ramp of slope k
        # VOUT lags ss / beta by k (tz - tp) / beta.
        fb_grid = np.linspace(0.0, 0.66, 331)
        ss_grid = [0.2 + step * 0.02 for step in range(41)]
        model = equations.Model({
            "vin_levels": [1.8],
            "divider": divider_ac(0.5, 120e-9, 60e-9),
            "ea_current": 1e-3,
            "ea_wake": {"fb": fb_grid.tolist(), "ss": ss_grid, "drive_needed": 1.0,
                        "drive": [(1.0 + 100.0 * (fb_grid - min(level, 0.6))).tolist() for level in ss_grid]},
        })
        time = np.linspace(0.0, 2e-6, 2001)
        ss = 0.2 + 0.2e6 * time
        vout, _ = equations.vout_on_ramp(model, time, ss)
        lag = ss[-1] / 0.5 - vout[-1]
        self.assertAlmostEqual(lag / (0.2e6 * 60e-9 / 0.5), 1.0, delta=0.02)

    def test_slew_limit(self):
        fb_grid = np.linspace(0.0, 0.66, 331)
        ss_grid = [0.2 + step * 0.02 for step in range(41)]
        model = equations.Model({
            "vin_levels": [1.8],
            "divider": divider_ac(0.5, 120e-9, 60e-9),
            "ea_current": 5e-6,
            "ea_wake": {"fb": fb_grid.tolist(), "ss": ss_grid, "drive_needed": 1.0,
                        "drive": [(1.0 + 100.0 * (fb_grid - min(level, 0.6))).tolist() for level in ss_grid]},
        })
        time = np.linspace(0.0, 1e-6, 1001)
        vout, slew_limit = equations.vout_on_ramp(model, time, np.full(len(time), 0.5))
        self.assertAlmostEqual(slew_limit, 0.8 * 5e-6 / 4e-12)
        self.assertLessEqual(np.max(np.diff(vout) / np.diff(time)), slew_limit * (1 + 1e-9))


if __name__ == "__main__":
    unittest.main()

# ==============================================================================
# test_curves.py : known answers and bad input for the curve scripts
# ==============================================================================

import io
import math
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RUN   = ROOT / "build" / "curves_tests"
sys.path.insert(0, str(ROOT / "tools"))

import plot_ground_current  # noqa: E402
import plot_loop            # noqa: E402
import plot_noise           # noqa: E402
import plot_psrr            # noqa: E402
from plot_psrr import CurveError  # noqa: E402
from test_tian import loading, probe_of, two_crossing_loop  # noqa: E402

BOLTZMANN = 1.380649e-23
ROOM_K    = 300.15
MAX_PNG   = 150e3


def run_main(module, arguments):
    output, errors = io.StringIO(), io.StringIO()
    with redirect_stdout(output), redirect_stderr(errors):
        status = module.main([str(argument) for argument in arguments])
    return status, output.getvalue(), errors.getvalue()


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines())}


def write_table(path, names, rows):
    lines = [" " + "".join(f"{name:<18}" for name in names)]
    lines += ["".join(f" {value: .12e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def write_probe(path, frequency, loop):
    drive, gate, current = probe_of(loop, loading(frequency))
    write_table(path, ["frequency", "vd1", "vd1", "vg1", "vg1", "ig2", "ig2"],
                zip(frequency, drive.real, drive.imag, gate.real, gate.imag,
                    current.real, current.imag))


def two_pole(frequency):
    return 1000 / (1 + 1j * frequency / 1e3) / (1 + 1j * frequency / 10e6)


def two_pole_answer():
    """Exact crossover and margin of two_pole, by bisection in log frequency."""
    low, high = 3.0, 9.0
    for _ in range(80):
        middle = 0.5 * (low + high)
        if abs(two_pole(10 ** middle)) > 1:
            low = middle
        else:
            high = middle
    crossover = 10 ** low
    margin    = 180 - math.degrees(math.atan(crossover / 1e3)) \
        - math.degrees(math.atan(crossover / 10e6))
    return crossover, margin


class LoopCurve(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.path = Path(self.folder.name)

    def test_two_pole_loop_crossover_and_margin(self):
        frequency = np.logspace(3, 9, 241)
        write_probe(self.path / "gate.txt", frequency, two_pole(frequency))
        probe = plot_loop.Probe(self.path / "gate.txt")
        crossover, margin = two_pole_answer()
        self.assertAlmostEqual(probe.margin, margin, delta=0.5)
        self.assertAlmostEqual(probe.crossover_hz / crossover, 1, delta=0.01)
        self.assertAlmostEqual(probe.phase_at_crossover(), margin - 180, delta=0.5)
        np.testing.assert_allclose(probe.magnitude_db(), 20 * np.log10(abs(two_pole(frequency))),
                                   atol=1e-6)

    def test_least_margin_is_marked_in_either_order(self):
        for first, second, crossover in ((30, 70, 1e5), (70, 30, 10 ** 7.5)):
            with self.subTest(first=first, second=second):
                frequency, loop = two_crossing_loop(first, second)
                write_probe(self.path / "order.txt", frequency, loop)
                probe = plot_loop.Probe(self.path / "order.txt")
                self.assertAlmostEqual(probe.margin, 30, delta=0.02)
                self.assertAlmostEqual(probe.crossover_hz / crossover, 1, delta=1e-3)
                self.assertAlmostEqual(probe.phase_at_crossover(), -150, delta=0.5)

    def test_main_prints_each_probe_and_draws(self):
        frequency = np.logspace(3, 9, 241)
        write_probe(self.path / "gate.txt", frequency, two_pole(frequency))
        write_probe(self.path / "fb.txt", frequency, 0.5 * two_pole(frequency))
        target = self.path / "loop.png"
        pair   = f"{self.path / 'gate.txt'},{self.path / 'fb.txt'}"
        status, text, errors = run_main(plot_loop, [target, f"0.01={pair}", f"0={pair}"])
        self.assertEqual((status, errors), (0, ""))
        values = figures(text)
        self.assertEqual(list(values)[:2], ["pm_gate_0ma", "crossover_gate_0ma_mhz"])
        self.assertIn("pm_fb_10ma", values)
        self.assertGreater(values["pm_fb_10ma"], values["pm_gate_10ma"])
        self.assertLess(target.stat().st_size, MAX_PNG)

    def test_missing_probe_fails(self):
        with self.assertRaisesRegex(CurveError, "absent.txt: No such file"):
            plot_loop.Probe(self.path / "absent.txt")

    def test_garbled_probe_fails(self):
        with self.assertRaisesRegex(CurveError, "curves_probe_garbled.txt:4: not a number"):
            plot_loop.Probe(CASES / "curves_probe_garbled.txt")

    def test_empty_probe_fails(self):
        with self.assertRaisesRegex(CurveError, "curves_empty.txt: empty"):
            plot_loop.Probe(CASES / "curves_empty.txt")

    def test_loop_that_never_crosses_names_its_file(self):
        frequency = np.logspace(3, 9, 241)
        write_probe(self.path / "flat.txt", frequency, 100 / (1 + 1j * frequency / 1e10))
        with self.assertRaisesRegex(CurveError, "flat.txt: loop gain never falls"):
            plot_loop.Probe(self.path / "flat.txt")

    def test_main_refuses_bad_input(self):
        target = self.path / "loop.png"
        for argument, message in ((f"0={CASES / 'curves_probe_garbled.txt'},{CASES / 'curves_probe_garbled.txt'}",
                                   "curves_probe_garbled.txt:4"),
                                  (f"0={CASES / 'curves_empty.txt'}", "expected GATE_FILE,FB_FILE"),
                                  (f"zero={CASES / 'curves_empty.txt'}", "expected LOAD=FILE")):
            with self.subTest(argument=argument):
                status, _, errors = run_main(plot_loop, [target, argument])
                self.assertNotEqual(status, 0)
                self.assertIn(message, errors)
        self.assertFalse(target.exists())


# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------

class RejectionCurve(unittest.TestCase):

    def test_rising_ripple(self):
        frequency, rejection = plot_psrr.read_rejection(CASES / "curves_psrr_valid.txt")
        self.assertAlmostEqual(plot_psrr.rejection_at(frequency, rejection, 100e3), 20, delta=1e-6)
        self.assertAlmostEqual(plot_psrr.rejection_at(frequency, rejection, 50e3),
                               60 - 20 * math.log10(50), delta=1e-6)
        hz, least = plot_psrr.least_rejection(frequency, rejection)
        self.assertAlmostEqual(hz, 1e7, delta=1)
        self.assertAlmostEqual(least, -20, delta=1e-6)

    def test_least_rejection_in_either_order(self):
        frequency = np.logspace(3, 7, 41)
        with tempfile.TemporaryDirectory() as folder:
            for slope, where, expected in ((0.5, 1e7, 20), (-0.25, 1e3, 30)):
                with self.subTest(slope=slope):
                    path   = Path(folder) / "ripple.txt"
                    ripple = 1e-2 * (frequency / 1e5) ** slope * np.exp(1j * frequency / 1e6)
                    write_table(path, plot_psrr.HEADER, zip(frequency, ripple.real, ripple.imag))
                    hz, least = plot_psrr.least_rejection(*plot_psrr.read_rejection(path))
                    self.assertAlmostEqual(hz / where, 1, delta=1e-9)
                    self.assertAlmostEqual(least, expected, delta=1e-6)

    def test_rejection_outside_the_curve_fails(self):
        frequency, rejection = plot_psrr.read_rejection(CASES / "curves_psrr_valid.txt")
        with self.assertRaisesRegex(CurveError, "outside"):
            plot_psrr.rejection_at(frequency, rejection, 20e6)

    def test_main_prints_and_draws(self):
        with tempfile.TemporaryDirectory() as folder:
            target = Path(folder) / "psrr.png"
            status, text, errors = run_main(plot_psrr, [target, f"0.01={CASES / 'curves_psrr_valid.txt'}"])
            self.assertEqual((status, errors), (0, ""))
            self.assertAlmostEqual(figures(text)["psrr_100k_10ma"], 20, delta=0.01)
            self.assertLess(target.stat().st_size, MAX_PNG)

    def test_bad_files_fail_naming_the_file(self):
        for name, message in (("curves_absent.txt", "curves_absent.txt: No such file"),
                              ("curves_empty.txt", "curves_empty.txt: empty"),
                              ("curves_psrr_garbled.txt", "curves_psrr_garbled.txt:5: not a number"),
                              ("curves_psrr_truncated.txt", "curves_psrr_truncated.txt:8: 2 columns"),
                              ("curves_psrr_wrong_header.txt", "curves_psrr_wrong_header.txt: header")):
            with self.subTest(name=name), tempfile.TemporaryDirectory() as folder:
                target = Path(folder) / "psrr.png"
                status, _, errors = run_main(plot_psrr, [target, f"0={CASES / name}"])
                self.assertNotEqual(status, 0)
                self.assertIn(message, errors)
                self.assertFalse(target.exists())

    def test_load_given_twice_fails(self):
        valid = CASES / "curves_psrr_valid.txt"
        with self.assertRaisesRegex(CurveError, "given twice"):
            plot_psrr.parse_pairs([f"0.01={valid}", f"0.010={valid}"])


# ------------------------------------------------------------------------------
# Output noise
# ------------------------------------------------------------------------------

class NoiseFigures(unittest.TestCase):

    def test_white_noise(self):
        frequency = np.logspace(1, 6, 6)
        density   = np.full(6, 100e-9)
        self.assertAlmostEqual(plot_noise.integrated_rms(frequency, density) / (100e-9 * math.sqrt(1e6 - 10)),
                               1, delta=1e-9)

    def test_flicker_noise_on_a_sparse_grid(self):
        frequency = np.logspace(1, 6, 11)
        density   = np.sqrt(1e-12 / frequency)
        self.assertAlmostEqual(plot_noise.integrated_rms(frequency, density) / math.sqrt(1e-12 * math.log(1e5)),
                               1, delta=1e-9)
        self.assertAlmostEqual(plot_noise.density_at(frequency, density, 3e3) / math.sqrt(1e-12 / 3e3),
                               1, delta=1e-9)

    def test_roll_off_above_a_corner(self):
        frequency = np.logspace(1, 6, 21)
        corner    = 1e4
        power     = np.where(frequency <= corner, 1.0, (corner / frequency) ** 2) * 1e-14
        exact     = 1e-14 * (2 * corner - 10 - corner ** 2 / 1e6)
        self.assertAlmostEqual(plot_noise.integrated_rms(frequency, np.sqrt(power)) / math.sqrt(exact),
                               1, delta=1e-9)

    def test_density_between_unequal_points_in_either_order(self):
        for frequency, density, hz, expected in (([10, 100], [1e-6, 1e-7], 31.6227766, 10 ** -6.5),
                                                 ([10, 100], [1e-7, 1e-6], 31.6227766, 10 ** -6.5),
                                                 ([10, 1e4], [1e-6, 1e-9], 100, 1e-7),
                                                 ([10, 1e4], [1e-9, 1e-6], 100, 1e-8)):
            with self.subTest(density=density, hz=hz):
                value = plot_noise.density_at(np.array(frequency), np.array(density), hz)
                self.assertAlmostEqual(value / expected, 1, delta=1e-6)

    def test_main_prints_and_draws(self):
        with tempfile.TemporaryDirectory() as folder:
            target = Path(folder) / "noise.png"
            status, text, errors = run_main(plot_noise, [target, f"0={CASES / 'curves_noise_valid.txt'}"])
            self.assertEqual((status, errors), (0, ""))
            values = figures(text)
            self.assertAlmostEqual(values["noise_uv_rms_0ma"], 0.1 * math.sqrt(1e6 - 10), delta=1e-3)
            self.assertAlmostEqual(values["noise_density_10k_nv_0ma"], 100, delta=1e-6)
            self.assertLess(target.stat().st_size, MAX_PNG)

    def test_bad_files_fail_naming_the_file(self):
        for name, message in (("curves_absent.txt", "curves_absent.txt: No such file"),
                              ("curves_empty.txt", "curves_empty.txt: empty"),
                              ("curves_psrr_valid.txt", "curves_psrr_valid.txt: header"),
                              ("curves_noise_negative.txt", "curves_noise_negative.txt: noise density not positive"),
                              ("curves_noise_nan.txt", "curves_noise_nan.txt: non-finite"),
                              ("curves_noise_band.txt", "curves_noise_band.txt: band 100")):
            with self.subTest(name=name), tempfile.TemporaryDirectory() as folder:
                target = Path(folder) / "noise.png"
                status, _, errors = run_main(plot_noise, [target, f"0={CASES / name}"])
                self.assertNotEqual(status, 0)
                self.assertIn(message, errors)
                self.assertFalse(target.exists())


class NoiseBenchFigures(unittest.TestCase):
    """The noise bench's own figure lines, run on a resistor into a capacitor."""

    RESISTOR_OHM = 10e3
    POLE_HZ      = 100
    LOW_HZ       = 13
    HIGH_HZ      = 1e6

    @classmethod
    def setUpClass(cls):
        bench  = (ROOT / "benches" / "noise.sp").read_text().splitlines()
        first  = bench.index("setplot noise2")
        last   = bench.index("wrdata noise_density.txt onoise_spectrum")
        deck   = (CASES / "curves_noise_rc.sp").read_text().splitlines()
        # A grid of 7 a decade from 13 Hz has no point at 10 kHz.
        deck  += [".control", "set wr_singlescale", "set wr_vecnames",
                  f"noise v(out) vsource dec 7 {cls.LOW_HZ} {cls.HIGH_HZ:g}", *bench[first:last + 1],
                  ".endc", ".end"]
        RUN.mkdir(parents=True, exist_ok=True)
        (RUN / "noise_rc.sp").write_text("\n".join(deck) + "\n")
        (RUN / "noise_density.txt").unlink(missing_ok=True)
        done = subprocess.run(["ngspice", "-b", "noise_rc.sp"], cwd=RUN, capture_output=True, text=True)
        (RUN / "noise_rc.log").write_text(done.stdout + done.stderr)
        cls.status = done.returncode
        cls.values = {}
        for line in done.stdout.splitlines():
            name, separator, value = line.partition(" = ")
            if separator and name in ("noise_uv_rms", "noise_density_10k_nv"):
                cls.values[name] = float(value)

    def exact_power(self, hz):
        return 4 * BOLTZMANN * ROOM_K * self.RESISTOR_OHM / (1 + (hz / self.POLE_HZ) ** 2)

    def exact_rms(self):
        return math.sqrt(4 * BOLTZMANN * ROOM_K * self.RESISTOR_OHM * self.POLE_HZ
                         * (math.atan(self.HIGH_HZ / self.POLE_HZ) - math.atan(self.LOW_HZ / self.POLE_HZ)))

    def setUp(self):
        self.assertEqual(self.status, 0)
        self.assertEqual(sorted(self.values), ["noise_density_10k_nv", "noise_uv_rms"])

    def test_density_at_10_khz(self):
        self.assertAlmostEqual(self.values["noise_density_10k_nv"] / (math.sqrt(self.exact_power(1e4)) * 1e9),
                               1, delta=1e-3)

    def test_integrated_noise(self):
        self.assertAlmostEqual(self.values["noise_uv_rms"] / (self.exact_rms() * 1e6), 1, delta=0.01)

    def test_script_integral_matches_ngspice(self):
        data = plot_psrr.read_wrdata(RUN / "noise_density.txt", plot_noise.HEADER)
        rms  = plot_noise.integrated_rms(data[:, 0], data[:, 1])
        self.assertAlmostEqual(rms * 1e6 / self.values["noise_uv_rms"], 1, delta=1e-4)
        self.assertAlmostEqual(rms / self.exact_rms(), 1, delta=0.01)

    def test_bench_band_and_solver(self):
        lines = {" ".join(line.split()).lower() for line in
                 (ROOT / "benches" / "noise.sp").read_text().splitlines()}
        self.assertIn("noise v(vout) vrefsrc dec 40 10 1meg", lines)
        self.assertFalse(any("klu" in line for line in lines if not line.startswith("*")))


# ------------------------------------------------------------------------------
# Ground current
# ------------------------------------------------------------------------------

class GroundCurrent(unittest.TestCase):

    def test_supply_less_load(self):
        self.assertAlmostEqual(plot_ground_current.read_supply_ua(CASES / "curves_iq_valid.txt"), 2280.5)
        self.assertAlmostEqual(plot_ground_current.ground_current_ua(0.002, 2280.5), 280.5, delta=1e-9)
        self.assertAlmostEqual(plot_ground_current.ground_current_ua(0, 84.1), 84.1, delta=1e-9)

    def test_curve_is_in_order_of_load(self):
        valid = CASES / "curves_iq_valid.txt"
        curve = plot_ground_current.ground_curve([f"0.002={valid}", f"0.001={valid}", f"0={valid}"])
        self.assertEqual([load for load, _ in curve], [0, 1, 2])
        np.testing.assert_allclose([current for _, current in curve], [2280.5, 1280.5, 280.5])

    def test_main_prints_and_draws(self):
        valid = CASES / "curves_iq_valid.txt"
        with tempfile.TemporaryDirectory() as folder:
            target = Path(folder) / "ground.png"
            status, text, errors = run_main(plot_ground_current, [target, f"0.002={valid}", f"0.0005={valid}"])
            self.assertEqual((status, errors), (0, ""))
            self.assertEqual(figures(text), {"ground_ua_0p5ma": 1780.5, "ground_ua_2ma": 280.5})
            self.assertLess(target.stat().st_size, MAX_PNG)

    def test_bad_logs_fail_naming_the_file(self):
        valid = CASES / "curves_iq_valid.txt"
        for name, message in (("curves_absent.log", "curves_absent.log: No such file"),
                              ("curves_empty.txt", "curves_empty.txt: empty"),
                              ("curves_iq_garbled.txt", "curves_iq_garbled.txt: iq 22.80.5 is not a number"),
                              ("curves_iq_none.txt", "curves_iq_none.txt: 0 iq lines"),
                              ("curves_iq_twice.txt", "curves_iq_twice.txt: 2 iq lines")):
            with self.subTest(name=name), tempfile.TemporaryDirectory() as folder:
                target = Path(folder) / "ground.png"
                status, _, errors = run_main(plot_ground_current, [target, f"0={valid}", f"0.01={CASES / name}"])
                self.assertNotEqual(status, 0)
                self.assertIn(message, errors)
                self.assertFalse(target.exists())

    def test_one_load_is_not_a_curve(self):
        with self.assertRaisesRegex(CurveError, "at least 2"):
            plot_ground_current.ground_curve([f"0={CASES / 'curves_iq_valid.txt'}"])


if __name__ == "__main__":
    unittest.main()

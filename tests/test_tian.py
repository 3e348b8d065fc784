# ==============================================================================
# test_tian.py : known answers and bad input for the phase-margin tool
# ==============================================================================

import io
import math
import os
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RUN   = ROOT / "build" / "tian_tests"
sys.path.insert(0, str(ROOT / "tools"))

import tian  # noqa: E402

# ------------------------------------------------------------------------------
# Test loop of the case deck
# ------------------------------------------------------------------------------

FIRST_GM_S     = 1e-3
FIRST_R_OHM    = 100e3
FIRST_C_F      = 159e-12
SECOND_GM_S    = 1e-3
DRIVE_R_OHM    = 10e3
DRIVE_C_F      = 1e-12
LOAD_R_OHM     = 10e3
LOAD_C_F       = 4e-12

PHASE_TOLERANCE_DEG  = 0.5
CROSSOVER_TOLERANCE  = 0.02


def deck_loop_answer():
    """Exact crossover and margin of the closed loop, gm1 gm2 Z1 (Zdrive || Zload)."""
    shunt_r = DRIVE_R_OHM * LOAD_R_OHM / (DRIVE_R_OHM + LOAD_R_OHM)
    shunt_c = DRIVE_C_F + LOAD_C_F
    gain    = FIRST_GM_S * FIRST_R_OHM * SECOND_GM_S * shunt_r
    first   = (FIRST_R_OHM * FIRST_C_F) ** 2
    second  = (shunt_r * shunt_c) ** 2

    # |T| = 1 is a quadratic in omega squared
    sum_terms = first + second
    square    = (-sum_terms + math.sqrt(sum_terms ** 2 + 4 * first * second * (gain ** 2 - 1))) \
        / (2 * first * second)
    omega     = math.sqrt(square)
    margin    = 180 - math.degrees(math.atan(omega * FIRST_R_OHM * FIRST_C_F)) \
        - math.degrees(math.atan(omega * shunt_r * shunt_c))
    return omega / (2 * math.pi), margin


# ------------------------------------------------------------------------------
# Synthetic probes
# ------------------------------------------------------------------------------

def probe_of(loop, ratio):
    """Probe readings of a loop with gain loop and driver-to-load impedance ratio ratio."""
    open_gain = loop * (1 + ratio)
    voltage   = open_gain + ratio
    current   = (1 + open_gain) / ratio
    gate      = 1 / (1 + voltage)
    return gate - 1, gate, 1 / (1 + current)


def loading(frequency):
    return 0.5 * (1 + 1j * frequency / 4e6) / (1 + 1j * frequency / 16e6)


def write_probe(path, frequency, drive, gate, current):
    header = ["frequency", "vd1", "vd1", "vg1", "vg1", "ig2", "ig2"]
    lines  = [" " + "".join(f"{name:<16}" for name in header)]
    for row in zip(frequency, drive.real, drive.imag, gate.real, gate.imag,
                   current.real, current.imag):
        lines.append("".join(f"{value: .8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def run_main(arguments):
    output, errors = io.StringIO(), io.StringIO()
    with redirect_stdout(output), redirect_stderr(errors):
        status = tian.main(arguments)
    return status, output.getvalue(), errors.getvalue()


def figures(text):
    return [(name.strip(), float(value)) for name, value in
            (line.split("=") for line in text.splitlines())]


def crossover_of(function, low_hz, high_hz):
    """Unity crossing of a falling |T| by bisection in log frequency."""
    low, high = math.log10(low_hz), math.log10(high_hz)
    for _ in range(80):
        middle = 0.5 * (low + high)
        if abs(function(10 ** middle)) > 1:
            low = middle
        else:
            high = middle
    return 10 ** low


# ------------------------------------------------------------------------------
# Known answer from ngspice
# ------------------------------------------------------------------------------

class KnownLoop(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        RUN.mkdir(parents=True, exist_ok=True)
        cls.path = RUN / "tian_loop.txt"
        cls.path.unlink(missing_ok=True)
        with open(RUN / "tian_loop.log", "w") as log:
            cls.status = subprocess.run(["ngspice", "-b", str(CASES / "tian_loop.sp")],
                                        cwd=RUN, stdout=log, stderr=subprocess.STDOUT).returncode
        cls.crossover_hz, cls.margin = deck_loop_answer()

    def setUp(self):
        self.assertEqual(self.status, 0)
        self.assertTrue(self.path.exists())

    def test_margin_and_crossover_match_the_exact_loop(self):
        status, text, _ = run_main([f"case={self.path}"])
        self.assertEqual(status, 0)
        values = dict(figures(text))
        self.assertAlmostEqual(values["pm"], self.margin, delta=PHASE_TOLERANCE_DEG)
        self.assertAlmostEqual(values["pm_case"], self.margin, delta=PHASE_TOLERANCE_DEG)
        self.assertAlmostEqual(values["crossover_case_mhz"] * 1e6 / self.crossover_hz, 1,
                               delta=CROSSOVER_TOLERANCE)

    def test_loop_gain_matches_the_exact_loop_at_every_frequency(self):
        frequency, drive, gate, current = tian.read_probe(self.path)
        omega   = 2 * math.pi * frequency
        first   = FIRST_R_OHM / (1 + 1j * omega * FIRST_R_OHM * FIRST_C_F)
        drive_z = DRIVE_R_OHM / (1 + 1j * omega * DRIVE_R_OHM * DRIVE_C_F)
        load_z  = LOAD_R_OHM / (1 + 1j * omega * LOAD_R_OHM * LOAD_C_F)
        exact   = FIRST_GM_S * SECOND_GM_S * first * drive_z * load_z / (drive_z + load_z)
        np.testing.assert_allclose(tian.loop_gain(drive, gate, current), exact, rtol=1e-3)

    def test_voltage_ratio_alone_is_wrong_here(self):
        frequency, drive, gate, current = tian.read_probe(self.path)
        hz, margin = tian.worst_margin(frequency, -drive / gate)
        self.assertGreater(abs(margin - self.margin), 10)
        self.assertGreater(abs(hz / self.crossover_hz - 1), 0.1)

    def test_current_sign_error_is_caught(self):
        frequency, drive, gate, current = tian.read_probe(self.path)
        flipped = tian.loop_gain(drive, gate, -current)
        self.assertGreater(np.max(np.abs(flipped / tian.loop_gain(drive, gate, current) - 1)), 0.5)
        with self.assertRaises(tian.ProbeError):
            tian.worst_margin(frequency, flipped)

    def test_bench_probes_are_wired_like_the_case(self):
        lines = {" ".join(line.split()) for line in
                 (ROOT / "benches" / "loop.sp").read_text().splitlines()}
        for name, load, driver in (("gate", "gate", "drive"), ("fb", "fb", "fbtap")):
            for wanted in (f"vprobe_{name} {load} {driver} dc 0 ac 0",
                           f"iprobe_{name} 0 {driver} dc 0 ac 0",
                           f"let vd1 = v({driver})",
                           f"let vg1 = v({load})",
                           f"let ig2 = -i(vprobe_{name})",
                           f"wrdata tian_{name}.txt vd1 vg1 ig2"):
                self.assertIn(wanted, lines)
        self.assertIn("set wr_singlescale", lines)
        self.assertIn("set wr_vecnames", lines)


# ------------------------------------------------------------------------------
# Synthetic loops
# ------------------------------------------------------------------------------

def two_crossing_loop(first_margin, second_margin):
    """|T| falls through unity at 100 kHz, rises at 3.16 MHz and falls at 31.6 MHz."""
    frequency = np.logspace(3, 9, 500)
    position  = np.log10(frequency)
    level_db  = np.interp(position, [3, 6, 7, 9], [40, -20, 20, -60])
    phase     = np.interp(position, [3, 4.5, 5.5, 7, 8, 9],
                          [-90, first_margin - 180, first_margin - 180,
                           second_margin - 180, second_margin - 180, -250])
    return frequency, 10 ** (level_db / 20) * np.exp(1j * np.radians(phase))


class SyntheticLoops(unittest.TestCase):

    def test_probe_combination_recovers_the_loop(self):
        frequency = np.logspace(3, 9, 241)
        loop      = 1000 / (1 + 1j * frequency / 1e3) / (1 + 1j * frequency / 5e6)
        drive, gate, current = probe_of(loop, loading(frequency))
        np.testing.assert_allclose(tian.loop_gain(drive, gate, current), loop, rtol=1e-9)
        self.assertGreater(np.max(np.abs(tian.loop_gain(drive, gate, -current) / loop - 1)), 0.5)

    def test_worst_crossing_first(self):
        frequency, loop = two_crossing_loop(30, 70)
        found = tian.crossings(frequency, loop)
        self.assertEqual(len(found), 2)
        self.assertAlmostEqual(found[0][0] / 1e5, 1, delta=1e-4)
        self.assertAlmostEqual(found[1][0] / 10 ** 7.5, 1, delta=1e-4)
        hz, margin = tian.worst_margin(frequency, loop)
        self.assertAlmostEqual(margin, 30, delta=0.01)
        self.assertAlmostEqual(hz / 1e5, 1, delta=1e-4)

    def test_worst_crossing_last(self):
        frequency, loop = two_crossing_loop(70, 30)
        hz, margin = tian.worst_margin(frequency, loop)
        self.assertAlmostEqual(margin, 30, delta=0.01)
        self.assertAlmostEqual(hz / 10 ** 7.5, 1, delta=1e-4)

    def test_worst_crossing_through_main(self):
        with tempfile.TemporaryDirectory() as folder:
            for first, second in ((30, 70), (70, 30)):
                frequency, loop = two_crossing_loop(first, second)
                path = Path(folder) / f"order_{first}.txt"
                write_probe(path, frequency, *probe_of(loop, loading(frequency)))
                status, text, _ = run_main([f"order={path}"])
                self.assertEqual(status, 0)
                self.assertAlmostEqual(dict(figures(text))["pm_order"], 30, delta=0.02)

    def test_crossing_where_the_phase_wraps(self):
        frequency = np.logspace(3.01, 9.01, 241)
        ratio     = math.tan(math.radians(183 / 3))
        loop      = (1 + ratio ** 2) ** 1.5 / (1 + 1j * frequency / 1e6) ** 3
        gain      = tian.loop_gain(*probe_of(loop, loading(frequency)))
        below     = np.argmax(np.abs(gain) < 1)
        self.assertGreater(np.angle(gain[below]), 0)
        self.assertLess(np.angle(gain[below - 1]), 0)
        hz, margin = tian.worst_margin(frequency, gain)
        self.assertAlmostEqual(margin, -3, delta=0.1)
        self.assertAlmostEqual(hz / (ratio * 1e6), 1, delta=1e-3)

    def test_conditionally_stable_loop(self):
        def loop_at(hz):
            return 3e3 * (1 + 1j * hz / 1e5) ** 2 / (1 + 1j * hz / 1e4) ** 3 / (1 + 1j * hz / 1e7)

        crossover = crossover_of(loop_at, 1e5, 1e8)
        exact     = 180 - 3 * math.degrees(math.atan(crossover / 1e4)) \
            + 2 * math.degrees(math.atan(crossover / 1e5)) - math.degrees(math.atan(crossover / 1e7))
        for start, wrapped in ((3, False), (4.5, True)):
            with self.subTest(start=start):
                frequency = np.logspace(start, 9, 241)
                gain      = tian.loop_gain(*probe_of(loop_at(frequency), loading(frequency)))
                self.assertTrue(np.any(np.angle(gain[np.abs(gain) > 1]) > 0))
                self.assertEqual(np.angle(gain[0]) > 0, wrapped)
                hz, margin = tian.worst_margin(frequency, gain)
                self.assertAlmostEqual(margin, exact, delta=PHASE_TOLERANCE_DEG)
                self.assertAlmostEqual(hz / crossover, 1, delta=CROSSOVER_TOLERANCE)

    def test_below_unity_at_the_lowest_frequency_fails(self):
        frequency = np.logspace(3, 9, 241)
        loop      = 0.5 / (1 + 1j * frequency / 1e6)
        gain      = tian.loop_gain(*probe_of(loop, loading(frequency)))
        with self.assertRaisesRegex(tian.ProbeError, "below unity"):
            tian.worst_margin(frequency, gain)

    def test_loop_that_never_crosses_fails(self):
        frequency = np.logspace(3, 9, 241)
        loop      = 100 / (1 + 1j * frequency / 1e10)
        gain      = tian.loop_gain(*probe_of(loop, loading(frequency)))
        with self.assertRaisesRegex(tian.ProbeError, "never falls"):
            tian.worst_margin(frequency, gain)


# ------------------------------------------------------------------------------
# Scale of the results
# ------------------------------------------------------------------------------

class ResultScale(unittest.TestCase):

    def test_single_pole_crossover_in_megahertz(self):
        frequency = np.logspace(3.2, 9.2, 13)
        loop      = 1000 / (1 + 1j * frequency / 1e3)
        crossover = 1e3 * math.sqrt(1000 ** 2 - 1)
        margin    = 180 - math.degrees(math.atan(crossover / 1e3))
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "pole.txt"
            write_probe(path, frequency, *probe_of(loop, loading(frequency)))
            status, text, _ = run_main([f"pole={path}"])
        self.assertEqual(status, 0)
        values = dict(figures(text))
        self.assertAlmostEqual(values["crossover_pole_mhz"] / (crossover / 1e6), 1, delta=0.005)
        self.assertAlmostEqual(values["pm_pole"], margin, delta=0.05)

    def test_each_probe_prints_its_own_figures(self):
        status, text, errors = run_main([f"gate={CASES / 'tian_valid.txt'}",
                                         f"fb={CASES / 'tian_valid.txt'}"])
        self.assertEqual(status, 0)
        self.assertEqual(errors, "")
        self.assertEqual([name for name, _ in figures(text)],
                         ["pm", "pm_gate", "crossover_gate_mhz", "pm", "pm_fb", "crossover_fb_mhz"])
        self.assertEqual(text.splitlines()[:3], ["pm = 90.06", "pm_gate = 90.06",
                                                 "crossover_gate_mhz = 1"])


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

class BadInput(unittest.TestCase):

    def assert_refused(self, argument, message):
        status, _, errors = run_main([argument])
        self.assertNotEqual(status, 0)
        self.assertRegex(errors, message)

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assert_refused(f"gate={os.path.join(folder, 'absent.txt')}", "absent.txt: No such file")

    def test_empty_file(self):
        self.assert_refused(f"gate={CASES / 'tian_empty.txt'}", "tian_empty.txt: empty")

    def test_wrong_header(self):
        self.assert_refused(f"gate={CASES / 'tian_wrong_header.txt'}", "tian_wrong_header.txt: header")

    def test_non_numeric_cell(self):
        self.assert_refused(f"gate={CASES / 'tian_non_numeric.txt'}", "tian_non_numeric.txt:5: not a number")

    def test_truncated_row(self):
        self.assert_refused(f"gate={CASES / 'tian_truncated.txt'}", "tian_truncated.txt:8: 3 columns")

    def test_decreasing_frequencies(self):
        self.assert_refused(f"gate={CASES / 'tian_decreasing.txt'}", "tian_decreasing.txt: frequencies")

    def test_argument_without_name(self):
        self.assert_refused(str(CASES / "tian_valid.txt"), "expected NAME=FILE")
        self.assert_refused(f"={CASES / 'tian_valid.txt'}", "expected NAME=FILE")

    def test_valid_file_is_accepted(self):
        status, _, errors = run_main([f"gate={CASES / 'tian_valid.txt'}"])
        self.assertEqual(status, 0)
        self.assertEqual(errors, "")


if __name__ == "__main__":
    unittest.main()

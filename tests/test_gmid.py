# ==============================================================================
# test_gmid.py : known answers and bad input for the gm/ID tool
# ==============================================================================

import io
import math
import os
import stat
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from unittest import mock

import numpy as np

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import gmid  # noqa: E402

# ------------------------------------------------------------------------------
# Synthetic sweeps
# ------------------------------------------------------------------------------

SLOPE_V     = 0.05      # n*UT, so gm/ID is exactly 20 /V
EARLY_V     = 10.0      # gds = ID/EARLY_V, so gm/gds = gm/ID * EARLY_V
GATE_F      = 1e-13
THRESHOLD_V = 0.5
GAIN_A_V2   = 2e-4      # square law ID = GAIN * (VGS - THRESHOLD)^2


def exponential_sweep(device):
    vgs  = np.round(np.arange(0.0, 0.8001, 0.01), 6)
    ids  = 1e-12 * np.exp(vgs / SLOPE_V)
    data = {}
    for index in range(1, len(gmid.DEVICES[device]["lengths"]) + 1):
        point = lambda quantity: gmid.operating_point(device, index, quantity)
        sign  = gmid.DEVICES[device]["sign"]
        data[point("ids")] = sign * ids
        data[point("gm")]  = sign * ids / SLOPE_V
        data[point("gds")] = ids / EARLY_V
        data[point("cgg")] = np.full_like(vgs, GATE_F)
        data[point("vth")] = np.full_like(vgs, THRESHOLD_V)
    return vgs, data


def square_law_sweep(device):
    vgs  = np.round(np.arange(THRESHOLD_V + 0.05, 1.8001, 0.01), 6)
    ids  = GAIN_A_V2 * (vgs - THRESHOLD_V) ** 2
    data = {}
    for index in range(1, len(gmid.DEVICES[device]["lengths"]) + 1):
        point = lambda quantity: gmid.operating_point(device, index, quantity)
        data[point("ids")] = ids
        data[point("gm")]  = 2 * GAIN_A_V2 * (vgs - THRESHOLD_V)
        data[point("gds")] = ids / EARLY_V
        data[point("cgg")] = np.full_like(vgs, GATE_F)
        data[point("vth")] = np.full_like(vgs, THRESHOLD_V)
    return vgs, data


def table_of(rows):
    values = np.array(rows)
    return {name: values[:, index] for index, name in enumerate(gmid.COLUMNS)}


# ------------------------------------------------------------------------------
# Table arithmetic
# ------------------------------------------------------------------------------

class TableArithmetic(unittest.TestCase):

    def test_exponential_gives_known_gm_id(self):
        for device in gmid.DEVICES:
            vgs, data = exponential_sweep(device)
            table     = table_of(gmid.build_rows("tt", device, vgs, data))
            ids       = 1e-12 * np.exp(table["vgs"] / SLOPE_V)
            np.testing.assert_allclose(table["gm_id"], 1 / SLOPE_V, rtol=1e-9)
            np.testing.assert_allclose(table["gm_gds"], EARLY_V / SLOPE_V, rtol=1e-9)
            np.testing.assert_allclose(table["id_per_w"], ids / (gmid.WIDTH_UM * 1e-6), rtol=1e-9)
            np.testing.assert_allclose(table["ft_hz"],
                                       ids / SLOPE_V / (2 * math.pi * GATE_F), rtol=1e-9)

    def test_square_law_lookup_through_csv(self):
        vgs, data = square_law_sweep("nmos")
        with tempfile.TemporaryDirectory() as folder:
            gmid.write_table(Path(folder) / "tt_nmos.csv", gmid.build_rows("tt", "nmos", vgs, data))
            for gm_id in (10, 15, 20):
                overdrive = 2 / gm_id
                point     = gmid.lookup("nmos", "tt", 1, gm_id, folder)
                expected  = GAIN_A_V2 * overdrive ** 2 / (gmid.WIDTH_UM * 1e-6)
                self.assertAlmostEqual(point["id_per_w"] / expected, 1, delta=0.01)
                self.assertAlmostEqual(point["vgs"], THRESHOLD_V + overdrive, delta=0.002)
                self.assertAlmostEqual(point["gm_gds"], gm_id * EARLY_V, delta=0.01 * gm_id * EARLY_V)

    def test_lookup_known_value_at_gm_id_10(self):
        # ID/W = 2e-4 * 0.2^2 / 10 um = 0.8 uA/um
        vgs, data = square_law_sweep("pmos")
        table     = table_of(gmid.build_rows("fast_hot", "pmos", vgs, data))
        self.assertAlmostEqual(gmid.interpolate(table, 2, 10)["id_per_w"], 0.8, places=6)

    def test_gm_off_by_two_is_caught(self):
        vgs, data = square_law_sweep("nmos")
        name      = gmid.operating_point("nmos", 3, "gm")
        data[name] = 2 * data[name]
        with self.assertRaisesRegex(gmid.SweepError, "differs"):
            gmid.build_rows("tt", "nmos", vgs, data)

    def test_gm_of_another_device_is_caught(self):
        vgs, data = square_law_sweep("nmos")
        data[gmid.operating_point("nmos", 1, "gm")] = np.full_like(vgs, 1e-4)
        with self.assertRaisesRegex(gmid.SweepError, "differs"):
            gmid.build_rows("tt", "nmos", vgs, data)

    def test_zero_current_is_caught(self):
        vgs, data = square_law_sweep("nmos")
        data[gmid.operating_point("nmos", 2, "ids")][:] = 0
        with self.assertRaises(gmid.SweepError):
            gmid.build_rows("tt", "nmos", vgs, data)

    def test_lookup_outside_the_table_fails(self):
        vgs, data = exponential_sweep("nmos")
        table     = table_of(gmid.build_rows("tt", "nmos", vgs, data))
        with self.assertRaisesRegex(gmid.SweepError, "outside"):
            gmid.interpolate(table, 1, 25)
        with self.assertRaisesRegex(gmid.SweepError, "no L"):
            gmid.interpolate(table, 3, 20)

    def test_summary_keeps_corner_order(self):
        vgs, data = square_law_sweep("nmos")
        with tempfile.TemporaryDirectory() as folder:
            for scale, corner in zip((1, 2, 3), gmid.CORNERS):
                for device in gmid.DEVICES:
                    scaled = {name: values * (scale if "[ids]" in name or "[gm]" in name
                                              or "[gds]" in name else 1)
                              for name, values in square_law_sweep(device)[1].items()}
                    gmid.write_table(Path(folder) / f"{corner}_{device}.csv",
                                     gmid.build_rows(corner, device, vgs, scaled))
            line = [row for row in gmid.summary(folder).splitlines()
                    if row.split()[:3] == ["nmos", "1", "10"]][0]
            self.assertEqual([float(value) for value in line.split()[3:]], [0.8, 1.6, 2.4])


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

CASE_VECTORS = ["@n.x1.nsg13_hv_nmos[ids]", "@n.x1.nsg13_hv_nmos[gm]"]


class SimulatorOutput(unittest.TestCase):

    def test_valid_case_reads(self):
        vgs, data = gmid.read_data("case", CASES / "gmid_valid.dat", CASE_VECTORS, points=5)
        np.testing.assert_allclose(vgs, [0, 0.01, 0.02, 0.03, 0.04])
        self.assertAlmostEqual(data[CASE_VECTORS[1]][4], 4.4e-8)

    def test_pmos_sweep_reads_positive(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "pmos.dat"
            text = (CASES / "gmid_valid.dat").read_text().replace("  1.0", " -1.0")
            text = text.replace("  2.0", " -2.0").replace("  3.0", " -3.0").replace("  4.0", " -4.0")
            path.write_text(text)
            vgs, _ = gmid.read_data("case", path, CASE_VECTORS, points=5)
            np.testing.assert_allclose(vgs, [0, 0.01, 0.02, 0.03, 0.04])

    def test_garbled_number_fails(self):
        with self.assertRaises(gmid.SweepError):
            gmid.read_data("case", CASES / "gmid_garbled.dat", CASE_VECTORS, points=5)

    def test_truncated_file_fails(self):
        with self.assertRaises(gmid.SweepError):
            gmid.read_data("case", CASES / "gmid_truncated.dat", CASE_VECTORS, points=5)

    def test_short_sweep_fails(self):
        with self.assertRaisesRegex(gmid.SweepError, "expected"):
            gmid.read_data("case", CASES / "gmid_valid.dat", CASE_VECTORS, points=6)

    def test_missing_column_fails(self):
        vectors = CASE_VECTORS + ["@n.x1.nsg13_hv_nmos[gds]"]
        with self.assertRaisesRegex(gmid.SweepError, "missing columns"):
            gmid.read_data("case", CASES / "gmid_valid.dat", vectors, points=5)

    def test_missing_and_empty_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(gmid.SweepError, "no data"):
                gmid.read_data("case", Path(folder) / "none.dat", CASE_VECTORS, points=5)
            empty = Path(folder) / "empty.dat"
            empty.write_text("")
            with self.assertRaises(gmid.SweepError):
                gmid.read_data("case", empty, CASE_VECTORS, points=5)

    def test_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "tt_nmos.csv"
            path.write_text(",".join(gmid.COLUMNS) + "\n1,0.5,abc,1,1,1,1\n")
            with self.assertRaises(gmid.SweepError):
                gmid.lookup("nmos", "tt", 1, 10, folder)
            with self.assertRaisesRegex(gmid.SweepError, "missing"):
                gmid.lookup("pmos", "tt", 1, 10, folder)


# ------------------------------------------------------------------------------
# Failing simulator
# ------------------------------------------------------------------------------

class FailingSimulator(unittest.TestCase):
    """A stand-in ngspice on PATH, so no real simulation runs."""

    def run_sweep(self, script):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            binary = folder / "bin" / "ngspice"
            binary.parent.mkdir()
            binary.write_text("#!/bin/sh\n" + script)
            binary.chmod(binary.stat().st_mode | stat.S_IEXEC)
            init = folder / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
            init.parent.mkdir(parents=True)
            init.write_text("")
            environment = {"PATH": f"{binary.parent}{os.pathsep}{os.environ['PATH']}",
                           "PDK_ROOT": str(folder / "kit")}
            arguments = ["gmid.py", "sweep", "--corner", "tt", "--device", "nmos",
                         "--out-dir", str(folder / "out")]
            output = io.StringIO()
            with mock.patch.dict(os.environ, environment), mock.patch.object(sys, "argv", arguments), \
                    redirect_stdout(output), redirect_stderr(output):
                status = gmid.main()
            return status, output.getvalue(), (folder / "out" / "tt_nmos.csv").exists()

    def test_simulator_exit_code_fails(self):
        status, text, written = self.run_sweep("exit 1\n")
        self.assertEqual(status, 1)
        self.assertIn("exited with 1", text)
        self.assertFalse(written)

    def test_simulator_without_output_fails(self):
        status, text, written = self.run_sweep("exit 0\n")
        self.assertEqual(status, 1)
        self.assertIn("no data", text)
        self.assertFalse(written)

    def test_simulator_error_line_fails(self):
        status, text, written = self.run_sweep("echo 'Error: no such vector'\nexit 0\n")
        self.assertEqual(status, 1)
        self.assertIn("no such vector", text)
        self.assertFalse(written)


if __name__ == "__main__":
    unittest.main()

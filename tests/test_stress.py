# ==============================================================================
# test_stress.py : known answers and bad input for the stress script
# ==============================================================================

import io
import shutil
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import stress  # noqa: E402

# ------------------------------------------------------------------------------
# Answers of the case deck
# ------------------------------------------------------------------------------
# The hv device's source sits at 0.25 V behind 1 kohm, which its 1 Mohm
# channel lifts by at most 1 mV.

TOLERANCE_V = 2e-3
HV_ANSWER   = {"vgs_max_v": 2.75, "vgd_max_v": 2.5, "vds_max_v": 0.75}
LV_ANSWER   = {"lv_vgs_max_v": 0.0, "lv_vgd_max_v": 1.2, "lv_vds_max_v": 1.2}


def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def run_main(*args):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = stress.main([str(arg) for arg in args])
    return status, out.getvalue(), err.getvalue()


def write_raw(path, names, table):
    """A binary raw file in ngspice's layout, time first."""
    lines = ["Title: case", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}"
              for index, name in enumerate(names)]
    lines.append("Binary:")
    with open(path, "wb") as raw:
        raw.write(("\n".join(lines) + "\n").encode())
        raw.write(table.astype("<f8").tobytes())


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

class KnownAnswer(unittest.TestCase):
    """The case deck run in ngspice, read back through its hierarchy."""

    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp(prefix="stress_"))
        for name in ("stress_deck.sp", "stress_cells.sp"):
            shutil.copy(CASES / name, cls.folder / name)
        run = subprocess.run(["ngspice", "-b", "stress_deck.sp"], cwd=cls.folder,
                             capture_output=True, text=True, timeout=120)
        if run.returncode != 0 or not (cls.folder / "stress_case.raw").exists():
            raise RuntimeError(f"ngspice failed on the case deck:\n{run.stdout}\n{run.stderr}")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def test_every_pair(self):
        status, out, err = run_main(self.folder / "stress_deck.sp", self.folder / "stress_case.raw")
        self.assertEqual(status, 0, err)
        found = figures(out)
        for name, value in {**HV_ANSWER, **LV_ANSWER}.items():
            self.assertAlmostEqual(found[name], value, delta=TOLERANCE_V, msg=name)

    def test_devices_through_the_hierarchy(self):
        subcircuits, top = stress.read_deck(self.folder / "stress_deck.sp")
        devices = stress.flatten(subcircuits, top)
        self.assertEqual({device.path: device.nets for device in devices},
                         {"xstage.xinner.xn1": ["drain", "gate", "xstage.mid", "0"],
                          "xstage.xinner.xp1": ["0", "logic", "logic", "logic"]})

    def test_report_lists_every_device(self):
        report = self.folder / "report.txt"
        status, _, err = run_main(self.folder / "stress_deck.sp", self.folder / "stress_case.raw",
                                  "--report", report)
        self.assertEqual(status, 0, err)
        rows = report.read_text().splitlines()
        self.assertEqual(len(rows), 3)
        self.assertTrue(rows[1].startswith("xstage.xinner.xn1 sg13_hv_nmos"))


class WorstDevice(unittest.TestCase):
    """The largest figure wins whichever device comes first."""

    def stress_of(self, order):
        devices = [stress.Device(name, "sg13_hv_pmos", ["d", name, "s", "s"]) for name in order]
        time = np.linspace(0, 1, 5)
        voltages = {"d": np.zeros(5), "s": np.full(5, 3.0),
                    "low": np.array([3.0, 2.0, 0.5, 2.0, 3.0]),
                    "high": np.array([3.0, 2.8, 2.6, 2.8, 3.0]), "time": time}
        return stress.worst(stress.device_stress(devices, voltages), "hv", "vgs")

    def test_both_orders(self):
        self.assertEqual(self.stress_of(["low", "high"]), (2.5, "low"))
        self.assertEqual(self.stress_of(["high", "low"]), (2.5, "low"))

    def test_sign_of_a_pmos(self):
        value, _ = self.stress_of(["high"])
        self.assertAlmostEqual(value, 0.4)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

class BadInput(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="stress_bad_"))
        for name in ("stress_deck.sp", "stress_cells.sp"):
            shutil.copy(CASES / name, self.folder / name)
        self.deck = self.folder / "stress_deck.sp"

    def tearDown(self):
        shutil.rmtree(self.folder)

    def good_table(self, names):
        return np.column_stack([np.linspace(0, 1, 4)] + [np.full(4, 0.5)] * (len(names) - 1))

    def test_missing_raw(self):
        status, _, err = run_main(self.deck, self.folder / "none.raw")
        self.assertEqual(status, 1)
        self.assertIn("cannot read", err)

    def test_missing_deck(self):
        status, _, err = run_main(self.folder / "none.sp", self.folder / "none.raw")
        self.assertEqual(status, 1)
        self.assertIn("cannot read", err)

    def test_not_a_raw_file(self):
        text = self.folder / "text.raw"
        text.write_text("vout = 1.2\n")
        status, _, err = run_main(self.deck, text)
        self.assertEqual(status, 1)
        self.assertIn("not an ngspice raw file", err)

    def test_cut_off_values(self):
        names = ["time", "v(drain)", "v(gate)", "v(logic)", "v(xstage.mid)"]
        raw = self.folder / "cut.raw"
        write_raw(raw, names, self.good_table(names))
        raw.write_bytes(raw.read_bytes()[:-8])
        status, _, err = run_main(self.deck, raw)
        self.assertEqual(status, 1)
        self.assertIn("values for", err)

    def test_net_missing_from_the_run(self):
        names = ["time", "v(drain)", "v(gate)", "v(logic)"]
        raw = self.folder / "short.raw"
        write_raw(raw, names, self.good_table(names))
        status, _, err = run_main(self.deck, raw)
        self.assertEqual(status, 1)
        self.assertIn("no voltage of net xstage.mid", err)

    def test_value_not_finite(self):
        names = ["time", "v(drain)", "v(gate)", "v(logic)", "v(xstage.mid)"]
        table = self.good_table(names)
        table[2, 1] = np.nan
        raw = self.folder / "nan.raw"
        write_raw(raw, names, table)
        status, _, err = run_main(self.deck, raw)
        self.assertEqual(status, 1)
        self.assertIn("not finite", err)

    def test_wrong_pin_count(self):
        cells = self.folder / "stress_cells.sp"
        cells.write_text(cells.read_text().replace("xinner  d g mid vl  inner", "xinner  d g mid  inner"))
        status, _, err = run_main(self.deck, self.folder / "none.raw")
        self.assertEqual(status, 1)
        self.assertIn("gives 3 nets to inner", err)

    def test_unclosed_subcircuit(self):
        cells = self.folder / "stress_cells.sp"
        cells.write_text(cells.read_text().replace(".ends inner", ""))
        status, _, err = run_main(self.deck, self.folder / "none.raw")
        self.assertEqual(status, 1)
        self.assertIn("opens inside inner", err)


if __name__ == "__main__":
    unittest.main()

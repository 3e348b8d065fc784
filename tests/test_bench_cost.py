# ==============================================================================
# test_bench_cost.py : known answers and bad input for the cost table
# ==============================================================================

import io
import os
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import bench_cost  # noqa: E402

START = 1_700_000_000


def make_run(out, bench, run, seconds, log=True):
    folder = out / "spec" / bench / run
    folder.mkdir(parents=True)
    command = folder / "run.log.cmd"
    command.write_text("ngspice -b run.sp\n")
    os.utime(command, (START, START))
    if log:
        (folder / "run.log").write_text("done\n")
        os.utime(folder / "run.log", (START + seconds, START + seconds))


class CostTable(unittest.TestCase):

    def setUp(self):
        self.out = Path(tempfile.mkdtemp(prefix="cost_"))

    def tearDown(self):
        shutil.rmtree(self.out)

    def test_sums_by_bench(self):
        make_run(self.out, "wake", "tt", 120)
        make_run(self.out, "wake", "tt_iload_0", 60)
        make_run(self.out, "dc", "tt", 30)
        runs = dict()
        for bench, seconds in bench_cost.run_folders(self.out):
            runs.setdefault(bench, []).append(seconds)
        self.assertEqual(sorted(runs["wake"]), [60, 120])
        self.assertEqual(runs["dc"], [30])

    def test_largest_bench_first_in_both_orders(self):
        for first, second in (("alpha", "beta"), ("beta", "alpha")):
            out = self.out / first
            make_run(out, first, "tt", 600)
            make_run(out, second, "tt", 60)
            lines = bench_cost.table(bench_cost.run_folders(out)).splitlines()
            self.assertEqual(lines[2], f"| {first} | 1 | 10.0 | 10.0 |")
            self.assertEqual(lines[3], f"| {second} | 1 | 1.0 | 1.0 |")
            self.assertEqual(lines[4], "| all | 2 | 11.0 | 10.0 |")

    def test_planted_fault_runs_apart(self):
        make_run(self.out, "pgcomp", "tt", 60)
        make_run(self.out / "faults" / "circuit_deglitch_discharge", "pgcomp", "tt", 30)
        benches = sorted(bench for bench, _ in bench_cost.run_folders(self.out))
        self.assertEqual(benches, ["pgcomp", "pgcomp (planted faults)"])

    def test_log_missing(self):
        make_run(self.out, "wake", "tt", 0, log=False)
        with self.assertRaisesRegex(bench_cost.CostError, "no log"):
            bench_cost.run_folders(self.out)

    def test_log_older_than_command(self):
        make_run(self.out, "wake", "tt", -5)
        with self.assertRaisesRegex(bench_cost.CostError, "older"):
            bench_cost.run_folders(self.out)

    def test_no_run(self):
        with self.assertRaisesRegex(bench_cost.CostError, "no run"):
            bench_cost.run_folders(self.out)

    def test_missing_folder_fails_main(self):
        err = io.StringIO()
        with redirect_stdout(io.StringIO()), redirect_stderr(err):
            status = bench_cost.main([str(self.out / "none")])
        self.assertEqual(status, 1)
        self.assertIn("not a folder", err.getvalue())


if __name__ == "__main__":
    unittest.main()

# ==============================================================================
# test_rule_check.py : tie distance and wide-metal spacing cases
# ==============================================================================

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import rule_check  # noqa: E402

LAYERS = rule_check.read_layer_map(rule_check.LAYER_MAP)


# ------------------------------------------------------------------------------
# Drawing and running
# ------------------------------------------------------------------------------

def box(name, x0, y0, x1, y1):
    layer, datatype = LAYERS[name]
    return gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype)


def tie(x0, y0, x1, y1):
    """A substrate tie: p+ activ outside any well."""
    return [box("Activ", x0, y0, x1, y1), box("pSD", x0, y0, x1, y1)]


def run(folder, shapes, name="case"):
    """Write shapes into one cell and check it: (exit code, {figure: value})."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("top")
    cell.add(*shapes)
    path = Path(folder) / f"{name}.gds"
    library.write_gds(str(path))
    return run_file(path)


def run_file(path, *more):
    command = [sys.executable, str(ROOT / "tools/rule_check.py"), str(path), *more]
    result = subprocess.run(command, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


class Case(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def run_shapes(self, shapes, name="case"):
        return run(self.folder.name, shapes, name)


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

class TieDistance(Case):
    def test_far_edge_at_bound_passes(self):
        code, figures = self.run_shapes(tie(0, 0, 1, 1) + [box("Activ", 11, 0, 21, 1)])
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["lu_b_worst_um"], 20.0, places=3)
        self.assertEqual(figures["lu_b_violations"], 0)

    def test_far_edge_just_past_bound_fails(self):
        code, figures = self.run_shapes(tie(0, 0, 1, 1) + [box("Activ", 11, 0, 21.01, 1)])
        self.assertEqual(code, 1)
        self.assertAlmostEqual(figures["lu_b_worst_um"], 20.01, places=3)
        self.assertEqual(figures["lu_b_violations"], 1)
        self.assertAlmostEqual(figures["lu_b_beyond_um2"], 0.01, places=4)

    def test_diagonal_distance(self):
        """A corner 12 um right and 9 um up of the tie's corner lies 15 um away, not 12 or 21."""
        code, figures = self.run_shapes(tie(0, 0, 1, 1) + [box("Activ", 12, 9, 13, 10)])
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["lu_b_worst_um"], 15.0, delta=0.01)

    def test_worst_of_two_in_both_orders(self):
        near, far = box("Activ", 6, 0, 7, 1), box("Activ", 0, 17, 1, 18)
        for order in ([near, far], [far, near]):
            code, figures = self.run_shapes(tie(0, 0, 1, 1) + order)
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["lu_b_worst_um"], 17.0, places=3)

    def test_n_plus_in_a_well_is_not_held(self):
        well = [box("NWell", 30, -5, 60, 5), box("Activ", 40, 0, 41, 1)]
        code, figures = self.run_shapes(tie(0, 0, 1, 1) + [box("Activ", 3, 0, 4, 1)] + well)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["lu_b_worst_um"], 3.0, places=3)

    def test_tie_inside_a_well_does_not_count(self):
        well_tie = [box("NWell", -5, -5, 5, 5)] + tie(0, 0, 1, 1)
        code, figures = self.run_shapes(well_tie + [box("Activ", 10, 0, 11, 1)])
        self.assertEqual(code, 1)
        self.assertNotIn("lu_b_worst_um", figures)
        self.assertEqual(figures["lu_b_violations"], 1)

    def test_no_tie_fails(self):
        code, figures = self.run_shapes([box("Activ", 0, 0, 1, 1)])
        self.assertEqual(code, 1)
        self.assertAlmostEqual(figures["lu_b_beyond_um2"], 1.0)


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def lines(layer, width, space, run):
    """A line of the given width, and beside it a narrow one whose run along it is run."""
    return [box(layer, 0, 0, run + 2, width), box(layer, 1, width + space, 1 + run, width + space + 0.2)]


class WideSpacing(Case):
    def check_rule(self, layer, rule, width, space, run, passes):
        code, figures = self.run_shapes(lines(layer, width, space, run))
        expected = (0, 0) if passes else (1, 1)
        self.assertEqual((code, figures[f"{rule}_violations"]), expected, (layer, width, space, run))
        return figures

    def test_metal1_space_at_bound(self):
        figures = self.check_rule("Metal1", "m1_e", 0.31, 0.22, 2, True)
        self.assertAlmostEqual(figures["m1_e_least_space_um"], 0.22)

    def test_metal1_space_just_under(self):
        self.check_rule("Metal1", "m1_e", 0.31, 0.21, 2, False)

    def test_metal1_width_at_bound_is_not_wide(self):
        code, figures = self.run_shapes(lines("Metal1", 0.30, 0.21, 2))
        self.assertEqual(code, 0)
        self.assertNotIn("m1_e_least_space_um", figures)

    def test_metal1_run_at_bound_is_not_long(self):
        self.check_rule("Metal1", "m1_e", 0.31, 0.21, 1.0, True)

    def test_metal1_run_just_over(self):
        self.check_rule("Metal1", "m1_e", 0.31, 0.21, 1.01, False)

    def test_upper_metals(self):
        for number in range(2, 6):
            with self.subTest(metal=number):
                self.check_rule(f"Metal{number}", f"m{number}_e", 0.40, 0.24, 2, True)
                self.check_rule(f"Metal{number}", f"m{number}_e", 0.40, 0.23, 2, False)

    def test_metal2_width_at_bound_is_not_wide(self):
        self.check_rule("Metal2", "m2_e", 0.39, 0.23, 2, True)

    def test_very_wide_lines(self):
        self.check_rule("Metal3", "m3_f", 10.01, 0.60, 10.01, True)
        self.check_rule("Metal3", "m3_f", 10.01, 0.59, 10.01, False)
        self.check_rule("Metal1", "m1_f", 10.01, 0.59, 10.01, False)
        self.check_rule("Metal1", "m1_f", 10.0, 0.59, 10.01, True)
        self.check_rule("Metal1", "m1_f", 10.01, 0.59, 10.0, True)

    def test_top_metal2(self):
        self.check_rule("TopMetal2", "tm2_br", 5.01, 5.0, 50.01, True)
        self.check_rule("TopMetal2", "tm2_br", 5.01, 4.99, 50.01, False)
        self.check_rule("TopMetal2", "tm2_br", 5.0, 4.99, 50.01, True)
        self.check_rule("TopMetal2", "tm2_br", 5.01, 4.99, 50.0, True)

    def test_wide_line_alone_passes(self):
        code, figures = self.run_shapes([box("Metal2", 0, 0, 20, 20)])
        self.assertEqual(code, 0)
        self.assertNotIn("m2_e_least_space_um", figures)

    def test_least_space_of_two_in_both_orders(self):
        narrow_gap = [box("Metal4", 0, 0, 5, 0.5), box("Metal4", 0, 0.75, 5, 0.95)]
        wide_gap = [box("Metal4", 10, 0, 15, 0.5), box("Metal4", 10, 0.9, 15, 1.1)]
        for order in (narrow_gap + wide_gap, wide_gap + narrow_gap):
            code, figures = self.run_shapes(order)
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["m4_e_least_space_um"], 0.25)

    def test_worst_counts_each_violation(self):
        shapes = lines("Metal5", 0.5, 0.2, 3) + [box("Metal5", 0, -0.43, 5, -0.23)]
        code, figures = self.run_shapes(shapes)
        self.assertEqual(code, 1)
        self.assertEqual(figures["m5_e_violations"], 2)
        self.assertAlmostEqual(figures["m5_e_least_space_um"], 0.2)


# ------------------------------------------------------------------------------
# Inputs that cannot be checked
# ------------------------------------------------------------------------------

class Inputs(Case):
    def test_missing_file(self):
        code, figures = run_file(Path(self.folder.name) / "absent.gds")
        self.assertEqual(code, 2)
        self.assertEqual(figures, {})

    def test_garbled_file(self):
        path = Path(self.folder.name) / "garbled.gds"
        path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
        code, figures = run_file(path)
        self.assertEqual(code, 2)
        self.assertEqual(figures, {})

    def test_truncated_file(self):
        self.assertEqual(self.run_shapes(tie(0, 0, 1, 1) + [box("Activ", 3, 0, 4, 1)])[0], 0)
        path = Path(self.folder.name) / "case.gds"
        path.write_bytes(path.read_bytes()[:-40])
        code, figures = run_file(path)
        self.assertEqual(code, 2)
        self.assertEqual(figures, {})

    def test_nothing_to_measure(self):
        code, figures = self.run_shapes([box("GatPoly", 0, 0, 1, 1)])
        self.assertEqual(code, 2)
        self.assertEqual(figures, {})

    def test_layer_map_without_a_needed_layer(self):
        self.assertEqual(self.run_shapes(tie(0, 0, 1, 1))[0], 0)
        original = rule_check.LAYER_MAP.read_text()
        short = Path(self.folder.name) / "short.lyp"
        short.write_text(original.replace("<name>Metal3.drawing</name>", "<name>Metal3.unused</name>"))
        code, figures = run_file(Path(self.folder.name) / "case.gds", "--layers", str(short))
        self.assertEqual(code, 2)
        self.assertEqual(figures, {})

    def test_two_top_cells_need_a_name(self):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        for name in ("one", "two"):
            library.new_cell(name).add(*tie(0, 0, 1, 1))
        path = Path(self.folder.name) / "two.gds"
        library.write_gds(str(path))
        self.assertEqual(run_file(path)[0], 2)
        self.assertEqual(run_file(path, "--top", "two")[0], 0)


if __name__ == "__main__":
    unittest.main()

#!/usr/bin/env python3
# Bench library tests

import sys
import tempfile
import unittest
from importlib.machinery import SourceFileLoader
from importlib.util import module_from_spec, spec_from_loader
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "measure"
sys.path.insert(0, str(ROOT / "bench" / "lib"))
from zebrel_bench import BenchError, counted, fill, ngspice, read_columns, require_within, used_subcircuits  # noqa: E402

MODEL_CASES = ROOT / "tests" / "cases" / "model"
HEADER = " time            v(clk_out)      v(a)            v(b)           \n"


class ReadColumns(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def written(self, text):
        path = Path(self.folder.name) / "wave.txt"
        path.write_text(text)
        return path

    def refused(self, path, *columns, problem):
        with self.assertRaises(BenchError) as caught:
            read_columns(path, *columns)
        self.assertIn(problem, str(caught.exception))
        self.assertIn(str(path), str(caught.exception))

    def test_reads_wrdata_layout(self):
        path = self.written(HEADER + " 0.0e+00 0.0 1.0e-01 1.8\n 3.0e-13 9.0e-01 -2.5e-03 1.79999998\n")
        times, a_values, clock = read_columns(path, "v(a)", "v(clk_out)")
        self.assertEqual(times, [0.0, 3e-13])
        self.assertEqual(a_values, [0.1, -2.5e-3])
        self.assertEqual(clock, [0.0, 0.9])

    def test_refuses_garbled_field(self):
        self.refused(CASES / "garbled.txt", "v(a)", problem="line 3: a field is not a number")

    def test_refuses_garbled_field_in_unused_column(self):
        self.refused(CASES / "garbled.txt", "v(b)", problem="line 3: a field is not a number")

    def test_refuses_non_finite_field(self):
        self.refused(self.written(HEADER + " 0 0 0 0\n 1e-9 nan 0 0\n"), "v(a)", problem="line 3")

    def test_refuses_short_row(self):
        self.refused(CASES / "short_row.txt", "v(a)", problem="line 3 has 3 fields, header has 4")

    def test_refuses_long_row(self):
        self.refused(self.written(HEADER + " 0 0 0 0\n 1e-9 0 0 0 0\n"), "v(a)", problem="line 3 has 5 fields")

    def test_refuses_time_that_stands_still(self):
        self.refused(CASES / "time_backwards.txt", "v(a)", problem="line 4: time 1e-09 s does not increase")

    def test_refuses_time_that_runs_back(self):
        self.refused(self.written(HEADER + " 0 0 0 0\n 2e-9 0 0 0\n 1e-9 0 0 0\n"), "v(a)", problem="line 4: time")

    def test_refuses_missing_column(self):
        self.refused(CASES / "missing_column.txt", "v(a)", "v(b)", problem="has no column v(b)")

    def test_refuses_missing_header(self):
        self.refused(CASES / "no_header.txt", "v(a)", problem="line 1 is not a header")

    def test_refuses_empty_file(self):
        self.refused(CASES / "empty.txt", "v(a)", problem="line 1 is not a header")

    def test_refuses_missing_file(self):
        self.refused(CASES / "absent.txt", "v(a)", problem="cannot open file")

    def test_refuses_single_row(self):
        self.refused(self.written(HEADER + " 0 0 0 0\n"), "v(a)", problem="1 data rows, fewer than 2")


class Fill(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.template = Path(self.folder.name) / "deck.spice"
        self.template.write_text("* Deck at @corner@\nvsupply vdd 0 @vdd@\n.param half={@vdd@/2}\n")

    def tearDown(self):
        self.folder.cleanup()

    def test_fills_every_field(self):
        self.assertEqual(fill(self.template, corner="ss", vdd=1.71),
                         "* Deck at ss\nvsupply vdd 0 1.71\n.param half={1.71/2}\n")

    def test_refuses_a_field_left_empty(self):
        with self.assertRaises(BenchError) as caught:
            fill(self.template, corner="ss")
        self.assertIn("no value for vdd", str(caught.exception))


class RequireWithin(unittest.TestCase):
    def test_accepts_both_edges(self):
        self.assertEqual(require_within("start_error_ps", 250.0, 300.0, 50.0), 250.0)
        self.assertEqual(require_within("start_error_ps", 350.0, 300.0, 50.0), 350.0)

    def test_refuses_both_sides(self):
        for value in (249.9, 350.1, -300.0):
            with self.assertRaises(BenchError) as caught:
                require_within("start_error_ps", value, 300.0, 50.0)
            self.assertIn("start_error_ps", str(caught.exception))

    def test_refuses_not_a_number(self):
        with self.assertRaises(BenchError):
            require_within("start_error_ps", float("nan"), 300.0, 50.0)


class Counted(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.output = Path(self.folder.name) / "out.txt"
        self.errors = Path(self.folder.name) / "err.txt"

    def tearDown(self):
        self.folder.cleanup()

    def test_keeps_streams_and_exit_code(self):
        code, cpu, wall = counted(["sh", "-c", "echo kept; echo apart >&2; exit 3"], self.folder.name, self.output,
                                  self.errors)
        self.assertEqual(code, 3)
        self.assertEqual(self.output.read_text(), "kept\n")
        self.assertEqual(self.errors.read_text(), "apart\n")
        self.assertGreaterEqual(cpu, 0.0)
        self.assertGreater(wall, 0.0)

    def test_counts_a_grandchild(self):
        # About 0.3 s of CPU in a child of the shell, which wait4 adds to the shell's own
        busy = f"{sys.executable} -c 'sum(range(10 ** 7))'"
        _, cpu, wall = counted(["sh", "-c", f"{busy}; {busy}"], self.folder.name, self.output, self.errors)
        self.assertGreater(cpu, 0.1)
        self.assertLessEqual(cpu, wall * 1.1 + 0.05)

    def test_refuses_missing_command(self):
        with self.assertRaises(FileNotFoundError):
            counted(["/nonexistent/zebrel/tool"], self.folder.name, self.output, self.errors)


def loop_bench():
    """The loop bench script as a module, without running it."""
    loader = SourceFileLoader("loop_run", str(ROOT / "bench" / "loop" / "run"))
    module = module_from_spec(spec_from_loader("loop_run", loader))
    loader.exec_module(module)
    return module


class LoopStandins(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.bench = loop_bench()

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def tables(self, path):
        return path, self.bench.read_tables(path)

    def edited(self, source, old, new):
        text = source.read_text()
        self.assertIn(old, text)
        path = Path(self.folder.name) / source.name
        path.write_text(text.replace(old, new, 1))
        return path

    def test_reads_both_sides_of_the_thresholds(self):
        plus, minus = self.bench.thresholds(*self.tables(CASES / "detector_tables.txt"))
        self.assertEqual([round(value * 1e12) for value in plus], [50, 100, 150, 200, 250, 300, 350, 400])
        self.assertEqual([round(value * 1e12) for value in minus], [60, 120, 180, 240, 300, 360, 420, 480])

    def test_refuses_garbled_or_missing_thresholds(self):
        path = CASES / "garbled_tables.txt"
        with self.assertRaises(BenchError) as caught:
            self.bench.thresholds(*self.tables(path))
        self.assertIn(f"{path}: line 28:", str(caught.exception))
        missing = self.edited(CASES / "detector_tables.txt", "tdc_threshold_s + 3 1.5e-10", "")
        with self.assertRaisesRegex(BenchError, r"no tdc_threshold_s \+ 3 record"):
            self.bench.thresholds(*self.tables(missing))
        falling = self.edited(CASES / "detector_tables.txt", "tdc_threshold_s - 4 2.4e-10", "tdc_threshold_s - 4 1.0e-10")
        with self.assertRaisesRegex(BenchError, "does not rise"):
            self.bench.thresholds(*self.tables(falling))

    def test_fits_the_detector_from_the_tables(self):
        values = self.bench.Loop.fitted_detector(*self.tables(MODEL_CASES / "tables_tt.txt"))
        self.assertAlmostEqual(float(values["standin_plus1"]), 5.6400e-11, delta=1e-15)
        self.assertAlmostEqual(float(values["standin_minus8"]), 4.3760e-10, delta=1e-15)
        self.assertAlmostEqual(float(values["standin_receiver_delay"]), 5.4637e-10 - 2.5e-12, delta=1e-15)
        self.assertAlmostEqual(float(values["standin_mux_delay"]), 1.3310e-10 - 3e-12, delta=1e-15)
        self.assertAlmostEqual(float(values["standin_valid"]), 1.7603e-9, delta=1e-14)

        # The arbiter's inputs differ by its switching point, -0.10038 ps
        difference = float(values["standin_arbiter_a"]) - float(values["standin_arbiter_b"])
        self.assertAlmostEqual(difference, -1.0038e-13, delta=1e-16)

    def test_refuses_an_arbiter_that_reads_high_when_a_leads(self):
        path = self.edited(MODEL_CASES / "tables_tt.txt", "arbiter_bb_when_a_leads 0", "arbiter_bb_when_a_leads 1")
        with self.assertRaisesRegex(BenchError, "bb = 1 when a leads"):
            self.bench.Loop.fitted_detector(*self.tables(path))

    def test_divider_high_phase_matches_the_tables(self):
        path, records = self.tables(MODEL_CASES / "tables_tt.txt")
        for divide, high, low in self.bench.table_numbers(path, records, "divider_phase", 3):
            self.assertEqual(self.bench.HIGH_CYCLES[int(divide)], int(high), f"N = {divide:g}")

    def test_writes_every_fitted_parameter(self):
        loop = self.bench.Loop.__new__(self.bench.Loop)
        loop.chosen = SimpleNamespace(divide=9)
        loop.corner = SimpleNamespace(folder=Path(self.folder.name))
        values = self.bench.Loop.fitted_detector(*self.tables(MODEL_CASES / "tables_tt.txt"))
        text = loop.keep_standins(self.bench.SETTLE_CELLS, values, "kept.spice").read_text()
        self.assertIn("standin_plus5=2.7440e-10", text)
        self.assertIn("standin_divide=9 standin_high=4", text)
        self.assertIn(".subckt zebrel_detector", text)
        self.assertNotIn(".subckt zebrel_decap", text)
        with self.assertRaisesRegex(BenchError, "sets no standin_nothing"):
            loop.keep_standins(self.bench.SETTLE_CELLS, {"standin_nothing": 1}, "kept.spice")


class UsedSubcircuits(unittest.TestCase):
    LIBRARY = ("* cells\n.subckt a in out\nx1 in mid b\nx2 mid out\n+ sky130_fd_pr__res_generic_po w=1 l=1\n.ends\n"
               ".subckt c in out\nr1 in out 1k\n.ends\n.subckt b in out\nr1 in out 1k\n.ends\n")

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def used(self, deck, *texts):
        files = []
        for k, text in enumerate(texts):
            files.append(self.root / f"cells{k}.spice")
            files[-1].write_text(text)
        return used_subcircuits(deck, files)

    def test_keeps_what_the_deck_reaches_in_order(self):
        text = self.used("v1 in 0 1\nxtop in out a\n.control\nx_not_an_instance\n.endc\n", self.LIBRARY)
        self.assertIn(".subckt a", text)
        self.assertIn("+ sky130_fd_pr__res_generic_po w=1 l=1", text)
        self.assertNotIn(".subckt c", text)
        self.assertLess(text.index(".subckt a"), text.index(".subckt b"))

    def test_refuses_a_line_outside_a_subcircuit(self):
        with self.assertRaisesRegex(BenchError, "outside any subcircuit"):
            self.used("xtop in out a\n", self.LIBRARY + ".param w=1\n")

    def test_refuses_a_cell_defined_twice_or_nowhere(self):
        with self.assertRaisesRegex(BenchError, "defined twice"):
            self.used("xtop in out a\n", self.LIBRARY, ".subckt b in out\n.ends\n")
        with self.assertRaisesRegex(BenchError, "no subcircuit d"):
            self.used("xtop in out d\n", self.LIBRARY)


if __name__ == "__main__":
    unittest.main(verbosity=2)

#!/usr/bin/env python3
# Bench library tests

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "measure"
sys.path.insert(0, str(ROOT / "bench" / "lib"))
from zebrel_bench import BenchError, fill, read_columns, require_within  # noqa: E402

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


if __name__ == "__main__":
    unittest.main(verbosity=2)

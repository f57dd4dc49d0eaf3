#!/usr/bin/env python3
# Loop bench tests

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "measure"
sys.path.insert(0, str(ROOT / "bench" / "loop"))
import closed_loop  # noqa: E402
from closed_loop import Loop, detector_margins, placement_spread, thresholds  # noqa: E402
from zebrel_bench import BenchError  # noqa: E402

PS = 1e-12


class Placement(unittest.TestCase):
    def test_takes_the_farther_of_the_readings_either_side(self):
        points = [(0.0, False), (10.0, False), (13.0, True), (20.0, True)]
        self.assertAlmostEqual(placement_spread(points, 11.0), 2.0)
        self.assertAlmostEqual(placement_spread(points, 12.5), 2.5)
        self.assertAlmostEqual(placement_spread(list(reversed(points)), 12.5), 2.5)

    def test_widens_to_a_misread_far_from_the_step(self):
        points = [(0.0, False), (10.0, False), (12.0, True), (30.0, False), (40.0, True)]
        self.assertAlmostEqual(placement_spread(points, 11.0), 19.0)
        points = [(-30.0, True), (0.0, False), (10.0, False), (12.0, True)]
        self.assertAlmostEqual(placement_spread(points, 11.0), 41.0)

    def test_refuses_readings_all_on_one_side(self):
        with self.assertRaisesRegex(BenchError, "do not bracket"):
            placement_spread([(0.0, True), (1.0, True)], 0.5)


class Margins(unittest.TestCase):
    """Margins from typed comparisons around the typed tables: thresholds 50 ps apart where b is later
    and 60 ps apart where it is earlier, and the arbiter switching at 0."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        self.tables = self.root / "tables.txt"
        self.tables.write_text((CASES / "detector_tables.txt").read_text())
        self.fit = {"figures": {"mux_delay_mismatch_ps": -0.3}}

    def tearDown(self):
        self.folder.cleanup()

    def rows(self, wide=None, arbiter=(-1.0, 2.0)):
        """Readings 5 ps either side of each threshold, except wide = (sign, count, below, above) in ps."""
        rows = [(arbiter[0], 1, 0), (arbiter[1], 0, 0)]
        for sign, step in (("+", 50.0), ("-", 60.0)):
            for count in range(1, 9):
                below, above = count * step - 5.0, count * step + 5.0
                if wide and wide[:2] == (sign, count):
                    below, above = wide[2:]
                for size, reached in ((below, count - 1), (above, count)):
                    net = size if sign == "+" else -size
                    rows.append((net, 0 if net > 0 else 1, reached))
        lines = ["source_delay_s,input_delay_s,bb,count,toggle,settle_s"]
        lines += [f"{net * PS:.4e},{net * PS:.4e},{bb},{count},0,1.5e-09" for net, bb, count in rows]
        (self.root / "detector.csv").write_text("\n".join(lines) + "\n")

    def test_adds_placement_mismatch_and_reading(self):
        self.rows(wide=("-", 3, 168.0, 183.0))
        bb, count = detector_margins(self.tables, self.fit)
        self.assertAlmostEqual(bb / PS, 2.0 + 0.3 + 2.0, places=6)
        self.assertAlmostEqual(count / PS, 12.0 + 0.3 + 2.0, places=6)

        # The wider side of the arbiter sets its margin, in either order
        self.rows(arbiter=(-3.0, 1.0))
        bb, count = detector_margins(self.tables, self.fit)
        self.assertAlmostEqual(bb / PS, 3.0 + 0.3 + 2.0, places=6)
        self.assertAlmostEqual(count / PS, 5.0 + 0.3 + 2.0, places=6)

    def test_refuses_missing_or_garbled_comparisons(self):
        with self.assertRaisesRegex(BenchError, "cannot read the fit's comparisons"):
            detector_margins(self.tables, self.fit)
        self.rows()
        path = self.root / "detector.csv"
        path.write_text(path.read_text().replace(",1,0,0,1.5e-09", ",1,O,0,1.5e-09", 1))
        with self.assertRaisesRegex(BenchError, "cannot read the fit's comparisons"):
            detector_margins(self.tables, self.fit)
        self.rows()
        with self.assertRaisesRegex(BenchError, "printed no mux_delay_mismatch_ps"):
            detector_margins(self.tables, {"figures": {}})

    def test_refuses_garbled_or_missing_thresholds(self):
        self.assertEqual(len(thresholds(CASES / "detector_tables.txt")), 16)
        self.assertAlmostEqual(thresholds(CASES / "detector_tables.txt")[("-", 4)], 240 * PS)
        with self.assertRaisesRegex(BenchError, "line 28: cannot read the tdc_threshold_s record"):
            thresholds(CASES / "garbled_tables.txt")
        self.tables.write_text(self.tables.read_text().replace("tdc_threshold_s + 3 1.5e-10\n", ""))
        with self.assertRaisesRegex(BenchError, "15 tdc_threshold_s records"):
            thresholds(self.tables)


class Standins(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.loop = Loop.__new__(Loop)
        self.loop.divide = 9
        self.tables = Path(self.folder.name) / "tables.txt"
        self.tables.write_text((CASES / "detector_tables.txt").read_text() +
                               "divider_delay_s 2.6e-10\ndivider_phase 9 4 5\ndivider_phase 12 6 6\n")

    def tearDown(self):
        self.folder.cleanup()

    def test_fits_the_oscillator_and_delays(self):
        # Fine code 36 lies between 598 and 602 MHz, the bands 20 and 24 lie 40 MHz apart at both ends
        text, preset_hz = self.loop.standins(self.tables, 22, 36.0, "settle")
        self.assertAlmostEqual(preset_hz, 600e6, delta=1.0)
        self.assertIn("standin_f0=3.620000000e+08 standin_coarse_step=1.000000000e+07 standin_fine_step=5.000000000e+05",
                      text)
        self.assertIn("standin_divide=9 standin_high=4", text)
        self.assertIn(f"standin_buffer_delay={2.4e-10 - closed_loop.BUFFER_BRIDGES:.4e}", text)

    def test_refuses_a_preset_outside_its_band_or_a_missing_phase(self):
        with self.assertRaisesRegex(BenchError, "on both sides of fine code 63"):
            self.loop.standins(self.tables, 22, 63.0, "settle")
        self.loop.divide = 10
        with self.assertRaisesRegex(BenchError, "no divider_phase record for N = 10"):
            self.loop.standins(self.tables, 22, 36.0, "settle")

    def test_refuses_a_parameter_that_the_file_lacks(self):
        with self.assertRaisesRegex(BenchError, "sets no standin_nothing"):
            self.loop.write_standins({"standin_nothing": 1})


if __name__ == "__main__":
    unittest.main(verbosity=2)

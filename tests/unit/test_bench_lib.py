#!/usr/bin/env python3
# Bench library tests

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "measure"
sys.path.insert(0, str(ROOT / "bench" / "lib"))
from dco import code_levels, merge_watch, merged_dco  # noqa: E402
from zebrel_bench import BenchError, counted, crossings, fill, measures, printed, read_columns, require_within  # noqa: E402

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
        self.template.write_text('* Deck at @CORNER@\nvsupply vdd 0 @VDD@\n.param half={@VDD@/2}\n.include "@CELLS@"\n')

    def tearDown(self):
        self.folder.cleanup()

    def test_fills_every_hole(self):
        self.assertEqual(fill(self.template, CORNER="ss", VDD=1.71, CELLS="cells.spice"),
                         '* Deck at ss\nvsupply vdd 0 1.71\n.param half={1.71/2}\n.include "cells.spice"\n')

    def test_fills_text_as_well(self):
        self.assertEqual(fill("v1 a 0 @VDD@", VDD=1.8), "v1 a 0 1.8")

    def test_refuses_a_hole_left_empty_quoted_or_not(self):
        with self.assertRaises(BenchError) as caught:
            fill(self.template, CORNER="ss", VDD=1.71)
        self.assertIn("no value for CELLS", str(caught.exception))
        with self.assertRaises(BenchError) as caught:
            fill(self.template, CORNER="ss", CELLS="cells.spice")
        self.assertIn("no value for VDD", str(caught.exception))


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


class MergedDco(unittest.TestCase):
    NETLIST = (".subckt zebrel_dco_coarse in out en enb vdd vss foot\nxpe up enb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 $ why\n"
               "xne dn en foot vss sky130_fd_pr__nfet_01v8 w=3 l=0.15\n.ends zebrel_dco_coarse\n"
               ".subckt zebrel_dco_fine in out en enb vdd vss foot\nxpe up enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2\n"
               ".ends zebrel_dco_fine\n"
               ".subckt zebrel_dco vdd vss en cen0 cen1 cen2 cen3 cenb0 cenb1 cenb2 cenb3\n+ fen0 fenb0 out\n"
               "cwire0 n0 vss 15f\n"
               "xc0 n4 n0 cen0 cenb0 vdd vss foot zebrel_dco_coarse\nxc1 n4 n0 cen1 cenb1 vdd vss foot zebrel_dco_coarse\n"
               "xc2 n4 n0 cen2 cenb2 vdd vss foot zebrel_dco_coarse\nxc3 n0 n1 cen3 cenb3 vdd vss vss zebrel_dco_coarse\n"
               "xf0 n4 n0 fen0 fenb0 vdd vss foot zebrel_dco_fine\n.ends zebrel_dco\n")

    def merged(self, netlist, level):
        text, ties = merged_dco(netlist, level, "test run")
        return text, ties, [line for line in text.split("\n") if line.startswith(("xc", "xf", "vtie"))]

    def test_merges_units_on_the_same_nets_at_one_level(self):
        levels = {"cen0": True, "cenb0": False, "cen1": True, "cenb1": False, "cen2": False, "cenb2": True,
                  "cen3": True, "cenb3": False, "fen0": False, "fenb0": True}
        text, ties, units = self.merged(self.NETLIST, levels.get)
        self.assertIn("xc0 n4 n0 cen0 cenb0 vdd vss foot zebrel_dco_coarse_merged count=2", units)
        self.assertIn("xc2 n4 n0 cen2 cenb2 vdd vss foot zebrel_dco_coarse_merged count=1", units)
        self.assertIn("xc3 n0 n1 cen3 cenb3 vdd vss vss zebrel_dco_coarse_merged count=1", units)
        self.assertEqual(ties, [("cen0", "cen1"), ("cenb0", "cenb1")])
        self.assertIn("vtie_xc1_en cen1 cen0 0", units)
        self.assertNotIn("xc1 n4", text)

        # The copy multiplies every device, since ngspice drops an instance's m in some decks
        self.assertIn(".subckt zebrel_dco_coarse_merged in out en enb vdd vss foot count=1", text)
        self.assertIn("xpe up enb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m={count}", text)
        self.assertIn("cwire0 n0 vss 15f", text)

    def test_keeps_units_that_move_apart(self):
        levels = {net: level for net, level in code_levels(1, 0).items()}
        text, ties, units = self.merged(self.NETLIST, lambda net: None if net in ("cen1", "cenb1") else levels.get(net))
        self.assertIn("xc1 n4 n0 cen1 cenb1 vdd vss foot zebrel_dco_coarse", units)
        self.assertIn("xc2 n4 n0 cen2 cenb2 vdd vss foot zebrel_dco_coarse_merged count=1", units)

    def test_follows_the_nets_not_the_unit_names(self):
        # Swapped enables on unit 1 put it with the units that are off
        swapped = self.NETLIST.replace("xc1 n4 n0 cen1 cenb1", "xc1 n4 n0 cenb1 cen1")
        _, ties, units = self.merged(swapped, code_levels(2, 0).get)
        self.assertIn("xc0 n4 n0 cen0 cenb0 vdd vss foot zebrel_dco_coarse_merged count=1", units)
        self.assertIn("xc1 n4 n0 cenb1 cen1 vdd vss foot zebrel_dco_coarse_merged count=2", units)
        self.assertEqual(ties, [("cenb1", "cen2"), ("cen1", "cenb2")])

    def test_refuses_a_unit_line_it_cannot_read(self):
        broken = self.NETLIST.replace("xc3 n0 n1 cen3 cenb3 vdd vss vss", "xc3 n0 n1 cen3 cenb3 vdd vss")
        with self.assertRaisesRegex(BenchError, "cannot read the DCO unit line"):
            merged_dco(broken, code_levels(1, 0).get, "test run")
        with self.assertRaisesRegex(BenchError, "no subcircuit zebrel_dco"):
            merged_dco(broken.replace(".subckt zebrel_dco vdd", ".subckt other vdd"), code_levels(1, 0).get, "test run")

    def test_watches_every_tie(self):
        saves, check = merge_watch([("cen0", "cen1"), ("cenb0", "cenb1")], lambda net: f"{net}_source")
        self.assertEqual(saves, "save v(cen0_source) v(cen1_source) v(cenb0_source) v(cenb1_source)")
        self.assertIn("let merged_spread = abs(v(cen0_source) - v(cen1_source))", check)
        self.assertIn("let merged_spread = merged_spread + abs(v(cenb0_source) - v(cenb1_source))", check)
        self.assertIn("meas tran merged_spread_max max merged_spread\n", check)
        self.assertIn('echo "merged_spread_v = $&merged_spread_max"', check)
        _, check = merge_watch([("cen0", "cen1")], lambda net: f"{net}_logic", until=2e-7)
        self.assertIn("abs(v(cen0_logic) - v(cen1_logic))", check)
        self.assertIn("meas tran merged_spread_max max merged_spread from=0 to=2.000000e-07", check)
        self.assertEqual(merge_watch([], str), ("", 'echo "merged_spread_v = 0"'))


class PrintedValues(unittest.TestCase):
    LOG = "Circuit: * deck\n\nswing = 1.234e-01\nt_last = 3.2e-9\nmeas tran t_first when v(a)=0.9 rise=2 failed!\n"

    def test_reads_named_measures_from_a_log(self):
        self.assertEqual(measures(self.LOG, "swing", "t_last"), {"swing": 0.1234, "t_last": 3.2e-9})

    def test_refuses_a_missing_or_failed_measure(self):
        with self.assertRaisesRegex(BenchError, "measure power missing"):
            measures(self.LOG, "power")
        with self.assertRaisesRegex(BenchError, "measure t_first missing or failed"):
            measures(self.LOG + "t_first = 1e-9\n", "t_first")

    def test_reads_every_line_of_a_tool(self):
        self.assertEqual(printed("relock_us = 3.645\nmisses = 127 353\n\n", "model"),
                         [("relock_us", 3.645, "3.645"), ("misses", None, "127 353")])
        with self.assertRaisesRegex(BenchError, "model: unparsed line 'locked'"):
            printed("relock_us = 3.645\nlocked\n", "model")


class Crossings(unittest.TestCase):
    def test_finds_both_senses_between_samples(self):
        found = crossings([0.0, 1.0, 2.0, 3.0], [0.0, 2.0, 2.0, 0.0], 1.0)
        self.assertEqual(found, [(0.5, 1), (2.5, -1)])


class LocalHeader(unittest.TestCase):
    # The drawn arbiter is extracted from the kit, so the runs need the real one
    KIT = os.environ.get("PDK_ROOT", "")

    def header(self, *arguments):
        self.assertTrue(self.KIT, "PDK_ROOT is not set")
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run([str(ROOT / "bench" / "local"), *arguments, "true"], capture_output=True, text=True,
                                  env={**os.environ, "RUN_DIR": folder})
            self.assertEqual(done.returncode, 0, done.stderr)
            return (Path(folder) / "header.spice").read_text().split("\n")

    def test_writes_the_locked_corners_passives(self):
        typical = self.header("tt")
        self.assertIn(f".include {self.KIT}/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice", typical)
        self.assertIn(f".include {self.KIT}/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice", typical)
        slow = self.header("ss")
        self.assertIn(f".include {self.KIT}/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice", slow)
        self.assertIn(f".include {self.KIT}/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice", slow)
        self.assertEqual(slow[-3:], [".temp 125", ".param vdd=1.71", ""])

    def test_changes_a_corner_by_name(self):
        crossed = self.header("--name", "ff_rc_high", "--res", "high", "--cap", "high", "ff")
        self.assertEqual(crossed[0], "* ff_rc_high")
        self.assertIn(f".include {self.KIT}/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice", crossed)
        self.assertIn(".temp -40", crossed)

    def test_refuses_a_change_without_a_name(self):
        done = subprocess.run([str(ROOT / "bench" / "local"), "--temp", "-40", "ss", "true"], capture_output=True,
                              text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("needs --name", done.stderr)


if __name__ == "__main__":
    unittest.main(verbosity=2)

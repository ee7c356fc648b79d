"""Latch datasheet writer tests"""

import contextlib
import io
import os
import re
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import datasheet  # noqa: E402
from libertyfile import Library, LibertyError  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CASE = ROOT / "tests" / "cases" / "char" / "cairn_tspclath_1_tt.lib"
LOW_CASE = ROOT / "tests" / "cases" / "char" / "cairn_tspclatl_1_tt.lib"

SLEW = datasheet.SLEW * 1e-9
LOAD = datasheet.LOAD * 1e-12


def kit():
    if not os.environ.get("PDK_ROOT"):
        raise AssertionError("PDK_ROOT is not set, so the kit's Liberty files cannot be found")
    return os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")


def row(text, label):
    """Cells of the table row whose first cell is label."""
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[0] == label:
            return cells
    raise AssertionError(f"no row {label!r} in the datasheet")


def case_with(old, new):
    text = CASE.read_text()
    changed = text.replace(old, new, 1)
    if changed == text:
        raise AssertionError(f"the case holds no {old!r}")
    return changed


class Page(unittest.TestCase):
    """The tt page of the case beside the kit."""

    @classmethod
    def setUpClass(cls):
        print("\nwriting the tt datasheet of the case", flush=True)
        cls.text = datasheet.render("cairn_tspclath_1", [("tt", str(CASE))], kit(), "make lib", "abc1234")

    def test_begins_with_the_design(self):
        lines = self.text.splitlines()
        self.assertEqual(lines[0], "# cairn_tspclath_1")
        self.assertTrue(lines[2].startswith("cairn_tspclath_1 is a latch that is transparent while CLK is high."))

    def test_names_command_and_commit(self):
        self.assertIn("The figures come from `make lib` at commit abc1234.", self.text)

    def test_kit_figure_by_hand(self):
        # sg13g2_dlhq_1 D to Q cell_rise in the kit's tt file, slew 0.0966 row, load 0.0234 column: 0.276844 ns
        cells = row(self.text, "D to Q delay, Q rising")
        self.assertEqual(cells[1:], ["ps", "160.2", "276.8", "0.58"])

    def test_clock_energy_states(self):
        # Case (D * Q) gives 0.00440 + 0.00553 pJ over (!D * !Q) with 0.00405 + 0.00529 pJ
        self.assertEqual(row(self.text, "CLK energy, rise plus fall, worst state")[2], "9.93")
        self.assertEqual(row(self.text, "CLK energy state")[2:4], ["`(D * Q)`", "`(!D * !Q)`"])

    def test_negative_figures_have_no_ratio(self):
        self.assertEqual(row(self.text, "Hold, D rising, after CLK falling")[2:], ["-51.1", "-108.0", "n/a"])

    def test_rows_name_the_edges_of_a_high_latch(self):
        print("high latch rows: CLK rising opens it and CLK falling closes it, as the kit cell's GATE does")
        self.assertEqual(row(self.text, "CLK rising to Q delay, Q rising")[2:], ["171.3", "250.9", "0.68"])
        self.assertEqual(row(self.text, "Setup, D rising, before CLK falling")[2:], ["96.1", "117.6", "0.82"])
        self.assertNotIn("so you read its figures at its own edges", self.text)


class LowPage(unittest.TestCase):
    """The tt page of the low latch's case beside the kit's latch enabled high."""

    @classmethod
    def setUpClass(cls):
        print("\nwriting the tt datasheet of the low latch's case", flush=True)
        cls.text = datasheet.render("cairn_tspclatl_1", [("tt", str(LOW_CASE))], kit(), "make lib", "abc1234")

    def test_begins_with_the_design(self):
        print("low page: transparent while CLK is low, holding from CLK rising")
        lines = self.text.splitlines()
        self.assertEqual(lines[0], "# cairn_tspclatl_1")
        self.assertTrue(lines[2].startswith("cairn_tspclatl_1 is a latch that is transparent while CLK is low. "
                                            "While CLK is low, Q follows D. When CLK rises, Q keeps the value that D had "
                                            "until CLK falls again."), lines[2])
        self.assertEqual(row(self.text, "CLK"), ["CLK", "input", "clock, transparent while low"])

    def test_kit_cell_is_read_at_its_own_edges(self):
        print("low page: the kit cell is read at GATE rising where CLK falls")
        self.assertIn("sg13g2_dlhq_1 is transparent while GATE is high, so you read its figures at its own edges. "
                      "GATE rising opens it where CLK falling opens cairn_tspclatl_1, and GATE falling closes it "
                      "where CLK rising closes cairn_tspclatl_1.", self.text)

    def test_opening_delay_from_clk_falling(self):
        print("low page: CLK falling to Q, the case's falling_edge arc beside the kit's rising_edge arc")
        # The case's falling_edge cell_rise at entry (1, 1) is 0.1795 ns, and the kit's rising_edge 0.2509 ns
        self.assertEqual(row(self.text, "CLK falling to Q delay, Q rising")[2:], ["179.5", "250.9", "0.72"])
        self.assertEqual(row(self.text, "CLK falling to Q delay, Q falling")[2:], ["154.9", "251.6", "0.62"])

    def test_constraints_to_clk_rising(self):
        print("low page: setup and hold against CLK rising, the kit's against GATE falling")
        self.assertEqual(row(self.text, "Setup, D rising, before CLK rising")[2:], ["107.9", "117.6", "0.92"])
        self.assertEqual(row(self.text, "Setup, D falling, before CLK rising")[2:], ["84.9", "44.7", "1.90"])
        self.assertEqual(row(self.text, "Hold, D rising, after CLK rising")[2:], ["-33.0", "-108.0", "n/a"])
        self.assertEqual(row(self.text, "Hold, D falling, after CLK rising")[2:], ["-56.3", "-35.6", "n/a"])


class Cells(unittest.TestCase):
    """Table cells of states."""

    def test_state_without_when(self):
        self.assertEqual(datasheet.shown(None, "when"), "`any state`")

    def test_bar_in_a_when(self):
        self.assertEqual(datasheet.shown("(D | Q)", "when"), "`(D \\| Q)`")


class WorstLeakage(unittest.TestCase):
    """The worst leakage state, given in both orders."""

    LOW = """    leakage_power () {
      value : 40;
      when : "!D&!CLK&!Q";
    }
"""
    HIGH = """    leakage_power () {
      value : 60;
      when : "D&!CLK&Q";
    }
"""

    def figures(self, states):
        text = CASE.read_text()
        start = text.index("    leakage_power () {")
        end = text.index("    pin (Q) {")
        library = Library.parse(text[:start] + states + text[end:], "two_states.lib")
        return datasheet.figures(library.cell("cairn_tspclath_1"), SLEW, LOAD)

    def test_high_state_last(self):
        result = self.figures(self.LOW + self.HIGH)
        self.assertEqual(result["leakage state"], "D&!CLK&Q")
        self.assertAlmostEqual(result["leakage worst"], 60e-12, delta=1e-21)
        self.assertAlmostEqual(result["leakage mean"], 50e-12, delta=1e-21)

    def test_high_state_first(self):
        result = self.figures(self.HIGH + self.LOW)
        self.assertEqual(result["leakage state"], "D&!CLK&Q")
        self.assertAlmostEqual(result["leakage worst"], 60e-12, delta=1e-21)

    def test_equal_states_keep_the_first(self):
        self.assertEqual(datasheet.worst([("a", 1.0), ("b", 1.0)]), ("a", 1.0))

    def test_no_states(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, "no states"):
            datasheet.worst([])


class Refused(unittest.TestCase):
    """Inputs that must not give a datasheet."""

    def run_main(self, arguments):
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
            code = datasheet.main(arguments)
        return code, errors.getvalue()

    def test_missing_corner_file(self):
        with tempfile.TemporaryDirectory() as folder:
            output = Path(folder) / "cairn_tspclath_1.md"
            code, errors = self.run_main([
                "--cell", "cairn_tspclath_1", "--kit", kit(), "--corner", f"tt={CASE}",
                "--corner", f"ss={folder}/cairn_mos_ss.lib", "--command", "make lib", "--commit", "abc1234",
                "-o", str(output)])
            self.assertEqual(code, 1)
            self.assertRegex(errors, "cannot read Liberty file .*cairn_mos_ss.lib")
            self.assertFalse(output.exists())

    def test_wrong_kit(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(LibertyError, "cannot read Liberty file .*nokit.*sg13g2_stdcell_typ_1p20V_25C"):
                datasheet.render("cairn_tspclath_1", [("tt", str(CASE))], os.path.join(folder, "nokit"),
                                 "make lib", "abc1234")

    def test_corner_without_kit_file(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, "corner ff_hot has no kit Liberty file"):
            datasheet.render("cairn_tspclath_1", [("ff_hot", str(CASE))], kit(), "make lib", "abc1234")

    def test_corner_given_twice(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, "a corner is given twice"):
            datasheet.render("cairn_tspclath_1", [("tt", str(CASE)), ("tt", str(CASE))], kit(),
                             "make lib", "abc1234")

    def test_commit_just_too_short(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, "commit 'abc123' is not a git commit"):
            datasheet.render("cairn_tspclath_1", [("tt", str(CASE))], kit(), "make lib", "abc123")
        with self.assertRaisesRegex(datasheet.DatasheetError, "commit 'HEAD' is not a git commit"):
            datasheet.render("cairn_tspclath_1", [("tt", str(CASE))], kit(), "make lib", "HEAD")

    def test_voltage_just_past_the_tolerance(self):
        with tempfile.TemporaryDirectory() as folder:
            near = Path(folder) / "near.lib"
            near.write_text(case_with("nom_voltage : 1.2;", "nom_voltage : 1.2000005;"))
            datasheet.render("cairn_tspclath_1", [("tt", str(near))], kit(), "make lib", "abc1234")
            far = Path(folder) / "far.lib"
            far.write_text(case_with("nom_voltage : 1.2;", "nom_voltage : 1.200002;"))
            with self.assertRaisesRegex(datasheet.DatasheetError, "corner tt: .* is at 1.2 V and 25 C"):
                datasheet.render("cairn_tspclath_1", [("tt", str(far))], kit(), "make lib", "abc1234")

    def test_wrong_corner_of_the_kit(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, re.escape("the kit's sg13g2_stdcell_slow_1p08V_125C")):
            datasheet.render("cairn_tspclath_1", [("ss", str(CASE))], kit(), "make lib", "abc1234")

    def test_slew_past_the_clock_tables(self):
        # The case's CLK tables stop at 0.3294 ns, the kit's at 2.5074 ns
        with self.assertRaisesRegex(LibertyError, "extrapolation is refused"):
            datasheet.render("cairn_tspclath_1", [("tt", str(CASE))], kit(), "make lib", "abc1234", slew=0.33)

    def test_garbled_corner_argument(self):
        with self.assertRaises(SystemExit), contextlib.redirect_stderr(io.StringIO()):
            datasheet.main(["--cell", "cairn_tspclath_1", "--corner", "tt", "--command", "make lib",
                            "--commit", "abc1234", "-o", "out.md"])


if __name__ == "__main__":
    unittest.main()

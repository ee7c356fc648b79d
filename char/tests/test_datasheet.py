"""Latch and flip-flop datasheet writer tests"""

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
FLIP_FLOP_CASE = ROOT / "tests" / "cases" / "char" / "cairn_tspcdff_1_tt.lib"
CHARACTERISED_CASE = ROOT / "tests" / "cases" / "char" / "sg13g2_dfrbpq_1_characterised_tt.lib"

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


class FlipFlopPage(unittest.TestCase):
    """The tt page of the flip-flop's case beside the kit's two flip-flops."""

    @classmethod
    def setUpClass(cls):
        print("\nwriting the tt datasheet of the flip-flop's case", flush=True)
        cls.text = datasheet.render("cairn_tspcdff_1", [("tt", str(FLIP_FLOP_CASE))], kit(), "make lib", "abc1234")

    def test_begins_with_the_design(self):
        print("flip-flop page: D taken at CLK rising, beside sg13g2_dfrbpq_1 and sg13g2_dfrbp_1")
        lines = self.text.splitlines()
        self.assertEqual(lines[0], "# cairn_tspcdff_1")
        self.assertEqual(lines[2], "cairn_tspcdff_1 is a flip-flop that takes D at each rising edge of CLK. Q gives the value "
                                   "that D had at that edge until the next rising edge of CLK. This page sets it beside "
                                   "the kit's sg13g2_dfrbpq_1 and sg13g2_dfrbp_1.")
        self.assertEqual(row(self.text, "CLK"), ["CLK", "input", "clock, active on its rising edge"])

    def test_says_where_the_kit_columns_come_from(self):
        print("flip-flop page: the kit's columns come from its Liberty, with its reset released")
        self.assertIn("The columns marked (kit) come from the kit's own Liberty files, not from Cairn's characteriser, "
                      "so they do not compare like for like with the cairn_tspcdff_1 column.", self.text)
        self.assertNotIn("(characterised)", self.text)
        self.assertIn("The kit's cells are read only in the states that hold RESET_B at 1, where their reset is "
                      "released, as it is in normal operation.", self.text)
        self.assertIn("The figures come from `make lib` at commit abc1234.", self.text)

    def test_header_of_the_table(self):
        self.assertIn("| Figure | Unit | cairn_tspcdff_1 | sg13g2_dfrbpq_1 (kit) | sg13g2_dfrbp_1 (kit) "
                      "| Ratio to sg13g2_dfrbpq_1 (kit) | Ratio to sg13g2_dfrbp_1 (kit) |\n"
                      "| --- | --- | --- | --- | --- | --- | --- |", self.text)

    def test_clock_to_q_by_hand(self):
        print("flip-flop page: CLK rising to Q of the case and of sg13g2_dfrbpq_1 worked by hand")
        # The case's cell_rise at (0.0966 ns, 0.0234 pF) is its entry (1, 1), 0.1987 ns. sg13g2_dfrbpq_1's is
        # 0.259633 ns in the kit's tt file, and sg13g2_dfrbp_1's 0.286571 ns.
        self.assertEqual(row(self.text, "CLK rising to Q delay, Q rising")[1:], ["ps", "198.7", "259.6", "286.6", "0.77", "0.69"])
        self.assertEqual(row(self.text, "CLK rising to Q delay, Q falling")[2], "170.3")

    def test_constraints_at_the_same_slew(self):
        print("flip-flop page: setup and hold interpolated at D and CLK both 0.0966 ns")
        # The case's setup fall_constraint at (0.0966, 0.0966) is its entry (1, 1), 0.0882 ns
        self.assertEqual(row(self.text, "Setup, D falling, before CLK rising")[2], "88.2")
        self.assertEqual(row(self.text, "Setup, D rising, before CLK rising")[2], "72.4")
        self.assertEqual(row(self.text, "Hold, D rising, after CLK rising")[2:], ["20.6", "-71.6", "-68.8", "n/a", "n/a"])
        self.assertEqual(row(self.text, "Hold, D falling, after CLK rising")[2], "-19.7")

    def test_pulse_widths_by_hand(self):
        print("flip-flop page: CLK pulse widths, high and low apart, the kit's interpolated by hand")
        # sg13g2_dfrbpq_1's high pulse runs from 0.0926208 ns at 0.0186 ns to 0.852051 ns at 0.51636 ns, so at
        # 0.0966 ns it is 0.0926208 + (0.078 / 0.49776) * 0.7594302 = 0.211625 ns.
        self.assertEqual(row(self.text, "CLK minimum pulse width, high")[2:4], ["131.7", "211.6"])
        self.assertEqual(row(self.text, "CLK minimum pulse width, low")[2], "148.9")

    def test_pins_energy_and_leakage(self):
        print("flip-flop page: pin capacitances, worst CLK energy and the mean leakage with RESET_B at 1")
        self.assertEqual(row(self.text, "D capacitance")[2:4], ["1.62", "1.42"])
        self.assertEqual(row(self.text, "CLK capacitance")[2:4], ["2.97", "2.77"])
        # The case's (!D * !Q) gives 0.00574 + 0.00705 pJ over (D * Q) with 0.00543 + 0.00679 pJ
        self.assertEqual(row(self.text, "CLK energy, rise plus fall, worst state")[2], "12.79")
        self.assertEqual(row(self.text, "CLK energy state")[2:5], ["`(!D * !Q)`", "`(!D * RESET_B * Q)`",
                                                                  "`(!D * RESET_B * Q * !Q_N)`"])
        # The case's eight states average 151 pW. sg13g2_dfrbpq_1's eight states with RESET_B at 1 sum to
        # 4346.387 pW, 543.298 pW each, where its cell_leakage_power over all twelve is 510.517 pW.
        self.assertEqual(row(self.text, "Leakage, mean of the states")[2:4], ["151.0", "543.3"])
        self.assertEqual(row(self.text, "CLK max_transition")[2:4], ["329.4", "2507.4"])
        self.assertEqual(row(self.text, "Area")[2:], ["36.29", "48.99", "52.62", "0.74", "0.69"])

    def test_three_corners(self):
        print("flip-flop page: a section for each corner, each beside the kit's file of that corner")
        with tempfile.TemporaryDirectory() as folder:
            corners = []
            for corner, voltage, temperature in (("tt", "1.2", "25"), ("ss", "1.08", "125"), ("ff", "1.32", "-40")):
                path = Path(folder) / f"{corner}.lib"
                text = FLIP_FLOP_CASE.read_text().replace("nom_voltage : 1.2;", f"nom_voltage : {voltage};")
                path.write_text(text.replace("nom_temperature : 25;", f"nom_temperature : {temperature};"))
                corners.append((corner, str(path)))
            text = datasheet.render("cairn_tspcdff_1", corners, kit(), "make lib", "abc1234")
        for corner, name in (("tt", "typ_1p20V_25C"), ("ss", "slow_1p08V_125C"), ("ff", "fast_1p32V_m40C")):
            self.assertIn(f"## {corner}\n", text)
            self.assertIn(f"beside the kit's sg13g2_stdcell_{name}", text)
        self.assertEqual(text.count("| CLK minimum pulse width, low |"), 3)


class CharacterisedPage(unittest.TestCase):
    """The tt page of the flip-flop's case beside the kit's Liberty and Cairn's characterisation of sg13g2_dfrbpq_1."""

    @classmethod
    def setUpClass(cls):
        print("\nwriting the tt datasheet of the flip-flop's case with the characterised sg13g2_dfrbpq_1", flush=True)
        cls.text = datasheet.render("cairn_tspcdff_1", [("tt", str(FLIP_FLOP_CASE))], kit(), "make lib", "abc1234",
                                    characterised=[("tt", str(CHARACTERISED_CASE))])

    def test_header_of_the_table(self):
        print("characterised page: sg13g2_dfrbpq_1 twice, from the kit's Liberty and from Cairn's characteriser")
        self.assertIn("| Figure | Unit | cairn_tspcdff_1 | sg13g2_dfrbpq_1 (kit) | sg13g2_dfrbpq_1 (characterised) "
                      "| sg13g2_dfrbp_1 (kit) | Ratio to sg13g2_dfrbpq_1 (kit) | Ratio to sg13g2_dfrbpq_1 (characterised) "
                      "| Ratio to sg13g2_dfrbp_1 (kit) |\n"
                      "| --- | --- | --- | --- | --- | --- | --- | --- | --- |", self.text)

    def test_clock_to_q_by_hand(self):
        print("characterised page: CLK rising to Q of the characterised case worked by hand")
        # The characterised case's cell_rise at (0.0966 ns, 0.0234 pF) is its entry (1, 1), 0.231917 ns. The
        # flip-flop's case gives 0.1987 ns, and 0.1987 / 0.231917 = 0.857.
        self.assertEqual(row(self.text, "CLK rising to Q delay, Q rising")[1:],
                         ["ps", "198.7", "259.6", "231.9", "286.6", "0.77", "0.86", "0.69"])

    def test_says_which_column_is_which(self):
        print("characterised page: the characterised column is the like-for-like comparison")
        self.assertIn("The column marked (characterised) is the kit's sg13g2_dfrbpq_1 extracted by Magic from the "
                      "kit's GDS and characterised by `make kit-lib`, with the same characteriser, trial rules and "
                      "extraction flow as cairn_tspcdff_1. It is the like-for-like comparison.", self.text)
        self.assertIn("Cairn has not characterised sg13g2_dfrbp_1, so it has a kit column only.", self.text)
        self.assertIn("cairn_case_dff_tt (`" + str(FLIP_FLOP_CASE) + "`) beside the kit's sg13g2_stdcell_typ_1p20V_25C "
                      "and Cairn's sg13g2_dfrbpq_1_mos_tt (`" + str(CHARACTERISED_CASE) + "`), all at 1.2 V and 25 °C.",
                      self.text)
        self.assertIn("The figures of cairn_tspcdff_1 come from `make lib` and those of sg13g2_dfrbpq_1 (characterised) "
                      "from `make kit-lib`, at commit abc1234.", self.text)

    def test_reset_held_and_clock_energy_states(self):
        print("characterised page: RESET_B held at 1, and the CLK energy from the states where Q holds")
        self.assertIn("Cairn's characterisation of sg13g2_dfrbpq_1 holds RESET_B at 1 throughout, so its Liberty gives "
                      "RESET_B a capacitance only and none of its states names RESET_B. You read all of its states.",
                      self.text)
        self.assertIn("So the CLK energy of cairn_tspcdff_1 and of sg13g2_dfrbpq_1 (characterised) comes from those "
                      "states.", self.text)
        # D&Q gives 0.0104191 + 0.0109966 = 0.0214157 pJ over !D&!Q with 0.0104845 + 0.010871 pJ. D&!Q gives
        # fall_power alone, 0.0234997 pJ, and is left out.
        self.assertEqual(row(self.text, "CLK energy, rise plus fall, worst state")[4], "21.42")
        self.assertEqual(row(self.text, "CLK energy state")[4], "`D&Q`")
        # The eight states sum to 3900.637 pW, 487.580 pW each
        self.assertEqual(row(self.text, "Leakage, mean of the states")[4], "487.6")

    def test_unswept_max_transition(self):
        print("characterised page: a CLK max_transition at the kit's last slew is named as no limit")
        self.assertEqual(row(self.text, "CLK max_transition")[2:5], ["329.4", "2507.4", "2507.4"])
        self.assertIn("`make kit-lib` runs no CLK slew sweep on that static cell, so its CLK max_transition is the "
                      "kit's last slew rather than a limit that a trial found.", self.text)


class CharacterisedRefused(unittest.TestCase):
    """Characterised Liberty files that must not give a datasheet."""

    def run_main(self, arguments):
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
            code = datasheet.main(arguments)
        return code, errors.getvalue()

    def test_corner_missing_from_the_characterised(self):
        print("characterised refused: ss given for the cell but not characterised")
        with tempfile.TemporaryDirectory() as folder:
            output = Path(folder) / "cairn_tspcdff_1.md"
            code, errors = self.run_main([
                "--cell", "cairn_tspcdff_1", "--kit", kit(), "--corner", f"tt={FLIP_FLOP_CASE}",
                "--corner", f"ss={FLIP_FLOP_CASE}", "--characterised", f"tt={CHARACTERISED_CASE}",
                "--command", "make lib", "--commit", "abc1234", "-o", str(output)])
            self.assertEqual(code, 1)
            self.assertIn("corner ss has a Liberty file of cairn_tspcdff_1 but no characterised Liberty file "
                          "of sg13g2_dfrbpq_1", errors)
            self.assertFalse(output.exists())

    def test_corner_missing_from_the_cell(self):
        print("characterised refused: ff characterised but not given for the cell")
        with self.assertRaisesRegex(datasheet.DatasheetError, "characterised corner ff has no Liberty file of cairn_tspcdff_1"):
            datasheet.render("cairn_tspcdff_1", [("tt", str(FLIP_FLOP_CASE))], kit(), "make lib", "abc1234",
                             characterised=[("tt", str(CHARACTERISED_CASE)), ("ff", str(CHARACTERISED_CASE))])

    def test_file_without_the_cell(self):
        print("characterised refused: a characterised file that holds no sg13g2_dfrbpq_1")
        with tempfile.TemporaryDirectory() as folder:
            output = Path(folder) / "cairn_tspcdff_1.md"
            code, errors = self.run_main([
                "--cell", "cairn_tspcdff_1", "--kit", kit(), "--corner", f"tt={FLIP_FLOP_CASE}",
                "--characterised", f"tt={FLIP_FLOP_CASE}", "--command", "make lib", "--commit", "abc1234",
                "-o", str(output)])
            self.assertEqual(code, 1)
            self.assertRegex(errors, "cairn_tspcdff_1_tt.lib: no cell sg13g2_dfrbpq_1 in library cairn_case_dff_tt")
            self.assertFalse(output.exists())

    def test_corner_given_twice(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, "a characterised corner is given twice"):
            datasheet.render("cairn_tspcdff_1", [("tt", str(FLIP_FLOP_CASE))], kit(), "make lib", "abc1234",
                             characterised=[("tt", str(CHARACTERISED_CASE)), ("tt", str(CHARACTERISED_CASE))])

    def test_latch(self):
        print("characterised refused: a latch's page, which stays beside sg13g2_dlhq_1 alone")
        with self.assertRaisesRegex(datasheet.DatasheetError, "cairn_tspclath_1 is a latch"):
            datasheet.render("cairn_tspclath_1", [("tt", str(CASE))], kit(), "make lib", "abc1234",
                             characterised=[("tt", str(CHARACTERISED_CASE))])


class FlipFlopStates(unittest.TestCase):
    """The worst CLK energy and the states left out while a reset is active, in both orders."""

    RESET = """    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }"""

    def cell(self, leakage, reset=True):
        text = FLIP_FLOP_CASE.read_text()
        start = text.index("    leakage_power () {")
        end = text.index("    pin (Q) {")
        text = text[:start] + leakage + text[end:]
        if reset:
            text = text.replace("    pin (Q) {", '    pin (RESET_B) {\n      direction : "input";\n      capacitance : 0.005;\n    }\n'
                                "    pin (Q) {", 1)
            text = text.replace("""    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }""", self.RESET)
        return Library.parse(text, "states.lib").cell("cairn_tspcdff_1")

    def leakage(self, *pairs):
        return "".join(f'    leakage_power () {{\n      value : {value};\n      when : "{when}";\n    }}\n' for when, value in pairs)

    def test_states_with_the_reset_active_are_left_out(self):
        print("flip-flop states: leakage with RESET_B at 0 is left out, whichever comes first")
        released = [("CLK&D&RESET_B&Q", 100), ("!CLK&!D&RESET_B&!Q", 200)]
        active = [("CLK&D&!RESET_B&!Q", 900)]
        for order in (released + active, active + released):
            with self.subTest(first=order[0][0]):
                result = datasheet.flip_flop_figures(self.cell(self.leakage(*order)), SLEW, LOAD)
                self.assertAlmostEqual(result["leakage mean"], 150e-12, delta=1e-21)

    def test_no_state_with_the_reset_released(self):
        print("flip-flop states: a cell whose every leakage state holds its reset active")
        with self.assertRaisesRegex(datasheet.DatasheetError, "no leakage_power group with its clear and preset idle"):
            datasheet.flip_flop_figures(self.cell(self.leakage(("CLK&!RESET_B", 900))), SLEW, LOAD)

    def test_worst_clock_energy_in_both_orders(self):
        print("flip-flop states: the worst CLK energy state, given first and last")
        text = FLIP_FLOP_CASE.read_text()
        reordered = self.reorder(text)
        clock = reordered.index("    pin (CLK) {")
        self.assertLess(reordered.index('when : "(D * Q)"', clock), reordered.index('when : "(!D * !Q)"', clock))
        for name, case in (("greater first", text), ("greater last", reordered)):
            with self.subTest(case=name):
                result = datasheet.flip_flop_figures(Library.parse(case, name).cell("cairn_tspcdff_1"), SLEW, LOAD)
                self.assertEqual(result["clock energy state"], "(!D * !Q)")
                self.assertAlmostEqual(result["clock energy"], (0.00574 + 0.00705) * 1e-12, delta=1e-18)

    def reorder(self, text):
        """The case with its two CLK internal_power groups in the other order."""
        clock = text.index("    pin (CLK) {")
        first = text.index("      internal_power () {", clock)
        second = text.index("      internal_power () {", first + 1)
        end = text.index("    }\n    ff (IQ,IQN)", second)
        return text[:first] + text[second:end] + text[first:second] + text[end:]

    def test_state_with_one_clock_edge_is_left_out(self):
        print("flip-flop states: a CLK group with fall_power only is left out, and a cell with no full group fails")
        text = FLIP_FLOP_CASE.read_text()
        clock = text.index("    pin (CLK) {")
        first = text.index("      internal_power () {", clock)
        rise = text.index("        rise_power (", first)
        fall = text.index("        fall_power (", rise)
        single = text[:rise] + text[fall:]
        cell = Library.parse(single, "single.lib").cell("cairn_tspcdff_1")
        result = datasheet.flip_flop_figures(cell, SLEW, LOAD)
        self.assertEqual(result["clock energy state"], "(D * Q)")

        second = single.index("      internal_power () {", single.index("      internal_power () {", clock) + 1)
        rise = single.index("        rise_power (", second)
        fall = single.index("        fall_power (", rise)
        neither = single[:rise] + single[fall:]
        with self.assertRaisesRegex(datasheet.DatasheetError, "no internal_power group with both rise_power and fall_power"):
            datasheet.flip_flop_figures(Library.parse(neither, "neither.lib").cell("cairn_tspcdff_1"), SLEW, LOAD)

    def test_characterised_states(self):
        print("flip-flop states: the characterised sg13g2_dfrbpq_1, whose ff names no clear and whose states no RESET_B")
        cell = Library.read(CHARACTERISED_CASE).cell("sg13g2_dfrbpq_1")
        self.assertEqual(cell.flip_flop().idle, {})
        result = datasheet.flip_flop_figures(cell, SLEW, LOAD)
        self.assertAlmostEqual(result["leakage mean"], 3900.637e-12 / 8, delta=1e-18)
        self.assertEqual(result["clock energy state"], "D&Q")
        kit_cell = Library.read(datasheet.kit_liberty_path(kit(), "tt")).cell("sg13g2_dfrbpq_1")
        self.assertEqual(datasheet.tied_pins(cell, kit_cell.flip_flop()), {"RESET_B": 1})

    def test_held_pin_named_by_a_state(self):
        print("flip-flop states: a characterised state that names the held RESET_B is refused")
        text = CHARACTERISED_CASE.read_text()
        named = text.replace('when : "!CLK&!D&!Q";', 'when : "!CLK&!D&!RESET_B&!Q";', 1)
        self.assertNotEqual(named, text)
        cell = Library.parse(named, "named.lib").cell("sg13g2_dfrbpq_1")
        kit_cell = Library.read(datasheet.kit_liberty_path(kit(), "tt")).cell("sg13g2_dfrbpq_1")
        with self.assertRaisesRegex(datasheet.DatasheetError, "pin RESET_B is left out of its ff group but its leakage state"):
            datasheet.tied_pins(cell, kit_cell.flip_flop())

    def test_scalar_energy_table(self):
        print("flip-flop states: a scalar energy table is one figure at every slew")
        text = FLIP_FLOP_CASE.read_text().replace("""        rise_power (pin_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00583, 0.00574, 0.00602");
        }""", """        rise_power (scalar) {
          values ("0.007");
        }""", 1)
        result = datasheet.flip_flop_figures(Library.parse(text, "scalar.lib").cell("cairn_tspcdff_1"), SLEW, LOAD)
        self.assertAlmostEqual(result["clock energy"], (0.007 + 0.00705) * 1e-12, delta=1e-18)


class FlipFlopRefused(unittest.TestCase):
    """Flip-flop inputs that must not give a datasheet."""

    def test_slew_past_the_clock_tables(self):
        print("flip-flop refused: a slew past the case's CLK tables, which stop at 0.3294 ns")
        with self.assertRaisesRegex(LibertyError, "extrapolation is refused"):
            datasheet.render("cairn_tspcdff_1", [("tt", str(FLIP_FLOP_CASE))], kit(), "make lib", "abc1234", slew=0.33)

    def test_garbled_ff_group(self):
        print("flip-flop refused: an ff group without next_state")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "garbled.lib"
            path.write_text(FLIP_FLOP_CASE.read_text().replace('      next_state : "D";\n', "", 1))
            with self.assertRaisesRegex(LibertyError, "has no next_state"):
                datasheet.render("cairn_tspcdff_1", [("tt", str(path))], kit(), "make lib", "abc1234")

    def test_cell_missing_from_the_library(self):
        with self.assertRaisesRegex(LibertyError, "no cell cairn_tspcdff_1"):
            datasheet.render("cairn_tspcdff_1", [("tt", str(CASE))], kit(), "make lib", "abc1234")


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

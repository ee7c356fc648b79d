"""Liberty reader tests"""

import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from libertyfile import DELAY_VARIABLES, LatchEdges, Library, LibertyError, when_levels  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CASE = ROOT / "tests" / "cases" / "char" / "cairn_tspclath_1_tt.lib"
LOW_CASE = ROOT / "tests" / "cases" / "char" / "cairn_tspclatl_1_tt.lib"
FLIP_FLOP_CASE = ROOT / "tests" / "cases" / "char" / "cairn_tspcdff_1_tt.lib"

NANOSECOND = 1e-9
PICOFARAD = 1e-12


def kit_liberty(name):
    if not os.environ.get("PDK_ROOT"):
        raise AssertionError("PDK_ROOT is not set, so the kit's Liberty files cannot be found")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / name


# Small library around one cell body
HEADER = """library (small) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
"""

BUFFER = """  cell (buffer) {
    area : 2;
    pin (Z) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.02");
          values ("1.0, 2.0", "3.0, 4.0");
        }
      }
    }
  }
}
"""


def small(body=BUFFER, header=HEADER):
    return Library.parse(header + body, "small.lib")


class KitCell(unittest.TestCase):
    """sg13g2_dlhq_1 in the kit's tt Liberty file."""

    @classmethod
    def setUpClass(cls):
        print("\nreading the kit's tt Liberty file", flush=True)
        cls.library = Library.read(kit_liberty("sg13g2_stdcell_typ_1p20V_25C.lib"))
        cls.cell = cls.library.cell("sg13g2_dlhq_1")

    def test_units_of_the_header(self):
        self.assertEqual(self.library.time_unit, 1e-9)
        self.assertEqual(self.library.capacitance_unit, 1e-12)
        self.assertEqual(self.library.power_unit, 1e-12)
        self.assertEqual(self.library.energy_unit, 1e-12)

    def test_area_and_leakage(self):
        self.assertEqual(self.cell.area, 30.8448)
        self.assertAlmostEqual(self.cell.leakage, 368.537e-12, delta=1e-18)
        states = self.cell.leakage_states()
        self.assertEqual(len(states), 6)
        self.assertEqual(states[3][0], "D&!GATE&!Q")
        self.assertAlmostEqual(states[3][1], 417.211e-12, delta=1e-18)

    def test_latch_pins(self):
        self.assertEqual(self.cell.latch_pins(), ("D", "GATE", "Q"))
        self.assertEqual(self.cell.latch_enable(), ("GATE", 1))
        self.assertEqual(self.cell.clock_pin().name, "GATE")
        self.assertAlmostEqual(self.cell.pin("GATE").capacitance, 0.00228336e-12, delta=1e-21)
        self.assertAlmostEqual(self.cell.pin("GATE").max_transition, 2.5074e-9, delta=1e-18)

    def test_delay_table_entry_and_point(self):
        table = self.cell.pin("Q").timing("D").table("cell_rise").require(DELAY_VARIABLES)
        self.assertEqual(len(table.index[0]), 7)
        self.assertAlmostEqual(table.entry(1, 1), 0.276844e-9, delta=1e-18)
        self.assertAlmostEqual(table.lookup(0.0966 * NANOSECOND, 0.0234 * PICOFARAD), 0.276844e-9, delta=1e-18)

    def test_constraint_tables(self):
        hold = self.cell.pin("D").timing("GATE", "hold_falling").table("fall_constraint")
        self.assertEqual(hold.variables, ("constrained_pin_transition", "related_pin_transition"))
        self.assertAlmostEqual(hold.entry(0, 1), 0.0796199e-9, delta=1e-18)
        width = self.cell.pin("GATE").timing("GATE", "min_pulse_width").table("rise_constraint")
        self.assertAlmostEqual(width.entry(0), 0.0798035e-9, delta=1e-18)

    def test_internal_power_of_the_gate(self):
        powers = self.cell.pin("GATE").internal_powers()
        self.assertEqual([power.when for power in powers], ["(!D * !Q)", None])
        rise = powers[0].table("rise_power")
        self.assertAlmostEqual(rise.lookup(0.0966 * NANOSECOND), 0.00804969e-12, delta=1e-21)
        self.assertEqual(len(self.cell.pin("Q").internal_powers("GATE")), 1)


class CaseCell(unittest.TestCase):
    """The cairn-like case in tests/cases/char."""

    @classmethod
    def setUpClass(cls):
        cls.library = Library.read(CASE)
        cls.cell = cls.library.cell("cairn_tspclath_1")

    def test_cell_and_pins(self):
        self.assertEqual(self.library.cell_names(), ["cairn_tspclath_1"])
        self.assertEqual(self.cell.latch_pins(), ("D", "CLK", "Q"))
        self.assertTrue(self.cell.pin("CLK").is_clock)
        self.assertFalse(self.cell.pin("D").is_clock)
        self.assertAlmostEqual(self.cell.pin("Q").max_capacitance, 0.0648e-12, delta=1e-21)
        self.assertAlmostEqual(self.cell.pin("D").rise_capacitance, 0.00186e-12, delta=1e-21)
        self.assertAlmostEqual(self.cell.pin("D").fall_capacitance, 0.00176e-12, delta=1e-21)

    def test_bilinear_point_between_entries(self):
        # A quarter along the slews from 0.0186 to 0.0966 ns and three quarters along the loads
        # from 0.001 to 0.0234 pF: 0.75 * (0.25 * 0.0612 + 0.75 * 0.1475) + 0.25 * (0.25 * 0.0735 + 0.75 * 0.1602)
        table = self.cell.pin("Q").timing("D").table("cell_rise")
        value = table.lookup(0.0381 * NANOSECOND, 0.0178 * PICOFARAD)
        self.assertAlmostEqual(value, 0.129075e-9, delta=1e-16)

    def test_linear_point_between_entries(self):
        table = self.cell.pin("CLK").timing("CLK", "min_pulse_width").table("rise_constraint")
        self.assertAlmostEqual(table.lookup(0.0576 * NANOSECOND), 0.1098e-9, delta=1e-16)

    def test_clock_tables_are_clipped(self):
        opening = self.cell.pin("Q").timing("CLK", "rising_edge").table("cell_rise")
        through = self.cell.pin("Q").timing("D").table("cell_rise")
        self.assertEqual(len(opening.index[0]), 3)
        self.assertEqual(len(through.index[0]), 4)

    def test_points_on_the_limits_are_read(self):
        table = self.cell.pin("Q").timing("D").table("cell_fall")
        self.assertAlmostEqual(table.lookup(0.0186e-9, 0.001e-12), 0.0548e-9, delta=1e-18)
        self.assertAlmostEqual(table.lookup(1.263e-9, 0.0648e-12), 0.3620e-9, delta=1e-18)

    def test_points_just_past_each_limit_are_refused(self):
        table = self.cell.pin("Q").timing("D").table("cell_fall")
        past = 1 + 1e-6
        for slew, load in ((0.0186e-9 / past, 0.01e-12), (1.263e-9 * past, 0.01e-12),
                           (0.1e-9, 0.001e-12 / past), (0.1e-9, 0.0648e-12 * past)):
            with self.subTest(slew=slew, load=load):
                with self.assertRaisesRegex(LibertyError, "extrapolation is refused"):
                    table.lookup(slew, load)

    def test_wrong_variables_are_refused(self):
        table = self.cell.pin("D").timing("CLK", "setup_falling").table("rise_constraint")
        with self.assertRaisesRegex(LibertyError, "variables are"):
            table.require(DELAY_VARIABLES)

    def test_missing_arcs_and_pins(self):
        with self.assertRaisesRegex(LibertyError, "no timing group related to CLK of type setup_rising"):
            self.cell.pin("D").timing("CLK", "setup_rising")
        with self.assertRaisesRegex(LibertyError, r"has no pin \(E\)"):
            self.cell.pin("E")
        with self.assertRaisesRegex(LibertyError, "no cell sg13g2_dlhq_1"):
            self.library.cell("sg13g2_dlhq_1")
        with self.assertRaisesRegex(LibertyError, "cell_rise is not a table of this group"):
            self.cell.pin("D").internal_powers()[0].table("cell_rise")


class LowLatchCase(unittest.TestCase):
    """The case of a latch enabled low in tests/cases/char."""

    @classmethod
    def setUpClass(cls):
        print("\nreading the low latch's case", flush=True)
        cls.cell = Library.read(LOW_CASE).cell("cairn_tspclatl_1")

    def test_enable_and_edges(self):
        print("low case: enable !CLK is pin CLK at level 0, opening on CLK falling")
        self.assertEqual(self.cell.latch_pins(), ("D", "CLK", "Q"))
        self.assertEqual(self.cell.latch_enable(), ("CLK", 0))
        edges = self.cell.latch_edges()
        self.assertEqual((edges.level, edges.opening, edges.closing, edges.pulse), (0, "falling", "rising", "fall_constraint"))

    def test_tables_at_the_edges(self):
        print("low case: the falling_edge arc, setup_rising and the low pulse")
        opening = self.cell.pin("Q").timing("CLK", "falling_edge").table("cell_rise")
        self.assertAlmostEqual(opening.entry(1, 1), 0.1795e-9, delta=1e-18)
        setup = self.cell.pin("D").timing("CLK", "setup_rising").table("rise_constraint")
        self.assertAlmostEqual(setup.entry(0, 0), 0.0934e-9, delta=1e-18)
        width = self.cell.pin("CLK").timing("CLK", "min_pulse_width").table("fall_constraint")
        self.assertAlmostEqual(width.entry(0), 0.0874e-9, delta=1e-18)

    def test_enables_that_are_not_a_pin_or_one_after_a_bar(self):
        print("low case: enables !!CLK, CLK' and ! alone, and !CLOCK, which names no pin")
        text = LOW_CASE.read_text()
        for enable, message in (("!!CLK", "is not a plain pin name"), ("CLK'", "is not a plain pin name"),
                                ("!", "is not a plain pin name"), ("!CLOCK", r"has no pin \(CLOCK\)")):
            with self.subTest(enable=enable):
                changed = text.replace('enable : "!CLK";', f'enable : "{enable}";', 1)
                self.assertNotEqual(changed, text)
                with self.assertRaisesRegex(LibertyError, message):
                    Library.parse(changed, "garbled.lib").cell("cairn_tspclatl_1").latch_pins()

    def test_edges_of_a_level_past_0_and_1(self):
        with self.assertRaisesRegex(LibertyError, "enable level 2 is neither 0 nor 1"):
            LatchEdges(2)


class KitFlipFlops(unittest.TestCase):
    """sg13g2_dfrbpq_1 and sg13g2_dfrbp_1 in the kit's tt Liberty file."""

    @classmethod
    def setUpClass(cls):
        print("\nreading the kit's tt Liberty file for its flip-flops", flush=True)
        cls.library = Library.read(kit_liberty("sg13g2_stdcell_typ_1p20V_25C.lib"))

    def test_pins_edge_and_reset(self):
        print("kit flip-flops: D, CLK and Q, clocked on CLK rising, RESET_B idle at 1")
        for name in ("sg13g2_dfrbpq_1", "sg13g2_dfrbp_1"):
            with self.subTest(cell=name):
                cell = self.library.cell(name)
                flip_flop = cell.flip_flop()
                self.assertEqual(cell.kind, "flip_flop")
                self.assertEqual((flip_flop.pins, flip_flop.edge, flip_flop.idle), (("D", "CLK", "Q"), "rising", {"RESET_B": 1}))

    def test_tables_of_the_edge(self):
        print("kit flip-flops: sg13g2_dfrbpq_1 CLK to Q, hold and both pulse widths at hand-read entries")
        flip_flop = self.library.cell("sg13g2_dfrbpq_1").flip_flop()
        self.assertAlmostEqual(flip_flop.arc().table("cell_rise").entry(1, 1), 0.259633e-9, delta=1e-18)
        self.assertAlmostEqual(flip_flop.constraint("hold").table("rise_constraint").entry(0, 0), -0.0586846e-9, delta=1e-18)
        self.assertAlmostEqual(flip_flop.pulse_width("high").entry(0), 0.0926208e-9, delta=1e-18)
        self.assertAlmostEqual(flip_flop.pulse_width("low").entry(0), 0.131073e-9, delta=1e-18)

    def test_states_with_the_reset_idle(self):
        print("kit flip-flops: a when is idle where it holds RESET_B at 1 or does not name it")
        flip_flop = self.library.cell("sg13g2_dfrbp_1").flip_flop()
        self.assertTrue(flip_flop.idle_when("(D * RESET_B * Q * !Q_N)"))
        self.assertFalse(flip_flop.idle_when("!CLK&D&!RESET_B&!Q"))
        self.assertTrue(flip_flop.idle_when("CLK&D"))
        self.assertTrue(flip_flop.idle_when(None))


class FlipFlopCase(unittest.TestCase):
    """The case of a flip-flop clocked on CLK rising in tests/cases/char."""

    @classmethod
    def setUpClass(cls):
        print("\nreading the flip-flop's case", flush=True)
        cls.text = FLIP_FLOP_CASE.read_text()
        cls.cell = Library.read(FLIP_FLOP_CASE).cell("cairn_tspcdff_1")

    def garbled(self, old, new):
        changed = self.text.replace(old, new, 1)
        self.assertNotEqual(changed, self.text, f"the case holds no {old!r}")
        return Library.parse(changed, "garbled.lib").cell("cairn_tspcdff_1")

    def test_group_pins_and_edge(self):
        print("flip-flop case: ff (IQ,IQN) on CLK rising, D to Q, no clear or preset")
        flip_flop = self.cell.flip_flop()
        self.assertEqual(self.cell.kind, "flip_flop")
        self.assertEqual((flip_flop.pins, flip_flop.edge, flip_flop.state, flip_flop.idle),
                         (("D", "CLK", "Q"), "rising", "IQ", {}))

    def test_arc_constraints_and_widths(self):
        print("flip-flop case: the rising_edge arc, setup and hold against CLK rising, and the high and low pulses")
        flip_flop = self.cell.flip_flop()
        self.assertAlmostEqual(flip_flop.arc().table("cell_rise").entry(1, 1), 0.1987e-9, delta=1e-18)
        self.assertAlmostEqual(flip_flop.arc().table("cell_fall").entry(1, 1), 0.1703e-9, delta=1e-18)
        self.assertAlmostEqual(flip_flop.constraint("setup").table("fall_constraint").entry(0, 0), 0.0731e-9, delta=1e-18)
        self.assertAlmostEqual(flip_flop.constraint("hold").table("rise_constraint").entry(0, 0), 0.0243e-9, delta=1e-18)
        self.assertAlmostEqual(flip_flop.pulse_width("high").entry(0), 0.0948e-9, delta=1e-18)
        self.assertAlmostEqual(flip_flop.pulse_width("low").entry(0), 0.1126e-9, delta=1e-18)
        with self.assertRaisesRegex(LibertyError, "'recovery' is neither setup nor hold"):
            flip_flop.constraint("recovery")
        with self.assertRaisesRegex(LibertyError, "pulse level 'wide' is neither high nor low"):
            flip_flop.pulse_width("wide")

    def test_missing_or_garbled_group_is_refused(self):
        print("flip-flop case: garbled copies of the ff group, each refused")
        cases = {
            "no ff group": ('    ff (IQ,IQN) {\n      clocked_on : "CLK";\n      next_state : "D";\n    }\n', "", r"has no ff"),
            "one state variable": ("ff (IQ,IQN)", "ff (IQ)", "does not name two state variables"),
            "no clocked_on": ('      clocked_on : "CLK";\n', "", "has no clocked_on"),
            "clocked_on of two pins": ('clocked_on : "CLK";', 'clocked_on : "CLK & D";', "'CLK & D' is not a plain pin name"),
            "clocked_on twice inverted": ('clocked_on : "CLK";', 'clocked_on : "!!CLK";', "'!!CLK' is not a plain pin name"),
            "clocked_on of no pin": ('clocked_on : "CLK";', 'clocked_on : "CK";', r"has no pin \(CK\)"),
            "clock that is no clock pin": ("      clock : true;\n", "", "clocked_on pin CLK is not a clock pin"),
            "no next_state": ('      next_state : "D";\n', "", "has no next_state"),
            "inverted next_state": ('next_state : "D";', 'next_state : "!D";', "next_state '!D' is not a plain pin name"),
            "next_state of an output": ('next_state : "D";', 'next_state : "Q";', "next_state pin Q is not an input"),
            "no output of the state": ('function : "IQ";', 'function : "IQN";', "0 pins whose function is IQ"),
            "clear of no pin": ('next_state : "D";', 'next_state : "D";\n      clear : "!RESET_B";', r"has no pin \(RESET_B\)"),
        }
        for name, (old, new, message) in cases.items():
            with self.subTest(case=name):
                with self.assertRaisesRegex(LibertyError, message):
                    self.garbled(old, new).flip_flop()

    def test_cell_of_two_storage_groups_or_none(self):
        print("flip-flop case: a cell with a latch beside its ff group, or with neither, has no kind")
        both = self.garbled("    ff (IQ,IQN) {", '    latch (IQ,IQN) {\n      data_in : "D";\n      enable : "CLK";\n    }\n    ff (IQ,IQN) {')
        with self.assertRaisesRegex(LibertyError, "holds 2 latch and ff groups, not one"):
            both.kind
        with self.assertRaisesRegex(LibertyError, "has a latch group beside its ff group"):
            both.flip_flop()
        neither = self.garbled("ff (IQ,IQN)", "statetable (IQ,IQN)")
        with self.assertRaisesRegex(LibertyError, "holds 0 latch and ff groups, not one"):
            neither.kind
        twice = self.garbled("    ff (IQ,IQN) {", '    ff (IQ,IQN) {\n      clocked_on : "CLK";\n      next_state : "D";\n    }\n    ff (IQ,IQN) {')
        with self.assertRaisesRegex(LibertyError, "has 2 groups ff"):
            twice.flip_flop()

    def test_latch_is_no_flip_flop(self):
        print("flip-flop case: the high latch's case has no ff group")
        cell = Library.read(CASE).cell("cairn_tspclath_1")
        self.assertEqual(cell.kind, "latch")
        with self.assertRaisesRegex(LibertyError, "has no ff"):
            cell.flip_flop()

    def test_when_levels(self):
        print("when: products of pins and complements, in both spellings, and garbled ones refused")
        self.assertEqual(when_levels("!CLK&D&!Q", "case"), {"CLK": 0, "D": 1, "Q": 0})
        self.assertEqual(when_levels("(D * !RESET_B * Q)", "case"), {"D": 1, "RESET_B": 0, "Q": 1})
        for garbled in ("!CLK|D", "CLK&CLK", "", "CLK&(D", "!!CLK"):
            with self.subTest(when=garbled):
                with self.assertRaises(LibertyError):
                    when_levels(garbled, "case")


class SmallLibrary(unittest.TestCase):
    """Units other than the kit's, and scalar tables."""

    def test_scalar_table(self):
        library = small(BUFFER.replace("""        cell_rise (delay) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.02");
          values ("1.0, 2.0", "3.0, 4.0");
        }""", """        cell_rise (scalar) {
          values ("0.5");
        }"""))
        table = library.cell("buffer").pin("Z").timing("A").table("cell_rise")
        self.assertEqual(table.lookup(7e-9, 1e-12), 0.5e-9)

    def test_picoseconds_and_femtofarads(self):
        header = HEADER.replace('time_unit : "1ns"', 'time_unit : "1ps"').replace("(1,pf)", "(1,ff)")
        table = small(header=header).cell("buffer").pin("Z").timing("A").table("cell_rise")
        self.assertAlmostEqual(table.entry(1, 0), 3e-12, delta=1e-24)
        self.assertAlmostEqual(table.index[1][1], 0.02e-15, delta=1e-27)
        self.assertEqual(small(header=header).energy_unit, 1e-15)

    def test_missing_unit(self):
        with self.assertRaisesRegex(LibertyError, "has no time_unit"):
            small(header=HEADER.replace('  time_unit : "1ns";\n', ""))

    def test_garbled_unit(self):
        with self.assertRaisesRegex(LibertyError, "is not a multiple of s"):
            small(header=HEADER.replace('"1ns"', '"1 parsec"'))


class GarbledInput(unittest.TestCase):
    """Input that must not be read."""

    def check(self, text, message):
        with self.assertRaisesRegex(LibertyError, message):
            library = Library.parse(text, "garbled.lib")
            library.cell("buffer").pin("Z").timing("A").table("cell_rise")

    def test_the_small_library_is_read(self):
        table = small().cell("buffer").pin("Z").timing("A").table("cell_rise")
        self.assertEqual(table.entry(1, 1), 4e-9)

    def test_unclosed_group(self):
        self.check(HEADER + BUFFER[:-2], r"library \(small\) is never closed")

    def test_extra_closing_brace(self):
        self.check(HEADER + BUFFER + "}\n", "closes no group")

    def test_missing_row(self):
        self.check(HEADER + BUFFER.replace('values ("1.0, 2.0", "3.0, 4.0")', 'values ("1.0, 2.0")'),
                   "has 1 rows for 2 index_1 points")

    def test_short_row(self):
        self.check(HEADER + BUFFER.replace('"3.0, 4.0"', '"3.0"'), "row 2 has 1 entries for 2 index_2 points")

    def test_index_that_falls(self):
        self.check(HEADER + BUFFER.replace('"0.1, 0.3"', '"0.3, 0.1"'), "does not rise strictly")

    def test_value_that_is_not_a_number(self):
        self.check(HEADER + BUFFER.replace("4.0", "four"), "'four' is not a number")

    def test_value_that_is_not_finite(self):
        self.check(HEADER + BUFFER.replace("4.0", "nan"), "'nan' is not a finite number")

    def test_unknown_template(self):
        self.check(HEADER + BUFFER.replace("cell_rise (delay)", "cell_rise (delay_9x9)"),
                   "template delay_9x9 is not defined")

    def test_missing_semicolon(self):
        self.check(HEADER + BUFFER.replace("area : 2;", "area : 2"), "area has no closing ';'")

    def test_unclosed_comment(self):
        self.check(HEADER + "/* open\n" + BUFFER, "comment is never closed")

    def test_unclosed_string(self):
        self.check(HEADER + BUFFER.replace('function : "A";', 'function : "A;'), "string is never closed")

    def test_no_library_group(self):
        self.check("cell (buffer) {\n}\n", "exactly one library group")

    def test_empty_file(self):
        self.check("", "exactly one library group")

    def test_repeated_timing_group(self):
        timing = BUFFER[BUFFER.index("      timing () {"):BUFFER.index("    }\n  }\n}")]
        self.check(HEADER + BUFFER.replace(timing, timing + timing), "2 timing groups related to A")

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(LibertyError, "cannot read Liberty file .*absent.lib"):
                Library.read(Path(folder) / "absent.lib")


if __name__ == "__main__":
    unittest.main()

"""Kit library, latch cell, deck source and step count tests"""

import os
import pathlib
import sys
import tempfile
import types
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))

import characterise  # noqa: E402
import deck  # noqa: E402
import liberty_writer  # noqa: E402
import ngspice  # noqa: E402
import recipe as recipes  # noqa: E402
import tables  # noqa: E402
import verilog  # noqa: E402
from libertyfile import Library  # noqa: E402
from scratch import scratch_file  # noqa: E402

KIT_TYPICAL = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib",
                           "sg13g2_stdcell_typ_1p20V_25C.lib")
CELLS = ROOT / "char" / "cells"


def made_cell(recipe):
    """A cell of made-up figures at two slews and two loads, with the when conditions of the recipe's states."""
    slews, loads = [0.0186e-9, 0.0966e-9], [0.001e-12, 0.0234e-12]

    def table(base):
        return [[base, base * 2], [base * 3, base * 4]]

    arcs = {pin: {edge: {"delay": table(0.1e-9), "transition": table(0.05e-9), "energy": table(0.01e-12)} for edge in ("rise", "fall")}
            for pin in recipe.inputs}
    run = tables.Characterisation(types.SimpleNamespace(recipe=recipe, corner=types.SimpleNamespace(vdd=1.2)))
    quiet = {pin: {when: {"rise": [2e-15, 3e-15], "fall": [4e-15, 5e-15]} for moved, when, _ in run.quiet_cases() if moved == pin}
             for pin in recipe.inputs}
    return {"recipe": recipe, "area": 29.0304, "loads": loads, "data_slews": slews, "clock_slews": slews,
            "constraint_data_slews": slews, "constraint_clock_slews": slews, "arcs": arcs, "quiet": quiet,
            "capacitance": {pin: (2e-15, 3e-15) for pin in recipe.inputs},
            "leakage": characterise.leakage_by_when(recipe, {name: 100e-12 for name in recipe.states}),
            "constraints": {("setup", 1): table(0.08e-9), ("setup", 0): table(0.06e-9),
                            ("hold", 1): table(-0.04e-9), ("hold", 0): table(-0.02e-9)},
            "pulse": [0.0874e-9, 0.1236e-9]}


class KitLibrary(unittest.TestCase):
    def head(self):
        text = KIT_TYPICAL.read_text(errors="replace")
        return text[:text.index("cell (")]

    def write(self, text):
        return scratch_file(self, "case.lib", text)

    def test_indices_and_thresholds_of_the_kit(self):
        print("kit: the typical library's delay index and thresholds")
        kit = liberty_writer.KitLibrary(KIT_TYPICAL)
        slews = kit.index("TIMING_DELAY_7x7ds1", 0, liberty_writer.NANOSECOND)
        loads = kit.index("TIMING_DELAY_7x7ds1", 1, liberty_writer.PICOFARAD)
        self.assertEqual(len(slews), 7)
        self.assertAlmostEqual(slews[0], 0.0186e-9)
        self.assertAlmostEqual(loads[-1], 0.3e-12)
        self.assertEqual(kit.threshold("slew_upper_threshold_pct_rise"), 80)

    def test_kit_of_other_units_or_no_template_fails(self):
        print("kit: a time unit of 1ps, a missing template and a missing file all fail")
        with self.assertRaises(ValueError):
            liberty_writer.KitLibrary(self.write(self.head().replace('time_unit : "1ns"', 'time_unit : "1ps"') + "cell (x) {}\n"))
        kit = liberty_writer.KitLibrary(self.write(self.head() + "cell (x) {}\n"))
        with self.assertRaises(ValueError):
            kit.index("TIMING_DELAY_9x9", 0, liberty_writer.NANOSECOND)
        with self.assertRaises(FileNotFoundError):
            liberty_writer.KitLibrary(pathlib.Path(tempfile.mkdtemp()) / "absent.lib")

    def test_corner_with_no_kit_library_fails(self):
        print("kit: no kit Liberty file is at 1.0 V and 0 C")
        with self.assertRaises(FileNotFoundError):
            characterise.kit_library(ngspice.Corner("nokit", "tt", 1.0, 0.0))


class LatchCell(unittest.TestCase):
    """The timing types, pulse table and enable that the writer gives each latch, read back."""

    def written(self, name):
        recipe = recipes.Recipe(CELLS / f"{name}.toml")
        path = scratch_file(self, "case.lib", "")
        liberty_writer.write(path, "cairn_case_tt", ngspice.Corner("tt", "tt", 1.2, 25), liberty_writer.KitLibrary(KIT_TYPICAL),
                             [made_cell(recipe)], "char/tests/test_writer.py")
        return recipe, path, Library.read(path).cell(name)

    def timing_types(self, cell, pin):
        return sorted(timing.timing_type for timing in cell.pin(pin).timings())

    def test_low_latch(self):
        print("writer: the low latch opens on CLK falling, is checked at CLK rising and is enabled by !CLK")
        _, _, cell = self.written("cairn_tspclatl_1")
        self.assertEqual(cell.latch_enable(), ("CLK", 0))
        self.assertEqual(self.timing_types(cell, "Q"), ["combinational", "falling_edge"])
        self.assertEqual(self.timing_types(cell, "D"), ["hold_rising", "setup_rising"])
        width = cell.pin("CLK").timing("CLK", "min_pulse_width").group
        self.assertEqual([table.kind for table in width.groups], ["fall_constraint"])
        self.assertEqual(sorted(power.when for power in cell.pin("D").internal_powers()), ["CLK&!Q", "CLK&Q"])

    def test_high_latch(self):
        print("writer: the high latch opens on CLK rising, is checked at CLK falling and is enabled by CLK")
        _, _, cell = self.written("cairn_tspclath_1")
        self.assertEqual(cell.latch_enable(), ("CLK", 1))
        self.assertEqual(self.timing_types(cell, "Q"), ["combinational", "rising_edge"])
        self.assertEqual(self.timing_types(cell, "D"), ["hold_falling", "setup_falling"])
        width = cell.pin("CLK").timing("CLK", "min_pulse_width").group
        self.assertEqual([table.kind for table in width.groups], ["rise_constraint"])
        self.assertEqual(sorted(power.when for power in cell.pin("D").internal_powers()), ["!CLK&!Q", "!CLK&Q"])

    def test_verilog_reads_what_the_writer_wrote(self):
        print("writer: the low latch's Verilog model takes its pulse width from the written fall_constraint")
        recipe, path, _ = self.written("cairn_tspclatl_1")
        text = verilog.render(recipe, Library.read(path), "cairn_tspclatl_1", str(path))
        self.assertIn("$width(negedge CLK, 0.0874);", text)
        self.assertIn("$setuphold(posedge CLK, D, 0.08, -0.02);", text)
        self.assertIn("(negedge CLK => (Q +: D)) = (0.2, 0.2);", text)


class Source(unittest.TestCase):
    def test_edges_become_ramps(self):
        print("source: a 0.06 ns slew is a 0.1 ns ramp centred on its time")
        text = deck.source({"D": 0}, [("D", 1e-9, 0.06e-9), ("CLK", 0.5e-9, 0.06e-9)], "D", 1.2)
        self.assertEqual(text, "0.000000e+00 0 9.500000e-10 0 1.050000e-09 1.2")

    def test_overlapping_edges_fail(self):
        print("source: two edges of one pin that overlap")
        with self.assertRaises(ngspice.SimulationError):
            deck.source({"D": 0}, [("D", 1e-9, 0.3e-9), ("D", 1.1e-9, 0.3e-9)], "D", 1.2)
        with self.assertRaises(ngspice.SimulationError):
            deck.source({"D": 0}, [("D", 0.1e-9, 0.3e-9)], "D", 1.2)


class CellArea(unittest.TestCase):
    def test_area_from_size(self):
        print("cell_area: SIZE 3.84 BY 7.56 gives 29.0304 um2")
        path = scratch_file(self, "cell.lef", "MACRO c\n  SIZE 3.84 BY 7.56 ;\nEND c\n")
        self.assertAlmostEqual(characterise.cell_area(path), 29.0304, places=9)

    def test_missing_or_sizeless_lef_fails(self):
        print("cell_area: a missing LEF and one without SIZE")
        path = scratch_file(self, "cell.lef", "MACRO c\n  SIZE 3.84 ;\nEND c\n")
        with self.assertRaises(FileNotFoundError):
            characterise.cell_area(path.parent / "none.lef")
        with self.assertRaises(ValueError):
            characterise.cell_area(path)


class Steps(unittest.TestCase):
    def test_halvings_just_at_and_past_the_resolution(self):
        print("steps: a bracket of one resolution needs none, and one just wider needs one")
        self.assertEqual(tables.steps(tables.RESOLUTION), 0)
        self.assertEqual(tables.steps(tables.RESOLUTION * 1.0001), 1)
        self.assertEqual(tables.steps(tables.RESOLUTION * 1024), 10)


if __name__ == "__main__":
    unittest.main()

"""Kit library, latch and flip-flop cell, deck source and step count tests"""

import os
import pathlib
import re
import shutil
import subprocess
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

KIT_FOLDER = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib")
KIT_TYPICAL = KIT_FOLDER / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELLS = ROOT / "char" / "cells"

# The kit's Liberty file of each corner of the committed Liberty files
KIT_FILES = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
             "ff": "sg13g2_stdcell_fast_1p32V_m40C.lib"}

# Lines of the committed Liberty files that the writer derives from figures it is given, as means
DERIVED = re.compile(r"\s*(cell_leakage_power|capacitance) : ([-+0-9.e]+);")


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
            "constraint_data_slews": slews, "constraint_clock_slews": slews, "pulse_clock_slews": slews, "arcs": arcs, "quiet": quiet,
            "capacitance": {pin: (2e-15, 3e-15) for pin in recipe.inputs},
            "leakage": characterise.leakage_by_when(recipe, {name: 100e-12 for name in recipe.states}),
            "constraints": {("setup", 1): table(0.08e-9), ("setup", 0): table(0.06e-9),
                            ("hold", 1): table(-0.04e-9), ("hold", 0): table(-0.02e-9)},
            "pulse": [0.0874e-9, 0.1236e-9]}


def flip_flop_recipe(edge="rising"):
    """A stand-in for the recipe object of a flip-flop, with the attributes that the writers read."""
    return types.SimpleNamespace(
        kind="flip_flop", cell="cairn_tspcdff_1", path=CELLS / "cairn_tspcdff_1.toml", clock="CLK", edge=edge,
        clock_expression="CLK" if edge == "rising" else "!CLK", data="D", output="Q")


def made_flip_flop(recipe):
    """A flip-flop cell of made-up figures at two slews and two loads, each table unlike the others."""
    slews, loads = [0.0186e-9, 0.0966e-9], [0.001e-12, 0.0234e-12]

    def table(base):
        return [[base, base * 2], [base * 3, base * 4]]

    edges = {"rise": {"delay": table(0.11e-9), "transition": table(0.05e-9), "energy": table(0.012e-12)},
             "fall": {"delay": table(0.09e-9), "transition": table(0.04e-9), "energy": table(0.011e-12)}}
    levels = [(clock, data, stored) for clock in (0, 1) for data in (0, 1) for stored in (0, 1)]
    leakage = {f"{'' if clock else '!'}CLK&{'' if data else '!'}D&{'' if stored else '!'}Q": (130 + 7 * number) * 1e-12
               for number, (clock, data, stored) in enumerate(levels)}
    return {"recipe": recipe, "area": 36.288, "loads": loads, "data_slews": slews, "clock_slews": slews,
            "constraint_data_slews": slews, "constraint_clock_slews": slews, "pulse_clock_slews": slews, "arcs": {recipe.clock: edges},
            "quiet": {"D": {"!CLK&Q": {"rise": [2e-15, 3e-15], "fall": [4e-15, 5e-15]},
                            "!CLK&!Q": {"rise": [2.5e-15, 3.5e-15], "fall": [4.5e-15, 5.5e-15]}},
                      "CLK": {"!D&!Q": {"rise": [6e-15, 7e-15], "fall": [8e-15, 9e-15]},
                              "D&Q": {"rise": [6.5e-15, 7.5e-15], "fall": [8.5e-15, 9.5e-15]}}},
            "capacitance": {"D": (1.6e-15, 1.7e-15), "CLK": (2.9e-15, 3.1e-15)},
            "leakage": leakage,
            "constraints": {("setup", 1): table(0.07e-9), ("setup", 0): table(0.08e-9),
                            ("hold", 1): table(0.02e-9), ("hold", 0): table(-0.01e-9)},
            "pulse": {"high": [0.0948e-9, 0.1317e-9], "low": [0.1126e-9, 0.1489e-9]}}


def write_library(test, cells, name="cairn_case_tt"):
    path = scratch_file(test, "case.lib", "")
    liberty_writer.write(path, name, ngspice.Corner("tt", "tt", 1.2, 25), liberty_writer.KitLibrary(KIT_TYPICAL),
                         cells, "char/tests/test_writer.py")
    return path


def latch_from_liberty(cell, recipe):
    """The cell dict of a latch, read back from the Liberty cell that the writer made of it."""
    data, enable, output = recipe.data, recipe.enable, recipe.output
    edges = cell.latch_edges()
    arcs = {}
    for pin, kind in ((data, "combinational"), (enable, f"{edges.opening}_edge")):
        timing = cell.pin(output).timing(pin, kind)
        power = cell.pin(output).internal_powers(pin)[0]
        arcs[pin] = {edge: {"delay": timing.table(f"cell_{edge}").values,
                            "transition": timing.table(f"{edge}_transition").values,
                            "energy": power.table(f"{edge}_power").values} for edge in ("rise", "fall")}
    through = cell.pin(output).timing(data).table("cell_rise")
    opening = cell.pin(output).timing(enable, f"{edges.opening}_edge").table("cell_rise")
    constraints = {}
    for kind in ("setup", "hold"):
        timing = cell.pin(data).timing(enable, f"{kind}_{edges.closing}")
        constraints[kind, 1] = timing.table("rise_constraint").values
        constraints[kind, 0] = timing.table("fall_constraint").values
    indices = cell.pin(data).timing(enable, f"setup_{edges.closing}").table("rise_constraint").index
    quiet = {pin: {power.when: {edge: power.table(f"{edge}_power").values for edge in ("rise", "fall")}
                   for power in cell.pin(pin).internal_powers() if power.when}
             for pin in (data, enable)}
    return {"recipe": recipe, "area": cell.area, "loads": through.index[1],
            "data_slews": through.index[0], "clock_slews": opening.index[0],
            "constraint_data_slews": indices[0], "constraint_clock_slews": indices[1],
            "pulse_clock_slews": cell.pin(enable).timing(enable, "min_pulse_width").table(edges.pulse).index[0],
            "arcs": arcs, "quiet": quiet,
            "capacitance": {pin: (cell.pin(pin).rise_capacitance, cell.pin(pin).fall_capacitance) for pin in (data, enable)},
            "leakage": dict(cell.leakage_states()), "constraints": constraints,
            "pulse": cell.pin(enable).timing(enable, "min_pulse_width").table(edges.pulse).values}


def flip_flop_from_liberty(cell, recipe):
    """The cell dict of a flip-flop, read back from the Liberty cell that the writer made of it."""
    data, clock, output = recipe.data, recipe.clock, recipe.output
    flip_flop = cell.flip_flop()
    arc = flip_flop.arc()
    power = cell.pin(output).internal_powers(clock)[0]
    arcs = {clock: {edge: {"delay": arc.table(f"cell_{edge}").values,
                           "transition": arc.table(f"{edge}_transition").values,
                           "energy": power.table(f"{edge}_power").values} for edge in ("rise", "fall")}}
    constraints = {}
    for kind in ("setup", "hold"):
        constraints[kind, 1] = flip_flop.constraint(kind).table("rise_constraint").values
        constraints[kind, 0] = flip_flop.constraint(kind).table("fall_constraint").values
    indices = flip_flop.constraint("setup").table("rise_constraint").index
    quiet = {pin: {power.when: {edge: power.table(f"{edge}_power").values for edge in ("rise", "fall")
                                if power.group.children(f"{edge}_power")}
                   for power in cell.pin(pin).internal_powers() if power.when}
             for pin in (data, clock)}
    data_slews = cell.pin(data).internal_powers()[0].table(next(
        f"{edge}_power" for edge in ("rise", "fall") if cell.pin(data).internal_powers()[0].group.children(f"{edge}_power"))).index[0]
    return {"recipe": recipe, "area": cell.area, "loads": arc.table("cell_rise").index[1],
            "data_slews": data_slews, "clock_slews": arc.table("cell_rise").index[0],
            "constraint_data_slews": indices[0], "constraint_clock_slews": indices[1],
            "pulse_clock_slews": flip_flop.pulse_width("high").index[0],
            "arcs": arcs, "quiet": quiet,
            "capacitance": {pin: (cell.pin(pin).rise_capacitance, cell.pin(pin).fall_capacitance) for pin in (data, clock)},
            "leakage": dict(cell.leakage_states()), "constraints": constraints,
            "pulse": {level: flip_flop.pulse_width(level).values for level in ("high", "low")}}


def sta_report(test, liberty, cells):
    """What OpenSTA prints when it reads a Liberty file and reports each cell of it."""
    sta = shutil.which("sta")
    if sta is None:
        raise AssertionError("sta is not on PATH, so OpenSTA cannot read the Liberty file")
    library = Library.read(liberty).name
    script = scratch_file(test, "read.tcl", f"read_liberty {liberty}\n"
                          + "".join(f"report_lib_cell {library}/{cell}\n" for cell in cells))
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise AssertionError(f"OpenSTA exited with status {result.returncode}:\n{output}")
    return output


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


class CommittedLibraries(unittest.TestCase):
    """Each committed Liberty file, written again from the figures that it holds."""

    def test_committed_libraries_are_written_again(self):
        readers = {"latch": latch_from_liberty, "flip_flop": flip_flop_from_liberty}
        for corner, kit_file in KIT_FILES.items():
            with self.subTest(corner=corner):
                committed = ROOT / "lib" / f"cairn_mos_{corner}.lib"
                print(f"writer: {committed.relative_to(ROOT)} written again from its own figures")
                library = Library.read(committed)
                cells = [readers[library.cell(name).kind](library.cell(name), recipes.Recipe(CELLS / f"{name}.toml"))
                         for name in library.cell_names()]
                self.assertEqual(len(cells), len(list(CELLS.glob("*.toml"))), "the committed library holds a cell of each recipe")
                corner_object = ngspice.Corner(corner, corner, library.number("nom_voltage"), library.number("nom_temperature"))
                path = scratch_file(self, "again.lib", "")
                liberty_writer.write(path, library.name, corner_object, liberty_writer.KitLibrary(KIT_FOLDER / kit_file),
                                     cells, "char/characterise.py")
                written, held = path.read_text().splitlines(), committed.read_text().splitlines()
                self.assertEqual(len(written), len(held))

                # The means are taken again over figures already rounded to 6 digits. Each rounding moves a figure by
                # at most half a part in 1e5, so a mean may move by up to a part in 1e5.
                differing = 0
                for number, (new, old) in enumerate(zip(written, held), 1):
                    if new == old:
                        continue
                    differing += 1
                    new_match, old_match = DERIVED.fullmatch(new), DERIVED.fullmatch(old)
                    self.assertTrue(new_match and old_match and new_match[1] == old_match[1],
                                    f"line {number} differs: {old!r} became {new!r}")
                    old_value = float(old_match[2])
                    self.assertLessEqual(abs(float(new_match[2]) - old_value), 1e-5 * abs(old_value),
                                         f"line {number}: {old!r} became {new!r}")
                print(f"writer: {differing} derived means moved by less than a part in 1e5, every other line is the same")


class FlipFlopCell(unittest.TestCase):
    """The ff group, arcs, constraints and pulse widths that the writer gives a flip-flop, read back."""

    def written(self, edge="rising"):
        recipe = flip_flop_recipe(edge)
        cell = made_flip_flop(recipe)
        path = write_library(self, [cell])
        return cell, path, Library.read(path).cell(recipe.cell)

    def timing_types(self, cell, pin):
        return sorted(timing.timing_type for timing in cell.pin(pin).timings())

    def test_rising_flip_flop(self):
        print("writer: a flip-flop clocked on CLK rising, read back")
        _, _, cell = self.written()
        flip_flop = cell.flip_flop()
        self.assertEqual(cell.kind, "flip_flop")
        self.assertEqual((flip_flop.pins, flip_flop.edge, flip_flop.idle), (("D", "CLK", "Q"), "rising", {}))
        self.assertEqual(flip_flop.group.attributes, {"clocked_on": "CLK", "next_state": "D"})
        self.assertEqual(self.timing_types(cell, "Q"), ["rising_edge"])
        self.assertEqual(self.timing_types(cell, "D"), ["hold_rising", "setup_rising"])
        self.assertEqual(self.timing_types(cell, "CLK"), ["min_pulse_width"])
        self.assertEqual(flip_flop.arc().group.attributes["timing_sense"], "non_unate")
        self.assertTrue(cell.pin("CLK").is_clock)
        self.assertFalse(cell.pin("D").is_clock)

    def test_tables_keep_their_figures(self):
        print("writer: each flip-flop table read back holds the figures it was given, rise and fall, high and low apart")
        made, _, cell = self.written()
        flip_flop = cell.flip_flop()
        for edge in ("rise", "fall"):
            self.assertAlmostEqual(flip_flop.arc().table(f"cell_{edge}").entry(1, 0), made["arcs"]["CLK"][edge]["delay"][1][0], delta=1e-18)
            self.assertAlmostEqual(flip_flop.arc().table(f"{edge}_transition").entry(0, 1),
                                   made["arcs"]["CLK"][edge]["transition"][0][1], delta=1e-18)
            energy = cell.pin("Q").internal_powers("CLK")[0].table(f"{edge}_power")
            self.assertAlmostEqual(energy.entry(1, 1), made["arcs"]["CLK"][edge]["energy"][1][1], delta=1e-21)
        for check in ("setup", "hold"):
            for kind, level in (("rise_constraint", 1), ("fall_constraint", 0)):
                table = flip_flop.constraint(check).table(kind)
                self.assertAlmostEqual(table.entry(1, 0), made["constraints"][check, level][1][0], delta=1e-18)
        self.assertAlmostEqual(flip_flop.pulse_width("high").entry(0), 0.0948e-9, delta=1e-18)
        self.assertAlmostEqual(flip_flop.pulse_width("low").entry(0), 0.1126e-9, delta=1e-18)
        self.assertAlmostEqual(cell.pin("CLK").max_transition, 0.0966e-9, delta=1e-18)
        self.assertAlmostEqual(cell.pin("CLK").rise_capacitance, 2.9e-15, delta=1e-21)
        self.assertAlmostEqual(cell.pin("CLK").fall_capacitance, 3.1e-15, delta=1e-21)
        self.assertEqual(len(cell.leakage_states()), 8)
        self.assertAlmostEqual(cell.leakage, 154.5e-12, delta=1e-18)
        self.assertEqual(sorted(power.when for power in cell.pin("CLK").internal_powers()), ["!D&!Q", "D&Q"])
        self.assertEqual(sorted(power.when for power in cell.pin("D").internal_powers()), ["!CLK&!Q", "!CLK&Q"])

    def test_falling_flip_flop(self):
        print("writer: a flip-flop clocked on CLK falling has falling_edge, setup_falling, hold_falling and !CLK")
        _, _, cell = self.written("falling")
        flip_flop = cell.flip_flop()
        self.assertEqual(flip_flop.edge, "falling")
        self.assertEqual(flip_flop.group.attributes["clocked_on"], "!CLK")
        self.assertEqual(self.timing_types(cell, "Q"), ["falling_edge"])
        self.assertEqual(self.timing_types(cell, "D"), ["hold_falling", "setup_falling"])
        self.assertAlmostEqual(flip_flop.pulse_width("high").entry(1), 0.1317e-9, delta=1e-18)

    def test_opensta_reads_a_latch_and_a_flip_flop(self):
        print("writer: OpenSTA reads a library of a latch and a flip-flop, and reports their arcs")
        latch = made_cell(recipes.Recipe(CELLS / "cairn_tspclath_1.toml"))
        path = write_library(self, [latch, made_flip_flop(flip_flop_recipe())])
        output = sta_report(self, path, ["cairn_tspclath_1", "cairn_tspcdff_1"])
        warnings = [line for line in output.splitlines() if re.search(r"warning|error", line, re.IGNORECASE)]
        print("writer: OpenSTA warnings: " + ("; ".join(warnings) if warnings else "none"))
        self.assertEqual(warnings, [])
        flip_flop = output[output.index("Cell cairn_tspcdff_1"):]
        self.assertIn(" Q output function=IQ", flip_flop)
        for arc in ("CLK -> Q\n  Reg Clk to Q\n  ^ -> ^\n  ^ -> v", "CLK -> D\n  setup\n  ^ -> ^\n  ^ -> v",
                    "CLK -> D\n  hold\n  ^ -> ^\n  ^ -> v", "CLK -> CLK\n  width\n  ^ -> v\n  v -> ^"):
            self.assertIn(arc, flip_flop)

    def test_recipes_that_do_not_fit(self):
        print("writer: an edge of neither sense, a clocked_on of the other edge and an unknown kind are refused")
        cases = {"edge": (dict(edge="both"), "neither rising nor falling"),
                 "clocked_on": (dict(clock_expression="!CLK"), "is not that of CLK rising"),
                 "kind": (dict(kind="counter"), "knows no cell of kind 'counter'")}
        for name, (changes, message) in cases.items():
            with self.subTest(case=name):
                recipe = flip_flop_recipe()
                for key, value in changes.items():
                    setattr(recipe, key, value)
                with self.assertRaisesRegex(ValueError, message):
                    write_library(self, [made_flip_flop(recipe)])

    def test_verilog_reads_what_the_writer_wrote(self):
        print("writer: the flip-flop's Verilog model takes its figures from the written tables")
        recipe = flip_flop_recipe()
        _, path, _ = self.written()
        text = verilog.render(recipe, Library.read(path), "cairn_tspcdff_1", str(path))
        self.assertIn("(posedge CLK => (Q +: D)) = (0.22, 0.18);", text)
        # Setup takes fall 0.08 over rise 0.07, hold takes rise 0.02 over fall -0.01
        self.assertIn("$setuphold(posedge CLK, D, 0.08, 0.02, notifier);", text)
        self.assertIn("$width(posedge CLK, 0.0948, 0, notifier);", text)
        self.assertIn("$width(negedge CLK, 0.1126, 0, notifier);", text)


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

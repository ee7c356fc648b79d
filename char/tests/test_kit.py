"""Kit flip-flop tests: tied pins, no slew sweep, the kit netlist and the committed kit Liberty"""

import concurrent.futures
import pathlib
import re
import shutil
import sys
import tempfile
import types
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "char" / "kit"))

import characterise  # noqa: E402
import deck  # noqa: E402
import liberty_writer  # noqa: E402
import netlist as kit_netlist  # noqa: E402
import ngspice  # noqa: E402
import recipe as recipes  # noqa: E402
import search  # noqa: E402
import tables  # noqa: E402
from libertyfile import Library, LibertyError  # noqa: E402
from scratch import scratch_file  # noqa: E402
from test_writer import KIT_TYPICAL, flip_flop_recipe, made_flip_flop, sta_report  # noqa: E402

VDD = 1.2
KIT_RECIPE = ROOT / "char" / "kit" / "sg13g2_dfrbpq_1.toml"
FLIP_FLOP = ROOT / "char" / "cells" / "cairn_tspcdff_1.toml"
FLIP_FLOP_NETLIST = ROOT / "cells" / "cairn_tspcdff_1.spice"
KIT_LIBERTY = ROOT / "block" / "kit"

# Every storage node of the kit flip-flop may droop 0.48 V, so a quarter is 0.12 V.
DROOP = {(node, level): 0.48 for node in ("net6", "net4", "net5", "net2") for level in (0, 1)}

# A made-up cell with the kit flip-flop's ports and storage nets, for decks that ngspice does not run
CELL = """.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
X0 net6 D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X1 net4 net6 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X2 net5 CLK net4 VSS sg13_lv_nmos w=0.42u l=0.13u
X3 net2 net5 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X4 Q net2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X5 net2 RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
.ends
"""

TIED = """
[[tied]]
pin = "RESET_B"
level = 1
states = ["low_d0_q0", "high_d0_q0"]
"""


def kit_recipe_with(test, old, new):
    text = KIT_RECIPE.read_text()
    test.assertIn(old, text)
    return scratch_file(test, "sg13g2_dfrbpq_1.toml", text.replace(old, new, 1))


class TiedRecipe(unittest.TestCase):
    def test_kit_recipe(self):
        print("recipe: sg13g2_dfrbpq_1 ties RESET_B to 1, reads its capacitance in two states and runs no sweep")
        recipe = recipes.Recipe(KIT_RECIPE)
        self.assertEqual((recipe.kind, recipe.clock, recipe.edge, recipe.inputs), ("flip_flop", "CLK", "rising", ["D", "CLK"]))
        self.assertEqual(recipe.tied, {"RESET_B": 1})
        self.assertEqual([state.name for state in recipe.tied_states["RESET_B"]], ["low_d0_q0", "high_d0_q0"])
        self.assertEqual((recipe.slew_sweep, recipe.sweeps), (False, {}))
        self.assertEqual([node for node, _, _ in recipe.storage], ["net6", "net4", "net5", "net2"])

    def test_cairn_recipes_tie_nothing_and_sweep(self):
        print("recipe: Cairn's flip-flop and latch tie no pin and run the sweep")
        for path in (FLIP_FLOP, ROOT / "char" / "cells" / "cairn_tspclath_1.toml"):
            recipe = recipes.Recipe(path)
            self.assertEqual((recipe.tied, recipe.slew_sweep), ({}, True))

    def test_tied_pin_of_the_function_or_a_supply_fails(self):
        print("recipe: a tied D, Q or VDD")
        for pin in ("D", "Q", "VDD"):
            with self.subTest(pin=pin):
                with self.assertRaisesRegex(recipes.RecipeError, f"tied pin {pin} is a supply or a pin of the function"):
                    recipes.Recipe(kit_recipe_with(self, 'pin = "RESET_B"', f'pin = "{pin}"'))

    def test_tied_level_other_than_0_or_1_fails(self):
        print("recipe: RESET_B tied at 2, and at \"1\"")
        with self.assertRaisesRegex(recipes.RecipeError, "tied pin RESET_B gives RESET_B the level 2"):
            recipes.Recipe(kit_recipe_with(self, "level = 1", "level = 2"))
        with self.assertRaisesRegex(recipes.RecipeError, "level is not a int"):
            recipes.Recipe(kit_recipe_with(self, "level = 1", 'level = "1"'))

    def test_tied_states_missing_or_unknown_fail(self):
        print("recipe: a tied pin with no state, and with a state that the recipe lacks")
        with self.assertRaisesRegex(recipes.RecipeError, "tied pin RESET_B names no state"):
            recipes.Recipe(kit_recipe_with(self, 'states = ["low_d0_q0", "high_d0_q0"]', "states = []"))
        with self.assertRaisesRegex(recipes.RecipeError, "names state low_d0_q9, which the recipe lacks"):
            recipes.Recipe(kit_recipe_with(self, '"high_d0_q0"]', '"low_d0_q9"]'))

    def test_tied_pin_twice_or_garbled_fails(self):
        print("recipe: RESET_B tied twice, and tied given as a table")
        text = KIT_RECIPE.read_text()
        with self.assertRaisesRegex(recipes.RecipeError, "tied pin RESET_B appears twice"):
            recipes.Recipe(scratch_file(self, "twice.toml", text + TIED))
        with self.assertRaisesRegex(recipes.RecipeError, "tied is not a list"):
            garbled = re.sub(r"(?s)\[\[tied\]\].*?\]\n", "", text).replace("sweep = false", "sweep = false\ntied = { RESET_B = 1 }")
            recipes.Recipe(scratch_file(self, "garbled.toml", garbled))

    def test_sweep_false_missing_or_true(self):
        print("recipe: a flip-flop with sweep = false runs no sweep, one with neither walks nor sweep = false, or sweep = true, fails")
        text = FLIP_FLOP.read_text()
        without = text[:text.index("[[sweep]]")]
        recipe = recipes.Recipe(scratch_file(self, "off.toml", "sweep = false\n" + without))
        self.assertEqual((recipe.slew_sweep, recipe.sweeps), (False, {}))
        with self.assertRaisesRegex(recipes.RecipeError, "no sweep"):
            recipes.Recipe(scratch_file(self, "missing.toml", without))
        with self.assertRaisesRegex(recipes.RecipeError, "sweep is not a list"):
            recipes.Recipe(scratch_file(self, "true.toml", "sweep = true\n" + without))


class TiedDeck(unittest.TestCase):
    """Decks of a made-up cell with the kit flip-flop's ports, with ngspice stood in for by a writer of its tables."""

    def bench(self, recipe_path=KIT_RECIPE, netlist_text=CELL):
        folder = pathlib.Path(tempfile.mkdtemp(prefix="cairn_test_"))
        self.addCleanup(shutil.rmtree, folder, ignore_errors=True)
        netlist = folder / "sg13g2_dfrbpq_1.spice"
        netlist.write_text(netlist_text)
        corner = types.SimpleNamespace(name="tt", vdd=VDD, header=lambda: [])
        return deck.Bench(recipes.Recipe(recipe_path), netlist, corner, folder / "work", ngspice.Tally())

    def run_deck(self, bench, copies):
        """Lines of the deck that bench.run writes, with every vector asked for read back as zero."""
        decks = []

        def run(folder, name, lines):
            decks.append(lines)
            folder.mkdir(parents=True, exist_ok=True)
            vectors = next(line for line in lines if line.startswith("wrdata")).split()[2:]
            rows = ["time " + " ".join(vectors)] + [f"{time:g} " + " ".join("0" for _ in vectors) for time in (0.0, 2e-9)]
            (folder / f"{name}.txt").write_text("\n".join(rows) + "\n")
        original = deck.ngspice.run
        deck.ngspice.run = run
        try:
            waves = bench.run("tied", copies)
        finally:
            deck.ngspice.run = original
        return decks[0], waves

    def test_tied_pin_the_cell_lacks_fails(self):
        print("deck: cairn_tspcdff_1 with RESET_B tied, which the cell lacks")
        recipe = scratch_file(self, "cairn_tspcdff_1.toml", FLIP_FLOP.read_text().replace('lef = "lef/cairn_tspcdff_1.lef"\n',
                                                                                           'lef = "lef/cairn_tspcdff_1.lef"\n' + TIED, 1))
        ports = r"has ports \['D', 'CLK', 'Q', 'VDD', 'VSS'\], not \['CLK', 'D', 'Q', 'RESET_B', 'VDD', 'VSS'\]"
        with self.assertRaisesRegex(ngspice.SimulationError, ports):
            self.bench(recipe, FLIP_FLOP_NETLIST.read_text())

    def test_cell_with_reset_b_and_no_tie_fails(self):
        print("deck: a cell with RESET_B and a recipe that leaves it untied")
        recipe = scratch_file(self, "untied.toml", re.sub(r"(?s)\[\[tied\]\].*?\]\n", "", KIT_RECIPE.read_text()))
        with self.assertRaisesRegex(ngspice.SimulationError, "has ports"):
            self.bench(recipe)

    def test_tied_pin_is_wired_to_vdd_and_driven_where_moved(self):
        print("deck: RESET_B is wired to the copy's VDD, and where a copy moves it, driven from 1 and read under its name")
        bench = self.bench()
        state = bench.recipe.states["low_d0_q0"]
        copies = [deck.Copy(state, [("CLK", 0.5e-9, 0.0186e-9)], 1e-15, 1e-9),
                  deck.Copy(state, [("RESET_B", 0.2e-9, 0.06e-9), ("RESET_B", 0.6e-9, 0.06e-9)], 1e-15, 1e-9)]
        lines, waves = self.run_deck(bench, copies)
        self.assertIn("x0 n0_q n0_clk n0_d n0_vdd n0_vdd n0_vss sg13g2_dfrbpq_1", lines)
        self.assertFalse([line for line in lines if line.startswith("v0_reset_b")])
        self.assertIn("x1 n1_q n1_clk n1_d n1_reset_b n1_vdd n1_vss sg13g2_dfrbpq_1", lines)
        self.assertIn("v1_reset_b n1_reset_b 0 pwl(0.000000e+00 1.2 1.500000e-10 1.2 2.500000e-10 0 5.500000e-10 0 6.500000e-10 1.2)", lines)
        self.assertNotIn("RESET_B", waves[0])
        self.assertEqual(waves[1]["RESET_B"], [0.0, 0.0])

    def test_transfer_wires_the_tied_pin_to_vdd(self):
        print("deck: each transfer copy has RESET_B on its VDD")
        bench, decks = self.bench(), []

        def run(folder, name, lines):
            decks.append(lines)
            for index in range(4):
                rows = ["v-sweep value"] + [f"{step * VDD / 4:.6g} {VDD - step * VDD / 4:.6g}" for step in range(5)]
                (folder / f"{name}.{index}.txt").write_text("\n".join(rows) + "\n")
        original = deck.ngspice.run
        deck.ngspice.run = run
        try:
            bench.transfers("transfer")
        finally:
            deck.ngspice.run = original
        instances = [line for line in decks[0] if line.startswith("x")]
        self.assertEqual(len(instances), 4)
        for index, line in enumerate(instances):
            self.assertTrue(line.startswith(f"x{index} n{index}_q n{index}_clk n{index}_d n{index}_vdd n{index}_vdd n{index}_vss "), line)
        self.assertFalse([line for line in decks[0] if "reset_b" in line.lower()])


class TiedCapacitance(unittest.TestCase):
    """The tied pin's capacitance on stand-in waves, each edge a 100 ps current pulse of known charge."""

    def measure(self, charges, moved=None):
        """charges maps a state to the (fall, rise) charge of RESET_B; moved gives volts that net6 ends at while RESET_B is at 0."""
        self.copies = []

        def run(name, copies, **options):
            self.copies = copies
            waves = []
            for copy in copies:
                state = copy.state
                (_, leaving, _), (_, returning, _) = copy.edges
                times = [index * 5e-12 for index in range(int(copy.end / 5e-12) + 2)]
                fall, rise = charges[state.name]

                def current(time):
                    if leaving <= time < leaving + 100e-12:
                        return fall / 100e-12
                    if returning <= time < returning + 100e-12:
                        return -rise / 100e-12
                    return 1e-9
                levels = {**{net: level * VDD for net, level in state.nets.items()}, "Q": state.pins["Q"] * VDD}
                wave = {"time": times, "RESET_B": [current(time) for time in times]}
                for net, volts in levels.items():
                    away = moved if net == "net6" and moved is not None else volts
                    wave[net] = [away if leaving < time < returning else volts for time in times]
                waves.append(wave)
            return waves
        bench = types.SimpleNamespace(recipe=recipes.Recipe(KIT_RECIPE), corner=types.SimpleNamespace(name="tt", vdd=VDD), run=run)
        return tables.Characterisation(bench, DROOP).tied_capacitance("RESET_B", 0.0186e-9)

    def test_copies(self):
        print("tied: RESET_B falls and rises again once in each of low_d0_q0 and high_d0_q0")
        self.measure({"low_d0_q0": (2.4e-15, 2.4e-15), "high_d0_q0": (2.4e-15, 2.4e-15)})
        self.assertEqual([copy.state.name for copy in self.copies], ["low_d0_q0", "high_d0_q0"])
        for copy in self.copies:
            self.assertEqual([(pin, slew) for pin, _, slew in copy.edges], [("RESET_B", 0.0186e-9)] * 2)
            self.assertGreater(copy.edges[1][1] - copy.edges[0][1], 0.6e-9)

    def test_mean_over_states_in_both_orders(self):
        print("tied: fall charges of 2.4 and 4.8 fC and rise charges of 6 and 1.2 fC give 3 and 3 fF, in both orders")
        for first, second in (((2.4e-15, 6e-15), (4.8e-15, 1.2e-15)), ((4.8e-15, 1.2e-15), (2.4e-15, 6e-15))):
            with self.subTest(first=first):
                rise, fall = self.measure({"low_d0_q0": first, "high_d0_q0": second})
                self.assertAlmostEqual(fall, 3e-15, delta=1e-19)
                self.assertAlmostEqual(rise, 3e-15, delta=1e-19)

    def test_node_about_a_quarter_while_the_pin_is_away(self):
        print("tied: net6 0.119 V below 1 while RESET_B is at 0 passes, and 0.121 V below fails (quarter 0.12 V)")
        charges = {"low_d0_q0": (2.4e-15, 2.4e-15), "high_d0_q0": (2.4e-15, 2.4e-15)}
        self.measure(charges, moved=VDD - 0.119)
        with self.assertRaisesRegex(search.JudgementError, "RESET_B at 0 moves the cell out of state low_d0_q0: net6 ends 0.121 V off 1"):
            self.measure(charges, moved=VDD - 0.121)


class NoSweep(unittest.TestCase):
    @staticmethod
    def done(result):
        future = concurrent.futures.Future()
        future.set_result((result, ngspice.Tally()))
        return future

    def test_storage_runs_no_sweep(self):
        print("storage: the kit recipe finds droops and starts at each corner asked and runs no sweep")
        run = characterise.Run(recipes.Recipe(KIT_RECIPE), pathlib.Path("/nonexistent"), pathlib.Path("/nonexistent"), None, 48.9888)
        asked = []

        def task(corner, name, known, job):
            asked.append((corner.name, name))
            stand_in = types.SimpleNamespace(allowed_droop=lambda: DROOP, check_states=lambda: {"low_d0_q0": {}},
                                             sweep=lambda slews: self.fail("no sweep should run"))
            return self.done(job(stand_in))
        run.task = task
        corners = [types.SimpleNamespace(name="tt"), types.SimpleNamespace(name="ss")]
        found = run.storage(corners, [0.0186e-9, 2.5074e-9])
        self.assertEqual(asked, [("tt", "storage"), ("ss", "storage")])
        self.assertEqual(found["tt"], ((DROOP, {"low_d0_q0": {}}), None, {}, {}))

    def test_report_without_sweep(self):
        print("storage: the report gives the droops and says that no sweep ran")
        path = scratch_file(self, "sg13g2_dfrbpq_1.storage.md", "")
        corners = [types.SimpleNamespace(name="tt")]
        characterise.storage_report(path, "sg13g2_dfrbpq_1", {"tt": ((DROOP, {}), None, {}, {})}, corners, 2.5074e-9)
        text = path.read_text()
        self.assertIn("| tt | net6 | 1 | 0.480 | 0.120 |", text)
        self.assertIn("no CLK slew sweep ran", text)
        self.assertIn("of the kit's index: 2.507 ns", text)
        self.assertNotIn("First failure", text)

    def test_gather_takes_the_tied_capacitance(self):
        print("gather: RESET_B's capacitance joins those of D and CLK, and the cell lists RESET_B as tied")
        recipe = recipes.Recipe(KIT_RECIPE)
        run = characterise.Run(recipe, pathlib.Path("/nonexistent"), pathlib.Path("/nonexistent"), None, 48.9888)
        slews = [0.0186e-9]
        arc = {edge: {"starts": [], "delay": [[1e-10]], "transition": [[1e-10]], "energy": [[1e-15]]} for edge in ("rise", "fall")}
        found, stand_in = {}, types.SimpleNamespace(recipe=recipe, corner=types.SimpleNamespace(vdd=VDD))
        for pin, when, state in tables.Characterisation(stand_in).quiet_cases():
            found[pin, when, tables.edge_name(1 - state.pins[pin]), slews[0]] = (2e-15, 1e-15)
        quiet = {pin: self.done({key: value for key, value in found.items() if key[0] == pin}) for pin in ("D", "CLK")}
        cell = run.gather(recipe, slews, slews, [1e-15], slews, self.done({}), self.done({}), {"CLK": [self.done(arc)]}, quiet,
                          self.done({name: 1e-10 for name in recipe.states}), {"RESET_B": self.done((5.1e-15, 5.3e-15))})
        self.assertEqual(cell["tied"], ["RESET_B"])
        self.assertEqual(cell["capacitance"]["RESET_B"], (5.1e-15, 5.3e-15))
        self.assertEqual(sorted(cell["capacitance"]), ["CLK", "D", "RESET_B"])


class KitArea(unittest.TestCase):
    def test_area_of_the_named_macro(self):
        print("cell_area: the SIZE of macro b in a LEF of a and b, and a LEF without macro c")
        path = scratch_file(self, "cells.lef", "MACRO a\n  SIZE 0.96 BY 3.78 ;\nEND a\nMACRO b\n  SIZE 12.96 BY 3.78 ;\nEND b\n")
        self.assertAlmostEqual(characterise.cell_area(path, "b"), 48.9888, places=9)
        self.assertAlmostEqual(characterise.cell_area(path, "a"), 3.6288, places=9)
        with self.assertRaisesRegex(ValueError, "has no macro c"):
            characterise.cell_area(path, "c")


class TiedWriter(unittest.TestCase):
    def written(self):
        cell = made_flip_flop(flip_flop_recipe())
        cell["tied"] = ["RESET_B"]
        cell["capacitance"]["RESET_B"] = (5.1e-15, 5.3e-15)
        path = scratch_file(self, "case.lib", "")
        liberty_writer.write(path, "sg13g2_dfrbpq_1_mos_tt", ngspice.Corner("tt", "tt", 1.2, 25), liberty_writer.KitLibrary(KIT_TYPICAL),
                             [cell], "char/characterise.py", "make kit-lib")
        return path

    def test_tied_pin_has_capacitance_and_no_arcs(self):
        print("writer: RESET_B is an input with its capacitance and no timing, and the header names make kit-lib")
        path = self.written()
        self.assertEqual(path.read_text().splitlines()[0],
                         "/* sg13g2_dfrbpq_1_mos_tt: generated by char/characterise.py. Do not edit; run make kit-lib. */")
        pin = Library.read(path).cell("cairn_tspcdff_1").pin("RESET_B")
        self.assertEqual(pin.direction, "input")
        self.assertAlmostEqual(pin.capacitance, 5.2e-15, delta=1e-21)
        self.assertAlmostEqual(pin.rise_capacitance, 5.1e-15, delta=1e-21)
        self.assertEqual(pin.timings(), [])
        with self.assertRaisesRegex(LibertyError, "has no internal_power groups"):
            pin.internal_powers()

    def test_opensta_reads_the_tied_pin(self):
        print("writer: OpenSTA reads the flip-flop with RESET_B and reports it as an input")
        output = sta_report(self, self.written(), ["cairn_tspcdff_1"])
        self.assertEqual([line for line in output.splitlines() if re.search(r"warning|error", line, re.IGNORECASE)], [])
        self.assertRegex(output, r"RESET_B input")


class KitNetlist(unittest.TestCase):
    """Magic-style extractions of a made-up cell paired with its schematic."""

    SCHEMATIC = """* made-up cell
.subckt cell A Y VDD VSS
MN0 mid A VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP0 mid A VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN1 Y mid VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 Y mid VDD VDD sg13_lv_pmos m=1
+ w=1.12u l=130.00n ng=1
.ends
"""

    EXTRACTED = """* NGSPICE file created from cell.ext - technology: ihp-sg13g2

.subckt cell VDD Y A VSS
X0 Y a_41_17# VDD VDD sg13_lv_pmos ad=0.3p pd=2.9u as=0.3p ps=2.9u w=1.12u l=0.13u
X1 VSS A a_41_17# VSS sg13_lv_nmos ad=60.89999f pd=0.71u as=0.14p ps=1.5u w=0.42u l=0.13u
X2 a_41_17# A VDD VDD sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.84u l=0.13u
X3 Y a_41_17# VSS VSS sg13_lv_nmos ad=0.25p pd=2.1u as=0.25p ps=2.1u w=0.74u l=0.13u
C0 a_41_17# Y 0.11f
C1 Y a_41_17# 0.02f
C2 A VDD 0
C3 a_41_17# VSS 0.3f $ **FLOATING
.ends
"""

    def pair(self, extracted=EXTRACTED, schematic=SCHEMATIC):
        layout = kit_netlist.read(scratch_file(self, "extracted.spice", extracted), "cell")
        drawn = kit_netlist.read(scratch_file(self, "schematic.spice", schematic), "cell")
        return layout, drawn, kit_netlist.match(layout, drawn)

    def test_values(self):
        print("netlist: 0.42u, 420.00n, 60.89999f, 1meg and 5.1149e-16, and a value that is none")
        for text, value in (("0.42u", 0.42e-6), ("420.00n", 420e-9), ("60.89999f", 60.89999e-15), ("1meg", 1e6), ("5.1149e-16", 5.1149e-16)):
            self.assertAlmostEqual(kit_netlist.number(text), value, delta=abs(value) * 1e-12)
        with self.assertRaises(kit_netlist.NetlistError):
            kit_netlist.number("0.42x1")

    def test_nets_take_the_schematic_names(self):
        print("netlist: the extraction's a_41_17# is the schematic's mid")
        _, _, names = self.pair()
        self.assertEqual(names, {"A": "A", "Y": "Y", "VDD": "VDD", "VSS": "VSS", "a_41_17#": "mid"})

    def test_rendered_netlist(self):
        print("netlist: the schematic's port order, pre_layout=0 on each device, one capacitor per pair and none of 0")
        layout, drawn, names = self.pair()
        lines = kit_netlist.render(layout, drawn, names).splitlines()
        self.assertEqual(lines[1], ".subckt cell A Y VDD VSS")
        self.assertEqual(lines[2], "X0 Y mid VDD VDD sg13_lv_pmos ad=0.3p pd=2.9u as=0.3p ps=2.9u w=1.12u l=0.13u pre_layout=0")
        self.assertEqual([line for line in lines if line.startswith("Cw")], ["Cw0 VSS mid 3e-16", "Cw1 Y mid 1.3e-16"])
        self.assertEqual(lines[-1], ".ends cell")

    def test_width_one_nanometre_off_fails(self):
        print("netlist: a PMOS of 841 nm against 840 nm")
        with self.assertRaisesRegex(kit_netlist.NetlistError, "differ about"):
            self.pair(self.EXTRACTED.replace("w=0.84u", "w=0.841u"))

    def test_missing_port_or_device_fails(self):
        print("netlist: an extraction without port A, and one with a device too few")
        with self.assertRaisesRegex(kit_netlist.NetlistError, "has ports"):
            self.pair(self.EXTRACTED.replace(".subckt cell VDD Y A VSS", ".subckt cell VDD Y VSS"))
        with self.assertRaisesRegex(kit_netlist.NetlistError, "has 3 devices"):
            self.pair(re.sub(r"(?m)^X3 .*\n", "", self.EXTRACTED))

    def test_nets_that_cannot_be_told_apart_fail(self):
        print("netlist: two inverters in parallel from A, each to a net of its own, cannot be told apart")
        schematic = ".subckt cell A VDD VSS\nMN0 one A VSS VSS n w=1u l=1u\nMN1 two A VSS VSS n w=1u l=1u\n.ends\n"
        extracted = ".subckt cell A VDD VSS\nX0 a_1# A VSS VSS n w=1u l=1u\nX1 a_2# A VSS VSS n w=1u l=1u\n.ends\n"
        with self.assertRaisesRegex(kit_netlist.NetlistError, "cannot be told apart"):
            self.pair(extracted, schematic)

    def test_garbled_or_missing_netlists_fail(self):
        print("netlist: a resistor, a subcircuit the file lacks, one without .ends, and no file")
        with self.assertRaisesRegex(kit_netlist.NetlistError, "R0 is neither a MOS nor a capacitor"):
            self.pair(self.EXTRACTED.replace("C2 A VDD 0", "R0 A VDD 10"))
        with self.assertRaisesRegex(kit_netlist.NetlistError, "holds 0 subcircuits nocell"):
            kit_netlist.read(scratch_file(self, "x.spice", self.SCHEMATIC), "nocell")
        with self.assertRaisesRegex(kit_netlist.NetlistError, "has no .ends"):
            kit_netlist.read(scratch_file(self, "x.spice", self.SCHEMATIC.replace(".ends", "")), "cell")
        with self.assertRaisesRegex(kit_netlist.NetlistError, "no netlist"):
            kit_netlist.read(ROOT / "nonexistent.spice", "cell")


class CommittedKitLiberty(unittest.TestCase):
    """The Liberty files that make kit-lib wrote, which serve the gcd comparison only."""

    def test_three_corners(self):
        for corner in ("tt", "ss", "ff"):
            with self.subTest(corner=corner):
                path = KIT_LIBERTY / f"sg13g2_dfrbpq_1_mos_{corner}.lib"
                print(f"kit liberty: {path.relative_to(ROOT)} names make kit-lib and declares RESET_B without arcs")
                self.assertTrue(path.exists(), f"no {path}")
                self.assertIn("Do not edit; run make kit-lib.", path.read_text().splitlines()[0])
                library = Library.read(path)
                self.assertEqual((library.name, library.cell_names()), (f"sg13g2_dfrbpq_1_mos_{corner}", ["sg13g2_dfrbpq_1"]))
                cell = library.cell("sg13g2_dfrbpq_1")
                self.assertEqual((cell.kind, cell.flip_flop().edge), ("flip_flop", "rising"))
                self.assertEqual(sorted(pin.name for pin in cell.pins()), ["CLK", "D", "Q", "RESET_B"])
                self.assertGreater(cell.pin("RESET_B").capacitance, 0)
                self.assertEqual(cell.pin("RESET_B").timings(), [])

    def test_opensta_reads_the_typical_file(self):
        print("kit liberty: OpenSTA reads the tt file with no warning")
        output = sta_report(self, KIT_LIBERTY / "sg13g2_dfrbpq_1_mos_tt.lib", ["sg13g2_dfrbpq_1"])
        self.assertEqual([line for line in output.splitlines() if re.search(r"warning|error", line, re.IGNORECASE)], [])

    def test_not_a_library_view(self):
        print("kit liberty: lib/ holds no sg13g2_dfrbpq_1 and sign-off reads nothing of block/kit")
        for path in sorted((ROOT / "lib").glob("*.lib")):
            self.assertNotIn("sg13g2_dfrbpq_1", path.read_text(), path.name)
        self.assertNotIn("block/kit", (ROOT / "signoff" / "cairn.toml").read_text())


if __name__ == "__main__":
    unittest.main()

"""Recipe, walk, run state, slew sweep, corner, flip-flop and deck tests"""

import pathlib
import shutil
import sys
import tempfile
import types
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))

import concurrent.futures  # noqa: E402

import characterise  # noqa: E402
import deck  # noqa: E402
import ngspice  # noqa: E402
import recipe as recipes  # noqa: E402
import search  # noqa: E402
import tables  # noqa: E402
from scratch import scratch_file  # noqa: E402

VDD = 1.2
RECIPE = ROOT / "char" / "cells" / "cairn_tspclath_1.toml"
LOW_RECIPE = ROOT / "char" / "cells" / "cairn_tspclatl_1.toml"
DROOP = {("y", 0): 0.59, ("y", 1): 0.55, ("stage2", 0): 0.58, ("stage2", 1): 0.55}
FLIP_FLOP = ROOT / "char" / "cells" / "cairn_tspcdff_1.toml"
FLIP_FLOP_NETLIST = ROOT / "cells" / "cairn_tspcdff_1.spice"

# Every storage node of the flip-flop may droop 0.56 V, so a quarter is 0.14 V.
FLIP_FLOP_DROOP = {(node, level): 0.56 for node in ("x", "y", "stage3") for level in (0, 1)}


def characterisation(path=RECIPE):
    bench = types.SimpleNamespace(recipe=recipes.Recipe(path), corner=types.SimpleNamespace(vdd=VDD))
    return tables.Characterisation(bench, DROOP)


def characterisation_on(run, path=RECIPE):
    """The high latch's runs on a stand-in bench whose run is given."""
    bench = types.SimpleNamespace(recipe=recipes.Recipe(path), corner=types.SimpleNamespace(name="tt", vdd=VDD), run=run)
    return tables.Characterisation(bench, DROOP)


def flip_flop(path=FLIP_FLOP, run=None):
    """The flip-flop's runs on a stand-in bench, whose run is given where the test simulates."""
    bench = types.SimpleNamespace(recipe=recipes.Recipe(path), corner=types.SimpleNamespace(name="tt", vdd=VDD), run=run)
    return tables.Characterisation(bench, FLIP_FLOP_DROOP)


def flip_flop_with(test, extra):
    """A copy of the flip-flop's recipe with more states after its own, removed when the test ends."""
    return scratch_file(test, "cairn_tspcdff_1.toml", FLIP_FLOP.read_text() + extra)


# A second state with CLK at 0, D at 1 and Q at 0, reached by a walk whose last edge is CLK's
LATE_STATE = """
[[state]]
name = "low_d1_q0_late"
pins = { CLK = 0, D = 1, Q = 0 }
walk = ["CLK=0 D=0", "CLK=1", "D=1", "CLK=0"]
nets = { x = 0, y = 1, stage3 = 1 }
"""


def walk_outline(run, name):
    """Start state, the pin and direction of each edge, and each check's state and whether Q must hold there."""
    copy, checks = run._walk(name, 0.1e-9)
    levels, edges = dict(copy.state.pins), []
    for pin, _, _ in copy.edges:
        levels[pin] = 1 - levels[pin]
        edges.append(f"{pin} {'rises' if levels[pin] else 'falls'}")
    return copy.state.name, edges, [(state.name, holds) for _, _, holds, state in checks]


def walk(q, y, stage2):
    """A walk sampled every 0.1 ns over 2 ns, with hold_a checked over 0 to 1 ns and open_0 over 1 to 2 ns."""
    time = [index * 0.1e-9 for index in range(21)]
    return {"time": time, "Q": [q(t) for t in time], "y": [y(t) for t in time], "stage2": [stage2(t) for t in time]}


class SlewSweep(unittest.TestCase):
    def checks(self, states):
        return [(0.0, 1e-9, True, states["hold_a"]), (1e-9, 2e-9, True, states["open_0"])]

    def test_node_past_the_quarter_while_q_is_right(self):
        print("sweep: stage2 ends 0.16 V high in hold_a while Q stays at 0")
        run = characterisation()
        wave = walk(lambda t: 0.0, lambda t: VDD, lambda t: 0.16 if t > 0.5e-9 else 0.0)
        why = run.walk_failure(wave, self.checks(run.recipe.states))
        self.assertIn("stage2", why)
        self.assertIn("quarter", why)

    def test_q_pulse_at_an_edge_where_q_holds(self):
        print("sweep: Q pulses to 0.2 of VDD at the closing edge while the nodes stay on their rails")
        run = characterisation()
        wave = walk(lambda t: 0.24 if 0.35e-9 < t < 0.45e-9 else 0.0, lambda t: VDD, lambda t: 0.0)
        why = run.walk_failure(wave, self.checks(run.recipe.states))
        self.assertIn("Q moves", why)

    def test_first_failure_is_reported(self):
        print("sweep: a node past the quarter in the first check comes before a Q pulse in the second")
        run = characterisation()
        wave = walk(lambda t: 0.3 if 1.4e-9 < t < 1.6e-9 else 0.0, lambda t: VDD, lambda t: 0.16 if 0.5e-9 < t < 1.05e-9 else 0.0)
        self.assertIn("stage2", run.walk_failure(wave, self.checks(run.recipe.states)))

    def test_lost_level(self):
        print("sweep: stage2 past mid-rail is a lost level")
        run = characterisation()
        wave = walk(lambda t: 0.0, lambda t: VDD, lambda t: 0.7 if t > 0.5e-9 else 0.0)
        self.assertIn("lost", run.walk_failure(wave, self.checks(run.recipe.states)))

    def test_sweep_refines_between_the_last_pass_and_the_first_failure(self):
        print("sweep: walks fail from 1.0 ns on, so five halvings between 0.64 and 1.263 ns give the largest pass")
        run = characterisation()
        run._sweep_at = lambda slews, name: {slew: "Q pulse" if slew >= 1.0e-9 else None for slew in slews}
        limit, failures = run.sweep([0.0186e-9, 0.3294e-9, 0.6408e-9, 1.263e-9, 2.5074e-9])
        self.assertLess(limit, 1.0e-9)
        self.assertGreater(limit, 1.0e-9 - (1.263e-9 - 0.6408e-9) / 2 ** tables.SWEEP_STEPS)
        self.assertEqual(len(failures), 5 + tables.SWEEP_STEPS)

    def test_sweep_failing_at_the_sharpest_slew_is_an_error(self):
        run = characterisation()
        run._sweep_at = lambda slews, name: {slew: "lost" for slew in slews}
        with self.assertRaises(search.JudgementError):
            run.sweep([0.0186e-9, 0.3294e-9])

    def test_clean_walk_passes(self):
        run = characterisation()
        wave = walk(lambda t: 0.0, lambda t: VDD, lambda t: 0.0)
        self.assertIsNone(run.walk_failure(wave, self.checks(run.recipe.states)))


class Walks(unittest.TestCase):
    def test_high_latch_walks(self):
        print("walks: the high latch's walks a, b and c close on CLK falling")
        run = characterisation()
        self.assertEqual(walk_outline(run, "a"), ("open_0", ["CLK falls", "CLK rises"], [("hold_a", True), ("open_0", True)]))
        self.assertEqual(walk_outline(run, "b"), ("open_0", ["CLK falls", "D rises", "CLK rises"],
                                                  [("hold_a", True), ("hold_b", False), ("open_1", False)]))
        self.assertEqual(walk_outline(run, "c"), ("open_1", ["CLK falls", "CLK rises", "CLK falls", "D falls", "CLK rises"],
                                                  [("hold_c", True), ("open_1", True), ("hold_c", True), ("hold_d", False), ("open_0", False)]))

    def test_low_latch_walks(self):
        print("walks: the low latch's walks a, b and c close on CLK rising, with every level turned over")
        run = characterisation(LOW_RECIPE)
        self.assertEqual(walk_outline(run, "a"), ("open_1", ["CLK rises", "CLK falls"], [("hold_a", True), ("open_1", True)]))
        self.assertEqual(walk_outline(run, "b"), ("open_1", ["CLK rises", "D falls", "CLK falls"],
                                                  [("hold_a", True), ("hold_b", False), ("open_0", False)]))
        self.assertEqual(walk_outline(run, "c"), ("open_0", ["CLK rises", "CLK falls", "CLK rises", "D rises", "CLK falls"],
                                                  [("hold_c", True), ("open_0", True), ("hold_c", True), ("hold_d", False), ("open_1", False)]))

    def test_step_of_two_edges_or_none_fails(self):
        print("walks: a step that moves both inputs, and one that moves none")
        for walk in (["hold_a", "open_0"], ["hold_a", "hold_a"]):
            with self.subTest(walk=walk):
                run = characterisation(LOW_RECIPE)
                run.WALKS = {"a": walk}
                with self.assertRaisesRegex(search.JudgementError, "input edges, not one"):
                    run._walk("a", 0.1e-9)


class RunStates(unittest.TestCase):
    """Start and finish states of the runs, mostly of the low latch."""

    def test_quiet_cases(self):
        print("quiet: D moves while CLK is 1, and CLK moves with D equal to Q")
        cases = [(pin, when, state.name) for pin, when, state in characterisation(LOW_RECIPE).quiet_cases()]
        self.assertEqual(cases, [("D", "CLK&!Q", "hold_d"), ("D", "CLK&!Q", "hold_c"), ("CLK", "!D&!Q", "open_0"), ("CLK", "!D&!Q", "hold_c"),
                                 ("D", "CLK&Q", "hold_b"), ("D", "CLK&Q", "hold_a"), ("CLK", "D&Q", "open_1"), ("CLK", "D&Q", "hold_a")])

    def test_high_latch_quiet_whens(self):
        print("quiet: the high latch's D holds while CLK is 0")
        whens = {when for pin, when, _ in characterisation().quiet_cases() if pin == "D"}
        self.assertEqual(whens, {"!CLK&Q", "!CLK&!Q"})

    def test_arc_starts(self):
        print("arcs: D moves Q in the open latch, CLK falling moves it from a holding state")
        run = characterisation(LOW_RECIPE)
        self.assertEqual([run.arc_start("D", level).name for level in (1, 0)], ["open_0", "open_1"])
        self.assertEqual([run.arc_start("CLK", level).name for level in (1, 0)], ["hold_d", "hold_b"])

    def test_setup_and_hold_races(self):
        print("races: D moves about CLK rising, from the open latch")
        run = characterisation(LOW_RECIPE)
        for kind, level, finish in (("setup", 1, "hold_a"), ("setup", 0, "hold_c"), ("hold", 1, "hold_d"), ("hold", 0, "hold_b")):
            with self.subTest(kind=kind, level=level):
                copy, found = run._race(kind, level, 0.1e-9, 0.1e-9, 50e-12)
                self.assertEqual(copy.state.name, f"open_{1 - level}")
                self.assertEqual(copy.state.pins["CLK"], 0)
                self.assertEqual(found.name, finish)

    def test_pulse_is_low(self):
        print("pulse: CLK falls and rises again from a holding state")
        run = characterisation(LOW_RECIPE)
        for level, start, finish in ((1, "hold_d", "hold_a"), (0, "hold_b", "hold_c")):
            with self.subTest(level=level):
                copy, found = run._pulse(level, 0.1e-9, 0.2e-9)
                self.assertEqual((copy.state.name, found.name), (start, finish))
                self.assertEqual(copy.state.pins["CLK"], 1)
                self.assertEqual([pin for pin, _, _ in copy.edges], ["CLK", "CLK"])


class Leakage(unittest.TestCase):
    """The leakage sum of the low latch on stand-in waves, each current into its source as ngspice gives it."""

    # Over the first half of the window every current is ten times its value, and the sum must not see it.
    TIMES = [index * 0.1e-9 for index in range(11)]

    def leakage(self, currents):
        """Leakage of every state with each source's current constant over the second half; keeps the copies."""
        def run(name, copies):
            self.copies = copies
            waves = []
            for _ in copies:
                wave = {"time": self.TIMES}
                for signal, amperes in currents.items():
                    wave[signal] = [amperes * (10 if time < 0.45e-9 else 1) for time in self.TIMES]
                waves.append(wave)
            return waves

        bench = types.SimpleNamespace(recipe=recipes.Recipe(LOW_RECIPE), corner=types.SimpleNamespace(vdd=VDD), run=run)
        return tables.Characterisation(bench, DROOP).leakage()

    @staticmethod
    def currents(supply=0.0, data=0.0, clock=0.0, y=0.0, stage2=0.0):
        return {"VDD": supply, "D": data, "CLK": clock, deck.holding_current("y"): y, deck.holding_current("stage2"): stage2}

    def test_every_storage_node_is_held(self):
        print("leakage: each copy holds y and stage2 at the levels of its state")
        self.leakage(self.currents())
        self.assertEqual([copy.held for copy in self.copies], [("y", "stage2")] * 7)
        self.assertEqual([copy.state.name for copy in self.copies], ["open_0", "open_1", "hold_a", "hold_b", "hold_c", "hold_d", "hold_e"])

    def test_supply_counts_in_every_state(self):
        print("leakage: VDD gives 100 pA, 120 pW in every state")
        found = self.leakage(self.currents(supply=-100e-12))
        for name, watts in found.items():
            with self.subTest(state=name):
                self.assertAlmostEqual(watts, 120e-12, delta=1e-18)

    def test_node_held_at_1_counts(self):
        print("leakage: the source holding y gives 50 pA, 60 pW where y is at 1 (open_0 and hold_c)")
        found = self.leakage(self.currents(y=-50e-12))
        self.assertAlmostEqual(found["hold_c"], 60e-12, delta=1e-18)
        self.assertAlmostEqual(found["open_0"], 60e-12, delta=1e-18)
        self.assertEqual(found["hold_e"], 0.0)

    def test_node_held_at_0_adds_nothing(self):
        print("leakage: the source holding stage2 takes 50 pA, nothing where stage2 is at 0 (hold_c, hold_d, hold_e)")
        found = self.leakage(self.currents(stage2=50e-12))
        for name in ("hold_c", "hold_d", "hold_e"):
            with self.subTest(state=name):
                self.assertEqual(found[name], 0.0)
        self.assertAlmostEqual(found["hold_a"], -60e-12, delta=1e-18)

    def test_input_at_1_counts_and_at_0_does_not(self):
        print("leakage: D gives 10 pA, 12 pW where D is at 1 (hold_d) and nothing where it is at 0 (hold_c)")
        found = self.leakage(self.currents(data=-10e-12))
        self.assertAlmostEqual(found["hold_d"], 12e-12, delta=1e-18)
        self.assertEqual(found["hold_c"], 0.0)

        print("leakage: CLK gives 10 pA, 12 pW where CLK is at 1 (hold_c) and nothing where it is at 0 (open_0)")
        found = self.leakage(self.currents(clock=-10e-12))
        self.assertAlmostEqual(found["hold_c"], 12e-12, delta=1e-18)
        self.assertEqual(found["open_0"], 0.0)

    def test_sum_of_every_source(self):
        print("leakage: in hold_c, VDD 100 pA, CLK 10 pA and y's source 50 pA give 192 pW, and D and stage2 add nothing")
        found = self.leakage(self.currents(supply=-100e-12, clock=-10e-12, data=-20e-12, y=-50e-12, stage2=30e-12))
        self.assertAlmostEqual(found["hold_c"], 192e-12, delta=1e-18)

    def test_storage_node_that_the_copy_lacks_fails(self):
        print("leakage: waves without the current of stage2's source")
        currents = self.currents()
        del currents[deck.holding_current("stage2")]
        with self.assertRaisesRegex(ngspice.SimulationError, "does not hold storage node stage2"):
            self.leakage(currents)

    def test_held_net_that_the_cell_lacks_fails(self):
        print("leakage: a copy that holds stage3, which the cell lacks, fails before ngspice runs")
        lines = [".subckt cairn_tspclatl_1 D CLK Q VDD VSS",
                 "XP1 y CLK stage1_head VDD sg13_lv_pmos w=1.12u l=0.13u",
                 "XN3 stage2 y VSS VSS sg13_lv_nmos w=0.56u l=0.13u",
                 "XP4 output_b stage2 VDD VDD sg13_lv_pmos w=0.96u l=0.13u",
                 "XN5 Q output_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u", ".ends"]
        netlist = scratch_file(self, "cairn_tspclatl_1.spice", "\n".join(lines) + "\n")
        recipe = recipes.Recipe(LOW_RECIPE)
        corner = types.SimpleNamespace(name="tt", vdd=VDD)
        bench = deck.Bench(recipe, netlist, corner, netlist.parent / "work", ngspice.Tally())
        state = recipe.states["hold_c"]
        with self.assertRaisesRegex(ngspice.SimulationError, "holds net stage3, which the cell lacks"):
            bench.run("leakage", [deck.Copy(state, [], 1e-15, 1e-9, held=["y", "stage3"])])
        self.assertFalse((netlist.parent / "work").exists())


class Recipe(unittest.TestCase):
    def write(self, text):
        return scratch_file(self, "cell.toml", text)

    def test_states_are_found_by_pins_and_last_move(self):
        print("recipe: hold_c and hold_e share pins and differ by the last move")
        recipe = recipes.Recipe(RECIPE)
        self.assertEqual(recipe.state(last="CLK", CLK=0, D=1, Q=1).name, "hold_c")
        self.assertEqual(recipe.state(last="D", CLK=0, D=1, Q=1).name, "hold_e")
        with self.assertRaises(recipes.RecipeError):
            recipe.state(CLK=0, D=1, Q=1)

    def test_node_that_the_netlist_lacks_fails(self):
        print("recipe: a storage node that the netlist lacks")
        recipe = recipes.Recipe(RECIPE)
        netlist = ".subckt cairn_tspclath_1 D CLK Q VDD VSS\nX0 Q stage2 VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ends\n"
        with self.assertRaises(recipes.RecipeError):
            recipe.check_nets(netlist)

    def test_walk_that_disagrees_with_the_state_fails(self):
        print("recipe: a state whose walk stores the other level")
        text = RECIPE.read_text().replace('walk = ["CLK=1 D=0", "CLK=0"]', 'walk = ["CLK=1 D=1", "CLK=0"]', 1)
        with self.assertRaises(recipes.RecipeError):
            recipes.Recipe(self.write(text))

    def test_low_latch_enable(self):
        print("recipe: enable !CLK is pin CLK, transparent at 0")
        low, high = recipes.Recipe(LOW_RECIPE), recipes.Recipe(RECIPE)
        self.assertEqual((low.enable, low.active_level, low.holding_level, low.enable_expression), ("CLK", 0, 1, "!CLK"))
        self.assertEqual((high.enable, high.active_level, high.holding_level, high.enable_expression), ("CLK", 1, 0, "CLK"))
        self.assertEqual(low.inputs, ["D", "CLK"])

    def test_garbled_enable_fails(self):
        print("recipe: enables !!CLK, CLK' and ! alone")
        for enable in ("!!CLK", "CLK'", "!"):
            with self.subTest(enable=enable):
                with self.assertRaisesRegex(recipes.RecipeError, "is not a pin name"):
                    recipes.Recipe(self.write(LOW_RECIPE.read_text().replace('enable = "!CLK"', f'enable = "{enable}"')))

    def test_low_latch_states_are_found_by_pins_and_last_move(self):
        print("recipe: the low latch's hold_c and hold_e share pins and differ by the last move")
        recipe = recipes.Recipe(LOW_RECIPE)
        self.assertEqual(recipe.holding_state(0, 0, last="CLK").name, "hold_c")
        self.assertEqual(recipe.holding_state(0, 0, last="D").name, "hold_e")
        self.assertEqual(recipe.open_state(1).name, "open_1")
        with self.assertRaises(recipes.RecipeError):
            recipe.holding_state(0, 0)

    def test_low_latch_walk_with_the_wrong_stored_level_fails(self):
        print("recipe: low latch walks that store the level D had while CLK was 1")
        text = LOW_RECIPE.read_text()
        recipes.Recipe(self.write(text))
        for old, new in (('walk = ["CLK=0 D=1", "CLK=1", "D=0"]', 'walk = ["CLK=0 D=1", "D=0", "CLK=1"]'),
                         ('pins = { CLK = 1, D = 0, Q = 1 }', 'pins = { CLK = 1, D = 0, Q = 0 }')):
            with self.subTest(changed=new):
                changed = text.replace(old, new, 1)
                self.assertNotEqual(changed, text)
                with self.assertRaisesRegex(recipes.RecipeError, "state hold_b walk gives"):
                    recipes.Recipe(self.write(changed))

    def test_bias_at_the_holding_level_fails(self):
        print("recipe: a storage node of the low latch biased with CLK at 1, or with no CLK level")
        text = LOW_RECIPE.read_text()
        for bias, message in (("bias = { CLK = 1, D = 0 }", "not its active level 0"), ("bias = { D = 0 }", "gives no level for CLK")):
            with self.subTest(bias=bias):
                changed = text.replace("bias = { CLK = 0, D = 0 }", bias, 1)
                self.assertNotEqual(changed, text)
                with self.assertRaisesRegex(recipes.RecipeError, message):
                    recipes.Recipe(self.write(changed))

    def test_state_net_that_the_netlist_lacks_fails(self):
        print("recipe: the low latch's netlist with every net, and without output_b, which only the states name")
        recipe = recipes.Recipe(LOW_RECIPE)
        lines = [".subckt cairn_tspclatl_1 D CLK Q VDD VSS",
                 "XP1 y CLK stage1_head VDD sg13_lv_pmos w=1.12u l=0.13u",
                 "XN3 stage2 y VSS VSS sg13_lv_nmos w=0.56u l=0.13u",
                 "XP4 output_b stage2 VDD VDD sg13_lv_pmos w=0.96u l=0.13u",
                 "XN5 Q output_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u", ".ends"]
        recipe.check_nets("\n".join(lines))
        lacking = [line.replace("output_b", "stage3") for line in lines]
        with self.assertRaisesRegex(recipes.RecipeError, "names net output_b, which the netlist lacks"):
            recipe.check_nets("\n".join(lacking))

    def test_missing_and_garbled_recipes_fail(self):
        with self.assertRaises(recipes.RecipeError):
            recipes.Recipe(pathlib.Path(tempfile.mkdtemp()) / "absent.toml")
        with self.assertRaises(recipes.RecipeError):
            recipes.Recipe(self.write("cell = \n"))
        with self.assertRaises(recipes.RecipeError):
            recipes.Recipe(self.write(RECIPE.read_text().replace('kind = "latch"', 'kind = "flop"')))


class Corners(unittest.TestCase):
    def test_corners_come_from_the_specification(self):
        print("corners: mos_tt and mos_ss from the locked specification")
        corners = characterise.spec_corners(ROOT / "signoff" / "cairn.limits.toml")
        chosen = characterise.liberty_corners(["mos_tt", "mos_ss"], corners)
        self.assertEqual([(corner.name, corner.vdd, corner.temperature) for corner in chosen], [("tt", 1.2, 25.0), ("ss", 1.08, 125.0)])
        with self.assertRaises(ValueError):
            characterise.liberty_corners(["mos_nokit"], corners)

    def test_clipped_index(self):
        print("index: clipped at 1.0 and at a point of the index")
        self.assertEqual(characterise.clipped([0.1, 0.5, 1.5, 2.5], 1.0), [0.1, 0.5, 1.0])
        self.assertEqual(characterise.clipped([0.1, 0.5, 1.5, 2.5], 2.5), [0.1, 0.5, 1.5, 2.5])
        self.assertEqual(characterise.three([0.1, 0.5, 1.5, 2.5]), [0.1, 1.5, 2.5])
        self.assertEqual(characterise.three([0.1, 0.5]), [0.1, 0.3, 0.5])
        with self.assertRaises(ValueError):
            characterise.three([0.1])

    def test_indices(self):
        print("indices: setup and hold on the delay tables' slews, CLK's clipped at 0.4754 ns, and pulses on three of the constraint index")
        kit = {"TIMING_DELAY_7x7ds1": ([0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], [0.001, 0.0234, 0.039]),
               "CONSTRAINT_4x4": ([0.0186, 0.51636, 1.263, 2.5074], [0.0186, 0.51636, 1.263, 2.5074])}
        stand_in = types.SimpleNamespace(index=lambda template, axis, scale: [point * scale for point in kit[template][axis]])
        data, clock, loads, pulse = characterise.Run.indices(stand_in, 0.4754e-9)
        self.assertEqual([round(slew * 1e9, 6) for slew in data], kit["TIMING_DELAY_7x7ds1"][0])
        self.assertEqual([round(slew * 1e9, 6) for slew in clock], [0.0186, 0.0966, 0.174, 0.3294, 0.4754])
        self.assertEqual([round(load * 1e12, 6) for load in loads], [0.001, 0.0234, 0.039])
        self.assertEqual([round(slew * 1e9, 6) for slew in pulse], [0.0186, 0.247, 0.4754])

    def test_worst_leakage_of_states_with_the_same_pins(self):
        print("leakage: hold_c and hold_e share CLK&D&Q, the greater is kept, in both orders")
        recipe = recipes.Recipe(RECIPE)
        base = {name: 100e-12 for name in recipe.states}
        for first, second in ((150e-12, 220e-12), (220e-12, 150e-12)):
            found = characterise.leakage_by_when(recipe, {**base, "hold_c": first, "hold_e": second})
            self.assertEqual(found["!CLK&D&Q"], 220e-12)

    def test_capacitance_is_the_mean_at_the_sharpest_slew(self):
        print("capacitance: the mean of two rising states at the sharpest slew, the slower slew left out")
        found = {("D", "a", "rise", 1e-11): (2e-15, 0.0), ("D", "b", "rise", 1e-11): (3e-15, 0.0),
                 ("D", "a", "rise", 1e-10): (9e-15, 0.0), ("D", "a", "fall", 1e-11): (4e-15, 0.0)}
        rise, fall = characterise.pin_capacitance(found, "D")
        self.assertAlmostEqual(rise, 2.5e-15)
        self.assertAlmostEqual(fall, 4e-15)
        del found["D", "a", "fall", 1e-11]
        with self.assertRaises(ValueError):
            characterise.pin_capacitance(found, "D")

    def test_widest_pulse_of_either_level(self):
        print("pulse: the wider of the two levels' pulses, in both orders")
        for pair in ((80e-12, 95e-12), (95e-12, 80e-12)):
            self.assertEqual(search.worst(list(pair), key=lambda width: width), 95e-12)


def ramp_wave(copy, delay, transition, current, step=1e-12):
    """Q moving from the start state's level in a straight ramp delay after the first edge, and VDD giving current for 100 ps."""
    _, centre, _ = copy.edges[0]
    old, full = copy.state.pins["Q"], transition / 0.6
    times = [index * step for index in range(int(copy.end / step) + 2)]
    share = [min(1.0, max(0.0, (time - (centre + delay - full / 2)) / full)) for time in times]
    return {"time": times, "Q": [VDD * (old + (1 - 2 * old) * part) for part in share],
            "VDD": [-current if centre <= time < centre + 100e-12 else 0.0 for time in times], "VSS": [0.0] * len(times)}


class FlipFlopArcs(unittest.TestCase):
    """CLK to Q on stand-in waves: each start state gives its own delay, transition and supply current."""

    LOAD = 1e-15

    def arc(self, shapes, path=None, histories=("sharp",)):
        """The arc on stand-in waves, shapes keyed by start state, or by start state and history where histories are several."""
        def run(name, copies, **options):
            run.options = options
            return [ramp_wave(copy, *shapes[copy.state.name if len(histories) == 1 else (copy.state.name, copy.start["history"])])
                    for copy in copies]
        self.run = flip_flop(path or flip_flop_with(self, LATE_STATE), run)
        self.run.history_starts = lambda name, states, pin, slew, sharpest: {
            (state.name, history): {"history": history} for state in states for history in histories}
        found = self.run.arc("CLK", [0.0186e-9], [self.LOAD], 0.0186e-9)
        self.assertEqual(run.options, {"step": tables.ARC_STEP, "tolerance": tables.TIMED})
        return found

    def energy(self, current):
        return VDD * current * 100e-12 / 2 - self.LOAD * VDD ** 2 / 2

    def test_arc_starts(self):
        print("arcs: Q rises from every state with CLK at 0, D at 1 and Q at 0, and falls from the one with D at 0 and Q at 1")
        run = flip_flop(flip_flop_with(self, LATE_STATE))
        self.assertEqual([state.name for state in run.arc_starts("CLK", 1)], ["low_d1_q0", "low_d1_q0_late"])
        self.assertEqual([state.name for state in run.arc_starts("CLK", 0)], ["low_d0_q1"])
        with self.assertRaisesRegex(search.JudgementError, "does not move Q"):
            run.arc_starts("D", 1)

    def test_slowest_start_state_in_both_orders(self):
        print("arcs: of two rising starts, 60 and 80 ps, the 80 ps one is kept with its own 20 ps transition and energy, in both orders")
        slow, fast = (80e-12, 20e-12, 10e-6), (60e-12, 30e-12, 20e-6)
        for first, second in ((fast, slow), (slow, fast)):
            with self.subTest(first=first[0]):
                found = self.arc({"low_d1_q0": first, "low_d1_q0_late": second, "low_d0_q1": (50e-12, 25e-12, 15e-6)})
                self.assertAlmostEqual(found["rise"]["delay"][0][0], 80e-12, delta=0.5e-12)
                self.assertAlmostEqual(found["rise"]["transition"][0][0], 20e-12, delta=0.5e-12)
                self.assertAlmostEqual(found["rise"]["energy"][0][0], self.energy(10e-6), delta=1e-18)
                self.assertAlmostEqual(found["fall"]["delay"][0][0], 50e-12, delta=0.5e-12)

    def test_slowest_history_in_both_orders(self):
        print("arcs: a start walked with sharp edges gives 90 ps and one walked at the slew 70 ps, and 90 ps is kept, in both orders")
        slow, fast = (90e-12, 20e-12, 10e-6), (70e-12, 30e-12, 20e-6)
        for sharp, at_slew in ((slow, fast), (fast, slow)):
            with self.subTest(sharp=sharp[0]):
                shapes = {("low_d1_q0", "sharp"): sharp, ("low_d1_q0", "slew"): at_slew,
                          ("low_d0_q1", "sharp"): (50e-12, 25e-12, 15e-6), ("low_d0_q1", "slew"): (55e-12, 25e-12, 15e-6)}
                found = self.arc(shapes, flip_flop_with(self, ""), ("sharp", "slew"))
                self.assertAlmostEqual(found["rise"]["delay"][0][0], 90e-12, delta=0.5e-12)
                self.assertAlmostEqual(found["rise"]["transition"][0][0], 20e-12, delta=0.5e-12)
                self.assertAlmostEqual(found["fall"]["delay"][0][0], 55e-12, delta=0.5e-12)

    def test_slowest_of_equal_and_none(self):
        print("arcs: the slowest of (delay, transition, energy) entries in both orders, and of none")
        for edges in ([(6e-11, 3e-11, 1e-15), (8e-11, 2e-11, 2e-15)], [(8e-11, 2e-11, 2e-15), (6e-11, 3e-11, 1e-15)]):
            self.assertEqual(tables.slowest(edges), (8e-11, 2e-11, 2e-15))
        with self.assertRaises(search.JudgementError):
            tables.slowest([])

    def test_flip_flop_without_a_start_state_fails(self):
        print("arcs: a flip-flop with no state of CLK at 0, D at 0 and Q at 1 has no start for Q falling")
        run = flip_flop()
        del run.recipe.states["low_d0_q1"]
        with self.assertRaisesRegex(search.JudgementError, "no state of cairn_tspcdff_1 has CLK inactive, D at 0 and Q at 1"):
            run.arc_starts("CLK", 0)


class Histories(unittest.TestCase):
    """The walks before an arc's edge, on a stand-in bench that ends each walk on its state's levels."""

    def starts(self, run_of, pin, slew, names):
        copies = []

        def run(name, made, **options):
            copies.extend(made)
            waves = []
            for copy in made:
                state = run.states.pop(0)
                final = {**{net: level * VDD for net, level in state.nets.items()}, "Q": state.pins["Q"] * VDD}
                waves.append({"time": [0.0, copy.end], **{net: [volts, volts] for net, volts in final.items()}})
            return waves
        characterised = run_of(run)
        states = [characterised.recipe.states[name] for name in names]
        run.states = [state for state in states for _ in ("sharp", "slew")]
        found = characterised.history_starts("starts", states, pin, slew, 0.0186e-9)
        return found, copies

    def test_flip_flop_clock_edges_at_the_slew(self):
        print("histories: low_d1_q0 is walked with every edge at 0.0186 ns, and again with its CLK edges at 0.4754 ns and D at 0.0186 ns")
        found, copies = self.starts(lambda run: flip_flop(run=run), "CLK", 0.4754e-9, ["low_d1_q0"])
        self.assertEqual(sorted(found), [("low_d1_q0", "sharp"), ("low_d1_q0", "slew")])
        self.assertEqual([[(pin, slew) for pin, _, slew in copy.edges] for copy in copies],
                         [[("CLK", 0.0186e-9), ("CLK", 0.0186e-9), ("D", 0.0186e-9)], [("CLK", 0.4754e-9), ("CLK", 0.4754e-9), ("D", 0.0186e-9)]])

        # Each step starts when the last one's edges have ended and the pause has passed.
        slow = copies[1].edges
        self.assertAlmostEqual(slow[1][1] - slow[0][1], deck.ramp(0.4754e-9) + tables.PAUSE, delta=1e-18)
        self.assertAlmostEqual(slow[2][1] - slow[1][1], deck.ramp(0.4754e-9) / 2 + deck.ramp(0.0186e-9) / 2 + tables.PAUSE, delta=1e-18)
        self.assertAlmostEqual(copies[1].end - slow[2][1], deck.ramp(0.0186e-9) / 2 + tables.PAUSE, delta=1e-18)

    def test_sharpest_slew_or_no_edge_of_the_pin_has_one_history(self):
        print("histories: at the sharpest slew, and for the open latch whose walk moves no pin, the sharp walk alone")
        found, _ = self.starts(lambda run: flip_flop(run=run), "CLK", 0.0186e-9, ["low_d1_q0"])
        self.assertEqual(sorted(found), [("low_d1_q0", "sharp")])
        found, copies = self.starts(lambda run: characterisation_on(run), "D", 0.3294e-9, ["open_0"])
        self.assertEqual((sorted(found), copies[0].edges), ([("open_0", "sharp")], []))

    def test_latch_walk_that_misses_its_state_fails(self):
        print("histories: a walk to hold_d of the high latch that ends with stage2 at 0.7 V")
        def run(name, made, **options):
            state = characterised.recipe.states["hold_d"]
            final = {**{net: level * VDD for net, level in state.nets.items()}, "Q": VDD, "stage2": 0.7}
            return [{"time": [0.0, copy.end], **{net: [volts, volts] for net, volts in final.items()}} for copy in made]
        characterised = characterisation_on(run)
        with self.assertRaisesRegex(search.JudgementError, "state hold_d: its walk ends with stage2 ends 0.500 V off 1"):
            characterised.history_starts("starts", [characterised.recipe.states["hold_d"]], "CLK", 2.5074e-9, 0.0186e-9)


class FlipFlopStates(unittest.TestCase):
    def wave_at(self, copy, changed=None):
        """A wave that ends on the levels of the walk's state; changed replaces some of them."""
        state = self.targets[copy.state.name].pop(0)
        final = {**{net: level * VDD for net, level in state.nets.items()}, "Q": state.pins["Q"] * VDD, **(changed or {})}
        return {"time": [0.0, copy.end], **{net: [volts, volts] for net, volts in final.items()},
                "VDD": [0.0, 0.0], "VSS": [0.0, 0.0], "D": [0.0, 0.0], "CLK": [0.0, 0.0]}

    def check(self, changed=None):
        recipe = recipes.Recipe(FLIP_FLOP)
        self.targets = {}
        for state in recipe.states.values():
            first = dict(word.split("=") for word in state.walk[0].split())
            begin = recipe.state(CLK=0, D=int(first["D"]), Q=int(first["D"]))
            self.targets.setdefault(begin.name, []).append(state)
        self.copies = []

        def run(name, copies, **options):
            self.copies = copies
            return [self.wave_at(copy, changed if index == 4 else None) for index, copy in enumerate(copies)]
        return flip_flop(run=run).check_states()

    def test_walks_start_with_q_at_the_first_sample(self):
        print("states: each walk starts with CLK at 0 and Q at the D that its first rising edge samples")
        starts = self.check()
        self.assertEqual([copy.state.name for copy in self.copies],
                         ["low_d0_q0", "low_d0_q0", "low_d1_q1", "low_d1_q1", "low_d0_q0", "low_d0_q0", "low_d1_q1", "low_d1_q1", "low_d0_q0"])
        edges = [[(pin, slew) for pin, _, slew in copy.edges] for copy in self.copies]
        self.assertEqual(edges[1], [("CLK", tables.QUICK), ("CLK", tables.QUICK), ("D", tables.QUICK)])
        self.assertEqual(starts["high_d0_q0"], {"x": VDD, "y": 0.0, "stage3": VDD, "Q": 0.0})

    def test_node_past_the_quarter_fails(self):
        print("states: x ends 0.15 V below 1 in high_d0_q0, past the quarter of 0.14 V")
        with self.assertRaisesRegex(search.JudgementError, "state high_d0_q0: its walk ends with x ends 0.150 V off 1"):
            self.check({"x": VDD - 0.15})

    def test_walk_starting_with_the_clock_active_fails(self):
        print("states: a walk that starts with CLK at 1 does not start a copy")
        run = flip_flop(run=lambda name, copies, **options: self.fail("no copy should run"))
        run.recipe.states["high_d1_q1"].walk = ["CLK=1 D=1", "CLK=0", "CLK=1"]
        with self.assertRaisesRegex(search.JudgementError, "state high_d1_q1 walk does not start with the clock inactive"):
            run.check_states()


class FlipFlopRuns(unittest.TestCase):
    """Start and finish states of the flip-flop's runs."""

    def test_quiet_cases(self):
        print("quiet: D moves in either clock phase, CLK rises where D equals Q, and CLK falls in every state")
        cases = [(pin, when, state.name) for pin, when, state in flip_flop().quiet_cases()]
        self.assertEqual(cases, [
            ("D", "!CLK&!Q", "low_d0_q0"), ("D", "!CLK&!Q", "low_d1_q0"), ("D", "!CLK&Q", "low_d0_q1"), ("D", "!CLK&Q", "low_d1_q1"),
            ("D", "CLK&!Q", "high_d0_q0"), ("D", "CLK&!Q", "high_d1_q0"), ("D", "CLK&Q", "high_d0_q1"), ("D", "CLK&Q", "high_d1_q1"),
            ("CLK", "!D&!Q", "low_d0_q0"), ("CLK", "!D&!Q", "high_d0_q0"), ("CLK", "D&!Q", "high_d1_q0"),
            ("CLK", "D&Q", "low_d1_q1"), ("CLK", "D&Q", "high_d1_q1"), ("CLK", "!D&Q", "high_d0_q1")])

    def test_quiet_case_without_a_state_fails(self):
        print("quiet: a flip-flop with no state of CLK at 1, D at 1 and Q at 1 has no start for D falling while CLK is 1")
        run = flip_flop()
        del run.recipe.states["high_d1_q1"]
        with self.assertRaisesRegex(search.JudgementError, "no state of cairn_tspcdff_1 has CLK at 1, D at 1 and Q at 1"):
            run.quiet_cases()

    def test_quiet_cases_of_a_falling_edge(self):
        print("quiet: on a falling-edge flip-flop CLK falls where D equals Q and rises in every state")
        text = FLIP_FLOP.read_text()
        for old, new in (("CLK=0", "CLK=@"), ("CLK=1", "CLK=0"), ("CLK=@", "CLK=1"), ("CLK = 0", "CLK = @"), ("CLK = 1", "CLK = 0"),
                         ("CLK = @", "CLK = 1"), ('edge = "rising"', 'edge = "falling"')):
            text = text.replace(old, new)
        run = flip_flop(scratch_file(self, "cell.toml", text))
        clock = [(when, state.pins["CLK"]) for pin, when, state in run.quiet_cases() if pin == "CLK"]
        self.assertEqual(clock, [("!D&!Q", 1), ("!D&!Q", 0), ("D&!Q", 0), ("D&Q", 1), ("D&Q", 0), ("!D&Q", 0)])

    def test_setup_and_hold_races(self):
        print("races: setup writes the new level over the other, hold keeps the level sampled while D moves after CLK rises")
        run = flip_flop()
        for kind, level, start, finish in (("setup", 1, "low_d0_q0", "high_d1_q1"), ("setup", 0, "low_d1_q1", "high_d0_q0"),
                                           ("hold", 1, "low_d0_q1", "high_d1_q0"), ("hold", 0, "low_d1_q0", "high_d0_q1")):
            with self.subTest(kind=kind, level=level):
                copy, found = run._race(kind, level, 0.1e-9, 0.1e-9, 50e-12)
                self.assertEqual((copy.state.name, found.name), (start, finish))
                data, clock = sorted(copy.edges, key=lambda edge: edge[0] != "D")
                self.assertEqual((data[0], clock[0]), ("D", "CLK"))
                self.assertAlmostEqual(data[1] - clock[1], -50e-12 if kind == "setup" else 50e-12, delta=1e-18)

    def setup_verdict(self, level, stage3):
        """The verdict of one setup trial whose copy ends with stage3 at the volts given and every other net on its rail."""
        def run(name, copies, **options):
            finish = run.finish
            final = {**{net: volts * VDD for net, volts in finish.nets.items()}, "Q": finish.pins["Q"] * VDD, "stage3": stage3}
            return [{"time": [0.0, copies[0].end], **{net: [volts, volts] for net, volts in final.items()}}]
        trial = flip_flop(run=run)
        made = trial._race("setup", level, 0.1e-9, 0.1e-9, 80e-12)
        run.finish = made[1]
        return trial._evaluate("setup", [made])[0]

    def test_setup_trial_about_a_quarter_on_stage3(self):
        print("races: a setup trial passes with stage3 0.139 V off its rail and fails at 0.141 V (quarter 0.14 V), for either level")
        self.assertTrue(self.setup_verdict(1, 0.139))
        self.assertFalse(self.setup_verdict(1, 0.141))
        self.assertTrue(self.setup_verdict(0, VDD - 0.139))
        self.assertFalse(self.setup_verdict(0, VDD - 0.141))

    def test_each_trial_is_judged_at_its_own_end(self):
        print("races: a copy whose stage3 is 0.2 V off its rail at its own end fails, though it is back on the rail when a "
              "slower copy of its deck ends, in either order")
        def run(name, copies, **options):
            end = max(copy.end for copy in copies)
            waves = []
            for copy, finish in zip(copies, run.finishes):
                final = {**{net: volts * VDD for net, volts in finish.nets.items()}, "Q": finish.pins["Q"] * VDD}
                wave = {"time": [0.0, copy.end, end], **{net: [volts] * 3 for net, volts in final.items()}}
                if copy is run.late:
                    wave["stage3"] = [VDD, VDD - 0.2, VDD]
                waves.append(wave)
            return waves
        trial = flip_flop(run=run)
        quick = trial._race("setup", 0, 0.0186e-9, 0.0186e-9, 80e-12)
        slow = trial._race("setup", 0, 2.5074e-9, 0.0186e-9, 80e-12)
        self.assertLess(quick[0].end, slow[0].end)
        for made in ([quick, slow], [slow, quick]):
            with self.subTest(first=made[0] is quick):
                run.finishes, run.late = [finish for _, finish in made], quick[0]
                verdicts = dict(zip(("quick", "slow") if made[0] is quick else ("slow", "quick"), trial._evaluate("setup", made)))
                self.assertEqual(verdicts, {"quick": False, "slow": True})

    def test_setup_and_hold_trials_step_finely(self):
        print("races: setup and hold trials run with a maximum step of 10 ps, and each gives what failed first")
        def run(name, copies, **options):
            run.options = options
            finish = run.finish
            final = {**{net: volts * VDD for net, volts in finish.nets.items()}, "Q": 0.5 * VDD}
            return [{"time": [0.0, copies[0].end], **{net: [volts, volts] for net, volts in final.items()}}]
        trial = flip_flop(run=run)
        run.finish = trial._race("hold", 1, 0.1e-9, 0.1e-9, 50e-12)[1]
        (verdict,) = trial.constraint_trials([("hold", 1, 0.1e-9, 0.1e-9, 50e-12)])
        self.assertEqual(run.options, {"step": 10e-12})
        self.assertEqual(verdict[0], False)
        self.assertIn("Q ends at 0.600 V", verdict[1])

    def test_pulses(self):
        print("pulse: a high pulse writes from CLK at 0, and a low pulse precharges and samples again from CLK at 1")
        run = flip_flop()
        for pulse, level, start, finish in ((1, 1, "low_d1_q0", "low_d1_q1"), (1, 0, "low_d0_q1", "low_d0_q0"),
                                            (0, 1, "high_d1_q0", "high_d1_q1"), (0, 0, "high_d0_q1", "high_d0_q0")):
            with self.subTest(pulse=pulse, level=level):
                copy, found = run._flip_flop_pulse(pulse, level, 0.1e-9, 0.2e-9)
                self.assertEqual((copy.state.name, found.name), (start, finish))
                self.assertEqual([pin for pin, _, _ in copy.edges], ["CLK", "CLK"])
                self.assertAlmostEqual(copy.edges[1][1] - copy.edges[0][1], 0.2e-9, delta=1e-18)

    def test_pulse_widths_take_the_wider_level(self):
        print("pulse: each phase keeps the wider of its two levels' least pulses, 90 or 120 ps high and 150 or 70 ps low, in both orders")
        for high, low in (((90e-12, 120e-12), (150e-12, 70e-12)), ((120e-12, 90e-12), (70e-12, 150e-12))):
            with self.subTest(high=high):
                least = {(1, 0): high[0], (1, 1): high[1], (0, 0): low[0], (0, 1): low[1]}
                run = flip_flop()

                def evaluate(name, made):
                    return [copy.edges[1][1] - copy.edges[0][1] >= least[1 - copy.state.pins["CLK"], finish.pins["D"]]
                            for copy, finish in made]
                run._evaluate = evaluate
                found = run.pulse_widths([0.0186e-9, 0.03e-9])
                self.assertEqual(sorted(found), ["high", "low"])
                for phase, wanted in (("high", 120e-12), ("low", 150e-12)):
                    for width in found[phase]:
                        self.assertGreaterEqual(width, wanted)
                        self.assertLess(width - wanted, tables.RESOLUTION)


class Midpoints(unittest.TestCase):
    """Constraint tables tried halfway between their slews, on stand-in trials whose need is given at each point."""

    DATA, CLOCK = [0.0, 2e-10], [0.0, 2e-10, 4e-10]

    def test_points_of_a_two_by_three_table(self):
        print("midpoints: a 2 by 3 table has 9, each read from the two or four entries about it")
        points = dict(tables.Characterisation.midpoints(2, 3))
        self.assertEqual(len(points), 9)
        self.assertEqual(points[1, 0], [(0, 0), (1, 0)])
        self.assertEqual(points[0, 3], [(0, 1), (0, 2)])
        self.assertEqual(points[1, 3], [(0, 1), (0, 2), (1, 1), (1, 2)])
        self.assertNotIn((0, 2), points)

    def cover(self, needs):
        """The table of one key after _cover, with needs {(data slew, clock slew): seconds} and every other point passing."""
        run = flip_flop()
        options = []

        def race(kind, level, data_slew, clock_slew, value):
            return types.SimpleNamespace(point=(round(data_slew * 1e12), round(clock_slew * 1e12)), value=value), None

        def evaluate(name, made, **given):
            options.append(given)
            return [copy.value >= needs.get(copy.point, -1.0) for copy, _ in made]

        run._race, run._evaluate = race, evaluate
        found = {("setup", 1): [[100e-12, 100e-12, 100e-12], [100e-12, 100e-12, 100e-12]]}
        short = run._cover(found, self.DATA, self.CLOCK)
        self.assertEqual({tuple(sorted(given.items())) for given in options}, {(("step", tables.TRIAL_STEP),)})
        return short, found["setup", 1]

    def test_shared_entry_takes_the_greater_shortfall_in_both_orders(self):
        print("midpoints: two points short by 10 and 20 ps share the first entry, which rises by the greater, in both orders")
        for between_rows, between_columns in ((110e-12, 120e-12), (120e-12, 110e-12)):
            with self.subTest(between_rows=between_rows):
                short, table = self.cover({(100, 0): between_rows, (0, 100): between_columns})
                self.assertEqual(short, 2)
                rises = [[entry - 100e-12 for entry in row] for row in table]
                for (row, column), wanted in (((0, 0), 20e-12), ((1, 0), between_rows - 100e-12), ((0, 1), between_columns - 100e-12)):
                    self.assertGreaterEqual(rises[row][column], wanted - 1e-18)
                    self.assertLess(rises[row][column], wanted + tables.RESOLUTION)
                self.assertEqual([rises[0][2], rises[1][1], rises[1][2]], [0.0, 0.0, 0.0])

    def test_point_just_within_and_just_past_its_allowance(self):
        print("midpoints: a centre that reads 100 ps and needs 105 ps raises nothing, and one that needs 1 fs more raises its four "
              "entries by what it needs")
        short, table = self.cover({(100, 300): 105e-12})
        self.assertEqual((short, table), (0, [[100e-12] * 3] * 2))
        short, table = self.cover({(100, 300): 105e-12 + 1e-15})
        self.assertEqual(short, 1)
        for row, column in ((0, 1), (0, 2), (1, 1), (1, 2)):
            self.assertGreaterEqual(table[row][column], 105e-12 + 1e-15)
            self.assertLess(table[row][column], 105e-12 + 1e-15 + tables.RESOLUTION)
        self.assertEqual([table[0][0], table[1][0]], [100e-12, 100e-12])

    def test_allowance_either_side_of_40_ps(self):
        print("allowance: 2 ps up to 40 ps, and 5% beyond, of either sign")
        self.assertAlmostEqual(tables.allowance(39e-12), 2e-12, delta=1e-18)
        self.assertAlmostEqual(tables.allowance(40e-12), 2e-12, delta=1e-18)
        self.assertAlmostEqual(tables.allowance(41e-12), 2.05e-12, delta=1e-18)
        self.assertAlmostEqual(tables.allowance(-41e-12), 2.05e-12, delta=1e-18)


class FlipFlopSweep(unittest.TestCase):
    def test_walks(self):
        print("sweep: Q holds at both CLK edges while storing, and at CLK falling after D has moved")
        run = flip_flop()
        # Each copy first walks to the walk's first state from the state with Q at the first D sampled.
        self.assertEqual(walk_outline(run, "storing_0"), ("low_d0_q0", ["CLK rises", "CLK falls"] * 2, [("high_d0_q0", True), ("low_d0_q0", True)]))
        self.assertEqual(walk_outline(run, "storing_1"), ("low_d1_q1", ["CLK rises", "CLK falls"] * 2, [("high_d1_q1", True), ("low_d1_q1", True)]))
        self.assertEqual(walk_outline(run, "d_falls_after_1"), ("low_d0_q0", ["CLK rises", "CLK falls", "D rises", "CLK rises", "D falls", "CLK falls"],
                                                                [("high_d1_q1", False), ("high_d0_q1", False), ("low_d0_q1", True)]))
        self.assertEqual(walk_outline(run, "d_rises_after_0"), ("low_d1_q1", ["CLK rises", "CLK falls", "D falls", "CLK rises", "D rises", "CLK falls"],
                                                                [("high_d0_q0", False), ("high_d1_q0", False), ("low_d1_q0", True)]))
        self.assertEqual(run.walk_names(), ["d_falls_after_1", "d_rises_after_0", "storing_0", "storing_1"])

    def test_walk_starts_through_clock_edges_of_its_slew(self):
        print("sweep: at 0.4754 ns the storing-0 copy reaches low_d0_q0 through CLK edges of 0.4754 ns, and only the walk's own edges are judged")
        copy, checks = flip_flop()._walk("storing_0", 0.4754e-9)
        self.assertEqual([slew for _, _, slew in copy.edges], [0.4754e-9] * 4)
        self.assertIsNone(copy.start)
        self.assertEqual(len(checks), 2)
        self.assertGreater(checks[0][0], copy.edges[1][1] + deck.ramp(0.4754e-9) / 2)
        self.assertAlmostEqual(checks[0][0], copy.edges[2][1] - deck.ramp(0.4754e-9) / 2, delta=1e-18)
        copy, _ = flip_flop()._walk("d_rises_after_0", 0.4754e-9)
        self.assertEqual([(pin, slew) for pin, _, slew in copy.edges][:3], [("CLK", 0.4754e-9), ("CLK", 0.4754e-9), ("D", tables.QUICK)])

    def storing_zero(self, pulse):
        """The storing-0 walk over 0 to 1 ns (CLK rising) and 1 to 2 ns (CLK falling), Q pulsing at 0.4 ns, every node on its rail."""
        run = flip_flop()
        states = run.recipe.states
        checks = [(0.0, 1e-9, True, states["high_d0_q0"]), (1e-9, 2e-9, True, states["low_d0_q0"])]
        time = [index * 0.1e-9 for index in range(21)]
        wave = {"time": time, "Q": [pulse * VDD if index == 4 else 0.0 for index in range(21)],
                "x": [VDD] * 21, "y": [0.0 if index <= 10 else VDD for index in range(21)], "stage3": [VDD] * 21}
        return run, wave, checks

    def test_q_pulse_just_past_the_limit_fails(self):
        print("sweep: storing 0, Q pulses to 0.11 of VDD at CLK rising while x, y and stage3 hold")
        run, wave, checks = self.storing_zero(0.11)
        self.assertEqual(run.walk_failure(wave, checks), "Q moves 0.11 of VDD at an edge where it must hold (high_d0_q0)")

    def test_q_pulse_just_inside_the_limit_passes(self):
        print("sweep: storing 0, Q pulses to 0.09 of VDD at CLK rising while x, y and stage3 hold")
        run, wave, checks = self.storing_zero(0.09)
        self.assertIsNone(run.walk_failure(wave, checks))
        self.assertAlmostEqual(run.q_excursion(wave, checks), 0.09)

    def test_node_past_the_quarter_after_the_falling_edge_fails(self):
        print("sweep: storing 0, stage3 ends 0.15 V low after CLK falls while Q stays at 0")
        run, wave, checks = self.storing_zero(0.0)
        wave["stage3"] = [VDD if index <= 10 else VDD - 0.15 for index in range(21)]
        self.assertIn("stage3 ends 0.150 V off 1", run.walk_failure(wave, checks))

    def test_greatest_excursion_in_both_orders(self):
        print("sweep: Q's excursion is the greater of 0.05 and 0.08 of VDD at two holding edges, in both orders")
        for first, second in ((0.05, 0.08), (0.08, 0.05)):
            run, wave, checks = self.storing_zero(first)
            wave["Q"][14] = second * VDD
            self.assertAlmostEqual(run.q_excursion(wave, checks), 0.08)

    def test_walk_without_a_holding_edge_fails(self):
        print("sweep: an excursion asked of a walk with no edge where Q must hold")
        run, wave, checks = self.storing_zero(0.0)
        with self.assertRaises(search.JudgementError):
            run.q_excursion(wave, [(begin, end, False, state) for begin, end, _, state in checks])

    def test_sweep_keeps_excursions_by_slew_and_walk(self):
        print("sweep: waves in which Q never moves lose the 1 written in d_falls_after_1, each walk's excursion is kept, "
              "a slew not swept is run alone, and every run steps at most 5 ps")
        copies = []

        def run(name, made, **options):
            copies.append((name, len(made)))
            self.assertEqual(options, {"step": tables.SWEEP_STEP})
            waves = []
            for copy in made:
                time = [0.0, copy.end / 2, copy.end]
                final = {**{net: level * VDD for net, level in copy.state.nets.items()}, "Q": copy.state.pins["Q"] * VDD}
                waves.append({"time": time, **{net: [volts] * 3 for net, volts in final.items()}})
            return waves
        characterisation = flip_flop(run=run)
        failures = characterisation._sweep_at([0.0186e-9], "sweep")
        self.assertEqual(failures, {0.0186e-9: "the stored level is lost in high_d1_q1"})
        self.assertEqual(sorted(characterisation.excursions[0.0186e-9]), ["d_falls_after_1", "d_rises_after_0", "storing_0", "storing_1"])
        self.assertEqual(copies, [("sweep_0", 4)])
        characterisation.excursions[0.0186e-9]["storing_0"] = 0.07
        self.assertEqual(characterisation.excursion("storing_0", 0.0186e-9), 0.07)
        self.assertEqual(characterisation.excursion("storing_0", 0.5e-9), 0.0)
        self.assertEqual(copies[-1], ("excursion_storing_0", 1))


class FlipFlopCell(unittest.TestCase):
    """The cell dict that gather hands to the writer, and the storage report."""

    @staticmethod
    def done(result):
        future = concurrent.futures.Future()
        future.set_result((result, ngspice.Tally()))
        return future

    def test_gather(self):
        print("gather: only CLK has an arc, the pulse widths are high and low, and CLK's quiet when D&!Q has only a falling edge")
        recipe = recipes.Recipe(FLIP_FLOP)
        run = characterise.Run(recipe, FLIP_FLOP_NETLIST, pathlib.Path("/nonexistent"), None, 36.2880)
        slews, loads = [0.0186e-9, 0.0966e-9], [1e-15, 5e-15]
        table = [[1e-10, 2e-10], [3e-10, 4e-10]]
        arc = {edge: {"starts": [], "delay": [row], "transition": [row], "energy": [row]} for edge in ("rise", "fall") for row in table[:1]}
        found = {}
        for pin, when, state in flip_flop().quiet_cases():
            for slew in slews:
                found[pin, when, tables.edge_name(1 - state.pins[pin]), slew] = (2e-15, 1e-15)
        pulse = {"high": [8e-11, 9e-11], "low": [1e-10, 1.1e-10]}
        constraints = {(kind, level): table for kind in ("setup", "hold") for level in (1, 0)}
        cell = run.gather(recipe, slews, slews, loads, slews, self.done(constraints), self.done(pulse),
                                      {"CLK": [self.done(arc), self.done(arc)]},
                                      {pin: self.done({key: value for key, value in found.items() if key[0] == pin}) for pin in ("D", "CLK")},
                                      self.done({name: 1e-10 for name in recipe.states}))
        self.assertEqual(sorted(cell["arcs"]), ["CLK"])
        self.assertEqual(sorted(cell["arcs"]["CLK"]["rise"]), ["delay", "energy", "transition"])
        self.assertEqual(cell["arcs"]["CLK"]["rise"]["delay"], [table[0], table[0]])
        self.assertEqual(cell["pulse"], pulse)
        self.assertEqual(cell["constraints"], constraints)
        self.assertEqual(sorted(cell["quiet"]["D"]), ["!CLK&!Q", "!CLK&Q", "CLK&!Q", "CLK&Q"])
        self.assertEqual(cell["quiet"]["CLK"]["D&!Q"], {"fall": [1e-15, 1e-15]})
        self.assertEqual(sorted(cell["quiet"]["CLK"]["D&Q"]), ["fall", "rise"])
        self.assertEqual(cell["capacitance"]["CLK"], (2e-15, 2e-15))
        self.assertEqual(len(cell["leakage"]), 8)

    def test_worst_leakage_of_the_two_states_with_the_same_pins(self):
        print("leakage: high_d0_q0 and high_d0_q0_pulsed share CLK&!D&!Q, the greater is kept, in both orders")
        recipe = recipes.Recipe(FLIP_FLOP)
        base = {name: 100e-12 for name in recipe.states}
        for first, second in ((150e-12, 220e-12), (220e-12, 150e-12)):
            found = characterise.leakage_by_when(recipe, {**base, "high_d0_q0": first, "high_d0_q0_pulsed": second})
            self.assertEqual(found["CLK&!D&!Q"], 220e-12)

    def storage(self):
        droop = {("x", 0): 0.5, ("x", 1): 0.6}
        excursions = {0.0186e-9: {"storing_0": 0.031}, 0.5e-9: {"storing_0": 0.052}}
        return {"tt": ((droop, {}), 0.5e-9, {0.0186e-9: None, 0.5e-9: None, 1.0e-9: "Q moves 0.12 of VDD at an edge where it must hold"},
                       excursions),
                "ss": ((droop, {}), 1.0e-9, {0.0186e-9: None, 1.0e-9: None}, {1.0e-9: {"storing_0": 0.04}, 0.0186e-9: {"storing_0": 0.027}})}

    def test_storing_zero_excursions(self):
        print("storage: the storing-0 excursion at tt comes from its sweep, and ss, which did not sweep 0.5 ns, runs once; "
              "each corner's sharpest slew is found with its slews in either order")
        recipe = recipes.Recipe(FLIP_FLOP)
        run = characterise.Run(recipe, FLIP_FLOP_NETLIST, pathlib.Path("/nonexistent"), None, 36.2880)
        asked = []

        def task(corner, name, known, job):
            asked.append((corner.name, name))
            return self.done(job(types.SimpleNamespace(excursion=lambda walk, slew: (walk, slew))))
        run.task = task
        corners = [types.SimpleNamespace(name="tt"), types.SimpleNamespace(name="ss")]
        found = run.storing_zero(corners, self.storage(), 0.5e-9)
        self.assertEqual(found, {"tt": (0.031, 0.052), "ss": (0.027, ("storing_0", 0.5e-9))})
        self.assertEqual(asked, [("ss", "excursion")])

    def test_report(self):
        print("storage: the report gives the first failure at tt and the storing-0 excursions at 0.0186 and 0.5 ns")
        path = scratch_file(self, "cairn_tspcdff_1.storage.md", "")
        corners = [types.SimpleNamespace(name="tt"), types.SimpleNamespace(name="ss")]
        characterise.storage_report(path, "cairn_tspcdff_1", self.storage(), corners, 0.5e-9, {"tt": (0.031, 0.052), "ss": (0.027, 0.033)})
        text = path.read_text()
        self.assertIn("| tt | 0.5 | 1 ns: Q moves 0.12 of VDD at an edge where it must hold |", text)
        self.assertIn("| Corner | At 0.0186 ns (share of VDD) | At 0.5 ns (share of VDD) |", text)
        self.assertIn("| tt | 0.031 | 0.052 |", text)
        self.assertIn("| ss | 0.027 | 0.033 |", text)
        characterise.storage_report(path, "cairn_tspclath_1", self.storage(), corners, 0.5e-9)
        self.assertNotIn("storing-0", path.read_text())


class FlipFlopDeck(unittest.TestCase):
    """Decks of the flip-flop's schematic, with ngspice stood in for by a writer of its tables."""

    def bench(self):
        recipe = recipes.Recipe(FLIP_FLOP)
        folder = pathlib.Path(tempfile.mkdtemp(prefix="cairn_test_"))
        self.addCleanup(shutil.rmtree, folder, ignore_errors=True)
        corner = types.SimpleNamespace(name="tt", vdd=VDD, header=lambda: [])
        return deck.Bench(recipe, FLIP_FLOP_NETLIST, corner, folder, ngspice.Tally())

    def test_nets_are_spelled_as_the_recipe_spells_them(self):
        print("deck: the schematic's X and Y are the recipe's x and y")
        bench = self.bench()
        self.assertEqual(bench.nets, ["stage1_head", "stage2_foot", "stage3", "stage3_foot", "x", "y"])

    def test_transfer_of_a_reader_that_is_a_pin(self):
        print("deck: stage3's transfer reads Q at the copy's pin, x's and y's read the next storage node, and each reader starts high")
        bench, decks = self.bench(), []

        def run(folder, name, lines):
            decks.append(lines)
            for index in range(3):
                rows = ["v-sweep value"] + [f"{step * VDD / 4:.6g} {VDD - step * VDD / 4:.6g}" for step in range(5)]
                (folder / f"{name}.{index}.txt").write_text("\n".join(rows) + "\n")
        original = deck.ngspice.run
        deck.ngspice.run = run
        try:
            found = bench.transfers("transfer")
        finally:
            deck.ngspice.run = original
        lines = decks[0]
        self.assertIn("wrdata transfer.2.txt v(n2_q)", lines)
        self.assertIn("wrdata transfer.0.txt v(n0_free_y)", lines)
        self.assertIn("wrdata transfer.1.txt v(n1_free_stage3)", lines)
        self.assertEqual([line for line in lines if line.startswith(".nodeset")],
                         [".nodeset v(n0_free_y)=1.2", ".nodeset v(n1_free_stage3)=1.2", ".nodeset v(n2_q)=1.2"])
        self.assertEqual(sorted(found), ["stage3", "x", "y"])

    def test_transfer_that_leaves_no_table_fails(self):
        print("deck: a transfer run that writes no table")
        bench = self.bench()
        original = deck.ngspice.run
        deck.ngspice.run = lambda folder, name, lines: None
        try:
            with self.assertRaisesRegex(ngspice.SimulationError, "the transfer of x left no table"):
                bench.transfers("transfer")
        finally:
            deck.ngspice.run = original


if __name__ == "__main__":
    unittest.main()

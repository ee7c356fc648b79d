"""Recipe, walk, run state, slew sweep and corner tests"""

import pathlib
import sys
import tempfile
import types
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))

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


def characterisation(path=RECIPE):
    bench = types.SimpleNamespace(recipe=recipes.Recipe(path), corner=types.SimpleNamespace(vdd=VDD))
    return tables.Characterisation(bench, DROOP)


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


if __name__ == "__main__":
    unittest.main()

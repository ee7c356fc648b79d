"""Flip-flop recipe tests"""

import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))

import recipe as recipes  # noqa: E402
from scratch import scratch_file  # noqa: E402

FLIP_FLOP = ROOT / "char" / "cells" / "cairn_tspcdff_1.toml"
LATCH = ROOT / "char" / "cells" / "cairn_tspclath_1.toml"


def falling(text):
    """The flip-flop's recipe with every clock level turned over, clocked on the falling edge."""
    for old, new in (("CLK=0", "CLK=@"), ("CLK=1", "CLK=0"), ("CLK=@", "CLK=1"),
                     ("CLK = 0", "CLK = @"), ("CLK = 1", "CLK = 0"), ("CLK = @", "CLK = 1")):
        text = text.replace(old, new)
    return text.replace('edge = "rising"', 'edge = "falling"')


class FlipFlop(unittest.TestCase):
    def load(self, text):
        return recipes.Recipe(scratch_file(self, "cell.toml", text))

    def changed(self, old, new):
        text = FLIP_FLOP.read_text()
        self.assertIn(old, text)
        return text.replace(old, new, 1)

    def test_rising_edge(self):
        print("recipe: cairn_tspcdff_1 is a flip-flop on CLK rising, clocked_on CLK, with inputs D and CLK")
        recipe = recipes.Recipe(FLIP_FLOP)
        self.assertEqual((recipe.kind, recipe.clock, recipe.edge, recipe.clock_expression), ("flip_flop", "CLK", "rising", "CLK"))
        self.assertEqual((recipe.data, recipe.output, recipe.inputs), ("D", "Q", ["D", "CLK"]))
        self.assertEqual((recipe.inactive_level, recipe.edge_level, recipe.clock_input), (0, 1, "CLK"))
        self.assertEqual([node for node, _, _ in recipe.storage], ["x", "y", "stage3"])
        self.assertEqual(sorted(recipe.sweeps), ["d_falls_after_1", "d_rises_after_0", "storing_0", "storing_1"])

    def test_falling_edge(self):
        print("recipe: the same cell with every CLK level turned over is clocked_on !CLK")
        recipe = self.load(falling(FLIP_FLOP.read_text()))
        self.assertEqual((recipe.edge, recipe.clock_expression, recipe.inactive_level, recipe.edge_level), ("falling", "!CLK", 1, 0))
        self.assertEqual(recipe.states["high_d1_q1"].pins, {"CLK": 0, "D": 1, "Q": 1})

    def test_latch_keeps_its_attributes(self):
        print("recipe: a latch is kind latch, with its enable and no clocked_on")
        recipe = recipes.Recipe(LATCH)
        self.assertEqual((recipe.kind, recipe.enable, recipe.active_level, recipe.clock_input), ("latch", "CLK", 1, "CLK"))
        self.assertFalse(hasattr(recipe, "clock"))
        with self.assertRaisesRegex(recipes.RecipeError, "has no clocked_on"):
            recipe.clock_expression

    def test_missing_edge_fails(self):
        print("recipe: a flip-flop that names no clock edge")
        with self.assertRaisesRegex(recipes.RecipeError, "names no clock edge"):
            self.load(self.changed('edge = "rising"\n', ""))

    def test_other_edges_fail(self):
        print("recipe: clock edges both, Rising, posedge and 1")
        for edge in ('"both"', '"Rising"', '"posedge"', "1"):
            with self.subTest(edge=edge):
                with self.assertRaisesRegex(recipes.RecipeError, "is neither \"rising\" nor \"falling\""):
                    self.load(self.changed('edge = "rising"', f"edge = {edge}"))

    def test_missing_clock_fails(self):
        print("recipe: a flip-flop that names no clock, and one that names an enable instead")
        with self.assertRaisesRegex(recipes.RecipeError, "no clock"):
            self.load(self.changed('clock = "CLK"', 'enable = "CLK"'))

    def test_bias_must_give_the_clock_a_level(self):
        print("recipe: a storage bias without CLK fails, and one with CLK at 0 is taken")
        with self.assertRaisesRegex(recipes.RecipeError, "storage x bias gives no level for CLK"):
            self.load(self.changed("bias = { CLK = 1, D = 0 }", "bias = { D = 0 }"))
        recipe = self.load(self.changed("bias = { CLK = 1, D = 0 }", "bias = { CLK = 0, D = 0 }"))
        self.assertEqual(recipe.storage[0][2], {"CLK": 0, "D": 0})

    def test_q_takes_d_at_the_last_active_edge(self):
        print("recipe: a walk with two rising edges stores the D of the second")
        recipe = self.load(self.changed('walk = ["CLK=0 D=0", "CLK=1", "CLK=0", "D=1"]',
                                        'walk = ["CLK=0 D=1", "CLK=1", "CLK=0", "D=0", "CLK=1", "CLK=0", "D=1"]'))
        self.assertEqual(recipe.states["low_d1_q0"].pins, {"CLK": 0, "D": 1, "Q": 0})
        with self.assertRaisesRegex(recipes.RecipeError, "state low_d1_q0 walk gives"):
            self.load(self.changed('walk = ["CLK=0 D=0", "CLK=1", "CLK=0", "D=1"]',
                                   'walk = ["CLK=0 D=0", "CLK=1", "CLK=0", "D=1", "CLK=1", "CLK=0"]'))

    def test_d_moving_while_the_clock_is_high_is_not_stored(self):
        print("recipe: a walk in which D rises after the edge, stated with Q at 1")
        with self.assertRaisesRegex(recipes.RecipeError, "state high_d1_q0 walk gives"):
            self.load(self.changed("pins = { CLK = 1, D = 1, Q = 0 }", "pins = { CLK = 1, D = 1, Q = 1 }"))

    def test_walk_without_an_active_edge_fails(self):
        print("recipe: a walk that never raises CLK leaves Q unknown")
        with self.assertRaisesRegex(recipes.RecipeError, "no rising edge of CLK, so Q is unknown"):
            self.load(self.changed('walk = ["CLK=0 D=0", "CLK=1", "CLK=0", "D=1"]', 'walk = ["CLK=0 D=0", "D=1"]'))

    def test_walk_starting_with_the_clock_active_fails(self):
        print("recipe: walks that start with CLK at 1, or with D unset")
        for start in ('"CLK=1 D=0"', '"CLK=0"'):
            with self.subTest(start=start):
                with self.assertRaisesRegex(recipes.RecipeError, "does not start with CLK at its inactive level 0"):
                    self.load(self.changed('walk = ["CLK=0 D=0", "CLK=1", "CLK=0", "D=1"]', f'walk = [{start}, "CLK=1", "CLK=0", "D=1"]'))

    def test_d_moving_at_the_active_edge_fails(self):
        print("recipe: a walk step that raises CLK and moves D together")
        with self.assertRaisesRegex(recipes.RecipeError, "moves D at the active edge"):
            self.load(self.changed('walk = ["CLK=0 D=0", "CLK=1", "D=1"]', 'walk = ["CLK=0 D=0", "CLK=1 D=1"]'))

    def test_garbled_walk_step_fails(self):
        print("recipe: walk steps CLK=2 and RESET_B=0")
        for step in ('"CLK=2"', '"RESET_B=0"'):
            with self.subTest(step=step):
                with self.assertRaisesRegex(recipes.RecipeError, "is not PIN=0 or PIN=1"):
                    self.load(self.changed('walk = ["CLK=0 D=0", "CLK=1", "CLK=0", "D=1"]', f'walk = ["CLK=0 D=0", {step}]'))


class Sweeps(unittest.TestCase):
    def load(self, old, new):
        text = FLIP_FLOP.read_text()
        self.assertIn(old, text)
        return recipes.Recipe(scratch_file(self, "cell.toml", text.replace(old, new, 1)))

    def test_walks_are_states(self):
        print("sweep: the storing-0 walk raises and lowers CLK with D and Q at 0")
        recipe = recipes.Recipe(FLIP_FLOP)
        self.assertEqual([state.name for state in recipe.sweeps["storing_0"]], ["low_d0_q0", "high_d0_q0", "low_d0_q0"])
        self.assertEqual(recipe.storing_zero_walk(), "storing_0")

    def test_unknown_state_fails(self):
        print("sweep: a walk through a state that the recipe lacks")
        with self.assertRaisesRegex(recipes.RecipeError, "names state high_d0_q2, which the recipe lacks"):
            self.load('states = ["low_d0_q0", "high_d0_q0", "low_d0_q0"]', 'states = ["low_d0_q0", "high_d0_q2"]')

    def test_two_edges_at_once_fail(self):
        print("sweep: a step that raises CLK and D together")
        with self.assertRaisesRegex(recipes.RecipeError, "by 2 input edges, not one"):
            self.load('states = ["low_d0_q0", "high_d0_q0", "low_d0_q0"]', 'states = ["low_d0_q0", "high_d1_q1"]')

    def test_step_that_the_function_denies_fails(self):
        print("sweep: CLK rising with D at 0 cannot reach a state with Q at 1, and D rising cannot move Q")
        with self.assertRaisesRegex(recipes.RecipeError, "reaches high_d0_q1, but the flip-flop stores 0 there"):
            self.load('states = ["low_d0_q0", "high_d0_q0", "low_d0_q0"]', 'states = ["low_d0_q1", "high_d0_q1"]')
        with self.assertRaisesRegex(recipes.RecipeError, "reaches low_d1_q1, but the flip-flop stores 0 there"):
            self.load('states = ["low_d0_q0", "high_d0_q0", "low_d0_q0"]', 'states = ["low_d0_q0", "low_d1_q1"]')

    def test_walk_starting_with_the_clock_active_fails(self):
        print("sweep: a walk that starts with CLK at 1")
        with self.assertRaisesRegex(recipes.RecipeError, "starts in high_d0_q0"):
            self.load('states = ["low_d0_q0", "high_d0_q0", "low_d0_q0"]', 'states = ["high_d0_q0", "low_d0_q0"]')

    def test_short_or_garbled_walk_fails(self):
        print("sweep: a walk of one state, and one of numbers")
        for states in ('["low_d0_q0"]', "[1, 2]"):
            with self.subTest(states=states):
                with self.assertRaisesRegex(recipes.RecipeError, "is not a list of two or more state names"):
                    self.load('states = ["low_d0_q0", "high_d0_q0", "low_d0_q0"]', f"states = {states}")

    def test_flip_flop_without_walks_fails(self):
        print("sweep: a flip-flop recipe with no sweep walk")
        text = FLIP_FLOP.read_text()
        with self.assertRaisesRegex(recipes.RecipeError, "no sweep"):
            recipes.Recipe(scratch_file(self, "cell.toml", text[:text.index("[[sweep]]")]))

    def test_storing_zero_walk_must_be_one(self):
        print("sweep: no walk that stores 0 at its first edge, and two")
        with self.assertRaisesRegex(recipes.RecipeError, "0 sweep walks store 0"):
            self.load('states = ["low_d0_q0", "high_d0_q0", "low_d0_q0"]', 'states = ["low_d0_q0", "low_d1_q0"]').storing_zero_walk()
        with self.assertRaisesRegex(recipes.RecipeError, "2 sweep walks store 0"):
            self.load('states = ["low_d1_q1", "high_d1_q1", "low_d1_q1"]', 'states = ["low_d0_q0", "high_d0_q0"]').storing_zero_walk()


if __name__ == "__main__":
    unittest.main()

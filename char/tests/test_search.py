"""Search and judgement tests"""

import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import search  # noqa: E402

VDD = 1.2
DROOP = {("y", 0): 0.4, ("y", 1): 0.4, ("stage2", 0): 0.5, ("stage2", 1): 0.5}


def step_at(edge):
    return lambda value: value >= edge


class Bisection(unittest.TestCase):
    def run_one(self, generator, judge):
        return search.drive({"one": generator}, lambda trials: [judge(value) for _, value in trials])["one"]

    def test_step_inside_the_bracket_is_found(self):
        print("bisection: a step at 0.3 inside 0 to 1, ten halvings")
        found = self.run_one(search.bisection(0.0, 1.0, 10), step_at(0.3))
        self.assertGreaterEqual(found, 0.3)
        self.assertLess(found - 0.3, 1.0 / 2 ** 10)

    def test_step_just_inside_the_bracket_is_found(self):
        print("bisection: a step just inside the upper end")
        found = self.run_one(search.bisection(0.0, 1.0, 10), step_at(0.9999))
        self.assertEqual(found, 1.0)

    def test_step_just_outside_the_bracket_fails(self):
        print("bisection: a step just past either end fails")
        with self.assertRaises(search.BracketError):
            self.run_one(search.bisection(0.0, 1.0, 10), step_at(1.0001))
        with self.assertRaises(search.BracketError):
            self.run_one(search.bisection(0.0, 1.0, 10), step_at(-0.0001))

    def test_bracket_about_a_neighbour_moves_out_to_the_step(self):
        print("bracketed: a step 0.5 above the neighbour's 0.1 is reached by widening")
        found = self.run_one(search.bracketed(0.1, 0.05, 12, 4), step_at(0.6))
        self.assertAlmostEqual(found, 0.6, delta=1e-3)
        found = self.run_one(search.bracketed(0.1, 0.05, 12, 4), step_at(-0.4))
        self.assertAlmostEqual(found, -0.4, delta=1e-3)

    def test_bracket_ends_are_judged_once(self):
        print("bracketed: the ends of the bracket found are not judged again")
        asked = []

        def judge(value):
            asked.append(value)
            return value >= 0.3

        search.drive({"one": search.bracketed(0.3, 0.05, 4, 2)}, lambda trials: [judge(value) for _, value in trials])
        self.assertEqual(asked[:2], [0.25, 0.35])
        self.assertEqual(len(asked), 2 + 4)

    def test_bracket_that_never_reaches_the_step_fails(self):
        print("bracketed: a step beyond every widening fails")
        with self.assertRaises(search.BracketError):
            self.run_one(search.bracketed(0.0, 0.01, 5, 2), step_at(10.0))

    def test_searches_share_runs(self):
        print("drive: two searches of unequal steps finish together")
        calls = []

        def evaluate(trials):
            calls.append(len(trials))
            return [value >= {"a": 0.2, "b": 0.7}[name] for name, value in trials]

        found = search.drive({"a": search.bisection(0.0, 1.0, 6), "b": search.bisection(0.0, 1.0, 6)}, evaluate)
        self.assertLess(found["a"] - 0.2, 1 / 64)
        self.assertLess(found["b"] - 0.7, 1 / 64)
        self.assertEqual(calls, [4] + [2] * 6)


class Judgement(unittest.TestCase):
    def test_node_inside_and_past_a_quarter_on_each_rail(self):
        print("judge: y holding 0 at 0.099 V passes and at 0.101 V fails (quarter 0.1 V); the same below VDD")
        for level, inside, past in ((0, 0.099, 0.101), (1, VDD - 0.099, VDD - 0.101)):
            final = {"Q": VDD * level, "y": inside, "stage2": VDD * level}
            self.assertTrue(search.judge(final, {"Q": level}, {"y": level, "stage2": level}, VDD, DROOP)[0])
            final["y"] = past
            passed, why = search.judge(final, {"Q": level}, {"y": level, "stage2": level}, VDD, DROOP)
            self.assertFalse(passed)
            self.assertIn("y", why)

    def test_node_pushed_past_its_own_rail_has_lost_nothing(self):
        print("judge: stage2 holding 0 at -0.17 V passes")
        final = {"Q": 0.0, "y": VDD, "stage2": -0.17}
        self.assertTrue(search.judge(final, {"Q": 0}, {"y": 1, "stage2": 0}, VDD, DROOP)[0])

    def test_output_inside_and_past_ten_percent(self):
        print("judge: Q at 0.11 V passes and at 0.13 V fails")
        storage = {"y": 1, "stage2": 0}
        self.assertTrue(search.judge({"Q": 0.11, "y": VDD, "stage2": 0.0}, {"Q": 0}, storage, VDD, DROOP)[0])
        self.assertFalse(search.judge({"Q": 0.13, "y": VDD, "stage2": 0.0}, {"Q": 0}, storage, VDD, DROOP)[0])

    def test_third_node_inside_and_past_a_quarter(self):
        print("judge: the flip-flop's stage3 holding 0 at 0.139 V passes and at 0.141 V fails (quarter 0.14 V), x and y on their rails")
        droop = {("x", 0): 0.56, ("y", 1): 0.56, ("stage3", 0): 0.56}
        storage = {"x": 0, "y": 1, "stage3": 0}
        self.assertTrue(search.judge({"Q": VDD, "x": 0.0, "y": VDD, "stage3": 0.139}, {"Q": 1}, storage, VDD, droop)[0])
        passed, why = search.judge({"Q": VDD, "x": 0.0, "y": VDD, "stage3": 0.141}, {"Q": 1}, storage, VDD, droop)
        self.assertFalse(passed)
        self.assertIn("stage3 ends 0.141 V off 0", why)

    def test_node_that_the_trial_lacks_fails(self):
        print("judge: a storage node with no value")
        with self.assertRaises(search.JudgementError):
            search.judge({"Q": 0.0, "y": VDD}, {"Q": 0}, {"y": 1, "stage2": 0}, VDD, DROOP)
        with self.assertRaises(search.JudgementError):
            search.judge({"Q": 0.0, "y": VDD, "stage3": 0.0}, {"Q": 0}, {"y": 1, "stage3": 0}, VDD, DROOP)


class Droop(unittest.TestCase):
    def inverter(self, threshold):
        """An ideal inverter with a linear swing 0.2 V wide about threshold."""
        inputs = [index * VDD / 120 for index in range(121)]
        outputs = [VDD * min(1.0, max(0.0, 0.5 - (value - threshold) / 0.2)) for value in inputs]
        return inputs, outputs

    def test_droop_of_each_level_matches_the_hand_figure(self):
        print("droop: output 10% off at 0.58 V and 0.74 V in, so 0.58 V holding 0 and 0.46 V holding 1")
        inputs, outputs = self.inverter(0.66)
        self.assertAlmostEqual(search.allowed_droop(inputs, outputs, 0, VDD), 0.58, delta=1e-9)
        self.assertAlmostEqual(search.allowed_droop(inputs, outputs, 1, VDD), VDD - 0.74, delta=1e-9)

    def test_transfer_that_never_switches_fails(self):
        print("droop: a stage stuck high")
        inputs = [index * VDD / 10 for index in range(11)]
        with self.assertRaises(search.JudgementError):
            search.allowed_droop(inputs, [VDD] * 11, 0, VDD)
        with self.assertRaises(search.JudgementError):
            search.allowed_droop(inputs, [VDD] * 11, 1, VDD)
        with self.assertRaises(search.JudgementError):
            search.allowed_droop([], [], 0, VDD)


class Picks(unittest.TestCase):
    def test_least_passing_slew_stops_at_the_first_failure(self):
        print("slew: 0.5 fails, so 0.3 is the largest passing although 1.0 passes again")
        failures = {0.1: None, 0.3: None, 0.5: "Q pulse", 1.0: None}
        self.assertEqual(search.least_passing_slew(list(failures), failures), 0.3)

    def test_sharpest_slew_failing_is_an_error(self):
        with self.assertRaises(search.JudgementError):
            search.least_passing_slew([0.1, 0.2], {0.1: "lost", 0.2: None})

    def test_slew_without_a_verdict_is_an_error(self):
        with self.assertRaises(search.JudgementError):
            search.least_passing_slew([0.1, 0.2], {0.1: None})

    def test_worst_in_both_orders(self):
        print("worst: the greatest of two leakages and the least of two max_transitions, in both orders")
        for values in ([150e-12, 220e-12], [220e-12, 150e-12]):
            self.assertEqual(search.worst(values, key=lambda value: value), 220e-12)
        for values in ([1.2e-9, 2.5e-9], [2.5e-9, 1.2e-9]):
            self.assertEqual(search.worst(values, key=lambda value: value, greatest=False), 1.2e-9)
        with self.assertRaises(search.JudgementError):
            search.worst([], key=lambda value: value)


if __name__ == "__main__":
    unittest.main()

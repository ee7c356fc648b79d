"""Verilog model writer tests"""

import contextlib
import io
import re
import shutil
import subprocess
import sys
import tempfile
import types
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import verilog  # noqa: E402
from libertyfile import Library, LibertyError  # noqa: E402
from recipe import Recipe  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CASE = ROOT / "tests" / "cases" / "char" / "cairn_tspclath_1_tt.lib"
RECIPE = ROOT / "char" / "cells" / "cairn_tspclath_1.toml"
LOW_CASE = ROOT / "tests" / "cases" / "char" / "cairn_tspclatl_1_tt.lib"
LOW_RECIPE = ROOT / "char" / "cells" / "cairn_tspclatl_1.toml"
FLIP_FLOP_CASE = ROOT / "tests" / "cases" / "char" / "cairn_tspcdff_1_tt.lib"
FLIP_FLOP_RECIPE = Path("char") / "cells" / "cairn_tspcdff_1.toml"

# Bench of the functional model: Q unknown before CLK is first at its active level, then follows D and holds
def bench(cell, active):
    return f"""`timescale 1ns/1ps
module bench;
  reg D, CLK;
  wire Q;
  {cell} latch (.Q(Q), .D(D), .CLK(CLK));
  initial begin
    D = 1; CLK = {1 - active};
    #1 $display("before %b", Q);
    CLK = {active};
    #1 $display("open %b", Q);
    D = 0;
    #1 $display("follows %b", Q);
    CLK = {1 - active};
    #1 D = 1;
    #1 $display("holds %b", Q);
    $finish;
  end
endmodule
"""


# Benches of the flip-flop model
# The functional bench moves D while CLK is steady and then gives CLK edges, to and from an unknown level too.
FLIP_FLOP_BENCH = """`timescale 1ns/1ps
module bench;
  reg D, CLK;
  wire Q;
  cairn_tspcdff_1 flop (.Q(Q), .D(D), .CLK(CLK));
  initial begin
    D = 1; CLK = 0;
    #1 $display("before %b", Q);
    CLK = 1;
    #1 $display("rising %b", Q);
    D = 0;
    #1 $display("high %b", Q);
    CLK = 0;
    #1 $display("falling %b", Q);
    D = 1; #1 D = 0;
    #1 $display("low %b", Q);
    CLK = 1;
    #1 $display("second %b", Q);
    CLK = 0; #1 D = 1; CLK = 1'bx;
    #1 $display("unknown %b", Q);
    CLK = 0; #1 CLK = 1;
    #1 $display("again %b", Q);
    CLK = 0; #1 CLK = 1'bx;
    #1 $display("same %b", Q);
    $finish;
  end
endmodule
"""

# The timed bench reads Q on each side of the CLK to Q delay, Q rising then falling, and last makes the
# notifier move as a timing check that fails would.
def timed_bench(rise, fall):
    return f"""`timescale 1ns/1ps
module bench;
  reg D, CLK;
  wire Q;
  cairn_tspcdff_1 flop (.Q(Q), .D(D), .CLK(CLK));
  initial begin
    D = 0; CLK = 0;
    #1 CLK = 1; #1 CLK = 0; D = 1;
    #1 CLK = 1;
    #{rise - 0.005:.3f} $display("rise_before %b", Q);
    #0.01 $display("rise_after %b", Q);
    #1 CLK = 0; D = 0;
    #1 CLK = 1;
    #{fall - 0.005:.3f} $display("fall_before %b", Q);
    #0.01 $display("fall_after %b", Q);
    #1 flop.notifier = 1'b0;
    #1 $display("notified %b", Q);
    $finish;
  end
endmodule
"""


# The setup bench moves D 20 ps before CLK rises, inside the case's setup of 73.1 ps.
SETUP_BENCH = """`timescale 1ns/1ps
module bench;
  reg D, CLK;
  wire Q;
  cairn_tspcdff_1 flop (.Q(Q), .D(D), .CLK(CLK));
  initial begin
    D = 0; CLK = 0;
    #1 CLK = 1; #1 CLK = 0;
    #1 D = 1;
    #0.02 CLK = 1;
    #1 $display("violated %b", Q);
    $finish;
  end
endmodule
"""


def flip_flop_recipe(**changes):
    """A stand-in for the recipe object of cairn_tspcdff_1, with the attributes that the writer reads."""
    recipe = types.SimpleNamespace(kind="flip_flop", cell="cairn_tspcdff_1", path=FLIP_FLOP_RECIPE, clock="CLK",
                                   edge="rising", clock_expression="CLK", data="D", output="Q")
    for key, value in changes.items():
        setattr(recipe, key, value)
    return recipe


def run_writer(liberty, output):
    """Exit code and standard error of char/verilog.py with the cell's own recipe."""
    errors = io.StringIO()
    with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
        code = verilog.main(["--liberty", str(liberty), "--cell", "cairn_tspclath_1", "-o", str(output)])
    return code, errors.getvalue()


def render(liberty, recipe=RECIPE, cell="cairn_tspclath_1"):
    return verilog.render(Recipe(recipe), Library.read(liberty), cell, str(liberty))


def simulate(folder, model, bench_text, flags=(), output=None):
    """What the bench prints of Q, as (label, level) pairs; output, where given, gets what iverilog and vvp printed."""
    bench = Path(folder) / "bench.v"
    bench.write_text(bench_text)
    program = Path(folder) / "bench.vvp"
    result = subprocess.run([iverilog(), "-g2012", *flags, "-o", str(program), str(model), str(bench)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise AssertionError(result.stderr)
    compiled = result.stdout + result.stderr
    vvp = shutil.which("vvp")
    if vvp is None:
        raise AssertionError("vvp is not on PATH, so the model cannot be simulated")
    result = subprocess.run([vvp, "-n", str(program)], capture_output=True, text=True)
    if output is not None:
        output += [compiled, result.stdout + result.stderr]
    return re.findall(r"^(\w+) ([01xz])$", result.stdout, re.MULTILINE)


def iverilog():
    path = shutil.which("iverilog")
    if path is None:
        raise AssertionError("iverilog is not on PATH, so the model cannot be compiled")
    return path


class Model(unittest.TestCase):
    """The model written from the case Liberty file."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.output = Path(cls.folder.name) / "verilog" / "cairn_tspclath_1.v"
        code, errors = run_writer(CASE, cls.output)
        if code != 0:
            raise AssertionError(f"char/verilog.py failed on the case: {errors}")
        cls.text = cls.output.read_text()

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_header_names_the_generator_and_its_inputs(self):
        first = self.text.splitlines()[:4]
        self.assertIn(f"Generated by char/verilog.py from {CASE}", first[1])
        self.assertTrue(first[2].endswith("char/cells/cairn_tspclath_1.toml."), first[2])
        self.assertIn("Do not edit this file by hand", first[3])

    def test_d_to_q_delay_is_the_named_entry(self):
        # cell_rise and cell_fall of D to Q in the case, first slew row, second load column
        self.assertIn("(D => Q) = (0.1475, 0.1213);", self.text)

    def test_clock_delay_setup_hold_and_width(self):
        self.assertIn("(posedge CLK => (Q +: D)) = (0.1561, 0.1318);", self.text)
        # Setup takes rise 0.0812 over fall 0.0627, hold takes fall -0.0188 over rise -0.0415
        self.assertIn("$setuphold(negedge CLK, D, 0.0812, -0.0188);", self.text)
        self.assertIn("$width(posedge CLK, 0.0912);", self.text)

    def test_iverilog_compiles_the_model(self):
        result = subprocess.run([iverilog(), "-g2012", "-o", str(self.output.with_suffix(".vvp")),
                                 str(self.output)], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)

    def test_function_in_simulation(self):
        self.assertEqual(simulate(self.folder.name, self.output, bench("cairn_tspclath_1", 1)),
                         [("before", "x"), ("open", "1"), ("follows", "0"), ("holds", "0")])


class LowModel(unittest.TestCase):
    """The model of the latch enabled low, written from its case Liberty file."""

    @classmethod
    def setUpClass(cls):
        print("\nwriting the model of the low latch's case", flush=True)
        cls.folder = tempfile.TemporaryDirectory()
        cls.output = Path(cls.folder.name) / "cairn_tspclatl_1.v"
        cls.output.write_text(render(LOW_CASE, LOW_RECIPE, "cairn_tspclatl_1"))
        cls.text = cls.output.read_text()

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_transparent_while_clk_is_low(self):
        print("low model: stored while CLK is 0, unknown for an unknown CLK unless D equals it")
        self.assertIn("  // Latch, transparent while CLK is low\n", self.text)
        self.assertIn("  // The stored value is unknown until CLK is first low.", self.text)
        self.assertIn("    if (CLK === 1'b0)\n      stored <= D;\n    else if (CLK !== 1'b1 && stored !== D)\n", self.text)

    def test_clock_delay_setup_hold_and_width(self):
        print("low model: opens on CLK falling, checked at CLK rising, width of the low pulse")
        self.assertIn("(negedge CLK => (Q +: D)) = (0.1642, 0.1387);", self.text)
        # Setup takes rise 0.0934 over fall 0.0703, hold takes rise -0.0236 over fall -0.0472
        self.assertIn("$setuphold(posedge CLK, D, 0.0934, -0.0236);", self.text)
        self.assertIn("    // min_pulse_width fall_constraint at CLK slew 0.0186 ns\n    $width(negedge CLK, 0.0874);", self.text)
        self.assertNotIn("posedge CLK =>", self.text)

    def test_function_in_simulation(self):
        print("low model: iverilog runs the model through CLK low, D changing and CLK high")
        self.assertEqual(simulate(self.folder.name, self.output, bench("cairn_tspclatl_1", 0)),
                         [("before", "x"), ("open", "1"), ("follows", "0"), ("holds", "0")])


class FlipFlopModel(unittest.TestCase):
    """The flip-flop's model, written from its case Liberty file with a stand-in for its recipe."""

    @classmethod
    def setUpClass(cls):
        print("\nwriting the model of the flip-flop's case", flush=True)
        cls.folder = tempfile.TemporaryDirectory()
        cls.output = Path(cls.folder.name) / "cairn_tspcdff_1.v"
        cls.output.write_text(verilog.render(flip_flop_recipe(), Library.read(FLIP_FLOP_CASE), "cairn_tspcdff_1",
                                             str(FLIP_FLOP_CASE)))
        cls.text = cls.output.read_text()

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_header_names_the_generator_and_its_inputs(self):
        print("flip-flop model: the header names char/verilog.py, the Liberty file and the recipe")
        first = self.text.splitlines()[:4]
        self.assertIn(f"Generated by char/verilog.py from {FLIP_FLOP_CASE} (library cairn_case_dff_tt)", first[1])
        self.assertEqual(first[2], "// and the function in char/cells/cairn_tspcdff_1.toml.")

    def test_delay_setup_hold_and_widths(self):
        print("flip-flop model: CLK rising to Q, setup and hold against CLK rising, both pulse widths")
        self.assertIn("    // cell_rise and cell_fall at CLK slew 0.0186 ns, load 0.0234 pF\n"
                      "    (posedge CLK => (Q +: D)) = (0.1832, 0.1541);", self.text)
        # Setup takes fall 0.0731 over rise 0.0586, hold takes rise 0.0243 over fall -0.0117
        self.assertIn("$setuphold(posedge CLK, D, 0.0731, 0.0243, notifier);", self.text)
        self.assertIn("$width(posedge CLK, 0.0948, 0, notifier);", self.text)
        self.assertIn("$width(negedge CLK, 0.1126, 0, notifier);", self.text)
        self.assertNotIn("negedge CLK =>", self.text)

    def test_sampling_edge_in_simulation(self):
        print("flip-flop model: iverilog shows Q taking D at CLK rising only, and unknown after an unknown CLK edge")
        self.assertEqual(simulate(self.folder.name, self.output, FLIP_FLOP_BENCH),
                         [("before", "x"), ("rising", "1"), ("high", "1"), ("falling", "1"), ("low", "1"),
                          ("second", "0"), ("unknown", "x"), ("again", "1"), ("same", "1")])

    def test_delays_in_simulation(self):
        print("flip-flop model: with specify blocks, Q rises 183.2 ps and falls 154.1 ps after CLK rises")
        self.assertEqual(simulate(self.folder.name, self.output, timed_bench(0.1832, 0.1541), ["-gspecify"]),
                         [("rise_before", "0"), ("rise_after", "1"), ("fall_before", "1"), ("fall_after", "0"),
                          ("notified", "x")])

    # Icarus Verilog 13 parses $setuphold and runs no timing check: it warns "Timing checks are not
    # supported", and Q takes the new D. The model is right for a simulator that runs timing checks.
    @unittest.expectedFailure
    def test_setup_violation_is_flagged(self):
        print("flip-flop model: D moves 20 ps before CLK rises, inside the setup of 73.1 ps (a listed miss in Icarus)")
        printed = []
        levels = simulate(self.folder.name, self.output, SETUP_BENCH, ["-gspecify"], printed)
        compiled, ran = printed
        print("flip-flop model: iverilog printed: " + " ".join(compiled.split()))
        print("flip-flop model: vvp printed: " + " ".join(ran.split()))
        flagged = re.search(r"setup|violation", ran, re.IGNORECASE) is not None
        self.assertTrue(flagged or levels == [("violated", "x")], f"no setup violation was flagged, and Q is {levels}")

    def test_writer_command_with_the_recipe(self):
        print("flip-flop model: char/verilog.py writes the model from a stand-in of the recipe")
        output = Path(self.folder.name) / "main" / "cairn_tspcdff_1.v"
        errors = io.StringIO()
        with mock.patch.object(verilog, "Recipe", lambda path: flip_flop_recipe(path=Path(path))), \
                contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
            code = verilog.main(["--liberty", str(FLIP_FLOP_CASE), "--cell", "cairn_tspcdff_1", "-o", str(output)])
        self.assertEqual(code, 0, errors.getvalue())
        self.assertEqual(output.read_text().splitlines()[3:], self.text.splitlines()[3:])


class FlipFlopRefused(unittest.TestCase):
    """A flip-flop's recipe and Liberty file that disagree, and Liberty files that must not give a model."""

    def render(self, recipe, text=None):
        library = Library.parse(text, "changed.lib") if text else Library.read(FLIP_FLOP_CASE)
        return verilog.render(recipe, library, "cairn_tspcdff_1", str(FLIP_FLOP_CASE))

    def changed(self, old, new):
        text = FLIP_FLOP_CASE.read_text()
        changed = text.replace(old, new, 1)
        self.assertNotEqual(changed, text, f"the case holds no {old!r}")
        return changed

    def test_recipe_of_the_other_edge(self):
        print("flip-flop refused: a recipe clocked on CLK falling against a Liberty cell on CLK rising")
        with self.assertRaisesRegex(verilog.ModelError, "the recipe gives data D, clock CLK, output Q and the falling edge, "
                                    "the Liberty file data D, clock CLK, output Q and the rising edge"):
            self.render(flip_flop_recipe(edge="falling", clock_expression="!CLK"))

    def test_data_and_clock_swapped(self):
        print("flip-flop refused: a Liberty cell that samples CLK on D")
        text = self.changed('clocked_on : "CLK";\n      next_state : "D";', 'clocked_on : "D";\n      next_state : "CLK";')
        text = text.replace('direction : "input";\n      max_transition : 1.263;',
                            'clock : true;\n      direction : "input";\n      max_transition : 1.263;', 1)
        with self.assertRaisesRegex(verilog.ModelError, "the Liberty file data CLK, clock D"):
            self.render(flip_flop_recipe(), text)

    def test_latch_recipe_or_latch_liberty(self):
        print("flip-flop refused: a latch's recipe against the flip-flop, and the flip-flop's against a latch")
        renamed = Library.parse(self.changed("cell (cairn_tspcdff_1)", "cell (cairn_tspclath_1)"), "renamed.lib")
        with self.assertRaisesRegex(LibertyError, r"has no latch"):
            verilog.render(Recipe(RECIPE), renamed, "cairn_tspclath_1", "renamed.lib")
        with self.assertRaisesRegex(LibertyError, r"has no ff"):
            verilog.render(flip_flop_recipe(cell="cairn_tspclath_1"), Library.read(CASE), "cairn_tspclath_1", str(CASE))

    def test_unknown_kind(self):
        print("flip-flop refused: a recipe of a kind that the writer does not know")
        with self.assertRaisesRegex(verilog.ModelError, "gives the kind 'counter'"):
            self.render(flip_flop_recipe(kind="counter"))

    def test_missing_low_pulse(self):
        print("flip-flop refused: a min_pulse_width without the low pulse")
        text = self.changed("""        fall_constraint (width_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.1126, 0.1489, 0.2671");
        }
""", "")
        with self.assertRaisesRegex(LibertyError, r"timing \(\) has no fall_constraint"):
            self.render(flip_flop_recipe(), text)

    def test_missing_hold(self):
        print("flip-flop refused: D with no hold_rising")
        text = self.changed("timing_type : hold_rising;", "timing_type : hold_falling;")
        with self.assertRaisesRegex(LibertyError, "no timing group related to CLK of type hold_rising"):
            self.render(flip_flop_recipe(), text)

    def test_pin_that_is_not_modelled(self):
        print("flip-flop refused: a cell with a pin that the model does not have")
        text = self.changed("    pin (Q) {", '    pin (SCE) {\n      direction : "input";\n      capacitance : 0.002;\n    }\n    pin (Q) {')
        with self.assertRaisesRegex(verilog.ModelError, "pins SCE are not modelled"):
            self.render(flip_flop_recipe(), text)


class Picks(unittest.TestCase):
    """The worse of two constraints."""

    def test_worse_constraint_in_both_orders(self):
        self.assertEqual(verilog.worse_constraint(0.02, 0.05), 0.05)
        self.assertEqual(verilog.worse_constraint(0.05, 0.02), 0.05)
        self.assertEqual(verilog.worse_constraint(-0.04, -0.01), -0.01)


class Refused(unittest.TestCase):
    """Liberty files that must not give a model."""

    def write_case(self, folder, old, new, name="changed.lib"):
        text = CASE.read_text()
        changed = text.replace(old, new, 1)
        self.assertNotEqual(changed, text, f"the case holds no {old!r}")
        path = Path(folder) / name
        path.write_text(changed)
        return path

    def test_missing_delay_table(self):
        text = CASE.read_text()
        start = text.index("        cell_rise (delay_template) {")
        end = text.index("        rise_transition", start)
        with tempfile.TemporaryDirectory() as folder:
            liberty = self.write_case(folder, text[start:end], "")
            output = Path(folder) / "cairn_tspclath_1.v"
            code, errors = run_writer(liberty, output)
            self.assertEqual(code, 1)
            self.assertIn("has no cell_rise", errors)
            self.assertFalse(output.exists())

    def test_missing_pulse_width(self):
        with tempfile.TemporaryDirectory() as folder:
            liberty = self.write_case(folder, "timing_type : min_pulse_width;", "timing_type : minimum_period;")
            code, errors = run_writer(liberty, Path(folder) / "cairn_tspclath_1.v")
            self.assertEqual(code, 1)
            self.assertIn("no timing group related to CLK of type min_pulse_width", errors)

    def test_latch_enabled_low(self):
        with tempfile.TemporaryDirectory() as folder:
            liberty = self.write_case(folder, 'enable : "CLK";', 'enable : "!CLK";')
            with self.assertRaisesRegex(verilog.ModelError, "the recipe makes the latch transparent while CLK is high, "
                                        "the Liberty file while it is low"):
                render(liberty)

    def test_enable_that_is_not_a_pin(self):
        with tempfile.TemporaryDirectory() as folder:
            liberty = self.write_case(folder, 'enable : "CLK";', 'enable : "!!CLK";')
            with self.assertRaisesRegex(LibertyError, "'!!CLK' is not a plain pin name, or one after '!'"):
                render(liberty)

    def test_low_latch_with_the_pulse_of_a_high_latch(self):
        print("refused: a low latch whose min_pulse_width gives only the high pulse")
        text = LOW_CASE.read_text()
        changed = text.replace("fall_constraint (width_template)", "rise_constraint (width_template)", 1)
        self.assertNotEqual(changed, text)
        with tempfile.TemporaryDirectory() as folder:
            liberty = Path(folder) / "high_pulse.lib"
            liberty.write_text(changed)
            with self.assertRaisesRegex(LibertyError, r"timing \(\) has no fall_constraint"):
                render(liberty, LOW_RECIPE, "cairn_tspclatl_1")

    def test_data_and_clock_swapped(self):
        with tempfile.TemporaryDirectory() as folder:
            liberty = self.write_case(folder, 'data_in : "D";\n      enable : "CLK";',
                                      'data_in : "CLK";\n      enable : "D";')
            with self.assertRaisesRegex(verilog.ModelError, "the recipe gives data D, enable CLK and output Q, "
                                        "the Liberty file data CLK, enable D and output Q"):
                render(liberty)

    def test_delay_that_is_not_positive(self):
        with tempfile.TemporaryDirectory() as folder:
            tiny = self.write_case(folder, "0.0612, 0.1475, 0.2913", "0.0612, 0.000001, 0.2913", "tiny.lib")
            self.assertIn("(D => Q) = (1e-06, 0.1213);", render(tiny))
            zero = self.write_case(folder, "0.0612, 0.1475, 0.2913", "0.0612, 0, 0.2913", "zero.lib")
            with self.assertRaisesRegex(verilog.ModelError, "is 0 ns, not positive"):
                render(zero)

    def test_constraint_tables_at_different_slews(self):
        text = CASE.read_text()
        hold = text.index("timing_type : hold_falling;")
        fall = text.index("fall_constraint", hold)
        line = text.index('index_1 ("0.0186,', fall)
        changed = text[:line] + text[line:].replace('index_1 ("0.0186,', 'index_1 ("0.02,', 1)
        with tempfile.TemporaryDirectory() as folder:
            liberty = Path(folder) / "shifted.lib"
            liberty.write_text(changed)
            with self.assertRaisesRegex(verilog.ModelError, "stands at D slew 0.0186 ns, CLK slew 0.0186 ns "
                                        "and at D slew 0.02 ns, CLK slew 0.0186 ns"):
                render(liberty)

    def test_recipe_of_another_cell(self):
        with tempfile.TemporaryDirectory() as folder:
            liberty = self.write_case(folder, "cell (cairn_tspclath_1)", "cell (cairn_tspclatl_1)")
            with self.assertRaisesRegex(verilog.ModelError, "recipe of cairn_tspclath_1, not of cairn_tspclatl_1"):
                verilog.render(Recipe(RECIPE), Library.read(liberty), "cairn_tspclatl_1", str(liberty))

    def test_missing_recipe(self):
        with tempfile.TemporaryDirectory() as folder:
            errors = io.StringIO()
            with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
                code = verilog.main(["--liberty", str(CASE), "--cell", "cairn_tspclath_1",
                                     "--recipe", f"{folder}/absent.toml", "-o", f"{folder}/out.v"])
            self.assertEqual(code, 1)
            self.assertIn("no recipe", errors.getvalue())

    def test_missing_liberty_file(self):
        with tempfile.TemporaryDirectory() as folder:
            code, errors = run_writer(Path(folder) / "cairn_mos_tt.lib", Path(folder) / "out.v")
            self.assertEqual(code, 1)
            self.assertIn("cannot read Liberty file", errors)


if __name__ == "__main__":
    unittest.main()

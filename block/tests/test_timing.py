"""Block timing report tests"""

import os
import re
import subprocess
import sys
import unittest
from pathlib import Path

from test_checks import ROOT, TIMEOUT, BlockFolder, build

TIMING = ROOT / "block" / "timing.tcl"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
CORNERS = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
           "ff": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
STANDIN = ROOT / "tests" / "fixtures" / "block"
CELL = "sg13g2_dfrbpq_1"
STEP = 0.002  # ns past or short of the limit, above the report's 1 ps rounding


def sdc(folder, name, period, output_delay=True, data_in=0.5, data_out=0.5):
    """An SDC file with fixed port delays in ns, so that a path's slack follows the period one for one."""
    path = Path(folder) / name
    lines = [f"create_clock -name clk -period {period:.4f} [get_ports clk]",
             f"set_input_delay {data_in} -clock clk [get_ports data_in]",
             "set_input_delay 0.5 -clock clk [get_ports reset_n]"]
    if output_delay:
        lines.append(f"set_output_delay {data_out} -clock clk [get_ports data_out]")
    path.write_text("\n".join(lines) + "\n")
    return path


def timing(database, constraints, folder, liberty=None, pending=None):
    """Exit status and output of block/timing.tcl, with the Liberty files of each corner and a pending list if given."""
    environment = {name: value for name, value in os.environ.items() if not name.startswith("CAIRN_")}
    environment.update({"CAIRN_HOME": str(ROOT), "CAIRN_TIMING_DB": str(database),
                        "CAIRN_TIMING_SDC": str(constraints), "CAIRN_TIMING_OUT": str(folder),
                        "CAIRN_TIMING_RUN": "Made by the timing tests."})
    if pending is not None:
        environment["CAIRN_TIMING_PENDING"] = str(pending)
    if liberty is not None:
        environment["CAIRN_TIMING_LIBERTY"] = " ".join(f"{corner} {{{' '.join(map(str, files))}}}"
                                                       for corner, files in liberty.items())
    print(f"\ntiming {Path(database).name} with {Path(constraints).name}", flush=True)
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING)], env=environment,
                         cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                         timeout=TIMEOUT)
    return run.returncode, run.stdout


def setup_slacks(output):
    """Worst setup slack of each corner and row that the run printed."""
    return {(corner, row): float(value) for corner, row, value in
            re.findall(r"timing: (\w+) (setup|setup at flip-flops and outputs) worst slack (\S+) ns", output)}


class Timing(BlockFolder):
    """The small test designs placed, and timed at periods about their setup limit."""

    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        cls.placed = {}
        for top in ("kit_small", "cairn_small"):
            floorplan, _ = cls.floorplan(f"{top}_floorplan.odb", top, "none")
            cls.placed[top] = cls.folder / f"{top}_placed.odb"
            build(f"{cls.placed[top].name}: {top} legalised", "legalise.tcl",
                  CAIRN_DB=floorplan, CAIRN_OUT=cls.placed[top])
        cls.status, cls.output = timing(cls.placed["kit_small"], sdc(cls.folder, "period_5.sdc", 5.0),
                                        cls.folder / "period_5")

    def test_every_corner_and_check_is_reported(self):
        self.assertEqual(self.status, 0, self.output)
        for corner, check in (("tt", "setup"), ("ss", "setup"), ("tt", "hold"), ("ss", "hold"), ("ff", "hold")):
            self.assertRegex(self.output, rf"timing: {corner} {check} worst slack \S+ ns")
        report = (self.folder / "period_5" / "timing.md").read_text()
        self.assertIn("Made by the timing tests.", report)
        self.assertIn("| ss | setup, flip-flops and outputs |", report)
        self.assertIn("| ff | hold |", report)
        self.assertNotIn("| ff | setup", report)
        # The 120 um core, snapped to 249 sites of 0.48 um and 31 rows of 3.78 um
        self.assertIn("| Core area | 14005.4 um² |", report)
        self.assertIn("| Registers | 1 sg13g2_dfrbpq_1 |", report)
        self.assertIn("| Register area | 49.0 um² |", report)
        self.assertIn("| Register cells at tt | sg13g2_dfrbpq_1 from sg13g2_stdcell_typ_1p20V_25C |", report)
        self.assertRegex(report, r"\| Power at tt \| \d+\.\d\d µW \|")

    def test_cairn_cells_are_counted(self):
        status, output = timing(self.placed["cairn_small"], sdc(self.folder, "cairn_5.sdc", 5.0),
                                self.folder / "cairn_5")
        self.assertEqual(status, 0, output)
        report = (self.folder / "cairn_5" / "timing.md").read_text()
        self.assertIn("| Cairn cells | 1 |", report)

    def at_period_less(self, cut, name):
        """The kit design timed at the 5 ns period less cut ns."""
        period = 5.0 - cut
        return timing(self.placed["kit_small"], sdc(self.folder, f"{name}.sdc", period), self.folder / name)

    def test_slack_just_short_of_zero_fails(self):
        worst = min(setup_slacks(self.output).values())
        status, output = self.at_period_less(worst + STEP, "just_past")
        self.assertEqual(status, 1, output)
        self.assertIn("checks with negative slack", output)
        self.assertAlmostEqual(min(setup_slacks(output).values()), -STEP, delta=0.0015)

    def test_negative_slack_open_in_the_pending_list(self):
        worst = min(setup_slacks(self.output).values())
        period = 5.0 - (worst + STEP)
        constraints = sdc(self.folder, "open.sdc", period)
        status, output = timing(self.placed["kit_small"], constraints, self.folder / "open_unlisted")
        self.assertEqual(status, 1, output)
        corners = sorted({corner for (corner, _), slack in setup_slacks(output).items() if slack < 0})
        self.assertTrue(corners, output)
        rows = "".join(f"timing:kit_small:{corner}:setup   misses by a step, a test row\n" for corner in corners)

        print("timing: the negative setup slack listed as open passes", flush=True)
        pending = self.folder / "pending_open"
        pending.write_text("# Sign-off items\nkit:other   another row\n" + rows)
        status, output = timing(self.placed["kit_small"], constraints, self.folder / "open_listed", pending=pending)
        self.assertEqual(status, 0, output)
        self.assertIn(f"{corners[0]}:setup has negative slack, open in the pending list", output)

        print("timing: a row of another design leaves the slack unlisted", flush=True)
        other = self.folder / "pending_other"
        other.write_text(rows.replace("timing:kit_small:", "timing:cairn_small:"))
        status, output = timing(self.placed["kit_small"], constraints, self.folder / "open_other", pending=other)
        self.assertEqual(status, 1, output)

        print("timing: a row of a check that passes fails", flush=True)
        stale = self.folder / "pending_stale"
        stale.write_text(rows + "timing:kit_small:ff:hold   a row whose check passes\n")
        status, output = timing(self.placed["kit_small"], constraints, self.folder / "open_stale", pending=stale)
        self.assertEqual(status, 1, output)
        self.assertIn("ff:hold at line", output)

        print("timing: a garbled timing row and a missing list fail", flush=True)
        garbled = self.folder / "pending_garbled"
        garbled.write_text(rows + "timing:kit_small:ss\n")
        status, output = timing(self.placed["kit_small"], constraints, self.folder / "open_garbled", pending=garbled)
        self.assertEqual(status, 1, output)
        self.assertIn("names no design, corner, setup or hold and reason", output)
        status, output = timing(self.placed["kit_small"], constraints, self.folder / "open_missing",
                                pending=self.folder / "absent")
        self.assertEqual(status, 1, output)
        self.assertIn("cannot read the pending list", output)

    def test_slack_just_above_zero_passes(self):
        worst = min(setup_slacks(self.output).values())
        status, output = self.at_period_less(worst - STEP, "just_inside")
        self.assertEqual(status, 0, output)
        self.assertAlmostEqual(min(setup_slacks(output).values()), STEP, delta=0.0015)

    def test_worst_of_two_unequal_endpoints_in_both_orders(self):
        for data_in, data_out, worst in ((3.5, 0.5, "flop/D"), (0.5, 3.5, "data_out")):
            with self.subTest(data_in=data_in, data_out=data_out):
                name = f"in_{data_in}_out_{data_out}"
                status, output = timing(self.placed["kit_small"],
                                        sdc(self.folder, f"{name}.sdc", 5.0, data_in=data_in, data_out=data_out),
                                        self.folder / name)
                self.assertEqual(status, 0, output)
                self.assertRegex(output, rf"timing: ss setup worst slack \S+ ns at {re.escape(worst)}\n")
                self.assertRegex(output, rf"timing: ss setup at flip-flops and outputs worst slack \S+ ns at"
                                         rf" {re.escape(worst)}\n")

    def test_unconstrained_output_fails(self):
        status, output = timing(self.placed["kit_small"], sdc(self.folder, "no_output.sdc", 5.0, output_delay=False),
                                self.folder / "no_output")
        self.assertEqual(status, 1, output)
        self.assertIn("timing: check_setup found", output)

    def test_missing_constraints_fail(self):
        missing = self.folder / "missing.sdc"
        status, output = timing(self.placed["kit_small"], missing, self.folder / "missing")
        self.assertEqual(status, 1, output)
        self.assertIn(f"timing: cannot read {missing}", output)

    def test_garbled_constraints_fail(self):
        garbled = self.folder / "garbled.sdc"
        garbled.write_text("create_clock -period\nthis is not a constraint\n")
        status, output = timing(self.placed["kit_small"], garbled, self.folder / "garbled")
        self.assertNotEqual(status, 0, output)
        self.assertFalse((self.folder / "garbled" / "timing.md").exists())


class Replacement(BlockFolder):
    """The kit's flip-flop timed and powered from the stand-in for its Cairn-characterised Liberty."""

    COUNT = 4  # flip-flops of flops_small
    PERIOD = 5.0  # ns
    TOLERANCE = 0.2  # of the hand calculation, well inside a factor of 2

    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        floorplan, _ = cls.floorplan("flops_small_floorplan.odb", "flops_small", "none")
        cls.placed = cls.folder / "flops_small_placed.odb"
        build(f"{cls.placed.name}: flops_small legalised", "legalise.tcl", CAIRN_DB=floorplan, CAIRN_OUT=cls.placed)

        # Kit Liberty without the flip-flop, and the stand-in in its place
        cls.liberty = {}
        cls.kit = {}
        for corner, name in CORNERS.items():
            cls.kit[corner] = KIT / name
            copy = cls.folder / f"{corner}_without_{CELL}.lib"
            print(f"\ncopying {name} without {CELL}", flush=True)
            subprocess.run([sys.executable, str(ROOT / "block" / "liberty.py"), "without", "--cell", CELL,
                            str(cls.kit[corner]), "-o", str(copy)], check=True, timeout=TIMEOUT)
            cls.liberty[corner] = [copy, STANDIN / f"standin_dfrbpq_1_mos_{corner}.lib",
                                   ROOT / "lib" / f"cairn_mos_{corner}.lib"]
        cls.constraints = sdc(cls.folder, "flops_period_5.sdc", cls.PERIOD)

    def register_power(self, report):
        """The registers' power at tt from a timing report, in µW."""
        return float(re.search(r"\| Power at tt, registers \| (\S+) µW \|", report)[1])

    def test_register_power_follows_the_clk_energy_of_the_stand_in(self):
        status, output = timing(self.placed, self.constraints, self.folder / "standin", self.liberty)
        self.assertEqual(status, 0, output)
        report = (self.folder / "standin" / "timing.md").read_text()
        self.assertIn(f"| Register cells at tt | {CELL} from standin_dfrbpq_1_mos_tt |", report)
        self.assertIn(f"| Registers | {self.COUNT} {CELL} |", report)

        # Hand calculation: each flip-flop takes its CLK energy at both edges of every period
        text = (STANDIN / "standin_dfrbpq_1_mos_tt.lib").read_text()
        clk = text[text.index("pin (CLK)"):text.index("pin (D)")]
        rise = {float(value) for table in re.findall(r"rise_power[^{]*\{[^}]*values \(([^)]*)\)", clk)
                for value in re.findall(r"[-\d.]+", table)}
        fall = {float(value) for table in re.findall(r"fall_power[^{]*\{[^}]*values \(([^)]*)\)", clk)
                for value in re.findall(r"[-\d.]+", table)}
        self.assertEqual((len(rise), len(fall)), (1, 1), "the stand-in's CLK energies are not one value each")
        expected = self.COUNT * (rise.pop() + fall.pop()) * 1e-12 / (self.PERIOD * 1e-9) * 1e6
        measured = self.register_power(report)
        print(f"registers at tt: {measured:.2f} µW reported, {expected:.2f} µW by hand", flush=True)
        self.assertAlmostEqual(measured / expected, 1.0, delta=self.TOLERANCE)

    def test_kit_liberty_gives_other_register_power(self):
        status, output = timing(self.placed, self.constraints, self.folder / "kit")
        self.assertEqual(status, 0, output)
        report = (self.folder / "kit" / "timing.md").read_text()
        standin_status, standin_output = timing(self.placed, self.constraints, self.folder / "standin_again",
                                                self.liberty)
        self.assertEqual(standin_status, 0, standin_output)
        kit = self.register_power(report)
        standin = self.register_power((self.folder / "standin_again" / "timing.md").read_text())
        print(f"registers at tt: {kit:.2f} µW with the kit's Liberty, {standin:.2f} µW with the stand-in",
              flush=True)
        self.assertGreater(standin / kit, 1.0 + 2 * self.TOLERANCE)

    def test_cell_in_two_libraries_of_a_corner_fails(self):
        both = {corner: [self.kit[corner], *files[1:]] for corner, files in self.liberty.items()}
        status, output = timing(self.placed, self.constraints, self.folder / "both", both)
        self.assertEqual(status, 1, output)
        self.assertIn(f"timing: {CELL} is defined at tt by sg13g2_stdcell_typ_1p20V_25C and"
                      " standin_dfrbpq_1_mos_tt, and OpenSTA would take one of them unseen", output)

    def test_cell_in_no_library_fails(self):
        none = {corner: [files[0], files[2]] for corner, files in self.liberty.items()}
        status, output = timing(self.placed, self.constraints, self.folder / "none", none)
        self.assertEqual(status, 1, output)
        self.assertIn(f"timing: no Liberty file read at tt defines {CELL}", output)

    def test_cell_missing_at_one_corner_fails(self):
        missing = dict(self.liberty)
        missing["ss"] = [self.liberty["ss"][0], self.liberty["ss"][2]]
        status, output = timing(self.placed, self.constraints, self.folder / "missing_at_ss", missing)
        self.assertEqual(status, 1, output)
        self.assertRegex(output, rf"Liberty cell \S+/{CELL} for corner ss/\w+ not found")

    def test_liberty_without_a_corner_fails(self):
        status, output = timing(self.placed, self.constraints, self.folder / "two_corners",
                                {"tt": self.liberty["tt"], "ss": self.liberty["ss"]})
        self.assertEqual(status, 2, output)
        self.assertIn("timing: CAIRN_TIMING_LIBERTY names ss tt, not tt, ss and ff", output)


if __name__ == "__main__":
    unittest.main()

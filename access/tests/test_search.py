"""Stick search tests"""

import argparse
import os
import pathlib
import shutil
import stat
import subprocess
import sys
import tempfile
import textwrap
import unittest

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "access"))

import search  # noqa: E402

CASES = ROOT / "tests" / "cases" / "access"
TOOL = ROOT / "build" / "tool" / "cairn"

STICK = textwrap.dedent("""\
    # Two inverters
    cell pair
    sites 5

    pin A input column 1
    pin Z output column 3 track 2

    devices top-nmos  X/A:0.5/VSS  VSS/X:0.5/Z
    devices top-pmos  X/A:0.9/VDD  VDD/X:0.9/Z
    """)


def scratch(test):
    folder = pathlib.Path(tempfile.mkdtemp(prefix="cairn_search_"))
    test.addCleanup(shutil.rmtree, folder, ignore_errors=True)
    return folder


def stand_in(folder, name, text):
    """An executable script standing in for a tool."""
    path = folder / name
    path.write_text("#!/bin/sh\n" + text)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return path


def make_stick(test, text=STICK):
    path = scratch(test) / "pair.sym"
    path.write_text(text)
    return search.Stick(path)


class StickLines(unittest.TestCase):
    def stick(self, text=STICK):
        return make_stick(self, text)

    def test_reads_pins_and_devices(self):
        print("stick: pins and devices lines read")
        stick = self.stick()
        self.assertEqual(stick.cell, "pair")
        self.assertEqual([(pin["net"], pin["column"], pin["track"]) for pin in stick.pins],
                         [("A", 1, None), ("Z", 3, 2)])
        self.assertEqual(sorted(stick.devices), ["top-nmos", "top-pmos"])

    def test_compose_puts_rows_after_their_devices(self):
        print("stick: searched rows written under their devices lines, pins and width replaced")
        stick = self.stick()
        text = stick.compose(6, {"top-pmos": [".", "X", "A:0.9", "VDD"], "top-nmos": [".", "X", "A:0.5", "VSS"]},
                             [(2, None), (4, 1)])
        lines = text.splitlines()
        self.assertIn("sites 6", lines)
        self.assertIn("pin A input column 2", lines)
        self.assertIn("pin Z output column 4 track 1", lines)
        nmos = next(i for i, line in enumerate(lines) if line.startswith("devices top-nmos"))
        self.assertTrue(lines[nmos + 1].startswith("row top-nmos"))
        self.assertEqual(lines[nmos + 1].split()[2:], [".", "X", "A:0.5", "VSS"])
        self.assertEqual(lines[0], "# Two inverters")

    def test_compose_replaces_a_given_row(self):
        print("stick: a row line already given is replaced where it stands")
        stick = self.stick(STICK + "row top-nmos X A:0.5 VSS X:0.5 Z\n")
        text = stick.compose(5, {"top-nmos": ["Z", "X:0.5", "VSS", "A:0.5", "X"]}, [(1, None), (3, 2)])
        rows = [line.split()[2:] for line in text.splitlines() if line.startswith("row ")]
        self.assertEqual(rows, [["Z", "X:0.5", "VSS", "A:0.5", "X"]])

    def test_no_devices_line_fails(self):
        print("stick: a stick with no devices line has nothing to search")
        with self.assertRaisesRegex(search.SearchError, "no devices line"):
            self.stick("cell pair\nsites 5\nrow top-nmos X A:0.5 VSS\n")

    def test_garbled_pin_line_fails(self):
        print("stick: a garbled pin line fails")
        with self.assertRaisesRegex(search.SearchError, "pin line"):
            self.stick(STICK.replace("pin A input column 1", "pin A input col 1"))

    def test_missing_stick_fails(self):
        print("stick: a missing stick fails")
        with self.assertRaisesRegex(search.SearchError, "no stick"):
            search.Stick(scratch(self) / "none.sym")


class Order(unittest.TestCase):
    TRAILS = {"bottom-nmos": [["A", "G:1", "B"], ["B", "G:1", "A"]], "top-nmos": [["C", "H:1", "D", "K:1", "E"]]}

    def test_trails_before_start_columns(self):
        print("order: trail combinations in order, and start columns within each")
        found = [choice for choice, _ in search.arrangements(self.TRAILS, 6)]
        self.assertEqual(found[:4], [
            {"bottom-nmos": (0, 0), "top-nmos": (0, 0)}, {"bottom-nmos": (0, 0), "top-nmos": (0, 1)},
            {"bottom-nmos": (0, 1), "top-nmos": (0, 0)}, {"bottom-nmos": (0, 1), "top-nmos": (0, 1)}])
        self.assertEqual(found[8], {"bottom-nmos": (1, 0), "top-nmos": (0, 0)})
        self.assertEqual(len(found), 16)

    def test_start_column_pads_with_breaks(self):
        print("order: a start column puts breaks before the trail")
        rows = [rows for choice, rows in search.arrangements(self.TRAILS, 5) if choice["bottom-nmos"] == (0, 2)]
        self.assertEqual(rows[0]["bottom-nmos"], [".", ".", "A", "G:1", "B"])

    def test_a_trail_wider_than_the_cell_is_left_out(self):
        print("order: nothing at a width under the longest trail")
        self.assertEqual(list(search.arrangements(self.TRAILS, 4)), [])

    def test_least_width_is_the_longest_rows_shortest_trail(self):
        print("order: the least width, with the longer row given first and last")
        short, long = [["A", "G:1", "B"]], [["A", "G:1", "B", "H:1", "C"], ["A", "G:1", "B", "H:1", "C", "K:1", "D"]]
        self.assertEqual(search.least_width({"bottom-nmos": short, "top-nmos": long}, {}), 5)
        self.assertEqual(search.least_width({"bottom-nmos": long, "top-nmos": short}, {}), 5)
        self.assertEqual(search.least_width({"bottom-nmos": short}, {"top-pmos": ["."] * 6}), 6)

    def test_pin_places_given_first_then_from_the_left(self):
        print("order: the stick's own pin place first, then the net's columns from the left")
        stick = make_stick(self)
        rows = {"top-nmos": ["X", "A:0.5", "VSS", "X:0.5", "Z"], "top-pmos": [".", "X", "A:0.9", "VDD", "X:0.9", "Z"]}
        places = search.pin_places(stick, rows)
        self.assertEqual(places[0], ((1, None), (3, 2)))
        self.assertEqual([place[0] for place in places[::3]], [(1, None), (2, None)])
        self.assertEqual([place[1] for place in places[:3]], [(3, 2), (4, None), (5, None)])


class Trails(unittest.TestCase):
    def trails(self, printed, status=0):
        folder = scratch(self)
        (folder / "pair.sym").write_text(STICK)
        stick = search.Stick(folder / "pair.sym")
        text = "".join(f"echo '{line}'\n" for line in printed.splitlines())
        cairn = stand_in(folder, "cairn", text + f"exit {status}\n")
        return search.read_trails(cairn, stick, 10)

    def test_reads_each_rows_trails_in_order(self):
        print("trails: each row's trails read in the tool's order")
        trails = self.trails("trail top-nmos 0 X A:0.5 VSS X:0.5 Z\ntrail top-nmos 1 Z X:0.5 VSS A:0.5 X\n"
                             "trail top-pmos 0 X A:0.9 VDD X:0.9 Z")
        self.assertEqual(len(trails["top-nmos"]), 2)
        self.assertEqual(trails["top-pmos"][0], ["X", "A:0.9", "VDD", "X:0.9", "Z"])

    def test_garbled_line_fails(self):
        print("trails: a line that is not a trail fails")
        with self.assertRaisesRegex(search.SearchError, "not 'trail ROW INDEX"):
            self.trails("trail top-nmos 0 X A:0.5 VSS\nrow top-pmos X")

    def test_out_of_order_fails(self):
        print("trails: a trail index out of order fails")
        with self.assertRaisesRegex(search.SearchError, "out of order"):
            self.trails("trail top-nmos 1 X A:0.5 VSS\ntrail top-pmos 0 X A:0.9 VDD")

    def test_a_row_without_trails_fails(self):
        print("trails: a searched row with no trail fails")
        with self.assertRaisesRegex(search.SearchError, "no trail for row top-pmos"):
            self.trails("trail top-nmos 0 X A:0.5 VSS")

    def test_a_note_on_stderr_is_passed_on(self):
        print("trails: the tool's note that a limit bit is printed, and the trails still read")
        folder = scratch(self)
        (folder / "pair.sym").write_text(STICK)
        cairn = stand_in(folder, "cairn", "echo 'trail top-nmos 0 X A:0.5 VSS'\necho 'trail top-pmos 0 X A:0.9 VDD'\n"
                                          "echo 'place: row top-nmos: the search stopped at the limit of 1 trail' >&2\n")
        trails = search.read_trails(cairn, search.Stick(folder / "pair.sym"), 1)
        self.assertEqual(len(trails["top-nmos"]), 1)

    def test_tool_failure_fails(self):
        print("trails: the tool's error is passed on")
        with self.assertRaisesRegex(search.SearchError, "no Euler trail"):
            self.trails("row top-nmos has no Euler trail", status=1)


class Verdicts(unittest.TestCase):
    """A fixture's verdict as the search reads it, from stand-ins for access/fixtures.py."""

    def verdict(self, script):
        folder = scratch(self)
        (folder / "fixtures.py").write_text(script)
        (folder / "pair.sym").write_text(STICK)
        args = argparse.Namespace(cairn=sys.executable, stick=str(folder / "pair.sym"), work=str(folder / "work"),
                                         site_lef=str(folder / "site.lef"), threads=1, openroad=None)
        finder = search.Search(args)
        saved = search.HERE
        search.HERE = folder
        self.addCleanup(setattr, search, "HERE", saved)
        return finder.fixture(folder, ["abutment", "--work", str(folder / "abutment")])

    def test_pass_line_and_exit_0_pass(self):
        print("verdicts: a pass line and exit 0 pass")
        self.assertEqual(self.verdict("print('abutment: pass, report in here')\n"),
                         (True, "abutment: pass, report in here"))

    def test_exit_0_without_a_pass_line_fails(self):
        print("verdicts: exit 0 with no pass line is an error, not a pass")
        with self.assertRaisesRegex(search.SearchError, "exited 0 without a pass line"):
            self.verdict("print('abutment: routed something')\n")

    def test_exit_1_after_a_pass_line_fails(self):
        print("verdicts: a pass line followed by a non-zero exit fails the candidate")
        passed, _ = self.verdict("import sys\nprint('abutment: pass, report in here')\nsys.exit(1)\n")
        self.assertFalse(passed)

    def test_exit_1_without_a_verdict_fails(self):
        print("verdicts: a crash with no verdict fails the candidate and names its log")
        passed, why = self.verdict("raise SystemExit(3)\n")
        self.assertFalse(passed)
        self.assertRegex(why, r"exit 3 with no verdict, see .*abutment\.log")


class Search(unittest.TestCase):
    """Whole searches on the transparent-low latch with its bottom NMOS row open. The tool places and
    routes each candidate. A stand-in for OpenROAD passes or fails every fixture run, so these tests
    judge the search and not the fixtures, which test_fixtures.py tests."""

    DRAWN = "row bottom-nmos  . stage2 Y:0.55 VSS stage2:0.55 output_b\n"

    def search(self, openroad, *more, drawn=None, pins=None):
        if not TOOL.is_file():
            raise AssertionError(f"{TOOL} is not built; make test-tool builds it")
        folder = scratch(self)
        stick = folder / "latch.sym"
        text = (CASES / "search_latch.sym").read_text()
        if drawn:
            text = text.replace("devices bottom-nmos", drawn + "devices bottom-nmos")
        if pins:
            net, column = pins.split()
            text = text.replace(f"pin {net} output column 1", f"pin {net} output column {column}")
        self.text = text
        stick.write_text(text)
        command = [sys.executable, str(ROOT / "access" / "search.py"), "--stick", str(stick), "--work",
                   str(folder / "work"), "--cairn", str(TOOL), "--openroad", str(CASES / openroad),
                   "--jobs", "2", "--threads", "1"] + [str(word) for word in more]
        print(f"\nrunning search.py with {openroad} {' '.join(command[-2:])}", flush=True)
        run = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        return run.returncode, run.stdout, stick.read_text()

    def test_first_candidate_fails_to_route_and_the_second_passes(self):
        print("search: try0 leaves stage2 unrouted, try1 passes and is written back")
        status, output, stick = self.search("passing_openroad", "--limit", 2)
        self.assertEqual(status, 0, output)
        self.assertRegex(output, r"\| try0 \| 9 \| bottom-nmos trail 0 from 1 \| D 3, CLK 4, Q 1 \| route: .*unrouted.*stage2")
        self.assertRegex(output, r"\| try1 \| 9 \| bottom-nmos trail 0 from 1 \| D 3, CLK 4, Q 8 \| pass \|")
        self.assertIn("pin Q output column 8", stick.splitlines())
        rows = [line.split()[1:] for line in stick.splitlines() if line.startswith("row bottom-nmos")]
        self.assertEqual(rows, [["bottom-nmos", ".", "stage2", "Y:0.55", "VSS", "stage2:0.55", "output_b"]])

    def test_limit_reached_before_a_pass_fails(self):
        print("search: a limit of one candidate stops after try0 and names it")
        status, output, stick = self.search("passing_openroad", "--limit", 1)
        self.assertEqual(status, 1, output)
        self.assertIn("search: FAIL, the limit of 1 candidates was reached after trying 1 candidates", output)
        self.assertRegex(output, r"\| try0 \| .* \| route: .*unrouted")
        self.assertNotIn("| try1 |", output)
        self.assertEqual(stick, self.text)

    def test_a_failing_fixture_fails_its_candidate(self):
        print("search: OpenROAD failing every run fails the candidate that routes")
        status, output, stick = self.search("failing_openroad", "--limit", 2)
        self.assertEqual(status, 1, output)
        self.assertRegex(output, r"\| try1 \| .* \| abutment: FAIL, OpenROAD exited with 3")
        self.assertEqual(stick, self.text)

    def test_a_drawing_that_passes_is_kept_as_it_is(self):
        print("search: the stick as drawn, with Q on column 8, is try0, passes and is left untouched")
        status, output, stick = self.search("passing_openroad", "--limit", 1, drawn=self.DRAWN, pins="Q 8")
        self.assertEqual(status, 0, output)
        self.assertRegex(output, r"\| try0 \| 9 \| as drawn \| D 3, CLK 4, Q 8 \| pass \|")
        self.assertIn("is the stick as drawn", output)
        self.assertEqual(stick, self.text)

    def test_a_drawing_that_fails_is_not_tried_again(self):
        print("search: the stick as drawn fails to route, and its arrangement is not tried a second time")
        status, output, stick = self.search("passing_openroad", "--limit", 2, drawn=self.DRAWN)
        self.assertEqual(status, 0, output)
        self.assertRegex(output, r"\| try0 \| 9 \| as drawn \| D 3, CLK 4, Q 1 \| route: .*unrouted")
        self.assertRegex(output, r"\| try1 \| 9 \| bottom-nmos trail 0 from 1 \| D 3, CLK 4, Q 8 \| pass \|")
        self.assertIn("pin Q output column 8", stick.splitlines())

    def test_no_width_that_places_fails(self):
        print("search: widths too narrow for every row fail")
        status, output, _ = self.search("passing_openroad", "--least", 5, "--most", 6)
        self.assertEqual(status, 1, output)
        self.assertIn("search: FAIL, no candidate of 5 to 6 sites passed after trying 0 candidates", output)


if __name__ == "__main__":
    unittest.main()

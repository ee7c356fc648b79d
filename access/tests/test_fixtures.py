"""Pin-access and abutment fixture tests"""

import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "access"))

import fixtures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "access"
SITE = ROOT / "lef" / "cairn_site.lef"
TOOL = ROOT / "build" / "tool" / "cairn"


def scratch(test):
    folder = pathlib.Path(tempfile.mkdtemp(prefix="cairn_access_"))
    test.addCleanup(shutil.rmtree, folder, ignore_errors=True)
    return folder


def fixture(*arguments):
    """Exit status and output of access/fixtures.py."""
    print(f"\nrunning fixtures.py {' '.join(str(a) for a in arguments[:3])}", flush=True)
    run = subprocess.run([sys.executable, str(ROOT / "access" / "fixtures.py")] + [str(a) for a in arguments],
                         cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return run.returncode, run.stdout


def one_placement(cell, lef, work, report, *more):
    return fixture("pin-access", "--cell", cell, "--lef", lef, "--lef", SITE, "--work", work,
                   "--report", report, "--threads", 2, "--orientations", "R0", "--x-phases", 0,
                   "--y-phases", 0, *more)


def seven_site_lef(folder):
    """The LEF of the seven-site latch, built by the tool from its stick."""
    if not TOOL.is_file():
        raise AssertionError(f"{TOOL} is not built; make test-tool builds it")
    subprocess.run([str(TOOL), "place", str(CASES / "tspc_lath_seven_sites.sym"), "-o", str(folder / "latch.grid")],
                   check=True, cwd=ROOT)
    subprocess.run([str(TOOL), "route", str(folder / "latch.grid"), "--layers", "Metal1,Metal2",
                    "-o", str(folder / "latch.gds"), "--lef", str(folder / "latch.lef")], check=True, cwd=ROOT)
    return folder / "latch.lef"


def placement(name, counts):
    return {"name": name, "pins": {pin: {"access_points": [{}] * count, "preferred": count > 0}
                                   for pin, count in counts.items()}}


class LefReading(unittest.TestCase):
    def test_reads_size_and_pins(self):
        macros, _ = fixtures.read_lef(CASES / "edge_macro.lef")
        self.assertEqual(macros["edge_pins"]["size"], (1440, 7560))
        self.assertEqual(macros["edge_pins"]["pins"], {"A": "SIGNAL", "B": "SIGNAL", "VDD": "POWER", "VSS": "GROUND"})

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(fixtures.FixtureError, "no such LEF file"):
            fixtures.read_lef(CASES / "nokit.lef")

    def test_cut_short_fails(self):
        text = (CASES / "hand_macros.lef").read_text()
        path = scratch(self) / "cut.lef"
        path.write_text(text[:text.index("END access_one")])
        with self.assertRaisesRegex(fixtures.FixtureError, "MACRO access_one has no END"):
            fixtures.read_lef(path)

    def test_garbled_size_fails(self):
        path = scratch(self) / "garbled.lef"
        path.write_text((CASES / "hand_macros.lef").read_text().replace("SIZE 1.44 BY 7.56", "SIZE 1.44 7.56", 1))
        with self.assertRaisesRegex(fixtures.FixtureError, "SIZE of access_none"):
            fixtures.read_lef(path)

    def test_unknown_cell_fails(self):
        with self.assertRaisesRegex(fixtures.FixtureError, "cell nokit_latch is in none of"):
            fixtures.find_macro([CASES / "hand_macros.lef"], "nokit_latch")


class TrackPitches(unittest.TestCase):
    def test_reads_the_platform_pitches(self):
        path = scratch(self) / "make_tracks.tcl"
        path.write_text("make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48\n"
                        "make_tracks Metal2 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42\n")
        self.assertEqual(fixtures.track_pitches(path), (420, 480))

    def test_garbled_pitch_fails(self):
        path = scratch(self) / "make_tracks.tcl"
        path.write_text("make_tracks Metal1 -y_pitch 0.48\nmake_tracks Metal2 -x_pitch nokit\n")
        with self.assertRaisesRegex(fixtures.FixtureError, "no Metal1 -y_pitch or Metal2 -x_pitch"):
            fixtures.track_pitches(path)

    def test_missing_layer_fails(self):
        path = scratch(self) / "make_tracks.tcl"
        path.write_text("make_tracks Metal1 -y_pitch 0.48\n")
        with self.assertRaisesRegex(fixtures.FixtureError, "no Metal1 -y_pitch or Metal2 -x_pitch"):
            fixtures.track_pitches(path)


class Placements(unittest.TestCase):
    def setUp(self):
        self.grid = fixtures.Grid(site_width=480, row_height=3780, x_pitch=420, y_pitch=480)

    def test_seven_by_eight_phases_in_four_orientations(self):
        placements = fixtures.pin_access_placements(self.grid, 3840)
        self.assertEqual(len(placements), 224)
        self.assertEqual(sorted({p["x_phase"] for p in placements}), [0, 60, 120, 180, 240, 300, 360])
        self.assertEqual(sorted({p["y_phase"] for p in placements}), [0, 60, 120, 180, 240, 300, 360, 420])
        self.assertEqual(len({(p["orient"], p["x_phase"], p["y_phase"]) for p in placements}), 224)

    def test_phases_by_hand(self):
        # Phase 3 in x is 3 sites, 1.44 um, past a multiple of 3.36 um: 1.44 - 0.42 * 3 = 0.18 um.
        # Phase 5 in y is 5 rows, 18.9 um, past a multiple of 30.24 um: 18.9 - 0.48 * 39 = 0.18 um.
        placements = fixtures.pin_access_placements(self.grid, 3840, ["MX"], [3], [5])
        self.assertEqual([(p["name"], p["x_phase"], p["y_phase"]) for p in placements], [("MX_x3_y5", 180, 180)])

    def test_instances_stay_apart(self):
        placements = fixtures.pin_access_placements(self.grid, 3840)
        for a in placements:
            for b in placements:
                if a is not b:
                    self.assertTrue(abs(a["x"] - b["x"]) >= 3840 + 480 or abs(a["y"] - b["y"]) >= 7560 + 480)

    def test_abutment_groups(self):
        groups, placements = fixtures.abutment_placements(self.grid, "cell", 3840, {"sg13g2_inv_1": 1440})
        self.assertEqual(len(groups), 12)
        pairs = [(g[0][1], g[1][1]) for g in groups[:8]]
        self.assertEqual(pairs, [("R0", "R0"), ("R0", "MY"), ("MY", "R0"), ("MY", "MY"),
                                 ("MX", "MX"), ("MX", "R180"), ("R180", "MX"), ("R180", "R180")])
        left, right = placements[0], placements[1]
        self.assertEqual(right["x"] - left["x"], 3840)
        kit = [p for p in placements if p["name"].startswith("g8_0")]
        self.assertEqual([(p["orient"], p["y"] - left["y"] - 8 * 30240) for p in kit], [("R0", 0), ("MX", 3780)])
        cell = next(p for p in placements if p["name"] == "g8_1")
        self.assertEqual((cell["x"], kit[0]["x"]), (left["x"], left["x"] - 1440))

        # Every group at one place against the tracks: y on 30.24 um steps, the Cairn cell at x0
        self.assertEqual({p["y"] % 30240 for p in placements if p["orient"] in ("R0", "MY")}, {0})
        self.assertEqual({p["x"] for p in placements if p["name"].endswith("_1") or p["name"].endswith("_0")
                          and p["master"] == "cell"}, {left["x"], left["x"] + 3840})


class WorstPlacement(unittest.TestCase):
    def test_least_in_both_orders(self):
        fewer, more = placement("MX_x1_y2", {"D": 2}), placement("R0_x0_y0", {"D": 5})
        self.assertEqual(fixtures.worst_placement([fewer, more], "D"), (2, "MX_x1_y2"))
        self.assertEqual(fixtures.worst_placement([more, fewer], "D"), (2, "MX_x1_y2"))

    def test_report_without_a_pin_result_fails(self):
        placements = [dict(placement("R0_x0_y0", {"A": 1}), orient="R0", x_phase=0, y_phase=0)]
        with self.assertRaisesRegex(fixtures.FixtureError, "no result for pin B at R0_x0_y0"):
            fixtures.pin_access_report("access_one", CASES / "hand_macros.lef", "26Q2", placements, ["A", "B"], "test")

    def test_tie_goes_to_the_first(self):
        a, b = placement("R0_x0_y0", {"D": 3}), placement("MY_x0_y0", {"D": 3})
        self.assertEqual(fixtures.worst_placement([a, b], "D"), (3, "R0_x0_y0"))
        self.assertEqual(fixtures.worst_placement([b, a], "D"), (3, "MY_x0_y0"))

    def test_no_placement_fails(self):
        with self.assertRaisesRegex(fixtures.FixtureError, "no placement"):
            fixtures.worst_placement([], "D")

    def test_report_names_the_worst_and_fails_on_none(self):
        lef = CASES / "hand_macros.lef"
        placements = [dict(placement("R0_x0_y0", {"A": 4}), orient="R0", x_phase=0, y_phase=0),
                      dict(placement("MY_x2_y1", {"A": 0}), orient="MY", x_phase=120, y_phase=420)]
        text, failures = fixtures.pin_access_report("access_one", lef, "26Q2", placements, ["A"], "test")
        self.assertIn("| A | 1 of 2 | 0 | MY_x2_y1 | 4 |", text)
        self.assertIn("| MY_x2_y1 | MY | 0.12 | 0.42 | none |", text)
        self.assertIn("| Result | fail |", text)
        self.assertEqual(failures, [("MY_x2_y1", "A")])


class StaleReport(unittest.TestCase):
    def setUp(self):
        self.folder = scratch(self)
        self.lef = CASES / "hand_macros.lef"
        placements = [dict(placement("R0_x0_y0", {"A": 1}), orient="R0", x_phase=0, y_phase=0)]
        self.text, _ = fixtures.pin_access_report("access_one", self.lef, "26Q2", placements, ["A"], "test")
        self.report = self.folder / "access_one.md"
        self.report.write_text(self.text)

    def test_report_of_this_lef_and_version_passes(self):
        fixtures.check_report(self.report, self.lef, "26Q2")

    def test_another_lef_fails(self):
        with self.assertRaisesRegex(fixtures.FixtureError, "stale: it names LEF SHA-256"):
            fixtures.check_report(self.report, CASES / "edge_macro.lef", "26Q2")

    def test_another_openroad_fails(self):
        with self.assertRaisesRegex(fixtures.FixtureError, "stale: it names OpenROAD 26Q2, and this OpenROAD is 26Q1"):
            fixtures.check_report(self.report, self.lef, "26Q1")

    def test_failed_report_fails(self):
        self.report.write_text(self.text.replace("| Result | pass |", "| Result | fail |"))
        with self.assertRaisesRegex(fixtures.FixtureError, "fixture failed on this LEF"):
            fixtures.check_report(self.report, self.lef, "26Q2")

    def test_report_without_its_rows_fails(self):
        self.report.write_text(re.sub(r"\| OpenROAD \|.*\n", "", self.text))
        with self.assertRaisesRegex(fixtures.FixtureError, "no 'OpenROAD' row"):
            fixtures.check_report(self.report, self.lef, "26Q2")

    def test_missing_report_fails(self):
        with self.assertRaisesRegex(fixtures.FixtureError, "no pin-access report"):
            fixtures.check_report(self.folder / "nokit.md", self.lef, "26Q2")

    def test_check_of_make_cells_fails_on_a_report_of_another_openroad(self):
        self.report.write_text(self.text.replace("| OpenROAD | 26Q2 |", "| OpenROAD | 25Q4 |"))
        status, output = fixture("stale", "--cell", "access_one", "--lef", self.lef, "--report", self.report)
        self.assertEqual(status, 1, output)
        self.assertIn("stale: it names OpenROAD 25Q4", output)

    def test_check_of_make_cells_fails_on_a_report_of_another_lef(self):
        status, output = fixture("stale", "--cell", "access_one", "--lef", CASES / "edge_macro.lef",
                                 "--report", self.report)
        self.assertEqual(status, 1, output)
        self.assertIn("stale", output)


class IfChanged(unittest.TestCase):
    """make fixtures runs the pin-access fixture only for a cell whose report is out of date."""

    def setUp(self):
        self.folder = scratch(self)
        self.lef = CASES / "hand_macros.lef"
        version = fixtures.openroad_version("openroad")
        placements = [dict(placement("R0_x0_y0", {"A": 1}), orient="R0", x_phase=0, y_phase=0)]
        self.text, _ = fixtures.pin_access_report("access_one", self.lef, version, placements, ["A"], "test")
        self.report = self.folder / "access_one.md"

    def run_if_changed(self):
        return one_placement("access_one", self.lef, self.folder / "work", self.report, "--if-changed")

    def test_report_of_this_lef_is_not_run_again(self):
        self.report.write_text(self.text)
        status, output = self.run_if_changed()
        self.assertEqual(status, 0, output)
        self.assertIn("not run again", output)
        self.assertFalse((self.folder / "work").exists())

    def test_failed_report_of_this_lef_fails_without_a_run(self):
        self.report.write_text(self.text.replace("| Result | pass |", "| Result | fail |"))
        status, output = self.run_if_changed()
        self.assertEqual(status, 1, output)
        self.assertIn("fixture failed on this LEF", output)
        self.assertFalse((self.folder / "work").exists())

    def test_report_of_another_lef_is_run_again(self):
        self.report.write_text(self.text.replace(fixtures.sha256(self.lef), "0" * 64))
        status, output = self.run_if_changed()
        self.assertEqual(status, 0, output)
        self.assertIn("is stale", output)
        self.assertIn(fixtures.sha256(self.lef), self.report.read_text())


class DrcReport(unittest.TestCase):
    def test_counts_violations(self):
        path = scratch(self) / "drc.rpt"
        path.write_text("violation type: Metal Spacing\n\tsrcs: net:a net:b\n"
                        "\tbbox = (1.0, 2.0) - (1.1, 2.2) on Layer Metal2\n"
                        "violation type: Short\n\tsrcs: net:a net:c\n\tbbox = (1.0, 2.0) - (1.1, 2.2) on Layer Metal1\n")
        self.assertEqual(fixtures.drc_count(path), 2)

    def test_empty_report_is_no_violation(self):
        path = scratch(self) / "drc.rpt"
        path.write_text("")
        self.assertEqual(fixtures.drc_count(path), 0)

    def test_unread_line_fails(self):
        path = scratch(self) / "drc.rpt"
        path.write_text("violation type: Metal Spacing\nsomething else\n")
        with self.assertRaisesRegex(fixtures.FixtureError, "unread line 'something else'"):
            fixtures.drc_count(path)

    def test_missing_report_fails(self):
        with self.assertRaisesRegex(fixtures.FixtureError, "wrote no DRC report"):
            fixtures.drc_count(scratch(self) / "drc.rpt")

    def test_reads_pins_without_access(self):
        log = ("[INFO DRT-0165] Start pin access.\n"
               "[ERROR DRT-0073] No access point for R0_x0_y0/D (cairn_tspclath_1).\n"
               "[ERROR DRT-0073] No access point for g1_0/Q (cairn_tspclath_1).\n")
        self.assertEqual(fixtures.no_access(log), ["R0_x0_y0/D", "g1_0/Q"])


class PinAccessRuns(unittest.TestCase):
    """The fixture in OpenROAD on hand-worked macros and on the seven-site latch, at one placement each."""

    def test_pin_with_no_room_fails(self):
        folder = scratch(self)
        status, output = one_placement("access_none", CASES / "hand_macros.lef", folder / "work",
                                       folder / "access_none.md")
        self.assertEqual(status, 1, output)
        self.assertIn("pin A has no access point at R0_x0_y0", output)
        self.assertIn("| A | 0 of 1 | 0 | R0_x0_y0 | 0 |", (folder / "access_none.md").read_text())

    def test_pin_with_room_for_one_passes(self):
        folder = scratch(self)
        status, output = one_placement("access_one", CASES / "hand_macros.lef", folder / "work",
                                       folder / "access_one.md")
        self.assertEqual(status, 0, output)
        self.assertIn("| A | 1 of 1 | 1 | R0_x0_y0 | 1 |", (folder / "access_one.md").read_text())

    def test_seven_site_latch_fails_on_pin_d(self):
        folder = scratch(self)
        status, output = one_placement("cairn_tspclath_1", seven_site_lef(folder), folder / "work",
                                       folder / "latch.md")
        self.assertEqual(status, 1, output)
        self.assertIn("pin D has no access point at R0_x0_y0", output)
        report = (folder / "latch.md").read_text()
        self.assertRegex(report, r"\| CLK \| 1 of 1 \| [1-9]")
        self.assertIn("| D | 0 of 1 | 0 | R0_x0_y0 | 0 |", report)

    def test_garbled_lef_fails_before_openroad(self):
        folder = scratch(self)
        text = (CASES / "hand_macros.lef").read_text()
        (folder / "cut.lef").write_text(text[:text.index("END access_one")])
        status, output = one_placement("access_one", folder / "cut.lef", folder / "work", folder / "report.md")
        self.assertEqual(status, 1, output)
        self.assertIn("has no END; the file is cut short or garbled", output)

    def test_unknown_cell_fails(self):
        folder = scratch(self)
        status, output = one_placement("nokit_latch", CASES / "hand_macros.lef", folder / "work", folder / "report.md")
        self.assertEqual(status, 1, output)
        self.assertIn("cell nokit_latch is in none of", output)

    def test_openroad_error_fails(self):
        folder = scratch(self)
        status, output = one_placement("access_one", CASES / "hand_macros.lef", folder / "work", folder / "report.md",
                                       "--openroad", CASES / "failing_openroad")
        self.assertEqual(status, 1, output)
        self.assertIn("OpenROAD exited with 3 and no result", output)
        self.assertIn("[ERROR ORD-9999] stand-in openroad failed on purpose", output)
        self.assertFalse((folder / "report.md").exists())


class ConnectivityCheck(unittest.TestCase):
    def test_sees_a_missing_and_a_cut_wire(self):
        folder = scratch(self)
        platform = fixtures.platform_files(pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
                                           / "platforms" / "ihp-sg13g2")
        job = {"mode": "abutment", "cell": "sg13g2_dlhq_1", "lefs": [str(platform["tech"]), str(platform["cells"])],
               "tracks": str(platform["tracks"]), "layers": fixtures.ROUTING_LAYERS, "die": [0, 0, 30.24, 22.68],
               "io_pins": True, "instances": [{"name": "u1", "master": "sg13g2_dlhq_1", "orient": "R0",
                                               "x": 10.08, "y": 7.56}]}
        (folder / "job.json").write_text(json.dumps(job))
        print("\nrouting one sg13g2_dlhq_1 to its I/O pins", flush=True)
        run = subprocess.run(["openroad", "-python", "-no_splash", "-exit", str(HERE / "connectivity_case.py"),
                              str(folder / "job.json")], cwd=folder, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True)
        self.assertEqual(run.returncode, 0, run.stdout)
        verdicts = re.findall(r"^(routed|no wire|cut wire) (\S+) (True|False)$", run.stdout, re.MULTILINE)
        self.assertEqual([v for v in verdicts if v[0] == "routed"],
                         [("routed", f"u1_{pin}", "True") for pin in ("D", "GATE", "Q")])
        self.assertEqual([v for v in verdicts if v[0] != "routed"],
                         [("no wire", "u1_D", "False"), ("cut wire", "u1_GATE", "False")])


class AbutmentRuns(unittest.TestCase):
    """The routed fixture on test macros, with detailed_route held to two iterations."""

    def run_abutment(self, cell, lef=CASES / "edge_macro.lef"):
        folder = scratch(self)
        return fixture("abutment", "--cell", cell, "--lef", lef, "--lef", SITE,
                       "--work", folder / "work", "--threads", 2, "--iterations", 2)

    def stand_in(self, markers):
        folder = scratch(self)
        os.environ["CAIRN_TEST_MARKERS"] = markers
        self.addCleanup(os.environ.pop, "CAIRN_TEST_MARKERS")
        return fixture("abutment", "--cell", "edge_via", "--lef", CASES / "edge_macro.lef", "--lef", SITE,
                       "--work", folder / "work", "--openroad", CASES / "disagreeing_openroad")

    def test_markers_and_report_that_disagree_fail(self):
        status, output = self.stand_in("1")
        self.assertEqual(status, 1, output)
        self.assertIn("the database holds 1 DRC markers and", output)

    def test_markers_and_report_that_agree_pass(self):
        status, output = self.stand_in("0")
        self.assertEqual(status, 0, output)
        self.assertIn("| DRC violations left | 0 |", output)

    def test_database_without_markers_fails(self):
        status, output = self.stand_in("none")
        self.assertEqual(status, 1, output)
        self.assertIn("no DRC marker category", output)

    def test_seven_site_latch_fails_for_want_of_access(self):
        status, output = self.run_abutment("cairn_tspclath_1", seven_site_lef(scratch(self)))
        self.assertEqual(status, 1, output)
        self.assertRegex(output, r"pin g\d+_\d/D has no access point")
        self.assertIn("pins without access, so detailed_route stopped", output)

    def test_via_pad_at_the_shared_edge_fails(self):
        status, output = self.run_abutment("edge_via")
        self.assertEqual(status, 1, output)
        self.assertRegex(output, r"\| DRC violations left \| [1-9]")

    @unittest.expectedFailure
    def test_pin_metal2_at_the_shared_edge_fails(self):
        # Listed miss: detailed_route does not judge fixed metal of two abutted cells against each other
        status, output = self.run_abutment("edge_pins")
        self.assertEqual(status, 1, output)


if __name__ == "__main__":
    unittest.main()

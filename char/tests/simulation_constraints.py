# Setup and hold between the constraint slews

import concurrent.futures
import os
import pathlib
import sys
import unittest

# second_simulation puts char/ on the path as well, for libertyfile and the characteriser.
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from second_simulation import CASES, EXTRACTED, ROOT, CheckError, read_library, report, require_file, scratch_folder  # noqa: E402
from libertyfile import CONSTRAINT_VARIABLES, Library, LibertyError  # noqa: E402
import characterise  # noqa: E402
import deck  # noqa: E402
import ngspice  # noqa: E402
import recipe as recipes  # noqa: E402
import tables  # noqa: E402

LIMITS = ROOT / "signoff" / "cairn.limits.toml"
CORNERS = ("tt", "ss", "ff")
CELLS = ("cairn_tspclath_1", "cairn_tspclatl_1", "cairn_tspcdff_1")

# The kit's second slew, at which the datasheets read every figure
SLEW = 0.0966e-9

# Tables of D rising and D falling
TABLES = {1: "rise_constraint", 0: "fall_constraint"}
CHECKS = ("setup", "hold")


# Liberty

def constraint_tables(library, cell):
    """{(check, D level): table} of the cell's setup and hold against the closing or active CLK edge."""
    if cell not in library.cell_names():
        raise CheckError(f"{library.source} holds no cell {cell}; make lib and make views put it there")
    try:
        found = library.cell(cell)
        if found.kind == "latch":
            data, enable, _ = found.latch_pins()
            timings = {check: found.pin(data).timing(enable, f"{check}_{found.latch_edges().closing}") for check in CHECKS}
        else:
            flip_flop = found.flip_flop()
            timings = {check: flip_flop.constraint(check) for check in CHECKS}
        return {(check, level): timings[check].table(name).require(CONSTRAINT_VARIABLES)
                for check in CHECKS for level, name in TABLES.items()}
    except LibertyError as error:
        raise CheckError(str(error)) from None


def points(table):
    """The D and CLK slews tried: the kit's second slew on both pins, and a quarter and three quarters of the way across
    each diagonal cell of the table, where the characteriser tries no point of its own."""
    data, clock = table.index
    found = [(SLEW, SLEW)]
    for index in range(min(len(data), len(clock)) - 1):
        for share in (0.25, 0.75):
            found.append((data[index] + share * (data[index + 1] - data[index]), clock[index] + share * (clock[index + 1] - clock[index])))
    return found


def trials(library, cell):
    """(check, D level, D slew, CLK slew, interpolated value, value tried) of every trial of the cell."""
    found = []
    for (check, level), table in constraint_tables(library, cell).items():
        for data_slew, clock_slew in points(table):
            try:
                value = table.lookup(data_slew, clock_slew)
            except LibertyError as error:
                raise CheckError(str(error)) from None
            found.append((check, level, data_slew, clock_slew, value, value + tables.allowance(value)))
    return found


# Simulation

def corner_of(name):
    corners = {corner.name: corner for corner in characterise.spec_corners(LIMITS)}
    if name not in corners:
        raise CheckError(f"{LIMITS} has no corner {name}")
    return corners[name]


def simulate(cell, corner, folder, netlists=EXTRACTED):
    """Each trial of the cell at the corner, judged by the characteriser's rule."""
    liberty = ROOT / "lib" / f"cairn_mos_{corner}.lib"
    netlist = pathlib.Path(netlists) / f"{cell}.spice"
    require_file(netlist, "extracted netlist", "make pex")
    tried = trials(read_library(liberty), cell)
    try:
        bench = deck.Bench(recipes.Recipe(ROOT / "char" / "cells" / f"{cell}.toml"), netlist, corner_of(corner),
                           pathlib.Path(folder) / f"{cell}_{corner}", ngspice.Tally())
        characterisation = tables.Characterisation(bench)
        characterisation.allowed_droop()
        characterisation.check_states()
        judged = characterisation.constraint_trials([(check, level, data_slew, clock_slew, value)
                                                     for check, level, data_slew, clock_slew, _, value in tried])
    except (OSError, ValueError, RuntimeError) as error:
        raise CheckError(f"{cell} at {corner}: {error}") from None
    return [(*trial, *verdict) for trial, verdict in zip(tried, judged)]


def describe(cell, corner, trial):
    check, level, data_slew, clock_slew, value, tried, passed, why = trial
    edge = "rising" if level else "falling"
    return (f"{cell} {corner} {check} of D {edge} at D {data_slew * 1e9:.4g} ns, CLK {clock_slew * 1e9:.4g} ns: "
            f"Liberty {value * 1e12:.1f} ps, tried at {tried * 1e12:.1f} ps, " + ("passes" if passed else f"fails, {why}"))


class BetweenSlews(unittest.TestCase):
    """Every cell at tt, ss and ff, simulated once in a pool of CAIRN_JOBS workers and judged by the tests below.

    A run that cannot finish stops the class with an error.
    """

    results = {}

    @classmethod
    def setUpClass(cls):
        jobs = int(os.environ.get("CAIRN_JOBS", "2"))
        with scratch_folder() as folder, concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {(cell, corner): pool.submit(simulate, cell, corner, folder) for cell in CELLS for corner in CORNERS}
            for key, future in futures.items():
                cls.results[key] = future.result()
                report(f"simulated the setup and hold trials of {key[0]} at {key[1]}")

    def check_cell(self, cell):
        faults = []
        for corner in CORNERS:
            for trial in self.results[cell, corner]:
                report(describe(cell, corner, trial))
                if not trial[6]:
                    faults.append(describe(cell, corner, trial))
        self.assertEqual(faults, [], "\n".join(faults))

    def test_high_latch(self):
        self.check_cell("cairn_tspclath_1")

    def test_low_latch(self):
        self.check_cell("cairn_tspclatl_1")

    def test_flip_flop(self):
        self.check_cell("cairn_tspcdff_1")


class Reading(unittest.TestCase):
    CASE = CASES / "cairn_tspclath_1_tt.lib"
    FLIP_FLOP_CASE = CASES / "cairn_tspcdff_1_tt.lib"

    def test_latch_trials_read_the_closing_edge(self):
        report(f"reading the trials of {self.CASE.name}")
        found = trials(Library.read(self.CASE), "cairn_tspclath_1")
        self.assertEqual(len(found), 4 * 5)

        # The setup of D rising at the kit's second slew is an index point, 0.0961 ns.
        setup = [trial for trial in found if trial[:2] == ("setup", 1) and trial[2] == SLEW][0]
        self.assertAlmostEqual(setup[4], 0.0961e-9, delta=1e-18)
        self.assertAlmostEqual(setup[5], 0.0961e-9 + 0.05 * 0.0961e-9, delta=1e-18)

        # A quarter of the way from 0.0186 to 0.0966 ns on both pins, 0.0381 ns, the hold of D falling is
        # 0.5625 * -0.0188 + 0.1875 * -0.0121 + 0.1875 * -0.0342 + 0.0625 * -0.0277 = -0.0209875 ns, tried 2 ps later.
        hold = [trial for trial in found if trial[:2] == ("hold", 0) and abs(trial[2] - 0.0381e-9) < 1e-15][0]
        self.assertAlmostEqual(hold[3], 0.0381e-9, delta=1e-15)
        self.assertAlmostEqual(hold[4], -0.0209875e-9, delta=1e-15)
        self.assertAlmostEqual(hold[5], -0.0189875e-9, delta=1e-15)

    def test_flip_flop_trials_read_the_active_edge(self):
        report(f"reading the trials of {self.FLIP_FLOP_CASE.name}")
        found = trials(Library.read(self.FLIP_FLOP_CASE), "cairn_tspcdff_1")
        setup = [trial for trial in found if trial[:2] == ("setup", 1) and trial[2] == SLEW][0]
        self.assertAlmostEqual(setup[4], 0.0724e-9, delta=1e-18)

    def test_hold_against_the_other_edge_fails(self):
        report(f"reading a copy of {self.CASE.name} whose hold is taken against CLK rising")
        case = self.CASE.read_text()
        swapped = case.replace("timing_type : hold_falling;", "timing_type : hold_rising;")
        self.assertNotEqual(swapped, case)
        with self.assertRaisesRegex(CheckError, "hold_falling"):
            trials(Library.parse(swapped, "swapped.lib"), "cairn_tspclath_1")

    def test_missing_table_fails(self):
        report(f"reading a copy of {self.CASE.name} without a fall_constraint in its setup")
        case = self.CASE.read_text()
        setup = case.index("timing_type : setup_falling;")
        cut = case[:setup] + case[setup:].replace("fall_constraint", "fall_transition", 1)
        with self.assertRaises(CheckError):
            trials(Library.parse(cut, "cut.lib"), "cairn_tspclath_1")

    def test_point_outside_the_index_fails(self):
        report(f"reading a copy of {self.CASE.name} whose constraint index starts above the kit's second slew")
        case = self.CASE.read_text()
        moved = case.replace('index_1 ("0.0186, 0.0966, 0.3294");\n          index_2 ("0.0186, 0.0966, 0.3294");',
                             'index_1 ("0.1, 0.2, 0.3294");\n          index_2 ("0.1, 0.2, 0.3294");')
        self.assertNotEqual(moved, case)
        with self.assertRaisesRegex(CheckError, "extrapolation is refused"):
            trials(Library.parse(moved, "moved.lib"), "cairn_tspclath_1")

    def test_missing_cell_or_file_fails(self):
        report(f"reading the low latch from {self.CASE.name}, and a Liberty file that is not there")
        with self.assertRaisesRegex(CheckError, "holds no cell cairn_tspclatl_1"):
            trials(Library.read(self.CASE), "cairn_tspclatl_1")
        with scratch_folder() as folder:
            with self.assertRaisesRegex(CheckError, "no Liberty file"):
                read_library(pathlib.Path(folder) / "absent.lib")

    def test_missing_netlist_fails(self):
        report("simulating a cell from a folder without its extracted netlist")
        with scratch_folder() as folder:
            with self.assertRaisesRegex(CheckError, "no extracted netlist"):
                simulate("cairn_tspclath_1", "tt", folder, netlists=folder)

    def test_unknown_corner_fails(self):
        report("finding the corner nokit in the specification")
        with self.assertRaisesRegex(CheckError, "has no corner nokit"):
            corner_of("nokit")


if __name__ == "__main__":
    unittest.main()

# Second simulation of CLK to Q

import pathlib
import re
import sys
import unittest

# second_simulation puts char/ on the path as well, for libertyfile.
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from second_simulation import (CASES, EXTRACTED, LIBERTY, ROOT, CheckError, read_library,  # noqa: E402
                               read_values, report, require_file, run_ngspice, scratch_folder)
from libertyfile import DELAY_VARIABLES, Library, LibertyError  # noqa: E402
from tables import allowance  # noqa: E402

CASE_LIBERTY = CASES / "cairn_tspclath_1_tt.lib"
LOW_CASE_LIBERTY = CASES / "cairn_tspclatl_1_tt.lib"
FLIP_FLOP_CASE_LIBERTY = CASES / "cairn_tspcdff_1_tt.lib"

# Cells, each with its deck, the CLK edge that moves Q and the Liberty arc of that edge: the edge that opens
# a latch, and the edge on which the flip-flop takes D
# The decks are written apart from the characteriser, so that an edge or sense that it swaps differs from them.
CELLS = {
    "cairn_tspclath_1": (CASES / "clk_to_q_tt.sp", "rose", "rising_edge"),
    "cairn_tspclatl_1": (CASES / "clk_to_q_low_tt.sp", "fell", "falling_edge"),
    "cairn_tspcdff_1": (CASES / "clk_to_q_dff_tt.sp", "rose", "rising_edge"),
}

TOLERANCE = 0.05

MEASUREMENTS = (
    "supply_voltage", "input_slew", "output_load",
    "q_rise_stored", "q_fall_stored",
    "clk_to_q_rise", "clk_to_q_fall",
    "q_rise_final", "q_fall_final",
)

# The latches at ff and the largest CLK slew of their tables, after a sharp D edge, from the starts that two clock
# histories reach: every CLK edge at that slew, and the edges before the measured one at the sharpest slew. A delay
# must be that of the slowest start, so each entry is held to the slower. Each deck is written for one latch,
# apart from the characteriser.
SLOW_CELLS = {
    "cairn_tspclath_1": CASES / "clk_to_q_slow_ff.sp",
    "cairn_tspclatl_1": CASES / "clk_to_q_slow_low_ff.sp",
}
SLOW_LIBERTY = ROOT / "lib" / "cairn_mos_ff.lib"

# D moves at the sharpest slew of the tables, and Q carries the first and second loads.
SLOW_LOADS = (0, 1)

# The deck's own edges, read back at its 1 ps step
SLEW_TOLERANCE = 1e-12

HISTORIES = {"slow": "", "sharp": "_sharp"}
SLOW_COPIES = [f"{edge}_{load}{suffix}" for edge in ("rise", "fall") for load in ("small", "large") for suffix in HISTORIES.values()]
SLOW_MEASUREMENTS = (
    "supply_voltage", "small_load", "large_load", "clock_slew_simulated", "sharp_slew_simulated", "sharp_clock_slew_simulated",
    "data_slew_simulated",
    *(f"q_{copy}_{moment}" for copy in SLOW_COPIES for moment in ("stored", "final")),
    *(f"stage2_{edge}{suffix}_stored" for edge in ("rise", "fall") for suffix in HISTORIES.values()),
    *(f"clk_to_q_{copy}" for copy in SLOW_COPIES),
)


# Liberty

def check_units(library):
    time_unit = library.group.attribute("time_unit")
    if time_unit != "1ns":
        raise CheckError(f"Liberty time_unit is {time_unit!r}, not '1ns'")
    units = library.group.complex_arguments("capacitive_load_unit")
    if [unit.strip().lower() for unit in units[1:]] != ["pf"] or float(units[0]) != 1.0:
        raise CheckError(f"Liberty capacitive_load_unit is ({', '.join(units)}), not (1, pf)")


def read_clk_to_q(library, cell):
    """Liberty nom_voltage and the cell_rise and cell_fall tables of the cell's CLK to Q arc."""
    _, _, timing_type = CELLS[cell]
    if cell not in library.cell_names():
        raise CheckError(f"{library.source} holds no cell {cell}; make lib and make views put it there")
    try:
        check_units(library)
        voltage = library.number("nom_voltage")
        timing = library.cell(cell).pin("Q").timing("CLK", timing_type)
        tables = {edge: timing.table(f"cell_{edge}").require(DELAY_VARIABLES) for edge in ("rise", "fall")}
    except LibertyError as error:
        raise CheckError(str(error)) from None
    return voltage, tables


def slow_entries(tables):
    """The largest CLK slew, the sharpest slew and the loads of SLOW_LOADS, with the entries there of each Q edge."""
    slews, loads = tables["rise"].index
    if len(loads) <= max(SLOW_LOADS):
        raise CheckError(f"{tables['rise'].where}: the load index has {len(loads)} points, fewer than {max(SLOW_LOADS) + 1}")
    chosen = [loads[position] for position in SLOW_LOADS]
    for edge, table in tables.items():
        if table.index != [slews, loads]:
            raise CheckError(f"{table.where}: the cell_{edge} index differs from the cell_rise index")
    entries = {(edge, load): tables[edge].entry(len(slews) - 1, position)
               for edge in tables for load, position in zip(("small", "large"), SLOW_LOADS)}
    return slews[-1], slews[0], chosen, entries


# ngspice run

def simulate(deck, netlist):
    require_file(netlist, "extracted netlist", "make pex")
    with scratch_folder() as folder:
        report(f"running ngspice on {deck}")
        measured, seconds = run_ngspice(deck, folder, {"CAIRN_NETLIST": netlist}, MEASUREMENTS)
        report(f"ngspice took {seconds:.1f} s")
    return measured


# Tests

class SecondSimulationTest(unittest.TestCase):
    def test_high_latch_delays_match_liberty(self):
        self.check_cell("cairn_tspclath_1")

    def test_low_latch_delays_match_liberty(self):
        self.check_cell("cairn_tspclatl_1")

    def test_flip_flop_delays_match_liberty(self):
        self.check_cell("cairn_tspcdff_1")

    def check_cell(self, cell):
        deck, edge, _ = CELLS[cell]
        try:
            report(f"reading the CLK to Q arc of {cell} in {LIBERTY}")
            voltage, tables = read_clk_to_q(read_library(LIBERTY), cell)
            measured = simulate(deck, EXTRACTED / f"{cell}.spice")
        except CheckError as error:
            raise self.failureException(str(error)) from None

        # corner
        supply = measured["supply_voltage"]
        self.assertAlmostEqual(supply, voltage, places=6,
                               msg=f"deck supply {supply:g} V differs from Liberty nom_voltage {voltage:g} V")

        # states
        low, high = 0.1 * supply, 0.9 * supply
        self.assertLess(measured["q_rise_stored"], low, f"the walk did not store Q = 0 in {cell} before CLK {edge}")
        self.assertGreater(measured["q_fall_stored"], high, f"the walk did not store Q = 1 in {cell} before CLK {edge}")
        self.assertGreater(measured["q_rise_final"], high, f"Q of {cell} did not rise to 1 after CLK {edge}")
        self.assertLess(measured["q_fall_final"], low, f"Q of {cell} did not fall to 0 after CLK {edge}")

        # delays
        slew = measured["input_slew"]
        load = measured["output_load"]
        for edge in ("rise", "fall"):
            with self.subTest(edge=edge):
                simulated = measured[f"clk_to_q_{edge}"]
                try:
                    expected = tables[edge].lookup(slew, load)
                except LibertyError as error:
                    raise self.failureException(str(error)) from None
                difference = (simulated - expected) / expected
                report(f"{cell} clk_to_q_{edge} at {slew * 1e9:g} ns, {load * 1e12:g} pF: "
                       f"ngspice {simulated * 1e9:.4f} ns, Liberty {expected * 1e9:.4f} ns, "
                       f"difference {100 * difference:+.1f} %")
                self.assertLessEqual(abs(difference), TOLERANCE,
                                     f"CLK to Q {edge} of {cell} differs from the Liberty cell_{edge} by more than "
                                     f"{100 * TOLERANCE:g} %")


class LargestSlewTest(unittest.TestCase):
    def test_high_latch_at_its_largest_clk_slew(self):
        self.check_cell("cairn_tspclath_1")

    def test_low_latch_at_its_largest_clk_slew(self):
        self.check_cell("cairn_tspclatl_1")

    def check_cell(self, cell):
        deck = SLOW_CELLS[cell]
        netlist = EXTRACTED / f"{cell}.spice"
        try:
            report(f"reading the CLK to Q arc of {cell} in {SLOW_LIBERTY}")
            voltage, tables = read_clk_to_q(read_library(SLOW_LIBERTY), cell)
            clock_slew, data_slew, loads, entries = slow_entries(tables)
            require_file(netlist, "extracted netlist", "make pex")
            with scratch_folder() as folder:
                parameters = pathlib.Path(folder) / "arc.param"
                parameters.write_text(f".param clock_slew={clock_slew!r} data_slew={data_slew!r} "
                                      f"small={loads[0]!r} large={loads[1]!r}\n")
                report(f"running ngspice on {deck} with the measured CLK edge at {clock_slew * 1e9:g} ns and D at {data_slew * 1e9:g} ns")
                measured, seconds = run_ngspice(deck, folder, {"CAIRN_NETLIST": netlist, "CAIRN_ARC": parameters},
                                                SLOW_MEASUREMENTS)
                report(f"ngspice took {seconds:.1f} s")
        except CheckError as error:
            raise self.failureException(str(error)) from None

        # corner, edges and loads
        supply = measured["supply_voltage"]
        self.assertAlmostEqual(supply, voltage, places=6,
                               msg=f"deck supply {supply:g} V differs from Liberty nom_voltage {voltage:g} V")
        for name, slew in (("clock_slew_simulated", clock_slew), ("sharp_clock_slew_simulated", clock_slew),
                           ("sharp_slew_simulated", data_slew), ("data_slew_simulated", data_slew)):
            self.assertAlmostEqual(measured[name], slew, delta=SLEW_TOLERANCE, msg=f"{name} is {measured[name]:g} s, not {slew:g} s")
        self.assertEqual((measured["small_load"], measured["large_load"]), tuple(loads))

        # states
        low, high = 0.1 * supply, 0.9 * supply
        for copy in SLOW_COPIES:
            rising = copy.startswith("rise")
            stored, final = measured[f"q_{copy}_stored"], measured[f"q_{copy}_final"]
            self.assertTrue(stored < low if rising else stored > high, f"the walk of copy {copy} did not store Q = {0 if rising else 1} in {cell}")
            self.assertTrue(final > high if rising else final < low, f"Q of copy {copy} of {cell} did not reach {1 if rising else 0}")
        for history, suffix in HISTORIES.items():
            report(f"{cell}, {history} CLK history, stage2 as the measured edge starts: "
                   f"{measured[f'stage2_rise{suffix}_stored']:.3f} V before Q rises, {measured[f'stage2_fall{suffix}_stored']:.3f} V before Q falls")

        # delays, each the slower of the two histories
        faults = []
        for (edge, load), expected in entries.items():
            delays = {history: measured[f"clk_to_q_{edge}_{load}{suffix}"] for history, suffix in HISTORIES.items()}
            simulated = max(delays.values())
            load_farads = loads[0] if load == "small" else loads[1]
            line = (f"{cell} clk_to_q_{edge} at {clock_slew * 1e9:g} ns, {load_farads * 1e12:g} pF: ngspice "
                    + ", ".join(f"{delay * 1e12:.1f} ps after {history} CLK edges" for history, delay in delays.items())
                    + f", Liberty {expected * 1e12:.1f} ps, allowed {allowance(expected) * 1e12:.1f} ps")
            report(line)
            if abs(simulated - expected) > allowance(expected):
                faults.append(line)
        self.assertEqual(faults, [], "\n".join(faults))


class LibertyTableTest(unittest.TestCase):
    def test_case_tables(self):
        report(f"reading the CLK to Q arc of {CASE_LIBERTY}")
        voltage, tables = read_clk_to_q(Library.read(CASE_LIBERTY), "cairn_tspclath_1")
        self.assertEqual(voltage, 1.2)
        self.assertAlmostEqual(tables["rise"].entry(1, 1), 0.1713e-9, delta=1e-18)
        self.assertAlmostEqual(tables["fall"].entry(1, 1), 0.1480e-9, delta=1e-18)

    def test_low_case_tables(self):
        report(f"reading the CLK falling to Q arc of {LOW_CASE_LIBERTY}")
        voltage, tables = read_clk_to_q(Library.read(LOW_CASE_LIBERTY), "cairn_tspclatl_1")
        self.assertEqual(voltage, 1.2)
        self.assertAlmostEqual(tables["rise"].entry(1, 1), 0.1795e-9, delta=1e-18)
        self.assertAlmostEqual(tables["fall"].entry(1, 1), 0.1549e-9, delta=1e-18)

    def test_flip_flop_case_tables(self):
        report(f"reading the CLK rising to Q arc of {FLIP_FLOP_CASE_LIBERTY}")
        voltage, tables = read_clk_to_q(Library.read(FLIP_FLOP_CASE_LIBERTY), "cairn_tspcdff_1")
        self.assertEqual(voltage, 1.2)
        self.assertAlmostEqual(tables["rise"].entry(1, 1), 0.1987e-9, delta=1e-18)
        self.assertAlmostEqual(tables["fall"].entry(1, 1), 0.1703e-9, delta=1e-18)

        # At the deck's 0.05 ns and 0.05 pF: 0.40256 of the way from 0.0186 to 0.0966 ns and 0.64251 of the
        # way from 0.0234 to 0.0648 pF, so the rise is 0.59744 * (0.35749 * 0.1832 + 0.64251 * 0.3270)
        # + 0.40256 * (0.35749 * 0.1987 + 0.64251 * 0.3431) = 0.281988 ns.
        self.assertAlmostEqual(tables["rise"].lookup(0.05e-9, 0.05e-12), 0.281988e-9, delta=1e-15)

    def test_flip_flop_missing_from_the_library_fails(self):
        report(f"reading the flip-flop's arc from {CASE_LIBERTY.name}, which holds only the high latch")
        with self.assertRaisesRegex(CheckError, "holds no cell cairn_tspcdff_1; make lib and make views put it there"):
            read_clk_to_q(Library.read(CASE_LIBERTY), "cairn_tspcdff_1")

    def test_flip_flop_on_clk_falling_fails(self):
        report(f"reading a copy of {FLIP_FLOP_CASE_LIBERTY.name} whose arc is on CLK falling")
        case = FLIP_FLOP_CASE_LIBERTY.read_text()
        swapped = case.replace("timing_type : rising_edge;", "timing_type : falling_edge;")
        self.assertNotEqual(swapped, case)
        with self.assertRaisesRegex(CheckError, "of type rising_edge"):
            read_clk_to_q(Library.parse(swapped, "swapped.lib"), "cairn_tspcdff_1")

    def test_liberty_without_the_cell_fails(self):
        report(f"reading the low latch's arc from {CASE_LIBERTY.name}, which holds only the high latch")
        with self.assertRaisesRegex(CheckError, "holds no cell cairn_tspclatl_1"):
            read_clk_to_q(Library.read(CASE_LIBERTY), "cairn_tspclatl_1")

    def test_low_latch_opening_on_clk_rising_fails(self):
        report(f"reading a copy of {LOW_CASE_LIBERTY.name} whose opening arc is on CLK rising")
        case = LOW_CASE_LIBERTY.read_text()
        swapped = case.replace("timing_type : falling_edge;", "timing_type : rising_edge;")
        self.assertNotEqual(swapped, case)
        with self.assertRaisesRegex(CheckError, "of type falling_edge"):
            read_clk_to_q(Library.parse(swapped, "swapped.lib"), "cairn_tspclatl_1")

    def test_unfit_liberty_fails(self):
        report(f"reading copies of {CASE_LIBERTY.name} unfit for the comparison")
        case = CASE_LIBERTY.read_text()
        arc = case.index("timing_type : rising_edge;")
        cases = {
            "missing arc": case.replace("timing_type : rising_edge;", "timing_type : falling_edge;"),
            "missing table": case[:arc] + case[arc:].replace("cell_fall", "fall_transition", 1),
            "no index of its own": case[:arc] + case[arc:].replace('index_1 ("0.0186, 0.0966, 0.3294");', "", 1),
            "swapped variables": case.replace("variable_1 : input_net_transition",
                                              "variable_1 : total_output_net_capacitance"),
            "time unit": case.replace('time_unit : "1ns"', 'time_unit : "1ps"'),
            "load unit": case.replace("capacitive_load_unit (1,pf)", "capacitive_load_unit (1,ff)"),
            "no voltage": case.replace("nom_voltage : 1.2;", ""),
        }
        for name, text in cases.items():
            with self.subTest(case=name):
                self.assertNotEqual(text, case)
                with self.assertRaises(CheckError):
                    read_clk_to_q(Library.parse(text, name), "cairn_tspclath_1")

    def test_slow_entries_of_the_case(self):
        report(f"reading the entries at the largest CLK slew of {CASE_LIBERTY.name}")
        _, tables = read_clk_to_q(Library.read(CASE_LIBERTY), "cairn_tspclath_1")
        clock_slew, data_slew, loads, entries = slow_entries(tables)
        self.assertAlmostEqual(clock_slew, 0.3294e-9, delta=1e-18)
        self.assertAlmostEqual(data_slew, 0.0186e-9, delta=1e-18)
        self.assertEqual([round(load * 1e12, 6) for load in loads], [0.001, 0.0234])
        self.assertEqual(sorted(entries), [("fall", "large"), ("fall", "small"), ("rise", "large"), ("rise", "small")])
        self.assertAlmostEqual(entries["rise", "small"], tables["rise"].entry(2, 0), delta=1e-18)
        self.assertAlmostEqual(entries["fall", "large"], tables["fall"].entry(2, 1), delta=1e-18)

    def test_slow_entries_with_one_load_fail(self):
        report(f"reading a copy of {CASE_LIBERTY.name} whose opening arc has one load")
        case = CASE_LIBERTY.read_text()
        arc = case.index("timing_type : rising_edge;")
        end = case.index("internal_power", arc)
        tables_text = case[arc:end].replace('index_2 ("0.001, 0.0234, 0.0648");', 'index_2 ("0.001");')
        tables_text = re.sub(r'(?m)^(\s*)"([-0-9.]+), [-0-9.]+, [-0-9.]+"', r'\1"\2"', tables_text)
        one = case[:arc] + tables_text + case[end:]
        self.assertNotEqual(one, case)
        _, tables = read_clk_to_q(Library.parse(one, "one load"), "cairn_tspclath_1")
        with self.assertRaisesRegex(CheckError, "has 1 points, fewer than 2"):
            slow_entries(tables)

    def test_slow_entries_with_unlike_indices_fail(self):
        report(f"reading a copy of {CASE_LIBERTY.name} whose opening arc's cell_fall has another slew index than its cell_rise")
        case = CASE_LIBERTY.read_text()
        arc = case.index("timing_type : rising_edge;")
        fall = case.index("cell_fall", arc)
        unlike = case[:fall] + case[fall:].replace('index_1 ("0.0186, 0.0966, 0.3294");', 'index_1 ("0.0186, 0.0966, 0.2");', 1)
        self.assertNotEqual(unlike, case)
        _, tables = read_clk_to_q(Library.parse(unlike, "unlike"), "cairn_tspclath_1")
        with self.assertRaisesRegex(CheckError, "the cell_fall index differs from the cell_rise index"):
            slow_entries(tables)


class NgspiceOutputTest(unittest.TestCase):
    OUTPUT = "\n".join(f"{name} = 1.0e-10" for name in MEASUREMENTS)

    def test_measurements_read(self):
        report("reading sample ngspice output")
        measured = read_values(self.OUTPUT + "\nclk_to_q_rise_x = 7\n", MEASUREMENTS)
        self.assertEqual(measured["clk_to_q_fall"], 1.0e-10)

    def test_missing_measurement_fails(self):
        report("reading ngspice output without clk_to_q_fall")
        output = self.OUTPUT.replace("clk_to_q_fall = 1.0e-10", "Error: measure clk_to_q_fall failed!")
        with self.assertRaisesRegex(CheckError, "clk_to_q_fall"):
            read_values(output, MEASUREMENTS)

    def test_missing_files_fail(self):
        report("running with a missing netlist")
        with scratch_folder() as folder:
            with self.assertRaisesRegex(CheckError, "no extracted netlist"):
                simulate(CELLS["cairn_tspclath_1"][0], pathlib.Path(folder) / "absent.spice")


if __name__ == "__main__":
    unittest.main()

# Second simulation of hold and leakage

import pathlib
import re
import sys
import tomllib
import unittest

# second_simulation puts char/ on the path as well, for libertyfile.
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from second_simulation import (CASES, CELL, LIBERTY, NETLIST, ROOT, CheckError, read_library,  # noqa: E402
                               report, require_file, run_ngspice, scratch_folder)
from libertyfile import CONSTRAINT_VARIABLES, Library, LibertyError  # noqa: E402

HOLD_DECK = CASES / "hold_tt.sp"
LEAKAGE_DECK = CASES / "leakage_tt.sp"
STORAGE_REPORT = ROOT / "lib" / "cairn_tspclath_1.storage.md"
RECIPE = ROOT / "char" / "cells" / "cairn_tspclath_1.toml"
CASE_LIBERTY = CASES / "cairn_tspclath_1_tt.lib"

CORNER = "tt"

# Ports and held nets
PORTS = ("D", "CLK", "Q", "VDD", "VSS")
HELD_NETS = ("y", "stage2")
HELD_CELL = f"{CELL}_nets"

# Hold table point
DATA_SLEW = 0.0186e-9
CLOCK_SLEW = 1.263e-9

# Hold trial walks and copies
START_WALK = ["CLK=1 D=1"]
HOLD_WALK = ["CLK=1 D=1", "CLK=0", "D=0"]
COPIES = ("table", "early")

# Judging
OUTPUT_SHARE = 0.1
DROOP_SHARE = 0.25
# With a floating net held at its rail by a source, the supply gives up to a quarter more here than in
# the characteriser's transient, in which the net stays within a few millivolts of the rail. What
# carries the difference is not known, so the bound is sign-off's own factor for leakage, which still
# catches a figure off by a factor of 2.
LEAKAGE_FACTOR = 1.35

# Storage nets that float in each state, after the reference's table of hold cases with the half latch
# (The half latch, Section 5). A driven net is left free, because a source holding it would take the
# leakage of its off network from the supply.
FLOATING = {"open_0": (), "open_1": (), "hold_a": ("stage2",), "hold_b": ("stage2",), "hold_c": ("y",),
            "hold_d": ("stage2",), "hold_e": ("y", "stage2")}

# The deck's own edges, read back, may miss the intended times by this much.
TIME_TOLERANCE = 0.5e-12

# A table point given in ns and scaled to seconds can differ from the index in its last bits.
INDEX_TOLERANCE = 1e-6

# The report rounds both droop columns to 1 mV.
QUARTER_TOLERANCE = 0.001

STORAGE_HEADER = ["Corner", "Node", "Holding", "Allowed droop (V)", "Quarter (V)"]


# Recipe

class State:
    def __init__(self, name, pins, nets, walk):
        self.name, self.pins, self.nets, self.walk = name, pins, nets, walk


def read_levels(table, what):
    if not isinstance(table, dict) or not table:
        raise CheckError(f"{what} is not a table of levels")
    for net, level in table.items():
        if level not in (0, 1) or isinstance(level, bool):
            raise CheckError(f"{what} gives {net} the level {level!r}, not 0 or 1")
    return dict(table)


def read_recipe(path):
    require_file(path, "recipe")
    try:
        recipe = tomllib.loads(pathlib.Path(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"recipe {path} is not TOML: {error}") from None

    # storage nodes
    nodes = [entry.get("node") for entry in recipe.get("storage", [])]
    if sorted(nodes) != sorted(HELD_NETS):
        raise CheckError(f"recipe {path} stores {nodes}, and the decks watch {list(HELD_NETS)}")

    # states
    states = []
    for entry in recipe.get("state", []):
        name = entry.get("name")
        what = f"recipe {path} state {name}"
        pins = read_levels(entry.get("pins"), f"{what} pins")
        nets = read_levels(entry.get("nets"), f"{what} nets")
        if sorted(pins) != sorted(["CLK", "D", "Q"]):
            raise CheckError(f"{what} gives pins {sorted(pins)}, not CLK, D and Q")
        missing = [node for node in nodes if node not in nets]
        if missing:
            raise CheckError(f"{what} gives no level for {', '.join(missing)}")
        walk = entry.get("walk")
        if not isinstance(walk, list) or not walk:
            raise CheckError(f"{what} has no walk")
        states.append(State(name, pins, nets, walk))
    if not states:
        raise CheckError(f"recipe {path} has no states")
    return nodes, states


def state_of_walk(states, walk):
    found = [state for state in states if state.walk == walk]
    if len(found) != 1:
        raise CheckError(f"{len(found)} recipe states have the walk {walk}, not one")
    return found[0]


# Storage report

def read_storage(text, source):
    lines = [line.strip() for line in text.splitlines()]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] if line.startswith("|") else None
             for line in lines]
    starts = [number for number, row in enumerate(cells) if row == STORAGE_HEADER]
    if len(starts) != 1:
        raise CheckError(f"{source} has {len(starts)} tables headed {' | '.join(STORAGE_HEADER)}, not one")

    droops = {}
    for number in range(starts[0] + 2, len(cells)):
        row = cells[number]
        if row is None:
            break
        where = f"{source}:{number + 1}"
        if len(row) != len(STORAGE_HEADER):
            raise CheckError(f"{where} has {len(row)} cells, not {len(STORAGE_HEADER)}")
        corner, node, holding, droop, quarter = row
        if corner != CORNER:
            continue
        if holding not in ("0", "1"):
            raise CheckError(f"{where} holds {holding!r}, not 0 or 1")
        try:
            droop, quarter = float(droop), float(quarter)
        except ValueError:
            raise CheckError(f"{where} gives droop {row[3]!r} and quarter {row[4]!r}, not two numbers") from None
        if not droop > 0:
            raise CheckError(f"{where} allows a droop of {droop} V, which is not positive")
        if abs(quarter - droop / 4) > QUARTER_TOLERANCE:
            raise CheckError(f"{where} gives a quarter of {quarter} V for a droop of {droop} V")
        if (node, int(holding)) in droops:
            raise CheckError(f"{where} gives {node} holding {holding} a second time")
        droops[node, int(holding)] = droop
    if not droops:
        raise CheckError(f"{source} gives no allowed droop at {CORNER}")
    return droops


def allowed_droop(droops, node, level):
    if (node, level) not in droops:
        raise CheckError(f"the storage report gives no allowed droop at {CORNER} for {node} holding {level}")
    return droops[node, level]


# Liberty

def index_position(axis, point, name, where):
    for position, value in enumerate(axis):
        if abs(value - point) <= INDEX_TOLERANCE * point:
            return position
    points = ", ".join(f"{value * 1e9:g}" for value in axis)
    raise CheckError(f"{where}: {name} {point * 1e9:g} ns is not a point of its index ({points} ns)")


def read_hold(library, data_slew, clock_slew):
    try:
        timing = library.cell(CELL).pin("D").timing("CLK", "hold_falling")
        table = timing.table("fall_constraint").require(CONSTRAINT_VARIABLES)
        voltage = library.number("nom_voltage")
    except LibertyError as error:
        raise CheckError(str(error)) from None
    row = index_position(table.index[0], data_slew, "D slew", table.where)
    column = index_position(table.index[1], clock_slew, "CLK slew", table.where)
    return voltage, table.entry(row, column)


def parse_when(when):
    if not when:
        raise CheckError("a leakage_power group has no when")
    product = when.strip()
    if product.startswith("(") and product.endswith(")"):
        product = product[1:-1]
    levels = {}
    for term in re.split(r"[&*]", product):
        match = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*", term)
        if match is None:
            raise CheckError(f"when {when!r} is not a product of pins and their complements")
        pin = match.group(2)
        if pin in levels:
            raise CheckError(f"when {when!r} names {pin} twice")
        levels[pin] = 0 if match.group(1) else 1
    return levels


def read_leakage(library):
    try:
        return [(when, parse_when(when), watts) for when, watts in library.cell(CELL).leakage_states()]
    except LibertyError as error:
        raise CheckError(str(error)) from None


def match_leakage(whens, states, powers):
    """Each when's Liberty power with the greatest simulated power of the states at its pin levels."""
    pairs = []
    claimed = set()
    for when, levels, watts in whens:
        sharing = [state for state in states if state.pins == levels]
        if not sharing:
            raise CheckError(f"no recipe state has the pin levels of when {when!r}")
        greatest = max(sharing, key=lambda state: powers[state.name])
        pairs.append((when, watts, greatest.name, powers[greatest.name]))
        claimed.update(state.name for state in sharing)
    unclaimed = [state.name for state in states if state.name not in claimed]
    if unclaimed:
        raise CheckError(f"the Liberty file has no leakage_power for the pin levels of {', '.join(unclaimed)}")
    return pairs


# Netlists

def read_netlist(path):
    require_file(path, "extracted netlist", "make pex")
    lines = []
    for line in pathlib.Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    headers = [number for number, line in enumerate(lines)
               if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1] == CELL]
    if len(headers) != 1:
        raise CheckError(f"{path} defines subcircuit {CELL} {len(headers)} times, not once")
    ports = lines[headers[0]].split()[2:]
    if [port.upper() for port in ports] != list(PORTS):
        raise CheckError(f"{path}: {CELL} has ports {' '.join(ports)}, and the decks wire {' '.join(PORTS)}")
    return lines, headers[0]


def expose_nets(path):
    """A copy of the extracted subcircuit, named HELD_CELL, with HELD_NETS as more ports."""
    lines, header = read_netlist(path)
    ends = [number for number, line in enumerate(lines)
            if number > header and line.split()[:1] and line.split()[0].lower() == ".ends"]
    if not ends:
        raise CheckError(f"{path}: {CELL} has no .ends")
    body = lines[header + 1:ends[0]]
    terminals = {word for line in body if line.strip() and not line.lstrip().startswith("*")
                 for word in line.split()[1:]}
    missing = [net for net in HELD_NETS if net not in terminals]
    if missing:
        raise CheckError(f"{path}: no device of {CELL} touches {', '.join(missing)}")
    header_line = " ".join([".subckt", HELD_CELL, *PORTS, *HELD_NETS])
    return "\n".join([header_line, *body, f".ends {HELD_CELL}", ""])


# Judging

def droop_toward_other_rail(volts, level, supply):
    return max(0.0, supply - volts) if level == 1 else max(0.0, volts)


def judge(levels, state, nodes, droops, supply):
    """Faults of the levels read against state, none for a pass."""
    faults = []
    off = droop_toward_other_rail(levels["q"], state.pins["Q"], supply)
    if off > OUTPUT_SHARE * supply:
        faults.append(f"Q is {off:.3f} V off {state.pins['Q']}")
    for node in nodes:
        level = state.nets[node]
        limit = DROOP_SHARE * allowed_droop(droops, node, level)
        off = droop_toward_other_rail(levels[node], level, supply)
        if off > limit:
            faults.append(f"{node} is {off:.3f} V off {level}, over {limit:.3f} V")
    return faults


def copy_levels(measured, nodes, copy, moment):
    return {net: measured[f"{net}_{copy}_{moment}"] for net in ["q", *nodes]}


def describe(levels):
    return ", ".join(f"{net} {volts:.4f} V" for net, volts in levels.items())


# Tests

class HoldTest(unittest.TestCase):
    def test_hold_matches_liberty(self):
        try:
            report(f"reading {RECIPE}, {STORAGE_REPORT} and {LIBERTY}")
            nodes, states = read_recipe(RECIPE)
            start_state = state_of_walk(states, START_WALK)
            final_state = state_of_walk(states, HOLD_WALK)
            require_file(STORAGE_REPORT, "storage report", "make lib")
            droops = read_storage(STORAGE_REPORT.read_text(), str(STORAGE_REPORT))
            voltage, hold = read_hold(read_library(LIBERTY), DATA_SLEW, CLOCK_SLEW)
            report(f"Liberty hold_falling fall_constraint at D slew {DATA_SLEW * 1e9:g} ns, "
                   f"CLK slew {CLOCK_SLEW * 1e9:g} ns: {hold * 1e12:.2f} ps")
            read_netlist(NETLIST)

            names = ["supply_voltage", "early_margin", "clock_slew_simulated", "data_slew_simulated"]
            names += [f"hold_{copy}" for copy in COPIES]
            names += [f"{net}_{copy}_{moment}" for copy in COPIES for moment in ("start", "final")
                      for net in ["q", *nodes]]
            with scratch_folder() as folder:
                parameters = pathlib.Path(folder) / "hold.param"
                parameters.write_text(f".param data_slew={DATA_SLEW!r} clock_slew={CLOCK_SLEW!r} hold={hold!r}\n")
                report(f"running ngspice on {HOLD_DECK}")
                measured, seconds = run_ngspice(HOLD_DECK, folder,
                                                {"CAIRN_NETLIST": NETLIST, "CAIRN_HOLD": parameters}, names)
                report(f"ngspice took {seconds:.1f} s")
        except CheckError as error:
            raise self.failureException(str(error)) from None

        # corner
        supply = measured["supply_voltage"]
        self.assertAlmostEqual(supply, voltage, places=6,
                               msg=f"deck supply {supply:g} V differs from Liberty nom_voltage {voltage:g} V")

        # edges
        intended = {"clock_slew_simulated": CLOCK_SLEW, "data_slew_simulated": DATA_SLEW,
                    "hold_table": hold, "hold_early": hold - measured["early_margin"]}
        for name, seconds in intended.items():
            self.assertLessEqual(abs(measured[name] - seconds), TIME_TOLERANCE,
                                 f"{name} is {measured[name] * 1e12:.2f} ps in the deck, "
                                 f"not {seconds * 1e12:.2f} ps")

        # trials
        try:
            for copy in COPIES:
                start = copy_levels(measured, nodes, copy, "start")
                final = copy_levels(measured, nodes, copy, "final")
                report(f"copy {copy}, D {measured[f'hold_{copy}'] * 1e12:.2f} ps after CLK, "
                       f"at the start {describe(start)}")
                report(f"copy {copy}, judged {describe(final)}")
                faults = judge(start, start_state, nodes, droops, supply)
                self.assertEqual(faults, [], f"copy {copy} does not start in state {start_state.name}")
                faults = judge(final, final_state, nodes, droops, supply)
                report(f"copy {copy}: " + ("; ".join(faults) if faults else "passes"))
                if copy == "table":
                    self.assertEqual(faults, [], f"the Liberty hold {hold * 1e12:.2f} ps fails")
                else:
                    self.assertNotEqual(faults, [], f"a hold {measured['early_margin'] * 1e12:.0f} ps "
                                                    f"short of the Liberty hold still passes")
        except CheckError as error:
            raise self.failureException(str(error)) from None


class LeakageTest(unittest.TestCase):
    def test_leakage_matches_liberty(self):
        names = ["supply_voltage", "supply_power", "clock_power", "data_power", "leakage_power", "q_voltage"]
        try:
            report(f"reading {RECIPE} and {LIBERTY}")
            nodes, states = read_recipe(RECIPE)
            library = read_library(LIBERTY)
            whens = read_leakage(library)
            voltage = library.number("nom_voltage")

            powers = {}
            with scratch_folder() as folder:
                netlist = pathlib.Path(folder) / f"{HELD_CELL}.spice"
                netlist.write_text(expose_nets(NETLIST))
                for state in states:
                    parameters = pathlib.Path(folder) / f"{state.name}.param"
                    if state.name not in FLOATING:
                        raise CheckError(f"the test knows no floating nets of state {state.name}")
                    parameters.write_text(f".param clock_level={state.pins['CLK']} data_level={state.pins['D']} "
                                          + " ".join(f"{net}_level={state.nets[net]} {net}_held={int(net in FLOATING[state.name])}"
                                                     for net in HELD_NETS) + "\n")
                    measured, seconds = run_ngspice(LEAKAGE_DECK, folder,
                                                    {"CAIRN_NETLIST": netlist, "CAIRN_STATE": parameters}, names)
                    supply = measured["supply_voltage"]
                    self.assertAlmostEqual(supply, voltage, places=6,
                                           msg=f"deck supply {supply:g} V differs from Liberty nom_voltage "
                                               f"{voltage:g} V")
                    off = droop_toward_other_rail(measured["q_voltage"], state.pins["Q"], supply)
                    self.assertLessEqual(off, OUTPUT_SHARE * supply,
                                         f"state {state.name}: Q is {measured['q_voltage']:.3f} V "
                                         f"with its nets held, not {state.pins['Q']}")
                    powers[state.name] = measured["leakage_power"]
                    report(f"state {state.name}: supply {measured['supply_power'] * 1e12:.3f} pW, "
                           f"CLK {measured['clock_power'] * 1e12:.3f} pW, D {measured['data_power'] * 1e12:.3f} pW, "
                           f"total {powers[state.name] * 1e12:.3f} pW ({seconds:.1f} s)")
            pairs = match_leakage(whens, states, powers)
        except (CheckError, LibertyError) as error:
            raise self.failureException(str(error)) from None

        for when, expected, name, simulated in pairs:
            with self.subTest(when=when):
                ratio = simulated / expected
                report(f"when {when}: ngspice {simulated * 1e12:.3f} pW ({name}), "
                       f"Liberty {expected * 1e12:.3f} pW, ratio {ratio:.3f}")
                self.assertTrue(1 / LEAKAGE_FACTOR <= ratio <= LEAKAGE_FACTOR,
                                f"when {when}: ngspice {simulated * 1e12:.3f} pW and Liberty "
                                f"{expected * 1e12:.3f} pW differ by more than a factor of {LEAKAGE_FACTOR:g}")


class InputTest(unittest.TestCase):
    def test_missing_netlist_fails(self):
        report("reading a missing netlist")
        with scratch_folder() as folder:
            absent = pathlib.Path(folder) / "absent.spice"
            with self.assertRaisesRegex(CheckError, "no extracted netlist"):
                read_netlist(absent)
            with self.assertRaisesRegex(CheckError, "no extracted netlist"):
                expose_nets(absent)

    def test_netlist_copy(self):
        report("copying the extracted netlist with y and stage2 as ports")
        try:
            text = expose_nets(NETLIST)
        except CheckError as error:
            raise self.failureException(str(error)) from None
        self.assertTrue(text.startswith(f".subckt {HELD_CELL} D CLK Q VDD VSS y stage2\n"))
        self.assertTrue(text.endswith(f".ends {HELD_CELL}\n"))

    def test_missing_liberty_entry_fails(self):
        report(f"reading the hold table of {CASE_LIBERTY}, which has no CLK slew point of {CLOCK_SLEW * 1e9:g} ns")
        case = CASE_LIBERTY.read_text()
        library = Library.parse(case, str(CASE_LIBERTY))
        with self.assertRaisesRegex(CheckError, "not a point of its index"):
            read_hold(library, DATA_SLEW, CLOCK_SLEW)
        self.assertAlmostEqual(read_hold(library, DATA_SLEW, 0.0966e-9)[1], -0.0121e-9, delta=1e-18)

        report("reading a Liberty text without a hold_falling arc")
        library = Library.parse(case.replace("hold_falling", "hold_rising"), "case without hold_falling")
        with self.assertRaisesRegex(CheckError, "hold_falling"):
            read_hold(library, DATA_SLEW, 0.0966e-9)

    def test_missing_liberty_leakage_fails(self):
        report("matching leakage states against an incomplete set of whens")
        states = [State("low", {"CLK": 0, "D": 0, "Q": 0}, {}, ["CLK=0"]),
                  State("high", {"CLK": 0, "D": 0, "Q": 1}, {}, ["CLK=0"])]
        powers = {"low": 1e-10, "high": 2e-10}
        whens = [("!CLK&!D&!Q", parse_when("!CLK&!D&!Q"), 1e-10)]
        with self.assertRaisesRegex(CheckError, "high"):
            match_leakage(whens, states, powers)
        whens.append(("(!CLK * !D * Q)", parse_when("(!CLK * !D * Q)"), 2e-10))
        self.assertEqual([pair[2] for pair in match_leakage(whens, states, powers)], ["low", "high"])
        for garbled in ("!CLK|D", "!CLK&!CLK", "", "CLK&(D", "(CLK&D"):
            with self.subTest(when=garbled):
                with self.assertRaises(CheckError):
                    parse_when(garbled)

    def test_garbled_storage_report_fails(self):
        report(f"reading garbled copies of {STORAGE_REPORT.name}")
        text = STORAGE_REPORT.read_text()
        droops = read_storage(text, "report")
        self.assertIn(("stage2", 1), droops)
        cases = {
            "empty": "",
            "renamed column": text.replace("Allowed droop (V)", "Droop (V)"),
            "word for a droop": text.replace("| tt | stage2 | 1 | 0.548 |", "| tt | stage2 | 1 | high |"),
            "short row": text.replace("| tt | stage2 | 1 | 0.548 | 0.137 |", "| tt | stage2 | 1 | 0.548 |"),
            "quarter off": text.replace("| tt | stage2 | 1 | 0.548 | 0.137 |", "| tt | stage2 | 1 | 0.548 | 0.2 |"),
            "level 2": text.replace("| tt | stage2 | 1 |", "| tt | stage2 | 2 |"),
            "row twice": text.replace("| tt | y | 0 |", "| tt | y | 1 |"),
            "no tt rows": text.replace("| tt |", "| typical |"),
        }
        for name, garbled in cases.items():
            with self.subTest(case=name):
                with self.assertRaises(CheckError):
                    read_storage(garbled, name)
        with self.assertRaisesRegex(CheckError, "stage2 holding 1"):
            droops = read_storage(text.replace("| tt | stage2 | 1 | 0.548 | 0.137 |\n", ""), "report")
            allowed_droop(droops, "stage2", 1)


if __name__ == "__main__":
    unittest.main()

# Second simulation of hold and leakage

import pathlib
import re
import sys
import tomllib
import unittest

# second_simulation puts char/ on the path as well, for libertyfile.
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from second_simulation import (CASES, EXTRACTED, LIBERTY, ROOT, CheckError, read_library,  # noqa: E402
                               report, require_file, run_ngspice, scratch_folder)
from libertyfile import CONSTRAINT_VARIABLES, Library, LibertyError  # noqa: E402
from scratch import scratch_file  # noqa: E402

LEAKAGE_DECK = CASES / "leakage_tt.sp"
CASE_LIBERTY = CASES / "cairn_tspclath_1_tt.lib"
LOW_CASE_LIBERTY = CASES / "cairn_tspclatl_1_tt.lib"

# A CLK slew point of both case Liberty files
CASE_CLOCK_SLEW = 0.0966e-9

CORNER = "tt"

# Ports and held nets
PORTS = ("D", "CLK", "Q", "VDD", "VSS")
HELD_NETS = ("y", "stage2")
HELD_CELL = "latch_nets"

# Hold trial copies
COPIES = ("table", "early")

# Judging
OUTPUT_SHARE = 0.1
DROOP_SHARE = 0.25
# This deck's operating point and the characteriser's transient agreed within 0.2% in every state of
# both latches at tt, when the Liberty files were made with every storage node held. A factor of 1.01
# leaves five times that, and still catches a left-out D source or holding source, each at least 5% of
# its state's figure.
LEAKAGE_FACTOR = 1.01

# The deck's supply and its own edges, read back, may miss the intended values by this much.
SUPPLY_TOLERANCE = 1e-6
TIME_TOLERANCE = 0.5e-12

# A table point given in ns and scaled to seconds can differ from the index in its last bits.
INDEX_TOLERANCE = 1e-6

# The report rounds both droop columns to 1 mV.
QUARTER_TOLERANCE = 0.001

STORAGE_HEADER = ["Corner", "Node", "Holding", "Allowed droop (V)", "Quarter (V)"]


# Latches

class Latch:
    """What the checks of one latch need. CLK is at open_level while the latch is transparent."""

    def __init__(self, cell, open_level, hold_deck, data_edge, data_slew, clock_slew, floating):
        self.cell = cell
        self.recipe = ROOT / "char" / "cells" / f"{cell}.toml"
        self.storage_report = ROOT / "lib" / f"{cell}.storage.md"
        self.netlist = EXTRACTED / f"{cell}.spice"
        self.hold_deck = hold_deck
        self.data_slew, self.clock_slew = data_slew, clock_slew
        self.floating = floating

        # hold arc against the closing edge
        self.hold_arc = "hold_falling" if open_level else "hold_rising"
        self.hold_table = f"{data_edge}_constraint"

        # trial walks
        moved = 1 if data_edge == "rise" else 0
        self.start_walk = [f"CLK={open_level} D={1 - moved}"]
        self.hold_walk = [*self.start_walk, f"CLK={1 - open_level}", f"D={moved}"]


# Hold table point
# Each latch's hold entry is that of the D edge which, passed through stage 1 before the closing CLK edge
# has shut stage 2, pulls stage2 off the level it holds. Both are taken at the sharpest D slew and the
# middle CLK slew.
DATA_SLEW = 0.0186e-9
CLOCK_SLEW = 1.263e-9

# The floating nets of each state follow the reference's hold cases with the half latch
# (Dynamic flip-flops and clocking domino, section 5). A driven net is left free, so that the deck
# reaches the figure by a route apart from the characteriser's, which holds every storage node.

# Holding while CLK is 0, each stage can only pull up, and the PFET half latch holds y at 1 while
# stage2 is 0. So stage2 floats at 0 in hold_a and hold_b, y floats at 0 in hold_c, stage2 floats at 1
# in hold_d while stage 1 drives y to 1, and both float at 1 in hold_e.
HIGH = Latch("cairn_tspclath_1", open_level=1, hold_deck=CASES / "hold_tt.sp",
             data_edge="fall", data_slew=DATA_SLEW, clock_slew=CLOCK_SLEW,
             floating={"open_0": (), "open_1": (), "hold_a": ("stage2",), "hold_b": ("stage2",),
                       "hold_c": ("y",), "hold_d": ("stage2",), "hold_e": ("y", "stage2")})

# Holding while CLK is 1, each stage can only pull down, and the NFET half latch holds y at 0 while
# stage2 is 1. So stage2 floats at 1 in hold_a and hold_b, y floats at 1 in hold_c, stage2 floats at 0
# in hold_d while stage 1 drives y to 0, and both float at 0 in hold_e.
LOW = Latch("cairn_tspclatl_1", open_level=0, hold_deck=CASES / "hold_low_tt.sp",
            data_edge="rise", data_slew=DATA_SLEW, clock_slew=CLOCK_SLEW,
            floating={"open_0": (), "open_1": (), "hold_a": ("stage2",), "hold_b": ("stage2",),
                      "hold_c": ("y",), "hold_d": ("stage2",), "hold_e": ("y", "stage2")})

LATCHES = (HIGH, LOW)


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


def floating_nets(latch, states):
    """The latch's floating nets of each recipe state, which must name every state and no other."""
    names = [state.name for state in states]
    unknown = sorted(set(latch.floating) - set(names))
    if unknown:
        raise CheckError(f"the test gives floating nets of {', '.join(unknown)}, which the recipe of "
                         f"{latch.cell} lacks")
    for name in names:
        if name not in latch.floating:
            raise CheckError(f"the test knows no floating nets of state {name} of {latch.cell}")
        strange = [net for net in latch.floating[name] if net not in HELD_NETS]
        if strange:
            raise CheckError(f"state {name} of {latch.cell} floats {', '.join(strange)}, "
                             f"and the leakage deck holds only {' and '.join(HELD_NETS)}")
    return latch.floating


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


def read_hold(library, latch, data_slew, clock_slew):
    """Liberty nom_voltage and the latch's hold entry at the two slews."""
    try:
        timing = library.cell(latch.cell).pin("D").timing("CLK", latch.hold_arc)
        table = timing.table(latch.hold_table).require(CONSTRAINT_VARIABLES)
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


def read_leakage(library, cell):
    try:
        whens = [(when, parse_when(when), watts) for when, watts in library.cell(cell).leakage_states()]
    except LibertyError as error:
        raise CheckError(str(error)) from None
    for when, _, watts in whens:
        if not watts > 0:
            raise CheckError(f"{library.source}: {cell} gives when {when} a leakage of {watts:g} W, not a positive one")
    return whens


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


def leakage_fault(when, simulated, expected):
    ratio = simulated / expected
    if 1 / LEAKAGE_FACTOR <= ratio <= LEAKAGE_FACTOR:
        return None
    return (f"when {when}: ngspice {simulated * 1e12:.3f} pW and Liberty {expected * 1e12:.3f} pW "
            f"differ by more than a factor of {LEAKAGE_FACTOR:g}")


# Netlists

def read_netlist(path, cell):
    require_file(path, "extracted netlist", "make pex")
    lines = []
    for line in pathlib.Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    headers = [number for number, line in enumerate(lines)
               if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1] == cell]
    if len(headers) != 1:
        raise CheckError(f"{path} defines subcircuit {cell} {len(headers)} times, not once")
    ports = lines[headers[0]].split()[2:]
    if [port.upper() for port in ports] != list(PORTS):
        raise CheckError(f"{path}: {cell} has ports {' '.join(ports)}, and the decks wire {' '.join(PORTS)}")
    return lines, headers[0]


def expose_nets(path, cell):
    """A copy of the cell's extracted subcircuit, named HELD_CELL, with HELD_NETS as more ports."""
    lines, header = read_netlist(path, cell)
    ends = [number for number, line in enumerate(lines)
            if number > header and line.split()[:1] and line.split()[0].lower() == ".ends"]
    if not ends:
        raise CheckError(f"{path}: {cell} has no .ends")
    body = lines[header + 1:ends[0]]
    terminals = {word for line in body if line.strip() and not line.lstrip().startswith("*")
                 for word in line.split()[1:]}
    missing = [net for net in HELD_NETS if net not in terminals]
    if missing:
        raise CheckError(f"{path}: no device of {cell} touches {', '.join(missing)}")
    header_line = " ".join([".subckt", HELD_CELL, *PORTS, *HELD_NETS])
    return "\n".join([header_line, *body, f".ends {HELD_CELL}", ""])


# Judging

def check_supply(supply, voltage):
    if abs(supply - voltage) > SUPPLY_TOLERANCE:
        raise CheckError(f"deck supply {supply:g} V differs from Liberty nom_voltage {voltage:g} V")


def check_edges(measured, intended):
    """Each of the deck's edges, read back, against the time intended for it."""
    for name, seconds in intended.items():
        if abs(measured[name] - seconds) > TIME_TOLERANCE:
            raise CheckError(f"{name} is {measured[name] * 1e12:.2f} ps in the deck, not {seconds * 1e12:.2f} ps")


def droop_toward_other_rail(volts, level, supply):
    return max(0.0, supply - volts) if level == 1 else max(0.0, volts)


def output_fault(volts, level, supply):
    off = droop_toward_other_rail(volts, level, supply)
    return f"Q is {off:.3f} V off {level}" if off > OUTPUT_SHARE * supply else None


def judge(levels, state, nodes, droops, supply):
    """Faults of the levels read against state, none for a pass."""
    faults = []
    fault = output_fault(levels["q"], state.pins["Q"], supply)
    if fault:
        faults.append(fault)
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
    def test_high_latch_hold_matches_liberty(self):
        self.check_hold(HIGH)

    def test_low_latch_hold_matches_liberty(self):
        self.check_hold(LOW)

    def check_hold(self, latch):
        try:
            report(f"reading {latch.recipe}, {latch.storage_report} and {LIBERTY}")
            nodes, states = read_recipe(latch.recipe)
            start_state = state_of_walk(states, latch.start_walk)
            final_state = state_of_walk(states, latch.hold_walk)
            require_file(latch.storage_report, "storage report", "make lib")
            droops = read_storage(latch.storage_report.read_text(), str(latch.storage_report))
            voltage, hold = read_hold(read_library(LIBERTY), latch, latch.data_slew, latch.clock_slew)
            report(f"{latch.cell} Liberty {latch.hold_arc} {latch.hold_table} at D slew "
                   f"{latch.data_slew * 1e9:g} ns, CLK slew {latch.clock_slew * 1e9:g} ns: {hold * 1e12:.2f} ps")
            read_netlist(latch.netlist, latch.cell)

            names = ["supply_voltage", "early_margin", "clock_slew_simulated", "data_slew_simulated"]
            names += [f"hold_{copy}" for copy in COPIES]
            names += [f"{net}_{copy}_{moment}" for copy in COPIES for moment in ("start", "final")
                      for net in ["q", *nodes]]
            with scratch_folder() as folder:
                parameters = pathlib.Path(folder) / "hold.param"
                parameters.write_text(f".param data_slew={latch.data_slew!r} clock_slew={latch.clock_slew!r} "
                                      f"hold={hold!r}\n")
                report(f"running ngspice on {latch.hold_deck}")
                measured, seconds = run_ngspice(latch.hold_deck, folder,
                                                {"CAIRN_NETLIST": latch.netlist, "CAIRN_HOLD": parameters}, names)
                report(f"ngspice took {seconds:.1f} s")

            # corner and edges
            supply = measured["supply_voltage"]
            check_supply(supply, voltage)
            check_edges(measured, {"clock_slew_simulated": latch.clock_slew, "data_slew_simulated": latch.data_slew,
                                   "hold_table": hold, "hold_early": hold - measured["early_margin"]})

            # trials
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
                    self.assertEqual(faults, [], f"the Liberty hold {hold * 1e12:.2f} ps of {latch.cell} fails")
                else:
                    self.assertNotEqual(faults, [], f"a hold {measured['early_margin'] * 1e12:.0f} ps short of "
                                                    f"the Liberty hold of {latch.cell} still passes")
        except CheckError as error:
            raise self.failureException(str(error)) from None


class LeakageTest(unittest.TestCase):
    def test_high_latch_leakage_matches_liberty(self):
        self.check_leakage(HIGH)

    def test_low_latch_leakage_matches_liberty(self):
        self.check_leakage(LOW)

    def check_leakage(self, latch):
        names = ["supply_voltage", "supply_power", "clock_power", "data_power", "y_power", "stage2_power",
                 "leakage_power", "q_voltage"]
        try:
            report(f"reading {latch.recipe} and {LIBERTY}")
            nodes, states = read_recipe(latch.recipe)
            floating = floating_nets(latch, states)
            library = read_library(LIBERTY)
            whens = read_leakage(library, latch.cell)
            voltage = library.number("nom_voltage")

            powers = {}
            with scratch_folder() as folder:
                netlist = pathlib.Path(folder) / f"{HELD_CELL}.spice"
                netlist.write_text(expose_nets(latch.netlist, latch.cell))
                for state in states:
                    parameters = pathlib.Path(folder) / f"{state.name}.param"
                    held = " ".join(f"{net}_level={state.nets[net]} {net}_held={int(net in floating[state.name])}"
                                    for net in HELD_NETS)
                    parameters.write_text(f".param clock_level={state.pins['CLK']} data_level={state.pins['D']} "
                                          f"{held}\n")
                    measured, seconds = run_ngspice(LEAKAGE_DECK, folder,
                                                    {"CAIRN_NETLIST": netlist, "CAIRN_STATE": parameters}, names)
                    supply = measured["supply_voltage"]
                    check_supply(supply, voltage)
                    fault = output_fault(measured["q_voltage"], state.pins["Q"], supply)
                    if fault:
                        raise CheckError(f"{latch.cell} state {state.name}: {fault} with its nets held")
                    powers[state.name] = measured["leakage_power"]
                    report(f"{latch.cell} state {state.name}: supply {measured['supply_power'] * 1e12:.3f} pW, "
                           f"CLK {measured['clock_power'] * 1e12:.3f} pW, D {measured['data_power'] * 1e12:.3f} pW, "
                           f"y source {measured['y_power'] * 1e12:.3f} pW, "
                           f"stage2 source {measured['stage2_power'] * 1e12:.3f} pW, "
                           f"total {powers[state.name] * 1e12:.3f} pW ({seconds:.1f} s)")
            pairs = match_leakage(whens, states, powers)
        except (CheckError, LibertyError) as error:
            raise self.failureException(str(error)) from None

        for when, expected, name, simulated in pairs:
            with self.subTest(cell=latch.cell, when=when):
                report(f"{latch.cell} when {when}: ngspice {simulated * 1e12:.3f} pW ({name}), "
                       f"Liberty {expected * 1e12:.3f} pW, ratio {simulated / expected:.3f}")
                fault = leakage_fault(when, simulated, expected)
                self.assertIsNone(fault, fault)


class InputTest(unittest.TestCase):
    def test_missing_netlist_fails(self):
        report("reading a missing netlist")
        with scratch_folder() as folder:
            absent = pathlib.Path(folder) / "absent.spice"
            with self.assertRaisesRegex(CheckError, "no extracted netlist"):
                read_netlist(absent, HIGH.cell)
            with self.assertRaisesRegex(CheckError, "no extracted netlist"):
                expose_nets(absent, HIGH.cell)

    def test_netlist_copy(self):
        for latch in LATCHES:
            with self.subTest(cell=latch.cell):
                report(f"copying the extracted netlist of {latch.cell} with y and stage2 as ports")
                try:
                    text = expose_nets(latch.netlist, latch.cell)
                except CheckError as error:
                    raise self.failureException(str(error)) from None
                self.assertTrue(text.startswith(f".subckt {HELD_CELL} D CLK Q VDD VSS y stage2\n"))
                self.assertTrue(text.endswith(f".ends {HELD_CELL}\n"))
        report("copying the high latch's subcircuit from the low latch's netlist")
        with self.assertRaisesRegex(CheckError, "defines subcircuit cairn_tspclath_1 0 times"):
            expose_nets(LOW.netlist, HIGH.cell)

    def test_missing_liberty_entry_fails(self):
        report(f"reading the hold table of {CASE_LIBERTY}, which has no CLK slew point of {HIGH.clock_slew * 1e9:g} ns")
        case = CASE_LIBERTY.read_text()
        library = Library.parse(case, str(CASE_LIBERTY))
        with self.assertRaisesRegex(CheckError, "not a point of its index"):
            read_hold(library, HIGH, HIGH.data_slew, HIGH.clock_slew)
        self.assertAlmostEqual(read_hold(library, HIGH, HIGH.data_slew, CASE_CLOCK_SLEW)[1], -0.0121e-9, delta=1e-18)

        report("reading a Liberty text without a hold_falling arc")
        library = Library.parse(case.replace("hold_falling", "hold_rising"), "case without hold_falling")
        with self.assertRaisesRegex(CheckError, "hold_falling"):
            read_hold(library, HIGH, HIGH.data_slew, CASE_CLOCK_SLEW)

    def test_low_latch_missing_liberty_entry_fails(self):
        report(f"reading the hold table of {LOW_CASE_LIBERTY}, which has no CLK slew point of "
               f"{LOW.clock_slew * 1e9:g} ns")
        library = Library.parse(LOW_CASE_LIBERTY.read_text(), str(LOW_CASE_LIBERTY))
        with self.assertRaisesRegex(CheckError, "not a point of its index"):
            read_hold(library, LOW, LOW.data_slew, LOW.clock_slew)
        self.assertAlmostEqual(read_hold(library, LOW, LOW.data_slew, CASE_CLOCK_SLEW)[1], -0.0174e-9, delta=1e-18)

        report(f"reading the low latch's hold from {CASE_LIBERTY.name}, which holds only the high latch")
        with self.assertRaisesRegex(CheckError, "no cell cairn_tspclatl_1"):
            read_hold(Library.parse(CASE_LIBERTY.read_text(), str(CASE_LIBERTY)), LOW, LOW.data_slew, CASE_CLOCK_SLEW)

    def test_low_latch_hold_on_clk_falling_fails(self):
        report(f"reading a copy of {LOW_CASE_LIBERTY.name} whose hold is taken against CLK falling")
        case = LOW_CASE_LIBERTY.read_text()
        swapped = case.replace("timing_type : hold_rising;", "timing_type : hold_falling;")
        self.assertNotEqual(swapped, case)
        path = scratch_file(self, "hold_on_clk_falling.lib", swapped)
        with self.assertRaisesRegex(CheckError, "no timing group related to CLK of type hold_rising"):
            read_hold(read_library(path), LOW, LOW.data_slew, CASE_CLOCK_SLEW)

    def test_low_latch_leakage_with_clk_swapped_fails(self):
        report(f"matching the leakage of {LOW_CASE_LIBERTY.name}, and of a copy with CLK's sense swapped "
               f"in every when")
        try:
            _, states = read_recipe(LOW.recipe)
        except CheckError as error:
            raise self.failureException(str(error)) from None
        case = LOW_CASE_LIBERTY.read_text()
        whens = read_leakage(Library.parse(case, str(LOW_CASE_LIBERTY)), LOW.cell)

        # Each state stands in with the Liberty figure of its own pin levels.
        powers = {state.name: watts for state in states for _, levels, watts in whens if levels == state.pins}
        pairs = match_leakage(whens, states, powers)
        self.assertEqual([leakage_fault(when, simulated, expected) for when, expected, _, simulated in pairs],
                         [None] * len(pairs))

        # CLK and !CLK exchanged in every when
        def swap_clock(when):
            return re.sub(r"!?CLK", lambda pin: "CLK" if pin[0] == "!CLK" else "!CLK", when[0])

        swapped = re.sub(r'when : "[^"]*"', swap_clock, case)
        self.assertNotEqual(swapped, case)
        path = scratch_file(self, "leakage_with_clk_swapped.lib", swapped)
        with self.assertRaisesRegex(CheckError, "no recipe state has the pin levels of when"):
            match_leakage(read_leakage(read_library(path), LOW.cell), states, powers)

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

        report(f"reading a copy of {LOW_CASE_LIBERTY.name} with a leakage of 0")
        case = LOW_CASE_LIBERTY.read_text().replace("value : 93;", "value : 0;")
        with self.assertRaisesRegex(CheckError, "not a positive one"):
            read_leakage(Library.parse(case, "zero leakage"), LOW.cell)

    def test_garbled_recipe_fails(self):
        text = LOW.recipe.read_text()
        cases = {
            "not TOML": text.replace("[[storage]]", "[[storage]", 1),
            "third storage node": text + '\n[[storage]]\nnode = "output_b"\nreader = "Q"\nbias = { CLK = 0, D = 0 }\n',
            "level 2": text.replace("pins = { CLK = 1, D = 1, Q = 1 }", "pins = { CLK = 2, D = 1, Q = 1 }", 1),
            "no walk": text.replace('walk = ["CLK=0 D=1", "CLK=1"]\n', "", 1),
            "no level of y": text.replace("nets = { y = 0, stage2 = 1, output_b = 0 }",
                                          "nets = { stage2 = 1, output_b = 0 }", 1),
            "no states": text.split("[[state]]")[0],
        }
        for name, garbled in cases.items():
            with self.subTest(case=name):
                report(f"reading a copy of {LOW.recipe.name}, {name}")
                self.assertNotEqual(garbled, text)
                with self.assertRaises(CheckError):
                    read_recipe(scratch_file(self, "recipe.toml", garbled))
        report("reading a missing recipe")
        with self.assertRaisesRegex(CheckError, "no recipe"):
            read_recipe(LOW.recipe.with_name("absent.toml"))

    def test_floating_table_must_match_the_recipe(self):
        report(f"checking floating-net tables against the states of {LOW.recipe.name}")
        try:
            _, states = read_recipe(LOW.recipe)
            self.assertEqual(floating_nets(LOW, states), LOW.floating)
        except CheckError as error:
            raise self.failureException(str(error)) from None
        cases = {
            "state missing": {name: nets for name, nets in LOW.floating.items() if name != "hold_e"},
            "state unknown": {**LOW.floating, "hold_f": ()},
            "net unknown": {**LOW.floating, "hold_c": ("output_b",)},
        }
        for name, table in cases.items():
            with self.subTest(case=name):
                latch = Latch(LOW.cell, 0, LOW.hold_deck, "rise", LOW.data_slew, LOW.clock_slew, table)
                with self.assertRaises(CheckError):
                    floating_nets(latch, states)

    def test_garbled_storage_report_fails(self):
        for latch in LATCHES:
            report(f"reading garbled copies of {latch.storage_report.name}")
            text = latch.storage_report.read_text()
            droops = read_storage(text, "report")
            self.assertIn(("stage2", 1), droops)
            cases = {
                "empty": "",
                "renamed column": text.replace("Allowed droop (V)", "Droop (V)"),
                "word for a droop": text.replace("| tt | stage2 | 1 | 0.548 |", "| tt | stage2 | 1 | high |"),
                "short row": text.replace("| tt | stage2 | 1 | 0.548 | 0.137 |", "| tt | stage2 | 1 | 0.548 |"),
                "quarter off": text.replace("| tt | stage2 | 1 | 0.548 | 0.137 |", "| tt | stage2 | 1 | 0.548 | 0.2 |"),
                "quarter just past its rounding": text.replace("| tt | stage2 | 1 | 0.548 | 0.137 |",
                                                               "| tt | stage2 | 1 | 0.548 | 0.1382 |"),
                "level 2": text.replace("| tt | stage2 | 1 |", "| tt | stage2 | 2 |"),
                "row twice": text.replace("| tt | y | 0 |", "| tt | y | 1 |"),
                "no tt rows": text.replace("| tt |", "| typical |"),
            }
            for name, garbled in cases.items():
                with self.subTest(cell=latch.cell, case=name):
                    self.assertNotEqual(garbled, text)
                    with self.assertRaises(CheckError):
                        read_storage(garbled, name)
            inside = text.replace("| tt | stage2 | 1 | 0.548 | 0.137 |", "| tt | stage2 | 1 | 0.548 | 0.1378 |")
            self.assertEqual(read_storage(inside, "quarter within its rounding")[("stage2", 1)], 0.548)
            with self.assertRaisesRegex(CheckError, "stage2 holding 1"):
                droops = read_storage(text.replace("| tt | stage2 | 1 | 0.548 | 0.137 |\n", ""), "report")
                allowed_droop(droops, "stage2", 1)


class LimitTest(unittest.TestCase):
    SUPPLY = 1.2

    def test_output_share(self):
        report("judging Q just inside and just past 10% of VDD off its rail")
        for level, inside, past in ((0, 0.119, 0.121), (1, 1.081, 1.079)):
            with self.subTest(level=level):
                self.assertIsNone(output_fault(inside, level, self.SUPPLY))
                self.assertIsNotNone(output_fault(past, level, self.SUPPLY))

    def test_droop_share(self):
        report("judging storage nodes just inside and just past a quarter of their allowed droop")
        droops = {("y", 0): 0.571, ("stage2", 1): 0.548}
        state = State("hold_b", {"CLK": 1, "D": 0, "Q": 1}, {"y": 0, "stage2": 1}, ["CLK=0 D=1", "CLK=1", "D=0"])
        inside = {"q": 1.2, "y": 0.571 / 4 - 0.001, "stage2": 1.2 - 0.548 / 4 + 0.001}
        self.assertEqual(judge(inside, state, ["y", "stage2"], droops, self.SUPPLY), [])
        for node, volts in (("y", 0.571 / 4 + 0.001), ("stage2", 1.2 - 0.548 / 4 - 0.001)):
            with self.subTest(node=node):
                faults = judge({**inside, node: volts}, state, ["y", "stage2"], droops, self.SUPPLY)
                self.assertEqual(len(faults), 1)
                self.assertTrue(faults[0].startswith(node))

    def test_leakage_factor(self):
        report(f"comparing leakage just inside and just past a factor of {LEAKAGE_FACTOR:g}")
        for ratio in (1.0099, 1 / 1.0099):
            self.assertIsNone(leakage_fault("CLK", ratio * 1e-10, 1e-10))
        for ratio in (1.0101, 1 / 1.0101):
            self.assertIsNotNone(leakage_fault("CLK", ratio * 1e-10, 1e-10))

    def test_supply_and_edge_tolerances(self):
        report("reading back a supply and an edge just inside and just past their tolerances")
        check_supply(self.SUPPLY + 0.9e-6, self.SUPPLY)
        with self.assertRaises(CheckError):
            check_supply(self.SUPPLY + 1.1e-6, self.SUPPLY)
        check_edges({"hold_table": 60.4e-12}, {"hold_table": 60e-12})
        with self.assertRaisesRegex(CheckError, "hold_table"):
            check_edges({"hold_table": 60.6e-12}, {"hold_table": 60e-12})

    def test_index_tolerance(self):
        report("finding a table point just inside and just past its tolerance about an index point")
        axis = [DATA_SLEW, CLOCK_SLEW, 2 * CLOCK_SLEW]
        self.assertEqual(index_position(axis, CLOCK_SLEW * (1 + 0.9e-6), "CLK slew", "case"), 1)
        with self.assertRaises(CheckError):
            index_position(axis, CLOCK_SLEW * (1 + 1.1e-6), "CLK slew", "case")


if __name__ == "__main__":
    unittest.main()

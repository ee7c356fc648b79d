"""Latch and flip-flop datasheet writer"""

import argparse
import os
import re
import sys

from libertyfile import (CONSTRAINT_VARIABLES, DELAY_VARIABLES, PIN_ENERGY_VARIABLES, Library,
                         LibertyError, when_levels)
from outputs import write_atomically

KIT = "ihp-sg13g2"
KIT_LIBERTY_FOLDER = ("libs.ref", "sg13g2_stdcell", "lib")
REFERENCE_CELL = "sg13g2_dlhq_1"
FLIP_FLOP_REFERENCES = ("sg13g2_dfrbpq_1", "sg13g2_dfrbp_1")

# The kit flip-flop that make kit-lib characterises with Cairn's characteriser
CHARACTERISED_REFERENCE = "sg13g2_dfrbpq_1"
CHARACTERISED_COMMAND = "make kit-lib"

# The kit's Liberty file of each corner
KIT_LIBERTY = {
    "tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "ff": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# Reading point in ns and pF, the second slew and the second load of the kit's tables
SLEW = 0.0966
LOAD = 0.0234

# Corners whose voltage or temperature differ by more than this are not compared
CONDITION_TOLERANCE = 1e-6

# Slews in seconds closer than this are the same slew
SLEW_TOLERANCE = 1e-15

NANOSECOND = 1e-9
PICOFARAD = 1e-12

# Words for an enable's active level and for its edges
LEVELS = {1: "high", 0: "low"}
VERBS = {"rising": "rises", "falling": "falls"}

# Display units, their scale from SI and their decimals
UNITS = {
    "um²": (1.0, 2),
    "ps": (1e-12, 1),
    "fF": (1e-15, 2),
    "fJ": (1e-15, 2),
    "pW": (1e-12, 1),
}


class DatasheetError(Exception):
    """A datasheet that cannot be written from the files given."""


def worst(states):
    """The state with the greatest value, the first of equals."""
    if not states:
        raise DatasheetError("no states to pick the worst from")
    chosen = states[0]
    for state in states[1:]:
        if state[1] > chosen[1]:
            chosen = state
    return chosen


def when_label(when):
    return "any state" if when is None else when


def figures(cell, slew, load):
    """The datasheet figures of a latch, in SI units, with the states that two of them are read in.

    The enable arcs are read at the cell's own opening and closing edges, whichever level enables it.
    """
    data, enable, output = cell.latch_pins()
    edges = cell.latch_edges()
    data_pin = cell.pin(data)
    enable_pin = cell.pin(enable)
    output_pin = cell.pin(output)
    result = {"area": cell.area}

    # Delays
    through = output_pin.timing(data, "combinational")
    opening = output_pin.timing(enable, f"{edges.opening}_edge")
    for arc, timing in (("through", through), ("opening", opening)):
        for kind in ("cell_rise", "cell_fall"):
            result[arc, kind] = timing.table(kind).require(DELAY_VARIABLES).lookup(slew, load)

    # Setup and hold, D and CLK at the same slew
    for check in ("setup", "hold"):
        timing = data_pin.timing(enable, f"{check}_{edges.closing}")
        for kind in ("rise_constraint", "fall_constraint"):
            result[check, kind] = timing.table(kind).require(CONSTRAINT_VARIABLES).lookup(slew, slew)

    # Clock pin
    result["clock capacitance"] = enable_pin.capacitance
    result["clock max_transition"] = enable_pin.max_transition
    energies = []
    for power in enable_pin.internal_powers():
        energy = sum(power.table(kind).require(PIN_ENERGY_VARIABLES).lookup(slew)
                     for kind in ("rise_power", "fall_power"))
        energies.append((power.when, energy))
    result["clock energy state"], result["clock energy"] = worst(energies)

    # Leakage
    states = cell.leakage_states()
    result["leakage mean"] = sum(value for _, value in states) / len(states)
    result["leakage state"], result["leakage worst"] = worst(states)
    return result


def rows(pins, edges):
    """Row label, unit and figure key of each datasheet row, the enable named by the cell's own edges."""
    data, enable, output = pins
    opening, closing = f"{enable} {edges.opening}", f"{enable} {edges.closing}"
    return [
        ("Area", "um²", "area"),
        (f"{data} to {output} delay, {output} rising", "ps", ("through", "cell_rise")),
        (f"{data} to {output} delay, {output} falling", "ps", ("through", "cell_fall")),
        (f"{opening} to {output} delay, {output} rising", "ps", ("opening", "cell_rise")),
        (f"{opening} to {output} delay, {output} falling", "ps", ("opening", "cell_fall")),
        (f"Setup, {data} rising, before {closing}", "ps", ("setup", "rise_constraint")),
        (f"Setup, {data} falling, before {closing}", "ps", ("setup", "fall_constraint")),
        (f"Hold, {data} rising, after {closing}", "ps", ("hold", "rise_constraint")),
        (f"Hold, {data} falling, after {closing}", "ps", ("hold", "fall_constraint")),
        (f"{enable} capacitance", "fF", "clock capacitance"),
        (f"{enable} energy, rise plus fall, worst state", "fJ", "clock energy"),
        (f"{enable} energy state", "when", "clock energy state"),
        ("Leakage, mean of the states", "pW", "leakage mean"),
        ("Leakage, worst state", "pW", "leakage worst"),
        ("Leakage worst state", "when", "leakage state"),
        (f"{enable} max_transition", "ps", "clock max_transition"),
    ]


def shown(value, unit):
    if unit == "when":
        # A bar in a when expression would split the Markdown cell
        return "`" + when_label(value).replace("|", "\\|") + "`"
    scale, decimals = UNITS[unit]
    return f"{value / scale:.{decimals}f}"


def ratio(ours, theirs, unit):
    if unit == "when":
        return ""
    if ours <= 0 or theirs <= 0:
        return "n/a"
    return f"{ours / theirs:.2f}"


def kit_liberty_path(kit, corner):
    if corner not in KIT_LIBERTY:
        raise DatasheetError(f"corner {corner} has no kit Liberty file. "
                             f"The known corners are {', '.join(KIT_LIBERTY)}")
    return os.path.join(kit, *KIT_LIBERTY_FOLDER, KIT_LIBERTY[corner])


def conditions(library):
    return library.number("nom_voltage"), library.number("nom_temperature")


def same_conditions(corner, ours, ours_path, kit_library):
    """Voltage and temperature of a corner, which our library and the kit's must share."""
    voltage, temperature = conditions(ours)
    kit_voltage, kit_temperature = conditions(kit_library)
    if (abs(voltage - kit_voltage) > CONDITION_TOLERANCE
            or abs(temperature - kit_temperature) > CONDITION_TOLERANCE):
        raise DatasheetError(f"corner {corner}: {ours_path} is at {voltage:g} V and {temperature:g} C, "
                             f"the kit's {kit_library.name} at {kit_voltage:g} V and {kit_temperature:g} C")
    return voltage, temperature


def corner_section(corner, cell_name, ours, ours_path, kit_library, slew, load):
    voltage, temperature = same_conditions(corner, ours, ours_path, kit_library)

    cell = ours.cell(cell_name)
    reference = kit_library.cell(REFERENCE_CELL)
    own = figures(cell, slew, load)
    theirs = figures(reference, slew, load)

    lines = [
        f"## {corner}",
        "",
        f"{ours.name} (`{ours_path}`) beside the kit's {kit_library.name}, "
        f"both at {voltage:g} V and {temperature:g} °C.",
        "",
        f"| Figure | Unit | {cell_name} | {REFERENCE_CELL} | Ratio |",
        "| --- | --- | --- | --- | --- |",
    ]
    for label, unit, key in rows(cell.latch_pins(), cell.latch_edges()):
        lines.append(f"| {label} | {unit} | {shown(own[key], unit)} | {shown(theirs[key], unit)} "
                     f"| {ratio(own[key], theirs[key], unit)} |")
    lines.append("")
    return lines


def render(cell_name, corners, kit, command, commit, slew=SLEW, load=LOAD, characterised=()):
    """Markdown datasheet from (corner, Liberty path) pairs; slew in ns and load in pF.

    characterised holds (corner, Liberty path) pairs of Cairn's characterisation of sg13g2_dfrbpq_1, one for
    each corner, which a flip-flop's page sets beside the kit's Liberty of that cell.
    """
    if not corners:
        raise DatasheetError("no corner given")
    if not command.strip():
        raise DatasheetError("no command given")
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise DatasheetError(f"commit {commit!r} is not a git commit of 7 to 40 hex digits")
    names = [corner for corner, _ in corners]
    if len(set(names)) != len(names):
        raise DatasheetError(f"a corner is given twice in {', '.join(names)}")

    # Characterised corners, the same as the cell's
    given = [corner for corner, _ in characterised]
    if len(set(given)) != len(given):
        raise DatasheetError(f"a characterised corner is given twice in {', '.join(given)}")
    if characterised:
        for corner in names:
            if corner not in given:
                raise DatasheetError(f"corner {corner} has a Liberty file of {cell_name} but no characterised "
                                     f"Liberty file of {CHARACTERISED_REFERENCE}")
        for corner in given:
            if corner not in names:
                raise DatasheetError(f"characterised corner {corner} has no Liberty file of {cell_name}")
    characterised_paths = dict(characterised)

    # Libraries, all read before anything is written
    libraries = []
    for corner, path in corners:
        kit_path = kit_liberty_path(kit, corner)
        characterisation = None
        if characterised:
            characterisation = (characterised_paths[corner], Library.read(characterised_paths[corner]))
        libraries.append((corner, path, Library.read(path), Library.read(kit_path), characterisation))

    if libraries[0][2].cell(cell_name).kind == "flip_flop":
        return render_flip_flop(cell_name, libraries, command, commit, slew, load)
    if characterised:
        raise DatasheetError(f"{cell_name} is a latch, and only a flip-flop's page takes characterised Liberty files")
    return render_latch(cell_name, libraries, command, commit, slew, load)


def render_latch(cell_name, libraries, command, commit, slew, load):
    slew_seconds = slew * NANOSECOND
    load_farads = load * PICOFARAD
    first = libraries[0][2].cell(cell_name)
    data, enable, output = first.latch_pins()
    edges = first.latch_edges()
    active = LEVELS[edges.level]
    reference = libraries[0][3].cell(REFERENCE_CELL)
    kit_enable, kit_edges = reference.latch_pins()[1], reference.latch_edges()

    # A reference enabled at the other level is read at its own edges
    counterpart = []
    if kit_edges.level != edges.level:
        counterpart = [
            "",
            f"{REFERENCE_CELL} is transparent while {kit_enable} is {LEVELS[kit_edges.level]}, "
            f"so you read its figures at its own edges. {kit_enable} {kit_edges.opening} opens it "
            f"where {enable} {edges.opening} opens {cell_name}, and {kit_enable} {kit_edges.closing} closes it "
            f"where {enable} {edges.closing} closes {cell_name}."]

    lines = [
        f"# {cell_name}",
        "",
        f"{cell_name} is a latch that is transparent while {enable} is {active}. "
        f"While {enable} is {active}, {output} follows {data}. "
        f"When {enable} {VERBS[edges.closing]}, {output} keeps the value that {data} had "
        f"until {enable} {VERBS[edges.opening]} again. "
        f"This page sets it beside the kit's {REFERENCE_CELL}, whose {kit_enable} pin "
        f"is the counterpart of {enable}.",
        "",
        "## Pins",
        "",
        "| Pin | Direction | Role |",
        "| --- | --- | --- |",
        f"| {data} | input | data, passed to {output} while {enable} is {active} |",
        f"| {enable} | input | clock, transparent while {active} |",
        f"| {output} | output | the stored value |",
        "",
        "## Reading the figures",
        "",
        f"You read every figure of both cells at an input slew of {slew:g} ns and a load of {load:g} pF, "
        "interpolated between the entries of each Liberty table. "
        f"Setup and hold are read with {data} and {enable} both at that slew. "
        f"The {enable} energy is the rise_power plus the fall_power of the {enable} pin, "
        "in the state of its internal_power groups where that sum is greatest, named by its `when`. "
        "The leakage rows read the cell's leakage_power groups. "
        f"The ratio is {cell_name} over {REFERENCE_CELL}, given where both figures are positive.",
        *counterpart,
        "",
        f"The figures come from `{command}` at commit {commit}. "
        "char/datasheet.py writes this page from the Liberty files, so you regenerate it rather than edit it.",
        "",
    ]
    for corner, path, ours, kit_library, _ in libraries:
        lines.extend(corner_section(corner, cell_name, ours, path, kit_library, slew_seconds, load_farads))
    return "\n".join(lines)


def pin_energy(power, kind, slew):
    """One energy table of a pin's internal_power group at slew, a scalar table being one figure for every slew."""
    table = power.table(kind)
    if not table.variables:
        return table.lookup()
    return table.require(PIN_ENERGY_VARIABLES).lookup(slew)


def flip_flop_figures(cell, slew, load):
    """The datasheet figures of a flip-flop, in SI units, read in the states where its clear and preset are idle."""
    flip_flop = cell.flip_flop()
    data, clock, output = flip_flop.pins
    clock_pin = cell.pin(clock)
    result = {"area": cell.area}

    # Delays
    arc = flip_flop.arc()
    for kind in ("cell_rise", "cell_fall"):
        result["edge", kind] = arc.table(kind).require(DELAY_VARIABLES).lookup(slew, load)

    # Setup and hold, D and CLK at the same slew
    for check in ("setup", "hold"):
        timing = flip_flop.constraint(check)
        for kind in ("rise_constraint", "fall_constraint"):
            result[check, kind] = timing.table(kind).require(CONSTRAINT_VARIABLES).lookup(slew, slew)

    # Pins
    result["data capacitance"] = cell.pin(data).capacitance
    result["clock capacitance"] = clock_pin.capacitance
    result["clock max_transition"] = clock_pin.max_transition
    for level in ("high", "low"):
        result["pulse", level] = flip_flop.pulse_width(level).lookup(slew)

    # Clock energy
    # A group with one edge's table only is a state whose other edge moves Q, whose energy is in Q's arcs.
    cycles = [power for power in clock_pin.internal_powers() if flip_flop.idle_when(power.when)
              and all(power.group.children(kind) for kind in ("rise_power", "fall_power"))]
    if not cycles:
        raise DatasheetError(f"{cell.name} pin {clock} has no internal_power group with both rise_power and "
                             "fall_power and its clear and preset idle")
    energies = [(power.when, sum(pin_energy(power, kind, slew) for kind in ("rise_power", "fall_power")))
                for power in cycles]
    result["clock energy state"], result["clock energy"] = worst(energies)

    # Leakage
    states = [watts for when, watts in cell.leakage_states() if flip_flop.idle_when(when)]
    if not states:
        raise DatasheetError(f"{cell.name} has no leakage_power group with its clear and preset idle")
    result["leakage mean"] = sum(states) / len(states)
    return result


def flip_flop_rows(pins, edge):
    """Row label, unit and figure key of each flip-flop row, the clock named by the cell's own edge."""
    data, clock, output = pins
    active = f"{clock} {edge}"
    return [
        ("Area", "um²", "area"),
        (f"{active} to {output} delay, {output} rising", "ps", ("edge", "cell_rise")),
        (f"{active} to {output} delay, {output} falling", "ps", ("edge", "cell_fall")),
        (f"Setup, {data} rising, before {active}", "ps", ("setup", "rise_constraint")),
        (f"Setup, {data} falling, before {active}", "ps", ("setup", "fall_constraint")),
        (f"Hold, {data} rising, after {active}", "ps", ("hold", "rise_constraint")),
        (f"Hold, {data} falling, after {active}", "ps", ("hold", "fall_constraint")),
        (f"{data} capacitance", "fF", "data capacitance"),
        (f"{clock} capacitance", "fF", "clock capacitance"),
        (f"{clock} energy, rise plus fall, worst state", "fJ", "clock energy"),
        (f"{clock} energy state", "when", "clock energy state"),
        ("Leakage, mean of the states", "pW", "leakage mean"),
        (f"{clock} max_transition", "ps", "clock max_transition"),
        (f"{clock} minimum pulse width, high", "ps", ("pulse", "high")),
        (f"{clock} minimum pulse width, low", "ps", ("pulse", "low")),
    ]


def held_levels(tied):
    """Words for the pins that a characterisation held and their levels."""
    return " and ".join(f"{pin} at {level}" for pin, level in tied.items()) or "no pin"


def tied_pins(cell, kit_flip_flop):
    """{pin: level} of the kit cell's clear and preset pins that a characterised cell's ff group leaves out.

    Cairn's characteriser writes a pin that its recipe holds at one level as an input with a capacitance only,
    named by no state. The Liberty does not record the level, so it is taken as the one at which the kit's cell
    leaves its state alone, the level that make kit-lib's recipe holds.
    """
    named = cell.flip_flop().idle
    where = f"{cell.library.source}: {cell.name}"
    tied = {}
    for name, level in kit_flip_flop.idle.items():
        if name in named:
            continue
        pin = cell.pin(name)
        if pin.direction != "input" or pin.group.children("timing") or pin.group.children("internal_power"):
            raise DatasheetError(f"{where} pin {name} is left out of its ff group but is not an input "
                                 "with a capacitance only, as a held pin is")
        for when, _ in cell.leakage_states():
            if when is not None and name in when_levels(when, where):
                raise DatasheetError(f"{where} pin {name} is left out of its ff group but its leakage state "
                                     f"{when!r} names it")
        tied[name] = level
    return tied


def flip_flop_section(corner, cell_name, ours, ours_path, kit_library, characterisation, slew, load):
    voltage, temperature = same_conditions(corner, ours, ours_path, kit_library)
    cell = ours.cell(cell_name)
    flip_flop = cell.flip_flop()
    own = flip_flop_figures(cell, slew, load)
    columns = [(f"{name} (kit)", flip_flop_figures(kit_library.cell(name), slew, load))
               for name in FLIP_FLOP_REFERENCES]

    # Cairn's characterisation, beside the kit's Liberty of the same cell
    sources, together = f"the kit's {kit_library.name}", "both"
    if characterisation is not None:
        path, library = characterisation
        same_conditions(corner, library, path, kit_library)
        reference = flip_flop_figures(library.cell(CHARACTERISED_REFERENCE), slew, load)
        position = FLIP_FLOP_REFERENCES.index(CHARACTERISED_REFERENCE) + 1
        columns.insert(position, (f"{CHARACTERISED_REFERENCE} (characterised)", reference))
        sources, together = f"{sources} and Cairn's {library.name} (`{path}`)", "all"

    names = " | ".join(name for name, _ in columns)
    ratios = " | ".join(f"Ratio to {name}" for name, _ in columns)
    lines = [
        f"## {corner}",
        "",
        f"{ours.name} (`{ours_path}`) beside {sources}, {together} at {voltage:g} V and {temperature:g} °C.",
        "",
        f"| Figure | Unit | {cell_name} | {names} | {ratios} |",
        "| --- | --- | --- |" + " --- |" * 2 * len(columns),
    ]
    for label, unit, key in flip_flop_rows(flip_flop.pins, flip_flop.edge):
        figures = " | ".join(shown(other[key], unit) for _, other in columns)
        shares = " | ".join(ratio(own[key], other[key], unit) for _, other in columns)
        lines.append(f"| {label} | {unit} | {shown(own[key], unit)} | {figures} | {shares} |")
    lines.append("")
    return lines


def render_flip_flop(cell_name, libraries, command, commit, slew, load):
    slew_seconds = slew * NANOSECOND
    load_farads = load * PICOFARAD
    flip_flop = libraries[0][2].cell(cell_name).flip_flop()
    data, clock, output = flip_flop.pins
    edge = flip_flop.edge
    kit_cells = [libraries[0][3].cell(name).flip_flop() for name in FLIP_FLOP_REFERENCES]
    names = " and ".join(FLIP_FLOP_REFERENCES)
    characterised = libraries[0][4] is not None
    reference = f"{CHARACTERISED_REFERENCE} (characterised)"

    # Kit cells clocked on the other edge are read at their own edge
    counterpart = [
        f"{kit.cell.name} is clocked on {kit.clock} {kit.edge}, so you read its figures at that edge, "
        f"the counterpart of {clock} {edge}."
        for kit in kit_cells if kit.edge != edge]

    # Kit pins that clear or preset the state
    idle = [f"{pin} at {level}" for kit in kit_cells for pin, level in kit.idle.items()]
    released = []
    if idle:
        released = [f"The kit's cells are read only in the states that hold {' and '.join(dict.fromkeys(idle))}, "
                    "where their reset is released, as it is in normal operation."]

    # Kit pins that Cairn's characterisation held idle, the same at every corner
    if characterised:
        kit_reference = kit_cells[FLIP_FLOP_REFERENCES.index(CHARACTERISED_REFERENCE)]
        held = [(corner, tied_pins(characterisation[1].cell(CHARACTERISED_REFERENCE), kit_reference))
                for corner, _, _, _, characterisation in libraries]
        for corner, tied in held[1:]:
            if tied != held[0][1]:
                raise DatasheetError(f"corner {corner}: the characterised {CHARACTERISED_REFERENCE} holds "
                                     f"{held_levels(tied)}, and at corner {held[0][0]} {held_levels(held[0][1])}")
        tied = held[0][1]
        if tied:
            pins = " and ".join(tied)
            released.append(f"Cairn's characterisation of {CHARACTERISED_REFERENCE} holds {held_levels(tied)} throughout, "
                            f"so its Liberty gives {pins} a capacitance only and none of its states names {pins}. "
                            "You read all of its states.")

    # A characterised CLK max_transition at the kit's last slew, which no sweep set
    unswept = []
    if characterised and all(
            abs(characterisation[1].cell(CHARACTERISED_REFERENCE).clock_pin().max_transition
                - kit_library.cell(CHARACTERISED_REFERENCE).flip_flop().arc().table("cell_rise").index[0][-1])
            < SLEW_TOLERANCE
            for _, _, _, kit_library, characterisation in libraries):
        unswept = [f"`{CHARACTERISED_COMMAND}` runs no {clock} slew sweep on that static cell, so its {clock} "
                   "max_transition is the kit's last slew rather than a limit that a trial found."]

    # Clock energy states of Cairn's characteriser
    characterised_cells = cell_name + (f" and of {reference}" if characterised else "")
    energy = (f"Cairn's characteriser gives both only in the states where {clock} {edge} leaves {output} as it is, "
              f"with {data} equal to {output}, and puts the energy of an edge that moves {output} in "
              f"{output}'s internal_power. So the {clock} energy of {characterised_cells} comes from those states. "
              "The kit's Liberty gives both in every state, so a kit column's worst state may be one where "
              f"{clock} {edge} moves {output}.")

    # Where each column comes from
    sources = [
        "The columns marked (kit) come from the kit's own Liberty files, not from Cairn's characteriser, "
        f"so they do not compare like for like with the {cell_name} column."]
    if characterised:
        sources.append(
            f"The column marked (characterised) is the kit's {CHARACTERISED_REFERENCE} extracted by Magic from the "
            f"kit's GDS and characterised by `{CHARACTERISED_COMMAND}`, with the same characteriser, trial rules and "
            f"extraction flow as {cell_name}. It is the like-for-like comparison.")
        sources.extend(unswept)
        sources.append(f"Cairn has not characterised {FLIP_FLOP_REFERENCES[1]}, so it has a kit column only.")
    made = f"The figures come from `{command}` at commit {commit}."
    if characterised:
        made = (f"The figures of {cell_name} come from `{command}` and those of {reference} from "
                f"`{CHARACTERISED_COMMAND}`, at commit {commit}.")
    company = f"This page sets it beside the kit's {names}."
    if characterised:
        company = (f"This page sets it beside the kit's {names}, "
                   f"and beside {CHARACTERISED_REFERENCE} as Cairn's characteriser gives it.")

    lines = [
        f"# {cell_name}",
        "",
        f"{cell_name} is a flip-flop that takes {data} at each {edge} edge of {clock}. "
        f"{output} gives the value that {data} had at that edge until the next {edge} edge of {clock}. "
        + company,
        "",
        "## Pins",
        "",
        "| Pin | Direction | Role |",
        "| --- | --- | --- |",
        f"| {data} | input | data, taken at {clock} {edge} |",
        f"| {clock} | input | clock, active on its {edge} edge |",
        f"| {output} | output | the stored value |",
        "",
        "## Reading the figures",
        "",
        f"You read every figure of every column at an input slew of {slew:g} ns and a load of {load:g} pF, "
        "interpolated between the entries of each Liberty table. "
        f"Setup and hold are read with {data} and {clock} both at that slew, and the minimum pulse widths "
        f"at that {clock} slew. "
        f"Each ratio is {cell_name} over the column named, given where both figures are positive.",
        "",
        f"The {clock} energy is the rise_power plus the fall_power of the {clock} pin, "
        "in the state of its internal_power groups that give both where that sum is greatest, named by its `when`. "
        + energy,
        "",
        " ".join(["The leakage row is the mean of the cell's leakage_power groups."] + released + counterpart),
        "",
        " ".join(sources),
        "",
        f"{made} "
        "char/datasheet.py writes this page from the Liberty files, so you regenerate it rather than edit it.",
        "",
    ]
    for corner, path, ours, kit_library, characterisation in libraries:
        lines.extend(flip_flop_section(corner, cell_name, ours, path, kit_library, characterisation,
                                       slew_seconds, load_farads))
    return "\n".join(lines)


def corner_argument(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER=LIBERTY")
    return corner, path


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write a latch datasheet beside the kit's sg13g2_dlhq_1, "
                                                 "or a flip-flop datasheet beside its sg13g2_dfrbpq_1 and sg13g2_dfrbp_1 "
                                                 "and beside Cairn's characterisation of sg13g2_dfrbpq_1.")
    parser.add_argument("--cell", required=True, help="cell name")
    parser.add_argument("--corner", type=corner_argument, action="append", required=True,
                        metavar="CORNER=LIBERTY", help="a corner (tt, ss or ff) and its Liberty file")
    parser.add_argument("--characterised", type=corner_argument, action="append", default=[],
                        metavar="CORNER=LIBERTY",
                        help=f"a corner and the Liberty file of {CHARACTERISED_REFERENCE} that {CHARACTERISED_COMMAND} "
                             "characterises, given for every corner of a flip-flop's page or for none")
    parser.add_argument("--kit", help=f"the kit's {KIT} folder, $PDK_ROOT/{KIT} unless given")
    parser.add_argument("--command", required=True, help="command that made the Liberty files")
    parser.add_argument("--commit", required=True, help="git commit that made the Liberty files")
    parser.add_argument("--slew", type=float, default=SLEW, help=f"input slew in ns, {SLEW} unless given")
    parser.add_argument("--load", type=float, default=LOAD, help=f"load in pF, {LOAD} unless given")
    parser.add_argument("-o", "--output", required=True, help="Markdown file to write")
    options = parser.parse_args(arguments)

    kit = options.kit
    if kit is None:
        if not os.environ.get("PDK_ROOT"):
            print("datasheet: PDK_ROOT is not set and no --kit is given", file=sys.stderr)
            return 1
        kit = os.path.join(os.environ["PDK_ROOT"], KIT)

    try:
        text = render(options.cell, options.corner, kit, options.command, options.commit,
                      options.slew, options.load, options.characterised)
        write_atomically(options.output, text)
    except (LibertyError, DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    beside = f", beside Cairn's {CHARACTERISED_REFERENCE}" if options.characterised else ""
    print(f"datasheet: wrote {options.output} for corners {', '.join(c for c, _ in options.corner)}{beside}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

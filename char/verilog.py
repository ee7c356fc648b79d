"""Verilog model writer"""

import argparse
import os
import sys
from pathlib import Path

from libertyfile import CONSTRAINT_VARIABLES, DELAY_VARIABLES, Library, LibertyError
from outputs import write_atomically
from recipe import Recipe, RecipeError

RECIPES = Path(__file__).resolve().parent / "cells"

# Table entries of the specify figures
# Delays are taken at the first input slew and the second load, because the first load is a bare pin.
DELAY_ENTRY = (0, 1)
# Setup and hold at the first D slew and the first CLK slew
CONSTRAINT_ENTRY = (0, 0)
# Pulse width at the first CLK slew
WIDTH_ENTRY = (0,)

NANOSECOND = 1e-9
PICOFARAD = 1e-12

# Words for an enable's active level, and Verilog's names of Liberty's edges
LEVELS = {1: "high", 0: "low"}
EDGES = {"rising": "posedge", "falling": "negedge"}

# The clock level that an edge reaches, and the edge as a verb
ACTIVE_LEVELS = {"rising": 1, "falling": 0}
VERBS = {"rising": "rises", "falling": "falls"}


class ModelError(Exception):
    """A cell that this writer cannot model."""


def worse_constraint(rise, fall):
    # The greater setup or hold time is the harder one to meet
    return max(rise, fall)


def latch_function(recipe, cell):
    """Data, enable and output pins of the recipe's latch, which the Liberty cell must match."""
    if recipe.cell != cell.name:
        raise ModelError(f"{recipe.path} is the recipe of {recipe.cell}, not of {cell.name}")
    data, enable, output = recipe.data, recipe.enable, recipe.output
    found = cell.latch_pins()
    if found != (data, enable, output):
        raise ModelError(f"{cell.name}: the recipe gives data {data}, enable {enable} and output {output}, "
                         f"the Liberty file data {found[0]}, enable {found[1]} and output {found[2]}")
    level = cell.latch_enable()[1]
    if level != recipe.active_level:
        raise ModelError(f"{cell.name}: the recipe makes the latch transparent while {enable} is {LEVELS[recipe.active_level]}, "
                         f"the Liberty file while it is {LEVELS[level]}")
    if not cell.pin(enable).is_clock:
        raise ModelError(f"{cell.name}: latch enable {enable} is not a clock pin")
    if cell.pin(output).direction != "output":
        raise ModelError(f"{cell.name}: pin {output} is not an output")
    others = {pin.name for pin in cell.pins()} - {data, enable, output}
    if others:
        raise ModelError(f"{cell.name}: pins {', '.join(sorted(others))} are not modelled")
    return data, enable, output


def nanoseconds(seconds, label, positive=True):
    if positive and seconds <= 0:
        raise ModelError(f"{label} is {seconds / NANOSECOND:g} ns, not positive")
    return f"{seconds / NANOSECOND:.6g}"


def entry_note(tables, entry, names):
    """Where an entry stands in its indexes, the same in every table given."""
    notes = set()
    for table in tables:
        parts = []
        for number, (position, name) in enumerate(zip(entry, names)):
            value = table.index[number][position]
            if "capacitance" in table.variables[number]:
                parts.append(f"{name} {value / PICOFARAD:g} pF")
            else:
                parts.append(f"{name} {value / NANOSECOND:g} ns")
        notes.add(", ".join(parts))
    if len(notes) != 1:
        raise ModelError(f"entry {entry} stands at {' and at '.join(sorted(notes))} in {tables[0].where} "
                         "and the tables read with it")
    return notes.pop()


def flip_flop_function(recipe, cell):
    """Data, clock and output pins and the clock edge of the recipe's flip-flop, which the Liberty cell must match."""
    if recipe.cell != cell.name:
        raise ModelError(f"{recipe.path} is the recipe of {recipe.cell}, not of {cell.name}")
    flip_flop = cell.flip_flop()
    wanted = (recipe.data, recipe.clock, recipe.output, recipe.edge)
    found = (*flip_flop.pins, flip_flop.edge)
    if found != wanted:
        raise ModelError(f"{cell.name}: the recipe gives data {wanted[0]}, clock {wanted[1]}, output {wanted[2]} and the "
                         f"{wanted[3]} edge, the Liberty file data {found[0]}, clock {found[1]}, output {found[2]} and "
                         f"the {found[3]} edge")
    if cell.pin(recipe.output).direction != "output":
        raise ModelError(f"{cell.name}: pin {recipe.output} is not an output")
    others = {pin.name for pin in cell.pins()} - set(flip_flop.pins)
    if others:
        raise ModelError(f"{cell.name}: pins {', '.join(sorted(others))} are not modelled")
    return flip_flop


def render(recipe, library, cell_name, liberty_path):
    """The Verilog model of the cell, a latch or a flip-flop as its recipe says."""
    kind = recipe.kind
    if kind == "latch":
        return render_latch(recipe, library, cell_name, liberty_path)
    if kind == "flip_flop":
        return render_flip_flop(recipe, library, cell_name, liberty_path)
    raise ModelError(f"{recipe.path} gives the kind {kind!r}, which this writer cannot model")


def render_latch(recipe, library, cell_name, liberty_path):
    cell = library.cell(cell_name)
    data, enable, output = latch_function(recipe, cell)
    output_pin = cell.pin(output)
    data_pin = cell.pin(data)
    edges = cell.latch_edges()
    opening, closing = EDGES[edges.opening], EDGES[edges.closing]
    active = LEVELS[edges.level]

    # Delays
    delays = {}
    notes = {}
    for arc, timing in (("through", output_pin.timing(data, "combinational")),
                        ("opening", output_pin.timing(enable, f"{edges.opening}_edge"))):
        tables = [timing.table(kind).require(DELAY_VARIABLES) for kind in ("cell_rise", "cell_fall")]
        delays[arc] = [nanoseconds(table.entry(*DELAY_ENTRY), f"{table.where}, entry {DELAY_ENTRY}")
                       for table in tables]
        slew = data if arc == "through" else enable
        notes[arc] = entry_note(tables, DELAY_ENTRY, (f"{slew} slew", "load"))

    # Setup and hold
    constraints = []
    tables = []
    for check in (f"setup_{edges.closing}", f"hold_{edges.closing}"):
        timing = data_pin.timing(enable, check)
        rise = timing.table("rise_constraint").require(CONSTRAINT_VARIABLES)
        fall = timing.table("fall_constraint").require(CONSTRAINT_VARIABLES)
        worse = worse_constraint(rise.entry(*CONSTRAINT_ENTRY), fall.entry(*CONSTRAINT_ENTRY))
        constraints.append(nanoseconds(worse, check, positive=False))
        tables += [rise, fall]
    notes["constraint"] = entry_note(tables, CONSTRAINT_ENTRY, (f"{data} slew", f"{enable} slew"))

    # Pulse width
    width_table = cell.pin(enable).timing(enable, "min_pulse_width").table(edges.pulse)
    width = nanoseconds(width_table.entry(*WIDTH_ENTRY), f"{width_table.where}, entry {WIDTH_ENTRY}")
    notes["width"] = entry_note([width_table], WIDTH_ENTRY, (f"{enable} slew",))

    lines = [
        f"// {cell_name} simulation model",
        f"// Generated by char/verilog.py from {liberty_path} (library {library.name})",
        f"// and the function in {recipe.path}.",
        "// Do not edit this file by hand. Rerun char/verilog.py when the Liberty file changes.",
        "",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {cell_name} ({output}, {data}, {enable});",
        f"  output {output};",
        f"  input {data};",
        f"  input {enable};",
        "",
        f"  // Latch, transparent while {enable} is {active}",
        f"  // The stored value is unknown until {enable} is first {active}. An unknown {enable}",
        f"  // makes it unknown unless {data} already equals it.",
        "  reg stored;",
        "",
        f"  always @({enable} or {data})",
        f"    if ({enable} === 1'b{edges.level})",
        f"      stored <= {data};",
        f"    else if ({enable} !== 1'b{1 - edges.level} && stored !== {data})",
        "      stored <= 1'bx;",
        "",
        f"  buf ({output}, stored);",
        "",
        f"  // Timing in ns from {library.name}",
        "  specify",
        f"    // cell_rise and cell_fall at {notes['through']}",
        f"    ({data} => {output}) = ({delays['through'][0]}, {delays['through'][1]});",
        f"    // cell_rise and cell_fall at {notes['opening']}",
        f"    ({opening} {enable} => ({output} +: {data})) = ({delays['opening'][0]}, {delays['opening'][1]});",
        f"    // The worse of rise_constraint and fall_constraint at {notes['constraint']}",
        f"    $setuphold({closing} {enable}, {data}, {constraints[0]}, {constraints[1]});",
        f"    // min_pulse_width {edges.pulse} at {notes['width']}",
        f"    $width({opening} {enable}, {width});",
        "  endspecify",
        "endmodule",
        "`endcelldefine",
        "",
    ]
    return "\n".join(lines)


def render_flip_flop(recipe, library, cell_name, liberty_path):
    cell = library.cell(cell_name)
    flip_flop = flip_flop_function(recipe, cell)
    data, clock, output = flip_flop.pins
    active = EDGES[flip_flop.edge]
    inactive = 1 - ACTIVE_LEVELS[flip_flop.edge]

    # Delays
    arc = flip_flop.arc()
    tables = [arc.table(kind).require(DELAY_VARIABLES) for kind in ("cell_rise", "cell_fall")]
    delays = [nanoseconds(table.entry(*DELAY_ENTRY), f"{table.where}, entry {DELAY_ENTRY}") for table in tables]
    notes = {"delay": entry_note(tables, DELAY_ENTRY, (f"{clock} slew", "load"))}

    # Setup and hold
    constraints = []
    tables = []
    for check in ("setup", "hold"):
        timing = flip_flop.constraint(check)
        rise = timing.table("rise_constraint").require(CONSTRAINT_VARIABLES)
        fall = timing.table("fall_constraint").require(CONSTRAINT_VARIABLES)
        worse = worse_constraint(rise.entry(*CONSTRAINT_ENTRY), fall.entry(*CONSTRAINT_ENTRY))
        constraints.append(nanoseconds(worse, f"{check}_{flip_flop.edge}", positive=False))
        tables += [rise, fall]
    notes["constraint"] = entry_note(tables, CONSTRAINT_ENTRY, (f"{data} slew", f"{clock} slew"))

    # Pulse widths
    widths = {}
    for level in ("high", "low"):
        table = flip_flop.pulse_width(level)
        widths[level] = nanoseconds(table.entry(*WIDTH_ENTRY), f"{table.where}, entry {WIDTH_ENTRY}")
        notes[level] = entry_note([table], WIDTH_ENTRY, (f"{clock} slew",))

    lines = [
        f"// {cell_name} simulation model",
        f"// Generated by char/verilog.py from {liberty_path} (library {library.name})",
        f"// and the function in {recipe.path}.",
        "// Do not edit this file by hand. Rerun char/verilog.py when the Liberty file changes.",
        "",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {cell_name} ({output}, {data}, {clock});",
        f"  output {output};",
        f"  input {data};",
        f"  input {clock};",
        "",
        f"  // Flip-flop, {data} sampled at {clock} {flip_flop.edge}",
        f"  // The stored value is unknown until {clock} first {VERBS[flip_flop.edge]}. An edge to or from an unknown",
        f"  // {clock} makes it unknown unless {data} already equals it, and so does a timing check that fails.",
        "  reg stored;",
        "  reg clock_before;",
        "  reg notifier;",
        "",
        f"  always @({clock}) begin",
        f"    if (clock_before === 1'b{inactive} && {clock} === 1'b{1 - inactive})",
        f"      stored <= {data};",
        f"    else if (clock_before !== 1'b{1 - inactive} && {clock} !== 1'b{inactive} && stored !== {data})",
        "      stored <= 1'bx;",
        f"    clock_before = {clock};",
        "  end",
        "",
        "  always @(notifier)",
        "    stored <= 1'bx;",
        "",
        f"  buf ({output}, stored);",
        "",
        f"  // Timing in ns from {library.name}",
        "  specify",
        f"    // cell_rise and cell_fall at {notes['delay']}",
        f"    ({active} {clock} => ({output} +: {data})) = ({delays[0]}, {delays[1]});",
        f"    // The worse of rise_constraint and fall_constraint at {notes['constraint']}",
        f"    $setuphold({active} {clock}, {data}, {constraints[0]}, {constraints[1]}, notifier);",
        f"    // min_pulse_width rise_constraint and fall_constraint at {notes['high']}",
        f"    $width(posedge {clock}, {widths['high']}, 0, notifier);",
        f"    $width(negedge {clock}, {widths['low']}, 0, notifier);",
        "  endspecify",
        "endmodule",
        "`endcelldefine",
        "",
    ]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write a latch's or flip-flop's Verilog model from its recipe and tt Liberty file.")
    parser.add_argument("--liberty", required=True, help="tt Liberty file")
    parser.add_argument("--cell", required=True, help="cell name")
    parser.add_argument("--recipe", help="the cell's recipe, char/cells/CELL.toml unless given")
    parser.add_argument("-o", "--output", required=True, help="Verilog file to write")
    options = parser.parse_args(arguments)

    recipe_path = options.recipe or os.path.relpath(RECIPES / f"{options.cell}.toml")
    try:
        recipe = Recipe(recipe_path)
        library = Library.read(options.liberty)
        text = render(recipe, library, options.cell, options.liberty)
        write_atomically(options.output, text)
    except (LibertyError, ModelError, RecipeError, OSError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    print(f"verilog: wrote {options.output} from {options.liberty}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

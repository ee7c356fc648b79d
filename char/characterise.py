"""Cell characterisation"""

import argparse
import concurrent.futures
import os
import pathlib
import re
import sys
import time
import tomllib

import deck
import liberty_writer
import ngspice
import recipe as recipes
import search
import tables

KIT_LIBERTY = pathlib.Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib")


def spec_corners(limits):
    """Every corner of the specification, in its order."""
    if not limits.exists():
        raise FileNotFoundError(f"no specification {limits}")
    entries = tomllib.loads(limits.read_text()).get("corner", [])
    if not entries:
        raise ValueError(f"{limits} names no corner")
    return [ngspice.Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"]) for entry in entries]


def liberty_corners(names, corners):
    """The corners named as mos_NAME, in the order given."""
    known = {f"mos_{corner.name}": corner for corner in corners}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise ValueError(f"no corner {unknown[0]}; the specification has {', '.join(known)}")
    return [known[name] for name in names]


def kit_library(corner):
    """The kit's Liberty file of the corner's supply and temperature."""
    folder = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / KIT_LIBERTY
    found = []
    for path in sorted(folder.glob("sg13g2_stdcell_*.lib")):
        head = path.read_text(errors="replace")[:4000]
        voltage = re.search(r"nom_voltage\s*:\s*([-\d.]+)", head)
        temperature = re.search(r"nom_temperature\s*:\s*([-\d.]+)", head)
        if voltage and temperature and abs(float(voltage[1]) - corner.vdd) < 1e-6 and abs(float(temperature[1]) - corner.temperature) < 1e-6:
            found.append(path)
    if len(found) != 1:
        raise FileNotFoundError(f"{len(found)} kit Liberty files in {folder} are at {corner.vdd:g} V and {corner.temperature:g} C")
    return liberty_writer.KitLibrary(found[0])


def clipped(index, limit):
    """Index points below limit, then limit itself."""
    return [point for point in index if point < limit * (1 - 1e-9)] + [limit]


def three(index):
    """First, middle and last points of an index."""
    if len(index) >= 3:
        return [index[0], index[len(index) // 2], index[-1]]
    if len(index) == 2:
        return [index[0], (index[0] + index[1]) / 2, index[1]]
    raise ValueError("a constraint index needs two or more points to choose three from")


def cell_area(path, cell=None):
    """Area from the SIZE of a LEF, or of the macro named cell in a LEF of several."""
    if not path.exists():
        raise FileNotFoundError(f"no LEF {path}")
    text = path.read_text()
    if cell is not None:
        macro = re.search(rf"(?ms)^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text)
        if not macro:
            raise ValueError(f"{path} has no macro {cell}")
        text = macro[1]
    match = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text)
    if not match:
        raise ValueError(f"{path} gives no SIZE" + (f" for {cell}" if cell else ""))
    return float(match[1]) * float(match[2])


class Run:
    """One cell's characterisation over the corners."""

    def __init__(self, recipe, netlist, work, pool, area):
        self.recipe, self.netlist, self.work, self.pool, self.area = recipe, netlist, work, pool, area
        self.tally = ngspice.Tally()

    def task(self, corner, name, known, job):
        """Run job(characterisation) in a folder of its own, with its own count of runs.

        known holds the corner's allowed droops and walked start voltages, or None before they are found.
        """
        def start():
            tally = ngspice.Tally()
            bench = deck.Bench(self.recipe, self.netlist, corner, self.work / self.recipe.cell / corner.name / name, tally)
            began = time.time()
            result = job(tables.Characterisation(bench, *(known or (None, None))))
            print(f"char: {self.recipe.cell} {corner.name} {name} done in {time.time() - began:.1f} s", flush=True)
            return result, tally
        return self.pool.submit(start)

    def collect(self, future):
        result, tally = future.result()
        self.tally.merge(tally)
        return result

    def storage(self, corners, slews):
        """Allowed droop, state check and CLK slew sweep at every corner, with Q's excursions in each walk by slew.

        A recipe that gives sweep = false runs no sweep, and its limit is None.
        """
        def job(characterisation):
            droop = characterisation.allowed_droop()
            starts = characterisation.check_states()
            if not self.recipe.slew_sweep:
                return (droop, starts), None, {}, {}
            limit, failures = characterisation.sweep(slews)
            return (droop, starts), limit, failures, characterisation.excursions
        futures = {corner.name: self.task(corner, "storage", None, job) for corner in corners}
        return {name: self.collect(future) for name, future in futures.items()}

    def storing_zero(self, corners, storage, clock_limit):
        """A flip-flop's storing-0 excursions at each corner, {corner: (at the sharpest swept slew, at clock_limit)}.

        The walk is run again only at a corner whose sweep did not reach clock_limit.
        """
        walk = self.recipe.storing_zero_walk()
        found, pending = {}, {}
        for corner in corners:
            known, _, _, excursions = storage[corner.name]
            found[corner.name] = [excursions[min(excursions)][walk], excursions.get(clock_limit, {}).get(walk)]
            if found[corner.name][1] is None:
                pending[corner.name] = self.task(corner, "excursion", known, lambda c: c.excursion(walk, clock_limit))
        for name, future in pending.items():
            found[name][1] = self.collect(future)
        return {name: tuple(pair) for name, pair in found.items()}

    @staticmethod
    def indices(kit, clock_limit):
        """Slews, loads and pulse-width slews of one corner, the CLK ones clipped to its max_transition.

        Setup and hold take the slews of the delay tables on both pins. Setup bends so sharply between
        the points of the kit's constraint index that OpenSTA's straight line between them falls short
        of what a cell needs.
        """
        data_slews = kit.index("TIMING_DELAY_7x7ds1", 0, liberty_writer.NANOSECOND)
        loads = kit.index("TIMING_DELAY_7x7ds1", 1, liberty_writer.PICOFARAD)
        pulse_clock = three(clipped(kit.index("CONSTRAINT_4x4", 1, liberty_writer.NANOSECOND), clock_limit))
        return data_slews, clipped(data_slews, clock_limit), loads, pulse_clock

    def constraints(self, corner, known, kit, clock_limit):
        """Start the constraint searches of one corner, the longest task, before the others."""
        data_slews, clock_slews, _, _ = self.indices(kit, clock_limit)
        return self.task(corner, "constraints", known, lambda c: c.constraints(data_slews, clock_slews))

    def corner(self, corner, known, kit, clock_limit, constraints):
        """Start every other table of one Liberty corner; returns a function that gathers them all."""
        recipe = self.recipe
        data_slews, clock_slews, loads, pulse_clock = self.indices(kit, clock_limit)
        pulse = self.task(corner, "pulse", known, lambda c: c.pulse_widths(pulse_clock))

        # A flip-flop's output moves only at the clock's active edge, so D has no arc
        inputs = ((recipe.data, data_slews), (recipe.clock_input, clock_slews))
        timing = inputs[1:] if recipe.kind == "flip_flop" else inputs
        arcs = {pin: [self.task(corner, f"arc_{pin}_{row}", known, lambda c, pin=pin, slew=slew: c.arc(pin, [slew], loads, data_slews[0]))
                      for row, slew in enumerate(slews)]
                for pin, slews in timing}
        quiet = {pin: self.task(corner, f"quiet_{pin}", known, lambda c, pin=pin, slews=slews: c.quiet_inputs(pin, slews))
                 for pin, slews in inputs}
        leakage = self.task(corner, "leakage", known, lambda c: c.leakage())
        tied = {pin: self.task(corner, f"tied_{pin}", known, lambda c, pin=pin: c.tied_capacitance(pin, data_slews[0]))
                for pin in recipe.tied}
        return lambda: self.gather(recipe, data_slews, clock_slews, loads, pulse_clock, constraints, pulse, arcs, quiet, leakage, tied)

    def gather(self, recipe, data_slews, clock_slews, loads, pulse_clock, constraints, pulse, arcs, quiet, leakage, tied=None):
        cell = {"recipe": recipe, "area": self.area, "loads": loads,
                "data_slews": data_slews, "clock_slews": clock_slews,
                "constraint_data_slews": data_slews, "constraint_clock_slews": clock_slews, "pulse_clock_slews": pulse_clock,
                "arcs": {}}
        for pin, rows in arcs.items():
            merged = {}
            for future in rows:
                for edge, table in self.collect(future).items():
                    entry = merged.setdefault(edge, {"delay": [], "transition": [], "energy": []})
                    for kind in entry:
                        entry[kind] += table[kind]
            cell["arcs"][pin] = merged
        cell["quiet"], cell["capacitance"] = {}, {}
        slews = {recipe.data: data_slews, recipe.clock_input: clock_slews}
        for pin, future in quiet.items():
            found = self.collect(future)
            cell["quiet"][pin] = quiet_energy(found, pin, slews[pin])
            cell["capacitance"][pin] = pin_capacitance(found, pin)
        cell["leakage"] = leakage_by_when(recipe, self.collect(leakage))
        cell["tied"] = sorted(tied or {})
        for pin, future in (tied or {}).items():
            cell["capacitance"][pin] = self.collect(future)
        cell["constraints"] = self.collect(constraints)
        cell["pulse"] = self.collect(pulse)
        return cell


def pin_capacitance(found, pin):
    """(rise, fall) capacitance of a pin, the mean over its states at the sharpest slew."""
    sharpest = min(slew for name, _, _, slew in found if name == pin)
    means = []
    for wanted in ("rise", "fall"):
        values = [farads for (name, _, edge, slew), (farads, _) in found.items() if name == pin and edge == wanted and slew == sharpest]
        if not values:
            raise ValueError(f"no {wanted} of {pin} to read its capacitance from")
        means.append(sum(values) / len(values))
    return tuple(means)


def quiet_energy(found, pin, slews):
    """{when: {edge: [energy per slew]}} of one input, the mean where several states share a when."""
    energies = {}
    for (name, when, edge, slew), (_, joules) in found.items():
        if name == pin:
            energies.setdefault(when, {}).setdefault(edge, {}).setdefault(slew, []).append(joules)
    return {when: {edge: [sum(by_slew[slew]) / len(by_slew[slew]) for slew in slews] for edge, by_slew in edges.items()}
            for when, edges in energies.items()}


def leakage_by_when(recipe, watts):
    """{when: watts}, the worst state where several states have the same pin levels."""
    grouped = {}
    for state in recipe.states.values():
        when = "&".join(("" if level else "!") + pin for pin, level in state.pins.items())
        grouped.setdefault(when, []).append(watts[state.name])
    return {when: search.worst(values, key=lambda value: value) for when, values in grouped.items()}


def storage_report(path, cell, storage, corners, clock_limit, storing_zero=None):
    lines = [f"# Storage nodes and CLK slew of {cell}", "",
             "Generated by char/characterise.py. The allowed droop is read from the DC transfer of the stage that reads each node,",
             "and a search trial passes only while each node is within a quarter of it.", "",
             "| Corner | Node | Holding | Allowed droop (V) | Quarter (V) |", "| --- | --- | --- | --- | --- |"]
    for corner in corners:
        droop = storage[corner.name][0][0]
        for (node, level), volts in sorted(droop.items()):
            lines.append(f"| {corner.name} | {node} | {level} | {volts:.3f} | {volts / 4:.3f} |")
    if all(storage[corner.name][1] is None for corner in corners):
        lines += ["", "The recipe gives sweep = false, so no CLK slew sweep ran, and CLK max_transition is the last slew",
                  f"of the kit's index: {clock_limit * 1e9:.4g} ns", ""]
    else:
        lines += ["", "| Corner | Largest passing CLK slew (ns) | First failure |", "| --- | --- | --- |"]
        for corner in corners:
            _, limit, failures, _ = storage[corner.name]
            failing = sorted(slew for slew, why in failures.items() if why)
            first = f"{failing[0] * 1e9:.4g} ns: {failures[failing[0]]}" if failing else "none up to the last swept slew"
            lines.append(f"| {corner.name} | {limit * 1e9:.4g} | {first} |")
        lines += ["", f"CLK max_transition, the least over corners: {clock_limit * 1e9:.4g} ns", ""]
    if storing_zero is not None:
        sharpest = min(min(storage[corner.name][3]) for corner in corners)
        lines += ["Q's largest excursion from 0 at the clock edges of the storing-0 walk, which samples D at 0 while Q is 0,",
                  "with 1 fF on Q, at the sharpest swept CLK slew and at the CLK max_transition. At each slew the walk starts",
                  "from its first state as walked from a DC operating point with CLK edges of that slew.", "",
                  f"| Corner | At {sharpest * 1e9:.4g} ns (share of VDD) | At {clock_limit * 1e9:.4g} ns (share of VDD) |",
                  "| --- | --- | --- |"]
        for corner in corners:
            at_sharpest, at_limit = storing_zero[corner.name]
            lines.append(f"| {corner.name} | {at_sharpest:.3f} | {at_limit:.3f} |")
        lines.append("")
    path.write_text("\n".join(lines))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Characterise cells on their extracted netlists.")
    parser.add_argument("--recipes", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", default=["mos_tt", "mos_ss", "mos_ff"])
    parser.add_argument("--limits", default="signoff/cairn.limits.toml")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--lefs", help="folder of the LEF files just built, in place of each recipe's LEF")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--library", default="cairn", help="the libraries' names before _mos_CORNER")
    parser.add_argument("--command", default="make lib", help="the command that the Liberty header names")
    options = parser.parse_args(arguments)
    began = time.time()

    corners = spec_corners(pathlib.Path(options.limits))
    wanted = liberty_corners(options.corners, corners)
    kits = {corner.name: kit_library(corner) for corner in wanted}
    sweep_slews = kits[wanted[0].name].index("TIMING_DELAY_7x7ds1", 0, liberty_writer.NANOSECOND)
    out, work = pathlib.Path(options.out), pathlib.Path(options.work).resolve()
    out.mkdir(parents=True, exist_ok=True)

    cells, total = {corner.name: [] for corner in wanted}, ngspice.Tally()
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        for path in options.recipes:
            recipe = recipes.Recipe(path)
            netlist = (pathlib.Path(options.netlists) / f"{recipe.cell}.spice").resolve()
            if not netlist.exists():
                raise FileNotFoundError(f"no extracted netlist {netlist}; run signoff extract")
            lef = pathlib.Path(os.path.expandvars(recipe.lef))
            if options.lefs:
                lef = pathlib.Path(options.lefs) / lef.name
            area = cell_area(lef, recipe.cell)
            print(f"char: {recipe.cell}: area {area:.4f} um2 from {lef}", flush=True)
            run = Run(recipe, netlist, work, pool, area)
            if recipe.slew_sweep:
                print(f"char: {recipe.cell}: storage nodes and CLK slew sweep at {', '.join(corner.name for corner in corners)}", flush=True)
                storage = run.storage(corners, sweep_slews)
                clock_limit = search.worst([limit for _, limit, _, _ in storage.values()], key=lambda limit: limit, greatest=False)
                storing_zero = run.storing_zero(corners, storage, clock_limit) if recipe.kind == "flip_flop" else None
            else:
                print(f"char: {recipe.cell}: storage nodes at {', '.join(corner.name for corner in wanted)}, "
                      "and no CLK slew sweep, which the recipe turns off", flush=True)
                storage, clock_limit, storing_zero = run.storage(wanted, sweep_slews), sweep_slews[-1], None
            storage_report(out / f"{recipe.cell}.storage.md", recipe.cell, storage, corners if recipe.slew_sweep else wanted,
                           clock_limit, storing_zero)
            print(f"char: {recipe.cell}: CLK max_transition {clock_limit * 1e9:.4g} ns", flush=True)
            searches = {corner.name: run.constraints(corner, storage[corner.name][0], kits[corner.name], clock_limit) for corner in wanted}
            gathers = {corner.name: run.corner(corner, storage[corner.name][0], kits[corner.name], clock_limit, searches[corner.name])
                       for corner in wanted}
            for name, gather in gathers.items():
                cells[name].append(gather())
            total.merge(run.tally)

    # Simulation counts come before the writer, so that a writer's failure leaves them in the log
    for name in total.runs:
        print(f"char: corner {name}: {total.runs[name]} ngspice runs, {total.copy_ns[name]:.0f} copy-ns", flush=True)
    print(f"char: {sum(total.runs.values())} ngspice runs, {sum(total.copy_ns.values()):.0f} copy-ns, "
          f"simulated in {time.time() - began:.0f} s on {options.jobs} workers", flush=True)
    for corner in wanted:
        library = f"{options.library}_mos_{corner.name}"
        liberty_writer.write(out / f"{library}.lib", library, corner, kits[corner.name], cells[corner.name], "char/characterise.py",
                             options.command)
        print(f"char: wrote {out / library}.lib", flush=True)
    print(f"char: wall time {time.time() - began:.0f} s on {options.jobs} workers", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"char: error: {error}", file=sys.stderr)
        sys.exit(1)

"""Decks of cell copies"""

import re

import ngspice

NANOSECOND = 1e-9


class Copy:
    """One copy of the cell: a start state, input edges and a load on the output.

    Each edge is (pin, time of its 50% crossing, slew). Slews are 20% to 80% times, as in the library,
    so an edge is a straight ramp of slew / 0.6 rail to rail. Each net of held is held at its level in
    the state by a source of its own.
    """

    def __init__(self, state, edges, load, end, start=None, held=()):
        self.state, self.edges, self.load, self.end = state, sorted(edges, key=lambda edge: edge[1]), load, end
        self.start, self.held = start, tuple(held)


def holding_current(net):
    """The signal name of the current into the source that holds net."""
    return f"{net} source"


def ramp(slew):
    return slew / 0.6


def ports(netlist_text, cell):
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", netlist_text)
    if not match:
        raise ngspice.SimulationError(f"the netlist has no .subckt {cell}")
    return match[1].split()


def source(levels, edges, pin, vdd):
    """A pwl source for one pin from its start level through its edges."""
    level, points = levels[pin], [(0.0, levels[pin] * vdd)]
    for name, time, slew in edges:
        if name != pin:
            continue
        start, finish = time - ramp(slew) / 2, time + ramp(slew) / 2
        if start <= points[-1][0]:
            raise ngspice.SimulationError(f"edges of {pin} overlap or start before 0 (at {start:.4g} s)")
        level = 1 - level
        points += [(start, (1 - level) * vdd), (finish, level * vdd)]
    return " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points)


class Bench:
    """The extracted netlist of a cell at one corner, and a place to run decks of its copies."""

    def __init__(self, recipe, netlist, corner, folder, tally):
        self.recipe, self.netlist, self.corner, self.folder, self.tally = recipe, netlist, corner, folder, tally
        text = netlist.read_text()
        recipe.check_nets(text)
        self.ports = ports(text, recipe.cell)

        # Internal nets, spelled as the recipe spells them, since ngspice reads a name in any case
        spelling = {net.lower(): net for net in recipe.named_nets}
        words = {word.lower() for line in text.splitlines() if line[:1].lower() in ("x", "c", "r")
                 for word in line.split()[1:3 if line[:1].lower() in ("c", "r") else 5]}
        self.nets = sorted(spelling.get(word, word) for word in words - {port.lower() for port in self.ports})
        wanted = {*recipe.inputs, recipe.output, *recipe.tied, "VDD", "VSS"}
        if set(self.ports) != wanted:
            raise ngspice.SimulationError(f"{recipe.cell} has ports {self.ports}, not {sorted(wanted)}")

    def run(self, name, copies, step=100e-12, every_net=False, tolerance=1e-3):
        """Simulate copies in one deck; returns, for each, {signal: values} with the time as 'time'.

        A copy starts from its start values where it has them, else from its state's levels. The current
        into the source that holds a net is read as holding_current(net). A tied pin is wired to the
        copy's supply of its level, or, where the copy moves it, driven from that level by a source of
        its own, whose current is read under the pin's name. every_net probes each internal
        net of the cell as well. tolerance is ngspice's reltol. A run that judges levels against a
        quarter of the allowed droop takes 1e-3, and a run that times an output edge takes 1e-4, since a
        fast output edge inside a slow input ramp needs it.
        """
        vdd, recipe = self.corner.vdd, self.recipe

        # held nets
        # ngspice would take a source on a net that the cell lacks as a new net of its own, and hold nothing.
        for copy in copies:
            for net in copy.held:
                if net not in self.nets:
                    raise ngspice.SimulationError(f"a copy of {recipe.cell} holds net {net}, which the cell lacks")
                if net not in copy.state.nets:
                    raise ngspice.SimulationError(f"a copy of {recipe.cell} holds net {net}, and state {copy.state.name} gives it no level")

        lines = [f"* {recipe.cell} {name} at {self.corner.name}", *self.corner.header(), f'.include "{self.netlist}"']
        probes = []
        for index, copy in enumerate(copies):
            nodes = {port: f"n{index}_{port.lower()}" for port in self.ports}
            moved = [pin for pin in recipe.tied if any(edge[0] == pin for edge in copy.edges)]
            nodes.update({pin: nodes["VDD" if level else "VSS"] for pin, level in recipe.tied.items() if pin not in moved})
            lines.append(f"x{index} {' '.join(nodes[port] for port in self.ports)} {recipe.cell}")
            lines += [f"v{index}_vdd {nodes['VDD']} 0 {vdd:g}", f"v{index}_vss {nodes['VSS']} 0 0"]
            levels = {**copy.state.pins, **recipe.tied}
            for pin in [*recipe.inputs, *moved]:
                lines.append(f"v{index}_{pin.lower()} {nodes[pin]} 0 pwl({source(levels, copy.edges, pin, vdd)})")
            lines.append(f"c{index}_load {nodes[recipe.output]} 0 {copy.load:.6g}")
            for net in copy.held:
                lines.append(f"v{index}_hold_{net.lower()} x{index}.{net} 0 {copy.state.nets[net] * vdd:g}")
            start = copy.start or {**{net: level * vdd for net, level in copy.state.nets.items()},
                                   recipe.output: copy.state.pins[recipe.output] * vdd}
            levels = [f"v({nodes[net] if net in nodes else f'x{index}.{net}'})={volts:.6g}"
                      for net, volts in start.items() if net not in copy.held]
            lines.append(".ic " + " ".join(levels))
            watched = self.nets if every_net else [net for net, _, _ in recipe.storage]
            probes.append({recipe.output: f"v({nodes[recipe.output]})",
                           **{net: f"v(x{index}.{net})" for net in watched},
                           "VDD": f"i(v{index}_vdd)", "VSS": f"i(v{index}_vss)",
                           **{pin: f"i(v{index}_{pin.lower()})" for pin in [*recipe.inputs, *moved]},
                           **{holding_current(net): f"i(v{index}_hold_{net.lower()})" for net in copy.held}})
        end = max(copy.end for copy in copies)
        vectors = [vector for probe in probes for vector in probe.values()]
        lines += [f".option method=gear reltol={tolerance:g} chgtol=1e-16 abstol=1e-13",
                  ".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(vectors)}",
                  f"tran {step / 10:.4g} {end + 1e-12:.6e} 0 {step:.4g}", f"wrdata {name}.txt {' '.join(vectors)}", "quit", ".endc", ".end"]
        ngspice.run(self.folder, name, lines)
        columns = ngspice.read_columns(self.folder / f"{name}.txt", vectors)
        self.tally.add(self.corner.name, len(copies), end / NANOSECOND)
        if columns["time"][-1] < end * 0.9999:
            raise ngspice.SimulationError(f"{name} at {self.corner.name} stopped at {columns['time'][-1]:.4g} s of {end:.4g} s")
        return [{"time": columns["time"], **{signal: columns[vector] for signal, vector in probe.items()}} for probe in probes]

    def transfers(self, name, points=240):
        """DC transfer of each storage node's reader, the node forced and swept from 0 to VDD."""
        vdd, recipe = self.corner.vdd, self.recipe
        text = self.netlist.read_text()
        nodes = [node for node, _, _ in recipe.storage]
        probe = re.sub(rf"(?im)^(\.subckt\s+){re.escape(recipe.cell)}(\s+.*)$", rf"\g<1>{recipe.cell}_probe\g<2> {' '.join(nodes)}", text)
        probe = re.sub(rf"(?im)^(\.ends)\s+{re.escape(recipe.cell)}\s*$", r"\1", probe)
        (self.folder / f"{name}.probe.spice").parent.mkdir(parents=True, exist_ok=True)
        (self.folder / f"{name}.probe.spice").write_text(probe)
        lines = [f"* {recipe.cell} {name} at {self.corner.name}", *self.corner.header(), f'.include "{name}.probe.spice"']
        control = []
        for index, (node, reader, bias) in enumerate(recipe.storage):
            pins = {port: f"n{index}_{port.lower()}" for port in self.ports}
            pins.update({pin: pins["VDD" if level else "VSS"] for pin, level in recipe.tied.items()})
            forced = [f"n{index}_force_{other}" if other == node else f"n{index}_free_{other}" for other in nodes]
            lines.append(f"x{index} {' '.join(pins[port] for port in self.ports)} {' '.join(forced)} {recipe.cell}_probe")
            lines += [f"v{index}_vdd {pins['VDD']} 0 {vdd:g}", f"v{index}_vss {pins['VSS']} 0 0",
                      f"c{index}_load {pins[recipe.output]} 0 1f", f"v{index}_force n{index}_force_{node} 0 0"]
            for pin in recipe.inputs:
                if pin not in bias:
                    raise ngspice.SimulationError(f"storage node {node} has no bias for {pin}")
                lines.append(f"v{index}_{pin.lower()} {pins[pin]} 0 {bias[pin] * vdd:g}")
            # A reader that is itself a storage node is a port of the probe cell, and so is a reader that is a pin.
            pin = {port.lower(): port for port in self.ports}.get(reader.lower())
            seen = pins[pin] if pin else dict(zip(nodes, forced)).get(reader, f"x{index}.{reader}")

            # A reader held by a half latch has two stable levels with the node at 0, and the operating point
            # could settle between them, so it is started at the high level that an inverting reader gives there.
            lines.append(f".nodeset v({seen})={vdd:g}")
            control += [f"dc v{index}_force 0 {vdd:g} {vdd / points:.6g}", f"wrdata {name}.{index}.txt v({seen})", "destroy all"]
        lines += [".control", "set wr_singlescale", "set wr_vecnames", *control, "quit", ".endc", ".end"]
        ngspice.run(self.folder, name, lines)
        self.tally.add(self.corner.name, 0, 0)
        found = {}
        for index, (node, reader, _) in enumerate(recipe.storage):
            path = self.folder / f"{name}.{index}.txt"
            rows = path.read_text().split("\n") if path.exists() else []
            if not rows or len(rows[0].split()) != 2:
                raise ngspice.SimulationError(f"the transfer of {node} left no table in {path}")
            values = [[float(word) for word in row.split()] for row in rows[1:] if row.strip()]
            found[node] = ([row[0] for row in values], [row[1] for row in values])
        return found


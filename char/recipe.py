"""Characterisation recipes"""

import pathlib
import re
import tomllib


class RecipeError(ValueError):
    pass


class State:
    def __init__(self, name, pins, walk, nets):
        self.name, self.pins, self.walk, self.nets = name, pins, walk, nets

    @property
    def last_moved(self):
        """The pins that the walk's last step sets."""
        return {word.split("=")[0] for word in self.walk[-1].split()}


class Recipe:
    def __init__(self, path):
        path = pathlib.Path(path)
        if not path.exists():
            raise RecipeError(f"no recipe {path}")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise RecipeError(f"{path}: {error}") from error
        self.path = path
        self.cell = self._need(data, "cell", str)
        self.lef = self._need(data, "lef", str)
        function = self._need(data, "function", dict)
        self.kind = function.get("kind")
        if self.kind == "latch":
            self._latch(function)
        elif self.kind == "flip_flop":
            self._flip_flop(function)
        else:
            raise RecipeError(f"{path}: function kind {self.kind!r} is not supported; only latch and flip_flop are")

        # Storage nodes
        self.storage = []
        for entry in self._need(data, "storage", list):
            node, reader = self._need(entry, "node", str), self._need(entry, "reader", str)
            bias = self._levels(self._need(entry, "bias", dict), f"storage {node} bias")
            if self.clock_input not in bias:
                raise RecipeError(f"{path}: storage {node} bias gives no level for {self.clock_input}")
            if self.kind == "latch" and bias[self.enable] != self.active_level:
                raise RecipeError(f"{path}: storage {node} bias gives {self.enable} the level {bias[self.enable]}, "
                                  f"not its active level {self.active_level}, at which the reader inverts")
            self.storage.append((node, reader, bias))
        if not self.storage:
            raise RecipeError(f"{path} names no storage node")

        # States
        self.states = {}
        for entry in self._need(data, "state", list):
            name = self._need(entry, "name", str)
            pins = self._levels(self._need(entry, "pins", dict), f"state {name} pins")
            nets = self._levels(self._need(entry, "nets", dict), f"state {name} nets")
            walk = self._need(entry, "walk", list)
            if set(pins) != {*self.inputs, self.output}:
                raise RecipeError(f"{path}: state {name} gives pins {sorted(pins)}, not {sorted([*self.inputs, self.output])}")
            missing = [node for node, _, _ in self.storage if node not in nets]
            if missing:
                raise RecipeError(f"{path}: state {name} gives no level for storage node {missing[0]}")
            if name in self.states:
                raise RecipeError(f"{path}: state {name} appears twice")
            self.states[name] = State(name, pins, walk, nets)
            self._check_walk(self.states[name])

        # Pins held at one level, each with the states in which its capacitance is read
        self.tied, self.tied_states = {}, {}
        for entry in self._need(data, "tied", list) if "tied" in data else []:
            pin, names = self._need(entry, "pin", str), self._need(entry, "states", list)
            self.tied.update(self._levels({pin: self._need(entry, "level", int)}, f"tied pin {pin}"))
            if pin in (*self.inputs, self.output, "VDD", "VSS"):
                raise RecipeError(f"{path}: tied pin {pin} is a supply or a pin of the function")
            if pin in self.tied_states:
                raise RecipeError(f"{path}: tied pin {pin} appears twice")
            unknown = [name for name in names if name not in self.states]
            if not names or unknown:
                raise RecipeError(f"{path}: tied pin {pin} names " + (f"state {unknown[0]}, which the recipe lacks" if unknown else "no state"))
            self.tied_states[pin] = [self.states[name] for name in names]

        # Walks of the CLK slew sweep, given by a flip-flop's recipe and by tables.py for a latch.
        # A flip-flop's recipe may give sweep = false instead, and then no sweep runs.
        self.sweeps, self.slew_sweep = {}, True
        if self.kind == "flip_flop" and data.get("sweep") is False:
            self.slew_sweep = False
        elif self.kind == "flip_flop":
            for entry in self._need(data, "sweep", list):
                name, names = self._need(entry, "name", str), self._need(entry, "states", list)
                if name in self.sweeps:
                    raise RecipeError(f"{path}: sweep walk {name} appears twice")
                self.sweeps[name] = self._check_sweep(name, names)

    def _latch(self, function):
        enable, self.data, self.output = (self._need(function, key, str) for key in ("enable", "data", "output"))

        # Enable pin and the level at which it makes the latch transparent, written CLK or !CLK as in Liberty
        match = re.fullmatch(r"(!?)(\w+)", enable)
        if not match:
            raise RecipeError(f"{self.path}: enable {enable!r} is not a pin name, or a pin name after '!'")
        self.enable, self.active_level = match[2], 0 if match[1] else 1
        self.holding_level = 1 - self.active_level
        self.inputs = [self.data, self.enable]

    def _flip_flop(self, function):
        self.clock, self.data, self.output = (self._need(function, key, str) for key in ("clock", "data", "output"))
        if "edge" not in function:
            raise RecipeError(f"{self.path}: the flip-flop names no clock edge; give edge = \"rising\" or edge = \"falling\"")
        self.edge = function["edge"]
        if self.edge not in ("rising", "falling"):
            raise RecipeError(f"{self.path}: clock edge {self.edge!r} is neither \"rising\" nor \"falling\"")

        # Clock levels before and after the active edge
        self.edge_level = 1 if self.edge == "rising" else 0
        self.inactive_level = 1 - self.edge_level
        self.inputs = [self.data, self.clock]

    def _need(self, table, key, kind):
        if key not in table:
            raise RecipeError(f"{self.path if hasattr(self, 'path') else 'recipe'}: no {key}")
        if not isinstance(table[key], kind):
            raise RecipeError(f"{self.path}: {key} is not a {kind.__name__}")
        return table[key]

    def _levels(self, table, what):
        for net, level in table.items():
            if level not in (0, 1):
                raise RecipeError(f"{self.path}: {what} gives {net} the level {level!r}, not 0 or 1")
        return dict(table)

    def _check_walk(self, state):
        """The function, run over the walk, must give the state's pins."""
        if self.kind == "flip_flop":
            return self._check_flip_flop_walk(state)
        levels, stored = {}, None
        for step in state.walk:
            levels.update(self._moves(state, step))
            if levels.get(self.enable) == self.active_level and self.data in levels:
                stored = levels[self.data]
        if set(levels) != set(self.inputs) or stored is None:
            raise RecipeError(f"{self.path}: state {state.name} walk leaves an input or the stored level unknown")
        wanted = {**levels, self.output: stored}
        if wanted != state.pins:
            raise RecipeError(f"{self.path}: state {state.name} walk gives {wanted}, and the state says {state.pins}")

    def _moves(self, state, step):
        """{pin: level} of one walk step."""
        moves = {}
        for word in step.split():
            match = re.fullmatch(r"(\w+)=([01])", word)
            if not match or match[1] not in self.inputs:
                raise RecipeError(f"{self.path}: state {state.name} walk step {step!r} is not PIN=0 or PIN=1 of {self.inputs}")
            moves[match[1]] = int(match[2])
        return moves

    def _check_flip_flop_walk(self, state):
        """Q is unknown until the first active clock edge, and then takes the D that each active edge meets."""
        if not state.walk:
            raise RecipeError(f"{self.path}: state {state.name} has an empty walk")
        levels, stored = self._moves(state, state.walk[0]), None
        if set(levels) != set(self.inputs) or levels[self.clock] != self.inactive_level:
            raise RecipeError(f"{self.path}: state {state.name} walk does not start with {self.clock} at its inactive level "
                              f"{self.inactive_level} and every input set")
        for step in state.walk[1:]:
            moves = self._moves(state, step)
            active = levels[self.clock] == self.inactive_level and moves.get(self.clock) == self.edge_level
            if active and moves.get(self.data, levels[self.data]) != levels[self.data]:
                raise RecipeError(f"{self.path}: state {state.name} walk step {step!r} moves {self.data} at the active edge")
            if active:
                stored = levels[self.data]
            levels.update(moves)
        if stored is None:
            raise RecipeError(f"{self.path}: state {state.name} walk has no {self.edge} edge of {self.clock}, so {self.output} is unknown")
        wanted = {**levels, self.output: stored}
        if wanted != state.pins:
            raise RecipeError(f"{self.path}: state {state.name} walk gives {wanted}, and the state says {state.pins}")

    def _check_sweep(self, name, names):
        """A sweep walk: recipe states, each one input edge from the last, that the function agrees with."""
        if len(names) < 2 or not all(isinstance(entry, str) for entry in names):
            raise RecipeError(f"{self.path}: sweep walk {name} is not a list of two or more state names")
        unknown = [entry for entry in names if entry not in self.states]
        if unknown:
            raise RecipeError(f"{self.path}: sweep walk {name} names state {unknown[0]}, which the recipe lacks")
        walk = [self.states[entry] for entry in names]
        if walk[0].pins[self.clock] != self.inactive_level:
            raise RecipeError(f"{self.path}: sweep walk {name} starts in {walk[0].name}, where {self.clock} is not at its inactive level")
        for before, after in zip(walk, walk[1:]):
            moved = [pin for pin in self.inputs if after.pins[pin] != before.pins[pin]]
            if len(moved) != 1:
                raise RecipeError(f"{self.path}: sweep walk {name} goes from {before.name} to {after.name} by {len(moved)} input edges, not one")
            active = moved == [self.clock] and after.pins[self.clock] == self.edge_level
            stored = before.pins[self.data] if active else before.pins[self.output]
            if after.pins[self.output] != stored:
                raise RecipeError(f"{self.path}: sweep walk {name} reaches {after.name}, but the flip-flop stores {stored} there")
        return walk

    def storing_zero_walk(self):
        """The flip-flop's sweep walk whose first edge is the clock's active edge with D and Q at 0."""
        found = [name for name, walk in self.sweeps.items()
                 if walk[0].pins[self.data] == 0 and walk[0].pins[self.output] == 0 and walk[1].pins[self.clock] == self.edge_level]
        if len(found) != 1:
            raise RecipeError(f"{self.path}: {len(found)} sweep walks store 0 at their first active edge, not one")
        return found[0]

    def states_with(self, **pins):
        """Every state with these pin levels, in the recipe's order."""
        return [state for state in self.states.values() if state.pins == pins]

    def state(self, last=None, **pins):
        """The one state with these pin levels (and, where given, whose walk's last step sets last)."""
        found = [state for state in self.states.values() if state.pins == pins and (last is None or state.last_moved == {last})]
        if len(found) != 1:
            raise RecipeError(f"{self.path}: {len(found)} states have pins {pins}" + (f" and {last} moved last" if last else ""))
        return found[0]

    def open_state(self, level):
        """The transparent state with the data at level."""
        return self.state(**{self.enable: self.active_level, self.data: level, self.output: level})

    def holding_state(self, data, stored, last=None):
        """The holding state with these data and output levels (and, where given, whose walk's last step sets last)."""
        return self.state(last=last, **{self.enable: self.holding_level, self.data: data, self.output: stored})

    @property
    def clock_input(self):
        """The input that times the cell: a latch's enable or a flip-flop's clock."""
        return self.clock if self.kind == "flip_flop" else self.enable

    @property
    def clock_expression(self):
        """The flip-flop's clock as Liberty's clocked_on writes it."""
        if self.kind != "flip_flop":
            raise RecipeError(f"{self.path}: a {self.kind} has no clocked_on")
        return self.clock if self.edge == "rising" else f"!{self.clock}"

    @property
    def enable_expression(self):
        """The enable as Liberty writes it."""
        return self.enable if self.active_level else f"!{self.enable}"

    def storage_levels(self, state):
        return {node: state.nets[node] for node, _, _ in self.storage}

    @property
    def named_nets(self):
        """Every net that the storage entries and the states name."""
        named = {net for node, reader, _ in self.storage for net in (node, reader)}
        return named | {net for state in self.states.values() for net in state.nets}

    def check_nets(self, netlist_text):
        """Every net that the recipe names must be a net of the cell's netlist."""
        words = set()
        for line in netlist_text.lower().splitlines():
            if line[:1].lower() in ("x", "c", "r", "m"):
                words.update(line.split()[1:])
        missing = sorted(net for net in self.named_nets if net.lower() not in words)
        if missing:
            raise RecipeError(f"{self.path} names net {missing[0]}, which the netlist lacks")

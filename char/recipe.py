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
        if function.get("kind") != "latch":
            raise RecipeError(f"{path}: function kind {function.get('kind')!r} is not supported; only latch is")
        enable, self.data, self.output = (self._need(function, key, str) for key in ("enable", "data", "output"))

        # Enable pin and the level at which it makes the latch transparent, written CLK or !CLK as in Liberty
        match = re.fullmatch(r"(!?)(\w+)", enable)
        if not match:
            raise RecipeError(f"{path}: enable {enable!r} is not a pin name, or a pin name after '!'")
        self.enable, self.active_level = match[2], 0 if match[1] else 1
        self.holding_level = 1 - self.active_level
        self.inputs = [self.data, self.enable]

        # Storage nodes
        self.storage = []
        for entry in self._need(data, "storage", list):
            node, reader = self._need(entry, "node", str), self._need(entry, "reader", str)
            bias = self._levels(self._need(entry, "bias", dict), f"storage {node} bias")
            if self.enable not in bias:
                raise RecipeError(f"{path}: storage {node} bias gives no level for {self.enable}")
            if bias[self.enable] != self.active_level:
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
        levels, stored = {}, None
        for step in state.walk:
            for word in step.split():
                match = re.fullmatch(r"(\w+)=([01])", word)
                if not match or match[1] not in self.inputs:
                    raise RecipeError(f"{self.path}: state {state.name} walk step {step!r} is not PIN=0 or PIN=1 of {self.inputs}")
                levels[match[1]] = int(match[2])
            if levels.get(self.enable) == self.active_level and self.data in levels:
                stored = levels[self.data]
        if set(levels) != set(self.inputs) or stored is None:
            raise RecipeError(f"{self.path}: state {state.name} walk leaves an input or the stored level unknown")
        wanted = {**levels, self.output: stored}
        if wanted != state.pins:
            raise RecipeError(f"{self.path}: state {state.name} walk gives {wanted}, and the state says {state.pins}")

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
    def enable_expression(self):
        """The enable as Liberty writes it."""
        return self.enable if self.active_level else f"!{self.enable}"

    def storage_levels(self, state):
        return {node: state.nets[node] for node, _, _ in self.storage}

    def check_nets(self, netlist_text):
        """Every net that the recipe names must be a net of the cell's netlist."""
        words = set()
        for line in netlist_text.lower().splitlines():
            if line[:1].lower() in ("x", "c", "r", "m"):
                words.update(line.split()[1:])
        named = {node for node, reader, _ in self.storage for node in (node, reader)}
        named |= {net for state in self.states.values() for net in state.nets}
        missing = sorted(net for net in named if net.lower() not in words)
        if missing:
            raise RecipeError(f"{self.path} names net {missing[0]}, which the netlist lacks")

"""Liberty reader"""

import bisect
import math
import re


class LibertyError(Exception):
    """A Liberty file that is garbled, or lacks what a caller asks for."""


# Tokens
TOKEN = re.compile(r"""
    (?P<space>(?:[ \t\r\f\n]|\\[ \t\r]*\n)+)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<punctuation>[{}():;,])
  | (?P<word>(?:(?!/\*)[^\s{}():;,"\\])+)
""", re.VERBOSE | re.DOTALL)

CONTINUATION = re.compile(r"\\[ \t\r]*\n")

# Units
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}

# Tables whose values are times, and tables whose values are energies
TIME_TABLES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition",
               "rise_constraint", "fall_constraint"}
ENERGY_TABLES = {"rise_power", "fall_power", "power"}

# Table variables in the order of the kit's templates
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_VARIABLES = ("constrained_pin_transition", "related_pin_transition")
PIN_ENERGY_VARIABLES = ("input_transition_time",)

# min_pulse_width gives the least high pulse as rise_constraint and the least low pulse as fall_constraint
PULSE_TABLES = {"high": "rise_constraint", "low": "fall_constraint"}

# Share of an index span by which a point may miss the span's ends
# A point given in ns and scaled to seconds can differ from the scaled index in its last bit.
EDGE_TOLERANCE = 1e-9


def tokenize(text, source):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            if text.startswith("/*", position):
                raise LibertyError(f"{source}:{line}: comment is never closed")
            if text.startswith('"', position):
                raise LibertyError(f"{source}:{line}: string is never closed")
            raise LibertyError(f"{source}:{line}: unexpected character {text[position]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind == "string":
            tokens.append(("string", CONTINUATION.sub("", value[1:-1]), line))
        elif kind in ("punctuation", "word"):
            tokens.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


class Group:
    """One Liberty group with its simple and complex attributes and its subgroups."""

    def __init__(self, kind, names, line, source):
        self.kind = kind
        self.names = names
        self.line = line
        self.source = source
        self.end = None
        self.attributes = {}
        self.complex = []
        self.groups = []

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def where(self):
        return f"{self.source}:{self.line}: {self.kind} ({', '.join(self.names)})"

    def attribute(self, name):
        if name not in self.attributes:
            raise LibertyError(f"{self.where()} has no {name}")
        return self.attributes[name]

    def number(self, name):
        return parse_number(self.attribute(name), f"{self.where()}, {name}")

    def children(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.name == name)]

    def child(self, kind, name=None):
        found = self.children(kind, name)
        label = kind if name is None else f"{kind} ({name})"
        if not found:
            raise LibertyError(f"{self.where()} has no {label}")
        if len(found) > 1:
            raise LibertyError(f"{self.where()} has {len(found)} groups {label}, lines "
                               + ", ".join(str(group.line) for group in found))
        return found[0]

    def complex_arguments(self, name):
        found = [arguments for attribute, arguments, _ in self.complex if attribute == name]
        if not found:
            raise LibertyError(f"{self.where()} has no {name}")
        if len(found) > 1:
            raise LibertyError(f"{self.where()} has {name} {len(found)} times")
        return found[0]

    def has_complex(self, name):
        return any(attribute == name for attribute, _, _ in self.complex)


class Parser:
    """Recursive descent over the token list."""

    def __init__(self, tokens, source):
        self.tokens = tokens
        self.source = source
        self.position = 0

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def end_line(self):
        return self.tokens[-1][2] if self.tokens else 1

    def parse_file(self):
        top = Group("file", [], 1, self.source)
        while self.peek() is not None:
            kind, value, line = self.peek()
            if kind == "punctuation" and value == "}":
                raise LibertyError(f"{self.source}:{line}: '}}' closes no group")
            self.statement(top)
        return top

    def body(self, group):
        while True:
            token = self.peek()
            if token is None:
                raise LibertyError(f"{group.where()} is never closed (file ends at line {self.end_line()})")
            if token[0] == "punctuation" and token[1] == "}":
                self.take()
                group.end = token[2]
                return
            self.statement(group)

    def statement(self, group):
        kind, name, line = self.take()
        if kind != "word":
            raise LibertyError(f"{self.source}:{line}: expected an attribute or group name, found {name!r}")
        token = self.take()
        if token is None:
            raise LibertyError(f"{self.source}:{line}: {name} is cut off at the end of the file")

        # Simple attribute
        if token[:2] == ("punctuation", ":"):
            value = self.simple_value(name, line)
            if name in group.attributes:
                raise LibertyError(f"{self.source}:{line}: {name} is given twice in {group.where()}")
            group.attributes[name] = value
            return

        # Group or complex attribute
        if token[:2] == ("punctuation", "("):
            arguments = self.arguments(name, line)
            after = self.take()
            if after is not None and after[:2] == ("punctuation", "{"):
                child = Group(name, arguments, line, self.source)
                group.groups.append(child)
                self.body(child)
                return
            if after is not None and after[:2] == ("punctuation", ";"):
                group.complex.append((name, arguments, line))
                return
            found = "the end of the file" if after is None else repr(after[1])
            raise LibertyError(f"{self.source}:{line}: {name} (...) is followed by {found}, not '{{' or ';'")

        raise LibertyError(f"{self.source}:{line}: {name} is followed by {token[1]!r}, not ':' or '('")

    def simple_value(self, name, line):
        parts = []
        while True:
            token = self.take()
            if token is None or token[:2] in (("punctuation", "{"), ("punctuation", "}")):
                raise LibertyError(f"{self.source}:{line}: {name} has no closing ';'")
            if token[:2] == ("punctuation", ";"):
                break
            parts.append(token)
        if not parts:
            raise LibertyError(f"{self.source}:{line}: {name} has no value")
        return " ".join(value for _, value, _ in parts)

    def arguments(self, name, line):
        arguments = []
        current = []
        while True:
            token = self.take()
            if token is None or token[:2] in (("punctuation", "{"), ("punctuation", "}"),
                                              ("punctuation", ";")):
                raise LibertyError(f"{self.source}:{line}: {name} has no closing ')'")
            if token[:2] == ("punctuation", ")"):
                if current:
                    arguments.append(" ".join(current))
                elif arguments:
                    raise LibertyError(f"{self.source}:{line}: {name} ends with an empty argument")
                return arguments
            if token[:2] == ("punctuation", ","):
                if not current:
                    raise LibertyError(f"{self.source}:{line}: {name} has an empty argument")
                arguments.append(" ".join(current))
                current = []
                continue
            if token[0] == "punctuation":
                raise LibertyError(f"{self.source}:{token[2]}: unexpected {token[1]!r} in the arguments of {name}")
            current.append(token[1])


def parse_number(text, label):
    try:
        number = float(text)
    except ValueError:
        raise LibertyError(f"{label}: {text!r} is not a number") from None
    if not math.isfinite(number):
        raise LibertyError(f"{label}: {text!r} is not a finite number")
    return number


def parse_numbers(arguments, label):
    numbers = []
    for argument in arguments:
        for piece in argument.split(","):
            numbers.append(parse_number(piece.strip(), label))
    return numbers


def unit_scale(text, symbol, label):
    match = re.fullmatch(r"\s*([0-9]+(?:\.[0-9]*)?)\s*([fpnum]?)" + symbol + r"\s*", text)
    if match is None:
        raise LibertyError(f"{label}: unit {text!r} is not a multiple of {symbol}")
    return float(match.group(1)) * PREFIXES[match.group(2)]


class Library:
    """A parsed Liberty library, with its units in seconds, farads, volts, watts and joules."""

    def __init__(self, group, source):
        self.group = group
        self.source = source
        self.name = group.name

        # Units
        self.time_unit = unit_scale(group.attribute("time_unit"), "s", f"{source}, time_unit")
        self.voltage_unit = unit_scale(group.attribute("voltage_unit"), "V", f"{source}, voltage_unit")
        self.power_unit = unit_scale(group.attribute("leakage_power_unit"), "W",
                                     f"{source}, leakage_power_unit")
        load = group.complex_arguments("capacitive_load_unit")
        if len(load) != 2 or load[1].strip().lower() not in CAPACITANCE_UNITS:
            raise LibertyError(f"{source}: capacitive_load_unit ({', '.join(load)}) is not (number, ff|pf)")
        self.capacitance_unit = (parse_number(load[0], f"{source}, capacitive_load_unit")
                                 * CAPACITANCE_UNITS[load[1].strip().lower()])
        self.energy_unit = self.capacitance_unit * self.voltage_unit ** 2

        # Table templates
        self.templates = {}
        for kind in ("lu_table_template", "power_lut_template"):
            for template in group.children(kind):
                variables = []
                for number in (1, 2, 3):
                    if f"variable_{number}" in template.attributes:
                        variables.append(template.attributes[f"variable_{number}"])
                self.templates[template.name] = tuple(variables)

    @classmethod
    def read(cls, path):
        try:
            with open(path, encoding="utf-8") as handle:
                text = handle.read()
        except OSError as error:
            raise LibertyError(f"cannot read Liberty file {path}: {error.strerror}") from None
        return cls.parse(text, str(path))

    @classmethod
    def parse(cls, text, source="<text>"):
        top = Parser(tokenize(text, source), source).parse_file()
        if top.attributes or top.complex:
            raise LibertyError(f"{source}: attributes stand outside the library group")
        if len(top.groups) != 1 or top.groups[0].kind != "library":
            raise LibertyError(f"{source}: the file must hold exactly one library group")
        return cls(top.groups[0], source)

    def number(self, name):
        return self.group.number(name)

    def cell_names(self):
        return [group.name for group in self.group.children("cell")]

    def cell(self, name):
        found = self.group.children("cell", name)
        if not found:
            raise LibertyError(f"{self.source}: no cell {name} in library {self.name}")
        if len(found) > 1:
            raise LibertyError(f"{self.source}: cell {name} is given {len(found)} times")
        return Cell(found[0], self)

    def variable_scale(self, variable, label):
        if "transition" in variable:
            return self.time_unit
        if "capacitance" in variable:
            return self.capacitance_unit
        raise LibertyError(f"{label}: table variable {variable} is neither a transition nor a capacitance")


class LatchEdges:
    """Liberty names of a latch's enable edges, from the level at which the enable makes it transparent."""

    def __init__(self, level):
        if level not in (0, 1):
            raise LibertyError(f"enable level {level!r} is neither 0 nor 1")
        self.level = level
        self.opening, self.closing = ("rising", "falling") if level else ("falling", "rising")
        self.pulse = PULSE_TABLES["high" if level else "low"]


def plain_pin(text, label, inverted=False):
    """The pin named by text, and whether a '!' stands before it where inverted allows one."""
    name = text.removeprefix("!") if inverted else text
    if not name.isidentifier():
        allowed = ", or one after '!'" if inverted else ""
        raise LibertyError(f"{label} {text!r} is not a plain pin name{allowed}")
    return name, name != text


def when_levels(when, label):
    """{pin: level} of a when that is a product of pins and their complements, as "!CLK&D" or "(!CLK * D)"."""
    product = when.strip()
    if product.startswith("(") and product.endswith(")"):
        product = product[1:-1]
    levels = {}
    for term in re.split(r"[&*]", product):
        name, inverted = plain_pin(term.strip(), f"{label}: a term of when {when!r},", inverted=True)
        if name in levels:
            raise LibertyError(f"{label}: when {when!r} names {name} twice")
        levels[name] = 0 if inverted else 1
    return levels


class FlipFlop:
    """The ff group of a cell clocked on one edge of one pin, with the pins and tables that it names."""

    def __init__(self, cell):
        self.cell = cell
        group = cell.group.child("ff")
        if cell.group.children("latch"):
            raise LibertyError(f"{cell.group.where()} has a latch group beside its ff group")
        self.group = group
        where = group.where()
        if len(group.names) != 2 or not all(name.isidentifier() for name in group.names):
            raise LibertyError(f"{where} does not name two state variables, as ff (IQ, IQN) does")
        self.state = group.names[0]

        # Clock and its active edge, from clocked_on "CLK" or "!CLK"
        self.clock, inverted = plain_pin(group.attribute("clocked_on"), f"{where}: clocked_on", inverted=True)
        self.edge = "falling" if inverted else "rising"
        if not cell.pin(self.clock).is_clock:
            raise LibertyError(f"{where}: clocked_on pin {self.clock} is not a clock pin")

        # Data, a next_state that is one pin
        self.data, _ = plain_pin(group.attribute("next_state"), f"{where}: next_state")
        if cell.pin(self.data).direction != "input":
            raise LibertyError(f"{where}: next_state pin {self.data} is not an input")

        # Output, the pin whose function is the state
        outputs = [pin.name for pin in cell.pins() if pin.function == self.state]
        if len(outputs) != 1:
            raise LibertyError(f"{cell.group.where()} has {len(outputs)} pins whose function is {self.state}, not one")
        self.output = outputs[0]

        # Pins that clear or preset the state, each with the level at which it leaves the state alone
        self.idle = {}
        for attribute in ("clear", "preset"):
            if attribute in group.attributes:
                name, inverted = plain_pin(group.attributes[attribute], f"{where}: {attribute}", inverted=True)
                cell.pin(name)
                self.idle[name] = 1 if inverted else 0

    @property
    def pins(self):
        return self.data, self.clock, self.output

    def arc(self):
        """The output's timing group from the clock's active edge."""
        return self.cell.pin(self.output).timing(self.clock, f"{self.edge}_edge")

    def constraint(self, check):
        """The data's setup or hold timing group against the clock's active edge."""
        if check not in ("setup", "hold"):
            raise LibertyError(f"{check!r} is neither setup nor hold")
        return self.cell.pin(self.data).timing(self.clock, f"{check}_{self.edge}")

    def pulse_width(self, level):
        """The least pulse of the clock at level, high or low."""
        if level not in PULSE_TABLES:
            raise LibertyError(f"pulse level {level!r} is neither high nor low")
        timing = self.cell.pin(self.clock).timing(self.clock, "min_pulse_width")
        return timing.table(PULSE_TABLES[level])

    def idle_when(self, when):
        """Whether a when leaves every clear and preset pin at its idle level, or names none of them."""
        if when is None:
            return True
        levels = when_levels(when, self.cell.group.where())
        return all(levels.get(pin, level) == level for pin, level in self.idle.items())


class Cell:
    """One cell of a library."""

    def __init__(self, group, library):
        self.group = group
        self.library = library
        self.name = group.name

    @property
    def area(self):
        return self.group.number("area")

    @property
    def leakage(self):
        return self.group.number("cell_leakage_power") * self.library.power_unit

    def leakage_states(self):
        groups = self.group.children("leakage_power")
        if not groups:
            raise LibertyError(f"{self.group.where()} has no leakage_power groups")
        return [(group.attributes.get("when"), group.number("value") * self.library.power_unit)
                for group in groups]

    def pin(self, name):
        return Pin(self.group.child("pin", name), self)

    def pins(self):
        return [Pin(group, self) for group in self.group.children("pin")]

    def clock_pin(self):
        clocks = [pin for pin in self.pins() if pin.is_clock]
        if len(clocks) != 1:
            raise LibertyError(f"{self.group.where()} has {len(clocks)} clock pins, not one")
        return clocks[0]

    @property
    def kind(self):
        """latch or flip_flop, from the one storage group that the cell holds."""
        found = [(group, kind) for group, kind in (("latch", "latch"), ("ff", "flip_flop"))
                 for _ in self.group.children(group)]
        if len(found) != 1:
            raise LibertyError(f"{self.group.where()} holds {len(found)} latch and ff groups, not one")
        return found[0][1]

    def latch(self):
        return self.group.child("latch")

    def flip_flop(self):
        return FlipFlop(self)

    def latch_enable(self):
        """Enable pin name of a latch and the level at which it is transparent, from enable "CLK" or "!CLK"."""
        latch = self.latch()
        text = latch.attribute("enable")
        name = text.removeprefix("!")
        if not name.isidentifier():
            raise LibertyError(f"{latch.where()}: enable {text!r} is not a plain pin name, or one after '!'")
        self.pin(name)
        return name, 0 if text.startswith("!") else 1

    def latch_edges(self):
        """Liberty names of the latch's enable edges."""
        return LatchEdges(self.latch_enable()[1])

    def latch_pins(self):
        """Data, enable and output pin names of a latch enabled by one pin, high or low."""
        latch = self.latch()
        data = latch.attribute("data_in")
        if not data.isidentifier():
            raise LibertyError(f"{latch.where()}: data_in {data!r} is not a plain pin name")
        self.pin(data)
        enable, _ = self.latch_enable()
        outputs = [pin.name for pin in self.pins() if pin.function == latch.name]
        if len(outputs) != 1:
            raise LibertyError(f"{self.group.where()} has {len(outputs)} pins whose function is "
                               f"{latch.name}, not one")
        return data, enable, outputs[0]


class Pin:
    """One pin of a cell."""

    def __init__(self, group, cell):
        self.group = group
        self.cell = cell
        self.library = cell.library
        self.name = group.name

    @property
    def direction(self):
        return self.group.attribute("direction")

    @property
    def function(self):
        return self.group.attributes.get("function")

    @property
    def is_clock(self):
        return self.group.attributes.get("clock", "false") == "true"

    @property
    def capacitance(self):
        return self.group.number("capacitance") * self.library.capacitance_unit

    @property
    def rise_capacitance(self):
        return self.group.number("rise_capacitance") * self.library.capacitance_unit

    @property
    def fall_capacitance(self):
        return self.group.number("fall_capacitance") * self.library.capacitance_unit

    @property
    def max_capacitance(self):
        return self.group.number("max_capacitance") * self.library.capacitance_unit

    @property
    def max_transition(self):
        return self.group.number("max_transition") * self.library.time_unit

    def timings(self):
        return [Timing(group, self) for group in self.group.children("timing")]

    def timing(self, related_pin, timing_type="combinational"):
        found = [timing for timing in self.timings()
                 if related_pin in timing.related_pins and timing.timing_type == timing_type]
        label = f"{self.cell.name} pin {self.name}"
        if not found:
            raise LibertyError(f"{self.library.source}: {label} has no timing group "
                               f"related to {related_pin} of type {timing_type}")
        if len(found) > 1:
            raise LibertyError(f"{self.library.source}: {label} has {len(found)} timing groups "
                               f"related to {related_pin} of type {timing_type}, lines "
                               + ", ".join(str(timing.group.line) for timing in found))
        return found[0]

    def internal_powers(self, related_pin=None):
        found = [InternalPower(group, self) for group in self.group.children("internal_power")]
        if related_pin is not None:
            found = [power for power in found if related_pin in power.related_pins]
        if not found:
            about = "" if related_pin is None else f" related to {related_pin}"
            raise LibertyError(f"{self.library.source}: {self.cell.name} pin {self.name} "
                               f"has no internal_power groups{about}")
        return found


class TableGroup:
    """A timing or internal_power group, which holds tables."""

    value_tables = set()

    def __init__(self, group, pin):
        self.group = group
        self.pin = pin
        self.library = pin.library

    @property
    def related_pins(self):
        return self.group.attributes.get("related_pin", "").split()

    @property
    def when(self):
        return self.group.attributes.get("when")

    def table(self, kind):
        if kind not in self.value_tables:
            raise LibertyError(f"{self.group.where()}: {kind} is not a table of this group")
        return Table(self.group.child(kind), self.library)


class Timing(TableGroup):
    """A timing group, whose tables hold times."""

    value_tables = TIME_TABLES

    @property
    def timing_type(self):
        return self.group.attributes.get("timing_type", "combinational")


class InternalPower(TableGroup):
    """An internal_power group, whose tables hold energies."""

    value_tables = ENERGY_TABLES


class Table:
    """A one- or two-dimensional table in SI units, read at its entries or between them."""

    def __init__(self, group, library):
        self.kind = group.kind
        self.where = group.where()
        if self.kind in TIME_TABLES:
            scale = library.time_unit
        elif self.kind in ENERGY_TABLES:
            scale = library.energy_unit
        else:
            raise LibertyError(f"{self.where}: no unit is known for a {self.kind} table")

        # Scalar table, one value for every point
        template = group.name
        if template == "scalar" and template not in library.templates:
            self.variables = ()
            self.index = []
            values = parse_numbers(group.complex_arguments("values"), f"{self.where}, values")
            if len(values) != 1:
                raise LibertyError(f"{self.where}: a scalar table has {len(values)} values, not one")
            self.values = values[0] * scale
            return

        # Variables from the template
        if template not in library.templates:
            raise LibertyError(f"{self.where}: template {template} is not defined in the library")
        self.variables = library.templates[template]

        # Indexes
        if group.has_complex("index_3"):
            raise LibertyError(f"{self.where}: three-dimensional tables are not read")
        dimensions = 2 if group.has_complex("index_2") else 1
        if len(self.variables) != dimensions:
            raise LibertyError(f"{self.where}: template {template} has {len(self.variables)} "
                               f"variables for {dimensions} indexes")
        self.index = []
        for number in range(1, dimensions + 1):
            label = f"{self.where}, index_{number}"
            axis = parse_numbers(group.complex_arguments(f"index_{number}"), label)
            if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
                raise LibertyError(f"{label} does not rise strictly")
            unit = library.variable_scale(self.variables[number - 1], self.where)
            self.index.append([point * unit for point in axis])

        # Values, one row for each index_1 point
        arguments = group.complex_arguments("values")
        label = f"{self.where}, values"
        if dimensions == 1:
            flat = parse_numbers(arguments, label)
            if len(flat) != len(self.index[0]):
                raise LibertyError(f"{label} has {len(flat)} entries for {len(self.index[0])} index_1 points")
            self.values = [value * scale for value in flat]
        else:
            if len(arguments) != len(self.index[0]):
                raise LibertyError(f"{label} has {len(arguments)} rows for {len(self.index[0])} index_1 points")
            self.values = []
            for row_number, argument in enumerate(arguments, 1):
                row = parse_numbers([argument], label)
                if len(row) != len(self.index[1]):
                    raise LibertyError(f"{label} row {row_number} has {len(row)} entries "
                                       f"for {len(self.index[1])} index_2 points")
                self.values.append([value * scale for value in row])

    def require(self, variables):
        if tuple(variables) != self.variables:
            raise LibertyError(f"{self.where}: variables are ({', '.join(self.variables)}), "
                               f"not ({', '.join(variables)})")
        return self

    def entry(self, *positions):
        if not self.index:
            return self.values
        if len(positions) != len(self.index):
            raise LibertyError(f"{self.where}: {len(positions)} positions for a "
                               f"{len(self.index)}-dimensional table")
        for number, (position, axis) in enumerate(zip(positions, self.index), 1):
            if not 0 <= position < len(axis):
                raise LibertyError(f"{self.where}: index_{number} has no entry {position}")
        if len(positions) == 1:
            return self.values[positions[0]]
        return self.values[positions[0]][positions[1]]

    def lookup(self, *points):
        if not self.index:
            return self.values
        if len(points) != len(self.index):
            raise LibertyError(f"{self.where}: {len(points)} points for a "
                               f"{len(self.index)}-dimensional table")
        brackets = [self.bracket(number, point, axis)
                    for number, (point, axis) in enumerate(zip(points, self.index), 1)]
        if len(brackets) == 1:
            low, high, share = brackets[0]
            return self.values[low] * (1 - share) + self.values[high] * share
        (row_low, row_high, row_share), (column_low, column_high, column_share) = brackets
        below = (self.values[row_low][column_low] * (1 - column_share)
                 + self.values[row_low][column_high] * column_share)
        above = (self.values[row_high][column_low] * (1 - column_share)
                 + self.values[row_high][column_high] * column_share)
        return below * (1 - row_share) + above * row_share

    def bracket(self, number, point, axis):
        low, high = axis[0], axis[-1]
        slack = EDGE_TOLERANCE * ((high - low) or abs(low))
        if point < low - slack or point > high + slack:
            raise LibertyError(f"{self.where}: {self.variables[number - 1]} {point:g} lies outside "
                               f"index_{number} [{low:g}, {high:g}], and extrapolation is refused")
        if len(axis) == 1:
            return 0, 0, 0.0
        point = min(max(point, low), high)
        position = min(bisect.bisect_right(axis, point) - 1, len(axis) - 2)
        share = (point - axis[position]) / (axis[position + 1] - axis[position])
        return position, position + 1, share

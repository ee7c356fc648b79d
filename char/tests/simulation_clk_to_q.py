# Second simulation of CLK to Q

import os
import pathlib
import re
import shutil
import subprocess
import tempfile
import time
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
DECK = ROOT / "tests" / "cases" / "char" / "clk_to_q_tt.sp"
NETLIST = ROOT / "build" / "extracted" / "cairn_tspclath_1.spice"
LIBERTY = ROOT / "lib" / "cairn_mos_tt.lib"

CELL = "cairn_tspclath_1"
TOLERANCE = 0.05
NGSPICE_TIMEOUT = 600

# Each table's index_1 is the input slew and index_2 the output load, as in the kit.
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"

MEASUREMENTS = (
    "supply_voltage", "input_slew", "output_load",
    "q_rise_stored", "q_fall_stored",
    "clk_to_q_rise", "clk_to_q_fall",
    "q_rise_final", "q_fall_final",
)


class CheckError(Exception):
    pass


def report(text):
    print(text, flush=True)


def require_file(path, what, writer=None):
    if not pathlib.Path(path).is_file():
        raise CheckError(f"no {what} at {path}" + (f", which {writer} writes" if writer else ""))


# Liberty reading

class Group:
    def __init__(self, kind, arguments):
        self.kind = kind
        self.arguments = arguments
        self.simple = {}
        self.complex = {}
        self.groups = []

    def children(self, kind, arguments=None):
        return [group for group in self.groups
                if group.kind == kind and (arguments is None or group.arguments == arguments)]


TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[^\s(){};:,"]+|[(){};:,]')


def unquote(token):
    if len(token) >= 2 and token[0] == '"' and token[-1] == '"':
        return token[1:-1]
    return token


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\\\r?\n", " ", text)
    tokens = []
    position = 0
    for match in TOKEN.finditer(text):
        if text[position:match.start()].strip():
            raise CheckError(f"unreadable Liberty text near {text[position:match.start()].strip()[:40]!r}")
        tokens.append(match.group())
        position = match.end()
    if text[position:].strip():
        raise CheckError(f"unreadable Liberty text near {text[position:].strip()[:40]!r}")
    return tokens


def parse_liberty(text):
    tokens = tokenize(text)
    root = Group("file", [])
    stack = [root]
    position = 0

    def take():
        nonlocal position
        if position >= len(tokens):
            raise CheckError("Liberty text ends inside a statement or group")
        position += 1
        return tokens[position - 1]

    def skip_semicolon():
        nonlocal position
        if position < len(tokens) and tokens[position] == ";":
            position += 1

    while position < len(tokens):
        name = take()
        if name == "}":
            if len(stack) == 1:
                raise CheckError("Liberty text closes a group that was never opened")
            stack.pop()
            skip_semicolon()
            continue
        if name in "(){};:,":
            raise CheckError(f"Liberty text has {name!r} where a name belongs")
        following = take()

        # simple attribute
        if following == ":":
            value = take()
            if value in "(){};:,":
                raise CheckError(f"Liberty attribute {name} has no value")
            stack[-1].simple[name] = unquote(value)
            skip_semicolon()
            continue

        # group or complex attribute
        if following != "(":
            raise CheckError(f"Liberty text has {following!r} after {name}")
        arguments = []
        while True:
            token = take()
            if token == ")":
                break
            if token in "(){};:":
                raise CheckError(f"Liberty text has {token!r} inside the arguments of {name}")
            if token != ",":
                arguments.append(unquote(token))
        if position < len(tokens) and tokens[position] == "{":
            position += 1
            group = Group(name, arguments)
            stack[-1].groups.append(group)
            stack.append(group)
        else:
            stack[-1].complex.setdefault(name, []).append(arguments)
            skip_semicolon()

    if len(stack) != 1:
        raise CheckError(f"Liberty text ends inside group {stack[-1].kind} ({', '.join(stack[-1].arguments)})")
    libraries = root.children("library")
    if len(libraries) != 1:
        raise CheckError(f"Liberty text holds {len(libraries)} library groups, not one")
    return libraries[0]


def numbers(strings, what):
    values = []
    for string in strings:
        for field in string.split(","):
            try:
                values.append(float(field))
            except ValueError:
                raise CheckError(f"{what} holds {field.strip()!r}, not a number") from None
    return values


def only(items, what):
    if len(items) != 1:
        raise CheckError(f"{len(items)} {what}, not one")
    return items[0]


def check_units(library):
    if library.simple.get("time_unit") != "1ns":
        raise CheckError(f"Liberty time_unit is {library.simple.get('time_unit')!r}, not '1ns'")
    units = library.complex.get("capacitive_load_unit")
    if units is None or [unit.lower() for unit in units[0][1:]] != ["pf"] or numbers(units[0][:1], "capacitive_load_unit") != [1.0]:
        raise CheckError(f"Liberty capacitive_load_unit is {units}, not (1, pf)")


class Table:
    def __init__(self, slews, loads, rows):
        self.slews, self.loads, self.rows = slews, loads, rows


def read_table(library, timing, kind):
    table = only(timing.children(kind), f"{kind} tables in the CLK to Q arc")
    where = f"{kind} of the CLK to Q arc"

    # template variables
    template = only(table.arguments, f"templates named by {where}")
    definition = only(library.children("lu_table_template", [template]), f"lu_table_template ({template}) groups")
    variables = (definition.simple.get("variable_1"), definition.simple.get("variable_2"))
    if variables != (SLEW_VARIABLE, LOAD_VARIABLE):
        raise CheckError(f"template {template} has variables {variables}, not ({SLEW_VARIABLE}, {LOAD_VARIABLE})")

    # indices and values
    for index in ("index_1", "index_2", "values"):
        if index not in table.complex:
            raise CheckError(f"{where} has no {index} of its own")
    slews = numbers(only(table.complex["index_1"], f"index_1 in {where}"), f"index_1 of {where}")
    loads = numbers(only(table.complex["index_2"], f"index_2 in {where}"), f"index_2 of {where}")
    rows = [numbers([row], f"values of {where}") for row in only(table.complex["values"], f"values in {where}")]

    # shape
    for name, index in (("index_1", slews), ("index_2", loads)):
        if len(index) < 2 or any(upper <= lower for lower, upper in zip(index, index[1:])):
            raise CheckError(f"{name} of {where} is not an increasing list of two or more points: {index}")
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise CheckError(f"values of {where} are not {len(slews)} rows of {len(loads)}")
    return Table(slews, loads, rows)


def read_clk_to_q(text):
    library = parse_liberty(text)
    check_units(library)
    cell = only(library.children("cell", [CELL]), f"cell ({CELL}) groups")
    pin = only(cell.children("pin", ["Q"]), f"pin (Q) groups in {CELL}")
    arcs = [timing for timing in pin.children("timing")
            if timing.simple.get("related_pin") == "CLK" and timing.simple.get("timing_type") == "rising_edge"]
    timing = only(arcs, f"timing groups with related_pin CLK and timing_type rising_edge on {CELL} Q")
    try:
        voltage = float(library.simple["nom_voltage"])
    except (KeyError, ValueError):
        raise CheckError(f"Liberty nom_voltage is {library.simple.get('nom_voltage')!r}, not a number") from None
    return voltage, {edge: read_table(library, timing, f"cell_{edge}") for edge in ("rise", "fall")}


# Interpolation

def bracket(index, value, name):
    if not index[0] <= value <= index[-1]:
        raise CheckError(f"{name} {value:g} lies outside the table, {index[0]:g} to {index[-1]:g}")
    lower = 0
    while value > index[lower + 1]:
        lower += 1
    return lower, (value - index[lower]) / (index[lower + 1] - index[lower])


def interpolate(table, slew, load):
    row, along_slew = bracket(table.slews, slew, "slew")
    column, along_load = bracket(table.loads, load, "load")
    values = table.rows
    return ((1 - along_slew) * (1 - along_load) * values[row][column]
            + along_slew * (1 - along_load) * values[row + 1][column]
            + (1 - along_slew) * along_load * values[row][column + 1]
            + along_slew * along_load * values[row + 1][column + 1])


# ngspice run

def read_measurements(output):
    found = {}
    for line in output.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s|$)", line)
        if match and match.group(1) in MEASUREMENTS:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in MEASUREMENTS if name not in found]
    if missing:
        raise CheckError(f"ngspice printed no value for {', '.join(missing)}:\n{problems(output)}")
    return found


def problems(output):
    lines = output.splitlines()
    errors = [line for line in lines if "error" in line.lower() or "failed" in line.lower()]
    return "\n".join(errors[:20] or lines[-20:])


def write_spiceinit(folder, pdk_root):
    osdi = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    require_file(osdi / "psp103.osdi", "PSP model")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (pathlib.Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(deck, netlist):
    require_file(deck, "deck")
    require_file(netlist, "extracted netlist", "make pex")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CheckError("ngspice is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CheckError("PDK_ROOT is not set")

    with tempfile.TemporaryDirectory(prefix="cairn_second_simulation_") as folder:
        write_spiceinit(folder, pdk_root)
        environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=folder,
                           CAIRN_NETLIST=str(pathlib.Path(netlist).resolve()))
        report(f"running ngspice on {deck}")
        start = time.monotonic()
        try:
            run = subprocess.run([ngspice, "-b", str(pathlib.Path(deck).resolve())], cwd=folder, env=environment,
                                 capture_output=True, text=True, timeout=NGSPICE_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise CheckError(f"ngspice ran longer than {NGSPICE_TIMEOUT} s") from None
        report(f"ngspice took {time.monotonic() - start:.1f} s")

    output = run.stdout + run.stderr
    if run.returncode != 0:
        raise CheckError(f"ngspice exited with status {run.returncode}:\n{problems(output)}")
    return read_measurements(output)


# Tests

class SecondSimulationTest(unittest.TestCase):
    def test_delays_match_liberty(self):
        try:
            require_file(LIBERTY, "Liberty file", "make lib")
            report(f"reading {LIBERTY}")
            voltage, tables = read_clk_to_q(LIBERTY.read_text())
            measured = run_deck(DECK, NETLIST)
        except CheckError as error:
            raise self.failureException(str(error)) from None

        # corner
        supply = measured["supply_voltage"]
        self.assertAlmostEqual(supply, voltage, places=6,
                               msg=f"deck supply {supply:g} V differs from Liberty nom_voltage {voltage:g} V")

        # states
        low, high = 0.1 * supply, 0.9 * supply
        self.assertLess(measured["q_rise_stored"], low, "the walk did not store Q = 0 before CLK rose")
        self.assertGreater(measured["q_fall_stored"], high, "the walk did not store Q = 1 before CLK rose")
        self.assertGreater(measured["q_rise_final"], high, "Q did not rise to 1 after CLK rose")
        self.assertLess(measured["q_fall_final"], low, "Q did not fall to 0 after CLK rose")

        # delays
        slew = measured["input_slew"] * 1e9
        load = measured["output_load"] * 1e12
        for edge in ("rise", "fall"):
            with self.subTest(edge=edge):
                simulated = measured[f"clk_to_q_{edge}"] * 1e9
                try:
                    expected = interpolate(tables[edge], slew, load)
                except CheckError as error:
                    raise self.failureException(str(error)) from None
                difference = (simulated - expected) / expected
                report(f"clk_to_q_{edge} at {slew:g} ns, {load:g} pF: ngspice {simulated:.4f} ns, "
                       f"Liberty {expected:.4f} ns, difference {100 * difference:+.1f} %")
                self.assertLessEqual(abs(difference), TOLERANCE,
                                     f"CLK to Q {edge} differs from the Liberty cell_{edge} by more than "
                                     f"{100 * TOLERANCE:g} %")


SAMPLE = """
library (sample) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (cairn_tspclath_1) {
    pin (Q) {
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.05");
          values ( \\
            "1.0, 2.0", \\
            "3.0, 5.0" \\
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.05");
          values ("1.0, 1.0", "1.0, 1.0");
        }
      }
    }
  }
}
"""


class LibertyReadingTest(unittest.TestCase):
    def test_sample_reads(self):
        report("reading the sample Liberty text")
        voltage, tables = read_clk_to_q(SAMPLE)
        self.assertEqual(voltage, 1.2)
        self.assertEqual(tables["rise"].slews, [0.1, 0.3])
        self.assertEqual(tables["rise"].loads, [0.01, 0.05])
        self.assertEqual(tables["rise"].rows, [[1.0, 2.0], [3.0, 5.0]])

    def test_interpolation(self):
        report("interpolating the sample table")
        table = read_clk_to_q(SAMPLE)[1]["rise"]
        self.assertAlmostEqual(interpolate(table, 0.1, 0.01), 1.0)
        self.assertAlmostEqual(interpolate(table, 0.3, 0.05), 5.0)
        self.assertAlmostEqual(interpolate(table, 0.2, 0.03), 2.75)
        self.assertAlmostEqual(interpolate(table, 0.15, 0.05), 2.75)

    def test_point_outside_table_fails(self):
        report("interpolating outside the sample table")
        table = read_clk_to_q(SAMPLE)[1]["rise"]
        with self.assertRaisesRegex(CheckError, "outside"):
            interpolate(table, 0.5, 0.03)

    def test_garbled_liberty_fails(self):
        report("reading garbled Liberty texts")
        cases = {
            "unclosed group": SAMPLE.rstrip().rstrip("}"),
            "missing arc": SAMPLE.replace('"CLK"', '"D"'),
            "missing table": SAMPLE.replace("cell_fall", "fall_transition"),
            "no index of its own": SAMPLE.replace('index_1 ("0.1, 0.3");', "", 1),
            "short row": SAMPLE.replace('"3.0, 5.0"', '"3.0"'),
            "word in values": SAMPLE.replace('"3.0, 5.0"', '"3.0, x"'),
            "falling index": SAMPLE.replace('index_2 ("0.01, 0.05")', 'index_2 ("0.05, 0.01")', 1),
            "swapped variables": SAMPLE.replace("variable_1 : input_net_transition",
                                                "variable_1 : total_output_net_capacitance"),
            "time unit": SAMPLE.replace('"1ns"', '"1ps"'),
            "load unit": SAMPLE.replace("(1,pf)", "(1,ff)"),
            "no voltage": SAMPLE.replace("nom_voltage : 1.2;", ""),
            "empty": "",
        }
        for name, text in cases.items():
            with self.subTest(case=name):
                with self.assertRaises(CheckError):
                    read_clk_to_q(text)


class NgspiceOutputTest(unittest.TestCase):
    OUTPUT = "\n".join(f"{name} = 1.0e-10" for name in MEASUREMENTS)

    def test_measurements_read(self):
        report("reading sample ngspice output")
        measured = read_measurements(self.OUTPUT + "\nclk_to_q_rise_x = 7\n")
        self.assertEqual(measured["clk_to_q_fall"], 1.0e-10)

    def test_missing_measurement_fails(self):
        report("reading ngspice output without clk_to_q_fall")
        output = self.OUTPUT.replace("clk_to_q_fall = 1.0e-10", "Error: measure clk_to_q_fall failed!")
        with self.assertRaisesRegex(CheckError, "clk_to_q_fall"):
            read_measurements(output)

    def test_missing_files_fail(self):
        report("running with a missing netlist")
        with tempfile.TemporaryDirectory(prefix="cairn_second_simulation_") as folder:
            with self.assertRaisesRegex(CheckError, "no extracted netlist"):
                run_deck(DECK, pathlib.Path(folder) / "absent.spice")


if __name__ == "__main__":
    unittest.main()

"""Kit cell netlist from Magic's extraction"""

import argparse
import collections
import pathlib
import re
import sys

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    pass


def number(text):
    """A SPICE value such as 0.42u, 420.00n, 60.89999f or 5.1149e-16."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"{text!r} is not a SPICE value")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


class Device:
    """A four-terminal MOS: drain, gate, source and body, its model and its parameters as written."""

    def __init__(self, name, terminals, model, parameters):
        self.name, self.terminals, self.model, self.parameters = name, terminals, model, parameters

    @property
    def kind(self):
        """The model with the width and length in whole nanometres."""
        sizes = dict(parameter.split("=", 1) for parameter in self.parameters)
        if "w" not in sizes or "l" not in sizes:
            raise NetlistError(f"device {self.name} gives no w or l")
        return self.model.lower(), round(number(sizes["w"]) * 1e9), round(number(sizes["l"]) * 1e9)


class Circuit:
    """One subcircuit: its ports in order, its MOS devices and its capacitors as (name, net, net, farads)."""

    def __init__(self, name, ports, devices, capacitors):
        self.name, self.ports, self.devices, self.capacitors = name, ports, devices, capacitors

    @property
    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update(device.terminals)
        return found


def read(path, cell):
    """The subcircuit cell of a SPICE or CDL file. Every element must be a MOS or a capacitor."""
    path = pathlib.Path(path)
    if not path.exists():
        raise NetlistError(f"no netlist {path}")

    # Lines joined, comments dropped
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split(" $ ")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)

    # The subcircuit
    starts = [number for number, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{re.escape(cell)}(\s|$)", line)]
    if len(starts) != 1:
        raise NetlistError(f"{path} holds {len(starts)} subcircuits {cell}, not one")
    ports, devices, capacitors = lines[starts[0]].split()[2:], [], []
    for line in lines[starts[0] + 1:]:
        words = line.split()
        if words[0].lower() == ".ends":
            return Circuit(cell, ports, devices, capacitors)
        if words[0][0].lower() in ("x", "m"):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) != 5:
                raise NetlistError(f"{path}: {words[0]} is not a four-terminal MOS")
            devices.append(Device(words[0], nodes[:4], nodes[4], [word for word in words[1:] if "=" in word]))
        elif words[0][0].lower() == "c" and len(words) == 4:
            capacitors.append((words[0], words[1], words[2], number(words[3])))
        else:
            raise NetlistError(f"{path}: {words[0]} is neither a MOS nor a capacitor")
    raise NetlistError(f"{path}: subcircuit {cell} has no .ends")


def colours(circuit, net_colour, table):
    """Each device's colour and each net's next colour, from the colours of the nets around them.

    A device's colour is its kind and the colours of its gate, its body and, unordered, its drain and
    source. A net's next colour is its own with the colours and roles of every device terminal on it.
    """
    device_colour, around = {}, collections.defaultdict(list)
    for device in circuit.devices:
        drain, gate, source, body = device.terminals
        key = (device.kind, net_colour[gate], net_colour[body], tuple(sorted((net_colour[drain], net_colour[source]))))
        device_colour[device.name] = table.setdefault(("device", key), len(table))
        for net, role in ((drain, "channel"), (gate, "gate"), (source, "channel"), (body, "body")):
            around[net].append((device_colour[device.name], role))
    following = {net: table.setdefault(("net", net_colour[net], tuple(sorted(around[net]))), len(table)) for net in net_colour}
    return device_colour, following


def match(layout, schematic):
    """{layout net: schematic net}, with every net and device of one paired with one of the other.

    Port nets start with their names as colours and every other net with one colour, and colours are
    refined until their count stops growing. Each colour must then hold one net or device of each circuit.
    """
    if sorted(layout.ports) != sorted(schematic.ports):
        raise NetlistError(f"the extraction has ports {sorted(layout.ports)}, and the schematic {sorted(schematic.ports)}")
    if len(layout.devices) != len(schematic.devices):
        raise NetlistError(f"the extraction has {len(layout.devices)} devices, and the schematic {len(schematic.devices)}")

    # Refinement
    circuits = (layout, schematic)
    start = [{net: ("port", net) if net in circuit.ports else ("internal",) for net in circuit.nets} for circuit in circuits]
    count = -1
    while True:
        table = {}
        found = [colours(circuit, net_colour, table) for circuit, net_colour in zip(circuits, start)]
        start = [following for _, following in found]
        distinct = len({colour for following in start for colour in following.values()})
        if distinct == count:
            break
        count = distinct

    # Pairing
    pairs = {}
    for what, (ours, theirs) in (("net", start), ("device", [device for device, _ in found])):
        groups = collections.defaultdict(lambda: ([], []))
        for side, named in enumerate((ours, theirs)):
            for name, colour in named.items():
                groups[colour][side].append(name)
        for extracted, drawn in sorted(groups.values()):
            if len(extracted) != len(drawn):
                names = extracted or drawn
                raise NetlistError(f"the extraction and the schematic differ about {what} {names[0]}: "
                                   f"{len(extracted)} of its kind against {len(drawn)}")
            if len(extracted) > 1:
                raise NetlistError(f"{what}s {', '.join(sorted(extracted))} of the extraction cannot be told apart")
            if what == "net":
                pairs[extracted[0]] = drawn[0]
    return pairs


def render(layout, schematic, names):
    """The extraction with the schematic's ports and net names, pre_layout=0 on every device and one capacitor per pair."""
    lines = [f"* {layout.name}, extracted by Magic, with the kit schematic's net names",
             f".subckt {layout.name} {' '.join(schematic.ports)}"]

    # Devices
    # The kit's models add their own estimate of the wiring unless pre_layout is 0, and the extraction holds the wiring.
    for device in layout.devices:
        parameters = [parameter for parameter in device.parameters if not parameter.lower().startswith("pre_layout=")]
        lines.append(" ".join([device.name, *(names[net] for net in device.terminals), device.model, *parameters, "pre_layout=0"]))

    # Capacitors
    totals = collections.defaultdict(float)
    for _, first, second, farads in layout.capacitors:
        for net in (first, second):
            if net not in names:
                raise NetlistError(f"a capacitor of the extraction meets net {net}, which no device or port has")
        if names[first] != names[second]:
            totals[tuple(sorted((names[first], names[second])))] += farads
    for number, ((first, second), farads) in enumerate(sorted((pair, farads) for pair, farads in totals.items() if farads > 0)):
        lines.append(f"Cw{number} {first} {second} {farads:.6g}")
    lines.append(f".ends {layout.name}")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Name the nets of a kit cell's extraction after the kit's schematic.")
    parser.add_argument("--extracted", required=True, help="Magic's SPICE netlist of the cell")
    parser.add_argument("--schematic", required=True, help="the kit's SPICE netlist that holds the cell")
    parser.add_argument("--cell", required=True)
    parser.add_argument("-o", "--output", required=True)
    options = parser.parse_args(arguments)

    layout, schematic = read(options.extracted, options.cell), read(options.schematic, options.cell)
    print(f"netlist: {options.cell}: {len(layout.devices)} devices and {len(layout.capacitors)} capacitors extracted, "
          f"{len(schematic.devices)} devices in the schematic", flush=True)
    names = match(layout, schematic)
    print(f"netlist: {options.cell}: every one of {len(names)} nets and {len(layout.devices)} devices paired", flush=True)
    output = pathlib.Path(options.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(render(layout, schematic, names))
    print(f"netlist: wrote {output}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (OSError, NetlistError) as error:
        print(f"netlist: error: {error}", file=sys.stderr)
        sys.exit(1)

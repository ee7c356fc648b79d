"""ngspice runs"""

import os
import pathlib
import subprocess


class SimulationError(RuntimeError):
    pass


class Corner:
    """One corner of the specification."""

    def __init__(self, name, process, vdd, temperature):
        self.name, self.process, self.vdd, self.temperature = name, process, float(vdd), float(temperature)

    @property
    def models(self):
        return f"mos_{self.process}"

    def header(self):
        kit = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
        library = kit / "cornerMOSlv.lib"
        if not library.exists():
            raise SimulationError(f"no device models at {library}; set PDK_ROOT")
        return [f".lib {library} {self.models}", f".temp {self.temperature:g}"]


class Tally:
    """ngspice runs and simulated copy-nanoseconds, counted per corner."""

    def __init__(self):
        self.runs, self.copy_ns = {}, {}

    def add(self, corner, copies, nanoseconds):
        self.runs[corner] = self.runs.get(corner, 0) + 1
        self.copy_ns[corner] = self.copy_ns.get(corner, 0.0) + copies * nanoseconds

    def merge(self, other):
        for corner in other.runs:
            self.runs[corner] = self.runs.get(corner, 0) + other.runs[corner]
            self.copy_ns[corner] = self.copy_ns.get(corner, 0.0) + other.copy_ns[corner]


def spiceinit(folder):
    """A start-up file with one thread and the kit's compact models."""
    osdi = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    models = sorted(osdi.glob("*.osdi"))
    if not models:
        raise SimulationError(f"no compiled device models in {osdi}; set PDK_ROOT")
    lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in models)]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(folder, name, lines):
    """Run one deck in batch mode in folder and return its log text."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error
    text = log.read_text(errors="replace") if log.exists() else ""
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode} on {deck}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "timestep too small" in lowered or "singular matrix" in lowered:
            raise SimulationError(f"ngspice reported '{line.strip()}' in {log}")
    return text


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as {name: [values]}."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"ngspice wrote no {path}")
    rows = path.read_text().split("\n")
    header = rows[0].split()
    if header[:1] != ["time"] or len(header) != len(names) + 1:
        raise SimulationError(f"{path} has columns {header[:4]}..., not time and the {len(names)} asked for")
    columns = [[] for _ in header]
    for number, row in enumerate(rows[1:], 2):
        words = row.split()
        if not words:
            continue
        if len(words) != len(header):
            raise SimulationError(f"{path} line {number} has {len(words)} values, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise SimulationError(f"{path} line {number} is not numeric") from error
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise SimulationError(f"{path} holds fewer than two time points")
    return dict(zip(["time", *names], columns))

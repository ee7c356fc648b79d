# Second simulation helpers

import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from libertyfile import Library, LibertyError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "char"
EXTRACTED = ROOT / "build" / "extracted"
LIBERTY = ROOT / "lib" / "cairn_mos_tt.lib"

VALUE_LINE = re.compile(r"\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s|$)")


class CheckError(Exception):
    pass


def report(text):
    print(text, flush=True)


def require_file(path, what, writer=None):
    if not pathlib.Path(path).is_file():
        raise CheckError(f"no {what} at {path}" + (f", which {writer} writes" if writer else ""))


# Liberty

def read_library(path):
    require_file(path, "Liberty file", "make lib")
    try:
        return Library.read(path)
    except LibertyError as error:
        raise CheckError(str(error)) from None


# ngspice run

def scratch_folder():
    return tempfile.TemporaryDirectory(prefix="cairn_second_simulation_")


def problems(output):
    lines = output.splitlines()
    errors = [line for line in lines if "error" in line.lower() or "failed" in line.lower()]
    return "\n".join(errors[:20] or lines[-20:])


def read_values(output, names):
    found = {}
    for line in output.splitlines():
        match = VALUE_LINE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise CheckError(f"ngspice printed no value for {', '.join(missing)}:\n{problems(output)}")
    return found


def ngspice_environment(folder):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CheckError("PDK_ROOT is not set")
    osdi = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    require_file(osdi / "psp103.osdi", "PSP model")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (pathlib.Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")
    return dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))


def run_ngspice(deck, folder, files, names):
    """Runs deck in folder with each environment variable of files naming its file, and reads names."""
    require_file(deck, "deck")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CheckError("ngspice is not on PATH")
    environment = ngspice_environment(folder)
    environment.update({variable: str(pathlib.Path(path).resolve()) for variable, path in files.items()})
    start = time.monotonic()
    run = subprocess.run([ngspice, "-b", str(pathlib.Path(deck).resolve())], cwd=folder, env=environment,
                         capture_output=True, text=True)
    output = run.stdout + run.stderr
    if run.returncode != 0:
        raise CheckError(f"ngspice exited with status {run.returncode} on {deck}:\n{problems(output)}")
    return read_values(output, names), time.monotonic() - start

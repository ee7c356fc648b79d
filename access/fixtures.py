"""Pin-access and abutment fixtures"""

import argparse
import datetime
import hashlib
import json
import math
import os
import pathlib
import re
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ORIENTATIONS = ["R0", "MY", "MX", "R180"]
KIT_NEIGHBOURS = ["sg13g2_inv_1", "sg13g2_dlhq_1"]
ROUTING_LAYERS = "Metal2-Metal5"
RUNS = 3


class FixtureError(Exception):
    pass


class OpenroadFailed(FixtureError):
    def __init__(self, message, without_access):
        super().__init__(message)
        self.without_access = without_access


# LEF reading

def nanometres(text):
    return round(float(text) * 1000)


def read_lef(path):
    """Macros of a LEF file: size in nm, and pins with their use. Sites: size in nm."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FixtureError(f"{path}: no such LEF file")
    macros, sites = {}, {}
    current = kind = pin = None
    definitions = False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.replace(";", " ; ").split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "PROPERTYDEFINITIONS" or definitions:
            definitions = words[:2] != ["END", "PROPERTYDEFINITIONS"]
            continue
        if words[0] in ("MACRO", "SITE") and current is None and len(words) >= 2:
            current, kind = words[1], words[0]
            entry = {"size": None, "pins": {}}
            (macros if kind == "MACRO" else sites)[current] = entry
        elif current is not None and words[0] == "SIZE":
            if len(words) < 5 or words[2] != "BY":
                raise FixtureError(f"{path}:{number}: SIZE of {current} is not 'SIZE W BY H ;'")
            try:
                entry["size"] = (nanometres(words[1]), nanometres(words[3]))
            except ValueError:
                raise FixtureError(f"{path}:{number}: SIZE of {current} is not a number")
        elif kind == "MACRO" and words[0] == "PIN" and pin is None and len(words) >= 2:
            pin = words[1]
            entry["pins"][pin] = "SIGNAL"
        elif pin is not None and words[0] == "USE" and len(words) >= 2:
            entry["pins"][pin] = words[1]
        elif words[0] == "END" and len(words) >= 2 and words[1] == pin:
            pin = None
        elif words[0] == "END" and len(words) >= 2 and words[1] == current:
            if entry["size"] is None:
                raise FixtureError(f"{path}:{number}: {current} has no SIZE")
            current = kind = None
    if current is not None:
        raise FixtureError(f"{path}: {kind} {current} has no END; the file is cut short or garbled")
    return macros, sites


def find_in_lefs(lefs, kind, name):
    """The first macro or site of that name in the LEF files, in their order."""
    for lef in lefs:
        macros, sites = read_lef(lef)
        found = macros if kind == "cell" else sites
        if name in found:
            return found[name]
    raise FixtureError(f"{kind} {name} is in none of {', '.join(str(lef) for lef in lefs)}")


def find_macro(lefs, cell):
    return find_in_lefs(lefs, "cell", cell)


def find_site(lefs, site):
    return find_in_lefs(lefs, "site", site)


def track_pitches(tracks):
    """Pitch of the vertical Metal2 tracks and the horizontal Metal1 tracks, from the platform's make_tracks.tcl."""
    found = {}
    for line in pathlib.Path(tracks).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "make_tracks" and words[1] in ("Metal1", "Metal2"):
            options = dict(zip(words[2::2], words[3::2]))
            found[words[1]] = options
    try:
        return nanometres(found["Metal2"]["-x_pitch"]), nanometres(found["Metal1"]["-y_pitch"])
    except (KeyError, ValueError):
        raise FixtureError(f"{tracks}: no Metal1 -y_pitch or Metal2 -x_pitch")


# Placements

class Grid:
    """Steps at which a placement repeats its place against the block's tracks."""

    def __init__(self, site_width, row_height, x_pitch, y_pitch):
        self.site_width, self.row_height = site_width, row_height
        self.x_pitch, self.y_pitch = x_pitch, y_pitch
        self.x_repeat = math.lcm(site_width, x_pitch)
        self.y_repeat = math.lcm(row_height, y_pitch)
        self.x_phases = self.x_repeat // site_width
        self.y_phases = self.y_repeat // row_height

    def repeat_above(self, length, repeat):
        return repeat * (length // repeat + 1)


def pin_access_placements(grid, width, orientations=None, x_phases=None, y_phases=None):
    """The cell at every x phase, y phase and orientation, each far from the others."""
    orientations = orientations or ORIENTATIONS
    x_phases = range(grid.x_phases) if x_phases is None else x_phases
    y_phases = range(grid.y_phases) if y_phases is None else y_phases
    x_step = grid.repeat_above(width + grid.x_repeat, grid.x_repeat)
    y_step = grid.y_repeat * 2
    placements = []
    row = 1
    for orient in orientations:
        for y_phase in y_phases:
            for column, x_phase in enumerate(x_phases, 1):
                x = column * x_step + x_phase * grid.site_width
                y = row * y_step + y_phase * grid.row_height
                placements.append({
                    "name": f"{orient}_x{x_phase}_y{y_phase}", "orient": orient, "x": x, "y": y,
                    "x_phase": x % grid.x_pitch, "y_phase": y % grid.y_pitch})
            row += 1
    return placements


def abutment_placements(grid, cell, width, kit_widths):
    """The cell beside itself in every pairing of R0 and MY and their MX forms, and between kit cells in both rows."""
    groups = []
    pairs = [("R0", "R0"), ("R0", "MY"), ("MY", "R0"), ("MY", "MY"),
             ("MX", "MX"), ("MX", "R180"), ("R180", "MX"), ("R180", "R180")]
    for left, right in pairs:
        groups.append([(cell, left, width), (cell, right, width)])
    for kit, kit_width in kit_widths.items():
        for orient in ORIENTATIONS:
            groups.append([(kit, "kit", kit_width), (cell, orient, width), (kit, "kit", kit_width)])

    # A group to a double row, each at the same place against the tracks, so that the router
    # computes pin access for few placements. The first Cairn cell of each group starts at x0.
    x0 = grid.x_repeat * 3
    placements = []
    for number, group in enumerate(groups):
        x = x0 - (group[0][2] if group[0][1] == "kit" else 0)
        y = grid.y_repeat * (number + 1)
        for slot, (master, orient, size) in enumerate(group):
            name = f"g{number}_{slot}"
            if orient == "kit":
                placements.append({"name": name + "_bottom", "master": master, "orient": "R0", "x": x, "y": y})
                placements.append({"name": name + "_top", "master": master, "orient": "MX",
                                   "x": x, "y": y + grid.row_height})
            else:
                placements.append({"name": name, "master": master, "orient": orient, "x": x, "y": y})
            x += size
    return groups, placements


# Reports

def worst_placement(placements, pin):
    """The placement with the fewest access points on a pin; the first such in the given order."""
    worst = None
    for placement in placements:
        count = len(placement["pins"][pin]["access_points"])
        if worst is None or count < worst[0]:
            worst = (count, placement["name"])
    if worst is None:
        raise FixtureError(f"no placement holds pin {pin}")
    return worst


def sha256(path):
    return hashlib.sha256(pathlib.Path(path).read_bytes()).hexdigest()


def shown(path):
    """A path as the report shows it, relative to the working folder where it lies inside it."""
    path = pathlib.Path(path)
    try:
        return str(path.relative_to(pathlib.Path.cwd()))
    except ValueError:
        return str(path)


def micrometres(nm):
    return f"{nm / 1000:g}"


def pin_access_report(cell, lef, version, placements, pins, command):
    for placement in placements:
        for pin in pins:
            if pin not in placement["pins"]:
                raise FixtureError(f"OpenROAD gave no result for pin {pin} at {placement['name']}")
    failures = [(placement["name"], pin) for placement in placements for pin in pins
                if not placement["pins"][pin]["access_points"] or not placement["pins"][pin]["preferred"]]
    lines = [
        f"# Pin access of {cell}",
        "",
        f"Generated by `{command}` (access/fixtures.py). Do not edit; `make fixtures` writes it again when the LEF changes.",
        "",
        "OpenROAD's `pin_access` ran on the cell at every placement below, on the ihp-sg13g2 platform's technology LEF,"
        f" tracks and routing layers {ROUTING_LAYERS}. A pin passes at a placement when it has at least one access point"
        " and a preferred one.",
        "",
        "| Item | Value |",
        "| --- | --- |",
        f"| LEF | `{shown(lef)}` |",
        f"| LEF SHA-256 | {sha256(lef)} |",
        f"| OpenROAD | {version} |",
        f"| Placements | {len(placements)} |",
        f"| Result | {'pass' if placements and not failures else 'fail'} |",
        "",
        "## Pins",
        "",
        "| Pin | Placements with access | Least access points | At | Most access points |",
        "| --- | --- | --- | --- | --- |",
    ]
    for pin in pins:
        counts = [len(placement["pins"][pin]["access_points"]) for placement in placements]
        reached = sum(1 for placement in placements
                      if placement["pins"][pin]["access_points"] and placement["pins"][pin]["preferred"])
        least, at = worst_placement(placements, pin)
        lines.append(f"| {pin} | {reached} of {len(placements)} | {least} | {at} | {max(counts)} |")
    lines += [
        "",
        "## Placements",
        "",
        "Each pin's column gives its number of access points. The phases are the cell's origin modulo the Metal2 pitch"
        " in x and the Metal1 pitch in y, in um.",
        "",
        "| Placement | Orientation | x phase | y phase | " + " | ".join(pins) + " |",
        "| --- | --- | --- | --- | " + " | ".join("---" for _ in pins) + " |",
    ]
    for placement in placements:
        cells = []
        for pin in pins:
            result = placement["pins"][pin]
            count = len(result["access_points"])
            cells.append(str(count) if count and result["preferred"] else f"{count}, none preferred" if count else "none")
        lines.append(f"| {placement['name']} | {placement['orient']} | {micrometres(placement['x_phase'])} | "
                     f"{micrometres(placement['y_phase'])} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n", failures


def report_fields(path):
    """The item table at the head of a pin-access report."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FixtureError(f"{path}: no pin-access report; run make fixtures")
    fields = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\| (LEF SHA-256|OpenROAD|Result) \| (.+) \|", line.strip())
        if match:
            fields[match.group(1)] = match.group(2).strip()
    for needed in ("LEF SHA-256", "OpenROAD", "Result"):
        if needed not in fields:
            raise FixtureError(f"{path}: the report has no '{needed}' row")
    return fields


def check_report(report, lef, version):
    """Fails unless the report names this LEF and this OpenROAD and passed."""
    fields = report_fields(report)
    problems = []
    if fields["LEF SHA-256"] != sha256(lef):
        problems.append(f"it names LEF SHA-256 {fields['LEF SHA-256']}, and {shown(lef)} has {sha256(lef)}")
    if fields["OpenROAD"] != version:
        problems.append(f"it names OpenROAD {fields['OpenROAD']}, and this OpenROAD is {version}")
    if problems:
        raise FixtureError(f"{report} is stale: " + "; ".join(problems) + "; run make fixtures")
    if fields["Result"] != "pass":
        raise FixtureError(f"{report}: the pin-access fixture failed on this LEF")


def drc_count(path):
    """Violations in detailed_route's DRC report."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FixtureError(f"{path}: detailed_route wrote no DRC report")
    count = 0
    for line in path.read_text().splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not re.match(r"\s*(srcs:|bbox =|comment:)", line):
            raise FixtureError(f"{path}: unread line '{line.strip()}'")
    return count


# OpenROAD

def openroad_version(openroad):
    try:
        done = subprocess.run([openroad, "-version"], capture_output=True, text=True)
    except OSError as error:
        raise FixtureError(f"cannot run {openroad}: {error}")
    words = done.stdout.split()
    if done.returncode != 0 or not words:
        raise FixtureError(f"{openroad} -version failed: {done.stderr.strip()}")
    return words[0]


def no_access(log):
    """Instance pins that detailed_route's pin access reported with no access point."""
    return [f"{inst}/{pin}" for inst, pin in
            re.findall(r"^\[ERROR DRT-0073\] No access point for (\S+)/(\S+) \(", log, re.MULTILINE)]


def run_openroad(job, work, threads, openroad):
    work = pathlib.Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    job["result"] = str(work / "result.json")
    job["threads"] = threads
    if os.path.exists(job["result"]):
        os.remove(job["result"])
    job_path = work / "job.json"
    job_path.write_text(json.dumps(job, indent=1))
    log_path = work / "openroad.log"
    command = [openroad, "-python", "-no_splash", "-exit", "-threads", str(threads),
               str(HERE / "openroad_fixture.py"), str(job_path)]
    print(f"fixture: {' '.join(command)} > {log_path}", flush=True)
    with open(log_path, "w") as log:
        try:
            done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=work)
        except OSError as error:
            raise FixtureError(f"cannot run {openroad}: {error}")
    text = log_path.read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if line.startswith(("[ERROR", "fixture: ", "Error")) or re.match(r"\w+Error: ", line)]
    errors = [line for line in errors if not re.match(r"fixture: (reading|wrote|\w+ on \d+ threads|\d+ instances)", line)]
    if done.returncode != 0 or not os.path.exists(job["result"]):
        detail = "\n".join(line for line in errors if line != "Traceback (most recent call last):")
        raise OpenroadFailed(f"OpenROAD exited with {done.returncode} and no result (log {log_path})"
                             + (f":\n{detail}" if detail else ""), no_access(text))
    result = json.loads(pathlib.Path(job["result"]).read_text())
    result["errors"] = [line for line in errors if line.startswith("[ERROR")]
    return result


# Commands

def platform_files(platform):
    platform = pathlib.Path(platform)
    files = {"tech": platform / "lef" / "sg13g2_tech.lef", "cells": platform / "lef" / "sg13g2_stdcell.lef",
             "tracks": platform / "make_tracks.tcl"}
    for name, path in files.items():
        if not path.is_file():
            raise FixtureError(f"the platform has no {path.name} in {path.parent}")
    return files


def common_setup(args):
    platform = platform_files(args.platform)
    lefs = [pathlib.Path(lef).resolve() for lef in args.lef]
    macro = find_macro(lefs, args.cell)
    site = find_site(lefs + [platform["cells"]], "CairnSite")
    core = find_site([platform["cells"]], "CoreSite")
    x_pitch, y_pitch = track_pitches(platform["tracks"])
    grid = Grid(site["size"][0], core["size"][1], x_pitch, y_pitch)
    return platform, lefs, macro, grid


def die_around(placements, widths, height, margin):
    right = max(p["x"] + widths[p.get("master")] for p in placements)
    top = max(p["y"] + height[p.get("master")] for p in placements)
    return [0, 0, (right + margin) / 1000, (top + margin) / 1000]


def pin_access(args):
    platform, lefs, macro, grid = common_setup(args)
    version = openroad_version(args.openroad)
    report = pathlib.Path(args.report)
    if args.if_changed and report.is_file():
        try:
            check_report(report, lefs[0], version)
            print(f"pin access: {report} names this LEF and this OpenROAD and passed; not run again")
            return 0
        except FixtureError as error:
            if "stale" not in str(error):
                raise
            print(f"pin access: {error}")
    placements = pin_access_placements(grid, macro["size"][0], args.orientations,
                                       args.x_phases, args.y_phases)
    width, height = macro["size"]
    die = die_around(placements, {None: width}, {None: height}, grid.x_repeat * 2)
    job = {"mode": "pin_access", "cell": args.cell,
           "lefs": [str(platform["tech"]), str(platform["cells"])] + [str(lef) for lef in lefs],
           "tracks": str(platform["tracks"]), "layers": ROUTING_LAYERS, "die": die, "io_pins": False,
           "instances": [{"name": p["name"], "master": args.cell, "orient": p["orient"],
                          "x": p["x"] / 1000, "y": p["y"] / 1000} for p in placements]}
    print(f"pin access: {args.cell} at {len(placements)} placements on {args.threads} threads", flush=True)
    start = datetime.datetime.now()

    # pin_access stops at pins with no access point, so they are left off the next run
    without = []
    for attempt in range(1, RUNS + 1):
        job["without_access"] = without
        try:
            result = run_openroad(job, args.work, args.threads, args.openroad)
            break
        except OpenroadFailed as failure:
            found = [pin for pin in failure.without_access if pin not in without]
            if not found or attempt == RUNS:
                raise
            without += found
            print(f"pin access: {len(found)} pin placements have no access point; running again without them",
                  flush=True)
    for name in without:
        inst, pin = name.split("/")
        result["pins"].setdefault(inst, {})[pin] = {"access_points": [], "preferred": False}
    if result["version"] != version:
        raise FixtureError(f"OpenROAD reported version {result['version']} inside and {version} outside")
    for placement in placements:
        if placement["name"] not in result["pins"]:
            raise FixtureError(f"OpenROAD gave no result for placement {placement['name']}")
        placement["pins"] = result["pins"][placement["name"]]
    pins = [pin for pin, use in macro["pins"].items() if use not in ("POWER", "GROUND")]
    text, failures = pin_access_report(args.cell, lefs[0], version, placements, pins, args.command)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text)
    seconds = (datetime.datetime.now() - start).total_seconds()
    print(f"pin access: wrote {report} after {seconds:.0f} s")
    for name, pin in failures:
        print(f"pin access: {args.cell} pin {pin} has no access point at {name}")
    if failures:
        print(f"pin access: FAIL, {len(failures)} pin placements without access")
        return 1
    print(f"pin access: pass, every pin reached at all {len(placements)} placements")
    return 0


def abutment(args):
    platform, lefs, macro, grid = common_setup(args)
    kit = read_lef(platform["cells"])[0]
    kit_widths = {}
    for name in KIT_NEIGHBOURS:
        if name not in kit:
            raise FixtureError(f"{platform['cells']} has no {name}")
        kit_widths[name] = kit[name]["size"][0]
    groups, placements = abutment_placements(grid, args.cell, macro["size"][0], kit_widths)
    widths = dict(kit_widths, **{args.cell: macro["size"][0]})
    heights = {name: grid.row_height for name in kit_widths}
    heights[args.cell] = macro["size"][1]
    die = die_around(placements, widths, heights, grid.x_repeat * 3)
    work = pathlib.Path(args.work)
    job = {"mode": "abutment", "cell": args.cell,
           "lefs": [str(platform["tech"]), str(platform["cells"])] + [str(lef) for lef in lefs],
           "tracks": str(platform["tracks"]), "layers": ROUTING_LAYERS, "die": die, "io_pins": True,
           "drc_report": str((work / "drc.rpt").resolve()), "odb": str((work / "abutment.odb").resolve()),
           "iterations": args.iterations,
           "instances": [{"name": p["name"], "master": p["master"], "orient": p["orient"],
                          "x": p["x"] / 1000, "y": p["y"] / 1000} for p in placements]}
    print(f"abutment: {args.cell} in {len(groups)} groups, {len(placements)} instances, on {args.threads} threads",
          flush=True)
    start = datetime.datetime.now()
    work.mkdir(parents=True, exist_ok=True)
    if (work / "drc.rpt").exists():
        (work / "drc.rpt").unlink()
    try:
        result = run_openroad(job, work, args.threads, args.openroad)
    except OpenroadFailed as failure:
        if not failure.without_access:
            raise
        for name in failure.without_access:
            print(f"abutment: {args.cell} pin {name} has no access point")
        print(f"abutment: FAIL, {len(failure.without_access)} pins without access, so detailed_route stopped")
        return 1
    violations = drc_count(job["drc_report"])
    markers = result["markers"]
    if markers is None:
        raise FixtureError("detailed_route left no DRC marker category in the database to hold against its report")
    if markers != violations:
        raise FixtureError(f"the database holds {markers} DRC markers and {job['drc_report']} {violations}")
    no_access = sorted(f"{inst}/{pin}" for inst, pins in result["pins"].items()
                       for pin, found in pins.items() if not found["access_points"] or not found["preferred"])
    nets = sum(len(pins) for pins in result["pins"].values())
    passed = violations == 0 and not result["unrouted"] and not no_access and not result["errors"]
    seconds = (datetime.datetime.now() - start).total_seconds()
    lines = [
        f"# Abutment of {args.cell}",
        "",
        f"Written by access/fixtures.py in {work}. detailed_route routed every signal pin of the groups below to a"
        f" Metal3 I/O pin, on the ihp-sg13g2 platform with routing layers {ROUTING_LAYERS}.",
        "",
        "| Group | Left to right |",
        "| --- | --- |",
    ]
    for number, group in enumerate(groups):
        names = [f"{master} {orient}" if orient != "kit" else f"{master} in both rows" for master, orient, _ in group]
        lines.append(f"| g{number} | {', '.join(names)} |")
    lines += [
        "",
        "| Item | Value |",
        "| --- | --- |",
        f"| LEF SHA-256 | {sha256(lefs[0])} |",
        f"| OpenROAD | {result['version']} |",
        f"| Signal nets | {nets} |",
        f"| DRC violations left | {violations} |",
        f"| Unrouted nets | {', '.join(result['unrouted']) or 'none'} |",
        f"| Pins without access | {', '.join(no_access) or 'none'} |",
        f"| OpenROAD errors | {'; '.join(result['errors']) or 'none'} |",
        f"| Wall time | {seconds:.0f} s on {args.threads} threads |",
        f"| Result | {'pass' if passed else 'fail'} |",
    ]
    text = "\n".join(lines) + "\n"
    (work / "abutment.md").write_text(text)
    print(text)
    print(f"abutment: {'pass' if passed else 'FAIL'}, report in {work / 'abutment.md'}")
    return 0 if passed else 1


def stale(args):
    version = openroad_version(args.openroad)
    check_report(args.report, args.lef[0], version)
    print(f"pin access: {args.report} names {args.lef[0]} and OpenROAD {version}, and passed")
    return 0


def phases(text):
    return [int(part) for part in text.split(",")]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command_name", required=True)
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    for name in ("pin-access", "abutment", "stale"):
        command = commands.add_parser(name)
        command.add_argument("--cell", required=True)
        command.add_argument("--lef", action="append", required=True,
                             help="the cell's LEF first, then others such as the site's")
        command.add_argument("--openroad", default="openroad")
        if name == "stale":
            command.add_argument("--report", required=True)
            continue
        command.add_argument("--platform", default=f"{flow_home}/platforms/ihp-sg13g2")
        command.add_argument("--work", required=True)
        command.add_argument("--threads", type=int, default=1)
        if name == "abutment":
            command.add_argument("--iterations", type=int,
                                 help="detailed_route's last iteration; the router's own default when not given")
        if name == "pin-access":
            command.add_argument("--report", required=True)
            command.add_argument("--if-changed", action="store_true",
                                 help="run only when the report names another LEF or OpenROAD")
            command.add_argument("--orientations", type=lambda text: text.split(","))
            command.add_argument("--x-phases", type=phases)
            command.add_argument("--y-phases", type=phases)
            command.add_argument("--command", default="make fixtures")
    args = parser.parse_args(argv)
    try:
        if args.command_name == "pin-access":
            return pin_access(args)
        if args.command_name == "abutment":
            return abutment(args)
        return stale(args)
    except FixtureError as error:
        print(f"{args.command_name}: FAIL, {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())

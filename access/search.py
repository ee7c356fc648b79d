"""Stick search"""

import argparse
import concurrent.futures
import datetime
import itertools
import pathlib
import re
import shutil
import subprocess
import sys
import threading

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
ROWS = ["bottom-nmos", "bottom-pmos", "top-pmos", "top-nmos"]

# Placements of the pin-access screen: every orientation at x and y phases that the abutment fixture leaves out
SCREEN_X_PHASES = "1,3,5"
SCREEN_Y_PHASES = "2,5"


class SearchError(Exception):
    pass


# Stick reading

class Stick:
    """The lines of a stick description that a search rewrites, and where each stands."""

    def __init__(self, path):
        self.path = pathlib.Path(path)
        if not self.path.is_file():
            raise SearchError(f"no stick {self.path}")
        self.lines = self.path.read_text().splitlines()
        self.cell = self.sites_line = self.sites = None
        self.pins, self.rows, self.devices = [], {}, {}
        for index, raw in enumerate(self.lines):
            words = raw.split("#", 1)[0].split()
            if not words:
                continue
            if words[0] == "cell" and len(words) == 2:
                self.cell = words[1]
            elif words[0] == "sites":
                self.sites_line = index
                self.sites = int(words[1]) if len(words) == 2 and words[1].isdigit() else None
            elif words[0] == "pin":
                self.pins.append(self._pin(words, index))
            elif words[0] == "row" and len(words) >= 2:
                self.rows[words[1]] = (index, words[2:])
            elif words[0] == "devices" and len(words) >= 2:
                self.devices[words[1]] = index
        if self.cell is None or self.sites is None:
            raise SearchError(f"{self.path} has no cell line or no 'sites N' line")
        if not self.devices:
            raise SearchError(f"{self.path} has no devices line, so there is nothing to search")

    def _pin(self, words, index):
        match = re.fullmatch(r"pin (\w+) (\w+) column (\d+)( track (\d+))?", " ".join(words))
        if not match:
            raise SearchError(f"{self.path}:{index + 1}: pin line is not 'pin NET DIRECTION column N [track T]'")
        track = int(match[5]) if match[5] else None
        return {"net": match[1], "direction": match[2], "column": int(match[3]), "track": track, "line": index}

    def compose(self, sites, rows, pins):
        """The stick's text with this width, these searched rows and these pin places."""
        lines = list(self.lines)
        lines[self.sites_line] = f"sites {sites}"
        for pin, (column, track) in zip(self.pins, pins):
            lines[pin["line"]] = f"pin {pin['net']} {pin['direction']} column {column}" + (
                f" track {track}" if track is not None else "")
        widths = [max(len(tokens[k]) for tokens in rows.values() if k < len(tokens))
                  for k in range(max(len(tokens) for tokens in rows.values()))]
        inserted = {}
        for name in ROWS:
            if name not in rows:
                continue
            text = f"row {name:<12}" + "".join(f" {token:<{widths[k]}}" for k, token in enumerate(rows[name]))
            if name in self.rows:
                lines[self.rows[name][0]] = text.rstrip()
            else:
                inserted.setdefault(self.devices[name], []).append(text.rstrip())
        out = []
        for index, line in enumerate(lines):
            out.append(line)
            out += inserted.get(index, [])
        return "\n".join(out) + "\n"


# Trails from the tool

def read_trails(cairn, stick, limit):
    """Each searched row's trails as column tokens, in the tool's enumeration order."""
    run = subprocess.run([str(cairn), "trails", str(stick.path), "--limit", str(limit)],
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    if run.returncode != 0:
        raise SearchError(f"cairn trails failed: {(run.stderr + run.stdout).strip()}")
    for line in run.stderr.splitlines():
        print(f"search: cairn trails: {line}", flush=True)
    trails = {name: [] for name in stick.devices}
    for line in run.stdout.splitlines():
        words = line.split()
        if len(words) < 4 or words[0] != "trail" or words[1] not in trails or not words[2].isdigit():
            raise SearchError(f"cairn trails printed a line that is not 'trail ROW INDEX COLUMN...': {line!r}")
        if int(words[2]) != len(trails[words[1]]):
            raise SearchError(f"cairn trails printed trail {words[2]} of row {words[1]} out of order")
        trails[words[1]].append(words[3:])
    for name, found in trails.items():
        if not found:
            raise SearchError(f"cairn trails printed no trail for row {name}")
    return trails


# Candidates

def gate_net(token):
    return token.split(":")[0] if ":" in token else None


def arrangements(trails, sites):
    """Searched rows at this width, trail combinations first and then start columns, in a fixed order."""
    names = [name for name in ROWS if name in trails]
    for choice in itertools.product(*(range(len(trails[name])) for name in names)):
        chosen = [trails[name][index] for name, index in zip(names, choice)]
        if any(len(tokens) > sites for tokens in chosen):
            continue
        for starts in itertools.product(*(range(sites - len(tokens) + 1) for tokens in chosen)):
            rows = {name: ["."] * start + tokens for name, start, tokens in zip(names, starts, chosen)}
            yield dict(zip(names, zip(choice, starts))), rows


def pin_places(stick, rows):
    """Pin places: the stick's own first, then each column where the net has a gate or a contact, from the left."""
    options = []
    for pin in stick.pins:
        columns = sorted({column for tokens in rows.values() for column, token in enumerate(tokens)
                          if (gate_net(token) or token) == pin["net"]})
        given = (pin["column"], pin["track"])
        options.append([given] + [(column, None) for column in columns if (column, None) != given])
    return list(itertools.product(*options))


def least_width(trails, fixed_rows):
    """The least width that can hold every row: each searched row's shortest trail, and each fixed row."""
    return max([min(len(tokens) for tokens in found) for found in trails.values()] +
               [len(tokens) for tokens in fixed_rows.values()])


def trimmed(rows):
    """Rows without the breaks at their right ends, for comparing arrangements."""
    out = {}
    for name, tokens in rows.items():
        tokens = list(tokens)
        while tokens and tokens[-1] == ".":
            tokens.pop()
        out[name] = tuple(tokens)
    return tuple(sorted(out.items()))


def describe_rows(choice):
    if choice is None:
        return "as drawn"
    return ", ".join(f"{name} trail {index} from {start}" for name, (index, start) in choice.items())


def describe_pins(stick, pins):
    return ", ".join(f"{pin['net']} {column}" + (f"/{track}" if track is not None else "")
                     for pin, (column, track) in zip(stick.pins, pins))


class Search:
    def __init__(self, args):
        self.args = args
        self.cairn = pathlib.Path(args.cairn).resolve()
        if not self.cairn.is_file():
            raise SearchError(f"{self.cairn} is not built")
        self.stick = Stick(args.stick)
        self.work = pathlib.Path(args.work).resolve()
        self.tried = []
        self.placer_reasons = {}

    def run_tool(self, words, folder):
        run = subprocess.run([str(self.cairn)] + words, cwd=folder, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True)
        return run.returncode, run.stdout.strip()

    def place(self, folder, sites, rows, pins):
        """Whether the placer accepts this arrangement, and its last line."""
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "stick.sym").write_text(self.stick.compose(sites, rows, pins))
        status, output = self.run_tool(["place", "stick.sym", "-o", "cell.grid"], folder)
        return status == 0, output.splitlines()[-1] if output else "no output"

    def route(self, folder):
        status, output = self.run_tool(["route", "cell.grid", "--layers", "Metal1,Metal2", "-o", "cell.gds",
                                        "--lef", f"{self.stick.cell}.lef"], folder)
        return status == 0, output.splitlines()[-1] if output else "no output"

    def fixture(self, folder, words):
        command = [sys.executable, str(HERE / "fixtures.py")] + words + [
            "--cell", self.stick.cell, "--lef", str(folder / f"{self.stick.cell}.lef"),
            "--lef", str(pathlib.Path(self.args.site_lef).resolve()), "--threads", str(self.args.threads)]
        if self.args.openroad:
            command += ["--openroad", self.args.openroad]
        log = folder / f"{pathlib.Path(words[words.index('--work') + 1]).name}.log"
        with open(log, "w") as out:
            status = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT).returncode
        lines = log.read_text().splitlines()
        verdicts = [line for line in lines if re.match(r"(abutment|pin-access|pin access): (FAIL|pass)", line)]
        if status == 0 and verdicts and "pass" in verdicts[-1]:
            return True, verdicts[-1]
        if status == 0:
            raise SearchError(f"{log}: the fixture exited 0 without a pass line")
        return False, verdicts[-1] if verdicts else f"exit {status} with no verdict, see {log}"

    def prepare(self, candidate):
        """Places and routes a candidate in its own folder; returns whether it routed and the router's last line."""
        self.place(candidate["folder"], candidate["sites"], candidate["rows"], candidate["pins"])
        return self.route(candidate["folder"])

    def judge(self, candidate, routed, why):
        """Abutment fixture, pin-access screen and full pin-access fixture on a routed candidate,
        stopping at the first failure."""
        folder = candidate["folder"]
        if not routed:
            return False, f"route: {why}"
        print(f"search: try{candidate['number']} routed; abutment fixture", flush=True)
        passed, why = self.fixture(folder, ["abutment", "--work", str(folder / "abutment"),
                                            "--iterations", str(self.args.iterations)])
        if not passed:
            return False, why
        print(f"search: try{candidate['number']} passed the abutment fixture; pin-access screen", flush=True)
        passed, why = self.fixture(folder, ["pin-access", "--work", str(folder / "screen"),
                                            "--report", str(folder / "screen.md"),
                                            "--x-phases", SCREEN_X_PHASES, "--y-phases", SCREEN_Y_PHASES])
        if not passed:
            return False, f"screen, {why}"
        print(f"search: try{candidate['number']} passed the screen; pin-access fixture at every placement", flush=True)
        return self.fixture(folder, ["pin-access", "--work", str(folder / "pin_access"),
                                     "--report", str(folder / "pin_access.md"),
                                     "--command", f"make search CELL={self.stick.cell}"])

    def accepted(self, jobs):
        """The jobs (sites, rows, pins) that the placer accepts, in their order, counting its reasons for the rest."""
        scratch = self.work / "placer"
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.args.jobs) as pool:
            verdicts = list(pool.map(lambda job: self.place(scratch / f"worker{threading.get_ident()}", *job), jobs))
        shutil.rmtree(scratch, ignore_errors=True)
        found = []
        for job, (placed, why) in zip(jobs, verdicts):
            if placed:
                found.append(job)
                continue
            reason = why.split(": ")[-1]
            self.placer_reasons[reason] = self.placer_reasons.get(reason, 0) + 1
        return found

    def candidates(self, sites):
        """Candidates of one width that the placer accepts, in the fixed order.

        The rows are judged first with every pin's track left to the placer, so that a pin place
        cannot reject an arrangement of rows. Each arrangement kept is then tried with every pin place."""
        fixed = {name: tokens for name, (_, tokens) in self.stick.rows.items() if name not in self.trails}
        arranged = list(arrangements(self.trails, sites))
        free = [(min(pin["column"], sites - 2), None) for pin in self.stick.pins]
        rows_kept = self.accepted([(sites, rows, free) for _, rows in arranged])
        kept = {id(rows) for _, rows, _ in rows_kept}
        jobs = [(sites, rows, pins) for choice, rows in arranged if id(rows) in kept
                for pins in pin_places(self.stick, {**fixed, **rows})]
        found = self.accepted(jobs)
        choices = {id(rows): choice for choice, rows in arranged}
        print(f"search: {sites} sites: {len(arranged)} arrangements of rows, {len(rows_kept)} place, "
              f"{len(found)} candidates with their pin places", flush=True)
        candidates = [(choices[id(rows)], rows, pins) for _, rows, pins in found]

        # The stick as drawn goes first at its own width, so that a search keeps a drawing that passes
        drawn = {name: self.stick.rows[name][1] for name in self.trails if name in self.stick.rows}
        if sites == self.stick.sites and len(drawn) == len(self.trails):
            pins = tuple((pin["column"], pin["track"]) for pin in self.stick.pins)
            key = (trimmed(drawn), pins)
            candidates = [(None, drawn, pins)] + [candidate for candidate in candidates
                                                  if (trimmed(candidate[1]), candidate[2]) != key]
        return candidates

    def run(self):
        start = datetime.datetime.now()
        self.trails = read_trails(self.cairn, self.stick, self.args.trail_limit)
        for name, found in self.trails.items():
            print(f"search: row {name} has {len(found)} trails", flush=True)
        fixed = {name: tokens for name, (_, tokens) in self.stick.rows.items() if name not in self.trails}
        least = self.args.least or least_width(self.trails, fixed)
        most = self.args.most or least + 2
        if self.work.exists():
            shutil.rmtree(self.work)
        kept = None
        for sites in range(least, most + 1):
            found = self.candidates(sites)

            # Candidates are placed and routed a batch at a time in parallel, and judged in order
            while found and not kept and len(self.tried) < self.args.limit:
                batch = []
                for choice, rows, pins in found[:min(self.args.jobs, self.args.limit - len(self.tried))]:
                    number = len(self.tried) + len(batch)
                    batch.append({"number": number, "sites": sites, "choice": choice, "rows": rows, "pins": pins,
                                  "folder": self.work / f"try{number}"})
                found = found[len(batch):]
                with concurrent.futures.ThreadPoolExecutor(max_workers=self.args.jobs) as pool:
                    routes = list(pool.map(self.prepare, batch))
                for candidate, (routed, why) in zip(batch, routes):
                    print(f"search: try{candidate['number']}, {sites} sites, {describe_rows(candidate['choice'])}, "
                          f"pins {describe_pins(self.stick, candidate['pins'])}", flush=True)
                    passed, why = self.judge(candidate, routed, why)
                    candidate["result"] = "pass" if passed else why
                    print(f"search: try{candidate['number']}: {candidate['result']}", flush=True)
                    self.tried.append(candidate)
                    if passed:
                        kept = candidate
                        break
            if kept or len(self.tried) == self.args.limit:
                break
        seconds = (datetime.datetime.now() - start).total_seconds()
        report = self.report(least, most, kept, seconds)
        (self.work / "search.md").write_text(report)
        print(report)
        if not kept:
            stop = (f"the limit of {self.args.limit} candidates was reached" if len(self.tried) == self.args.limit
                    else f"no candidate of {least} to {most} sites passed")
            print(f"search: FAIL, {stop} after trying {len(self.tried)} candidates; see {self.work / 'search.md'}")
            return 1
        self.write_back(kept)
        return 0

    def write_back(self, kept):
        if kept["choice"] is None:
            print(f"search: try{kept['number']} is the stick as drawn, so {self.stick.path} is left as it is")
        else:
            shutil.copyfile(kept["folder"] / "stick.sym", self.stick.path)
            print(f"search: wrote try{kept['number']} back to {self.stick.path}")
        if self.args.report:
            shutil.copyfile(kept["folder"] / "pin_access.md", self.args.report)
            print(f"search: wrote its pin-access report to {self.args.report}")

    def report(self, least, most, kept, seconds):
        lines = [f"# Search of {self.stick.cell}", "",
                 f"Written by access/search.py from {self.stick.path}, widths from {least} to {most} sites,"
                 f" at most {self.args.limit} candidates.", "",
                 "| Item | Value |", "| --- | --- |",
                 f"| Candidates tried | {len(self.tried)} |",
                 f"| Arrangements the placer rejected | {sum(self.placer_reasons.values())} |",
                 f"| Kept | {'try' + str(kept['number']) if kept else 'none'} |",
                 f"| Wall time | {seconds:.0f} s |", ""]
        if self.placer_reasons:
            lines += ["| Placer's reason | Arrangements |", "| --- | --- |"]
            lines += [f"| {why} | {count} |" for why, count in sorted(self.placer_reasons.items(), key=lambda i: -i[1])]
            lines.append("")
        lines += ["| Candidate | Sites | Rows | Pins | Result |", "| --- | --- | --- | --- | --- |"]
        for candidate in self.tried:
            lines.append(f"| try{candidate['number']} | {candidate['sites']} | {describe_rows(candidate['choice'])} | "
                         f"{describe_pins(self.stick, candidate['pins'])} | {candidate['result']} |")
        return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stick", required=True)
    parser.add_argument("--cairn", default=str(ROOT / "build" / "tool" / "cairn"))
    parser.add_argument("--site-lef", default=str(ROOT / "lef" / "cairn_site.lef"))
    parser.add_argument("--work", required=True)
    parser.add_argument("--report", help="where the kept candidate's pin-access report is copied")
    parser.add_argument("--least", type=int, help="the least width tried; the longest row's least by default")
    parser.add_argument("--most", type=int, help="the greatest width tried; two sites over the least by default")
    parser.add_argument("--limit", type=int, default=200, help="candidates tried before the search stops")
    parser.add_argument("--trail-limit", type=int, default=1000)
    parser.add_argument("--iterations", type=int, default=10, help="detailed_route's last iteration in the screen")
    parser.add_argument("--threads", type=int, default=2)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--openroad")
    args = parser.parse_args(argv)
    try:
        return Search(args).run()
    except SearchError as error:
        print(f"search: FAIL, {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())

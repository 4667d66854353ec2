# ============================================================================
# characterise.py     Liberty of every cell at every corner
# ============================================================================

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cells, config, liberty, tables, waves

ROOT = config.ROOT
sys.path.insert(0, str(ROOT / "bench"))
from figures import FigureError, parse_figures  # noqa: E402
from runner import BenchError, run_deck  # noqa: E402

SUBCKT = re.compile(r"(?im)^\.subckt\s+(\S+)\s+(.*)$")


class CharError(RuntimeError):
    pass


def models():
    """The kit's ngspice model folder."""
    if not os.environ.get("PDK_ROOT"):
        raise CharError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    if not folder.is_dir():
        raise CharError(f"{folder} is missing")
    return folder


def ports_of(netlist, cell):
    for match in SUBCKT.finditer(Path(netlist).read_text()):
        if match[1] == cell:
            return match[2].split()
    raise CharError(f"{netlist} holds no subcircuit {cell}")


def fixture_cells(fixture, library):
    """Library cells that a fixture instantiates."""
    used = set()
    for line in fixture.splitlines():
        tokens = line.split()
        if tokens and tokens[0][0] in "Xx" and tokens[-1] in library:
            used.add(tokens[-1])
    return sorted(used)


# ----------------------------------------------------------------------------
# One cell at one corner
# ----------------------------------------------------------------------------

class Job:
    """The runs of one cell at one corner: a table for each event and one
    operating point for every legal state."""

    def __init__(self, cell, corner, netlists, work):
        self.cell, self.corner, self.work = cell, corner, Path(work) / corner.name / cell.name
        self.logic = cells.LOGIC.get(cell.name)
        if self.logic is None:
            raise CharError(f"{cell.name} has logic but char/cells.py gives none")
        self.netlist = netlists[cell.name]
        self.ports = ports_of(self.netlist, cell.name)
        self.includes = [netlists[name] for name in fixture_cells(cell.fixture, netlists)]
        self.levels = {pin: tuple(config.level_value(text, corner.vdd) for text in cell.levels[pin])
                       for pair in self.logic.pairs for pin in pair}
        self.header = corner.header(models())
        self.events = cells.events(self.logic)
        self.points = tables.grid()

    def runs(self):
        return [("table", index) for index in range(len(self.events))] + [("leakage", 0)]

    def run(self, kind, index):
        folder = self.work / f"{kind}{index}"
        folder.mkdir(parents=True, exist_ok=True)
        for old in folder.glob("point*.txt"):
            old.unlink()
        if kind == "leakage":
            return self._leakage(folder)
        event = self.events[index]
        text, saved = tables.deck(self.cell.name, self.ports, self.logic, event, self.points, self.levels,
                                  self.cell.fixture, self.includes, self.corner.vdd,
                                  f"{self.cell.name} {event.pair[0]} {event.edge} at {self.corner.name}")
        deck = folder / "table.sp"
        deck.write_text(text)
        run_deck(deck, self.header, self.netlist, folder)
        results = []
        for number, point in enumerate(self.points):
            data = waves.read_wrdata(folder / f"point{number}.txt", saved)
            results.append(tables.measure(data, event, point, self.levels, self.corner.vdd))
        return results

    def states(self):
        """Every legal input state, as levels of every input pin."""
        found = []
        for values in range(2 ** len(self.logic.pairs)):
            state = {}
            for bit, (true_pin, complement) in enumerate(self.logic.pairs):
                high = (values >> bit) & 1
                state[true_pin] = self.levels[true_pin][high]
                state[complement] = self.levels[complement][1 - high]
            found.append((values, state))
        return found

    def _leakage(self, folder):
        inputs = [pin for pair in self.logic.pairs for pin in pair]
        lines = [f"{self.cell.name} leakage at {self.corner.name}",
                 *tables.cell_lines(self.cell.name, self.ports, self.cell.fixture, self.includes, self.corner.vdd)]
        lines += [f"v{pin.lower()} {pin.lower()} 0 0" for pin in inputs]
        lines += [".option klu", ".control"]
        for values, state in self.states():
            lines += [f"alter v{pin.lower()} = {level:.6g}" for pin, level in state.items()]
            lines.append("op")
            sources = [f"{self.corner.vdd:.6g} * i(vvdd)"] + [f"{level:.6g} * i(v{pin.lower()})"
                                                              for pin, level in state.items()]
            lines.append(f"let leakage{values} = -({' + '.join(sources)})")
            lines.append(f"print leakage{values}")
        lines += ["quit", ".endc", ".end", ""]
        deck = folder / "leakage.sp"
        deck.write_text("\n".join(lines))
        output = run_deck(deck, self.header, self.netlist, folder)
        names = [f"leakage{values}" for values, _ in self.states()]
        figures = parse_figures(output, names)
        return [(state, figures[f"leakage{values}"]) for values, state in self.states()]


# ----------------------------------------------------------------------------
# Whole library
# ----------------------------------------------------------------------------

def characterise(config_path, out, work, jobs, only=None):
    corners, library = config.load(config_path)
    netlists = {cell.name: ROOT / "build" / "extracted" / f"{cell.name}.spice" for cell in library}
    missing = [str(path) for path in netlists.values() if not path.exists()]
    if missing:
        raise CharError(f"missing extracted netlists (run make extract): {', '.join(missing)}")
    areas = {cell.name: liberty.lef_area(ROOT / "build" / "lef" / f"{cell.name}.lef") for cell in library}

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    chosen = [corner for corner in corners if not only or corner.name in only]
    if not chosen:
        raise CharError(f"no corner of {config_path} is named {', '.join(only)}")
    logic_cells = [cell for cell in library if not cell.bench]
    jobs_by_corner = {corner.name: [Job(cell, corner, netlists, work) for cell in logic_cells] for corner in chosen}
    work_items = [(job, kind, index) for corner in chosen for job in jobs_by_corner[corner.name]
                  for kind, index in job.runs()]

    def one(item):
        job, kind, index = item
        begun = time.monotonic()
        return item, job.run(kind, index), time.monotonic() - begun

    # every run of every corner shares one pool, one ngspice thread a worker
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(one, work_items))
    elapsed = time.monotonic() - started

    summary = []
    for corner in chosen:
        measured, busy, runs = {}, 0.0, 0
        for (job, kind, index), result, seconds in done:
            if job.corner is not corner:
                continue
            busy += seconds
            runs += 1
            entry = measured.setdefault(job.cell.name, {"job": job, "tables": {}, "leakage": None})
            if kind == "leakage":
                entry["leakage"] = result
            else:
                entry["tables"][index] = result

        for name in sorted(measured):
            cell_runs = [seconds for (job, _, _), _, seconds in done if job.corner is corner and job.cell.name == name]
            print(f"char {corner.name} {name}: {len(cell_runs)} ngspice runs, {sum(cell_runs):.1f} s of runs, "
                  f"{sum(cell_runs) / 60:.2f} core-minutes", flush=True)

        path = out / f"ipcalm_{corner.name}.lib"
        path.write_text(liberty.write(corner, library, measured, areas))
        transients = sum(len(job.points) * len(job.events) for job in jobs_by_corner[corner.name])
        summary.append(f"char {corner.name}: {runs} ngspice runs ({transients} transients), "
                       f"{busy:.1f} s of runs, {busy / 60:.2f} core-minutes, wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
        print(summary[-1], flush=True)
    print(f"char: {len(work_items)} runs in {elapsed:.1f} s on {jobs} workers", flush=True)
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterise the ipcalm cells into Liberty files")
    parser.add_argument("--config", default=str(config.CONFIG))
    parser.add_argument("--out", default=str(ROOT / "build" / "lib"))
    parser.add_argument("--work", default=str(ROOT / "build" / "char"))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--corner", action="append")
    args = parser.parse_args(argv)
    try:
        characterise(args.config, args.out, args.work, max(1, args.jobs), args.corner)
    except (CharError, config.ConfigError, tables.TableError, waves.WaveError, BenchError, FigureError,
            cells.LogicError, liberty.LibertyError, OSError) as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

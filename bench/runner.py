# ============================================================================
# runner.py           ngspice runs of the benches on extracted netlists
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from figures import parse_figures

ROOT = Path(__file__).resolve().parents[1]
ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|error:|timestep too small|unable to open|aborted|could not find")


class BenchError(RuntimeError):
    pass


def extracted_netlist(cell):
    """build/extracted/CELL.spice, extracted by signoff where it is missing."""
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not netlist.exists():
        signoff = shutil.which("signoff")
        if not signoff:
            raise BenchError(f"{netlist} is missing and signoff is not on PATH to extract it")
        done = subprocess.run([signoff, "extract", "signoff/ipcalm.toml", cell], cwd=ROOT,
                              capture_output=True, text=True, timeout=600)
        if done.returncode != 0 or not netlist.exists():
            raise BenchError(f"signoff extract did not write {netlist}:\n{done.stdout}{done.stderr}")
    return netlist


def command_environment():
    """The header, netlist and run folder that signoff gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    return tuple(os.environ[name] for name in names)


def run_deck(deck, corner, netlist, folder):
    """ngspice's output of deck with the corner lines and the netlist put
    after its title, run on one thread in folder."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise BenchError("ngspice is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    spiceinit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not spiceinit.exists():
        raise BenchError(f"{spiceinit} is missing")

    folder = Path(folder)
    deck = Path(deck)
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    title, body = deck.read_text().split("\n", 1)
    (folder / deck.name).write_text("\n".join([title, *corner, f'.include "{netlist}"', body]))

    environment = os.environ | {"PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    done = subprocess.run([ngspice, "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=300)
    (folder / f"{deck.stem}.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines() if ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed (exit {done.returncode}) in {folder}: {errors[:3]}")
    return done.stdout


def bench_figures(cell, deck, corner, folder, names):
    """The figures that deck prints at corner on the cell's extracted netlist."""
    return parse_figures(run_deck(deck, corner, extracted_netlist(cell), folder), names)


def command_main(name, run, report, errors):
    """A signoff command bench: run(netlist, corner lines, folder) on what
    signoff gives, then print report(figures). Exit 2 without signoff's
    variables, 1 on any of errors."""
    try:
        header, netlist, folder = command_environment()
    except BenchError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 2

    try:
        figures = run(netlist, [f'.include "{header}"'], folder)
    except errors as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    print("\n".join(report(figures)))
    return 0

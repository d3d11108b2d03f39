"""Block runs for the model.

Each deck is assembled the way signoff assembles a bench: the corner's header and the
cells' netlist first, the top level inlined without its leaf includes, the other
includes made absolute. Each deck runs in its own folder under the run's directory,
and its figures are read from the `name = number` lines that it prints.
"""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TOP_LEVEL = "circuits/mysdra.spice"
SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


class RunError(RuntimeError):
    """A block run that failed or printed less than it must."""


def environment():
    """The signoff variables that a command bench receives."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def top_level_text():
    """The top level without the includes of its leaf cells, which the netlist holds."""
    lines = (ROOT / TOP_LEVEL).read_text().splitlines()
    return "\n".join(line for line in lines if not INCLUDE.match(line))


def assemble(deck, header, netlist):
    """A deck with the corner's models and cells in place of its own includes."""
    lines = (ROOT / deck).read_text().splitlines()
    if not lines:
        raise RunError(f"{deck} is empty")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if not match:
            out.append(line)
            continue
        target = match.group(1)
        if target == TOP_LEVEL:
            out.append(top_level_text())
        elif target.startswith("circuits/"):
            continue
        else:
            path = ROOT / target
            if not path.exists():
                raise RunError(f"{deck} includes {target}, which does not exist")
            out.append(f".include {path}")
    return "\n".join(out) + "\n"


def run_deck(deck, name, env, required):
    """Run one deck in its own folder and return its figures; fail on any gap."""
    folder = Path(env["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    (folder / "run.sp").write_text(assemble(deck, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]))
    print(f"model: running {deck} at {env['SIGNOFF_CORNER']}", flush=True)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit {result.returncode}"
        raise RunError(f"{deck} failed at {env['SIGNOFF_CORNER']}: {detail}, see {folder / 'run.log'}")
    return require(parse_figures(text), required, f"{deck}, see {folder / 'run.log'}"), folder


def require(figures, required, source):
    """The figures, once every required one is there and finite."""
    missing = [key for key in required if key not in figures or not math.isfinite(figures[key])]
    if missing:
        raise RunError(f"no {', '.join(missing)} from {source}")
    return figures


def parse_figures(text):
    """The last value printed under each name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures

"""Running ngspice in batch and reading the figures that a deck prints."""
import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# ngspice recovers from a singular matrix during the operating point with only a warning
FAILURES = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|failed!", re.I | re.M)
ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# the gyrator is a drawn leaf, so signoff supplies it; decks add only the top level
TOP = "circuits/caunif.sp"
LEVELS = [TOP]


class SimulationError(RuntimeError):
    pass


def write_spiceinit(folder):
    """The kit's models are OpenVAF objects that each run folder must load."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi '{path}'" for path in sorted(osdi.glob("*.osdi"))]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def header(levels=LEVELS):
    """Include lines of a command bench's deck: signoff's models and cells, the kit's standard
    cells, and the levels above the leaf blocks."""
    lines = [
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {Path(os.environ['PDK_ROOT']) / STDCELLS}",
    ]
    lines += [f".include {ROOT / level}" for level in levels]
    return "\n".join(lines)


def run(deck, folder):
    """Runs one deck in its folder and returns the log; a failed run raises."""
    folder = Path(folder)
    write_spiceinit(folder)
    deck_path = folder / deck
    log_path = deck_path.with_suffix(".log")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(
        ["ngspice", "-b", deck_path.name],
        cwd=folder,
        env=environment,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
    )
    log_path.write_text(result.stdout)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}, see {log_path}")
    failure = FAILURES.search(result.stdout)
    if failure:
        raise SimulationError(f"ngspice reported '{failure.group(0).strip()}', see {log_path}")
    return result.stdout


def figures(text):
    """Every 'name = number' line, as lists of floats by name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def one(found, name):
    """The single value of a figure that must have been printed once."""
    values = found.get(name)
    if not values:
        raise SimulationError(f"no figure '{name}' was printed")
    if len(values) > 1:
        raise SimulationError(f"figure '{name}' was printed {len(values)} times")
    return values[0]

# ==============================================================================
# simulate.py         Run a bench deck on given netlists at one corner
# ==============================================================================

import argparse
import re
import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from recamp.kit import NgspiceError, corners, model_lines, ngspice, spice_settings  # noqa: E402,F401

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck assembly
# ------------------------------------------------------------------------------

def assemble(deck, corner, netlists, seed=None, models=True):
    text = Path(deck).read_text().splitlines()
    head = [text[0]]
    if models:
        head += model_lines(corner, mismatch=seed is not None)
    head += [f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    options = spice_settings()[1]
    if options:
        head.append(f".option {options}")
    if seed is not None:
        head.append(f".option seed={seed}")
    head += [f".include {Path(n).resolve()}" for n in netlists]
    return "\n".join(head + text[1:]) + "\n"


def run(deck, corner_name, netlists, seed=None, folder=None, timeout=600, models=True,
        post=None, init=()):
    """Run a deck at a locked corner, named, or at a point given as a dict of
    process, vdd and temp, with res and cap where they are not nominal. post,
    where given, reads the files that the deck wrote in its folder and
    returns more figures, as a bench's post script does in the sign-off; init
    adds lines to the simulator's start-up file."""
    if isinstance(corner_name, dict):
        corner = corner_name
        missing = {"process", "vdd", "temp"} - set(corner)
        if missing:
            raise SimulationError(f"corner lacks {', '.join(sorted(missing))}")
        corner_name = corner.get("name", f"{corner['process']}_{corner['vdd']}v_{corner['temp']}c")
    else:
        table = corners()
        if corner_name not in table:
            raise SimulationError(f"unknown corner {corner_name}")
        corner = table[corner_name]
    for path in [deck, *netlists]:
        if not Path(path).is_file():
            raise SimulationError(f"missing file {path}")
    own_folder = folder is None
    folder = Path(folder or tempfile.mkdtemp(prefix=f"sim_{corner_name}_"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        output = ngspice(folder, assemble(deck, corner, netlists, seed, models),
                         spice_settings()[0] + list(init), timeout)
    except NgspiceError as error:
        raise SimulationError(f"{deck} at {corner_name}: {error}") from error
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if post is not None:
        figures.update(post(folder))
    if not figures:
        raise SimulationError(f"{deck} at {corner_name}: 0 figures (log in {folder})")
    if own_folder:
        shutil.rmtree(folder, ignore_errors=True)
    return figures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a bench deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--netlist", action="append",
                        help="netlist to include, repeatable; default the two schematics")
    arguments = parser.parse_args(argv)
    netlists = arguments.netlist or ["design/coa/coa_gm.spice", "design/coa/coa.spice"]
    figures = run(arguments.deck, arguments.corner, netlists, arguments.seed)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())

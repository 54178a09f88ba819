# ==============================================================================
# loopgain.py         Loop-break gains of the input stage at the corners
# ==============================================================================

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import simulate

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/gloop.sp"
DESIGN = [ROOT / "design/coa/coa_gm.spice", ROOT / "design/coa/coa.spice"]
BREAKS = {"XM10": "g5", "XM13": "g7"}
# In an extracted netlist M10 and M13 are many fingers with drain and source
# in either order; they are the transistors in the wells wp and wn.
BULK_BREAKS = {"wp": "g5", "wn": "g7"}
BLACKMAN_TOLERANCE = 0.01
COLUMNS = ["g5_loop", "g7_loop", "stage_loop", "stage_loop_dc", "rin_ohm", "rin_blackman_ohm"]


class LoopBreakError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Broken netlist
# ------------------------------------------------------------------------------

def break_by_bulk(text, bulks=BULK_BREAKS, cell="coa"):
    """As break_loop, for the fingers of an extracted netlist found by bulk."""
    lines = text.splitlines()
    found = {bulk: 0 for bulk in bulks}
    inside = False
    for number, line in enumerate(lines):
        words = line.split()
        if re.match(rf"\.subckt\s+{cell}\s", line, re.I):
            inside = True
            ports = " ".join(f"{net} {net}_ret" for net in bulks.values())
            lines[number] = re.sub(rf"^(\.subckt\s+){cell}\b", rf"\g<1>{cell}_brk", line,
                                   flags=re.I) + " " + ports
            continue
        if inside and re.match(r"\.ends\b", line, re.I):
            lines[number] = f".ends {cell}_brk"
            inside = False
            continue
        if not inside or len(words) < 6 or words[0][0] not in "Xx" or words[4] not in bulks:
            continue
        net = bulks[words[4]]
        ends = [index for index in (1, 3) if words[index] == net]
        if len(ends) != 1:
            raise LoopBreakError(f"{words[0]} in well {words[4]} has {len(ends)} terminals on {net}")
        words[ends[0]] = f"{net}_ret"
        lines[number] = " ".join(words)
        found[words[4]] += 1
    missing = [bulk for bulk, count in found.items() if count == 0]
    if missing:
        raise LoopBreakError(f"no transistor in well {', '.join(missing)} of {cell}")
    return "\n".join(lines) + "\n"


def break_loop(text, breaks=BREAKS, cell="coa"):
    """Copy of subcircuit cell as <cell>_brk with each listed drain brought out."""
    lines = text.splitlines()
    start = next((number for number, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{cell}\s", line, re.I)), None)
    end = next((number for number, line in enumerate(lines)
                if start is not None and number > start
                and re.match(rf"\.ends\b", line, re.I)), None)
    if start is None or end is None:
        raise LoopBreakError(f"no subcircuit {cell} in the netlist")

    body = lines[start + 1:end]
    found = set()
    for number, line in enumerate(body):
        words = line.split()
        if not words or words[0] not in breaks:
            continue
        net = breaks[words[0]]
        if len(words) < 2 or words[1] != net:
            raise LoopBreakError(f"{words[0]} drains into {words[1:2]}, expected {net}")
        body[number] = re.sub(rf"^(\S+\s+){re.escape(net)}(?=\s)", rf"\g<1>{net}_ret", line)
        found.add(words[0])
    missing = sorted(set(breaks) - found)
    if missing:
        raise LoopBreakError(f"{', '.join(missing)} not found in {cell}")

    ports = " ".join(f"{net} {net}_ret" for net in breaks.values())
    head = re.sub(rf"^(\.subckt\s+){cell}\b", rf"\g<1>{cell}_brk", lines[start], flags=re.I)
    return "\n".join([f"{head} {ports}", *body, f".ends {cell}_brk"]) + "\n"


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def measure(corner, netlists=DESIGN, folder=None, extracted=False):
    """Figures of benches/gloop.sp at one corner; the last netlist holds coa."""
    netlists = [Path(path) for path in netlists]
    for path in netlists:
        if not path.is_file():
            raise simulate.SimulationError(f"missing file {path}")
    folder = Path(folder) if folder else ROOT / "build/gloop" / corner
    folder.mkdir(parents=True, exist_ok=True)
    broken = folder / "coa_brk.spice"
    text = netlists[-1].read_text()
    broken.write_text(break_by_bulk(text) if extracted else break_loop(text))
    figures = simulate.run(str(DECK), corner, [str(path) for path in netlists] + [str(broken)],
                           folder=folder / "run")
    for name in COLUMNS:
        if name not in figures:
            raise simulate.SimulationError(f"gloop at {corner}: no figure {name}")
    return figures


def blackman_error(figures):
    return figures["rin_blackman_ohm"] / figures["rin_ohm"] - 1


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop-break gains at the locked corners")
    parser.add_argument("--corner", action="append", help="default: all seven")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--extracted", help="flat netlist of coa from signoff extract")
    arguments = parser.parse_args(argv)
    corners = arguments.corner or list(simulate.corners())
    netlists = [Path(arguments.extracted)] if arguments.extracted else DESIGN

    def one(corner):
        return measure(corner, netlists, extracted=bool(arguments.extracted))

    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = dict(zip(corners, pool.map(one, corners)))

    print(f"{'corner':10s}" + "".join(f"{name:>18s}" for name in COLUMNS))
    failed = []
    for corner, figures in results.items():
        print(f"{corner:10s}" + "".join(f"{figures[name]:18.4g}" for name in COLUMNS))
        if abs(blackman_error(figures)) > BLACKMAN_TOLERANCE:
            failed.append(corner)
    if failed:
        print(f"loopgain: Blackman's rin misses the intact rin by over "
              f"{BLACKMAN_TOLERANCE:.0%} at {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

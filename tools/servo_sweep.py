#!/usr/bin/env python3
# ==============================================================================
# servo_sweep.py      Figures of the loop-broken servo sweep
# ==============================================================================

# benches/servo_sweep.sp forces the integrator output sv from 0 to vdd and
# writes one file of four vectors (quiescent current in uA, integrator output
# current in nA, forward bias of wp and of wn in V), each against the drive
# as a fraction of vdd. This script reads it from the run's folder
# ($SIGNOFF_DIR, or the folder given) and prints:
#
#   crossings      sign changes of the integrator current up the sweep: the
#                  DC solutions of the servo loop
#   fb_max_v       largest forward bias of either well over the sweep
#   iq_max_ua      largest quiescent current over the sweep
#
# A missing, short, garbled or falling file is an error (exit 1).

import math
import os
import sys
from pathlib import Path

FILE = "servo_sweep.txt"
VECTORS = ("iq_ua", "int_na", "wp_fb", "wn_fb")
LEAST_POINTS = 10
DRIVE_TOLERANCE = 1e-6


class SweepError(RuntimeError):
    """A sweep file is missing or cannot be read as the bench writes it."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read(path):
    """Rows of (drive, iq_ua, int_na, wp_fb, wn_fb) from one wrdata file,
    whose lines hold the drive and a value for each vector in turn."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"no sweep file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(VECTORS):
            raise SweepError(f"{path}:{number}: {len(words)} columns, not {2 * len(VECTORS)}")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise SweepError(f"{path}:{number}: unreadable number") from error
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path}:{number}: a value is not finite")
        drives = values[0::2]
        if max(drives) - min(drives) > DRIVE_TOLERANCE:
            raise SweepError(f"{path}:{number}: the vectors disagree on the drive")
        rows.append((drives[0], *values[1::2]))
    if len(rows) < LEAST_POINTS:
        raise SweepError(f"{path}: {len(rows)} points, fewer than {LEAST_POINTS}")
    return rows


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def crossings(values):
    """Sign changes along the sweep; a point at exactly zero takes no side,
    so a touch of zero between two points of one sign is no crossing."""
    signs = [1 if value > 0 else -1 for value in values if value != 0]
    return sum(1 for a, b in zip(signs, signs[1:]) if a != b)


def figures(rows):
    """The figures of one run from its sweep."""
    drives = [row[0] for row in rows]
    if any(b <= a for a, b in zip(drives, drives[1:])):
        raise SweepError("the sweep does not rise")
    return {
        "crossings": crossings([row[2] for row in rows]),
        "fb_max_v": max(max(row[3], row[4]) for row in rows),
        "iq_max_ua": max(row[1] for row in rows),
    }


def measure(folder):
    return figures(read(Path(folder) / FILE))


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = measure(folder)
    except SweepError as error:
        print(f"servo_sweep: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ==============================================================================
# conftest.py         Shared runner for the bench tests
# ==============================================================================

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import loopgain  # noqa: E402
import simulate  # noqa: E402

DESIGN = [ROOT / "design/coa/coa_gm.spice", ROOT / "design/coa/coa.spice"]
WORKERS = 2

# Points of the envelope that are not locked corners: any process section,
# any supply from 1.25 to 1.35 V, any temperature from 0 to 85 C. Resistors
# and capacitors stay nominal unless the point says so.
ENVELOPE = {
    "fs_1v25_85c": dict(process="fs", vdd=1.25, temp=85),
    "fs_1v35_85c": dict(process="fs", vdd=1.35, temp=85),
    "ff_1v25_85c": dict(process="ff", vdd=1.25, temp=85, res="low", cap="low"),
    "sf_1v25_85c": dict(process="sf", vdd=1.25, temp=85),
    "sf_1v35_0c": dict(process="sf", vdd=1.35, temp=0),
    "ss_1v35_0c": dict(process="ss", vdd=1.35, temp=0, res="high", cap="high"),
    "tt_1v25_0c": dict(process="tt", vdd=1.25, temp=0),
}


def run_many(jobs):
    """Run (key, deck, corner, netlists) jobs, two ngspice processes at a time.

    The deck gloop is measured by tools/loopgain.py, which writes the broken
    netlist first; every other deck goes straight to the runner.
    """
    def one(job):
        key, deck, corner, netlists = job
        if deck == "gloop":
            folder = ROOT / "build/test_gloop" / corner
            return key, loopgain.measure(corner, netlists, folder=folder)
        return key, simulate.run(str(ROOT / deck), corner, [str(path) for path in netlists])
    with ThreadPoolExecutor(WORKERS) as pool:
        return dict(pool.map(one, jobs))


@pytest.fixture(scope="session")
def design_runs():
    jobs = [(("ringing", "ff_hot"), "benches/startup.sp", "ff_hot",
             [DESIGN[0], ROOT / "tests/cases/coa_ringing_buffer.spice"]),
            (("gloop", "tt"), "gloop", "tt", DESIGN),
            (("zin", "tt"), "benches/zin.sp", "tt", DESIGN)]
    for corner in ("tt", "ss_cold", "sf_cold", "ff_hot", "fs_cold"):
        jobs.append((("margins", corner), "tests/cases/op_margins.sp", corner, DESIGN))
    for corner in ("ss_cold", "sf_cold", "ff_hot"):
        jobs.append((("op", corner), "benches/op.sp", corner, DESIGN))
    jobs.append((("trial", "ff_hot"), "benches/zin.sp", "ff_hot",
                 [ROOT / "tests/cases/trial_coa.spice"]))
    for corner in ("tt", "ff_hot"):
        jobs.append((("budget", corner), "tests/cases/servo_budget.sp", corner, DESIGN))
    for name, point in ENVELOPE.items():
        corner = dict(point, name=name)
        jobs.append(((name, "zin"), "benches/zin.sp", corner, DESIGN))
        jobs.append(((name, "op"), "benches/op.sp", corner, DESIGN))
    return run_many(jobs)

# ==============================================================================
# conftest.py         Shared runner for the bench tests
# ==============================================================================

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import simulate  # noqa: E402

DESIGN = [str(ROOT / "design/coa/coa_gm.spice"), str(ROOT / "design/coa/coa.spice")]
WORKERS = 2


def run_many(jobs):
    """Run (key, deck, corner, netlists) jobs, two ngspice processes at a time."""
    def one(job):
        key, deck, corner, netlists = job
        return key, simulate.run(str(ROOT / deck), corner, netlists)
    with ThreadPoolExecutor(WORKERS) as pool:
        return dict(pool.map(one, jobs))


@pytest.fixture(scope="session")
def design_runs():
    jobs = []
    for corner in simulate.corners():
        jobs.append((("zin", corner), "benches/zin.sp", corner, DESIGN))
    for corner in ("tt", "ss_cold", "sf_cold", "ff_hot", "fs_cold"):
        jobs.append((("margins", corner), "tests/cases/op_margins.sp", corner, DESIGN))
    for corner in ("ss_cold", "sf_cold", "ff_hot"):
        jobs.append((("op", corner), "benches/op.sp", corner, DESIGN))
    jobs.append((("trial", "ff_hot"), "benches/zin.sp", "ff_hot",
                 [str(ROOT / "tests/cases/trial_coa.spice")]))
    jobs.append((("ringing", "ff_hot"), "benches/startup.sp", "ff_hot",
                 [DESIGN[0], str(ROOT / "tests/cases/coa_ringing_buffer.spice")]))
    return run_many(jobs)

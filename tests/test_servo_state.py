# ==============================================================================
# test_servo_state.py  The second-state case of design review T4
# ==============================================================================

import pytest

import simulate
from conftest import DESIGN, ROOT

CASE = ROOT / "tests/cases/servo_state_case.sp"
POINT = dict(name="ss_1v35_0c", process="ss", vdd=1.35, temp=0, res="high", cap="high")
SEED = 1

# The lines that the sign-off writes into its simulator start-up file beside
# one thread and ngbehavior=hsa, which the bench runner already sets: the
# case landed on its second state only with these
SIGNOFF_START = ["set ng_nomodcheck", "set norefvalue", "set numdgt=10"]

# A node of the well driver outside the rails by more than a junction drop
# is the second state; the plan's forward bias of each well is 0 to 0.3 V
JUNCTION = 0.7
FORWARD_MAX = 0.3


@pytest.fixture(scope="module")
def case():
    return simulate.run(str(CASE), POINT, DESIGN, seed=SEED, init=SIGNOFF_START)


@pytest.mark.parametrize("node", ["wa_v", "wb_v", "wd_v"])
def test_driver_nodes_inside_the_rails(case, node):
    assert -JUNCTION < case[node] < case["vdd_v"] + JUNCTION


@pytest.mark.parametrize("well", ["wp_fb_v", "wn_fb_v"])
def test_wells_inside_the_plan(case, well):
    assert 0 <= case[well] <= FORWARD_MAX

# ==============================================================================
# test_matching.py    Common-centroid check on drawn and built layouts
# ==============================================================================

import shutil
import subprocess

import pytest

from conftest import ROOT
import check_matching
from check_matching import MatchingError

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "poly": (66, 20), "licon": (66, 44),
          "li": (67, 20), "label": (67, 5)}
PITCH = 1.45


# ------------------------------------------------------------------------------
# Drawn fingers
# ------------------------------------------------------------------------------

def draw(path, fingers, kind="nfet", width=2.0, length=0.5):
    """A GDS of single fingers, each (x, y, drain, gate, source) in um with
    its nets named by labels on local interconnect over contacts."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(name, x0, y0, x1, y1):
        top.shapes(layer[name]).insert(db.DBox(x0, y0, x1, y1))

    def contact(x, y, net):
        box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        box("li", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        top.shapes(layer["label"]).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

    for x, y, drain, gate, source in fingers:
        half = length / 2
        box("diff", x - half - 0.35, y - width / 2, x + half + 0.35, y + width / 2)
        box("poly", x - half, y - width / 2 - 0.2, x + half, y + width / 2 + 0.6)
        contact(x, y + width / 2 + 0.4, gate)
        contact(x - half - 0.25, y, source)
        contact(x + half + 0.25, y, drain)
        if kind == "pfet":
            box("nwell", x - half - 1, y - width / 2 - 1, x + half + 1, y + width / 2 + 1)
    layout.write(str(path))
    return path


def row(names, y=0.0, shift=None, left=0.0):
    """Fingers of one row from device names; D is a dummy, A and B work. A
    shift {index: (dx, dy)} moves single fingers, in um."""
    nets = {"D": ("vss", "vss", "vss"), "A": ("da", "g", "vss"), "B": ("db", "g", "vss"),
            "C": ("dc", "h", "vss"), "E": ("de", "h", "vss")}
    fingers = []
    for k, name in enumerate(names):
        dx, dy = (shift or {}).get(k, (0.0, 0.0))
        fingers.append((left + k * PITCH + dx, y + dy, *nets[name]))
    return fingers


def verdicts(tmp_path, fingers, **options):
    return check_matching.check(check_matching.read_fingers(draw(tmp_path / "t.gds", fingers,
                                                                 **options)))


# ------------------------------------------------------------------------------
# Centroids
# ------------------------------------------------------------------------------

def test_clean_row_passes(tmp_path):
    (verdict,) = verdicts(tmp_path, row("DABBAD"))
    assert verdict.problems == [] and verdict.devices == 2 and verdict.dx == 0


@pytest.mark.parametrize("axis", [0, 1])
def test_group_nine_nm_off_passes(tmp_path, axis):
    shift = {1: (0.018, 0.0) if axis == 0 else (0.0, 0.018)}
    (verdict,) = verdicts(tmp_path, row("DABBAD", shift=shift))
    assert (verdict.dx, verdict.dy)[axis] == pytest.approx(9.0)
    assert verdict.problems == []


@pytest.mark.parametrize("axis", [0, 1])
def test_group_eleven_nm_off_fails(tmp_path, axis):
    shift = {1: (0.022, 0.0) if axis == 0 else (0.0, 0.022)}
    (verdict,) = verdicts(tmp_path, row("DABBAD", shift=shift))
    assert (verdict.dx, verdict.dy)[axis] == pytest.approx(11.0)
    assert "apart in " + "xy"[axis] in "; ".join(verdict.problems)


def test_centroid_against_hand_calculation(tmp_path):
    # At a pitch of 1.45 um from x = 0.5 um, A sits at 1.95 and 6.30 um and B
    # at 3.40 and 4.85 um, the gates 1 um up: both centroids are at x = 4.125 um
    fingers = check_matching.read_fingers(draw(tmp_path / "t.gds", row("DABBAD", y=1.0,
                                                                        left=0.5)))
    (group,) = check_matching.groups(fingers)
    points = check_matching.centroids(group)
    assert sorted(points.values()) == [(4125.0, 1000.0), (4125.0, 1000.0)]
    assert sorted(f.x for f in fingers) == [500, 1950, 3400, 4850, 6300, 7750]


def test_pfet_in_a_well_is_read_as_pfet(tmp_path):
    (verdict,) = verdicts(tmp_path, row("DABBAD"), kind="pfet")
    assert verdict.name.startswith("pfet 2/0.5")


# ------------------------------------------------------------------------------
# Dummies
# ------------------------------------------------------------------------------

def test_row_without_left_dummy_fails(tmp_path):
    (verdict,) = verdicts(tmp_path, row("ABBAD"))
    assert any("left dummy" in p for p in verdict.problems)
    assert not any("right dummy" in p for p in verdict.problems)


def test_row_without_right_dummy_fails(tmp_path):
    (verdict,) = verdicts(tmp_path, row("DABBA"))
    assert any("right dummy" in p for p in verdict.problems)
    assert not any("left dummy" in p for p in verdict.problems)


def test_row_that_lost_both_dummies_joins_its_group(tmp_path):
    fingers = row("DABBAD") + row("BAAB", y=5.0, left=PITCH)
    (verdict,) = verdicts(tmp_path, fingers)
    assert verdict.rows == 2
    assert sum("dummy" in p for p in verdict.problems) == 2


def test_group_count_below_the_drawn_count_fails(tmp_path):
    fingers = check_matching.read_fingers(draw(tmp_path / "t.gds", row("DABBAD")))
    with pytest.raises(MatchingError, match="2 drawn"):
        check_matching.check(fingers, expect=2)


# ------------------------------------------------------------------------------
# Worst group
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", ["AB first", "CE first"])
def test_worst_group_is_found_in_either_order(tmp_path, order):
    small = row("DABBAD", shift={1: (0.008, 0.0)})            # 4 nm
    large = row("DCEECD", y=5.0, shift={1: (0.016, 0.0)})     # 8 nm
    fingers = small + large if order == "AB first" else large + small
    result = verdicts(tmp_path, fingers)
    assert [v.dx for v in result] == pytest.approx([4.0, 8.0])
    assert "gate h" in result[-1].name


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_missing_layout_fails(tmp_path):
    with pytest.raises(MatchingError, match="no layout"):
        check_matching.read_fingers(tmp_path / "none.gds")
    assert check_matching.main([str(tmp_path / "none.gds")]) == 1


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    with pytest.raises(MatchingError, match="cannot read"):
        check_matching.read_fingers(path)
    assert check_matching.main([str(path)]) == 1


def test_layout_without_groups_fails(tmp_path):
    path = draw(tmp_path / "t.gds", row("AB"))
    with pytest.raises(MatchingError, match="no matched group"):
        check_matching.check(check_matching.read_fingers(path))


def test_garbled_group_count_fails(tmp_path):
    path = draw(tmp_path / "t.gds", row("DABBAD"))
    assert check_matching.main([f"{path}:two"]) == 1


# ------------------------------------------------------------------------------
# Built layout
# ------------------------------------------------------------------------------

def test_pair_centroid_of_the_built_layout_against_hand_calculation():
    # The pair M22 and M23 is drawn in two rows of ten single fingers at the
    # pitch of a 10/0.5 pfet finger, its diffusion 1.08 um wide plus 0.27 um
    # of spacing: 1.35 um. M22 takes columns 1, 3, 5, 7 of the first row and
    # 2, 4, 6, 8 of the second, so its centroid lies 4.5 pitches, 6.075 um,
    # right of the first dummy, midway between the two rows.
    path = ROOT / "build/gds/coa_gm.gds"
    fingers = [f for f in check_matching.read_fingers(path) if f.size == ("pfet", 10000, 500)]
    pair = [f for f in fingers if f.gate in ("inp", "inm") or (f.dummy and f.gate == "t")]
    first = min(f.x for f in pair)
    rows = sorted({f.y for f in pair})
    m22 = [f for f in pair if f.gate == "inp"]
    assert len(m22) == 8 and len(rows) == 2
    assert sum(f.x for f in m22) / 8 - first == pytest.approx(6075, abs=1)
    assert sum(f.y for f in m22) / 8 == pytest.approx((rows[0] + rows[1]) / 2, abs=1)


# ------------------------------------------------------------------------------
# Planted faults
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, target", [("dummy_removed", "layout/arrays.tcl"),
                                          ("comp_branch_open", "layout/floorplan.tcl")])
def test_layout_fault_patch_applies_and_says_so(tmp_path, name, target):
    patch = ROOT / f"tests/faults/{name}.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / target, tmp_path / target)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0 and "FAILED" not in result.stdout

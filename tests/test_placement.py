# ==============================================================================
# test_placement.py   Common-centroid patterns of the matched groups
# ==============================================================================

import re

import pytest

from recamp import ROOT, design, placement
from recamp.placement import Group, PlacementError

from test_design import SIZED


def centroids(blocks):
    """Centroid of every name over the wells of a group, the wells side by
    side with a gap of one place, in places."""
    sums = {}
    left = 0
    for block in blocks:
        for y, row in enumerate(block["rows"]):
            for x, name in enumerate(row):
                total = sums.setdefault(name, [0.0, 0.0, 0])
                total[0] += left + x
                total[1] += y
                total[2] += 1
        left += len(block["rows"][0]) + 1
    return {name: (x / n, y / n) for name, (x, y, n) in sums.items()}


def fingers(**counts):
    return {name: count for name, count in counts.items()}


# ------------------------------------------------------------------------------
# Patterns
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rows", [1, 2, 3, 4])
def test_devices_share_the_centre(rows):
    counts = {"A": 12, "B": 12, "C": 4, "D": 4} if rows != 3 else {"A": 6, "B": 6, "C": 6}
    grid = placement.centred(counts, rows, "D0")
    middle = ((len(grid[0]) - 1) / 2, (rows - 1) / 2)
    points = centroids([{"rows": grid}])
    for name in counts:
        assert points[name] == pytest.approx(middle)


def test_equal_pair_in_two_rows_is_a_checkerboard():
    grid = placement.centred({"A": 4, "B": 4}, 2, "D")
    assert grid == [["A", "B", "A", "B"], ["B", "A", "B", "A"]]


def test_one_odd_device_takes_the_centre():
    grid = placement.centred({"A": 3, "B": 2}, 1, "D")
    assert grid[0][2] == "A" and grid[0] == list(reversed(grid[0]))


def test_two_odd_devices_fail():
    with pytest.raises(PlacementError, match="centre"):
        placement.centred({"A": 3, "B": 3}, 1, "D")


def test_odd_device_in_an_even_array_fails():
    with pytest.raises(PlacementError, match="centre"):
        placement.centred({"A": 3, "B": 3, "C": 2}, 2, "D")


def test_interleave_asks_no_more_than_its_places():
    with pytest.raises(PlacementError, match="places"):
        placement.interleave({"A": 3, "B": 3}, 5, "D")


# ------------------------------------------------------------------------------
# Groups of the amplifier
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def layout():
    return design.cells(SIZED)


def test_every_group_has_one_centroid_and_end_dummies(layout):
    for cell, groups in ((c, layout[c]["groups"]) for c in ("coa", "coa_gm")):
        specs = {g.name: g for g in placement.GROUPS[cell]}
        for group in groups:
            spec = specs[group["name"]]
            dummies = set(spec.dummies + spec.split_dummies)
            points = centroids(group["blocks"])
            working = [points[name] for name in spec.devices + ((spec.split,) if spec.split else ())]
            for point in working[1:]:
                assert point == pytest.approx(working[0]), group["name"]
            for block in group["blocks"]:
                for row in block["rows"]:
                    assert row[0] in dummies and row[-1] in dummies, group["name"]


def test_every_finger_is_drawn_once(layout):
    counts = placement.finger_counts(layout["coa"]["elements"])
    drawn = {}
    for group in layout["coa"]["groups"]:
        for block in group["blocks"]:
            for row in block["rows"]:
                for name in row:
                    drawn[name] = drawn.get(name, 0) + 1
    for name in ("XM2", "XM2B", "XM5", "XM6", "XM9", "XM10", "XM11", "XM12", "XM13", "XM14",
                 "XMV1", "XMV2"):
        assert drawn[name] == counts[name], name


def test_split_wells_are_turned_images(layout):
    mirror = next(g for g in layout["coa"]["groups"] if g["name"] == "mirror_p")
    first, _, last = mirror["blocks"]
    assert last["rows"] == placement.turned(
        [[("XMD14" if n == "XMD13" else n) for n in row] for row in first["rows"]])


def test_dummies_take_the_drawn_count(layout):
    counts = placement.finger_counts(layout["coa"]["elements"])
    assert counts["XMD5"] == counts["XMD6"] == 2
    assert counts["XMD13"] == 4
    text = design.netlist("coa", layout)
    assert re.search(r"^XMD5 +vr +vr +vr +vr .* m=2 +mult=2$", text, re.M)


def test_m10_at_two_and_a_half_times_still_places(layout):
    design.scale_element(layout, "coa", "XM10", design.FAULT_FACTOR)
    design.place(layout)
    mirror = next(g for g in layout["coa"]["groups"] if g["name"] == "mirror_p")
    drawn = sum(row.count("XM10") for block in mirror["blocks"] for row in block["rows"])
    assert drawn == 30
    points = centroids(mirror["blocks"])
    assert points["XM10"] == pytest.approx(points["XM9"])


def test_odd_split_device_fails():
    group = Group("g", 2, ("A", "B"), ("DA", "DB"), "S", ("DS", "DT"))
    with pytest.raises(PlacementError, match="two wells"):
        placement.group_blocks(group, fingers(A=4, B=4, S=5))


def test_group_with_a_missing_member_fails(layout):
    elements = [e for e in layout["coa_gm"]["elements"] if e["name"] != "XMD2"]
    with pytest.raises(PlacementError, match="XMD2"):
        placement.cell_groups("coa_gm", elements)


def test_makefile_counts_the_groups_drawn():
    text = (ROOT / "Makefile").read_text()
    found = re.search(r"coa\.gds:(\d+) build/gds/coa_gm\.gds:(\d+)", text)
    both = len(placement.GROUPS["coa"]) + len(placement.GROUPS["coa_gm"])
    assert found and (int(found.group(1)), int(found.group(2))) == (both, len(placement.GROUPS["coa_gm"]))

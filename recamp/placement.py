# ==============================================================================
# placement.py        Common-centroid patterns of the matched groups
# ==============================================================================

from dataclasses import dataclass


class PlacementError(ValueError):
    """A matched group cannot be placed about one centroid."""


# ------------------------------------------------------------------------------
# Matched groups
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Group:
    """Devices of one size drawn finger by finger in one well. A split device
    takes two wells of its own, one on either side of the group, each the
    other turned by 180 degrees."""
    name: str
    rows: int
    devices: tuple
    dummies: tuple
    split: str = ""
    split_dummies: tuple = ()


GROUPS = {
    "coa": (
        Group("input_n", 2, ("XM2", "XM2B", "XM5", "XM6"), ("XMD5", "XMD6")),
        Group("input_p", 2, ("XM3", "XM3B", "XM7", "XM8"), ("XMD7", "XMD8")),
        Group("mirror_p", 2, ("XM9", "XM11"), ("XMD9", "XMD10"), "XM10", ("XMD13", "XMD14")),
        Group("mirror_n", 2, ("XM12", "XM14"), ("XMD11", "XMD12"), "XM13", ("XMD15", "XMD16")),
        Group("buffer_pair", 2, ("XMV1", "XMV2"), ("XMD17", "XMD18")),
    ),
    "coa_gm": (
        Group("pair", 2, ("XM22", "XM23"), ("XMD1", "XMD2")),
        Group("k_mirror", 2, ("XM26", "XM27", "XM28", "XM29"), ("XMD3", "XMD4")),
    ),
}


# ------------------------------------------------------------------------------
# Patterns
# ------------------------------------------------------------------------------

def interleave(counts, slots, filler):
    """A sequence of slots names in which each name of counts recurs at even
    spacing, the rest filled with filler."""
    names = list(counts) + [filler]
    wanted = list(counts.values()) + [slots - sum(counts.values())]
    if wanted[-1] < 0:
        raise PlacementError(f"{sum(counts.values())} places asked of {slots}")
    taken = [0] * len(names)
    sequence = []
    for step in range(slots):
        lag = [want * (step + 1) / slots - have for want, have in zip(wanted, taken)]
        best = max(range(len(names)), key=lambda k: (lag[k], -k))
        taken[best] += 1
        sequence.append(names[best])
    return sequence


def centred(counts, rows, filler):
    """Rows of names whose every name has its centroid at the centre of the
    array: each place holds the same name as its image through the centre.
    The first half is filled row by row in alternate directions, so equal
    counts fall as a checkerboard."""
    total = sum(counts.values())
    columns = -(-total // rows)
    places = rows * columns
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > 1 or (odd and places % 2 == 0):
        raise PlacementError(f"{', '.join(odd)} cannot share the centre of {rows} rows")
    halves = {name: count // 2 for name, count in counts.items()}
    grid = [[None] * columns for _ in range(rows)]
    half = places // 2
    sequence = interleave(halves, half, filler)
    for index, name in enumerate(sequence):
        row, column = divmod(index, columns)
        if row % 2:
            column = columns - 1 - column
        grid[row][column] = name
        grid[rows - 1 - row][columns - 1 - column] = name
    if places % 2:
        grid[rows // 2][columns // 2] = odd[0] if odd else filler
    return grid


def turned(grid):
    """The grid turned by 180 degrees."""
    return [list(reversed(row)) for row in reversed(grid)]


def group_blocks(group, fingers):
    """The wells of one group from left to right, each a list of rows of
    device names with a dummy at both ends."""
    counts = {name: fingers[name] for name in group.devices}
    left, right = group.dummies
    main = [[left] + row + [right] for row in centred(counts, group.rows, left)]
    if not group.split:
        return [{"rows": main}]
    share, rest = divmod(fingers[group.split], 2)
    if rest:
        raise PlacementError(f"{group.split} has {fingers[group.split]} fingers, "
                             "which two wells cannot share")
    columns = -(-share // group.rows)
    names = [group.split] * share
    names += [None] * (group.rows * columns - share)
    side = [names[row * columns:(row + 1) * columns] for row in range(group.rows)]
    first, second = group.split_dummies
    blocks = []
    for dummy, grid in ((first, side), (second, turned(side))):
        rows = [[dummy] + [name or dummy for name in row] + [dummy] for row in grid]
        blocks.append({"rows": rows})
    return [blocks[0], {"rows": main}, blocks[1]]


# ------------------------------------------------------------------------------
# Groups of a cell
# ------------------------------------------------------------------------------

def finger_counts(elements):
    return {element["name"]: int(element.get("m", 1)) for element in elements}


def cell_groups(cell, elements):
    """The placement of every matched group of a cell, and the dummy
    elements set to the number of fingers that the placement draws."""
    fingers = finger_counts(elements)
    by_name = {element["name"]: element for element in elements}
    groups = []
    for group in GROUPS.get(cell, ()):
        missing = [name for name in group.devices + group.dummies + group.split_dummies
                   + ((group.split,) if group.split else ()) if name not in by_name]
        if missing:
            raise PlacementError(f"group {group.name} of {cell} lacks {', '.join(missing)}")
        blocks = group_blocks(group, fingers)
        drawn = {}
        for block in blocks:
            for row in block["rows"]:
                for name in row:
                    drawn[name] = drawn.get(name, 0) + 1
        for dummy in group.dummies + group.split_dummies:
            by_name[dummy]["m"] = by_name[dummy]["mult"] = str(drawn[dummy])
        groups.append({"name": group.name, "blocks": blocks})
    return groups

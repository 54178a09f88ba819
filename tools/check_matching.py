#!/usr/bin/env python3
# ==============================================================================
# check_matching.py   Common-centroid and dummy check of matched groups
# ==============================================================================

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

TOLERANCE_NM = 10          # largest centroid difference in either axis
ROW_GAP_NM = 1000          # largest gap between the gates of one row
LINE_NM = 100              # gates this close in y stand on one line

# sky130 layers as Magic writes them
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "poly_res": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
}
STACK = ["li", "mcon", "m1", "via1", "m2", "via2", "m3", "via3", "m4"]
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
PINS = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}


class MatchingError(RuntimeError):
    """The layout cannot be read or holds nothing to judge."""


# ------------------------------------------------------------------------------
# Fingers
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Finger:
    """One gate: kind, W and L (nm), centre (nm) and terminal nets."""
    kind: str
    width: int
    length: int
    x: int
    y: int
    drain: str
    gate: str
    source: str

    @property
    def dummy(self):
        return self.drain == self.gate == self.source

    @property
    def device(self):
        """Fingers of one device share size, gate and the pair of diffusion nets."""
        return (self.kind, self.width, self.length, self.gate,
                tuple(sorted((self.drain, self.source))))

    @property
    def size(self):
        return (self.kind, self.width, self.length)


def read_fingers(path, cell=None):
    """Every gate of the flattened cell, with the nets of its terminals named
    by the labels of the layout or numbered where there is none."""
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise MatchingError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MatchingError(f"cannot read {path}: {error}") from error
    tops = layout.top_cells()
    if cell:
        top = layout.cell(cell)
        if top is None:
            raise MatchingError(f"no cell {cell} in {path}")
    elif len(tops) == 1:
        top = tops[0]
    else:
        raise MatchingError(f"{path} has {len(tops)} top cells; name one")
    top.flatten(True)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {name: l2n.make_layer(layout.layer(*spec), name) for name, spec in LAYERS.items()}
    poly = regions["poly"] - regions["poly_res"]
    gate = regions["diff"] & poly
    diffusion = regions["diff"] - regions["poly"]
    parts = {"poly_wire": poly, "pgate": gate & regions["nwell"],
             "ngate": gate - regions["nwell"], "psd": diffusion & regions["nwell"],
             "nsd": diffusion - regions["nwell"]}
    for name, region in parts.items():
        l2n.register(region, name)
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("pfet"),
                        {"SD": parts["psd"], "G": parts["pgate"], "P": poly})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("nfet"),
                        {"SD": parts["nsd"], "G": parts["ngate"], "P": poly})

    conductors = [poly, parts["psd"], parts["nsd"], regions["tap"], regions["licon"]]
    conductors += [regions[name] for name in STACK]
    for region in conductors:
        l2n.connect(region)
    for lower in (poly, parts["psd"], parts["nsd"], regions["tap"]):
        l2n.connect(lower, regions["licon"])
    l2n.connect(regions["licon"], regions["li"])
    for lower, upper in zip(STACK, STACK[1:]):
        if upper != "via3":
            l2n.connect(regions[lower], regions[upper])

    # a via3 over a MIM top plate lands on the plate, not on the metal3 of
    # the bottom plate under it
    landing = regions["via3"] - regions["capm"]
    l2n.register(landing, "via3_on_m3")
    l2n.connect(regions["m3"], landing)
    l2n.connect(landing, regions["m4"])
    for metal in LABELS:
        for spec in (LABELS[metal], PINS[metal]):
            texts = l2n.make_text_layer(layout.layer(*spec), f"{metal}_{spec[1]}")
            l2n.connect(regions[metal], texts)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    fingers = []
    for device in circuit.each_device():
        kind = device.device_class().name
        nets = {}
        for terminal in device.device_class().terminal_definitions():
            net = device.net_for_terminal(terminal.id())
            nets[terminal.name] = net.expanded_name() if net else "?"
        # the extractor puts a device at the centre of its gate, in um
        position = device.trans.disp
        fingers.append(Finger(kind, round(device.parameter("W") * 1000),
                              round(device.parameter("L") * 1000),
                              round(position.x * 1000), round(position.y * 1000),
                              nets["D"], nets["G"], nets["S"]))
    return fingers


# ------------------------------------------------------------------------------
# Rows and groups
# ------------------------------------------------------------------------------

def runs(fingers):
    """Fingers of one size on one line, split where the gap between two
    gates is wider than a row of single fingers leaves."""
    sizes = {}
    for finger in fingers:
        sizes.setdefault(finger.size, []).append(finger)
    lines = []
    for size in sorted(sizes):
        line = []
        for finger in sorted(sizes[size], key=lambda f: (f.y, f.x)):
            if line and finger.y - line[0].y > LINE_NM:
                lines.append(line)
                line = []
            line.append(finger)
        lines.append(line)
    found = []
    for line in lines:
        line = sorted(line, key=lambda f: f.x)
        run = [line[0]]
        for finger in line[1:]:
            if finger.x - run[-1].x - finger.length > ROW_GAP_NM:
                found.append(run)
                run = []
            run.append(finger)
        found.append(run)
    return found


def working(run):
    return {finger.device for finger in run if not finger.dummy}


def gates(run):
    return {finger.gate for finger in run if not finger.dummy}


def matched(run):
    """A run of working fingers that holds a dummy."""
    return bool(working(run)) and any(f.dummy for f in run)


def groups(fingers):
    """Matched groups: runs with a dummy, of one size, joined where they
    share a device or a gate net, and any other run of that size and gate
    net, which has then lost its dummies."""
    all_runs = runs(fingers)
    chosen = [run for run in all_runs if matched(run)]
    parent = list(range(len(chosen)))

    def root(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    for a in range(len(chosen)):
        for b in range(a + 1, len(chosen)):
            if chosen[a][0].size != chosen[b][0].size:
                continue
            if working(chosen[a]) & working(chosen[b]) or gates(chosen[a]) & gates(chosen[b]):
                parent[root(b)] = root(a)
    joined = {}
    for k, run in enumerate(chosen):
        joined.setdefault(root(k), []).append(run)
    result = list(joined.values())
    for run in all_runs:
        if any(run is other for other in chosen) or not gates(run):
            continue
        for group in result:
            if group[0][0].size == run[0].size and gates(run) & set().union(*map(gates, group)):
                group.append(run)
                break
    return result


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

@dataclass
class Verdict:
    name: str
    devices: int
    rows: int
    dx: float
    dy: float
    problems: list

    @property
    def spread(self):
        return max(self.dx, self.dy)


def centroids(group):
    sums = {}
    for run in group:
        for finger in run:
            if finger.dummy:
                continue
            total = sums.setdefault(finger.device, [0, 0, 0])
            total[0] += finger.x
            total[1] += finger.y
            total[2] += 1
    return {device: (x / n, y / n) for device, (x, y, n) in sums.items()}


def judge(group):
    problems = []
    for run in sorted(group, key=lambda r: (r[0].y, r[0].x)):
        where = f"row at y = {run[0].y / 1000:.3f} um from x = {run[0].x / 1000:.3f} um"
        if not run[0].dummy:
            problems.append(f"{where} lacks its left dummy")
        if not run[-1].dummy:
            problems.append(f"{where} lacks its right dummy")
    points = centroids(group)
    xs = [x for x, _ in points.values()]
    ys = [y for _, y in points.values()]
    dx, dy = max(xs) - min(xs), max(ys) - min(ys)
    if dx > TOLERANCE_NM:
        problems.append(f"centroids {dx:.1f} nm apart in x")
    if dy > TOLERANCE_NM:
        problems.append(f"centroids {dy:.1f} nm apart in y")
    kind, width, length = group[0][0].size
    gate_nets = "/".join(sorted(set().union(*map(gates, group))))
    drains = ", ".join(sorted("-".join(pair) for _, _, _, _, pair in points))
    name = f"{kind} {width / 1000:g}/{length / 1000:g} gate {gate_nets} ({drains})"
    return Verdict(name, len(points), len(group), dx, dy, problems)


def check(fingers, expect=None):
    """Verdicts of every matched group, worst spread last. A group that has
    lost every dummy is not found, so the count can be held to the number
    of groups that the layout is drawn with."""
    found = groups(fingers)
    if not found:
        raise MatchingError("no matched group in the layout")
    if expect is not None and len(found) != expect:
        raise MatchingError(f"{len(found)} matched groups found, {expect} drawn")
    return sorted((judge(group) for group in found), key=lambda v: (v.spread, v.name))


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="common-centroid check of the matched groups")
    parser.add_argument("gds", nargs="+", help="FILE or FILE:GROUPS, the number of groups drawn")
    parser.add_argument("--cell", help="top cell, where a file holds several")
    arguments = parser.parse_args(argv)
    failed = False
    for entry in arguments.gds:
        path, _, expect = entry.partition(":")
        try:
            if expect and not expect.isdigit():
                raise MatchingError(f"{entry}: the group count is not a number")
            verdicts = check(read_fingers(path, arguments.cell), int(expect) if expect else None)
        except MatchingError as error:
            print(f"matching: {error}")
            failed = True
            continue
        for verdict in verdicts:
            state = "; ".join(verdict.problems) if verdict.problems else "pass"
            print(f"{Path(path).name}: {verdict.name}: {verdict.devices} devices in "
                  f"{verdict.rows} rows, dx {verdict.dx:.1f} nm, dy {verdict.dy:.1f} nm, {state}")
        worst = verdicts[-1]
        bad = [v for v in verdicts if v.problems]
        failed = failed or bool(bad)
        print(f"matching: {Path(path).name}: {len(verdicts)} groups, {len(bad)} failing, "
              f"worst spread {worst.spread:.1f} nm in {worst.name}")
    print("matching: FAIL" if failed else "matching: PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

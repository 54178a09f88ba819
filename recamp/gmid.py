# ==============================================================================
# gmid.py             gm/ID tables swept in ngspice and their lookup
# ==============================================================================

import json
import math
import os
import re
import shutil
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from recamp import ROOT
from recamp.kit import COMBINED, KIT_INIT, NgspiceError, corners, model_lines, ngspice

TABLES = ROOT / "build/tables"
QUANTITIES = ["id_w", "gm_w", "gds_w", "gmb_w", "cgg_w", "cgd_w", "cdd_w"]
UNITS = {"id_w": "A/um", "gm_w": "S/um", "gds_w": "S/um", "gmb_w": "S/um",
         "cgg_w": "F/um", "cgd_w": "F/um", "cdd_w": "F/um"}
AXES = ["l", "vsb", "vds", "vgs"]
AXIS_UNITS = {"l": "um", "vsb": "V", "vds": "V", "vgs": "V", "gm_id": "1/V"}
EDGE = 1e-9


class TableError(RuntimeError):
    """A table or a kit file is missing, garbled or incomplete."""


class GridError(ValueError):
    """A lookup lies outside the swept grid."""

    def __init__(self, axis, value, where, low=None, high=None, choices=None):
        self.axis, self.value = axis, value
        unit = AXIS_UNITS[axis]
        if choices is not None:
            listed = ", ".join(f"{choice:g}" for choice in choices)
            text = f"is not a swept value of {where} ({listed} {unit})"
        else:
            text = f"lies outside the grid of {where} ({low:g} to {high:g} {unit})"
        super().__init__(f"{axis} = {value:g} {unit} {text}")


# ------------------------------------------------------------------------------
# Devices and grid
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    polarity: int
    w: float
    lengths: tuple
    mismatch: str
    factor: str = "1"
    table: str = ""

    @property
    def key(self):
        """Name of the device's tables: the kit's name, with the finger width
        where a device is swept at a width of its own."""
        return self.table or self.name


LVT_LENGTHS = (0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0)

# The kit draws a threshold shift of sw_mm_vth0 / sqrt(l w mult) for each
# device, scaled for the native device by a width term of its own. The text
# of each term is checked against the kit when a table is built.
DEVICES = {
    "sky130_fd_pr__nfet_01v8_lvt": Device(
        "sky130_fd_pr__nfet_01v8_lvt", 1, 10.0, LVT_LENGTHS,
        "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)"
        "/sqrt(l*w*mult)"),
    "sky130_fd_pr__pfet_01v8_lvt": Device(
        "sky130_fd_pr__pfet_01v8_lvt", -1, 10.0, LVT_LENGTHS,
        "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)"
        "/sqrt(l*w*mult)"),
    "sky130_fd_pr__nfet_03v3_nvt": Device(
        "sky130_fd_pr__nfet_03v3_nvt", 1, 1.0, (0.5, 0.6, 0.75, 0.9),
        "sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)"
        "/sqrt(l*w*mult)",
        "1.37*swx_vth*(0.026*10/w+0.974)"),
}

# The kit's models are binned in W as well as L, with bins from 1 to 3, 3 to
# 5, 5 to 7 and 7 um up, so the 6 um fingers of the mirrors get tables of
# their own: at 4.38 uA a pfet diode of 20 x 4/0.5 um sat 19 mV from one of
# 8 x 10/0.5 um, and an nfet of 20 x 2/1 um 7 mV from 4 x 10/1 um (tt, by
# hand). Fingers of 7 um and more share the bin of the 10 um tables.
NARROW = (Device("sky130_fd_pr__pfet_01v8_lvt", -1, 6.0, (0.5, 1.0),
                 DEVICES["sky130_fd_pr__pfet_01v8_lvt"].mismatch,
                 table="sky130_fd_pr__pfet_01v8_lvt_w6"),
          Device("sky130_fd_pr__nfet_01v8_lvt", 1, 6.0, (0.5, 1.0),
                 DEVICES["sky130_fd_pr__nfet_01v8_lvt"].mismatch,
                 table="sky130_fd_pr__nfet_01v8_lvt_w6"))
DEVICES.update({device.key: device for device in NARROW})


def steps(start, stop, step):
    count = int(round((stop - start) / step))
    return tuple(round(start + index * step, 6) for index in range(count + 1))


@dataclass(frozen=True)
class Grid:
    vgs: tuple
    vds_fine: tuple
    vds_coarse: tuple
    vsb: tuple

    @property
    def vds(self):
        return self.vds_fine + self.vds_coarse


FULL = Grid(vgs=steps(0.0, 1.35, 0.025),
            vds_fine=steps(0.01, 0.2, 0.01),
            vds_coarse=steps(0.25, 1.35, 0.05),
            vsb=steps(-0.3, 1.3, 0.1) + (1.35,))

# The table committed for the unit tests: one device at tt, two lengths, and
# the full grid's steps over a part of its range.
SMALL = Grid(vgs=steps(0.2, 0.9, 0.025),
             vds_fine=steps(0.01, 0.05, 0.01),
             vds_coarse=steps(0.25, 0.6, 0.05),
             vsb=(0.0, 0.1, 0.2))
SMALL_DEVICE = "sky130_fd_pr__nfet_01v8_lvt"
SMALL_LENGTHS = (0.5, 1.0)
SMALL_CORNER = "tt"
SMALL_COMMAND = "python -m recamp tables --small --out tests/cases/gmid"

# Hot skewed process corners of the envelope, which the locked corners lack.
# Only the lvt devices of the stage model are swept there, for the sweep of
# the M10 fault; the supply of a point does not enter a device table.
ENVELOPE_CORNERS = {
    "sf_hot": {"name": "sf_hot", "process": "sf", "temp": 85},
    "fs_hot": {"name": "fs_hot", "process": "fs", "temp": 85},
}
ENVELOPE_DEVICES = [key for key in DEVICES if "_01v8_lvt" in key]
ENVELOPE_INDEX = "envelope.json"
ENVELOPE_COMMAND = "python -m recamp tables --envelope"


# ------------------------------------------------------------------------------
# Kit mismatch
# ------------------------------------------------------------------------------

def kit_avt(device):
    """Threshold mismatch A_VT (V um) that the kit applies to the device at
    the table's width, read from the kit's model files."""
    fet = COMBINED / "continuous/models_fet.spice"
    glob = COMBINED / "continuous/models_global.spice"
    for path in (fet, glob):
        if not path.is_file():
            raise TableError(f"missing kit file {path}")
    text = fet.read_text()
    start = text.find(f".subckt  {device.name} ")
    end = text.find(f".ends {device.name}", start)
    if start < 0 or end < 0:
        raise TableError(f"{device.name} not found in {fet}")
    body = re.sub(r"\s+", "", text[start:end])
    for term in (device.mismatch, device.factor):
        if term != "1" and term not in body:
            raise TableError(f"mismatch term {term} of {device.name} not found in {fet}")
    parameter = device.mismatch.split("*")[0]
    match = re.search(rf"^\+\s*{parameter}\s*=\s*([-+0-9.eE]+)", glob.read_text(), re.M)
    if not match:
        raise TableError(f"{parameter} not found in {glob}")
    scale = 1.0
    if device.factor != "1":
        w = device.w
        scale = 1.37 * (0.026 * 10 / w + 0.974)
    return float(match.group(1)) * scale


# ------------------------------------------------------------------------------
# Sweep decks
# ------------------------------------------------------------------------------

PROBES = ["id", "gm", "gds", "gmbs", "cgg", "cgso", "cgdo", "cgbo", "cgd", "cdd", "capbd"]


def sweep_deck(device, length, corner, grid):
    """One ngspice deck: every VGS and VDS of the grid at each VSB."""
    sign = device.polarity
    probe = f"m.xdut.m{device.name}"
    vectors = " ".join(["v(g)", "v(d)", "v(b)"] + [f"@{probe}[{name}]" for name in PROBES])
    lines = [f"* gm/ID sweep of {device.name} W={device.w} L={length} at {corner['name']}"]
    lines += model_lines(corner, models=["global", "fet"])
    lines += [f".temp {corner['temp']}",
              f"xdut d g 0 b {device.name} w={device.w} l={length} nf=1",
              "vd d 0 0", "vg g 0 0", "vb b 0 0",
              f".save {vectors}",
              ".control",
              "set wr_singlescale", "set wr_vecnames"]
    vgs = grid.vgs

    def volts(value):
        return f"{sign * value + 0.0:g}"

    for index, vsb in enumerate(grid.vsb):
        lines.append(f"alter vb dc = {volts(-vsb)}")
        for part, vds in (("fine", grid.vds_fine), ("coarse", grid.vds_coarse)):
            step_vgs = vgs[1] - vgs[0]
            step_vds = vds[1] - vds[0] if len(vds) > 1 else 0.01
            # Each stop is half a step past the last point, so that rounding
            # in the sweep neither drops the point nor adds one.
            lines.append(f"dc vg {volts(vgs[0])} {volts(vgs[-1] + step_vgs / 2)} "
                         f"{volts(step_vgs)} vd {volts(vds[0])} "
                         f"{volts(vds[-1] + step_vds / 2)} {volts(step_vds)}")
            lines.append(f"wrdata vsb{index:02d}_{part}.txt {vectors}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path, device):
    """VGS, VDS and VSB of each row of one wrdata file, signed as for an
    nfet (a pfet's VSG, VSD and VBS), and the probed quantities."""
    if not path.is_file():
        raise TableError(f"missing sweep output {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise TableError(f"garbled sweep output {path}: {error}") from error
    if data.shape[1] != 4 + len(PROBES):
        raise TableError(f"garbled sweep output {path}: {data.shape[1]} columns")
    sign = device.polarity
    voltages = sign * data[:, 1], sign * data[:, 2], -sign * data[:, 3]
    return voltages, {name: data[:, 4 + index] for index, name in enumerate(PROBES)}


def fill(values, grid_axis, name, path):
    index = np.searchsorted(grid_axis, values - 1e-6)
    index = np.clip(index, 0, len(grid_axis) - 1)
    if not np.allclose(np.asarray(grid_axis)[index], values, atol=1e-6):
        raise TableError(f"{name} off the grid in {path}")
    return index


def collect(folder, device, grid):
    """Arrays [vsb, vds, vgs] of the stored quantities from one run folder."""
    shape = (len(grid.vsb), len(grid.vds), len(grid.vgs))
    table = {name: np.full(shape, np.nan) for name in QUANTITIES}
    vds_axis = np.array(grid.vds)
    vgs_axis = np.array(grid.vgs)
    for index in range(len(grid.vsb)):
        for part in ("fine", "coarse"):
            path = folder / f"vsb{index:02d}_{part}.txt"
            (vgs, vds, vsb), probe = read_sweep(path, device)
            if not np.allclose(vsb, grid.vsb[index], atol=1e-6):
                raise TableError(f"vsb is not {grid.vsb[index]:g} V in {path}")
            column = fill(vgs, vgs_axis, "vgs", path)
            row = fill(vds, vds_axis, "vds", path)
            w = device.w
            # Intrinsic and overlap parts together, with the drain junction
            # at the kit's default area: what the gate and drain nodes see.
            table["id_w"][index, row, column] = np.abs(probe["id"]) / w
            table["gm_w"][index, row, column] = probe["gm"] / w
            table["gds_w"][index, row, column] = probe["gds"] / w
            table["gmb_w"][index, row, column] = probe["gmbs"] / w
            table["cgg_w"][index, row, column] = (probe["cgg"] + probe["cgso"] + probe["cgdo"]
                                                  + probe["cgbo"]) / w
            table["cgd_w"][index, row, column] = (probe["cgdo"] - probe["cgd"]) / w
            table["cdd_w"][index, row, column] = (probe["cdd"] + probe["cgdo"]
                                                  + probe["capbd"]) / w
    for name, values in table.items():
        if np.isnan(values).any():
            raise TableError(f"{name} incomplete in {folder}: "
                             f"{int(np.isnan(values).sum())} points missing")
    return table


# ------------------------------------------------------------------------------
# Sweep runs
# ------------------------------------------------------------------------------

def run_sweep(device, length, corner, grid, folder, timeout=600):
    """Sweep one device, length and corner in a run folder of its own."""
    if folder.exists():
        shutil.rmtree(folder)
    try:
        ngspice(folder, sweep_deck(device, length, corner, grid),
                KIT_INIT + ["set num_threads=1"], timeout)
    except NgspiceError as error:
        raise TableError(f"sweep of {device.name} L={length} at {corner['name']}: "
                         f"{error}") from error
    table = collect(folder, device, grid)
    shutil.rmtree(folder)
    return table


def write_table(path, device, corner, lengths, grid, parts, avt, command):
    arrays = {"l": np.array(lengths), "vsb": np.array(grid.vsb),
              "vds": np.array(grid.vds), "vgs": np.array(grid.vgs)}
    for name in QUANTITIES:
        arrays[name] = np.stack([parts[length][name] for length in lengths]).astype(np.float32)
    meta = {"device": device.name, "corner": corner["name"], "process": corner["process"],
            "temp": corner["temp"], "w_um": device.w, "avt_v_um": avt,
            "units": UNITS, "kit": str(COMBINED), "generator": command}
    arrays["meta"] = np.array(json.dumps(meta))
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(path, **arrays)


def build(out=TABLES, jobs=None, small=False, log=print, envelope=False):
    """Sweep every device, length and corner, jobs ngspice processes at a time."""
    out = Path(out)
    table = corners()
    index_name = "index.json"
    if small:
        grid, plan = SMALL, [(DEVICES[SMALL_DEVICE], SMALL_LENGTHS, table[SMALL_CORNER])]
        command = SMALL_COMMAND
    elif envelope:
        grid = FULL
        plan = [(DEVICES[key], DEVICES[key].lengths, corner)
                for key in ENVELOPE_DEVICES for corner in ENVELOPE_CORNERS.values()]
        command, index_name = ENVELOPE_COMMAND, ENVELOPE_INDEX
    else:
        grid = FULL
        plan = [(device, device.lengths, corner)
                for device in DEVICES.values() for corner in table.values()]
        command = "python -m recamp tables"
    work = [(device, length, corner) for device, lengths, corner in plan for length in lengths]
    avt = {device.key: kit_avt(device) for device, _, _ in plan}
    jobs = jobs or len(os.sched_getaffinity(0))
    runs = out / "run"
    begin = time.monotonic()

    def one(item):
        device, length, corner = item
        folder = runs / f"{corner['name']}_{device.key}_L{length:g}"
        return item, run_sweep(device, length, corner, grid, folder)

    parts = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for (device, length, corner), result in pool.map(one, work):
            parts.setdefault((device.key, corner["name"]), {})[length] = result
    written = []
    for device, lengths, corner in plan:
        path = out / f"{device.key}_{corner['name']}.npz"
        write_table(path, device, corner, lengths, grid, parts[(device.key, corner["name"])],
                    avt[device.key], command)
        written.append(path.name)
    if runs.exists() and not any(runs.iterdir()):
        runs.rmdir()
    index = {"tables": written, "runs": len(work), "generator": command}
    (out / index_name).write_text(json.dumps(index, indent=1) + "\n")
    log(f"{len(written)} tables from {len(work)} ngspice runs on {jobs} jobs "
        f"in {time.monotonic() - begin:.0f} s, in {out}")
    return written


# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------

class Table:
    """One device at one corner, looked up by VGS or gm/ID at (L, VDS, VSB)."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise TableError(f"missing table {self.path}")
        try:
            with np.load(self.path, allow_pickle=False) as data:
                self.axes = {name: np.asarray(data[name], dtype=float) for name in AXES}
                self.values = {name: np.asarray(data[name], dtype=float) for name in QUANTITIES}
                self.meta = json.loads(str(data["meta"]))
        except (OSError, ValueError, KeyError, zipfile.BadZipFile, EOFError) as error:
            raise TableError(f"garbled table {self.path}: {error}") from error
        shape = tuple(len(self.axes[name]) for name in AXES)
        for name, values in self.values.items():
            if values.shape != shape or not np.all(np.isfinite(values)):
                raise TableError(f"garbled table {self.path}: {name} has shape {values.shape} "
                                 f"against axes {shape} or values that are not finite")
        for name in AXES:
            if np.any(np.diff(self.axes[name]) <= 0):
                raise TableError(f"garbled table {self.path}: axis {name} is not increasing")
        for key in ("device", "corner", "w_um", "avt_v_um"):
            if key not in self.meta:
                raise TableError(f"garbled table {self.path}: meta lacks {key}")
        self.device, self.corner = self.meta["device"], self.meta["corner"]
        self.w = float(self.meta["w_um"])
        self.avt = float(self.meta["avt_v_um"])
        self._interpolators = None

    # Current, gm and gds change by decades over the grid, so they are
    # interpolated as logarithms. Only quantities that stay positive over the
    # whole table are taken that way. L is not interpolated: the kit's models
    # are binned in L, and between two swept lengths the current was off by
    # up to 16% (doc/gmid_tables.rst).
    def _interpolator(self, name, length_index):
        from scipy.interpolate import RegularGridInterpolator

        if self._interpolators is None:
            self._interpolators = {}
        key = (name, length_index)
        if key not in self._interpolators:
            values = self.values[name][length_index]
            logarithmic = bool(np.all(values > 0))
            data = np.log(values) if logarithmic else values
            points = (self.axes["vsb"], self.axes["vds"], self.axes["vgs"])
            self._interpolators[key] = (RegularGridInterpolator(points, data), logarithmic)
        return self._interpolators[key]

    def _check(self, axis, value):
        low, high = self.axes[axis][0], self.axes[axis][-1]
        if math.isnan(value) or not (low - EDGE <= value <= high + EDGE):
            raise GridError(axis, value, self.path.name, low, high)
        return min(max(value, low), high)

    def _length(self, l):
        lengths = self.axes["l"]
        matches = np.flatnonzero(np.abs(lengths - l) <= 1e-6)
        if math.isnan(l) or len(matches) != 1:
            raise GridError("l", l, self.path.name, choices=lengths)
        return int(matches[0])

    def _at(self, name, length_index, vsb, vds, vgs):
        interpolator, logarithmic = self._interpolator(name, length_index)
        point = np.column_stack(np.broadcast_arrays(vsb, vds, vgs))
        result = interpolator(point)
        return np.exp(result) if logarithmic else result

    def point(self, l, vds, vsb=0.0, vgs=None, gm_id=None):
        """Every stored quantity per um of W, with vgs and gm_id, at one bias.

        Give either vgs or gm_id. gm/ID is found on the branch from strong
        inversion down, so a value the device never reaches at that bias
        raises GridError on the gm_id axis."""
        if (vgs is None) == (gm_id is None):
            raise ValueError("give exactly one of vgs and gm_id")
        length = self._length(l)
        vds = self._check("vds", vds)
        vsb = self._check("vsb", vsb)
        if vgs is None:
            vgs = self._solve_gm_id(gm_id, length, vds, vsb)
        vgs = self._check("vgs", vgs)
        result = {name: float(self._at(name, length, vsb, vds, vgs)[0]) for name in QUANTITIES}
        result["vgs"] = vgs
        result["gm_id"] = result["gm_w"] / result["id_w"]
        return result

    def current(self, l, vds, vsb, vgs):
        """ID per um of W alone, for the many lookups of an operating-point
        solve; the same checks as point()."""
        length = self._length(l)
        vds, vsb, vgs = self._check("vds", vds), self._check("vsb", vsb), self._check("vgs", vgs)
        return float(self._at("id_w", length, vsb, vds, vgs)[0])

    def _gm_id(self, length, vds, vsb, vgs):
        return (self._at("gm_w", length, vsb, vds, vgs)
                / self._at("id_w", length, vsb, vds, vgs))

    def _solve_gm_id(self, target, length, vds, vsb):
        from scipy.optimize import brentq

        grid = self.axes["vgs"]
        curve = self._gm_id(length, vds, vsb, grid)
        top, peak = curve[-1], int(np.argmax(curve))
        if math.isnan(target) or not (top - EDGE <= target <= curve[peak] + EDGE):
            raise GridError("gm_id", target, self.path.name, top, curve[peak])
        for index in range(len(grid) - 1, peak, -1):
            if curve[index - 1] >= target >= curve[index]:
                return brentq(lambda v: self._gm_id(length, vds, vsb, v)[0] - target,
                              grid[index - 1], grid[index], xtol=1e-7)
        return float(grid[peak])

    def sigma_vt(self, w, l, mult=1):
        """Threshold mismatch sigma (V) that the kit draws for W, L (um)."""
        return self.avt / math.sqrt(w * l * mult)


def load(device, corner, folder=TABLES):
    return Table(Path(folder) / f"{device}_{corner}.npz")

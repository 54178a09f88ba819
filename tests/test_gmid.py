# ==============================================================================
# test_gmid.py        gm/ID tables: grid edges, bad tables, second simulation
# ==============================================================================

import json
import re
from pathlib import Path

import numpy as np
import pytest

from recamp import gmid, kit

ROOT = Path(__file__).resolve().parent.parent
SMALL = ROOT / "tests/cases/gmid"
DEVICE = gmid.SMALL_DEVICE
STEP = 1e-3


@pytest.fixture(scope="module")
def table():
    return gmid.load(DEVICE, gmid.SMALL_CORNER, SMALL)


def operating_point(tmp_path, lines, corner="tt"):
    """Run an ngspice deck of one device on the fet models and return every
    printed 'name = value' in order."""
    settings = kit.corners()[corner]
    deck = (["* table check"] + kit.model_lines(settings, models=["global", "fet"])
            + [f".temp {settings['temp']}"] + lines + [".end"])
    output = kit.ngspice(tmp_path, "\n".join(deck) + "\n", kit.KIT_INIT + ["set num_threads=1"])
    return [float(x) for x in re.findall(r"^\S+\s*=\s*([-+0-9.eE]+)\s*$", output, re.M)]


# ------------------------------------------------------------------------------
# Committed table
# ------------------------------------------------------------------------------

def test_small_table_names_its_command(table):
    assert table.meta["generator"] == gmid.SMALL_COMMAND
    assert json.loads((SMALL / "index.json").read_text())["generator"] == gmid.SMALL_COMMAND
    assert tuple(table.axes["l"]) == gmid.SMALL_LENGTHS
    assert tuple(table.axes["vgs"]) == gmid.SMALL.vgs
    assert tuple(table.axes["vds"]) == gmid.SMALL.vds
    assert tuple(table.axes["vsb"]) == gmid.SMALL.vsb


def test_full_grid_reaches_the_operating_points():
    assert gmid.FULL.vgs[0] == 0 and gmid.FULL.vgs[-1] == 1.35 and len(gmid.FULL.vgs) == 55
    assert gmid.FULL.vds[0] == 0.01 and gmid.FULL.vds[-1] == 1.35
    assert gmid.FULL.vsb[0] == -0.3 and gmid.FULL.vsb[-1] == 1.35 and len(gmid.FULL.vsb) == 18
    assert np.all(np.diff(gmid.FULL.vds) > 0)
    assert max(np.diff(gmid.FULL.vds_fine)) < min(np.diff(gmid.FULL.vds_coarse))


# ------------------------------------------------------------------------------
# Grid edges
# ------------------------------------------------------------------------------

INSIDE = dict(l=1.0, vds=0.4, vsb=0.1, vgs=0.6)


@pytest.mark.parametrize("axis", ["vgs", "vds", "vsb"])
@pytest.mark.parametrize("edge", [0, -1])
def test_lookup_just_past_each_edge_fails(table, axis, edge):
    value = table.axes[axis][edge]
    outward = -STEP if edge == 0 else STEP
    request = dict(INSIDE, **{axis: value})
    table.point(**request)
    request[axis] = value + outward
    with pytest.raises(gmid.GridError, match=rf"^{axis} = .* lies outside the grid of "
                                             rf"{DEVICE}_tt.npz"):
        table.point(**request)


@pytest.mark.parametrize("length", [0.5 - STEP, 1.0 + STEP, 0.75])
def test_lookup_between_or_past_swept_lengths_fails(table, length):
    with pytest.raises(gmid.GridError, match=r"^l = .* is not a swept value"):
        table.point(**dict(INSIDE, l=length))


def test_gm_id_just_past_each_end_fails(table):
    curve = [table.point(**dict(INSIDE, vgs=v))["gm_id"] for v in table.axes["vgs"]]
    low, high = curve[-1], max(curve)
    bias = dict(l=1.0, vds=0.4, vsb=0.1)
    assert table.point(gm_id=low * 1.001, **bias)["vgs"] < table.axes["vgs"][-1]
    assert table.point(gm_id=high * 0.999, **bias)["gm_id"] == pytest.approx(high * 0.999)
    for target in (low * 0.99, high * 1.01, float("nan")):
        with pytest.raises(gmid.GridError, match=r"^gm_id = "):
            table.point(gm_id=target, **bias)


def test_gm_id_lookup_inverts_the_vgs_lookup(table):
    forward = table.point(l=0.5, vds=0.3, vsb=0.15, vgs=0.5625)
    back = table.point(l=0.5, vds=0.3, vsb=0.15, gm_id=forward["gm_id"])
    assert back["vgs"] == pytest.approx(0.5625, abs=1e-4)
    assert back["id_w"] == pytest.approx(forward["id_w"], rel=1e-3)


def test_lookup_takes_one_of_vgs_and_gm_id(table):
    with pytest.raises(ValueError):
        table.point(l=1.0, vds=0.4)
    with pytest.raises(ValueError):
        table.point(l=1.0, vds=0.4, vgs=0.6, gm_id=10)


# ------------------------------------------------------------------------------
# Missing and garbled tables
# ------------------------------------------------------------------------------

def small_arrays():
    with np.load(SMALL / f"{DEVICE}_tt.npz") as data:
        return {name: data[name] for name in data.files}


def test_missing_table_names_the_file(tmp_path):
    with pytest.raises(gmid.TableError, match=r"missing table .*nokit_tt\.npz"):
        gmid.load("nokit", "tt", tmp_path)


def test_table_of_garbage_bytes_names_the_file(tmp_path):
    path = tmp_path / f"{DEVICE}_tt.npz"
    path.write_bytes(b"this is not a table\n" * 10)
    with pytest.raises(gmid.TableError, match=rf"garbled table .*{path.name}"):
        gmid.Table(path)


def test_truncated_table_names_the_file(tmp_path):
    path = tmp_path / f"{DEVICE}_tt.npz"
    path.write_bytes((SMALL / f"{DEVICE}_tt.npz").read_bytes()[:20000])
    with pytest.raises(gmid.TableError, match=rf"garbled table .*{path.name}"):
        gmid.Table(path)


@pytest.mark.parametrize("damage", ["drop_gm", "nan_gds", "short_cgg", "drop_meta", "meta_key",
                                    "axis_order"])
def test_damaged_table_names_the_file(tmp_path, damage):
    arrays = small_arrays()
    if damage == "drop_gm":
        del arrays["gm_w"]
    elif damage == "nan_gds":
        arrays["gds_w"] = arrays["gds_w"].copy()
        arrays["gds_w"][1, 2, 3, 4] = np.nan
    elif damage == "short_cgg":
        arrays["cgg_w"] = arrays["cgg_w"][:, :, :, :-1]
    elif damage == "drop_meta":
        del arrays["meta"]
    elif damage == "meta_key":
        meta = json.loads(str(arrays["meta"]))
        del meta["avt_v_um"]
        arrays["meta"] = np.array(json.dumps(meta))
    else:
        arrays["vds"] = arrays["vds"][::-1]
    path = tmp_path / f"{DEVICE}_tt.npz"
    np.savez_compressed(path, **arrays)
    with pytest.raises(gmid.TableError, match=rf"garbled table .*{path.name}"):
        gmid.Table(path)


# ------------------------------------------------------------------------------
# Sweep output
# ------------------------------------------------------------------------------

def test_sweep_deck_stops_half_a_step_past_the_grid():
    corner = kit.corners()["tt"]
    deck = gmid.sweep_deck(gmid.DEVICES["sky130_fd_pr__pfet_01v8_lvt"], 0.5, corner, gmid.FULL)
    sweeps = re.findall(r"^dc vg (\S+) (\S+) (\S+) vd (\S+) (\S+) (\S+)$", deck, re.M)
    assert len(sweeps) == 2 * len(gmid.FULL.vsb)
    assert sweeps[0] == ("0", "-1.3625", "-0.025", "-0.01", "-0.205", "-0.01")
    assert sweeps[1] == ("0", "-1.3625", "-0.025", "-0.25", "-1.375", "-0.05")
    assert "alter vb dc = 1.35" in deck


def test_garbled_sweep_output_fails(tmp_path):
    device = gmid.DEVICES[DEVICE]
    path = tmp_path / "vsb00_fine.txt"
    path.write_text("v(g) v(d)\n0.1 0.2 x\n")
    with pytest.raises(gmid.TableError, match="garbled sweep output"):
        gmid.read_sweep(path, device)
    with pytest.raises(gmid.TableError, match="missing sweep output"):
        gmid.read_sweep(tmp_path / "none.txt", device)


def write_sweep(folder, rows_by_part):
    for part, rows in rows_by_part.items():
        np.savetxt(folder / f"vsb00_{part}.txt", rows, header="names", comments="")


def sweep_rows(vds, vgs_values, vb=0.0):
    return [[0.0, vgs, vds, vb] + [1e-6] * len(gmid.PROBES) for vgs in vgs_values]


def test_sweep_with_a_point_missing_fails(tmp_path):
    grid = gmid.Grid(vgs=(0.5, 0.525), vds_fine=(0.01,), vds_coarse=(0.25,), vsb=(0.0,))
    write_sweep(tmp_path, {"fine": sweep_rows(0.01, (0.5, 0.525)),
                           "coarse": sweep_rows(0.25, (0.5,))})
    with pytest.raises(gmid.TableError, match="points missing"):
        gmid.collect(tmp_path, gmid.DEVICES[DEVICE], grid)


def test_sweep_at_the_wrong_body_bias_fails(tmp_path):
    grid = gmid.Grid(vgs=(0.5, 0.525), vds_fine=(0.01,), vds_coarse=(0.25,), vsb=(0.0,))
    write_sweep(tmp_path, {"fine": sweep_rows(0.01, (0.5, 0.525), vb=-0.1),
                           "coarse": sweep_rows(0.25, (0.5, 0.525), vb=-0.1)})
    with pytest.raises(gmid.TableError, match="vsb is not 0 V"):
        gmid.collect(tmp_path, gmid.DEVICES[DEVICE], grid)
    write_sweep(tmp_path, {"fine": sweep_rows(0.01, (0.5, 0.525)),
                           "coarse": sweep_rows(0.25, (0.5, 0.525))})
    assert gmid.collect(tmp_path, gmid.DEVICES[DEVICE], grid)["id_w"].shape == (1, 2, 2)


# ------------------------------------------------------------------------------
# Kit mismatch
# ------------------------------------------------------------------------------

def test_kit_avt_of_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(gmid, "COMBINED", tmp_path / "nokit")
    with pytest.raises(gmid.TableError, match="missing kit file"):
        gmid.kit_avt(gmid.DEVICES[DEVICE])


def test_kit_avt_without_its_term_fails(tmp_path, monkeypatch):
    folder = tmp_path / "continuous"
    folder.mkdir()
    (folder / "models_fet.spice").write_text(
        f".subckt  {DEVICE}  d g s b  mult=1\n+ delvto = {{0}}\n.ends {DEVICE}\n")
    (folder / "models_global.spice").write_text(
        f"+ sw_mm_vth0_{DEVICE} = 5.0e-03 ; VT\n")
    monkeypatch.setattr(gmid, "COMBINED", tmp_path)
    with pytest.raises(gmid.TableError, match="mismatch term"):
        gmid.kit_avt(gmid.DEVICES[DEVICE])


def test_build_reads_the_kit_mismatch_before_it_sweeps(tmp_path, monkeypatch):
    monkeypatch.setattr(gmid, "COMBINED", tmp_path / "nokit")
    with pytest.raises(gmid.TableError, match="missing kit file"):
        gmid.build(tmp_path / "tables", jobs=1, small=True)
    assert not (tmp_path / "tables").exists()


def test_kit_avt_matches_a_mismatch_run(tmp_path, table):
    # 200 devices of 10/1 um at one bias, each with its own draw of the
    # kit's mismatch: the spread of ID over gm is the threshold's sigma.
    count, w, l = 200, 10, 1.0
    lines = ["vg g 0 0.6", "vd d 0 0.6"]
    for index in range(count):
        lines += [f"v{index} d d{index} 0",
                  f"x{index} d{index} g 0 0 {DEVICE} w={w} l={l} nf=1 mult=1"]
    lines += [".control", "op"]
    lines += [f"print i(v{index})" for index in range(count)]
    lines += [f"print @m.x0.m{DEVICE}[gm]", ".endc"]
    values = operating_point(tmp_path, [".param MC_MM_SWITCH=1"] + lines)
    assert len(values) == count + 1
    currents, gm = np.array(values[:count]), values[-1]
    sigma = np.std(currents, ddof=1) / gm
    assert sigma == pytest.approx(table.sigma_vt(w, l), rel=0.15)


# ------------------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------------------

def device_point(tmp_path, l, vgs, vds, vsb):
    probe = f"@m.xdut.m{DEVICE}"
    lines = [f"xdut d g 0 b {DEVICE} w=10 l={l} nf=1",
             f"vd d 0 {vds}", f"vg g 0 {vgs}", f"vb b 0 {-vsb}",
             ".control", "op", f"print {probe}[id]", f"print {probe}[gm]", ".endc"]
    values = operating_point(tmp_path, lines)
    assert len(values) == 2
    return abs(values[0]) / 10, values[1] / 10


# Listed miss: in weak inversion below about 3 kT/q of VDS the current still
# rises steeply with VDS, and a point midway between the 10 and 20 mV rows
# misses the operating point by 5.6%.
WEAK_LOW_VDS = pytest.param(dict(l=1.0, vgs=0.2125, vds=0.015, vsb=0.15),
                            id="weak_inversion_low_vds",
                            marks=pytest.mark.xfail(strict=True, reason="5.6% at VDS = 15 mV"))


@pytest.mark.parametrize("bias", [pytest.param(dict(l=1.0, vgs=0.6, vds=0.4, vsb=0.2),
                                               id="grid_point"),
                                  pytest.param(dict(l=0.5, vgs=0.6125, vds=0.33, vsb=0.15),
                                               id="between_grid_points"),
                                  WEAK_LOW_VDS])
def test_table_point_matches_an_operating_point(tmp_path, table, bias):
    current, gm = device_point(tmp_path, **bias)
    point = table.point(bias["l"], bias["vds"], bias["vsb"], vgs=bias["vgs"])
    assert point["id_w"] == pytest.approx(current, rel=0.02)
    assert point["gm_w"] == pytest.approx(gm, rel=0.02)


def test_table_capacitances_match_an_ac_run(tmp_path, table):
    # Gate and drain driven in turn at 1 MHz: the gate takes Cgg, the drain
    # Cdd, and each sees Cgd from the other.
    lines = [f"xdut d g 0 b {DEVICE} w=10 l=1 nf=1",
             "vd d 0 dc 0.4 ac 0", "vg g 0 dc 0.6 ac 1", "vb b 0 -0.2",
             ".control", "ac lin 1 1e6 1e6",
             "print imag(i(vg))/(2*pi*1e6)", "print imag(i(vd))/(2*pi*1e6)",
             "alter vg ac 0", "alter vd ac 1", "ac lin 1 1e6 1e6",
             "print imag(i(vd))/(2*pi*1e6)", ".endc"]
    values = operating_point(tmp_path, lines)
    assert len(values) == 3
    point = table.point(1.0, 0.4, 0.2, vgs=0.6)
    assert point["cgg_w"] * 10 == pytest.approx(-values[0], rel=0.02)
    assert point["cgd_w"] * 10 == pytest.approx(values[1], rel=0.02)
    assert point["cdd_w"] * 10 == pytest.approx(-values[2], rel=0.02)


# ------------------------------------------------------------------------------
# Sweep runs that cannot finish
# ------------------------------------------------------------------------------

def test_sweep_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    corner = kit.corners()["tt"]
    with pytest.raises(gmid.TableError, match="ngspice is not installed"):
        gmid.run_sweep(gmid.DEVICES[DEVICE], 1.0, corner, gmid.SMALL, tmp_path / "run")


def test_sweep_of_a_device_the_kit_lacks_fails(tmp_path):
    corner = kit.corners()["tt"]
    device = gmid.Device("nokit", 1, 10.0, (1.0,), "")
    with pytest.raises(gmid.TableError, match=r"sweep of nokit L=1.0 at tt: .*log in"):
        gmid.run_sweep(device, 1.0, corner, gmid.SMALL, tmp_path / "run")


# ------------------------------------------------------------------------------
# ngspice log
# ------------------------------------------------------------------------------

def test_gmin_fallback_is_not_fatal():
    log = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")
    assert kit.fatal_line(log) is None


@pytest.mark.parametrize("line", ["Warning: True gmin stepping failed",
                                  "Error: no such vector g5_loop",
                                  "doAnalyses: op failed"])
def test_failed_or_error_lines_are_fatal(line):
    log = "Warning: Dynamic gmin stepping failed\n" + line + "\n"
    assert kit.fatal_line(log) == line

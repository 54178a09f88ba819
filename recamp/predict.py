# ==============================================================================
# predict.py          Predictions of the sizer against ngspice
# ==============================================================================

import importlib
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from recamp import ROOT, design, equations
from recamp.kit import COMBINED

REPORT = ROOT / "design/coa/prediction.md"
RESULTS = ROOT / "build/predict"
GENERATOR = "python -m recamp predict"


class PredictError(RuntimeError):
    """A prediction or a simulated figure is missing or unreadable."""


# ------------------------------------------------------------------------------
# Tolerances
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Tolerance:
    kind: str              # "relative", "absolute" or "sign"
    bound: float
    unit: str
    reason: str


TOLERANCES = {
    "g": Tolerance("relative", 0.02, "", "the loop gain is what the design controls; rin "
                   "moves ten times faster than G near 0.92"),
    "g5_loop": Tolerance("relative", 0.02, "", "as G"),
    "g7_loop": Tolerance("relative", 0.02, "", "as G"),
    "one_minus_g": Tolerance("sign", 0, "", "a sign error is a latching stage"),
    "ratio_p": Tolerance("relative", 0.02, "", "I10/I9, the DC mirror ratio with the servo's "
                         "bias, sets G"),
    "ratio_n": Tolerance("relative", 0.02, "", "I13/I12, as ratio_p"),
    "gm5_gm6": Tolerance("relative", 0.02, "", "follower against diode, sets G"),
    "gm7_gm8": Tolerance("relative", 0.02, "", "as gm5_gm6"),
    "rin_dc": Tolerance("relative", 0.5, "ohm", "rin is (1 - G) over the followers' gm, so "
                        "the 2% of G is some 25% of rin at G = 0.92"),
    "rin_paper": Tolerance("relative", 0.5, "ohm", "equations (2) to (4) leave out the chain "
                           "and the gate-node load; compared with the same bound as rin_dc"),
    "rin_max": Tolerance("relative", 0.5, "ohm", "as rin_dc, with the mirror pole"),
    "iq": Tolerance("relative", 0.1, "uA", "branch currents from mirror ratios, each device "
                    "at the VDS of its reference"),
    "bias_p": Tolerance("absolute", 0.03, "V", "the bias moves 50 mV for a 10% change of G "
                        "at zero bias, so 30 mV is a 6% error there"),
    "bias_n": Tolerance("absolute", 0.03, "V", "as bias_p, through the resistor ratio"),
    "vos": Tolerance("absolute", 1.0, "mV", "the systematic offset budget is 1 mV"),
    "sigma": Tolerance("relative", 0.25, "mV", "a sample sigma of 50 runs is itself within "
                       "about 20% at two sigma"),
    "ai": Tolerance("absolute", 3.0, "dB", "equation (11) with the cascodes at L = 6 um "
                    "taken from the 3 um tables"),
    "gbw": Tolerance("relative", 0.3, "MHz", "equation (12) takes Cc alone at z and "
                     "ignores the poles near the crossover"),
    "pm": Tolerance("absolute", 10.0, "deg", "two non-dominant poles only"),
    "cmrr": Tolerance("absolute", 6.0, "dB", "equation (6) with the tail of equation (8), "
                      "no mismatch of the mirrors"),
    "rout": Tolerance("relative", 0.5, "Mohm", "equation (10) as printed, cascodes at "
                      "their tables' lengths"),
}

# The simulated figure that each prediction is compared with, by source
SIMULATED = {
    "g": ("gloop", "stage_loop"), "g5_loop": ("gloop", "g5_loop"),
    "g7_loop": ("gloop", "g7_loop"), "one_minus_g": ("gloop", "stage_loop"),
    "ratio_p": ("sizer", "ratio_p"), "ratio_n": ("sizer", "ratio_n"),
    "gm5_gm6": ("sizer", "gm5_gm6"), "gm7_gm8": ("sizer", "gm7_gm8"),
    "rin_dc": ("sizer", "rin_dc_ohm"), "rin_paper": ("sizer", "rin_dc_ohm"),
    "rin_max": ("sizer", "rin_max_ohm"), "iq": ("sizer", "iq_ua"),
    "bias_p": ("sizer", "bias_p_v"), "bias_n": ("sizer", "bias_n_v"),
    "vos": ("sizer", "vos_mv"), "ai": ("sizer", "ai_db"),
    "gbw": ("loop", "gbw_mhz"), "pm": ("loop", "pm_deg"),
    "cmrr": ("cmrr", "cmrr_db"), "rout": ("sizer", "rout_mohm"),
}


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

@dataclass
class Row:
    corner: str
    figure: str
    predicted: float
    simulated: float
    miss: float
    met: bool


def compare_one(corner, figure, predicted, simulated, tolerance):
    for name, value in (("predicted", predicted), ("simulated", simulated)):
        if value is None or not isinstance(value, (int, float)) or math.isnan(value):
            raise PredictError(f"no {name} value of {figure} at {corner}")
    if tolerance.kind == "relative":
        if simulated == 0:
            raise PredictError(f"simulated {figure} at {corner} is zero; no relative miss")
        miss = predicted / simulated - 1
        met = abs(miss) <= tolerance.bound
    elif tolerance.kind == "absolute":
        miss = predicted - simulated
        met = abs(miss) <= tolerance.bound
    elif tolerance.kind == "sign":
        miss = float((1 - predicted > 0) != (1 - simulated > 0))
        met = miss == 0
    else:
        raise PredictError(f"unknown tolerance kind {tolerance.kind} of {figure}")
    return Row(corner, figure, predicted, simulated, miss, met)


def compare(predicted, simulated, tolerances=TOLERANCES, sources=SIMULATED):
    """Rows for every figure at every corner of the predictions."""
    rows = []
    for corner, figures in predicted.items():
        if corner not in simulated:
            raise PredictError(f"no simulation at {corner}")
        for figure, value in figures.items():
            if figure not in tolerances:
                continue
            source, name = sources[figure]
            try:
                measured = simulated[corner][source][name]
            except KeyError as error:
                raise PredictError(f"no simulated {source}.{name} for {figure} at "
                                   f"{corner}") from error
            rows.append(compare_one(corner, figure, value, measured, tolerances[figure]))
    return rows


def worst(rows, figure):
    """The row of one figure with the largest miss, of either sign."""
    chosen = [row for row in rows if row.figure == figure]
    if not chosen:
        raise PredictError(f"no rows of {figure}")
    return max(chosen, key=lambda row: abs(row.miss))


# ------------------------------------------------------------------------------
# Predictions of the output stage and the quiescent current
# ------------------------------------------------------------------------------

def mim_density(corner):
    """Capacitance per um2 of cap_mim_m3_1 at the corner's cap section."""
    path = COMBINED / f"continuous/parameters_cap_{corner.get('cap', 'nom')}.spice"
    if not path.is_file():
        raise PredictError(f"missing kit file {path}")
    match = re.search(r"sw_cap_mim_ca\s*=\s*\{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}",
                      path.read_text())
    if not match:
        raise PredictError(f"sw_cap_mim_ca not found in {path}")
    return float(match.group(1)) + float(match.group(2))


def long_device(tables, corner, model, current, vds, length, width):
    """gm and gds of a device longer than the swept lengths, from the 3 um
    table at the same current density, gds scaled by 3 um / L."""
    fet = design.Fet(model, 3.0, width)
    vgs = fet.vgs_for(tables, corner, current, vds=vds)
    point = fet.at(tables, corner, vgs, vds)
    return point["gm_w"], point["gds_w"] * 3.0 / length


def cascoded_source(tables, corner, fet, vsg, cascode, vsg_bias):
    """Current of a source at gate drive vsg under a cascode whose gate sits
    vsg_bias below vdd: the source keeps vsg_bias - VSG(cascode) of VSD."""
    from scipy.optimize import brentq

    def excess(current):
        vsd = vsg_bias - cascode.vgs_for(tables, corner, current, vds=0.3)
        return fet.current(tables, corner, vsg, max(vsd, 0.01)) - current

    return brentq(excess, 1e-6, 3e-5, xtol=1e-10)


def output_currents(values, tables, corner):
    """Tail and output source currents of coa_gm from its bias: M18 sets the
    gates of M24, M30 and M31, M19 the gates of the cascodes M25, M32 and
    M33, which leave the sources only the difference of two VSG."""
    ibg = design.IBIAS
    vsg18 = design.Fet("pfet", 1.0, 10.0, finger=5).vgs_for(tables, corner, ibg)
    # M19 (1/2 um) has no table of its width bin; the 10 um table stands in
    vsg19 = design.Fet("pfet", 2.0, 1.0).vgs_for(tables, corner, 0.5 * ibg)
    tail = cascoded_source(tables, corner, design.Fet("pfet", 1.0, 10 * values["tail"]), vsg18,
                           design.Fet("pfet", 0.5, 40.0), vsg19)
    source = cascoded_source(tables, corner, design.Fet("pfet", 1.0, 10 * values["source"]),
                             vsg18, design.Fet("pfet", 0.5, 60.0), vsg19)
    return tail, source


def output_stage(values, tables, corner_name, stage_figures):
    corner = tables.corners[corner_name]
    tail, source = output_currents(values, tables, corner_name)
    k = values["k_out"] / values["k_in"]

    # The output sources fix the current of M22 at source / K, and the pair
    # takes the rest of the tail on M23, so the two gm differ where the tail
    # and the sources do not track; the pair then acts as their series value.
    half = min(source / k, 0.95 * tail)
    pair = design.Fet("pfet", 0.5, 10 * values["pair"])
    load = design.Fet("nfet", 1.0, 5 * values["k_in"], finger=5)
    vcm = design.Fet("nfet", 1.0, 7.0).vgs_for(tables, corner_name, 0.5 * design.IBIAS)
    vgs26 = load.vgs_for(tables, corner_name, half)
    vsg22 = pair.vgs_for(tables, corner_name, half, vds=0.3)
    vsd22 = vcm + vsg22 - vgs26
    vsg22 = pair.vgs_for(tables, corner_name, half, vds=vsd22)
    m22 = pair.at(tables, corner_name, vsg22, vsd22)
    vsg23 = pair.vgs_for(tables, corner_name, tail - half, vds=vsd22)
    m23 = pair.at(tables, corner_name, vsg23, vsd22)
    gm_pair = 2 * m22["gm_w"] * m23["gm_w"] / (m22["gm_w"] + m23["gm_w"])
    m26 = load.at(tables, corner_name, vgs26, vgs26)
    m27 = design.Fet("nfet", 1.0, 5 * values["k_out"], finger=5).at(tables, corner_name, vgs26,
                                                                    vgs26)

    # transimpedance node: M11 and M14 at the stage current, cascodes at L = 6 um
    stage_current = stage_figures["currents"]["I9"]
    m11 = design.Fet("pfet", values["l_pm"], values["w_pm"] * values["mirror_p"],
                     finger=values["w_pm"])
    m14 = design.Fet("nfet", values["l_nm"], values["w_nm"] * values["mirror_n"],
                     finger=values["w_nm"])
    vsd_mirror = 0.2
    g11 = m11.at(tables, corner_name, m11.vgs_for(tables, corner_name, stage_current,
                                                  vds=vsd_mirror), vsd_mirror)["gds_w"]
    g14 = m14.at(tables, corner_name, m14.vgs_for(tables, corner_name, stage_current,
                                                  vds=vsd_mirror), vsd_mirror)["gds_w"]
    gm15, gds15 = long_device(tables, corner_name, "pfet", stage_current, 0.4, 6.0, 120.0)
    gm16, gds16 = long_device(tables, corner_name, "nfet", stage_current, 0.4, 6.0, 60.0)
    ai = equations.current_gain_dc(k, gm_pair, gm15, gds15, g11, gm16, gds16, g14)

    cc = mim_density(corner) * values["cc_side"] ** 2
    gbw = equations.gain_bandwidth(k, gm_pair, cc)

    # non-dominant poles: the output mirror's gate node and the input stage's
    # mirror node d5
    mirror_pole = m26["gm_w"] / (2 * math.pi * (m26["cgg_w"] + m27["cgg_w"]))
    d5_pole = stage_figures["gm9"] / (2 * math.pi * stage_figures["cd5"])
    pm = 90 - math.degrees(math.atan(gbw / mirror_pole) + math.atan(gbw / d5_pole))

    # tail of equation (8): M24 at L = 1 um, cascode M25 at L = 0.5 um
    m24 = design.Fet("pfet", 1.0, 10 * values["tail"])
    m25 = design.Fet("pfet", 0.5, 40.0)
    vsg24 = m24.vgs_for(tables, corner_name, tail, vds=0.2)
    g24 = m24.at(tables, corner_name, vsg24, 0.2)["gds_w"]
    vsg25 = m25.vgs_for(tables, corner_name, tail, vds=0.3)
    p25 = m25.at(tables, corner_name, vsg25, 0.3)
    rout_tail = equations.rout_cascode_tail(p25["gm_w"], g24, p25["gds_w"])
    cmrr = equations.cmrr(m22["gm_w"], rout_tail)

    # output at outp: cascodes M32 and M35 over M30 and M29
    m30 = design.Fet("pfet", 1.0, 10 * values["source"])
    m32 = design.Fet("pfet", 0.5, 60.0)
    m29 = design.Fet("nfet", 1.0, 5 * values["k_out"], finger=5)
    m34 = design.Fet("nfet", 0.5, 20.0)
    parts = []
    for fet, vds in ((m34, 0.3), (m29, 0.2), (m32, 0.3), (m30, 0.2)):
        vgs = fet.vgs_for(tables, corner_name, source, vds=vds)
        parts.append(fet.at(tables, corner_name, vgs, vds))
    rout = equations.rout_output(parts[0]["gm_w"], parts[0]["gds_w"], parts[1]["gds_w"],
                                 parts[2]["gm_w"], parts[2]["gds_w"], parts[3]["gds_w"])
    return {"ai": 20 * math.log10(ai), "gbw": gbw / 1e6, "pm": pm,
            "cmrr": 20 * math.log10(cmrr), "rout": rout / 1e6, "tail": tail, "source": source}


def quiescent_current(values, stage_figures, tail, source):
    """Supply current: every branch from vdd, from the mirror ratios."""
    i = stage_figures["currents"]
    unit = design.IBIAS
    nb = unit / (10 / 4)                       # per W/L of an nb sink
    bias = unit * (1 + 1 + 0.5 + 0.5)          # MB1, MB2, MB5, MB9
    bias += nb * 5 / 4                         # MB7 through MB8
    reference = 2 * unit                       # MRA1 through MRA3, MRB1
    stage = (unit * values["w_m1"] / 20 + i["I9"] + i["I10"] + i["I9"] + i["IS1"]
             + unit * values["w_ms3"] / 10)
    servo = nb * (0.5 / 4) * 2 + unit * (1 / 4) / (20 / 4)   # hold loops
    servo += nb * (0.5 / 4) * 1.5                              # integrator
    servo += nb * (1.5 / 4) * 2 * 1.5                          # well driver
    buffer = nb * 10 / 4 + unit * 15 * 4 / 4 / 5 + nb * 10 / 4 + unit * 20 * 6 / 4 / 5
    output = unit * (1 + 0.5 + 0.5 + 0.5) + tail + 2 * source
    return (bias + reference + stage + servo + buffer + output) * 1e6


def predictions(document, tables):
    """Every predicted figure at every corner."""
    values = document["values"]
    result = {}
    for corner, figures in document["corners"].items():
        out = output_stage(values, tables, corner, figures)
        result[corner] = {
            "g": figures["g"], "g5_loop": figures["g5_loop"], "g7_loop": figures["g7_loop"],
            "one_minus_g": figures["g"],
            "ratio_p": figures["ratio_p"], "ratio_n": figures["ratio_n"],
            "gm5_gm6": figures["gm5_gm6"], "gm7_gm8": figures["gm7_gm8"],
            "rin_dc": figures["rin_dc"], "rin_paper": figures["rin_paper"],
            "rin_max": figures["rin_max"],
            "iq": quiescent_current(values, figures, out.pop("tail"), out.pop("source")),
            "bias_p": figures["bias_p"], "bias_n": figures["bias_n"],
            "vos": figures["offset"] * 1e3, **out,
        }
    return result


# ------------------------------------------------------------------------------
# Simulation of the generated netlist
# ------------------------------------------------------------------------------

def tool(name):
    """A module of tools/, where the bench scripts import each other by name."""
    folder = str(ROOT / "tools")
    if folder not in sys.path:
        sys.path.insert(0, folder)
    return importlib.import_module(name)


BENCHES = {"sizer": "benches/sizer.sp", "loop": "benches/loop.sp", "cmrr": "benches/cmrr.sp"}


def simulate_corner(corner, folder, netlists=None):
    simulate = tool("simulate")
    loopgain = tool("loopgain")
    netlists = [str(path) for path in (netlists or [design.NETLISTS["coa_gm"],
                                                    design.NETLISTS["coa"]])]
    result = {}
    for name, deck in BENCHES.items():
        result[name] = simulate.run(str(ROOT / deck), corner, netlists,
                                    folder=Path(folder) / corner / name)
    result["gloop"] = loopgain.measure(corner, [Path(path) for path in netlists],
                                       folder=Path(folder) / corner / "gloop")
    return corner, result


def simulations(names, folder=RESULTS, jobs=2):
    with ThreadPoolExecutor(jobs) as pool:
        return dict(pool.map(lambda corner: simulate_corner(corner, folder), names))


# ------------------------------------------------------------------------------
# Offset sigma against mismatch samples
# ------------------------------------------------------------------------------

SAMPLES = ROOT / "build/signoff/coa/spec/zin"


def sample_sigma(folder=SAMPLES, corner="tt", least=50):
    """Sample sigma (mV) of vos_mv over the mismatch runs of one corner."""
    folder = Path(folder)
    runs = sorted(folder.glob(f"{corner}_sample_*"))
    figure = tool("simulate").FIGURE
    values = []
    for run in runs:
        log = run / "run.log"
        lines = log.read_text().splitlines() if log.is_file() else []
        found = [match.group(2) for match in map(figure.match, lines)
                 if match and match.group(1) == "vos_mv"]
        if not found:
            raise PredictError(f"no vos_mv in {log}")
        values.append(float(found[0]))
    if len(values) < least:
        raise PredictError(f"{len(values)} mismatch runs of {corner} in {folder}, "
                           f"at least {least} needed")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)), len(values)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

FIGURE_NAMES = {
    "g": "G, stage loop gain (100 kHz)", "g5_loop": "loop gain at g5",
    "g7_loop": "loop gain at g7",
    "one_minus_g": "sign of 1 - G", "ratio_p": "I10/I9", "ratio_n": "I13/I12",
    "gm5_gm6": "gm5/gm6", "gm7_gm8": "gm7/gm8", "rin_dc": "rin at 1 Hz, two-node model",
    "rin_paper": "rin at 1 Hz, equations (2) to (4)",
    "rin_max": "largest magnitude of Zin to 1 MHz",
    "iq": "quiescent current", "bias_p": "forward bias of wp", "bias_n": "forward bias of wn",
    "vos": "systematic offset", "sigma": "offset sigma", "ai": "current gain, equation (11)",
    "gbw": "gain-bandwidth, equation (12)", "pm": "phase margin",
    "cmrr": "CMRR, equations (6) and (8)",
    "rout": "output resistance, equation (10)",
}


def number(value):
    if value == 0 or 0.01 <= abs(value) < 1e5:
        return f"{value:.4g}"
    return f"{value:.3e}"


def bound_text(tolerance):
    return {"relative": f"{tolerance.bound * 100:g}%",
            "absolute": f"{tolerance.bound:g} {tolerance.unit}", "sign": "same"}[tolerance.kind]


def miss_text(row, tolerance):
    if tolerance.kind == "relative":
        return f"{row.miss * 100:+.1f}%"
    if tolerance.kind == "absolute":
        return f"{row.miss:+.3g}"
    return "same" if row.met else "differs"


def report(rows, sigma_row, run, tolerances=TOLERANCES):
    lines = ["<!-- Generated by " + GENERATOR + " from the sizing of python -m recamp size; "
             "do not edit. -->", "", "# Predictions of the sizer against ngspice", "",
             f"Predictions of the sizer for the generated netlist design/coa/coa.spice, each "
             f"beside ngspice on that netlist at the same corner ({run}). A cell gives the "
             f"prediction, the simulation and the miss; a miss past its bound is marked "
             f"with an asterisk.", ""]
    names = list(dict.fromkeys(row.corner for row in rows))
    lines += ["| Figure | Unit | Bound | " + " | ".join(names) + " |",
              "|---|---|---|" + "---|" * len(names)]
    for figure in dict.fromkeys(row.figure for row in rows):
        tolerance = tolerances[figure]
        cells = []
        for corner in names:
            row = next(r for r in rows if r.figure == figure and r.corner == corner)
            mark = "" if row.met else " *"
            cells.append(f"{number(row.predicted)} / {number(row.simulated)} / "
                         f"{miss_text(row, tolerance)}{mark}")
        lines.append(f"| {FIGURE_NAMES[figure]} | {tolerance.unit} | {bound_text(tolerance)} | "
                     + " | ".join(cells) + " |")
    lines += ["", f"The offset sigma is predicted from the sensitivity of the stage model's "
              f"offset to the threshold of each device and the kit's A_VT, with the "
              f"return-node buffer's pair added one to one. It is compared at "
              f"{sigma_row.corner} with the sample sigma of {sigma_row.simulated_count} "
              f"mismatch runs of the zin bench in the sign-off run on the extracted netlist: "
              f"{sigma_row.predicted:.3f} mV predicted, {sigma_row.simulated:.3f} mV "
              f"sampled, a miss of {sigma_row.miss * 100:+.1f}% against "
              f"{tolerances['sigma'].bound * 100:g}%.", ""]
    misses = [row for row in rows if not row.met]
    if not sigma_row.met:
        misses.append(sigma_row)
    lines += ["## Largest miss of each figure", "",
              "The corner of the largest miss of each figure is listed below.", "",
              "| Figure | Corner | Predicted | Simulated | Miss |", "|---|---|---|---|---|"]
    for figure in dict.fromkeys(row.figure for row in rows):
        row = worst(rows, figure)
        lines.append(f"| {FIGURE_NAMES[figure]} | {row.corner} | {number(row.predicted)} | "
                     f"{number(row.simulated)} | {miss_text(row, tolerances[figure])} |")
    lines += ["", "## Misses", ""]
    if misses:
        lines += [f"- {FIGURE_NAMES[row.figure]} at {row.corner}: {number(row.predicted)} "
                  f"predicted, {number(row.simulated)} simulated "
                  f"({miss_text(row, tolerances[row.figure])})" for row in misses]
    else:
        lines.append("None.")
    lines += ["", "## Bounds", "",
              "The bound of each figure and its reason are listed below.", "",
              "| Figure | Bound | Reason |", "|---|---|---|"]
    for figure, tolerance in tolerances.items():
        lines.append(f"| {FIGURE_NAMES[figure]} | {bound_text(tolerance)} | {tolerance.reason} |")
    return "\n".join(lines) + "\n", misses


@dataclass
class SigmaRow(Row):
    simulated_count: int = 0


def run_predict(sizing=design.SIZING, out=REPORT, samples=SAMPLES, jobs=2, run="", log=print,
                tables_folder=None):
    document = design.read_json(sizing)
    tables = design.Tables(tables_folder or design.gmid.TABLES)
    predicted = predictions(document, tables)
    simulated = simulations(list(predicted), jobs=jobs)
    rows = compare(predicted, simulated)
    sigma, count = sample_sigma(samples)
    base = compare_one("tt", "sigma", document["corners"]["tt"]["sigma"] * 1e3, sigma,
                       TOLERANCES["sigma"])
    sigma_row = SigmaRow(**vars(base), simulated_count=count)
    text, misses = report(rows, sigma_row, run or "python -m recamp predict")
    Path(out).write_text(text)
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / "results.json").write_text(json.dumps(
        {"predicted": predicted, "simulated": simulated}, indent=1) + "\n")
    for row in misses:
        log(f"miss: {FIGURE_NAMES[row.figure]} at {row.corner}: {number(row.predicted)} "
            f"predicted, {number(row.simulated)} simulated")
    log(f"predict: {len(rows) + 1} comparisons, {len(misses)} misses, report {out}")
    return rows, sigma_row, misses


# ------------------------------------------------------------------------------
# Tables of the sizing report
# ------------------------------------------------------------------------------

def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def report_tables(document, results, run):
    """The loop-gain and offset tables of doc/coa_sizing.rst."""
    head = (f".. Generated by python -m recamp report from build/sizing/coa.json and "
            f"build/predict/results.json of {run}; do not edit.\n\n")
    rows = []
    for corner, f in document["corners"].items():
        try:
            loop = results["simulated"][corner]["gloop"]
        except KeyError as error:
            raise PredictError(f"no loop-break results at {corner}") from error
        rows.append([corner, f"{f['g']:.3f}", f"{loop['stage_loop']:.3f}",
                     f"{(f['g'] / loop['stage_loop'] - 1) * 100:+.1f}%",
                     f"{f['g5_loop']:.3f} / {loop['g5_loop']:.3f}",
                     f"{f['g7_loop']:.3f} / {loop['g7_loop']:.3f}",
                     f"{f['g_zero_bias']:.3f}", f"{f['g_fault']:.3f}"])
    gain = head + rst_table(["Corner", "G, sizer", "G, loop break", "Miss",
                             "g5 half, sizer / break", "g7 half, sizer / break", "G0",
                             "G0 x2.5"], rows)
    groups = list(design.OFFSET_GROUPS)
    rows = []
    for corner, f in document["corners"].items():
        try:
            simulated = results["simulated"][corner]["sizer"]["vos_mv"]
        except KeyError as error:
            raise PredictError(f"no simulated offset at {corner}") from error
        rows.append([corner] + [f"{f['sigma_groups'][group] * 1e3:.2f}" for group in groups]
                    + [f"{f['sigma'] * 1e3:.2f}", f"{f['offset'] * 1e3:+.2f}",
                       f"{simulated:+.2f}"])
    offset = head + rst_table(["Corner"] + [f"{group} (mV)" for group in groups]
                              + ["Sigma (mV)", "Systematic, sizer (mV)",
                                 "Systematic, schematic (mV)"], rows)
    return gain, offset


def run_report(sizing=design.SIZING, results=RESULTS / "results.json", run="",
               folder=ROOT / "doc"):
    document = design.read_json(sizing)
    path = Path(results)
    if not path.is_file():
        raise PredictError(f"missing {path}; run python -m recamp predict")
    gain, offset = report_tables(document, json.loads(path.read_text()),
                                 run or "python -m recamp predict")
    (Path(folder) / "coa_sizing_gain.rst").write_text(gain)
    (Path(folder) / "coa_sizing_offset.rst").write_text(offset)

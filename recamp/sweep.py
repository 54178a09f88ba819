# ==============================================================================
# sweep.py            Zero-bias loop gain over the M10 fault factor
# ==============================================================================

from concurrent.futures import ProcessPoolExecutor

from recamp import design, gmid
from recamp.kit import corners

# ------------------------------------------------------------------------------
# Factors and points
# ------------------------------------------------------------------------------

FACTORS = tuple(round(1.1 + 0.1 * step, 1) for step in range(20))

# Hot skewed points of the envelope (any process, 1.25 to 1.35 V, 0 to
# 85 C), with resistors and capacitors nominal as in tests/conftest.py
HOT_SKEWED = {
    "sf_1v25_85c": {"name": "sf_1v25_85c", "process": "sf", "vdd": 1.25, "temp": 85,
                    "table": "sf_hot"},
    "sf_1v35_85c": {"name": "sf_1v35_85c", "process": "sf", "vdd": 1.35, "temp": 85,
                    "table": "sf_hot"},
    "fs_1v25_85c": {"name": "fs_1v25_85c", "process": "fs", "vdd": 1.25, "temp": 85,
                    "table": "fs_hot"},
    "fs_1v35_85c": {"name": "fs_1v35_85c", "process": "fs", "vdd": 1.35, "temp": 85,
                    "table": "fs_hot"},
}

COMMAND = "python -m recamp fault-sweep"


def fingers(base, factor):
    """Fingers of M10 at a factor of the sized count, as the fault draws them."""
    return int(round(base * factor))


def drawable(base, factor):
    """M10 is split over two wells of its own, so the layout draws only an
    even count (recamp/placement.py); an odd count stops make size."""
    return fingers(base, factor) % 2 == 0


# ------------------------------------------------------------------------------
# Coupled loop gain at zero bias
# ------------------------------------------------------------------------------

def zero_bias_gain(values, tables, point, factor10):
    """G with both halves coupled and the wells at zero bias, or None where
    the stage model finds no operating point."""
    model = design.StageModel(values, tables, point, factor10)
    try:
        return design.loop_gain(model.solve(bias=0.0), model).stage
    except design.DesignError:
        return None


def point_gains(values, folder, point, factors):
    """G at one point for every factor; run in a worker of its own."""
    tables = design.Tables(folder, HOT_SKEWED)
    base = values["feedback_p"]
    return point, {factor: zero_bias_gain(values, tables, point, fingers(base, factor) / base)
                   for factor in factors}


def run_sweep(path=design.SIZING, tables_folder=gmid.TABLES, factors=FACTORS, points=None):
    """G of every factor at every point, {factor: {point: G}}."""
    values = design.read_json(path)["values"]
    count = values.get("feedback_p") if isinstance(values, dict) else None
    if not isinstance(count, int) or count < 1:
        raise design.DesignError(f"garbled sizing {path}: no finger count of M10")
    points = points or list(corners()) + list(HOT_SKEWED)
    with ProcessPoolExecutor(design.workers(len(points))) as pool:
        futures = [pool.submit(point_gains, values, tables_folder, point, factors)
                   for point in points]
        by_point = dict(future.result() for future in futures)
    return values["feedback_p"], {factor: {point: by_point[point][factor] for point in points}
                                  for factor in factors}


def peak(row):
    """Greatest G of one factor over the points, and its point."""
    solved = [(gain, point) for point, gain in row.items() if gain is not None]
    if not solved:
        return None, None
    return max(solved)


def highest(gains, count=3, allowed=None):
    """The count factors of highest peak G, highest first, of those allowed
    (every factor when None); ties go to the smaller factor."""
    ranked = [(peak(row)[0], factor) for factor, row in gains.items()
              if peak(row)[0] is not None and (allowed is None or allowed(factor))]
    ranked.sort(key=lambda item: (-item[0], item[1]))
    return [factor for _, factor in ranked[:count]]


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def text_table(base, gains):
    points = list(next(iter(gains.values())))
    rows = [f"{'factor':>6s}{'M10':>5s}" + "".join(f"{point:>12s}" for point in points)
            + f"{'peak':>8s}  at"]
    for factor, row in gains.items():
        cells = "".join(f"{gain:12.3f}" if gain is not None else f"{'none':>12s}"
                        for gain in row.values())
        top, where = peak(row)
        tail = f"{top:8.3f}  {where}" if top is not None else f"{'none':>8s}"
        mark = " " if drawable(base, factor) else "*"
        rows.append(f"{factor:6.1f}{fingers(base, factor):4d}{mark}{cells}{tail}")
    return "\n".join(rows)


def rst_table(base, gains, run):
    """The sweep as an rst list-table, headed by the run that made it."""
    points = list(next(iter(gains.values())))
    rule = ".. " + "=" * 76
    lines = [rule, f".. {'coa_m10_sweep.rst':<20s}Zero-bias loop gain over the M10 factor", rule,
             "", f".. Generated by {COMMAND} from {run}; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Factor", "     - M10 fingers"]
    lines += [f"     - {point}" for point in points] + ["     - Peak"]
    for factor, row in gains.items():
        lines.append(f"   * - {factor:.1f}")
        odd = "" if drawable(base, factor) else " (odd, not drawn)"
        lines.append(f"     - {fingers(base, factor)}{odd}")
        lines += [f"     - {gain:.3f}" if gain is not None else "     - none"
                  for gain in row.values()]
        top, _ = peak(row)
        lines.append(f"     - {top:.3f}" if top is not None else "     - none")
    return "\n".join(lines) + "\n"

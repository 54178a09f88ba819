# ==============================================================================
# test_servo_sweep.py  Figures of the loop-broken servo sweep
# ==============================================================================

import pytest

import servo_sweep
import simulate
from conftest import ROOT
from servo_sweep import SweepError

BENCH = ROOT / "benches/servo_sweep.sp"


def write(path, rows):
    """A wrdata file: the drive before each of the four vectors."""
    lines = []
    for drive, *values in rows:
        lines.append("  ".join(f"{drive:.6e} {value:.6e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def sweep(folder, current, wp=None, wn=None, iq=None, points=26):
    """The file of a sweep of the drive u from 0 to 1, from functions of u."""
    drives = [k / (points - 1) for k in range(points)]
    wp = wp or (lambda u: 0.3 * u)
    wn = wn or (lambda u: 0.2 * u)
    iq = iq or (lambda u: 20 + 10 * u)
    write(folder / servo_sweep.FILE, [(u, iq(u), current(u), wp(u), wn(u)) for u in drives])
    return folder


def edited(folder, change):
    """A sweep of one rest point whose file lines pass through change first."""
    sweep(folder, lambda u: 0.5 - u)
    path = folder / servo_sweep.FILE
    lines = path.read_text().splitlines()
    change(lines)
    path.write_text("\n".join(lines) + "\n")
    return folder


def word(row, column, text):
    """A change that puts text in one column of one row."""
    def change(lines):
        words = lines[row].split()
        words[column] = text
        lines[row] = " ".join(words)
    return change


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_one_crossing(tmp_path):
    figures = servo_sweep.measure(sweep(tmp_path, lambda u: 0.5 - u))
    assert figures["crossings"] == 1


def test_two_crossings(tmp_path):
    figures = servo_sweep.measure(sweep(tmp_path, lambda u: (u - 0.3) * (0.7 - u)))
    assert figures["crossings"] == 2


def test_no_crossing(tmp_path):
    figures = servo_sweep.measure(sweep(tmp_path, lambda u: 1 + u))
    assert figures["crossings"] == 0


def test_touch_of_zero_is_no_crossing():
    assert servo_sweep.crossings([2, 1, 0, 1, 2]) == 0
    assert servo_sweep.crossings([2, 1, 0, -1, -2]) == 1


# ------------------------------------------------------------------------------
# Greatest forward bias and current, in both orders
# ------------------------------------------------------------------------------

def test_largest_bias_from_either_well(tmp_path):
    one = servo_sweep.measure(sweep(tmp_path, lambda u: 0.5 - u, wp=lambda u: 0.29 * u,
                                    wn=lambda u: 0.31 * u))
    assert one["fb_max_v"] == pytest.approx(0.31)
    two = servo_sweep.measure(sweep(tmp_path, lambda u: 0.5 - u, wp=lambda u: 0.31 * u,
                                    wn=lambda u: 0.29 * u))
    assert two["fb_max_v"] == pytest.approx(0.31)


def test_largest_current_inside_or_at_the_end(tmp_path):
    peak = servo_sweep.measure(sweep(tmp_path, lambda u: 0.5 - u,
                                     iq=lambda u: 20 + (7.5 if 0.38 < u < 0.42 else 0)))
    assert peak["iq_max_ua"] == pytest.approx(27.5)
    rising = servo_sweep.measure(sweep(tmp_path, lambda u: 0.5 - u, iq=lambda u: 20 + 5 * u))
    assert rising["iq_max_ua"] == pytest.approx(25.0)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    sweep(tmp_path, lambda u: 0.5 - u)
    (tmp_path / servo_sweep.FILE).unlink()
    with pytest.raises(SweepError, match="no sweep file"):
        servo_sweep.measure(tmp_path)
    assert servo_sweep.main([str(tmp_path)]) == 1


def test_garbled_number_fails(tmp_path):
    with pytest.raises(SweepError, match="unreadable"):
        servo_sweep.measure(edited(tmp_path, word(2, 3, "1.0e-0x")))


def test_missing_column_fails(tmp_path):
    def drop_last(lines):
        lines[3] = " ".join(lines[3].split()[:-1])
    with pytest.raises(SweepError, match="columns"):
        servo_sweep.measure(edited(tmp_path, drop_last))


def test_short_sweep_fails(tmp_path):
    sweep(tmp_path, lambda u: 0.5 - u, points=5)
    with pytest.raises(SweepError, match="fewer than"):
        servo_sweep.measure(tmp_path)


def test_falling_drive_fails(tmp_path):
    def swap(lines):
        lines[4], lines[5] = lines[5], lines[4]
    with pytest.raises(SweepError, match="does not rise"):
        servo_sweep.measure(edited(tmp_path, swap))


def test_vectors_of_other_drives_fail(tmp_path):
    with pytest.raises(SweepError, match="disagree"):
        servo_sweep.measure(edited(tmp_path, word(2, 6, "5.000000e-01")))


def test_not_a_number_fails(tmp_path):
    with pytest.raises(SweepError, match="not finite"):
        servo_sweep.measure(edited(tmp_path, word(2, 3, "nan")))


# ------------------------------------------------------------------------------
# The bench on cells of known answer
# ------------------------------------------------------------------------------

def run_ideal(name, tmp_path):
    cell = ROOT / f"tests/cases/ideal_servo_{name}.spice"
    return simulate.run(str(BENCH), "tt", [str(cell)], folder=tmp_path / name,
                        models=False, post=servo_sweep.measure)


def test_bench_on_one_rest_point(tmp_path):
    figures = run_ideal("one", tmp_path)
    assert figures["crossings"] == 1
    assert figures["fb_max_v"] == pytest.approx(0.3, abs=1e-6)
    assert figures["iq_max_ua"] == pytest.approx(34.0, abs=1e-3)
    # the integrator pushes the drive up from its low end: the sense of int_na
    first = servo_sweep.read(tmp_path / "one" / servo_sweep.FILE)[0]
    assert first[2] == pytest.approx(50.0, rel=1e-3)


def test_bench_on_two_rest_points(tmp_path):
    assert run_ideal("two", tmp_path)["crossings"] == 2

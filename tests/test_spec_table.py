# ==============================================================================
# test_spec_table.py  Corner table of sign-off figures
# ==============================================================================

import pytest

from conftest import ROOT
import spec_table

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def full(row, unit, values):
    return "".join(f"{row},{corner},{value},{unit},layout\n"
                   for corner, value in zip(spec_table.CORNERS, values))


def test_table_keeps_corner_order(tmp_path):
    values = [7, 6, 5, 4, 3, 2, 1]
    text = HEADER + "".join(reversed(full("iq", "uA", values).splitlines(True)))
    body = spec_table.corner_table(spec_table.read_values(write(tmp_path, text)), ["iq"])
    cells = [line.strip("- ").strip() for line in body.splitlines()[-7:]]
    assert cells == ["7", "6", "5", "4", "3", "2", "1"]


def test_missing_corner_fails(tmp_path):
    text = HEADER + full("iq", "uA", range(7)).split("\n", 1)[1]
    with pytest.raises(spec_table.TableError, match="no figure at tt"):
        spec_table.corner_table(spec_table.read_values(write(tmp_path, text)), ["iq"])


def test_missing_row_fails(tmp_path):
    table = spec_table.read_values(write(tmp_path, HEADER + full("iq", "uA", range(7))))
    with pytest.raises(spec_table.TableError, match="pm has no figures"):
        spec_table.corner_table(table, ["pm"])


def test_garbled_value_fails(tmp_path):
    with pytest.raises(spec_table.TableError, match="not a number"):
        spec_table.read_values(write(tmp_path, HEADER + "iq,tt,lots,uA,layout\n"))


def test_wrong_header_fails(tmp_path):
    with pytest.raises(spec_table.TableError, match="header"):
        spec_table.read_values(write(tmp_path, "a,b\n1,2\n"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(spec_table.TableError, match="missing file"):
        spec_table.read_values(tmp_path / "none.csv")


def beside(tmp_path, now, earlier, row):
    before = tmp_path / "before.csv"
    before.write_text(HEADER + earlier)
    return spec_table.corner_table(spec_table.read_values(write(tmp_path, HEADER + now)), [row],
                                   spec_table.read_values(before))


def test_table_shows_earlier_run(tmp_path):
    body = beside(tmp_path, full("iq", "uA", [1, 2, 3, 4, 5, 6, 7]), full("iq", "uA", [9] * 7), "iq")
    assert "     - 9 / 1" in body and "     - 9 / 7" in body


def test_table_marks_new_row(tmp_path):
    body = beside(tmp_path, full("servo", "V", [1, 2, 3, 4, 5, 6, 7]), full("iq", "uA", [9] * 7),
                  "servo")
    assert "     - new / 1" in body


def test_garbled_earlier_run_fails(tmp_path):
    now = write(tmp_path, HEADER + full("iq", "uA", [1, 2, 3, 4, 5, 6, 7]))
    earlier = tmp_path / "before.csv"
    earlier.write_text("garbled\n")
    assert spec_table.main([str(now), "--rows", "iq", "--run", "r",
                            "--before", str(earlier), "--before-run", "b"]) == 1


def test_two_figures_at_a_corner_keep_their_order(tmp_path):
    text = HEADER + full("servo", "V", [1, 2, 3, 4, 5, 6, 7]) + "servo,tt,0.5,V,layout\n"
    body = spec_table.corner_table(spec_table.read_values(write(tmp_path, text)), ["servo"])
    assert "     - 1, 0.5" in body
    text = HEADER + "servo,tt,0.5,V,layout\n" + full("servo", "V", [1, 2, 3, 4, 5, 6, 7])
    body = spec_table.corner_table(spec_table.read_values(write(tmp_path, text)), ["servo"])
    assert "     - 0.5, 1" in body


# ------------------------------------------------------------------------------
# Rows over mismatch samples
# ------------------------------------------------------------------------------

SAMPLES = ("rin_max_mc_corners,sf_cold sample 1,900,ohm,layout\n"
           "rin_max_mc_corners,sf_cold sample 2,1200,ohm,layout\n"
           "rin_max_mc_corners,ss_cold sample 1,700,ohm,layout\n")


@pytest.mark.parametrize("order", [1, -1])
def test_sample_rows_give_least_and_greatest(tmp_path, order):
    text = HEADER + "".join(SAMPLES.splitlines(True)[::order])
    body = spec_table.sample_table(spec_table.read_values(write(tmp_path, text)),
                                   ["rin_max_mc_corners"])
    cells = [line.strip("*- ").strip() for line in body.splitlines()[9:]]
    assert cells[:6] == ["rin_max_mc_corners", "ss_cold", "ohm", "1", "700", "700"]
    assert cells[6:] == ["rin_max_mc_corners", "sf_cold", "ohm", "2", "900", "1200"]


def test_sample_rows_beside_an_earlier_run(tmp_path):
    before = tmp_path / "before.csv"
    before.write_text(HEADER + "rin_max_mc_corners,sf_cold sample 1,1277,ohm,layout\n")
    table = spec_table.read_values(write(tmp_path, HEADER + SAMPLES))
    body = spec_table.sample_table(table, ["rin_max_mc_corners"], spec_table.read_values(before))
    assert "     - 1277 / 1200" in body and "     - new / 700" in body


def test_missing_sample_row_fails(tmp_path):
    table = spec_table.read_values(write(tmp_path, HEADER + SAMPLES))
    with pytest.raises(spec_table.TableError, match="iq_mc has no figures"):
        spec_table.sample_table(table, ["iq_mc"])

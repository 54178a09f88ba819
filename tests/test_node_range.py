# ==============================================================================
# test_node_range.py  Nodes of an operating point outside the rails
# ==============================================================================

import pytest

import node_range
import simulate
from conftest import ROOT
from node_range import NodeError


def nodes(folder, text):
    (folder / node_range.FILE).write_text(text)
    return folder


def figure(folder):
    worst, where = node_range.excursion(node_range.read(folder / node_range.FILE))
    return worst, where


def test_every_node_inside(tmp_path):
    nodes(tmp_path, "vdd = 1.3\nxdut.g5 = 0.9\nxdut.wa = 0.0\nvdd#branch = -5e-05\n")
    assert figure(tmp_path) == (0.0, None)


def test_above_vdd_and_below_ground_in_both_orders(tmp_path):
    nodes(tmp_path, "vdd = 1.3\nxdut.wb = 1.5\nxdut.wa = -0.3\n")
    assert figure(tmp_path) == (pytest.approx(0.3), "xdut.wa")
    nodes(tmp_path, "vdd = 1.3\nxdut.wa = -0.2\nxdut.wb = 1.6\n")
    assert figure(tmp_path) == (pytest.approx(0.3), "xdut.wb")


def test_branch_currents_are_not_nodes(tmp_path):
    nodes(tmp_path, "vdd = 1.3\nvfb#branch = 96.78\n")
    assert figure(tmp_path)[0] == 0.0


def test_command_prints_the_figure(tmp_path, capsys):
    nodes(tmp_path, "vdd = 1.35\nxdut.wb = 96.7806\n")
    assert node_range.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "node_excursion_v = 95.4306" in out and "xdut.wb" in out


def test_missing_file_fails(tmp_path):
    assert node_range.main([str(tmp_path)]) == 1
    with pytest.raises(NodeError, match="no node file"):
        node_range.read(tmp_path / node_range.FILE)


def test_file_without_vdd_fails(tmp_path):
    nodes(tmp_path, "xdut.g5 = 0.9\n")
    with pytest.raises(NodeError, match="no node vdd"):
        figure(tmp_path)


@pytest.mark.parametrize("line", ["xdut.g5 0.9", "xdut.g5 = 0.9x", "xdut.g5 = nan"])
def test_garbled_line_fails(tmp_path, line):
    nodes(tmp_path, f"vdd = 1.3\n{line}\n")
    with pytest.raises(NodeError):
        figure(tmp_path)


def test_op_bench_on_a_cell_of_known_nodes(tmp_path):
    # ideal_tank.spice: the bench draws 1 uA from ibias, which the cell ties
    # to vss through 100 kohm, so ibias sits 0.1 V below ground
    figures = simulate.run(str(ROOT / "benches/op.sp"), "tt",
                           [str(ROOT / "tests/cases/ideal_tank.spice")], folder=tmp_path / "op",
                           models=False, post=node_range.measure)
    assert figures["node_excursion_v"] == pytest.approx(0.1, rel=1e-6)

# ==============================================================================
# test_wire_resistance.py  Net resistance against hand-solved networks
# ==============================================================================

import pytest

import wire_resistance
from wire_resistance import NetlistError

# Net n: 10 ohm from the drain of M1 to a node b, then two 20 ohm paths in
# parallel to the drain of M2, and 30 ohm on to the drain of M3. From M1 to
# M2 the hand result is 10 + 20 || 20 = 20 ohm. With M1 and M3 each fed half
# of 1 A and M2 grounded, M1 rises by 0.5 * 20 = 10 V and M3 by 0.5 * 30 =
# 15 V, a mean rise of 12.5 ohm for the whole current.
NETWORK = """* hand network
R1 n__a n__b 10
R2 n__b n__c 20
R3 n__b n__c 20
R4 n__c n__d 30
R5 m__a m__b 1e6
X1 n__a g1 s1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
X2 n__c g2 s2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
X3 n__d g1 s3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "rc.spice"
    path.write_text(NETWORK)
    return path


def test_series_and_parallel_against_hand_result(netlist):
    resistors, devices = wire_resistance.read(netlist, "n")
    sources = wire_resistance.terminals(devices, "n", "g1", "nfet")
    sinks = wire_resistance.terminals(devices, "n", "g2", "nfet")
    assert wire_resistance.resistance(resistors, sources, sinks) == pytest.approx(20.0)


def test_two_sources_share_the_current(netlist):
    resistors, devices = wire_resistance.read(netlist, "n")
    sources = wire_resistance.terminals(devices, "n", "g1", "fet")
    sinks = wire_resistance.terminals(devices, "n", "g2", "nfet")
    assert len(sources) == 2
    assert wire_resistance.resistance(resistors, sources, sinks) == pytest.approx(12.5)


def test_command_prints_each_group(netlist, capsys):
    assert wire_resistance.main([str(netlist), "n", "--to", "g2:nfet", "--from", "g1:nfet",
                                 "--from", "g1:pfet"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("n: 20.0 ohm") and lines[1].startswith("n: 30.0 ohm")


def test_missing_netlist_fails(tmp_path):
    assert wire_resistance.main([str(tmp_path / "none.spice"), "n", "--to", "a:b",
                                 "--from", "c:d"]) == 1


def test_garbled_resistor_fails(tmp_path):
    path = tmp_path / "rc.spice"
    path.write_text(NETWORK.replace("R4 n__c n__d 30", "R4 n__c n__d thirty"))
    with pytest.raises(NetlistError, match="unreadable"):
        wire_resistance.read(path, "n")


def test_net_without_resistors_fails(netlist):
    with pytest.raises(NetlistError, match="no resistor"):
        wire_resistance.read(netlist, "vr")


def test_empty_group_fails(netlist):
    resistors, devices = wire_resistance.read(netlist, "n")
    sinks = wire_resistance.terminals(devices, "n", "g2", "nfet")
    with pytest.raises(NetlistError, match="empty"):
        wire_resistance.resistance(resistors, [], sinks)

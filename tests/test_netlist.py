# ------------------------------------------------------------------------------
# test_netlist.py : device terminals through the hierarchy
# ------------------------------------------------------------------------------

import pytest

from pllbench import netlist
from pllbench.netlist import NetlistError

CELLS = """
* two levels
.subckt pair vdd vss a b
XM1 a b tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
+ ad=2.9 as=2.9 pd=21 ps=21
XM2 b a tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XC1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
.subckt top vdd vss in out
xcore vdd vss in mid pair
XV1 mid in vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
R1 in out 1k
.ends
"""


def test_ports_map_to_outer_nodes():
    found = netlist.devices(CELLS, "top", "xdut", ["VDD", "0", "n1", "n2"])
    by_name = {name: (volts, nodes) for name, volts, nodes in found}
    assert by_name["xdut.xcore.xm1"] == (5.5, ["n1", "xdut.mid", "xdut.xcore.tail", "0"])
    assert by_name["xdut.xcore.xm2"] == (1.98, ["xdut.mid", "n1", "xdut.xcore.tail", "0"])
    assert by_name["xdut.xv1"] == (1.98, ["xdut.mid", "n1", "0"])
    assert len(found) == 3


def test_unknown_cell_and_wrong_count_fail():
    with pytest.raises(NetlistError):
        netlist.devices(CELLS, "nothing", "x1", [])
    with pytest.raises(NetlistError):
        netlist.devices(CELLS, "top", "x1", ["a", "b"])
    with pytest.raises(NetlistError):
        netlist.subcircuits(".subckt open a b\nR1 a b 1\n")


def test_ratings_by_family():
    assert netlist.rating("sky130_fd_pr__pfet_g5v0d10v5") == 5.5
    assert netlist.rating("sky130_fd_pr__nfet_01v8_lvt") == 1.98
    assert netlist.rating("sky130_fd_pr__res_high_po") is None

# ------------------------------------------------------------------------------
# test_netlist.py : device terminals and ratings through the hierarchy
# ------------------------------------------------------------------------------

import re
from pathlib import Path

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
XR1 in out vss sky130_fd_pr__res_xhigh_po w=0.35 l=35
xr2 out vdd sky130_fd_pr__res_generic_po w=2 l=12
cwire out vss 10f
xwell vss in sky130_fd_pr__model__parasitic__diode_pd2nw area=242 perim=62.4
R1 in out 1k
.ends
"""


def by_name(found):
    return {name: sorted(pairs) for name, pairs in found}


def test_ports_map_to_outer_nodes():
    found = by_name(netlist.devices(CELLS, "top", "xdut", ["VDD", "0", "n1", "n2"]))
    assert set(found) == {"xdut.xcore.xm1", "xdut.xcore.xm2", "xdut.xcore.xc1", "xdut.xv1", "xdut.xr1", "xdut.xr2",
                          "xdut.xwell"}
    tail = "xdut.xcore.tail"
    assert found["xdut.xcore.xm1"] == sorted([
        ("n1", tail, 11.0), ("xdut.mid", tail, 5.5), ("xdut.mid", "n1", 5.5), ("xdut.mid", "0", 5.5),
        ("0", tail, 5.5), ("0", "n1", 5.5)])
    assert {volts for _, _, volts in found["xdut.xcore.xm2"]} == {1.95}


def test_two_and_three_terminal_devices_read_right():
    found = by_name(netlist.devices(CELLS, "top", "xdut", ["vdd", "0", "n1", "n2"]))
    assert found["xdut.xcore.xc1"] == [("n1", "xdut.mid", 5.0)]
    # varactor: c0 to c1 at 2.0 V, the well c1 to the body at 5.0 V, and nothing from c0 to the body
    assert found["xdut.xv1"] == sorted([("xdut.mid", "n1", 2.0), ("n1", "0", 5.0)])
    assert found["xdut.xr1"] == sorted([("n1", "n2", 5.0), ("n1", "0", 5.0), ("n2", "0", 5.0)])
    assert found["xdut.xr2"] == [("n2", "vdd", 5.0)]
    assert found["xdut.xwell"] == [("0", "n1", 5.0)]


def test_unrated_or_unknown_devices_fail():
    unrated = CELLS.replace("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_vpp_08p6x07p8_m1m2_noshield")
    with pytest.raises(NetlistError, match="no rating"):
        netlist.devices(unrated, "top", "x1", ["vdd", "0", "a", "b"])
    kit_resistor = CELLS.replace("R1 in out 1k", "R1 in out sky130_fd_pr__res_generic_m3 w=1 l=2")
    with pytest.raises(NetlistError, match="no rating"):
        netlist.devices(kit_resistor, "top", "x1", ["vdd", "0", "a", "b"])
    foreign = CELLS.replace("xcore vdd vss in mid pair", "xcore vdd vss in mid nokit_pair")
    with pytest.raises(NetlistError, match="neither"):
        netlist.devices(foreign, "top", "x1", ["vdd", "0", "a", "b"])


def test_wrong_terminal_count_fails():
    three_terminal_mim = CELLS.replace("XC1 a b sky130", "XC1 a b vss sky130")
    with pytest.raises(NetlistError, match="terminals"):
        netlist.devices(three_terminal_mim, "top", "x1", ["vdd", "0", "a", "b"])
    two_terminal_varactor = CELLS.replace("XV1 mid in vss", "XV1 mid in")
    with pytest.raises(NetlistError, match="terminals"):
        netlist.devices(two_terminal_varactor, "top", "x1", ["vdd", "0", "a", "b"])


def test_unknown_cell_and_wrong_count_fail():
    with pytest.raises(NetlistError):
        netlist.devices(CELLS, "nothing", "x1", [])
    with pytest.raises(NetlistError):
        netlist.devices(CELLS, "top", "x1", ["a", "b"])
    with pytest.raises(NetlistError):
        netlist.subcircuits(".subckt open a b\nR1 a b 1\n")


def test_ratings_by_family_and_pair():
    assert netlist.rating("sky130_fd_pr__pfet_g5v0d10v5", "d", "s") == 11.0
    assert netlist.rating("sky130_fd_pr__pfet_g5v0d10v5", "s", "g") == 5.5
    assert netlist.rating("sky130_fd_pr__nfet_01v8_lvt", "g", "b") == 1.95
    assert netlist.rating("sky130_fd_pr__nfet_03v3_nvt", "d", "s") == 3.3
    assert netlist.rating("sky130_fd_pr__cap_mim_m3_1", "c1", "c0") == 5.0
    assert netlist.rating("sky130_fd_pr__pnp_05v5_W3p40L3p40", "c", "e") == 5.0
    with pytest.raises(NetlistError):
        netlist.rating("sky130_fd_pr__cap_var_lvt", "c0", "b")
    with pytest.raises(NetlistError):
        netlist.rating("sky130_fd_pr__res_generic_m3", "r0", "r1")


def test_every_kit_device_in_the_circuits_has_a_rating():
    root = Path(__file__).resolve().parents[1] / "circuits"
    models = set()
    for path in root.glob("*.sp"):
        models |= set(re.findall(r"sky130_fd_pr__\w+", path.read_text().lower()))
    unrated = []
    for model in sorted(models):
        try:
            netlist.family(model)
        except NetlistError:
            unrated.append(model)
    # the filter's metal strap may go without, as it lies outside the oscillator bench
    assert set(unrated) <= {"sky130_fd_pr__res_generic_m3"}

from pathlib import Path

import pytest

from model import netlist

CASE = (Path(__file__).parent / "cases" / "caps_small.spice").read_text()


def test_groups_from_a_small_array():
    first = netlist.integrator(CASE, "caps1")
    assert first.alpha == pytest.approx(3.0)
    assert first.integration / first.vbe_sampling == pytest.approx(2.0)
    assert first.output_sampling == 0.0


def test_unit_with_m_fails():
    with pytest.raises(netlist.NetlistError, match="m other than 1"):
        netlist.integrator(CASE.replace("xd3 tp bdp cap_cmim w=5u l=5u", "xd3 tp bdp cap_cmim w=5u l=5u m=2"), "caps1")


def test_missing_cell_and_group_fail():
    with pytest.raises(netlist.NetlistError, match="no .subckt caps2"):
        netlist.integrator(CASE, "caps2")
    with pytest.raises(netlist.NetlistError, match="integration"):
        netlist.integrator(CASE.replace("vgp outn", "vgp outp"), "caps1")


def test_values():
    assert netlist.value("5u") == pytest.approx(5e-6)
    assert netlist.value("3.5e-6") == pytest.approx(3.5e-6)
    assert netlist.value("2meg") == pytest.approx(2e6)
    with pytest.raises(netlist.NetlistError):
        netlist.value("five")


HIERARCHY = """.subckt inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends
.subckt pair a y vdd vss
xone a m vdd vss inv
xtwo m y vdd vss
+ inv
xq c b e vss npn13G2 Nx=1
xhv d g s vss sg13_hv_nmos w=1u l=0.45u
.ends
.subckt unused a
xn a a 0 0 sg13_lv_nmos w=1u l=0.13u
.ends
"""


def test_psp_instances_follow_the_hierarchy():
    top = "vdd vdd 0 1.2\nxdut in out vdd 0 pair\nxextra in out vdd 0\n+ inv\n* xcomment a b inv"
    assert netlist.psp_instances([HIERARCHY], top) == 2 * 2 + 1 + 2


def test_psp_instances_fail_on_a_double_definition():
    with pytest.raises(netlist.NetlistError, match="twice"):
        netlist.psp_instances([HIERARCHY, HIERARCHY], "xdut a y vdd 0 inv")

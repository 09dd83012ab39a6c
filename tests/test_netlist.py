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

import os
from pathlib import Path

import pytest

from tools import ctrl_spice
from tools.ctrl_spice import NetlistError

CASES = Path(__file__).resolve().parent / "cases"
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def test_subcircuit_ports_and_supplies(tmp_path):
    output = tmp_path / "ctrl.spice"
    ctrl_spice.write_spice(CASES / "ctrl_final.v", STDCELL, output)
    lines = output.read_text().splitlines()
    assert ".SUBCKT pohx6_ctrl VDD VSS clk rst en gates_low drv_en bias_en" in lines
    flops = [line.split() for line in lines if line.endswith("sg13g2_dfrbpq_1")]
    assert sorted(words[1] for words in flops) == ["drv_en_b", "en_meta", "en_sync", "flag_meta", "flag_mid", "flag_sync"]
    assert all(words[-3:-1] == ["VDD", "VSS"] for words in flops)


def test_register_nets():
    names = ctrl_spice.register_nets((CASES / "ctrl_final.v").read_text())
    assert names["_0_"] == "drv_en_b"
    assert "en_sync" in names.values()


def test_wrong_ports_fail():
    netlist = (CASES / "ctrl_final.v").read_text().replace("gates_low,", "flag,", 1)
    with pytest.raises(NetlistError, match="ports"):
        ctrl_spice.reorder_ports(netlist)


def test_cell_without_supplies_fails():
    with pytest.raises(NetlistError, match="VDD VSS"):
        ctrl_spice.cell_ports(".subckt sg13g2_inv_1 Y A VSS VDD\n.ends\n")


def test_flops_named_after_their_registers():
    spice = ("X3 en_meta clk net2 net VDD VSS sg13g2_dfrbpq_1\n"
             "X4 net6 drv_en_b VDD VSS sg13g2_inv_4\n"
             "X5 drv_en_b clk _05_ _04_ VDD VSS sg13g2_dfrbpq_1\n")
    lines = ctrl_spice.name_flops(spice).splitlines()
    assert lines == ["Xen_meta en_meta clk net2 net VDD VSS sg13g2_dfrbpq_1",
                     "X4 net6 drv_en_b VDD VSS sg13g2_inv_4",
                     "Xdrv_en_b drv_en_b clk _05_ _04_ VDD VSS sg13g2_dfrbpq_1"]


def test_two_flops_on_one_net_fail():
    spice = ("X1 flag clk a r VDD VSS sg13g2_dfrbpq_1\n"
             "X2 flag clk b r VDD VSS sg13g2_dfrbpq_1\n")
    with pytest.raises(NetlistError):
        ctrl_spice.name_flops(spice)

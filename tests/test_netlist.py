# ---------------------------------------------------------------------------
# test_netlist.py   Edits of one subcircuit for test copies
# ---------------------------------------------------------------------------
import pytest

from lpf import netlist

NFET = "sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15"
TEXT = f"""* two cells
.subckt lpf_int1 sumn sump vss
X0 sumn cha xota_gate_a vss {NFET}
X1 xota_gate_b chb sumn vss {NFET}
X2 sumn reset vcmi vss {NFET}
X3 sumn outn sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65
.ends lpf_int1
.subckt lpf_int2 sumn vss
X0 sumn cha xota_gate_a vss {NFET}
.ends lpf_int2
"""


def gates(nodes):
    return bool({"xota_gate_a", "xota_gate_b"} & set(nodes))


def test_rename_only_the_picked_devices_of_one_cell():
    changed = netlist.rename_nodes(TEXT, "lpf_int1", gates, "sumn", "sumn_test", 2)
    assert f"X0 sumn_test cha xota_gate_a vss {NFET}" in changed
    assert f"X1 xota_gate_b chb sumn_test vss {NFET}" in changed
    assert f"X2 sumn reset vcmi vss {NFET}" in changed
    assert "X3 sumn outn" in changed
    assert changed.split(".subckt lpf_int2")[1] == TEXT.split(".subckt lpf_int2")[1]


def test_wrong_count_or_cell_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.rename_nodes(TEXT, "lpf_int1", gates, "sumn", "sumn_test", 1)
    with pytest.raises(netlist.NetlistError):
        netlist.rename_nodes(TEXT, "lpf_int1", lambda nodes: False, "sumn", "sumn_test", None)
    with pytest.raises(netlist.NetlistError):
        netlist.rename_nodes(TEXT, "lpf_int3", gates, "sumn", "sumn_test", None)


def test_line_goes_into_its_own_cell():
    changed = netlist.add_line(TEXT, "lpf_int1", "Vknown sumn_test sumn DC 0.005")
    assert "Vknown sumn_test sumn DC 0.005\n.ends lpf_int1" in changed
    assert changed.count("Vknown") == 1
    with pytest.raises(netlist.NetlistError):
        netlist.add_line(TEXT, "lpf_int4", "Vknown a b DC 0")

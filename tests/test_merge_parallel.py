import pytest

from layout.merge_parallel import NetlistError, merge

NETLIST = """* cell, extracted by Magic
.subckt cell a b g vdd vss
X0 a g b vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.5p ps=3u w=1u l=16u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=16u pre_layout=0
X2 a g b vss sg13_hv_nmos ad=0 pd=0 as=0 ps=0 w=2u l=16u ng=2 pre_layout=0
X3 a vdd b vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=16u pre_layout=0
X4 a g b vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=2u l=16u pre_layout=0
X5 a b vss rppd l=17u w=0.5u b=0
X6 vss vss vss rppd l=10u w=2u b=0
C0 a b 1.5f
C1 a vss 0.25f
.ends cell
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line[:1] in "XC"}


def test_parallel_fingers_merge_with_their_areas():
    text, before, after = merge(NETLIST)
    assert (before, after) == (5, 3)
    lines = devices(text)
    merged = lines["X0"].split()
    assert merged[1:6] == ["a", "g", "b", "vss", "sg13_hv_nmos"]
    sizes = dict(field.split("=") for field in merged[6:])
    assert sizes["w"] == "4u" and sizes["ng"] == "4" and sizes["l"] == "16u"
    # X1 is drawn with drain and source the other way round, so its areas swap
    assert sizes["ad"] == "0.44p" and sizes["as"] == "0.7p"
    assert sizes["pd"] == "3.68u" and sizes["ps"] == "5u"


def test_other_gate_and_finger_width_stay_apart():
    lines = devices(merge(NETLIST)[0])
    assert "vdd" in lines["X3"].split()[2]
    assert " w=2u " in lines["X4"] and " ng=1 " in lines["X4"]


def test_capacitors_and_resistors_kept_and_shorted_dummy_dropped():
    lines = devices(merge(NETLIST)[0])
    assert lines["C0"] == "C0 a b 1.5f" and lines["C1"] == "C1 a vss 0.25f"
    assert "X5" in lines and "X6" not in lines


@pytest.mark.parametrize("broken", [
    NETLIST.replace(".ends cell\n", ""),
    NETLIST.replace("w=1u l=16u pre_layout=0\nX1", "l=16u pre_layout=0\nX1"),
    NETLIST.replace("w=2u l=16u ng=2", "w=2q l=16u ng=2"),
    "+ w=1u\n" + NETLIST,
])
def test_garbled_netlist_fails(broken):
    with pytest.raises(NetlistError):
        merge(broken)

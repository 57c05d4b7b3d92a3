import pytest

from sustrim.netlist import PAIR_CONTROLS, control_sources, inner, is_flat

SCHEMATIC = """.subckt cmp_pair inp inn VDD VSS
xa inp inn comparator
.ends cmp_pair
.subckt comparator inp inn
.ends comparator
"""
EXTRACTED = """.subckt cmp_pair inp inn VDD VSS
X0 xa_pp inp xa_tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
.ends
"""


def test_a_schematic_is_hierarchical():
    assert not is_flat(SCHEMATIC)


def test_an_extraction_is_flat():
    assert is_flat(EXTRACTED)


def test_a_netlist_without_the_pair_fails():
    with pytest.raises(ValueError):
        is_flat(".subckt bias vref vdd vss\n.ends\n")


def test_names_in_both_forms():
    assert inner("xp", "xa.xlatch.y", flat=False) == "xp.xa.xlatch.y"
    assert inner("xp", "xa.xlatch.y", flat=True) == "xp.xa_xlatch_y"


def test_a_garbled_path_fails():
    with pytest.raises(ValueError):
        inner("xp", "xa.", flat=True)


def test_control_sources_drive_each_net_through_1k():
    assert control_sources(["mod_a", "code_b0"], lambda name: 1.8 if name == "mod_a" else 0) == (
        "vmod_a mod_a_source 0 dc 1.8\nrmod_a mod_a_source mod_a 1k\n"
        "vcode_b0 code_b0_source 0 dc 0\nrcode_b0 code_b0_source code_b0 1k")
    assert control_sources(["ln_a"]) == "vln_a ln_a_source 0 dc 0\nrln_a ln_a_source ln_a 1k"
    assert len(PAIR_CONTROLS) == 18 and len(set(PAIR_CONTROLS)) == 18

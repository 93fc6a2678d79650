import pytest

from flushrail import boost

NETLIST = """* two cells
.subckt ota INP INN AOUT ITRP ITRN VDD VSS
XMN8 nguard gbn ITRN VSS sg13_hv_nmos w=160u
+ l=0.8u ng=8
XB1 gbn ITRN btail VDD sg13_hv_pmos w=10u l=1u
XBU gbn gbn ITRN VSS sg13_hv_nmos w=0.3u l=10u
XP1 gbp foldr ptail VSS sg13_hv_nmos w=10u l=1u
.ends ota
.subckt other A B
R1 A B 1k
.ends other
"""


def test_break_cuts_only_the_sensing_gate():
    copy, cut = boost.break_loop(NETLIST, "itrn", "gbn")
    assert cut == 1
    lines = copy.splitlines()
    assert lines[0].split()[:2] == [".subckt", "ota_break"]
    assert "XB1 gbn brk_in btail VDD sg13_hv_pmos w=10u l=1u" in lines
    assert "XBU gbn gbn ITRN VSS sg13_hv_nmos w=0.3u l=10u" in lines
    assert "XMN8 nguard gbn ITRN VSS sg13_hv_nmos w=160u l=0.8u ng=8" in lines
    assert "Vtap brk_out itrn dc 0" in lines
    assert lines[-1] == ".ends ota_break"
    assert "R1" not in copy


def test_break_of_the_top_booster():
    copy, cut = boost.break_loop(NETLIST, "foldr", "gbp")
    assert cut == 1
    assert "XP1 gbp brk_in ptail VSS sg13_hv_nmos w=10u l=1u" in copy.splitlines()


def test_break_fails_when_nothing_matches():
    with pytest.raises(boost.BenchError):
        boost.break_loop(NETLIST, "itrn", "gbp")
    with pytest.raises(boost.BenchError):
        boost.break_loop(".subckt other A B\n.ends other\n", "itrn", "gbn")

import math

import pytest

from flushrail import boost, measure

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


# LOOP SIGN

def write_booster_loops(folder, gain):
    """Tables of a loop gain over poles at 10 Hz, 5 MHz, 100 MHz, 300 MHz and 1 GHz."""
    frequency = [10 ** (1 + k / 50) for k in range(401)]
    loop = []
    for f in frequency:
        value = gain
        for pole in (10.0, 5e6, 100e6, 300e6, 1e9):
            value /= 1 + 1j * f / pole
        loop.append(value)
    # the break's source side reads -T with the gate side at 1
    rows = [f"{f:.12e} {-t.real:.12e} {-t.imag:.12e} 1 0" for f, t in zip(frequency, loop)]
    for speed in range(boost.RANGES):
        for index in range(1, boost.LEVELS + 1):
            (folder / f"loop_{speed}_{index}.txt").write_text(
                "frequency v(xota.brk_out) v(xota.brk_out) v(xota.brk_in) v(xota.brk_in)\n"
                + "\n".join(rows) + "\n")


def test_loop_figures_of_the_five_pole_loop(tmp_path):
    write_booster_loops(tmp_path, 1e4)
    figures, margins, gains = boost.loop_figures(tmp_path, "top")
    assert len(margins) == boost.RANGES * boost.LEVELS
    assert figures["pm_top_1_2"] == pytest.approx(88.78, abs=0.05)
    assert figures["gain_top_0_1_db"] == pytest.approx(20 * math.log10(1e4 / math.sqrt(2)), abs=0.01)


def test_loop_figures_refuse_an_inverted_loop(tmp_path):
    write_booster_loops(tmp_path, -1e4)
    with pytest.raises(measure.MeasureError, match="wrong sign"):
        boost.loop_figures(tmp_path, "bottom")

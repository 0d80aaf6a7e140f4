import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))

import boost  # noqa: E402
from post import MeasureError  # noqa: E402

NETLIST = """* cells
.subckt ota inp inn out vbn vbnc vbp vbpc vdd vss
xm6 out pcas fold2 vdd sg13_lv_pmos w=66u l=0.13u ng=12
xm8 out ncas src2 vss sg13_lv_nmos w=66u l=0.3u ng=12
xm17 ncas vbnc bfold2 vss sg13_lv_nmos w=8u l=0.5u ng=2
.ends ota
.subckt other a b
xm8 a ncas b b sg13_lv_nmos w=1u l=1u
.ends other
"""


def test_probe_cuts_the_gate_of_the_named_cascode_only():
    text = boost.probe_netlist(NETLIST, "xm8", "ncas")
    lines = text.splitlines()
    assert "xm8 out ncas_gate src2 vss sg13_lv_nmos w=66u l=0.3u ng=12" in lines
    assert "xm17 ncas vbnc bfold2 vss sg13_lv_nmos w=8u l=0.5u ng=2" in lines
    assert "xm6 out pcas fold2 vdd sg13_lv_pmos w=66u l=0.13u ng=12" in lines
    assert "xm8 a ncas b b sg13_lv_nmos w=1u l=1u" in lines
    probe = lines.index("vboost ncas ncas_gate dc 0 ac {boost_v}")
    assert lines[probe + 1] == "iboost 0 ncas_gate dc 0 ac {boost_i}"
    assert lines[probe + 2] == ".ends ota"


def test_probe_of_the_top_booster():
    text = boost.probe_netlist(NETLIST, "xm6", "pcas")
    assert "xm6 out pcas_gate fold2 vdd sg13_lv_pmos w=66u l=0.13u ng=12" in text.splitlines()


def test_missing_cascode_fails():
    with pytest.raises(MeasureError):
        boost.probe_netlist(NETLIST.replace("xm8 out", "xm80 out"), "xm8", "ncas")


def test_cascode_on_another_gate_fails():
    with pytest.raises(MeasureError):
        boost.probe_netlist(NETLIST, "xm8", "pcas")


def test_hold_circuit_keeps_the_circuit_only():
    text = "title line\n.include ../spice/karsett.spice\nvsup vdd 0 1.2\n.control\nop\n.endc\n.end\n"
    assert boost.hold_circuit(text) == "vsup vdd 0 1.2\n"

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))

import boost  # noqa: E402
import post  # noqa: E402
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


FLAT = """* core, extracted by Magic
.subckt core inp inn out iref vdd vss
X0 out xota_ncas xota_src2 vss sg13_lv_nmos w=5.5u l=0.3u
X1 xota_src2 xota_ncas out vss sg13_lv_nmos w=5.5u l=0.3u
X2 xota_ncas vbnc xota_bfold2 vss sg13_lv_nmos w=4u l=0.5u
X3 out xota_pcas xota_fold2 vdd sg13_lv_pmos w=5.5u l=0.13u
X4 vdd xota_ncas cap_cmim l=4.5u w=4.5u
Cw0 xota_ncas vss 7f
.ends core
"""


def test_probe_cuts_the_gate_of_the_named_cascode_only():
    text, node, path = boost.probe_netlist(NETLIST, "ncas")
    lines = text.splitlines()
    assert "xm8 out ncas_gate src2 vss sg13_lv_nmos w=66u l=0.3u ng=12" in lines
    assert "xm17 ncas vbnc bfold2 vss sg13_lv_nmos w=8u l=0.5u ng=2" in lines
    assert "xm6 out pcas fold2 vdd sg13_lv_pmos w=66u l=0.13u ng=12" in lines
    assert "xm8 a ncas b b sg13_lv_nmos w=1u l=1u" in lines
    probe = lines.index("vboost ncas ncas_gate dc 0 ac {boost_v}")
    assert lines[probe + 1] == "iboost 0 ncas_gate dc 0 ac {boost_i}"
    assert lines[probe + 2] == ".ends ota"
    assert (node, path) == ("xcore.xota.ncas", "xcore.xota.")


def test_probe_of_the_top_booster():
    text, node, _ = boost.probe_netlist(NETLIST, "pcas")
    assert "xm6 out pcas_gate fold2 vdd sg13_lv_pmos w=66u l=0.13u ng=12" in text.splitlines()
    assert node == "xcore.xota.pcas"


def test_probe_on_the_flat_extracted_core():
    # every finger of the cascode is cut, whichever side Magic calls the drain
    text, node, path = boost.probe_netlist(FLAT, "ncas")
    lines = text.splitlines()
    assert "X0 out xota_ncas_gate xota_src2 vss sg13_lv_nmos w=5.5u l=0.3u" in lines
    assert "X1 xota_src2 xota_ncas_gate out vss sg13_lv_nmos w=5.5u l=0.3u" in lines
    assert "X2 xota_ncas vbnc xota_bfold2 vss sg13_lv_nmos w=4u l=0.5u" in lines
    assert "Cw0 xota_ncas vss 7f" in lines
    assert "X4 vdd xota_ncas cap_cmim l=4.5u w=4.5u" in lines
    assert lines[lines.index(".ends core") - 2] == "vboost xota_ncas xota_ncas_gate dc 0 ac {boost_v}"
    assert (node, path) == ("xcore.xota_ncas", "xcore.")


def test_missing_cascode_fails():
    with pytest.raises(MeasureError):
        boost.probe_netlist(NETLIST.replace("xm8 out ncas", "xm8 out ncas2"), "ncas")


def test_gate_net_on_another_device_fails():
    with pytest.raises(MeasureError):
        boost.probe_netlist(FLAT.replace("X2 xota_ncas vbnc", "X2 xota_bmir xota_ncas"), "ncas")


def test_netlist_without_the_ota_fails():
    with pytest.raises(MeasureError):
        boost.probe_netlist(".subckt other a b\n.ends other\n", "ncas")


def test_circuit_of_keeps_the_circuit_only():
    text = "title line\n.include ../spice/karsett.spice\nvsup vdd 0 1.2\n.control\nop\n.endc\n.end\n"
    assert post.circuit_of(text) == "vsup vdd 0 1.2\n"

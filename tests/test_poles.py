import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "bench"))

import boost  # noqa: E402
import poles  # noqa: E402
import post  # noqa: E402
from post import MeasureError  # noqa: E402

# poles_hold.sp closes the loop of tian_loop.sp, and the records share one format
from test_post import analytic_loop, write_table  # noqa: E402

KNOWN = {"fold1": (1e3, 1e-12), "fold2": (1e3, 0.5e-12), "mir": (2e3, 1e-12),
         "src1": (500, 0.5e-12), "src2": (250, 0.5e-12)}


def rc_pole(resistance, capacitance):
    return 1 / (2 * math.pi * resistance * capacitance)


# pole finding

def test_rc_node_pole_from_ngspice(tmp_path):
    deck = os.path.join(CASES, "rc_nodes.sp")
    subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, check=True, capture_output=True)
    found = {}
    for name in ("rc_1p", "rc_2p"):
        table = post.read_table(str(tmp_path / f"{name}.txt"))
        found[name] = poles.node_pole(table["frequency"].real, table["z"])
    assert found["rc_1p"] == pytest.approx(rc_pole(1e3, 1e-12), rel=0.02)
    assert found["rc_2p"] == pytest.approx(rc_pole(1e3, 2e-12), rel=0.02)


def test_twice_the_capacitance_is_caught():
    frequency = np.logspace(6, 11, 201)
    single = poles.node_pole(frequency, 1e3 / (1 + 2j * math.pi * frequency * 1e3 * 1e-12))
    double = poles.node_pole(frequency, 1e3 / (1 + 2j * math.pi * frequency * 1e3 * 2e-12))
    assert single == pytest.approx(159.155e6, rel=0.02)
    assert double == pytest.approx(79.577e6, rel=0.02)
    assert single / double == pytest.approx(2, rel=0.02)


def boosted(frequency):
    # falls through -45 deg near 100 khz, rises above it near 10 mhz, falls again near 1 ghz
    s = 2j * math.pi * frequency
    return 1e4 * (1 + s / (2 * math.pi * 1e7)) / ((1 + s / (2 * math.pi * 1e5)) * (1 + s / (2 * math.pi * 1e9)))


def minus_45(impedance, low, high):
    # bisection on the analytic phase, in log frequency
    for _ in range(60):
        middle = math.sqrt(low * high)
        if math.degrees(np.angle(impedance(np.array([middle])))[0]) > -45:
            low = middle
        else:
            high = middle
    return low


def test_pole_is_the_last_fall_through_minus_45():
    frequency = np.logspace(3, 11, 321)
    first, last = minus_45(boosted, 1e4, 1e6), minus_45(boosted, 1e8, 1e10)
    assert first == pytest.approx(1e5, rel=0.05)
    assert poles.node_pole(frequency, boosted(frequency)) == pytest.approx(last, rel=0.01)


def test_node_that_ends_above_minus_45_fails():
    # capacitive at low frequency, then a zero lifts it for the rest of the sweep
    frequency = np.logspace(3, 11, 321)
    s = 2j * math.pi * frequency
    with pytest.raises(MeasureError):
        poles.node_pole(frequency, 1e4 * (1 + s / (2 * math.pi * 1e7)) / (1 + s / (2 * math.pi * 1e5)))


def test_pole_above_the_sweep_fails():
    frequency = np.logspace(6, 9, 121)
    with pytest.raises(MeasureError):
        poles.node_pole(frequency, 1e3 / (1 + 2j * math.pi * frequency * 1e3 * 1e-14))


def test_falling_frequency_fails():
    frequency = np.logspace(11, 6, 201)
    with pytest.raises(MeasureError):
        poles.node_pole(frequency, 1e3 / (1 + 2j * math.pi * frequency * 1e3 * 1e-12))


# records

def test_missing_node_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="poles_fold1.txt"):
        poles.node_figure(str(tmp_path), "fold1")


def test_garbled_node_record_fails(tmp_path):
    path = tmp_path / "poles_mir.txt"
    path.write_text("frequency z z\n1e6 1000 -6.28\n1.06e6 1000? -6.6\n")
    with pytest.raises(MeasureError):
        post.read_table(str(path))


def test_node_record_without_phase_fails(tmp_path):
    frequency = np.logspace(6, 11, 201)
    write_table(tmp_path / "poles_fold1.txt", {"frequency": frequency, "z": np.full_like(frequency, 1e3)})
    with pytest.raises(MeasureError):
        poles.node_figure(str(tmp_path), "fold1")


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(MeasureError, match="poles_op.txt"):
        poles.read_figures(str(tmp_path), poles.NODES)


def test_operating_point_off_vheld_fails(tmp_path):
    write_table(tmp_path / "poles_op.txt", {"vcm_ota": [0.75], "vheld": [0.55], "x_hold": [0.75], "out_hold": [0.5531]})
    with pytest.raises(MeasureError, match="operating point"):
        poles.read_figures(str(tmp_path), poles.NODES)


def test_doublets_keep_each_booster_to_its_own_name():
    figures = poles.doublets({"ugf_mhz": 200.0}, {"ugf_bottom_mhz": 400.0, "ugf_top_mhz": 300.0})
    assert figures["doublet_bottom_mhz"] == 400.0
    assert figures["doublet_bottom_ratio"] == pytest.approx(2.0)
    assert figures["doublet_top_ratio"] == pytest.approx(1.5)
    figures = poles.doublets({"ugf_mhz": 200.0}, {"ugf_bottom_mhz": 300.0, "ugf_top_mhz": 400.0})
    assert figures["doublet_bottom_ratio"] == pytest.approx(1.5)
    assert figures["doublet_top_ratio"] == pytest.approx(2.0)


def test_doublets_without_a_booster_fail():
    with pytest.raises(MeasureError):
        poles.doublets({"ugf_mhz": 200.0}, {"ugf_bottom_mhz": 400.0})


# netlist edits

SCHEMATIC = open(os.path.join(CASES, "poles_cells.spice")).read()
FLAT = open(os.path.join(CASES, "poles_flat.spice")).read()


def test_sources_go_into_the_ota_of_a_schematic():
    text, prefix, path = poles.inject_netlist(SCHEMATIC, ("fold1", "mir"))
    lines = text.splitlines()
    end = lines.index(".ends ota")
    assert lines[end - 2:end] == ["ipole_fold1 0 fold1 dc 0 ac 0", "ipole_mir 0 mir dc 0 ac 0"]
    assert (prefix, path) == ("", "xcore.xota.")
    assert text.count("ipole_") == 2


def test_sources_go_into_the_flat_core():
    text, prefix, path = poles.inject_netlist(FLAT, ("src2",))
    lines = text.splitlines()
    assert lines[lines.index(".ends core") - 1] == "ipole_src2 0 xota_src2 dc 0 ac 0"
    assert (prefix, path) == ("xota_", "xcore.")


def test_missing_net_fails():
    with pytest.raises(MeasureError, match="xota_fold2"):
        poles.inject_netlist(FLAT.replace("xota_fold2", "xota_fold3"), ("fold1", "fold2"))


def test_netlist_without_the_ota_fails():
    with pytest.raises(MeasureError):
        poles.inject_netlist(".subckt other a b\nr1 a b 1k\n.ends other\n", ("fold1",))


# the whole deck on stand-in cells

@pytest.mark.parametrize("cells", ["poles_cells.spice", "poles_flat.spice"])
def test_deck_finds_the_known_poles_and_loop(tmp_path, cells):
    with open(os.path.join(CASES, cells)) as handle:
        text, prefix, path = poles.inject_netlist(handle.read(), poles.NODES)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    with open(os.path.join(CASES, "poles_hold.sp")) as handle:
        circuit = post.circuit_of(handle.read())
    post.simulate(str(tmp_path), "poles",
                   poles.deck(str(header), str(netlist), circuit, poles.NODES, prefix, path, {}))
    figures = poles.read_figures(str(tmp_path), poles.NODES)
    frequency = np.logspace(3, 10, 281)
    ugf, margin = post.margins(frequency, analytic_loop(frequency))
    assert figures["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=2e-3)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.3)
    for net, (resistance, capacitance) in KNOWN.items():
        assert figures[f"{net}_mhz"] == pytest.approx(rc_pole(resistance, capacitance) / 1e6, rel=0.02), net
        assert figures[f"{net}_ratio"] == pytest.approx(rc_pole(resistance, capacitance) / ugf, rel=0.02), net


def test_bench_exits_nonzero_without_the_ota(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\nr1 a b 1k\n.ends other\n")
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.2"}
    result = subprocess.run([sys.executable, os.path.join(HERE, "..", "bench", "poles.py")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "=" not in result.stdout

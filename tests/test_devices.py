import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))

import devices  # noqa: E402
import post  # noqa: E402

CASES = os.path.join(HERE, "cases")
KT = post.BOLTZMANN * 300.15

OTA = """* ota
.subckt ota inp inn out vbn vbnc vbp vbpc vdd vss
xm1 fold1 inp tail vss sg13_lv_nmos w=96u l=0.2u ng=32
xm3 fold1 vbp vdd vdd sg13_lv_pmos w=190u
+ l=0.3u ng=38
xccomp vdd pcas cap_cmim w=7.75u l=7.75u
.ends ota
"""


def resistor_noise(tmp_path, ohms):
    # the bench's sense network around a resistor, whose current noise is 4 k T / R
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    with open(os.path.join(CASES, "device_noise_resistor.sp")) as handle:
        text = handle.read().replace(".param rdevice=1k", f".param rdevice={ohms}")
    deck = tmp_path / "resistor.sp"
    deck.write_text(text)
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    return devices.density_points(str(tmp_path / "resistor_noise.txt"))


def test_gamma_known_answer():
    assert devices.gamma(4 * KT * 2e-3 * 1.5, 2e-3, 27) == pytest.approx(1.5, rel=1e-6)


def test_gamma_follows_temperature():
    assert devices.gamma(4 * KT * 1e-3, 1e-3, 85) == pytest.approx(300.15 / 358.15, rel=1e-6)


@pytest.mark.parametrize("density, gm", [(0.0, 1e-3), (1e-23, 0.0), (1e-23, -1e-3)])
def test_gamma_refuses_nonsense(density, gm):
    with pytest.raises(post.MeasureError):
        devices.gamma(density, gm, 27)


def test_resistor_reads_gamma_of_one(tmp_path):
    # a resistor is a device whose noise is 4 k T times its conductance
    for density in resistor_noise(tmp_path, 1000):
        assert devices.gamma(density, 1e-3, 27) == pytest.approx(1.0, rel=0.01)


def test_half_the_resistance_reads_twice(tmp_path):
    for density in resistor_noise(tmp_path, 500):
        assert devices.gamma(density, 1e-3, 27) == pytest.approx(2.0, rel=0.01)


def test_sweep_that_misses_a_point_fails(tmp_path):
    resistor_noise(tmp_path, 1000)
    with pytest.raises(post.MeasureError):
        devices.density_points(str(tmp_path / "resistor_noise.txt"), points=(20e6, 5e9))


def test_missing_record_fails(tmp_path):
    with pytest.raises(post.MeasureError):
        devices.density_points(str(tmp_path / "none.txt"))
    with pytest.raises(post.MeasureError):
        devices.operating_point(str(tmp_path / "none.txt"))


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "garbled_op.txt"
    path.write_text("gm ids vdss\n4.8e-3 oops 0.12\n")
    with pytest.raises(post.MeasureError):
        devices.operating_point(str(path))


def test_zero_gm_fails(tmp_path):
    path = tmp_path / "off_op.txt"
    path.write_text("gm ids vdss\n0 2.55e-4 0.12\n")
    with pytest.raises(post.MeasureError):
        devices.operating_point(str(path))


def test_ota_sizes():
    sizes = devices.ota_sizes(OTA)
    assert sizes["xm1"] == ("sg13_lv_nmos", pytest.approx(96e-6), pytest.approx(0.2e-6), 32)
    assert sizes["xm3"] == ("sg13_lv_pmos", pytest.approx(190e-6), pytest.approx(0.3e-6), 38)
    assert "xccomp" not in sizes


def test_extracted_netlist_fails():
    with pytest.raises(post.MeasureError):
        devices.ota_sizes(".subckt core inp inn out iref vdd vss\nxm1 a b c d sg13_lv_nmos w=1u l=1u\n.ends core\n")


def test_unreadable_size_fails():
    with pytest.raises(post.MeasureError):
        devices.ota_sizes(OTA.replace("w=96u", "w=wide"))

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))

import post  # noqa: E402

CASES = os.path.join(HERE, "cases")
KT = post.BOLTZMANN * 300.15


def sweep(start=1e3, stop=10e9, per_decade=20):
    decades = math.log10(stop / start)
    return start * 10 ** (np.arange(round(decades * per_decade) + 1) / per_decade)


def one_pole(frequency, white, pole):
    return white / (1 + (frequency / pole) ** 2)


def write_raw(path, columns):
    # ngspice's ascii layout: a point index, then one value a line
    names = list(columns)
    points = len(columns[names[0]])
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        values = [columns[name][point] for name in names]
        lines.append(f" {point}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def spectra(frequency, devices):
    # devices: name -> power density in V2/Hz; each gets one generator under its name
    columns = {"frequency": frequency, "inoise_spectrum": np.zeros_like(frequency)}
    for name, density in devices.items():
        columns[f"onoise_{name}"] = np.sqrt(density)
        columns[f"onoise_{name}_idid"] = np.sqrt(density)
    columns["onoise_spectrum"] = np.sqrt(sum(devices.values()))
    return columns


# integration

def test_one_pole_white_density():
    frequency = sweep()
    white, pole = 1e-16, 300e6
    exact = white * pole * (math.atan(10e9 / pole) - math.atan(4.47e6 / pole))
    assert post.integrate(frequency, one_pole(frequency, white, pole), 4.47e6, 10e9) == pytest.approx(exact, rel=2e-3)


def test_flicker_density_exact():
    frequency = sweep()
    assert post.integrate(frequency, 1e-10 / frequency, 1e3, 1e6) == pytest.approx(1e-10 * math.log(1e3), rel=1e-9)


def test_white_density_between_points():
    frequency = sweep()
    density = np.full_like(frequency, 2e-17)
    assert post.integrate(frequency, density, 4.47e6, 7.3e6) == pytest.approx(2e-17 * 2.83e6, rel=1e-9)


def test_zero_density_segment():
    frequency = np.array([1.0, 2.0, 3.0])
    assert post.integrate(frequency, np.array([0.0, 1.0, 1.0]), 1.0, 3.0) == pytest.approx(1.5)


@pytest.fixture
def rc_raw(tmp_path):
    # tests/cases/noise_rc.sp: 1 kohm into 1 pF, read through a gain of 3, 1 kHz to 100 GHz
    subprocess.run(["ngspice", "-b", os.path.join(CASES, "noise_rc.sp")], cwd=tmp_path, check=True,
                   capture_output=True)
    return str(tmp_path / "noise_rc.raw")


def test_ngspice_one_pole_against_kt_over_c(rc_raw):
    names, values = post.read_raw(rc_raw)
    powers, total = post.device_powers(names, values, low=1e3, high=100e9)
    expected = 9 * KT / 1e-12 * (1 - 2 / math.pi * math.atan(159.15e6 / 100e9))
    assert total == pytest.approx(expected, rel=0.01)
    assert powers == {"r1": pytest.approx(total)}


def test_source_share_of_a_shunted_rc(tmp_path):
    # the source takes r2/(rref + r2) of kT/C, the shunt the rest
    subprocess.run(["ngspice", "-b", os.path.join(CASES, "noise_source.sp")], cwd=tmp_path, check=True,
                   capture_output=True)
    powers, total = post.device_powers(*post.read_raw(str(tmp_path / "noise_source.raw")), low=1e3, high=100e9)
    expected = 9 * KT / 1e-12 * (1 - 2 / math.pi * math.atan(212.2e6 / 100e9))
    source, rest, remainder = post.source_share(powers, total)
    assert source == pytest.approx(0.75 * expected, rel=0.01)
    assert remainder == pytest.approx(0.25 * expected, rel=0.01)
    assert rest == {"r2": pytest.approx(remainder)}
    assert "rref" in powers


def test_source_share_needs_the_source():
    with pytest.raises(post.MeasureError):
        post.source_share({"r2": 1.0}, 1.0)


def test_matching_resistance_scales_with_power():
    assert post.matching_resistance(1e3, 4e-9, 1e-9) == pytest.approx(250)
    assert post.matching_resistance(1e3, 1e-9, 4e-9) == pytest.approx(4e3)
    with pytest.raises(post.MeasureError):
        post.matching_resistance(1e3, 0.0, 4e-9)


@pytest.mark.parametrize("low, high", [(1e2, 1e6), (1e3, 20e9), (1e6, 1e6)])
def test_bounds_outside_sweep_fail(low, high):
    frequency = sweep()
    with pytest.raises(post.MeasureError):
        post.integrate(frequency, np.ones_like(frequency), low, high)


def test_falling_frequencies_fail():
    frequency = sweep()[::-1]
    with pytest.raises(post.MeasureError):
        post.integrate(frequency, np.ones_like(frequency), 1e3, 1e6)


def test_negative_density_fails():
    frequency = sweep()
    density = np.ones_like(frequency)
    density[5] = -1
    with pytest.raises(post.MeasureError):
        post.integrate(frequency, density, 1e3, 1e6)


# combination

def test_powers_add_in_quadrature():
    assert post.combine(9.0, 16.0, 144.0) == pytest.approx(13.0)
    assert post.combine(144.0, 9.0, 16.0) == pytest.approx(13.0)


def test_negative_power_fails():
    with pytest.raises(post.MeasureError):
        post.combine(9.0, -1.0, 16.0)


def test_floor_from_sample_to_read():
    assert post.NOISE_FLOOR == pytest.approx(4.468e6, rel=1e-3)


# records

def test_device_names():
    assert post.device_name("onoise_n.xcore.xota.xm3.nsg13_lv_pmos") == "xcore.xota.xm3"
    assert post.device_name("onoise_r.xload.r1") == "xload"
    assert post.device_name("onoise_r1") == "r1"


def test_missing_raw_fails(tmp_path):
    with pytest.raises(post.MeasureError):
        post.read_raw(str(tmp_path / "none.raw"))


def test_garbled_raw_fails(tmp_path, rc_raw):
    header, values = open(rc_raw).read().split("Values:")
    text = header + "Values:" + values.replace("e-", "x-", 1)
    path = tmp_path / "bad.raw"
    path.write_text(text)
    with pytest.raises(post.MeasureError):
        post.read_raw(str(path))


def test_short_raw_fails(tmp_path, rc_raw):
    lines = open(rc_raw).read().splitlines()
    path = tmp_path / "short.raw"
    path.write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(post.MeasureError):
        post.read_raw(str(path))


def test_contributions_that_miss_the_total_fail(tmp_path):
    frequency = sweep()
    columns = spectra(frequency, {"n.xa.m1.x": np.full_like(frequency, 1e-17)})
    columns["onoise_spectrum"] = columns["onoise_spectrum"] * 1.2
    write_raw(tmp_path / "hold.raw", columns)
    with pytest.raises(post.MeasureError):
        post.device_powers(*post.read_raw(str(tmp_path / "hold.raw")))


# the whole post step on made-up records

def noise_folder(folder, gain=1.05, capacitance=1e-12, x_track=0.7510, weight=None, source=True):
    frequency = sweep()
    white = {"n.xcore.xota.xm3.p": 4e-17, "n.xcore.xota.xm1.n": 1e-17}
    hold = {name: one_pole(frequency, density, 300e6) for name, density in white.items()}
    track = {name: one_pole(frequency, density / 2, 200e6) for name, density in white.items()}
    for switch in post.SAMPLING_SWITCHES:
        track[f"n.{switch}.n"] = one_pole(frequency, 5e-18, 200e6)
    if source:
        hold["rref"] = one_pole(frequency, 2e-17, 300e6)
        track["rref"] = one_pole(frequency, 1e-17, 200e6)
    write_raw(os.path.join(folder, "noise_hold.raw"), spectra(frequency, hold))
    write_raw(os.path.join(folder, "noise_track.raw"), spectra(frequency, track))
    with open(os.path.join(folder, "noise_op.txt"), "w") as handle:
        handle.write("vcm_ota vheld x_hold out_hold vcm_ohm\n0.75 0.55 0.7502 0.5504 1000\n")
    with open(os.path.join(folder, "noise_track_op.txt"), "w") as handle:
        charge = (gain if weight is None else weight) * x_track - 0.55
        handle.write(f"x_track out_track plate_track charge_track\n{x_track} 0.7509 0.55 {charge}\n")
    transimpedance = 1 / (2 * math.pi * 1e5 * capacitance)
    with open(os.path.join(folder, "noise_gain.txt"), "w") as handle:
        handle.write("frequency gain gain transimpedance transimpedance\n"
                     f"1e5 {gain} -1e-4 0 {-transimpedance}\n")
    low = post.NOISE_FLOOR
    part = lambda density, pole: density * pole * (math.atan(10e9 / pole) - math.atan(low / pole))
    return {
        "hold": sum(part(density, 300e6) for density in white.values()),
        "track": sum(part(density / 2, 200e6) for density in white.values()),
        "switches": len(post.SAMPLING_SWITCHES) * part(5e-18, 200e6),
        "source": part(2e-17, 300e6) + part(1e-17, 200e6),
        "ktc": post.BOLTZMANN * 300.15 * gain / capacitance,
    }


def test_run_noise(tmp_path, capsys):
    expected = noise_folder(str(tmp_path))
    figures = post.run_noise(str(tmp_path), 27.0)
    assert figures["hold_uvrms"] == pytest.approx(math.sqrt(expected["hold"]) * 1e6, rel=3e-3)
    assert figures["track_uvrms"] == pytest.approx(math.sqrt(expected["track"]) * 1e6, rel=3e-3)
    assert figures["switches_uvrms"] == pytest.approx(math.sqrt(expected["switches"]) * 1e6, rel=3e-3)
    assert figures["ktc_uvrms"] == pytest.approx(65.96, rel=1e-3)
    total = math.sqrt(expected["hold"] + expected["track"] + expected["ktc"]) * 1e6
    assert figures["total_uvrms"] == pytest.approx(total, rel=3e-3)
    assert figures["noise_gain"] == pytest.approx(1.05, rel=1e-3)
    assert figures["cs_pf"] == pytest.approx(1.0, rel=1e-6)
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("contributor")]
    assert [line.split()[1] for line in lines[:2]] == ["xcore.xota.xm3:", "xcore.xota.xm1:"]
    assert not any("xsampler" in line or "rref" in line for line in lines)
    assert figures["vcm_source_uvrms"] == pytest.approx(math.sqrt(expected["source"]) * 1e6, rel=3e-3)
    assert figures["vcm_source_ohm"] == 1000
    assert figures["vcm_ktc_ohm"] == pytest.approx(1000 * expected["ktc"] / expected["source"], rel=6e-3)


def test_record_without_the_vcm_source_fails(tmp_path):
    noise_folder(str(tmp_path), source=False)
    with pytest.raises(post.MeasureError):
        post.run_noise(str(tmp_path), 27.0)


def test_vcm_source_resistance_missing_fails(tmp_path):
    noise_folder(str(tmp_path))
    with open(tmp_path / "noise_op.txt", "w") as handle:
        handle.write("vcm_ota vheld x_hold out_hold\n0.75 0.55 0.7502 0.5504\n")
    with pytest.raises(post.MeasureError):
        post.run_noise(str(tmp_path), 27.0)

def test_kt_over_c_follows_temperature_and_capacitance(tmp_path):
    noise_folder(str(tmp_path), capacitance=1.1e-12)
    hot = post.run_noise(str(tmp_path), 85.0)
    assert hot["ktc_uvrms"] == pytest.approx(math.sqrt(post.BOLTZMANN * 358.15 * 1.05 / 1.1e-12) * 1e6, rel=1e-3)


def test_small_sampling_capacitor_keeps_its_kt_over_c(tmp_path):
    noise_folder(str(tmp_path), capacitance=0.1e-12)
    small = post.run_noise(str(tmp_path), 27.0)
    assert small["cs_pf"] == pytest.approx(0.1, rel=1e-6)
    assert small["ktc_uvrms"] == pytest.approx(65.96 * math.sqrt(10), rel=1e-3)


def test_capacitance_off_by_orders_fails(tmp_path):
    for capacitance in (1e-15, 1e-9):
        noise_folder(str(tmp_path), capacitance=capacitance)
        with pytest.raises(post.MeasureError):
            post.run_noise(str(tmp_path), 27.0)


def test_missing_track_record_fails(tmp_path):
    noise_folder(str(tmp_path))
    os.remove(tmp_path / "noise_track.raw")
    with pytest.raises(post.MeasureError):
        post.run_noise(str(tmp_path), 27.0)


def test_track_levels_apart_fail(tmp_path):
    noise_folder(str(tmp_path), x_track=0.7600)
    with pytest.raises(post.MeasureError):
        post.run_noise(str(tmp_path), 27.0)


def test_charge_probe_without_its_weight_fails(tmp_path):
    noise_folder(str(tmp_path), weight=1.0)
    with pytest.raises(post.MeasureError):
        post.run_noise(str(tmp_path), 27.0)


def test_switch_missing_from_track_fails(tmp_path):
    noise_folder(str(tmp_path))
    shutil.copy(tmp_path / "noise_hold.raw", tmp_path / "noise_track.raw")
    with pytest.raises(post.MeasureError):
        post.run_noise(str(tmp_path), 27.0)


def test_unset_temperature_fails(tmp_path, monkeypatch):
    noise_folder(str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert post.main(["noise"]) == 1

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))

import model  # noqa: E402
import post  # noqa: E402
from post import MeasureError  # noqa: E402

SMALL = os.path.join(HERE, "cases", "bootstrap_small.spice")
VDD = 1.2
PERIOD = 40e-9


def small_devices():
    with open(SMALL) as handle:
        return post.subcircuit_transistors(handle.read(), "bootstrap")


# spectra

def test_sndr_of_a_tone_with_a_known_harmonic():
    count, cycles = 1024, 509
    phase = 2 * np.pi * cycles * np.arange(count) / count
    tone = 0.55 + 0.2 * np.sin(phase)
    assert post.sndr(tone + 0.2e-3 * np.sin(3 * phase), cycles) == pytest.approx(60, abs=0.1)
    assert post.sndr(tone + 0.4e-3 * np.sin(3 * phase), cycles) == pytest.approx(54, abs=0.1)
    with pytest.raises(MeasureError):
        post.sndr(tone[:8], cycles)
    with pytest.raises(MeasureError):
        post.sndr(np.full(count, 0.55), cycles)


def test_sndr_of_64_samples_near_nyquist():
    # 31 cycles in 64: the third harmonic folds to bin 29, next to the tone
    count, cycles = 64, 31
    phase = 2 * np.pi * cycles * np.arange(count) / count
    tone = 0.55 + 0.2 * np.sin(phase)
    assert post.sndr(tone + 0.2e-3 * np.sin(3 * phase + 0.4), cycles) == pytest.approx(60, abs=0.01)
    assert post.sfdr(tone + 0.1e-3 * np.sin(3 * phase) + 0.2e-3 * np.sin(2 * phase), cycles) == pytest.approx(60, abs=0.01)


def test_sndr_of_a_tone_in_white_noise():
    count, cycles, sigma = 4096, 127, 1e-4
    tone = 0.55 + 0.1 * np.sin(2 * np.pi * cycles * np.arange(count) / count + 0.3)
    noisy = tone + np.random.default_rng(7).normal(0, sigma, count)
    assert post.sndr(noisy, cycles) == pytest.approx(10 * math.log10(0.1 ** 2 / 2 / sigma ** 2), abs=0.5)


def test_sfdr_picks_the_largest_spur_in_either_order():
    count, cycles = 4096, 2039
    phase = 2 * np.pi * cycles * np.arange(count) / count
    tone = 0.55 + 0.2 * np.sin(phase)
    small, large = 0.2e-4 * np.sin(5 * phase), 0.2e-3 * np.sin(3 * phase)
    assert post.sfdr(tone + small + large, cycles) == pytest.approx(60, abs=0.05)
    assert post.sfdr(tone + 10 * small + 0.1 * large, cycles) == pytest.approx(60, abs=0.05)
    assert post.sfdr(tone + 2 * large, cycles) == pytest.approx(54, abs=0.05)
    with pytest.raises(MeasureError):
        post.sfdr(tone, count)


def test_model_keeps_the_spectrum_functions():
    assert model.sndr is post.sndr and model.sfdr is post.sfdr and model.bin_powers is post.bin_powers


# the bootstrap's transistors

def test_parse_takes_one_subcircuit_and_its_transistors():
    devices = small_devices()
    assert devices == {"xswitch": ("a", "gate", "vin", "vss"), "xtop": ("gate", "p1", "top", "top")}


def test_parse_fails_on_what_it_cannot_judge():
    with open(SMALL) as handle:
        text = handle.read()
    with pytest.raises(MeasureError):
        post.subcircuit_transistors(text, "bootstrap_missing")
    with pytest.raises(MeasureError):
        post.subcircuit_transistors(text.replace("xtop gate p1 top top", "xtop gate p1 top"), "bootstrap")
    with pytest.raises(MeasureError):
        post.subcircuit_transistors(text.replace("sg13_lv_pmos", "sg13_hv_pmos"), "bootstrap")
    with pytest.raises(MeasureError):
        post.subcircuit_transistors(text.replace("xboost top", "mboost top"), "bootstrap")
    with pytest.raises(MeasureError):
        post.subcircuit_transistors(".subckt bootstrap a\nxload a 0 cparasitic c=1f\n.ends\n", "bootstrap")


def stress_table(gate_peak, top_peak):
    # gate and top pulse once; everything else is flat
    time = np.linspace(0, 4e-9, 5)
    pulse = np.array([0, 0, 1, 0, 0])
    return {"time": time, "a": np.full(5, 0.5), "vin": np.full(5, 0.3), "vss": np.zeros(5),
            "gate": gate_peak * pulse, "p1": np.full(5, 0.2), "top": -top_peak * pulse}


def test_stress_of_known_waveforms_in_both_orders():
    devices = small_devices()
    stress = post.terminal_stress(devices, stress_table(1.5, 0.4))
    # xswitch: gate 1.5 against vin 0.3 and a 0.5; a against vin 0.2
    assert stress["xswitch"] == pytest.approx({"vgs": 1.2, "vgd": 1.0, "vds": 0.2})
    # xtop: gate p1 0.2 against source top -0.4 and drain gate 1.5; gate against top 1.9 at the peak
    assert stress["xtop"] == pytest.approx({"vgs": 0.6, "vgd": 1.3, "vds": 1.9})
    stress = post.terminal_stress(devices, stress_table(0.4, 1.5))
    assert stress["xswitch"] == pytest.approx({"vgs": 0.3, "vgd": 0.5, "vds": 0.2})
    assert stress["xtop"] == pytest.approx({"vgs": 1.7, "vgd": 0.2, "vds": 1.9})


def test_stress_fails_on_a_missing_node():
    table = stress_table(1.5, 0.4)
    del table["top"]
    with pytest.raises(MeasureError):
        post.terminal_stress(small_devices(), table)


def test_junctions_of_known_waveforms_in_both_orders():
    devices = small_devices()
    junctions = post.junction_stress(devices, stress_table(1.5, 0.4))
    # xswitch: a 0.5 and vin 0.3 over its bulk on vss; xtop: drain gate 1.5 over its well on top -0.4
    assert junctions["xswitch"] == pytest.approx({"vdb": 0.5, "vsb": 0.3})
    assert junctions["xtop"] == pytest.approx({"vdb": 1.9, "vsb": 0.0})
    junctions = post.junction_stress(devices, stress_table(0.4, 1.5))
    assert junctions["xtop"] == pytest.approx({"vdb": 1.9, "vsb": 0.0})
    table = stress_table(1.5, 0.4)
    table["vss"] = np.full(5, -0.2)
    assert post.junction_stress(devices, table)["xswitch"] == pytest.approx({"vdb": 0.7, "vsb": 0.5})


def test_junctions_fail_on_a_missing_bulk():
    table = stress_table(1.5, 0.4)
    del table["vss"]
    with pytest.raises(MeasureError):
        post.junction_stress(small_devices(), table)


# the nyquist bench's record

def nyquist_record(path, harmonic, gate_peak=1.8, drop=None, holds=67):
    # p2 high in the second half of each period; out holds one sample of a 31-in-64 tone with a
    # third harmonic through each hold, and vcm in track
    time = np.arange(0, holds * PERIOD + 10e-9, 0.1e-9)
    phase = np.mod(time, PERIOD)
    p2 = VDD * np.clip((phase - 20e-9) / 100e-12, 0, 1)
    p2 = np.where(phase > PERIOD - 100e-12, VDD * np.clip((PERIOD - phase) / 100e-12, 0, 1), p2)
    index = np.floor(time / PERIOD)
    angle = 2 * np.pi * 31 * index / 64
    held = 0.55 + 0.2 * np.sin(angle) + harmonic * np.sin(3 * angle)
    out = np.where(phase > 20e-9, held, 0.75)
    gate = np.where(phase < 20e-9, gate_peak, 0.0)
    columns = {"time": time, "out": out, "p2": p2, "vin": np.full(len(time), 0.55),
               "a": np.full(len(time), 0.5), "vss": np.zeros(len(time)), "gate": gate,
               "p1": np.full(len(time), 0.2), "top": np.full(len(time), 1.0)}
    if drop:
        del columns[drop]
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_nyquist_figures_of_a_known_record(tmp_path, monkeypatch):
    monkeypatch.setattr(post, "BOOTSTRAP", SMALL)
    nyquist_record(tmp_path / "nyquist.txt", 0.2e-3)
    figures = post.run_nyquist(str(tmp_path), VDD)
    assert figures["sndr_db"] == pytest.approx(60, abs=0.05)
    assert figures["sfdr_db"] == pytest.approx(60, abs=0.05)
    # xswitch: gate 1.8 against vin 0.55 and a 0.5; xtop: its gate p1 0.2 against the gate net
    # 1.8 and the top 1.0, the gate net against the top 1.0 in hold
    assert figures["xswitch_vgs_v"] == pytest.approx(1.25)
    assert figures["xswitch_vgd_v"] == pytest.approx(1.3)
    assert figures["xtop_vgs_v"] == pytest.approx(0.8)
    assert figures["xtop_vgd_v"] == pytest.approx(1.6)
    assert figures["xtop_vds_v"] == pytest.approx(1.0)
    assert figures["stress_v"] == pytest.approx(1.6)
    assert figures["gate_bulk_v"] == pytest.approx(1.8)
    nyquist_record(tmp_path / "nyquist.txt", 0.4e-3, gate_peak=0.9)
    figures = post.run_nyquist(str(tmp_path), VDD)
    assert figures["sndr_db"] == pytest.approx(54, abs=0.05)
    assert figures["xtop_vgd_v"] == pytest.approx(0.7)
    assert figures["stress_v"] == pytest.approx(1.0)
    assert figures["gate_bulk_v"] == pytest.approx(0.9)


def test_nyquist_fails_on_a_missing_node_or_short_record(tmp_path, monkeypatch):
    monkeypatch.setattr(post, "BOOTSTRAP", SMALL)
    nyquist_record(tmp_path / "nyquist.txt", 0.2e-3, drop="top")
    with pytest.raises(MeasureError):
        post.run_nyquist(str(tmp_path), VDD)
    nyquist_record(tmp_path / "nyquist.txt", 0.2e-3, holds=40)
    with pytest.raises(MeasureError):
        post.run_nyquist(str(tmp_path), VDD)
    monkeypatch.setattr(post, "BOOTSTRAP", str(tmp_path / "none.spice"))
    nyquist_record(tmp_path / "nyquist.txt", 0.2e-3)
    with pytest.raises(MeasureError):
        post.run_nyquist(str(tmp_path), VDD)


def test_spectrum_alone_needs_no_bootstrap_nets(tmp_path, monkeypatch):
    monkeypatch.setattr(post, "BOOTSTRAP", str(tmp_path / "none.spice"))
    nyquist_record(tmp_path / "nyquist.txt", 0.4e-3, drop="top")
    assert post.run_spectrum(str(tmp_path), VDD) == pytest.approx({"sndr_db": 54, "sfdr_db": 54}, abs=0.05)
    nyquist_record(tmp_path / "nyquist.txt", 0.4e-3, holds=40)
    with pytest.raises(MeasureError):
        post.run_spectrum(str(tmp_path), VDD)


def test_the_product_bootstrap_parses_with_its_main_switch():
    with open(post.BOOTSTRAP) as handle:
        devices = post.subcircuit_transistors(handle.read(), "bootstrap")
    assert devices[post.MAIN_SWITCH][3] == "vss"

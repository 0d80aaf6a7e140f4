import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))

import model  # noqa: E402
from post import MeasureError  # noqa: E402


def test_spice_numbers():
    assert model.spice_number("20.1n") == pytest.approx(20.1e-9)
    assert model.spice_number("1k") == pytest.approx(1e3)
    assert model.spice_number("2meg") == pytest.approx(2e6)
    assert model.spice_number("100") == 100
    assert model.spice_number("{vdd}", {"vdd": 1.08}) == 1.08
    for word in ("{nope}", "abc", "1..2n"):
        with pytest.raises(MeasureError):
            model.spice_number(word, {"vdd": 1.2})


def test_pwl_and_parameters():
    deck = "title\n.param vdd=1.2\n.param low=0.35\nvsig sig 0 pwl(0 0.55 65n 0.55\n+ 66n {low})\nrsig sig vin 100\n"
    values = model.deck_parameters(deck)
    assert values == {"vdd": 1.2, "low": 0.35}
    times, levels = model.pwl_points(model.element(deck, "vsig"), values)
    assert list(times) == pytest.approx([0, 65e-9, 66e-9])
    assert list(levels) == pytest.approx([0.55, 0.55, 0.35])
    assert model.element(deck, "rsig").split()[3] == "100"
    with pytest.raises(MeasureError):
        model.element(deck, "vclk")
    with pytest.raises(MeasureError):
        model.pwl_points("vsig sig 0 pwl(0 0.5 1n)", values)
    with pytest.raises(MeasureError):
        model.pwl_points("vsig sig 0 pwl(0 0.5 2n 0.6 1n 0.7)", values)
    with pytest.raises(MeasureError):
        model.pwl_points("vsig sig 0 dc 0.5", values)


def test_stimulus_merges_both_sources_to_the_stop_time():
    signal = (np.array([0, 10e-9]), np.array([0.5, 0.7]))
    clock = (np.array([0, 4e-9, 4.1e-9]), np.array([0, 0, 1.2]))
    table = model.merge_stimulus(signal, clock, 12e-9)
    assert list(table[:, 0]) == pytest.approx([0, 4e-9, 4.1e-9, 10e-9, 12e-9])
    assert table[1, 1] == pytest.approx(0.58)
    assert table[-1, 1] == pytest.approx(0.7)
    assert table[-1, 2] == pytest.approx(1.2)
    close = model.merge_stimulus(signal, (np.array([0, 4e-9 + 1e-21, 4.1e-9]), np.array([0, 0, 1.2])), 12e-9)
    assert len(close) == 5


def test_capacitance_of_a_known_capacitor():
    frequency = 10e6
    current = 1j * 2 * math.pi * frequency * 1e-12
    assert model.capacitance(frequency, current, 1.0) == pytest.approx(1e-12)
    assert model.capacitance(frequency, 2 * current, 1.0) == pytest.approx(2e-12)
    with pytest.raises(MeasureError):
        model.capacitance(frequency, -current, 1.0)


def test_tracking_resistance_of_a_known_rc():
    frequency, capacitor = 10e6, 1e-12
    transfer = 1 / (1 + 1j * 2 * math.pi * frequency * 600 * capacitor)
    assert model.tracking_resistance(frequency, transfer, capacitor, 100) == pytest.approx(500, rel=1e-6)
    doubled = 1 / (1 + 1j * 2 * math.pi * frequency * 1100 * capacitor)
    assert model.tracking_resistance(frequency, doubled, capacitor, 100) == pytest.approx(1000, rel=1e-6)
    with pytest.raises(MeasureError):
        model.tracking_resistance(frequency, np.conj(transfer), capacitor, 100)


def test_dc_gain():
    assert model.dc_gain(7000 + 10j, 1.0) == pytest.approx(7000, rel=1e-4)
    with pytest.raises(MeasureError):
        model.dc_gain(-7000, 1.0)
    with pytest.raises(MeasureError):
        model.dc_gain(7000j, 1.0)


def ramp(rate, start=5e-9, stop=6e-9):
    time = np.arange(0, 20e-9, 10e-12)
    level = np.clip((time - start) / (stop - start), 0, 1)
    return time, 0.75 - rate * (stop - start) * level


def test_slew_rate_of_a_known_ramp():
    time, out = ramp(4e8)
    assert model.slew_rate(time, out, 2e-9, 15e-9, falling=True) == pytest.approx(4e8, rel=0.01)
    time, out = ramp(2e8, stop=7e-9)
    assert model.slew_rate(time, out, 2e-9, 15e-9, falling=True) == pytest.approx(2e8, rel=0.01)
    with pytest.raises(MeasureError):
        model.slew_rate(time, out, 2e-9, 15e-9, falling=False)
    with pytest.raises(MeasureError):
        model.slew_rate(time, out, 2e-9, 25e-9, falling=True)


def clocked_record(offset=0.0):
    # clock rising at 60 ns and falling at 80 ns, phases a fixed time after each edge
    time = np.arange(0, 125e-9, 20e-12)

    def pulse(rise, fall, high=True):
        level = ((time > rise) & (time < fall)) | ((time > rise - 40e-9) & (time < fall - 40e-9))
        level = level if high else ~level
        return np.convolve(level.astype(float), np.ones(5) / 5, mode="same") * 1.2

    clock = pulse(60e-9, 80e-9)
    p2 = pulse(60.9e-9, 80.3e-9)
    p1 = pulse(60.6e-9, 80.7e-9, high=False)
    p1a = pulse(60.4e-9, 80.9e-9, high=False)
    out = np.full_like(time, 0.75)
    hold = (time > 61e-9) & (time < 80.5e-9)
    out[hold] = 0.35 + 0.4 * np.clip(1 - (time[hold] - 61e-9) / 1e-9, 0, 1) + offset
    track = time >= 80.5e-9
    out[track] = 0.35 + offset + np.clip((time[track] - 81e-9) / 0.5e-9, 0, 1) * (0.4 - offset)
    return {"time": time, "v(clk)": clock, "v(xdut.p1)": p1, "v(xdut.p1a)": p1a, "v(xdut.p2)": p2,
            "v(out)": out, "v(vcm)": np.full_like(time, 0.75)}


def test_step_timing_reads_each_edge():
    figures = model.step_timing(clocked_record(), 1.2)
    assert figures["hold_ns"] == pytest.approx(0.9, abs=0.03)
    assert figures["sample_ns"] == pytest.approx(0.4, abs=0.03)
    assert figures["p1_fall_ns"] == pytest.approx(0.6, abs=0.03)
    assert figures["hold_end_ns"] == pytest.approx(0.3, abs=0.03)
    assert figures["p1_rise_ns"] == pytest.approx(0.7, abs=0.03)
    assert figures["track_ns"] == pytest.approx(0.9, abs=0.03)
    assert figures["slew_hold_v_per_s"] == pytest.approx(4e8, rel=0.02)
    assert figures["slew_track_v_per_s"] == pytest.approx(8e8, rel=0.02)


def test_residual_offset_keeps_its_sign():
    record = clocked_record(offset=1e-3)
    record["v(out)"][(record["time"] > 61e-9) & (record["time"] < 80.5e-9)] = 0.751
    assert model.residual_offset(record, 1.2) == pytest.approx(1e-3, abs=1e-6)
    record["v(out)"][(record["time"] > 61e-9) & (record["time"] < 80.5e-9)] = 0.749
    assert model.residual_offset(record, 1.2) == pytest.approx(-1e-3, abs=1e-6)
    with pytest.raises(MeasureError):
        model.residual_offset(record, 1.2, after=100e-9)


def test_model_error_is_the_worst_in_either_order():
    time = np.linspace(0, 1e-6, 1001)
    instants = np.array([100e-9, 300e-9])
    transistors = np.array([0.35, 0.75])
    model_out = np.where(time < 200e-9, 0.3502, 0.7496)
    assert model.model_error(instants, transistors, time, model_out) == pytest.approx(-0.4e-3)
    model_out = np.where(time < 200e-9, 0.3496, 0.7502)
    assert model.model_error(instants, transistors, time, model_out) == pytest.approx(-0.4e-3)
    model_out = np.where(time < 200e-9, 0.3504, 0.7498)
    assert model.model_error(instants, transistors, time, model_out) == pytest.approx(0.4e-3)
    with pytest.raises(MeasureError):
        model.model_error(np.array([2e-6]), np.array([0.35]), time, model_out)


def test_samples_record(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("# fs_hz = 25e6\n0.5\n0.6\n")
    assert list(model.read_samples(str(path))) == [0.5, 0.6]
    path.write_text("# fs_hz = 25e6\n0.5\nnan?\n")
    with pytest.raises(MeasureError):
        model.read_samples(str(path))
    with pytest.raises(MeasureError):
        model.read_samples(str(tmp_path / "missing.txt"))


def test_netlist_line_and_step_time():
    netlist = ".subckt sampler vin x\nxcs x a cap_cmim w=25u l=25u\n.ends\n.subckt other a\nxcs a 0 r\n.ends\n"
    assert model.netlist_line(netlist, "sampler", "xcs").split()[3] == "cap_cmim"
    with pytest.raises(MeasureError):
        model.netlist_line(netlist, "core", "xcs")
    assert model.step_time("t\n.control\ntran 100p 1285n\n.endc\n") == "100p 1285n"
    with pytest.raises(MeasureError):
        model.step_time("t\n.control\nac dec 10 1 1g\n.endc\n")

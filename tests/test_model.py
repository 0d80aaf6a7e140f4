import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))

import model  # noqa: E402
import post  # noqa: E402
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
    assert figures["p1a_fall_ns"] == pytest.approx(0.4, abs=0.03)
    assert figures["p1_fall_ns"] == pytest.approx(0.6, abs=0.03)
    assert figures["hold_end_ns"] == pytest.approx(0.3, abs=0.03)
    assert figures["p1_rise_ns"] == pytest.approx(0.7, abs=0.03)
    assert figures["track_ns"] == pytest.approx(0.9, abs=0.03)
    assert figures["slew_hold_v_per_s"] == pytest.approx(4e8, rel=0.02)
    assert figures["slew_track_v_per_s"] == pytest.approx(8e8, rel=0.02)


GAIN = [(0.3, 1000.0), (0.75, 3000.0), (0.8, 3000.0)]


def test_held_level_refers_the_gain_error_to_vcm():
    flat = [(0.3, 1000.0), (0.8, 1000.0)]
    assert model.held_level(0.45, 0.75, flat, 1.0) == pytest.approx(0.75 - 0.3 * 1000 / 1001, abs=1e-9)
    assert model.held_level(0.45, 0.75, flat, 0.5) == pytest.approx(0.75 - 0.3 * 500 / 501, abs=1e-9)
    assert model.held_level(0.75, 0.75, flat, 1.0, offset=1e-3) == pytest.approx(0.751, abs=1e-9)
    # the gain is averaged over 1/A between vcm and the held value, not read at either end
    grid = np.linspace(0.45, 0.75, 4001)
    average = 0.3 / np.trapezoid(1 / np.interp(grid, *zip(*GAIN)), grid)
    assert model.held_level(0.45, 0.75, GAIN, 1.0) == pytest.approx(0.75 - 0.3 * average / (1 + average), abs=2e-7)


def test_residual_offset_keeps_its_sign():
    for offset in (0.3e-3, -0.3e-3):
        held = model.held_level(0.45, 0.75, GAIN, 0.9) + offset
        assert model.residual_offset(held, 0.45, 0.75, GAIN, 0.9) == pytest.approx(offset, abs=1e-8)
    # holding the input exactly lies below the model's gain error, which pulls towards vcm
    flat = [(0.3, 1000.0), (0.8, 1000.0)]
    assert model.residual_offset(0.45, 0.45, 0.75, flat, 1.0) == pytest.approx(-0.3 / 1001, rel=1e-6)
    assert model.residual_offset(0.95, 0.95, 0.75, flat, 1.0) == pytest.approx(0.2 / 1001, rel=1e-6)
    for beta, gain in ((0.0, GAIN), (1.2, GAIN), (0.9, [(0.3, 1000.0), (0.8, -5.0)])):
        with pytest.raises(MeasureError):
            model.residual_offset(0.45, 0.45, 0.75, gain, beta)


def ramp_held(instant, lag, rate=1e7, level=0.45, even=0.0, directions=model.RAMP_CYCLES, period=40e-9):
    # held values of ramps aimed at 0.4 ns after each edge, sampled at the given instant
    edges = 20.1e-9 + period * np.arange(len(directions))
    crossings = edges + 0.4e-9 - lag
    held = [level + direction * rate * (edge + instant - lag - crossing) + (even if direction else 0.0)
            for edge, crossing, direction in zip(edges, crossings, directions)]
    return np.array(held), edges, crossings


def test_sampling_instant_of_known_ramps():
    held, edges, crossings = ramp_held(0.33e-9, 0.9e-9)
    instant, skew, level = model.sampling_instant(held, edges, crossings, model.RAMP_CYCLES, 1e7, 0.9e-9)
    assert instant == pytest.approx(0.33e-9, abs=1e-15)
    assert skew == pytest.approx(0, abs=1e-15)
    assert level == pytest.approx(0.45)
    # a lag left in would move the instant by itself
    held, edges, crossings = ramp_held(0.33e-9, 1.2e-9)
    instant, _, _ = model.sampling_instant(held, edges, crossings, model.RAMP_CYCLES, 1e7, 0.9e-9)
    assert instant == pytest.approx(0.03e-9, abs=1e-15)


def test_sampling_instant_cancels_even_errors_in_either_order():
    for directions in ((0, 0, 1, 0, -1), (0, 0, -1, 0, 1)):
        held, edges, crossings = ramp_held(0.25e-9, 0.9e-9, even=50e-6, directions=directions)
        instant, skew, _ = model.sampling_instant(held, edges, crossings, directions, 1e7, 0.9e-9)
        assert instant == pytest.approx(0.25e-9, abs=1e-15)
        assert skew == pytest.approx(10e-12, abs=1e-15)
    held, edges, crossings = ramp_held(0.25e-9, 0.9e-9, rate=2e7)
    instant, _, _ = model.sampling_instant(held, edges, crossings, model.RAMP_CYCLES, 2e7, 0.9e-9)
    assert instant == pytest.approx(0.25e-9, abs=1e-15)


def test_sampling_instant_refuses_garbled_ramps():
    held, edges, crossings = ramp_held(0.3e-9, 0.9e-9)
    with pytest.raises(MeasureError):
        model.sampling_instant(held[:-1], edges, crossings, model.RAMP_CYCLES, 1e7, 0.9e-9)
    moved = held.copy()
    moved[3] += 0.2e-3
    with pytest.raises(MeasureError):
        model.sampling_instant(moved, edges, crossings, model.RAMP_CYCLES, 1e7, 0.9e-9)
    with pytest.raises(MeasureError):
        model.sampling_instant(held, edges, crossings, (0, 0, 1, 0, 1), 1e7, 0.9e-9)
    with pytest.raises(MeasureError):
        model.sampling_instant(held, edges, crossings, model.RAMP_CYCLES, -1e7, 0.9e-9)
    # the first cycle carries the start-up and may differ
    started = held.copy()
    started[0] += 1e-3
    assert model.sampling_instant(started, edges, crossings, model.RAMP_CYCLES, 1e7, 0.9e-9)[0] == \
        pytest.approx(0.3e-9, abs=1e-15)


def test_ramp_input_crosses_its_level_at_the_given_instants():
    edges = 20.1e-9 + 40e-9 * np.arange(7)
    crossings = edges - 0.5e-9
    cycles = [(0.45, direction) for direction in model.RAMP_CYCLES] + [(0.0, 0), (1.2, 0)]
    times, levels = model.ramp_input(edges, crossings, cycles, 40e-9)
    assert np.all(np.diff(times) > 0)
    for edge, crossing, (level, direction) in zip(edges, crossings, cycles):
        if direction:
            assert np.interp(crossing, times, levels) == pytest.approx(0.45, abs=1e-12)
            slope = (np.interp(crossing + 1e-9, times, levels) - np.interp(crossing - 1e-9, times, levels)) / 2e-9
            assert slope == pytest.approx(direction * 1e7, rel=1e-9)
            assert np.interp(crossing - 15e-9, times, levels) == pytest.approx(0.45 - direction * 0.12, abs=1e-9)
            # the ramp's end level stays through the hold, while s_in is open
            assert np.interp(edge + 19e-9, times, levels) == pytest.approx(0.45 + direction * 0.03, abs=1e-9)
        else:
            assert np.interp(edge - 10e-9, times, levels) == pytest.approx(level)
            assert np.interp(edge + 19e-9, times, levels) == pytest.approx(level)
    with pytest.raises(MeasureError):
        model.ramp_input(edges, edges - 25e-9, cycles, 40e-9)
    with pytest.raises(MeasureError):
        model.ramp_input(edges[:4], crossings, cycles, 40e-9)
    with pytest.raises(MeasureError):
        model.ramp_input(edges[::-1], crossings[::-1], cycles, 40e-9)


def test_regular_clock_repeats_a_normal_cycle():
    times, levels, stop = model.regular_clock(20.05e-9, 40e-9, 3, 1.2)
    assert stop == pytest.approx(140.05e-9)
    rising = post.crossings(times, levels, 0.6, rising=True)
    falling = post.crossings(times, levels, 0.6, rising=False)
    assert list(rising) == pytest.approx([20.1e-9, 60.1e-9, 100.1e-9], abs=1e-15)
    assert list(falling) == pytest.approx([40.1e-9, 80.1e-9, 120.1e-9], abs=1e-15)
    assert times[-1] <= stop


def test_tracking_lag_follows_the_table():
    ron = [(0.3, 700.0), (0.5, 900.0), (0.8, 1000.0)]
    assert model.tracking_lag(ron, 0.45, 100, 1e-12) == pytest.approx(0.95e-9)
    assert model.tracking_lag(ron, 0.2, 100, 2e-12) == pytest.approx(1.6e-9)


def test_output_limits_enclose_vcm():
    assert model.limits(0.054, 1.006, 0.75) == {"out_low_v": 0.054, "out_high_v": 1.006}
    for low, high in ((1.006, 0.054), (0.8, 1.0), (0.05, 0.7)):
        with pytest.raises(MeasureError):
            model.limits(low, high, 0.75)


def test_noise_parameters_add_the_rest_in_power():
    terms = model.noise_parameters({"ktc_uvrms": 65.0, "hold_uvrms": 300.0, "track_uvrms": 400.0, "total_uvrms": 1})
    assert terms["noise_ktc_v"] == pytest.approx(65e-6)
    assert terms["noise_rest_v"] == pytest.approx(500e-6)
    terms = model.noise_parameters({"ktc_uvrms": 65.0, "hold_uvrms": 400.0, "track_uvrms": 300.0})
    assert terms["noise_rest_v"] == pytest.approx(500e-6)
    for figures in ({"ktc_uvrms": 65.0, "hold_uvrms": 300.0}, {"ktc_uvrms": 65.0, "hold_uvrms": -3.0, "track_uvrms": 4.0},
                    {"ktc_uvrms": 0.0, "hold_uvrms": 3.0, "track_uvrms": 4.0},
                    {"ktc_uvrms": "x", "hold_uvrms": 3.0, "track_uvrms": 4.0}):
        with pytest.raises(MeasureError):
            model.noise_parameters(figures)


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


def hold_record(values, period=40e-9):
    # p2 high over the second half of each period with 100 ps edges, out at each value through its hold
    time = np.arange(0, period * len(values) + 0.05e-9, 0.05e-9)
    phase = np.mod(time, period)
    p2 = 1.2 * np.clip((phase - period / 2) / 0.1e-9, 0, 1)
    cycle = np.minimum((time // period).astype(int), len(values) - 1)
    out = np.where(phase > period / 2, np.asarray(values)[cycle], 0.75)
    return {"time": time, "out": out, "p2": p2}


def test_sine_pairs_read_both_at_the_transistors_hold_instants():
    values = [0.40, 0.45, 0.50, 0.55, 0.60]
    transistors = hold_record(values)
    shifted = hold_record([0.40, 0.45, 0.5003, 0.5495, 0.60])
    held, predicted = model.sine_pairs(transistors, shifted, 1.2, count=3)
    assert list(held) == pytest.approx([0.50, 0.55, 0.60])
    assert post.worst(predicted - held) == pytest.approx(-0.5e-3, abs=1e-9)
    held, predicted = model.sine_pairs(shifted, transistors, 1.2, count=3)
    assert post.worst(predicted - held) == pytest.approx(0.5e-3, abs=1e-9)
    # the model's out is read at the transistors' instants, so a late model shows as a difference
    late = dict(transistors, time=transistors["time"] + 2.5e-9)
    held, predicted = model.sine_pairs(transistors, late, 1.2, count=3)
    assert list(predicted) == pytest.approx([0.50, 0.55, 0.60])
    late = dict(transistors, time=transistors["time"] + 20e-9)
    held, predicted = model.sine_pairs(transistors, late, 1.2, count=3)
    assert list(predicted) == pytest.approx([0.75, 0.75, 0.75])
    with pytest.raises(MeasureError):
        model.sine_pairs(transistors, shifted, 1.2, count=6)


def test_first_edge_of_a_clock():
    times, levels = np.array([0, 20e-9, 20.1e-9, 40e-9, 40.1e-9, 60e-9, 60.1e-9]), np.array([0, 0, 1.2, 1.2, 0, 0, 1.2])
    assert model.first_edge((times, levels)) == pytest.approx(20.05e-9)
    assert model.clock_period((times, levels)) == pytest.approx(40e-9)
    with pytest.raises(MeasureError):
        model.first_edge((times, np.full_like(times, 1.2)))

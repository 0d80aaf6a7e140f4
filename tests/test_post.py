import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))

import post  # noqa: E402

VDD = 1.2
PERIOD = 40e-9


def clock(time, high_from=20e-9, period=PERIOD):
    # p2 high in the second half of each period, with 100 ps edges
    phase = np.mod(time, period)
    level = np.clip((phase - high_from) / 100e-12, 0, 1)
    level = np.where(phase > period - 100e-12, np.clip((period - phase) / 100e-12, 0, 1), level)
    return VDD * level


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# records

def test_missing_record_fails(tmp_path):
    with pytest.raises(post.MeasureError):
        post.read_table(str(tmp_path / "none.txt"))


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time out p2\n0 0.5 0\n1e-9 nan? 0\n")
    with pytest.raises(post.MeasureError):
        post.read_table(str(path))


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("time out p2\n0 0.5 0\n1e-9 0.5\n")
    with pytest.raises(post.MeasureError):
        post.read_table(str(path))


def test_complex_columns_join(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("frequency va va\n1e3 1.0 -2.0\n1e4 3.0 4.0\n")
    table = post.read_table(str(path))
    assert table["va"][1] == pytest.approx(3 + 4j)


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "ok.txt"
    path.write_text("time out\n0 0.5\n1e-9 0.5\n")
    with pytest.raises(post.MeasureError):
        post.column(post.read_table(str(path)), "p2")


# edges and held values

def test_crossings_tell_rising_from_falling():
    time = np.linspace(0, 100e-9, 10001)
    phase = clock(time)
    rising = post.crossings(time, phase, VDD / 2, rising=True)
    falling = post.crossings(time, phase, VDD / 2, rising=False)
    assert rising[0] == pytest.approx(20.05e-9, abs=1e-12)
    assert falling[0] == pytest.approx(39.95e-9, abs=1e-12)


def test_held_sample_is_read_18ns_after_p2_rises():
    # out ramps at 1 V/us, so a read 1 ns off is 1 mV off
    time = np.linspace(0, 120e-9, 120001)
    out = 0.3 + time * 1e6
    samples = post.held_samples(time, out, clock(time), VDD)
    expected = 0.3 + (np.array([20.05e-9, 60.05e-9, 100.05e-9]) + 18e-9) * 1e6
    assert samples == pytest.approx(expected, abs=1e-6)


def test_read_after_the_hold_ends_fails():
    time = np.linspace(0, 80e-9, 8001)
    short = clock(time, high_from=25e-9)
    with pytest.raises(post.MeasureError):
        post.held_samples(time, np.zeros_like(time), short, VDD)


def test_no_hold_fails():
    time = np.linspace(0, 80e-9, 801)
    with pytest.raises(post.MeasureError):
        post.held_samples(time, np.zeros_like(time), np.zeros_like(time), VDD)


# settling

def stretched_record(finals, tails):
    # holds of 220 ns from 20 ns on, each settling exponentially on its final value
    period = 260e-9
    time = np.linspace(0, period * len(finals), 200001)
    phase = clock(time, high_from=40e-9, period=period)
    out = np.full_like(time, 0.75)
    for index, (final, tail) in enumerate(zip(finals, tails)):
        start = index * period + 40.05e-9
        inside = (time >= start) & (time < (index + 1) * period - 100e-12)
        elapsed = time[inside] - start
        out[inside] = final + tail * np.exp(-elapsed / 3e-9)
    return time, out, phase


def test_settling_error_is_early_less_late():
    finals, tails = [0.35, 0.75, 0.55], [-2e-3, 4e-3, 1e-3]
    time, out, phase = stretched_record(finals, tails)
    errors = post.settling_errors(time, out, phase, VDD)
    expected = np.array(tails) * math.exp(-18 / 3)
    assert errors == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("tails", [[-2e-3, 6e-3, 1e-3], [6e-3, -2e-3, 1e-3], [1e-3, -2e-3, -6e-3]])
def test_worst_settling_in_any_order(tails):
    time, out, phase = stretched_record([0.35, 0.75, 0.55], tails)
    errors = post.settling_errors(time, out, phase, VDD)
    assert abs(post.worst(errors)) == pytest.approx(6e-3 * math.exp(-6), rel=1e-3)


def test_normal_holds_before_a_stretched_one_are_not_read():
    # two 20 ns holds, then one of 220 ns: only the last is a stretched hold
    time = np.linspace(0, 400e-9, 400001)
    phase = np.where(time < 80e-9, clock(time), 0.0)
    phase = np.where((time >= 100e-9) & (time < 320e-9), VDD, phase)
    out = np.where(time < 100e-9, 0.75, 0.35 + 1e-3 * np.exp(-(time - 100e-9) / 3e-9))
    errors = post.settling_errors(time, out, phase, VDD)
    assert len(errors) == 1
    assert errors[0] == pytest.approx(1e-3 * math.exp(-6), rel=1e-3)


def test_short_holds_give_no_settling_figure():
    time = np.linspace(0, 200e-9, 20001)
    with pytest.raises(post.MeasureError):
        post.settling_errors(time, np.zeros_like(time), clock(time), VDD)


@pytest.mark.parametrize("inputs", [[0.35, 0.55, 0.75], [0.75, 0.35, 0.55], [0.55, 0.75, 0.35]])
def test_line_error_of_a_bent_middle_level(inputs):
    # a 3 mV bend at the middle level leaves 2 mV there and -1 mV at the ends
    inputs = np.array(inputs)
    held = inputs + np.where(inputs == 0.55, 3e-3, 0.0)
    residuals = post.line_residuals(inputs, held)
    assert post.worst(residuals) == pytest.approx(2e-3, rel=1e-6)
    assert residuals[inputs == 0.35][0] == pytest.approx(-1e-3, rel=1e-6)


def test_gain_and_offset_leave_no_line_error():
    inputs = np.array([0.35, 0.75, 0.35, 0.55, 0.6])
    assert np.max(np.abs(post.line_residuals(inputs, 0.99 * inputs + 2e-3))) < 1e-12


def test_line_through_two_levels_fails():
    with pytest.raises(post.MeasureError):
        post.line_residuals([0.35, 0.75, 0.35], [0.35, 0.75, 0.35])


@pytest.mark.parametrize("points", [11, 4001])
def test_time_above_a_level(points):
    # 1.0 V up to 1.2 V in 1 ns and back: 1 ns above 1.1 V
    time = np.linspace(0, 2e-9, points)
    signal = 1.2 - 0.2 * np.abs(time - 1e-9) / 1e-9
    peak, above = post.excursion(time, signal, 1.1)
    assert peak == pytest.approx(1.2)
    assert above == pytest.approx(1e-9, rel=1e-6)
    assert post.excursion(time, signal, 1.3)[1] == 0


def test_step_figures_from_record(tmp_path):
    finals = [0.35, 0.75, 0.55]
    time, out, phase = stretched_record(finals, [0, 0, 0])
    out = out + np.where(np.abs(out - 0.55) < 1e-9, 3e-3, 0.0)
    vin = np.interp(time, [0, 259e-9, 260e-9, 519e-9, 520e-9, time[-1]], [0.35, 0.35, 0.75, 0.75, 0.55, 0.55])
    x = 0.75 + 0.55 * np.exp(-((time - 300.5e-9) / 0.5e-9) ** 2)
    write_table(tmp_path / "step.txt", {"time": time, "out": out, "p2": phase, "x": x, "vin": vin})
    figures = post.run_step(str(tmp_path), VDD)
    assert figures["line_error_mv"] == pytest.approx(2, rel=1e-3)
    assert figures["x_peak_v"] == pytest.approx(1.3, abs=1e-3)
    # above 1.2 V while exp(-u^2) > 0.45/0.55
    assert figures["x_above_vdd_ns"] == pytest.approx(math.sqrt(math.log(0.55 / 0.45)), rel=0.01)


def test_step_without_the_summing_node_fails(tmp_path):
    time, out, phase = stretched_record([0.35, 0.75, 0.55], [0, 0, 0])
    write_table(tmp_path / "step.txt", {"time": time, "out": out, "p2": phase, "vin": out})
    with pytest.raises(post.MeasureError):
        post.run_step(str(tmp_path), VDD)


# adc load

def load_record(levels, tails, vin=0.55):
    # two stretched holds, each after an adc capacitor left at the given level
    time, out, phase = stretched_record([vin + 0.1e-3, vin - 0.2e-3], tails)
    last = np.where(time < 260e-9, levels[0], levels[1])
    adc = out + np.where(np.mod(time, 260e-9) > 40e-9, 0.05e-3, 0.0)
    return {"time": time, "out": out, "p2": phase, "vin": np.full_like(time, vin), "adc": adc, "last": last}


@pytest.mark.parametrize("levels, tails", [((0.0, VDD), (-2e-3, 4e-3)), ((VDD, 0.0), (4e-3, -2e-3))])
def test_load_figures_follow_the_precharge(tmp_path, levels, tails):
    write_table(tmp_path / "load.txt", load_record(levels, tails))
    figures = post.run_load(str(tmp_path), VDD)
    assert figures["settle_zero_mv"] == pytest.approx(2 * math.exp(-6), rel=1e-3)
    assert figures["settle_supply_mv"] == pytest.approx(4 * math.exp(-6), rel=1e-3)
    assert figures["settle_mv"] == pytest.approx(4 * math.exp(-6), rel=1e-3)
    zero_error = 0.1 if levels[0] == 0 else -0.2
    assert figures["error_zero_mv"] == pytest.approx(zero_error - 2 * math.exp(-6), abs=1e-4)
    assert figures["lag_supply_mv"] == pytest.approx(0.05, rel=1e-3)


def test_load_with_one_precharge_twice_fails(tmp_path):
    write_table(tmp_path / "load.txt", load_record((0.0, 0.0), (1e-3, 1e-3)))
    with pytest.raises(post.MeasureError):
        post.run_load(str(tmp_path), VDD)


def test_load_without_the_adc_node_fails(tmp_path):
    record = load_record((0.0, VDD), (1e-3, 1e-3))
    del record["adc"]
    write_table(tmp_path / "load.txt", record)
    with pytest.raises(post.MeasureError):
        post.run_load(str(tmp_path), VDD)


# input range

LEVELS = np.round(np.arange(0.1, 1.0001, 0.05), 3)


def staircase(low_bend=0.0, high_bend=0.0):
    # a line from 0.3 to 0.8 V, bending by the given volts per 50 mV step outside it
    held = 0.98 * LEVELS + 0.01
    held = held + low_bend * np.clip((0.3 - LEVELS) / 0.05, 0, None)
    held = held + high_bend * np.clip((LEVELS - 0.8) / 0.05, 0, None)
    return held


def test_range_of_a_straight_staircase_is_all_of_it():
    held = staircase()
    assert post.input_range(LEVELS, held, held) == pytest.approx((0.1, 1.0, 0, 0), abs=1e-9)


@pytest.mark.parametrize("low_bend, high_bend, expected", [
    (-10e-3, 0, (0.3, 1.0)), (0, -10e-3, (0.1, 0.8)), (-10e-3, 10e-3, (0.3, 0.8))])
def test_range_cut_at_either_end(low_bend, high_bend, expected):
    held = staircase(low_bend, high_bend)
    low, high, line, settle = post.input_range(LEVELS, held, held)
    assert (low, high) == pytest.approx(expected)
    assert line < 2e-3


def test_range_in_any_order():
    held = staircase(-10e-3, 0)
    order = np.random.default_rng(3).permutation(len(LEVELS))
    assert post.input_range(LEVELS[order], held[order], held[order])[:2] == pytest.approx((0.3, 1.0))
    assert post.input_range(LEVELS[::-1], held[::-1], held[::-1])[:2] == pytest.approx((0.3, 1.0))


def test_range_cut_by_settling():
    held = staircase()
    late = held.copy()
    late[LEVELS == 0.85] -= 0.6e-3
    late[LEVELS == 0.2] += 0.4e-3
    low, high, line, settle = post.input_range(LEVELS, held, late)
    assert (low, high) == pytest.approx((0.1, 0.8))
    assert settle == pytest.approx(0.4e-3)


def test_range_line_error_just_inside_the_limit():
    # a line through five even levels leaves 0.4 of an end level's bend there and at its neighbour
    levels = np.array([0.45, 0.5, 0.55, 0.6, 0.65])
    for bend, expected in ((4.9e-3, (0.45, 0.65)), (5.1e-3, (0.5, 0.65))):
        held = levels + np.where(levels == 0.45, bend, 0.0)
        assert post.input_range(levels, held, held)[:2] == pytest.approx(expected)


@pytest.mark.parametrize("inputs, early", [
    ([0.45, 0.55, 0.55, 0.6], [0.45, 0.55, 0.55, 0.6]),
    ([0.45, 0.5, 0.6, 0.65], [0.45, 0.5, 0.6, 0.65]),
    ([0.5, 0.55], [0.5, 0.55]),
    ([0.5, 0.55, 0.6], [0.5, math.nan, 0.6]),
    ([0.5, 0.55, 0.6], [0.5, 0.55]),
    ([0.5, 0.55, 0.6], [0.5, 0.56, 0.6])])
def test_range_of_a_garbled_staircase_fails(inputs, early):
    with pytest.raises(post.MeasureError):
        post.input_range(inputs, early, np.resize(np.asarray(early, float), len(inputs)))


def test_input_range_from_record(tmp_path):
    held = staircase(0, -10e-3)
    time, out, phase = stretched_record(held, np.full(len(held), 1e-3))
    period = 260e-9
    vin = LEVELS[np.minimum((time // period).astype(int), len(LEVELS) - 1)]
    x = np.full_like(time, 0.75)
    write_table(tmp_path / "inputrange.txt", {"time": time, "out": out, "p2": phase, "x": x, "vin": vin})
    figures = post.run_inputrange(str(tmp_path), VDD)
    assert (figures["range_low_v"], figures["range_high_v"]) == pytest.approx((0.1, 0.8))
    assert figures["range_settle_mv"] == pytest.approx(math.exp(-6), rel=1e-3)
    assert figures["range_gain"] == pytest.approx(0.98, rel=1e-4)


# overrange

OVERRANGE = np.array([0.55, 0.55, 0.35, 0.55, 0.75, 0.55, 0.0, 0.55, 0.35, 0.55, 1.2, 0.55, 0.75, 0.55])


def test_recovery_against_the_samples_far_from_the_overrange():
    held = OVERRANGE + 0.2e-3
    held[7] += 0.3e-3
    held[8] -= 0.1e-3
    held[5] += 0.05e-3
    held[11] -= 0.4e-3
    events, errors = post.overrange_recovery(OVERRANGE, held)
    assert list(events) == [6, 10]
    assert errors["next"] == pytest.approx([0.3e-3, -0.4e-3])
    assert errors["second"] == pytest.approx([-0.1e-3, 0.0])
    assert errors["before"] == pytest.approx([0.05e-3, 0.0])


def test_worst_recovery_in_either_order():
    for first, second in ((0.3e-3, -0.4e-3), (-0.4e-3, 0.3e-3)):
        held = OVERRANGE.copy()
        held[7], held[11] = OVERRANGE[7] + first, OVERRANGE[11] + second
        assert post.worst(post.overrange_recovery(OVERRANGE, held)[1]["next"]) == pytest.approx(-0.4e-3)


@pytest.mark.parametrize("inputs", [
    OVERRANGE.clip(0.35, 0.75),
    np.array([0.55, 0.55, 0.35, 0.0, 0.55, 0.35]),
    np.array([0.55, 0.55, 0.35, 0.55, 0.0, 1.2]),
    np.append(OVERRANGE, np.nan)])
def test_overrange_without_its_samples_fails(inputs):
    with pytest.raises(post.MeasureError):
        post.overrange_recovery(inputs, np.resize(OVERRANGE, len(inputs)))


def test_overrange_figures_from_record(tmp_path):
    time = np.linspace(0, len(OVERRANGE) * PERIOD, len(OVERRANGE) * 400 + 1)
    phase = clock(time)
    index = np.minimum(((time - 20e-9) // PERIOD).astype(int), len(OVERRANGE) - 1).clip(0)
    held = OVERRANGE + np.where(np.arange(len(OVERRANGE)) == 11, -0.4e-3, 0.0)
    out = np.where(phase > VDD / 2, held[index], 0.75)
    level = OVERRANGE[np.minimum(((time + 10e-9) // PERIOD).astype(int), len(OVERRANGE) - 1)]
    x = 0.75 + 0.6 * np.exp(-((time - 260.5e-9) / 0.5e-9) ** 2)
    # every bootstrap net at 0 V but the boosted gate, which reaches 1.5 V once
    nets = {name: np.zeros_like(time) for name in
            ("vin", "a", "p1", "p1b", "p1ab", "vdd", "vss", "top", "bottom", "pgate", "off_mid", "sense", "request")}
    nets["gate"] = 1.5 * np.exp(-((time - 300e-9) / 0.5e-9) ** 2)
    write_table(tmp_path / "overrange.txt", {"time": time, "out": out, "p2": phase, "x": x, "level": level, **nets})
    figures = post.run_overrange(str(tmp_path), VDD)
    assert figures["recovery_mv"] == pytest.approx(-0.4, rel=1e-6)
    assert figures["stress_v"] == pytest.approx(1.5, rel=1e-3)
    assert figures["x_peak_v"] == pytest.approx(1.35, abs=1e-3)
    assert figures["out_peak_v"] == pytest.approx(1.2)
    assert figures["out_min_v"] == pytest.approx(0.0)


def test_overrange_without_the_bootstrap_nets_fails(tmp_path):
    time = np.linspace(0, len(OVERRANGE) * PERIOD, len(OVERRANGE) * 400 + 1)
    phase = clock(time)
    index = np.minimum(((time - 20e-9) // PERIOD).astype(int), len(OVERRANGE) - 1).clip(0)
    level = OVERRANGE[np.minimum(((time + 10e-9) // PERIOD).astype(int), len(OVERRANGE) - 1)]
    out = np.where(phase > VDD / 2, OVERRANGE[index], 0.75)
    write_table(tmp_path / "overrange.txt", {"time": time, "out": out, "p2": phase, "x": out, "level": level})
    with pytest.raises(post.MeasureError):
        post.run_overrange(str(tmp_path), VDD)


# linearity fit

def sampled_sine(amplitude=0.2, delay=0.3, count=100, cycles=7):
    angle = 2 * math.pi * cycles * np.arange(count) / count - delay
    return amplitude * np.sin(angle)


def test_delayed_sine_leaves_no_residual():
    samples = 0.55 + 0.98 * sampled_sine(delay=0.41)
    residuals, _ = post.sine_residuals(samples, 7)
    assert np.max(np.abs(residuals)) < 1e-9


@pytest.mark.parametrize("cubic", [0.25, -0.25, 0.5])
def test_cubic_term_is_found_at_its_size(cubic):
    # a cubic term leaves its third harmonic, of amplitude cubic A^3/4
    signal = sampled_sine()
    residuals, _ = post.sine_residuals(0.55 + signal + cubic * signal**3, 7)
    expected = abs(cubic) * 0.2**3 / 4
    assert abs(post.worst(residuals)) == pytest.approx(expected, rel=0.02)
    peak = np.argmax(signal)
    assert np.sign(residuals[peak]) == np.sign(cubic)


def test_worst_residual_in_both_orders():
    for first, second in ((3e-3, -1e-3), (-1e-3, 3e-3)):
        values = np.zeros(10)
        values[2], values[7] = first, second
        assert post.worst(values) == pytest.approx(3e-3)


def test_linearity_figure_from_record(tmp_path):
    # held samples of a sine with a 1 mV cubic residue, read from a waveform
    count, cycles = 102, 7
    time = np.linspace(0, count * PERIOD, count * 400 + 1)
    phase = clock(time)
    starts = post.crossings(time, phase, VDD / 2)
    signal = 0.2 * np.sin(2 * math.pi * cycles * np.arange(len(starts)) / 100)
    held = 0.55 + signal + 0.5 * signal**3
    out = np.full_like(time, 0.75)
    for start, value in zip(starts, held):
        out[(time >= start) & (time < start + 19.8e-9)] = value
    write_table(tmp_path / "linearity.txt", {"time": time, "out": out, "p2": phase})
    figures = post.run_linearity(str(tmp_path), VDD)
    assert figures["fit_error_mv"] == pytest.approx(0.5 * 0.2**3 / 4 * 1e3, rel=0.03)
    assert figures["amplitude_mv"] == pytest.approx(200 + 0.5 * 3 * 0.2**3 / 4 * 1e3, rel=0.01)


def test_too_few_samples_fail(tmp_path):
    time = np.linspace(0, 10 * PERIOD, 4001)
    write_table(tmp_path / "linearity.txt", {"time": time, "out": np.full_like(time, 0.5), "p2": clock(time)})
    with pytest.raises(post.MeasureError):
        post.run_linearity(str(tmp_path), VDD)


# offset

@pytest.mark.parametrize("shift", [3e-3, -3e-3])
def test_offset_sign(tmp_path, shift):
    time = np.linspace(0, 3 * PERIOD, 3001)
    phase = clock(time)
    out = np.where(phase > VDD / 2, 0.55 + shift, 0.75)
    write_table(tmp_path / "offset.txt", {"time": time, "out": out, "p2": phase, "vin": np.full_like(time, 0.55)})
    assert post.run_offset(str(tmp_path), VDD)["offset_mv"] == pytest.approx(shift * 1e3, rel=1e-6)


def test_startup_reads_the_first_hold(tmp_path):
    time = np.linspace(0, 3 * PERIOD, 3001)
    phase = clock(time)
    out = np.where(phase > VDD / 2, np.where(time < PERIOD, 0.47, 0.4501), 0.75)
    write_table(tmp_path / "startup.txt", {"time": time, "out": out, "p2": phase, "vin": np.full_like(time, 0.45)})
    figures = post.run_startup(str(tmp_path), VDD)
    assert figures["startup_error_mv"] == pytest.approx(20, rel=1e-6)
    assert figures["startup_last_error_mv"] == pytest.approx(0.1, rel=1e-4)


def test_startup_with_one_hold_fails(tmp_path):
    time = np.linspace(0, PERIOD, 1001)
    phase = clock(time)
    write_table(tmp_path / "startup.txt", {"time": time, "out": np.full_like(time, 0.45), "p2": phase, "vin": np.full_like(time, 0.45)})
    with pytest.raises(post.MeasureError):
        post.run_startup(str(tmp_path), VDD)


# loop gain and margins

def two_pole(frequency, dc=1000.0, first=1e5, second=4e8):
    s = 1j * frequency
    return dc / ((1 + s / first) * (1 + s / second))


def test_margins_of_a_known_two_pole_loop():
    frequency = np.logspace(3, 10, 701)
    gain = two_pole(frequency)
    # closed form: |T| = 1 where f^2 = ...; solve numerically on a fine grid
    fine = np.logspace(7, 9, 200001)
    magnitude = np.abs(two_pole(fine))
    crossing = fine[np.argmin(np.abs(magnitude - 1))]
    margin = 180 - math.degrees(math.atan(crossing / 1e5) + math.atan(crossing / 4e8))
    ugf, pm = post.margins(frequency, gain)
    assert ugf == pytest.approx(crossing, rel=2e-3)
    assert pm == pytest.approx(margin, abs=0.3)


def test_positive_feedback_fails():
    frequency = np.logspace(3, 10, 701)
    with pytest.raises(post.MeasureError):
        post.margins(frequency, -two_pole(frequency))


def test_loop_below_unity_fails():
    frequency = np.logspace(3, 10, 701)
    with pytest.raises(post.MeasureError):
        post.margins(frequency, two_pole(frequency) / 2000)


def analytic_loop(frequency):
    s = 2j * math.pi * frequency
    first = 1e-3 * 100e3 / (1 + s * 100e3 * 1e-12)
    divider_bottom = 9e3 / (1 + s * 9e3 * 0.2e-12)
    load = 1 / (1 / 10e3 + s * 0.5e-12 + 1 / (1e3 + divider_bottom))
    return first * load / (500 + load) * divider_bottom / (1e3 + divider_bottom)


def test_probe_gives_the_known_loop_gain(tmp_path):
    deck = os.path.join(HERE, "cases", "tian_loop.sp")
    subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, check=True, capture_output=True)
    table = post.read_table(str(tmp_path / "loop_case.txt"))
    frequency = table["frequency"].real
    gain = post.loop_gain(table["va"], table["vb"], table["ib"])
    expected = analytic_loop(frequency)
    assert np.max(np.abs(gain / expected - 1)) < 1e-3
    ugf, pm = post.margins(frequency, gain)
    reference_ugf, reference_pm = post.margins(frequency, expected)
    assert ugf == pytest.approx(reference_ugf, rel=1e-3)
    assert pm == pytest.approx(reference_pm, abs=0.1)


def test_loop_refuses_an_operating_point_off_vheld(tmp_path):
    write_table(tmp_path / "loop_op.txt", {"vcm_ota": [0.75], "vheld": [0.55], "x_hold": [0.7502], "out_hold": [0.5531]})
    with pytest.raises(post.MeasureError):
        post.run_loop(str(tmp_path))


def write_loop(path, frequency, gain):
    # probe records whose double injection gives gain: tv = ti = 2 gain + 1
    both = 2 * gain + 1
    columns = [("frequency", frequency), ("frequency", np.zeros_like(frequency)),
               ("va", -both.real), ("va", -both.imag), ("vb", np.ones_like(frequency)), ("vb", np.zeros_like(frequency))]
    ib = -both / (1 + both)
    columns += [("ib", ib.real), ("ib", ib.imag)]
    with open(path, "w") as handle:
        handle.write(" ".join(name for name, _ in columns) + "\n")
        for row in zip(*(values for _, values in columns)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


LOOP_STATES = {"hold": 4e8, "track": 2e8, "released": 1e8}


def loop_records(folder, states):
    write_table(folder / "loop_op.txt", {"vcm_ota": [0.75], "vheld": [0.55], "x_hold": [0.7502], "out_hold": [0.5502]})
    frequency = np.logspace(3, 10, 701)
    for state, second in states.items():
        write_loop(folder / f"loop_{state}.txt", frequency, two_pole(frequency, second=second))
    return frequency


def test_loop_reads_each_state_from_its_own_record(tmp_path):
    frequency = loop_records(tmp_path, LOOP_STATES)
    figures = post.run_loop(str(tmp_path))
    for state, ugf_name, pm_name in (("hold", "ugf_mhz", "pm_deg"), ("track", "ugf_track_mhz", "pm_track_deg"),
                                     ("released", "ugf_released_mhz", "pm_released_deg")):
        ugf, pm = post.margins(frequency, two_pole(frequency, second=LOOP_STATES[state]))
        assert figures[ugf_name] == pytest.approx(ugf / 1e6, rel=1e-9)
        assert figures[pm_name] == pytest.approx(pm, abs=1e-9)
    # the three second poles give margins far apart, so a swapped record shows
    assert figures["pm_deg"] > figures["pm_track_deg"] + 5 > figures["pm_released_deg"] + 10


def test_loop_without_the_released_record_fails(tmp_path):
    loop_records(tmp_path, {"hold": 4e8, "track": 2e8})
    with pytest.raises(post.MeasureError):
        post.run_loop(str(tmp_path))


def test_post_exits_nonzero_on_a_missing_record(tmp_path):
    result = subprocess.run(
        [sys.executable, os.path.join(HERE, "..", "bench", "post.py"), "step"],
        env={**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"},
        capture_output=True, text=True)
    assert result.returncode == 1
    assert "settle_mv" not in result.stdout


def test_command_inputs_need_every_signoff_variable(monkeypatch):
    for key, value in (("SIGNOFF_DIR", "run"), ("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "n.spice"),
                       ("SIGNOFF_VDD", "1.08")):
        monkeypatch.setenv(key, value)
    monkeypatch.delenv("SIGNOFF_VHELD", raising=False)
    assert post.command_inputs() == ("run", "h.spice", "n.spice", {"vdd": "1.08"})
    monkeypatch.setenv("SIGNOFF_VHELD", "0.6")
    assert post.command_inputs()[3] == {"vdd": "1.08", "vheld": "0.6"}
    monkeypatch.setenv("SIGNOFF_VDD", "")
    with pytest.raises(post.MeasureError):
        post.command_inputs()
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(post.MeasureError):
        post.command_inputs()


def test_report_prints_every_figure_or_none(capsys):
    assert post.report("bench", {"ugf_mhz": 188.2, "pm_deg": 66.1}) == 0
    assert capsys.readouterr().out == "ugf_mhz = 188.2\npm_deg = 66.1\n"
    assert post.report("bench", {"ugf_mhz": 188.2, "pm_deg": float("nan")}) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "pm_deg" in captured.err


def test_simulate_reads_the_log_for_errors(tmp_path):
    good = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nset wr_vecnames\nop\nwrdata out.txt v(b)\n.endc\n.end\n"
    post.simulate(str(tmp_path), "good", good)
    assert post.read_table(str(tmp_path / "out.txt"))["v(b)"][0] == pytest.approx(0.5)
    # a missing vector leaves ngspice's exit code at 0
    bad = good.replace("wrdata out.txt v(b)", "wrdata bad.txt v(nowhere)")
    with pytest.raises(post.MeasureError):
        post.simulate(str(tmp_path), "bad", bad)

import math
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))

import model  # noqa: E402
import post  # noqa: E402
from post import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VCM = 0.75


def parameters(folder, **changes):
    lines = []
    with open(os.path.join(CASES, "model.par")) as handle:
        for line in handle:
            name = line.split()[0]
            if name in changes:
                if changes[name] is not None:
                    lines.append(f"{name} {changes[name]}\n")
            else:
                lines.append(line)
    with open(os.path.join(folder, "karsett.par"), "w") as handle:
        handle.writelines(lines)


def clock_stimulus(folder, signal):
    # 40 ns cycles with the clock high from 20 to 40 ns, input as given
    times = [0.0]
    clock = [0.0]
    for cycle in range(3):
        base = 40e-9 * cycle
        times += [base + 20e-9, base + 20.1e-9, base + 40e-9, base + 40.1e-9]
        clock += [0.0, 1.2, 1.2, 0.0]
    times.append(130e-9)
    clock.append(0.0)
    times = np.array(times)
    table = np.column_stack([times, [signal(t) for t in times], clock])
    np.savetxt(os.path.join(folder, "stimulus.txt"), table, fmt="%.9e")


def run_step(folder, noise=0, seed=1):
    runner = model.Runner(str(folder), None, None, {})
    runner.verilog("step", model.MODEL + [model.PWL_BENCH], "pwl_tb", {
        "PARAMETERS": '"karsett.par"', "STIMULUS": '"stimulus.txt"', "RECORD": '"model.txt"',
        "VCM": VCM, "NOISE": noise, "SEED": seed, "PRINT": 0.02})
    table = post.read_table(os.path.join(folder, "model.txt"))
    return table["time"], table["out"]


def average_gain(table, low, high):
    levels, gains = zip(*table)
    grid = np.linspace(low, high, 2001)
    return (high - low) / np.trapezoid(1 / np.interp(grid, levels, gains), grid)


@pytest.fixture(autouse=True)
def icarus():
    # a missing simulator must fail the tests, never skip them
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp are needed"


def test_held_value_refers_the_gain_error_to_vcm(tmp_path):
    parameters(tmp_path)
    clock_stimulus(tmp_path, lambda t: 0.45)
    time, out = run_step(tmp_path)
    held = post.value_at(time, out, 101e-9 + 18e-9)
    gain = average_gain([(0.3, 1000), (0.75, 3000), (0.8, 3000)], held, VCM) * 0.9
    expected = VCM + (0.45 - VCM) * gain / (1 + gain)
    assert held == pytest.approx(expected, abs=1e-6)
    assert abs(held - 0.45 * gain / (1 + gain)) > 1e-4


def test_offset_keeps_its_sign(tmp_path):
    clock_stimulus(tmp_path, lambda t: 0.45)
    held = {}
    for offset in (1e-3, -1e-3):
        parameters(tmp_path, offset_v=offset)
        time, out = run_step(tmp_path)
        held[offset] = post.value_at(time, out, 101e-9 + 18e-9)
    assert held[1e-3] - held[-1e-3] == pytest.approx(2e-3, abs=1e-6)


def test_slew_rate_follows_its_parameter(tmp_path):
    clock_stimulus(tmp_path, lambda t: 0.35)
    for slew in (1e8, 2e8):
        parameters(tmp_path, slew_hold_v_per_s=slew)
        time, out = run_step(tmp_path)
        assert model.slew_rate(time, out, 101e-9, 119e-9, falling=True) == pytest.approx(slew, rel=0.03)


def test_sample_lags_a_ramp_by_the_input_time_constant(tmp_path):
    # 10 mv/ns through (100 + 500) ohm on 1 pf lags by 0.6 ns, 6 mv
    parameters(tmp_path, ron_ohm=None)
    with open(tmp_path / "karsett.par", "a") as handle:
        handle.write("ron_ohm 0.3 500\nron_ohm 0.8 500\n")
    clock_stimulus(tmp_path, lambda t: 0.35 + 1e7 * max(0.0, t - 70e-9))
    time, out = run_step(tmp_path)
    held = post.value_at(time, out, 101e-9 + 18e-9)
    sample = 0.35 + 1e7 * (100.05e-9 + 0.4e-9 - 70e-9) - 1e7 * 0.6e-9
    gain = average_gain([(0.3, 1000), (0.75, 3000), (0.8, 3000)], held, VCM) * 0.9
    assert held == pytest.approx(VCM + (sample - VCM) * gain / (1 + gain), abs=0.1e-3)


def noise_samples(folder, seed=1, noise=1, count=400):
    runner = model.Runner(str(folder), None, None, {})
    name = f"noise_{seed}_{noise}"
    runner.verilog(name, model.MODEL + [model.SINE_BENCH], "sine_tb", {
        "PARAMETERS": '"karsett.par"', "RECORD": f'"{name}.txt"', "VCM": VCM, "SEED": seed, "NOISE": noise,
        "AMPLITUDE": 0.0, "CENTRE": 0.45, "COUNT": count})
    samples = model.read_samples(str(folder / f"{name}.txt"))
    assert len(samples) == count
    return samples


def test_each_noise_term_has_the_rms_of_its_parameter(tmp_path):
    for ktc, rest in ((100e-6, 0.0), (0.0, 300e-6), (100e-6, 300e-6)):
        parameters(tmp_path, noise_ktc_v=ktc, noise_rest_v=rest)
        assert np.std(noise_samples(tmp_path)) == pytest.approx(math.hypot(ktc, rest), rel=0.12)
    # the terms come from two generators, so they add in power and not in amplitude
    parameters(tmp_path, noise_ktc_v=300e-6, noise_rest_v=300e-6)
    assert np.std(noise_samples(tmp_path)) == pytest.approx(300e-6 * math.sqrt(2), rel=0.12)


def test_noise_repeats_with_its_seed_and_stays_off_without_it(tmp_path):
    parameters(tmp_path, noise_ktc_v=100e-6, noise_rest_v=300e-6)
    first, again, other = noise_samples(tmp_path), noise_samples(tmp_path), noise_samples(tmp_path, seed=2)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert np.ptp(noise_samples(tmp_path, noise=0)) < 1e-9


def test_out_stops_at_the_output_limits(tmp_path):
    clock_stimulus(tmp_path, lambda t: 0.35)
    parameters(tmp_path, out_low_v=0.4)
    time, out = run_step(tmp_path)
    assert post.value_at(time, out, 101e-9 + 18e-9) == pytest.approx(0.4, abs=1e-9)
    assert np.min(out) == pytest.approx(0.4, abs=1e-9)
    parameters(tmp_path, out_low_v=0.3)
    time, out = run_step(tmp_path)
    assert post.value_at(time, out, 101e-9 + 18e-9) == pytest.approx(0.35, abs=1e-3)
    assert np.min(out) > 0.34
    # out returns to vcm in track, above this limit
    parameters(tmp_path, out_high_v=0.7)
    time, out = run_step(tmp_path)
    assert post.value_at(time, out, 95e-9) == pytest.approx(0.7, abs=1e-9)
    assert np.max(out) == pytest.approx(0.7, abs=1e-9)


def test_missing_or_garbled_parameters_stop_the_model(tmp_path):
    clock_stimulus(tmp_path, lambda t: 0.45)
    parameters(tmp_path, beta=None)
    with pytest.raises(MeasureError):
        run_step(tmp_path)
    parameters(tmp_path, beta="0.9x")
    with pytest.raises(MeasureError):
        run_step(tmp_path)
    parameters(tmp_path, gain=None)
    with pytest.raises(MeasureError):
        run_step(tmp_path)
    for changes in ({"noise_rest_v": None}, {"noise_ktc_v": -1e-6}, {"out_high_v": 0.04},
                    {"out_low_v": None}, {"sample_ns": 0.8}):
        parameters(tmp_path, **changes)
        with pytest.raises(MeasureError):
            run_step(tmp_path)

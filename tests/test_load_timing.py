import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "records"))

import load_timing  # noqa: E402


def corner(sample, hold, end):
    return dict(zip(load_timing.PHASES, (sample, hold, end)))


def write_run(folder, name, lines):
    run = folder / "spec" / "step" / name
    run.mkdir(parents=True)
    (run / "run.log").write_text("\n".join(lines) + "\n")


def test_window_from_known_phases():
    rows, connect, settled, release = load_timing.window({"slow": corner(0.642, 1.408, 0.520),
                                                          "fast": corner(0.275, 0.671, 0.257)})
    assert rows["slow"]["connect_ns"] == pytest.approx(1.642)
    assert rows["fast"]["release_ns"] == pytest.approx(0.257)
    assert connect == pytest.approx(1.7)
    assert settled == pytest.approx(-0.592)
    assert release == pytest.approx(0.257)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_corner_in_either_order(order):
    values = {"a": corner(0.60, 1.2, 0.30), "b": corner(0.31, 0.9, 0.50)}
    rows, connect, settled, release = load_timing.window({name: values[name] for name in order})
    assert connect == pytest.approx(1.6)
    assert settled == pytest.approx(-0.8)
    assert release == pytest.approx(0.30)


def test_connect_rounds_up_but_not_an_exact_step():
    assert load_timing.window({"c": corner(0.6, 1.0, 0.3)})[1] == pytest.approx(1.6)
    assert load_timing.window({"c": corner(0.6001, 1.0, 0.3)})[1] == pytest.approx(1.7)


def test_margin_moves_the_connect():
    assert load_timing.window({"c": corner(0.64, 1.4, 0.5)}, margin=0.5)[1] == pytest.approx(1.2)


@pytest.mark.parametrize("values", [corner(1.5, 1.4, 0.5), corner(-0.1, 1.4, 0.5), corner(0.6, 1.4, -0.05),
                                    corner(0.6, math.nan, 0.5), {"p1a_fall_after_clk_ns": 0.6}])
def test_phases_out_of_order_or_missing_fail(values):
    with pytest.raises(load_timing.RecordError):
        load_timing.window({"c": values})


def test_no_corner_fails():
    with pytest.raises(load_timing.RecordError):
        load_timing.window({})


def test_phases_read_from_runs(tmp_path):
    write_run(tmp_path, "tt", ["p1a_fall_after_clk_ns = 0.4188", "p2_rise_after_clk_ns = 0.9819",
                               "p2_fall_after_clk_ns = 0.3682", "settle_mv = 0.01"])
    assert load_timing.phases(str(tmp_path)) == {"tt": corner(0.4188, 0.9819, 0.3682)}


def test_run_without_a_phase_fails(tmp_path):
    write_run(tmp_path, "tt", ["p1a_fall_after_clk_ns = 0.4188", "p2_rise_after_clk_ns = 0.9819"])
    with pytest.raises(load_timing.RecordError):
        load_timing.phases(str(tmp_path))


def test_no_runs_fail(tmp_path):
    with pytest.raises(load_timing.RecordError):
        load_timing.phases(str(tmp_path))


def test_deck_connect(tmp_path):
    deck = tmp_path / "load.sp"
    deck.write_text("title\n.param vdd=1.2\n.param connect=1.7n\n")
    assert load_timing.deck_connect(str(deck)) == pytest.approx(1.7)
    deck.write_text("title\n.param connect=1.7e-9\n")
    with pytest.raises(load_timing.RecordError):
        load_timing.deck_connect(str(deck))

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "records", "switches.py")
sys.path.insert(0, os.path.join(HERE, "..", "records"))

import switches  # noqa: E402


def write_run(folder, bench, corner, values):
    path = os.path.join(folder, "spec", bench, corner)
    os.makedirs(path, exist_ok=True)
    with open(os.path.join(path, "run.log"), "w") as handle:
        handle.write(f"Circuit: {bench}\n")
        for name, value in values.items():
            handle.write(f"{name} = {value}\n")


def ron_values(bootstrap, transmission):
    values = {}
    for level, value in bootstrap.items():
        values[f"ron_bootstrap_{level}mv_ohm"] = value
    for level, value in transmission.items():
        values[f"ron_transmission_{level}mv_ohm"] = value
    return values


def test_flatness_over_the_signal_range_only():
    curve = {0.0: 5.0, 0.3: 24.0, 0.55: 27.0, 0.8: 30.0, 1.2: 90.0}
    assert switches.flatness(curve) == pytest.approx((24.0, 30.0, 1.25))
    assert switches.flatness({0.3: 30.0, 0.55: 27.0, 0.8: 24.0}) == pytest.approx((24.0, 30.0, 1.25))
    with pytest.raises(switches.RecordError):
        switches.flatness({0.0: 5.0, 0.3: 24.0, 1.2: 90.0})


def test_ron_table_of_both_switches(tmp_path):
    levels = (0, 300, 550, 800)
    write_run(str(tmp_path), "ron", "ss_cold", ron_values(
        dict(zip(levels, (20, 24, 27, 30))), dict(zip(levels, (46, 92, 386, 200)))))
    text = switches.ron_record("title", str(tmp_path))
    lines = text.splitlines()
    assert lines[0] == "title"
    assert lines[3].split() == ["0.00", "20.0", "46.0"]
    assert lines[4].split() == ["0.30", "24.0", "92.0"]
    assert "ss_cold bootstrapped switch: 24.0 to 30.0 ohm, highest 25.0 % above lowest" in lines
    assert "ss_cold transmission gate: 92.0 to 386.0 ohm, highest 319.6 % above lowest" in lines


def test_ron_table_fails_on_a_missing_switch_or_level(tmp_path):
    write_run(str(tmp_path / "one"), "ron", "ss_cold", ron_values({300: 24, 550: 27, 800: 30}, {}))
    with pytest.raises(switches.RecordError):
        switches.ron_record("title", str(tmp_path / "one"))
    write_run(str(tmp_path / "two"), "ron", "ss_cold", ron_values({300: 24, 550: 27, 800: 30}, {300: 92, 800: 200}))
    with pytest.raises(switches.RecordError):
        switches.ron_record("title", str(tmp_path / "two"))
    with pytest.raises(switches.RecordError):
        switches.ron_record("title", str(tmp_path / "none"))


def test_sndr_table_puts_each_switch_in_its_column(tmp_path):
    ours, theirs = str(tmp_path / "ours"), str(tmp_path / "theirs")
    write_run(ours, "nyquist", "ss_cold", {"sndr_db": 73.7, "sfdr_db": 74.2, "stress_v": 1.18, "gate_bulk_v": 1.75})
    write_run(theirs, "nyquist", "ss_cold", {"sndr_db": 40.5, "sfdr_db": 41.0})
    lines = switches.sndr_record("title", ours, theirs).splitlines()
    assert lines[2].split() == ["ss_cold", "73.70", "74.20", "40.50", "41.00", "1.18", "1.75"]
    write_run(theirs, "nyquist", "ff_hot", {"sndr_db": 75.8, "sfdr_db": 76.0})
    with pytest.raises(switches.RecordError):
        switches.sndr_record("title", ours, theirs)


def test_sndr_table_fails_on_a_missing_figure(tmp_path):
    ours, theirs = str(tmp_path / "ours"), str(tmp_path / "theirs")
    write_run(ours, "nyquist", "tt", {"sndr_db": 76.6, "sfdr_db": 77.0, "stress_v": 1.27})
    write_run(theirs, "nyquist", "tt", {"sndr_db": 59.8, "sfdr_db": 60.1})
    result = subprocess.run([sys.executable, SCRIPT, "sndr", "title", ours, theirs], capture_output=True, text=True)
    assert result.returncode == 1 and "gate_bulk_v" in result.stderr

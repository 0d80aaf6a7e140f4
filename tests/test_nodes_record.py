import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "records", "nodes.py")
sys.path.insert(0, os.path.join(HERE, "..", "records"))

import nodes  # noqa: E402


def write_run(folder, run, voltages, log="run.log"):
    path = os.path.join(folder, "spec", "nodes", run)
    os.makedirs(path, exist_ok=True)
    with open(os.path.join(path, log), "w") as handle:
        handle.write("Circuit: ota node voltages\n")
        for node, value in voltages.items():
            handle.write(f"node_{node}_v = {value}\n")


def rows(lines):
    return {line.split()[0]: line for line in lines if line.split()[0] in ("fold1", "mir", "vbn", "out")}


def test_differences_above_3_mv_are_marked_either_way(tmp_path):
    schematic, extracted = str(tmp_path / "s"), str(tmp_path / "e")
    write_run(schematic, "ss_cold_vout_0.35", {"fold1": 0.86, "mir": 0.38, "vbn": 0.50, "out": 0.35})
    write_run(extracted, "ss_cold_vout_0.35", {"fold1": 0.8635, "mir": 0.3765, "vbn": 0.5029, "out": 0.35})
    lines = nodes.table(nodes.runs(schematic), nodes.runs(extracted), 3.0)
    found = rows(lines)
    assert found["fold1"].split()[3] == "3.50" and found["fold1"].endswith("over 3 mV")
    assert found["mir"].split()[3] == "-3.50" and found["mir"].endswith("over 3 mV")
    assert found["vbn"].split()[3] == "2.90" and "over" not in found["vbn"]
    assert "over" not in found["out"]
    assert lines[-1] == "2 of 4 differences over 3 mV"


def test_difference_is_extracted_less_schematic(tmp_path):
    schematic, extracted = str(tmp_path / "s"), str(tmp_path / "e")
    write_run(schematic, "ss_hot_vout_0.75", {"mir": 0.40})
    write_run(extracted, "ss_hot_vout_0.75", {"mir": 0.41})
    line = rows(nodes.table(nodes.runs(schematic), nodes.runs(extracted), 3.0))["mir"]
    assert line.split()[1:4] == ["0.40000", "0.41000", "10.00"]


def test_run_on_one_side_only_fails(tmp_path):
    schematic, extracted = str(tmp_path / "s"), str(tmp_path / "e")
    write_run(schematic, "ss_cold_vout_0.35", {"mir": 0.38})
    write_run(schematic, "ss_hot_vout_0.35", {"mir": 0.38})
    write_run(extracted, "ss_cold_vout_0.35", {"mir": 0.38})
    with pytest.raises(nodes.RecordError, match="ss_hot_vout_0.35"):
        nodes.table(nodes.runs(schematic), nodes.runs(extracted), 3.0)


def test_node_on_one_side_only_fails(tmp_path):
    schematic, extracted = str(tmp_path / "s"), str(tmp_path / "e")
    write_run(schematic, "ss_cold_vout_0.35", {"mir": 0.38, "fold1": 0.86})
    write_run(extracted, "ss_cold_vout_0.35", {"mir": 0.38})
    with pytest.raises(nodes.RecordError):
        nodes.table(nodes.runs(schematic), nodes.runs(extracted), 3.0)


def test_garbled_value_fails(tmp_path):
    write_run(str(tmp_path), "ss_cold_vout_0.35", {"mir": "0.38?"})
    with pytest.raises(nodes.RecordError, match="unparsed"):
        nodes.runs(str(tmp_path))


def test_failed_run_fails(tmp_path):
    path = tmp_path / "spec" / "nodes" / "ss_cold_vout_0.35"
    path.mkdir(parents=True)
    (path / "run.log").write_text("Error: no such vector xcore.xota.fold1\n")
    with pytest.raises(nodes.RecordError, match="no node voltage"):
        nodes.runs(str(tmp_path))


def test_script_exits_nonzero_without_runs(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, "title", str(tmp_path / "s"), str(tmp_path / "e")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))

import tables  # noqa: E402


def test_worst_is_nearest_the_limit_in_either_order():
    assert tables.worst({"min": 150}, [190.0, 188.2]) == 188.2
    assert tables.worst({"min": 150}, [188.2, 190.0]) == 188.2
    assert tables.worst({"max": 0.5}, [0.011, 0.003]) == 0.011
    assert tables.worst({"max": 0.5}, [0.003, 0.011]) == 0.011
    assert tables.worst({"min": -8, "max": 8}, [-0.13, 0.053]) == -0.13
    assert tables.worst({"min": -8, "max": 8}, [0.13, -0.053]) == 0.13


def test_values_keep_each_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nloop_ugf,tt vheld=0.35,237.3,MHz,schematic\n"
                    "loop_ugf,ss_hot vheld=0.35,188.2,MHz,schematic\noffset,\"tt, 3sigma of 30 samples\",-0.13,mV,x\n")
    values = tables.values_of(str(path))
    assert values["loop_ugf"] == {"tt": [237.3], "ss_hot": [188.2]}
    assert values["offset"] == {"tt": [-0.13]}
    path.write_text("row,where,value,unit,netlist\nloop_ugf,tt,abc,MHz,schematic\n")
    with pytest.raises(tables.TableError):
        tables.values_of(str(path))
    path.write_text("name,value\nloop_ugf,1\n")
    with pytest.raises(tables.TableError):
        tables.values_of(str(path))
    with pytest.raises(tables.TableError):
        tables.values_of(str(tmp_path / "missing.csv"))


def test_splice_needs_its_markers():
    document = ("text\n" + tables.BEGIN.format(source="x") + " (rows)\nold\n" + tables.END + "\nmore\n")
    assert "new" in tables.splice(document, "rows", "new", "x")
    assert "old" not in tables.splice(document, "rows", "new", "x")
    with pytest.raises(tables.TableError):
        tables.splice(document, "model", "new", "x")


def test_rows_with_samples_run_at_typical(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "offset"\nfigure = "offset.offset_mv"\nmin = -8\nmax = 8\nsamples = 30\n'
                      '[[spec]]\nname = "ugf"\nfigure = "loop.ugf_mhz"\nmin = 150\n')
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{limits}"\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\noffset,\"tt, 3sigma of 30 samples\",-0.13,mV,x\n"
                      "ugf,tt,237,MHz,x\nugf,ss_hot,188,MHz,x\n")
    table = tables.row_table([(str(config), str(values))])
    lines = table.splitlines()
    offset = lines.index("   * - offset")
    assert lines[offset + 3:offset + 7] == ["     - -0.1300", "     - ", "     - ", "     - "]
    ugf = lines.index("   * - ugf")
    assert lines[ugf + 3:ugf + 7] == ["     - 237.0", "     - not measured", "     - 188.0", "     - not measured"]

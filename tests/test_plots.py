import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "doc"))

import plots  # noqa: E402
from post import MeasureError  # noqa: E402

COUNT = 4096
CYCLES = 127
RATE = 25e6


def sine(amplitude=0.1, harmonics=(), cycles=CYCLES, count=COUNT):
    phase = 2 * math.pi * cycles * np.arange(count) / count
    signal = 0.55 + amplitude * np.sin(phase + 0.3)
    for order, dbc in harmonics:
        signal += amplitude * 10 ** (dbc / 20) * np.sin(order * phase + 1.1)
    return signal


def write_samples(path, values, count=None, fin=CYCLES * RATE / COUNT, extra=""):
    lines = [f"# fs_hz = {RATE:g}", f"# fin_hz = {fin!r}", f"# samples = {count or len(values)}",
             "# corner = ss_cold"]
    path.write_text("\n".join(lines) + "\n" + extra + "".join(f"{value:.9f}\n" for value in values))


# spectrum

def test_full_scale_and_half_scale_levels():
    assert plots.spectrum_dbfs(sine(0.2))[CYCLES] == pytest.approx(0, abs=0.01)
    assert plots.spectrum_dbfs(sine(0.1))[CYCLES] == pytest.approx(-6.02, abs=0.01)


def test_folded_harmonic_lands_in_its_bin():
    cycles = 1499
    assert plots.harmonic_bin(3, cycles, COUNT) == 401
    level = plots.spectrum_dbfs(sine(0.1, [(3, -60)], cycles=cycles))
    assert level[401] == pytest.approx(-66.02, abs=0.05)
    assert np.argmax(np.delete(level, [0, cycles])) == 401 - 1


# samples file

def test_samples_file_reads(tmp_path):
    path = tmp_path / "samples.txt"
    write_samples(path, sine())
    record = plots.read_samples(str(path))
    assert record["cycles"] == CYCLES
    assert record["corner"] == "ss_cold"
    assert len(record["samples"]) == COUNT


def test_garbled_samples_file_fails(tmp_path):
    path = tmp_path / "samples.txt"
    values = sine()
    write_samples(path, values[:10], count=COUNT, extra="0.55 0.56\n")
    with pytest.raises(MeasureError):
        plots.read_samples(str(path))


def test_short_samples_file_fails(tmp_path):
    path = tmp_path / "samples.txt"
    write_samples(path, sine()[:-1], count=COUNT)
    with pytest.raises(MeasureError):
        plots.read_samples(str(path))


def test_missing_header_or_file_fails(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("# fs_hz = 25e6\n# samples = 2\n0.5\n0.6\n")
    with pytest.raises(MeasureError):
        plots.read_samples(str(path))
    with pytest.raises(MeasureError):
        plots.read_samples(str(tmp_path / "none.txt"))


def test_incoherent_input_fails(tmp_path):
    path = tmp_path / "samples.txt"
    write_samples(path, sine(), fin=(CYCLES + 0.5) * RATE / COUNT)
    with pytest.raises(MeasureError):
        plots.read_samples(str(path))


# run folders

def make_run(folder, first_line="* run at ss, 1.08 V, -40 C, res wcs, cap wcs, hbt wcs", extracted=True,
             held=True):
    folder.mkdir(parents=True)
    parameters = ".param vheld=0.6\n" if held else ""
    (folder / "run.sp").write_text(f"{first_line}\n.temp -40\n.param vdd=1.08\n{parameters}"
                                   ".include cells.spice\n.param vheld=0.55\n")
    heading = "* core, extracted by Magic" if extracted else "* cells"
    (folder / "cells.spice").write_text(f"{heading}\n.subckt core a b\n.ends\n")


def test_run_names_corner_and_netlist(tmp_path):
    make_run(tmp_path / "ss_cold_vheld_0.6")
    make_run(tmp_path / "a" / "ss_cold_vheld_0.6", extracted=False)
    run = plots.Run(str(tmp_path / "ss_cold_vheld_0.6"))
    assert (run.corner, run.process, run.vdd, run.temp) == ("ss_cold", "ss", 1.08, -40)
    assert run.parameters == {"vheld": "0.6"}
    assert run.netlist == "extracted core"
    assert plots.Run(str(tmp_path / "a" / "ss_cold_vheld_0.6")).netlist == "schematic core"


def test_run_without_corner_line_fails(tmp_path):
    make_run(tmp_path / "ss_cold_vheld_0.6", first_line="* something else")
    with pytest.raises(MeasureError):
        plots.Run(str(tmp_path / "ss_cold_vheld_0.6"))


def test_run_folder_against_its_parameters_fails(tmp_path):
    make_run(tmp_path / "ss_cold_vheld_0.55")
    with pytest.raises(MeasureError):
        plots.Run(str(tmp_path / "ss_cold_vheld_0.55"))


def test_mismatch_samples_and_missing_runs_fail(tmp_path):
    make_run(tmp_path / "step" / "spec" / "step" / "tt", held=False)
    assert [run.corner for run in plots.runs(str(tmp_path), "step")] == ["tt"]
    make_run(tmp_path / "step" / "spec" / "step" / "tt_sample_1", held=False)
    with pytest.raises(MeasureError):
        plots.runs(str(tmp_path), "step")
    with pytest.raises(MeasureError):
        plots.runs(str(tmp_path), "loop")

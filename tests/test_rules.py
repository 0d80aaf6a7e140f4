import os
import random
import subprocess
import sys

import klayout.db as db
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "layout", "rules.py")
sys.path.insert(0, os.path.join(HERE, "..", "layout"))

import rules  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)
GATPOLY = (5, 0)


def write(path, shapes, tops=("core",)):
    # shapes: (layer, x0, y0, x1, y1) in um, drawn in the given order in the first top cell
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(name) for name in tops]
    for pair, *corners in shapes:
        cells[0].shapes(layout.layer(*pair)).insert(db.DBox(*corners))
    layout.write(str(path))
    return str(path)


def tie(x0, y0, x1, y1):
    # a substrate tie as ptap1 draws it: Activ under pSD
    return [(ACTIV, x0, y0, x1, y1), (PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)]


def nplus(x0, y0, x1, y1):
    return [(ACTIV, x0, y0, x1, y1)]


def measure(tmp_path, shapes):
    return rules.measure(write(tmp_path / "core.gds", shapes))


def with_tie(shapes):
    # a tie and N+ right beside it far from the metal under test, for the metal cases
    return tie(-100, -100, -99, -99) + nplus(-98, -100, -97, -99) + shapes


def run(*arguments, netlist=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    if netlist:
        environment["SIGNOFF_NETLIST"] = netlist
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, env=environment)


# LU.b

def test_far_corner_along_an_axis(tmp_path):
    # the far edge of the N+ box lies 23.456 um to the right of the tie's edge
    figures = measure(tmp_path, tie(0, 0, 1, 1) + nplus(2, 0, 24.456, 1))
    assert figures["lub_worst_um"] == pytest.approx(23.456, abs=0.0005)
    assert figures["lub_violations"] == 1


def test_far_corner_along_the_other_axis(tmp_path):
    figures = measure(tmp_path, tie(0, 0, 1, 1) + nplus(0, -19.5, 1, -0.5))
    assert figures["lub_worst_um"] == pytest.approx(19.5, abs=0.0005)
    assert figures["lub_violations"] == 0


def test_far_corner_off_the_axes(tmp_path):
    # 12 um across and 16 um up from the tie's corner: 20 um, which is allowed
    figures = measure(tmp_path, tie(0, 0, 1, 1) + nplus(5, 5, 13, 17))
    assert figures["lub_worst_um"] == pytest.approx(20.0, abs=0.0015)
    assert figures["lub_violations"] == 0


def test_farthest_point_midway_between_two_ties(tmp_path):
    # every corner of the N+ strip lies 1 um from a tie, its middle 20.957 um
    figures = measure(tmp_path, tie(0, 0, 1, 1) + nplus(2, 0, 41.914, 1) + tie(42.914, 0, 43.914, 1))
    assert figures["lub_worst_um"] == pytest.approx(20.957, abs=0.0005)
    assert figures["lub_violations"] == 1


def test_midway_within_reach(tmp_path):
    figures = measure(tmp_path, tie(0, 0, 1, 1) + nplus(2, 0, 38, 1) + tie(39, 0, 40, 1))
    assert figures["lub_worst_um"] == pytest.approx(19.0, abs=0.0005)
    assert figures["lub_violations"] == 0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_areas_either_order(tmp_path, order):
    near = tie(0, 0, 1, 1) + nplus(2, 0, 22.5, 1)
    far = tie(0, 100, 1, 101) + nplus(2, 100, 25.25, 101)
    figures = measure(tmp_path, (near + far) if order > 0 else (far + near))
    assert figures["lub_worst_um"] == pytest.approx(24.25, abs=0.0005)
    assert figures["lub_violations"] == 2


@pytest.mark.parametrize("order", [1, -1])
def test_one_of_two_areas_too_far_either_order(tmp_path, order):
    near = tie(0, 0, 1, 1) + nplus(2, 0, 16, 1)
    far = tie(0, 100, 1, 101) + nplus(2, 100, 31, 101)
    figures = measure(tmp_path, (near + far) if order > 0 else (far + near))
    assert figures["lub_worst_um"] == pytest.approx(30.0, abs=0.0005)
    assert figures["lub_violations"] == 1


def test_wells_decide_what_is_n_plus_and_what_is_a_tie(tmp_path):
    # N+ in an n-well is not checked, and Activ under pSD in an n-well is no tie
    shapes = tie(0, 0, 1, 1) + nplus(2, 0, 12, 1)
    shapes += nplus(0, 50, 40, 51) + [(NWELL, -1, 49, 41, 52)]
    shapes += [(ACTIV, 14, 0, 15, 1), (PSD, 13.9, -0.1, 15.1, 1.1), (NWELL, 13.5, -1, 15.5, 2)]
    figures = measure(tmp_path, shapes)
    assert figures["lub_worst_um"] == pytest.approx(11.0, abs=0.0005)
    assert figures["lub_violations"] == 0


def test_ring_tie(tmp_path):
    # a guard ring 50 um across around an N+ box: its middle lies 24 um from the ring
    ring = tie(0, 0, 50, 1) + tie(0, 49, 50, 50) + tie(0, 0, 1, 50) + tie(49, 0, 50, 50)
    figures = measure(tmp_path, ring + nplus(2, 2, 48, 48))
    assert figures["lub_worst_um"] == pytest.approx(24.0, abs=0.0005)
    assert figures["lub_violations"] == 1


def test_no_tie_fails(tmp_path):
    with pytest.raises(rules.RuleError):
        measure(tmp_path, nplus(0, 0, 1, 1))


# wide-metal spacing

@pytest.mark.parametrize("layer, space, violations, margin", [
    (METAL1, 0.21, 1, -0.01), (METAL1, 0.22, 0, 0.0),
    (METAL2, 0.23, 1, -0.01), (METAL2, 0.24, 0, 0.0),
])
def test_space_beside_a_wide_line(tmp_path, layer, space, violations, margin):
    # a 0.5 um line and a 0.2 um one beside it over 2 um
    shapes = [(layer, 0, 0, 0.5, 2), (layer, 0.5 + space, 0, 0.7 + space, 2)]
    figures = measure(tmp_path, with_tie(shapes))
    assert figures["wide_space_violations"] == violations
    assert figures["wide_space_margin_um"] == pytest.approx(margin, abs=0.0005)


@pytest.mark.parametrize("space, violations, margin", [(0.5, 1, -0.1), (0.6, 0, 0.0)])
def test_space_beside_a_very_wide_line(tmp_path, space, violations, margin):
    shapes = [(METAL1, 0, 0, 12, 12), (METAL1, 12 + space, 0, 12.5 + space, 12)]
    figures = measure(tmp_path, with_tie(shapes))
    assert figures["wide_space_violations"] == violations
    assert figures["wide_space_margin_um"] == pytest.approx(margin, abs=0.0005)


def test_space_beside_a_wide_top_metal(tmp_path):
    shapes = [(TOPMETAL2, 0, 0, 6, 60), (TOPMETAL2, 10.5, 0, 12.5, 60)]
    figures = measure(tmp_path, with_tie(shapes))
    assert figures["wide_space_violations"] == 1
    assert figures["wide_space_margin_um"] == pytest.approx(-0.5, abs=0.0005)


def test_space_inside_one_shape(tmp_path):
    # a U whose arms are 0.5 um wide with a 0.21 um slot between them
    shapes = [(METAL1, 0, 0, 1.21, 0.5), (METAL1, 0, 0, 0.5, 3), (METAL1, 0.71, 0, 1.21, 3)]
    figures = measure(tmp_path, with_tie(shapes))
    assert figures["wide_space_violations"] == 1
    assert figures["wide_space_margin_um"] == pytest.approx(-0.01, abs=0.0005)


def test_two_wide_lines_one_place(tmp_path):
    # each line is wide, so the space is found from both sides but is one place
    shapes = [(METAL1, 0, 0, 0.5, 2), (METAL1, 0.71, 0, 1.21, 2)]
    figures = measure(tmp_path, with_tie(shapes))
    assert figures["wide_space_violations"] == 1
    assert figures["wide_space_margin_um"] == pytest.approx(-0.01, abs=0.0005)


def test_narrow_lines_not_counted(tmp_path):
    # two 0.2 um lines 0.2 um apart: the ordinary space rule's business
    shapes = [(METAL1, 0, 0, 0.2, 5), (METAL1, 0.4, 0, 0.6, 5)]
    figures = measure(tmp_path, with_tie(shapes))
    assert figures["wide_space_violations"] == 0
    assert figures["wide_space_margin_um"] == 1


def test_line_at_the_width_limit_is_narrow(tmp_path):
    shapes = [(METAL1, 0, 0, 0.3, 5), (METAL1, 0.51, 0, 0.71, 5)]
    figures = measure(tmp_path, with_tie(shapes))
    assert figures["wide_space_violations"] == 0


def test_short_run_not_counted(tmp_path):
    # 0.21 um beside a wide line, but side by side over only 0.8 um
    shapes = [(METAL1, 0, 0, 0.5, 2), (METAL1, 0.71, 1.2, 0.91, 5)]
    figures = measure(tmp_path, with_tie(shapes))
    assert figures["wide_space_violations"] == 0
    assert figures["wide_space_margin_um"] == 1


@pytest.mark.parametrize("order", [1, -1])
def test_smaller_margin_of_two_spaces_either_order(tmp_path, order):
    close = [(METAL1, 0, 0, 0.5, 2), (METAL1, 0.7, 0, 0.9, 2)]
    closer = [(METAL2, 0, 0, 0.5, 2), (METAL2, 0.71, 0, 0.91, 2)]
    figures = measure(tmp_path, with_tie((close + closer) if order > 0 else (closer + close)))
    assert figures["wide_space_violations"] == 2
    assert figures["wide_space_margin_um"] == pytest.approx(-0.03, abs=0.0005)


@pytest.mark.parametrize("order", [1, -1])
def test_smaller_positive_margin_either_order(tmp_path, order):
    wide = [(METAL1, 0, 0, 0.5, 2), (METAL1, 1.0, 0, 1.2, 2)]
    wider = [(METAL1, 0, 10, 0.5, 12), (METAL1, 0.8, 10, 1.0, 12)]
    figures = measure(tmp_path, with_tie((wide + wider) if order > 0 else (wider + wide)))
    assert figures["wide_space_violations"] == 0
    assert figures["wide_space_margin_um"] == pytest.approx(0.08, abs=0.0005)


# the script

def test_script_prints_every_figure(tmp_path):
    path = write(tmp_path / "core.gds", tie(0, 0, 1, 1) + nplus(2, 0, 24.456, 1)
                 + [(METAL1, 0, 10, 0.5, 12), (METAL1, 0.71, 10, 0.91, 12)])
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "lub_worst_um = 23.456", "lub_violations = 1",
        "wide_space_violations = 1", "wide_space_margin_um = -0.010"]


def failure(result):
    return result.returncode != 0 and result.stdout == "" and len(result.stderr.splitlines()) == 1


def test_missing_gds_fails(tmp_path):
    assert failure(run(str(tmp_path / "none.gds")))


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    assert failure(run(str(path)))


def test_empty_layout_fails(tmp_path):
    assert failure(run(write(tmp_path / "empty.gds", [])))


def test_layout_without_activ_fails(tmp_path):
    assert failure(run(write(tmp_path / "metal.gds", [(METAL1, 0, 0, 0.5, 2)])))


def test_no_top_cell_fails(tmp_path):
    assert failure(run(write(tmp_path / "none.gds", [], tops=())))


def test_several_top_cells_fail(tmp_path):
    assert failure(run(write(tmp_path / "two.gds", tie(0, 0, 1, 1) + nplus(2, 0, 3, 1), tops=("a", "b"))))


# the GDS against the netlist it was extracted from

def two_gates():
    # two transistors: poly across N+ twice, beside a tie
    return (tie(0, 0, 1, 1) + nplus(2, 0, 6, 1) +
            [(GATPOLY, 2.5, -0.2, 2.63, 1.2), (GATPOLY, 4.5, -0.2, 4.63, 1.2)])


def extracted(path, cell, count):
    lines = [f"* {cell}, extracted by Magic", f".subckt {cell} a b vss"]
    lines += [f"X{k} a b a vss sg13_lv_nmos w=1u l=0.13u" for k in range(count)] + ["Cw0 a b 1f", ".ends"]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_gds_of_the_netlist_is_measured(tmp_path):
    gds = write(tmp_path / "core.gds", two_gates())
    result = run(gds, netlist=extracted(tmp_path / "core.spice", "core", 2))
    assert result.returncode == 0
    assert "lub_worst_um = " in result.stdout


@pytest.mark.parametrize("cell, count", [("core", 1), ("core", 3), ("other", 2)])
def test_gds_of_another_circuit_fails(tmp_path, cell, count):
    gds = write(tmp_path / "core.gds", two_gates())
    result = run(gds, netlist=extracted(tmp_path / "core.spice", cell, count))
    assert result.returncode == 1
    assert result.stdout == ""


def test_missing_netlist_fails(tmp_path):
    gds = write(tmp_path / "core.gds", two_gates())
    result = run(gds, "--netlist", str(tmp_path / "none.spice"))
    assert result.returncode == 1
    assert result.stdout == ""

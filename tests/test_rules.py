import re
import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as db

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
sys.path.insert(0, str(SCRIPT.parent))
import rules  # noqa: E402

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}

# Every case has this contacted tie at the origin, because the script refuses a layout without its layers
TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.1, -0.1, 1.1, 1.1)), (CONT, (0.42, 0.42, 0.58, 0.58)),
       (METAL["Metal1"], (0.4, 0.4, 0.6, 0.6))]
ZERO = {name: 0 for name in rules.NAMES + ["rule_violations"]}


def write(path, shapes, cell="TOP", tie=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in (TIE if tie else []) + shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def measure(tmp_path, shapes):
    return rules.measure(write(tmp_path / "case.gds", shapes))[1]


def expect(**counts):
    result = dict(ZERO, **counts)
    result["rule_violations"] = sum(counts.values())
    return result


# LU.B
@pytest.mark.parametrize("reach, count", [(19.9, 0), (20.1, 1)])
def test_nplus_beside_tie(tmp_path, reach, count):
    assert measure(tmp_path, [(ACTIV, (2, 0, 1 + reach, 1))]) == expect(lu_b_violations=count)


@pytest.mark.parametrize("offset, count", [(14.07, 0), (14.21, 1)])
def test_nplus_diagonal_to_tie(tmp_path, offset, count):
    # 19.90 um and 20.10 um from the tie's corner, both within a square reach
    corner = 1 + offset
    assert measure(tmp_path, [(ACTIV, (corner - 0.5, corner - 0.5, corner, corner))]) == \
        expect(lu_b_violations=count)


@pytest.mark.parametrize("half, count", [(19.9, 0), (20.1, 1)])
def test_nplus_inside_tie_ring(tmp_path, half, count):
    ring = [(-half - 1, -half - 1, half + 1, -half), (-half - 1, half, half + 1, half + 1),
            (-half - 1, -half, -half, half), (half, -half, half + 1, half)]
    shapes = [(ACTIV, box) for box in ring] + [(PSD, box) for box in ring]
    shapes += [(CONT, (-0.08, half + 0.42, 0.08, half + 0.58)), (METAL["Metal1"], (-0.1, half + 0.4, 0.1, half + 0.6))]
    shapes += [(ACTIV, (-0.5, -0.5, 0.5, 0.5))]
    counts = rules.measure(write(tmp_path / "ring.gds", shapes, tie=False))[1]
    assert counts == expect(lu_b_violations=count)


@pytest.mark.parametrize("near_first", [True, False])
def test_nearest_tie_counts(tmp_path, near_first):
    near = [(ACTIV, (100, 0, 101, 1)), (PSD, (100, 0, 101, 1)), (CONT, (100.42, 0.42, 100.58, 0.58))]
    far = [(ACTIV, (160, 0, 161, 1)), (PSD, (160, 0, 161, 1)), (CONT, (160.42, 0.42, 160.58, 0.58))]
    nplus = [(ACTIV, (102, 0, 119, 1))]
    ties = near + far if near_first else far + near
    assert measure(tmp_path, ties + nplus) == ZERO


def test_tie_without_contact_does_not_count(tmp_path):
    shapes = [(ACTIV, (100, 0, 101, 1)), (PSD, (100, 0, 101, 1)), (ACTIV, (102, 0, 105, 1))]
    assert measure(tmp_path, shapes) == expect(lu_b_violations=1)


def test_tie_in_nwell_does_not_count(tmp_path):
    shapes = [(ACTIV, (100, 0, 101, 1)), (PSD, (100, 0, 101, 1)), (CONT, (100.42, 0.42, 100.58, 0.58)),
              (NWELL, (99, -1, 101.5, 2)), (ACTIV, (102, 0, 105, 1))]
    assert measure(tmp_path, shapes) == expect(lu_b_violations=1)


def test_active_in_nwell_is_not_nplus(tmp_path):
    assert measure(tmp_path, [(ACTIV, (100, 0, 105, 1)), (NWELL, (99, -1, 106, 2))]) == ZERO


def test_nplus_areas_counted_after_merging(tmp_path):
    apart = [(ACTIV, (100, 0, 102, 1)), (ACTIV, (104, 0, 106, 1))]
    assert measure(tmp_path, apart) == expect(lu_b_violations=2)
    touching = [(ACTIV, (100, 0, 102, 1)), (ACTIV, (102, 0, 104, 1))]
    assert measure(tmp_path, touching) == expect(lu_b_violations=1)


# WIDE-METAL SPACING
def lines(metal, width, space, run, narrow=0.2, length=None):
    """A wide line along x at x = 100 um and a narrow one above it over the given run."""
    layer = METAL[metal]
    length = length or run + 10
    top = width + space
    return [(layer, (100, 0, 100 + length, width)), (layer, (105, top, 105 + run, top + narrow))]


@pytest.mark.parametrize("width, space, run, count", [
    (0.31, 0.21, 1.1, 1),
    (0.31, 0.23, 1.1, 0),
    (0.29, 0.21, 1.1, 0),
    (0.31, 0.21, 0.9, 0),
    (0.31, 0.23, 0.9, 0),
    (0.31, 0.21, 1.0, 0),
    (0.40, 0.23, 1.1, 0),
])
def test_metal1(tmp_path, width, space, run, count):
    assert measure(tmp_path, lines("Metal1", width, space, run)) == expect(wide_space_m1=count)


@pytest.mark.parametrize("metal", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("width, space, run, count", [
    (0.40, 0.23, 1.1, 1),
    (0.40, 0.25, 1.1, 0),
    (0.38, 0.23, 1.1, 0),
    (0.40, 0.23, 0.9, 0),
])
def test_upper_metals(tmp_path, metal, width, space, run, count):
    assert measure(tmp_path, lines(metal, width, space, run)) == expect(wide_space_mx=count)


@pytest.mark.parametrize("metal", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("width, space, run, count", [
    (10.1, 0.59, 11, 1),
    (10.1, 0.61, 11, 0),
    (9.9, 0.59, 11, 0),
    (10.1, 0.59, 9.9, 0),
])
def test_ten_micron_lines(tmp_path, metal, width, space, run, count):
    assert measure(tmp_path, lines(metal, width, space, run)) == expect(wide_space_10um=count)


@pytest.mark.parametrize("width, space, run, count", [
    (5.1, 4.9, 51, 1),
    (5.1, 5.1, 51, 0),
    (4.9, 4.9, 51, 0),
    (5.1, 4.9, 49, 0),
])
def test_topmetal2(tmp_path, width, space, run, count):
    shapes = lines("TopMetal2", width, space, run, narrow=2.0)
    assert measure(tmp_path, shapes) == expect(wide_space_tm2=count)


def test_touching_shapes_form_one_line(tmp_path):
    layer = METAL["Metal1"]
    halves = [(layer, (100, 0, 110, 0.155)), (layer, (100, 0.155, 110, 0.31))]
    pieces = [(layer, (102, 0.52, 102.6, 0.72)), (layer, (102.6, 0.52, 103.2, 0.72))]
    assert measure(tmp_path, halves + pieces) == expect(wide_space_m1=1)


def test_line_between_two_wide_lines(tmp_path):
    layer = METAL["Metal1"]
    shapes = [(layer, (100, 0, 110, 0.31)), (layer, (102, 0.52, 104, 0.72)), (layer, (100, 0.93, 110, 1.24))]
    assert measure(tmp_path, shapes) == expect(wide_space_m1=2)


def test_two_wide_lines_give_one_marker(tmp_path):
    layer = METAL["Metal2"]
    shapes = [(layer, (100, 0, 110, 0.4)), (layer, (100, 0.63, 110, 1.03))]
    assert measure(tmp_path, shapes) == expect(wide_space_mx=1)


@pytest.mark.parametrize("wide_length, count", [(0.9, 0), (1.1, 1)])
def test_run_beside_wide_part_only(tmp_path, wide_length, count):
    layer = METAL["Metal1"]
    step = [(layer, (100, 0, 100 + wide_length, 0.31)), (layer, (100 + wide_length, 0.11, 106, 0.31))]
    neighbour = [(layer, (100, 0.52, 106, 0.72))]
    assert measure(tmp_path, step + neighbour) == expect(wide_space_m1=count)


def test_pad_with_narrow_tail_passes(tmp_path):
    layer = METAL["Metal2"]
    shapes = [(layer, (100, 0, 105, 0.5)), (layer, (105, 0.15, 110, 0.35)), (layer, (100, 0, 101, 20))]
    assert measure(tmp_path, shapes) == ZERO


def test_lone_wide_lines_pass(tmp_path):
    shapes = [(METAL[name], (100, 0, 200, 20)) for name in METAL]
    assert measure(tmp_path, shapes) == ZERO


# TOTALS
def test_total_is_the_sum(tmp_path):
    shapes = (lines("Metal1", 0.31, 0.21, 1.1) + lines("Metal3", 0.4, 0.23, 1.1)
              + lines("TopMetal2", 5.1, 4.9, 51, narrow=2.0) + [(ACTIV, (2, 0, 30, 1))])
    assert measure(tmp_path, shapes) == expect(
        lu_b_violations=1, wide_space_m1=1, wide_space_mx=1, wide_space_tm2=1)


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)


def printed(output):
    values = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(\w+) = (\d+)", line)
        assert match, f"unexpected line {line!r}"
        values[match[1]] = int(match[2])
    return values


@pytest.mark.parametrize("order", [("one", "two"), ("two", "one")])
def test_files_summed(tmp_path, order):
    files = {
        "one": write(tmp_path / "one.gds", [(ACTIV, (2, 0, 30, 1))], cell="blk_one"),
        "two": write(tmp_path / "two.gds", [(ACTIV, (2, 0, 30, 1)), (ACTIV, (2, 3, 30, 4))]
                     + lines("Metal2", 0.4, 0.23, 1.1), cell="blk_two"),
    }
    result = run(*(files[name] for name in order))
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["blk_one_lu_b_violations"] == 1
    assert values["blk_two_lu_b_violations"] == 2
    assert values["blk_two_wide_space_mx"] == 1
    assert values["blk_one_rule_violations"] == 1
    assert values["blk_two_rule_violations"] == 3
    assert values["lu_b_violations"] == 3
    assert values["wide_space_mx"] == 1
    assert values["rule_violations"] == 4
    assert len(values) == 3 * len(ZERO)


# UNREADABLE INPUT
def test_missing_file_fails(tmp_path):
    with pytest.raises(rules.InputError, match="no such file"):
        rules.measure(tmp_path / "absent.gds")
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("content", [b"", b"HEADER 600\nBGNLIB garbled\n", None])
def test_garbled_file_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    if content is None:
        data = write(tmp_path / "good.gds", [(ACTIV, (2, 0, 5, 1))]).read_bytes()
        content = data[: len(data) // 2]
    path.write_bytes(content)
    with pytest.raises(rules.InputError):
        rules.measure(path)
    result = run(path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_no_top_cell_fails(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    with pytest.raises(rules.InputError, match="no top cell"):
        rules.measure(path)


def test_two_top_cells_fail(tmp_path):
    path = write(tmp_path / "two.gds", [])
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("OTHER")
    layout.write(str(path))
    with pytest.raises(rules.InputError, match="2 top cells"):
        rules.measure(path)


@pytest.mark.parametrize("layer", [ACTIV, CONT, PSD, METAL["Metal1"]])
def test_missing_layer_fails(tmp_path, layer):
    shapes = [(drawn, box) for drawn, box in TIE if drawn != layer]
    path = write(tmp_path / "case.gds", shapes, tie=False)
    with pytest.raises(rules.InputError, match=f"{layer[0]}/{layer[1]}"):
        rules.measure(path)
    assert run(path).returncode != 0


def test_bad_file_among_good_prints_nothing(tmp_path):
    good = write(tmp_path / "good.gds", [])
    result = run(good, tmp_path / "absent.gds")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "absent.gds" in result.stderr


def test_same_cell_twice_fails(tmp_path):
    good = write(tmp_path / "good.gds", [])
    assert run(good, good).returncode != 0


# LAYOUTS FROM A NETLIST
NETLIST = """* extracted cells
.subckt gvw_a VDD VSS
.ends
.SUBCKT gvw_b VDD VSS
.ends
.subckt gvw_c VDD VSS
.ends
"""


def test_netlist_picks_the_cells_with_a_layout(tmp_path):
    write(tmp_path / "gvw_a.gds", [], cell="gvw_a")
    write(tmp_path / "gvw_b.gds", [], cell="gvw_b")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    result = subprocess.run([sys.executable, str(SCRIPT), "--netlist", str(netlist), "--gds-dir", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "gvw_a_rule_violations = 0" in result.stdout
    assert "gvw_b_rule_violations = 0" in result.stdout
    assert "gvw_c" not in result.stdout


def test_netlist_cells_in_file_order(tmp_path):
    for name in ("gvw_a", "gvw_b"):
        write(tmp_path / f"{name}.gds", [], cell=name)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    assert rules.drawn_cells(netlist, tmp_path) == [str(tmp_path / "gvw_a.gds"), str(tmp_path / "gvw_b.gds")]
    netlist.write_text(".subckt gvw_b X\n.ends\n.subckt gvw_a X\n.ends\n")
    assert rules.drawn_cells(netlist, tmp_path) == [str(tmp_path / "gvw_b.gds"), str(tmp_path / "gvw_a.gds")]


@pytest.mark.parametrize("text", ["", "* no cells here\nR1 a b 1k\n", ".subckt\n", ".subckt gvw_x A\n.ends\n"])
def test_netlist_without_drawn_cells_fails(tmp_path, text):
    write(tmp_path / "gvw_a.gds", [], cell="gvw_a")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), "--netlist", str(netlist), "--gds-dir", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 2 and result.stdout == ""


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--netlist", str(tmp_path / "none.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 2 and result.stdout == ""

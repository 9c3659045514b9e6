# ---------------------------------------------------------------------------
# test_layout_rules.py   LU.b reach and wide-metal spacing
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "layout_rules.py"
sys.path.insert(0, str(ROOT / "scripts"))

import layout_rules  # noqa: E402
from layout_rules import LayoutError  # noqa: E402

# The layers are written out again from the kit's layer table, so that a
# wrong number in the script fails here instead of agreeing with itself.
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
IND         = (27, 0)
METAL1      = (8, 0)
METALS_2_5  = ((10, 0), (30, 0), (50, 0), (67, 0))
TOPMETAL2   = (134, 0)

NAMES = ("lu_b_violations", "metal1_wide_space_violations", "metal2_5_wide_space_violations",
         "metal1_5_10um_space_violations", "topmetal2_wide_space_violations")


def expect(name=None, count=0):
    counts = dict.fromkeys(NAMES, 0)
    if name:
        counts[name] = count
    return counts


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

def draw(path, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, shapes in cells.items():
        cell = layout.create_cell(name)
        for layer, (x1, y1, x2, y2) in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def measure(tmp_path, shapes):
    return layout_rules.measure(str(draw(tmp_path / "ea_core.gds", {"ea_core": shapes})))


# lines as (width, length), placed left to right and centred on y = 0
def row(layer, space, *lines):
    shapes, x = [], 0.0
    for width, length in lines:
        shapes.append((layer, (x, -length / 2, x + width, length / 2)))
        x += width + space
    return shapes


# a quarter turn, so that the first line is the lowest
def turned(shapes):
    return [(layer, (-y2, x1, -y1, x2)) for layer, (x1, y1, x2, y2) in shapes]


def box(layer, x1, y1, x2, y2):
    return (layer, (x1, y1, x2, y2))


# ---------------------------------------------------------------------------
# Metal1, M1.e
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("space, count", [(0.21, 1), (0.22, 0), (0.23, 0)])
@pytest.mark.parametrize("turn", [False, True], ids=["side_by_side", "stacked"])
@pytest.mark.parametrize("lines", [((0.5, 20), (0.2, 2)), ((0.2, 2), (0.5, 20))],
                         ids=["wide_first", "narrow_first"])
def test_metal1_space_beside_wide_line(tmp_path, lines, turn, space, count):
    shapes = row(METAL1, space, *lines)
    if turn:
        shapes = turned(shapes)
    assert measure(tmp_path, shapes) == expect("metal1_wide_space_violations", count)


@pytest.mark.parametrize("run, count", [(0.9, 0), (1.0, 0), (1.2, 1)])
@pytest.mark.parametrize("short_line", ["narrow", "wide"])
def test_metal1_parallel_run(tmp_path, short_line, run, count):
    lines = ((0.5, 20), (0.2, run)) if short_line == "narrow" else ((0.5, run), (0.2, 20))
    assert measure(tmp_path, row(METAL1, 0.21, *lines)) == expect("metal1_wide_space_violations", count)


@pytest.mark.parametrize("width, count", [(0.32, 1), (0.30, 0), (0.28, 0)])
def test_metal1_width_threshold(tmp_path, width, count):
    shapes = row(METAL1, 0.21, (width, 20), (0.2, 20))
    assert measure(tmp_path, shapes) == expect("metal1_wide_space_violations", count)


def test_metal1_narrow_pair_at_minimum_space(tmp_path):
    assert measure(tmp_path, row(METAL1, 0.18, (0.2, 20), (0.2, 20))) == expect()


def test_metal1_gap_on_each_side(tmp_path):
    shapes = row(METAL1, 0.21, (0.2, 20), (0.5, 20), (0.2, 20))
    assert measure(tmp_path, shapes) == expect("metal1_wide_space_violations", 2)


def test_metal1_two_wide_lines_count_once(tmp_path):
    shapes = row(METAL1, 0.21, (0.5, 20), (0.6, 20))
    assert measure(tmp_path, shapes) == expect("metal1_wide_space_violations", 1)


# ---------------------------------------------------------------------------
# Metal2 to Metal5, M2.e to M5.e
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("width, space, count", [
    (0.50, 0.23, 1),
    (0.50, 0.25, 0),
    (0.41, 0.23, 1),
    (0.37, 0.23, 0),
])
@pytest.mark.parametrize("layer", METALS_2_5, ids=["metal2", "metal3", "metal4", "metal5"])
def test_upper_metal_space_beside_wide_line(tmp_path, layer, width, space, count):
    shapes = row(layer, space, (width, 20), (0.2, 2))
    assert measure(tmp_path, shapes) == expect("metal2_5_wide_space_violations", count)


@pytest.mark.parametrize("run, count", [(0.9, 0), (1.2, 1)])
def test_upper_metal_narrow_first_stacked(tmp_path, run, count):
    shapes = turned(row(METALS_2_5[1], 0.23, (0.2, run), (0.5, 20)))
    assert measure(tmp_path, shapes) == expect("metal2_5_wide_space_violations", count)


@pytest.mark.parametrize("wide_layer, narrow_layer", [(METAL1, METALS_2_5[0]), (METALS_2_5[0], METALS_2_5[1]),
                                                     (METALS_2_5[3], METALS_2_5[2])])
def test_lines_on_different_layers_are_apart(tmp_path, wide_layer, narrow_layer):
    (_, wide), (_, narrow) = row(None, 0.21, (0.5, 20), (0.2, 2))
    assert measure(tmp_path, [(wide_layer, wide), (narrow_layer, narrow)]) == expect()


# ---------------------------------------------------------------------------
# Metal1 to Metal5 past 10 um, M1.f and Mn.f
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("space, count", [(0.5, 1), (0.61, 0)])
@pytest.mark.parametrize("layer", (METAL1, *METALS_2_5),
                         ids=["metal1", "metal2", "metal3", "metal4", "metal5"])
def test_space_beside_10um_line(tmp_path, layer, space, count):
    shapes = row(layer, space, (12, 12), (1, 20))
    assert measure(tmp_path, shapes) == expect("metal1_5_10um_space_violations", count)


@pytest.mark.parametrize("lines", [((9.8, 20), (1, 20)), ((12, 9.8), (1, 20))],
                         ids=["narrower", "shorter_run"])
def test_10um_rule_needs_width_and_run(tmp_path, lines):
    assert measure(tmp_path, row(METAL1, 0.5, *lines)) == expect()


# ---------------------------------------------------------------------------
# TopMetal2, TM2.bR
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("lines, space, turn, count", [
    (((6, 60), (3, 60)), 4.9, False, 1),
    (((6, 60), (3, 60)), 5.1, False, 0),
    (((3, 60), (6, 60)), 4.9, False, 1),
    (((3, 60), (6, 60)), 4.9, True,  1),
    (((6, 60), (3, 60)), 4.9, True,  1),
    (((4.9, 60), (3, 60)), 4.9, False, 0),
    (((6, 49), (3, 60)), 4.9, False, 0),
], ids=["wide_first", "clean", "narrow_first", "wide_above", "wide_below", "narrower", "shorter_run"])
def test_topmetal2_space_beside_wide_line(tmp_path, lines, space, turn, count):
    shapes = row(TOPMETAL2, space, *lines)
    if turn:
        shapes = turned(shapes)
    assert measure(tmp_path, shapes) == expect("topmetal2_wide_space_violations", count)


def test_topmetal2_inductor_is_excluded(tmp_path):
    shapes = row(TOPMETAL2, 4.9, (6, 60), (3, 60)) + [box(IND, -1, -31, 7, 31)]
    assert measure(tmp_path, shapes) == expect()


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

TIE = [box(ACTIV, 0, 0, 1, 1), box(PSD, -0.2, -0.2, 1.2, 1.2)]


@pytest.mark.parametrize("nplus, count", [
    ((16, 0, 20, 1), 0),
    ((16, 0, 22, 1), 1),
    ((11, 11, 14.8, 14.8), 0),
    ((11, 11, 15.5, 15.5), 1),
    ((17, 6, 19.02, 8.46), 0),
    ((17, 6, 19.94, 8.85), 1),
], ids=["edge_19um", "edge_21um", "diagonal_19.5um", "diagonal_20.5um", "at_22deg_19.5um", "at_22deg_20.5um"])
def test_nplus_reach_to_tie(tmp_path, nplus, count):
    assert measure(tmp_path, TIE + [box(ACTIV, *nplus)]) == expect("lu_b_violations", count)


def test_two_far_nplus_areas(tmp_path):
    shapes = TIE + [box(ACTIV, 16, 0, 22, 1), box(ACTIV, 0, 16, 1, 22)]
    assert measure(tmp_path, shapes) == expect("lu_b_violations", 2)


def test_nplus_out_of_reach_at_both_ends_counts_once(tmp_path):
    shapes = TIE + [box(ACTIV, -25, 2, 26, 3)]
    assert measure(tmp_path, shapes) == expect("lu_b_violations", 1)


def test_nplus_without_any_tie(tmp_path):
    assert measure(tmp_path, [box(ACTIV, 0, 0, 2, 1)]) == expect("lu_b_violations", 1)


@pytest.mark.parametrize("cover", [NWELL, PWELL_BLOCK, NSD_BLOCK], ids=["nwell", "pwell_block", "nsd_block"])
def test_covered_active_is_not_nplus_in_pwell(tmp_path, cover):
    shapes = TIE + [box(ACTIV, 30, 0, 32, 1), box(cover, 29, -1, 33, 2)]
    assert measure(tmp_path, shapes) == expect()


def test_pplus_in_nwell_is_no_tie(tmp_path):
    shapes = TIE + [box(NWELL, -1, -1, 2, 2), box(ACTIV, 5, 0, 6, 1)]
    assert measure(tmp_path, shapes) == expect("lu_b_violations", 1)


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

def test_child_cells_are_flattened(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("ea_core")
    child = layout.create_cell("pair")
    for layer, shape in row(METAL1, 0.21, (0.5, 20), (0.2, 2)):
        child.shapes(layout.layer(*layer)).insert(db.DBox(*shape))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(100, 0))))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(200, 0))))
    layout.write(str(tmp_path / "ea_core.gds"))
    assert layout_rules.measure(str(tmp_path / "ea_core.gds")) == expect("metal1_wide_space_violations", 2)


@pytest.mark.parametrize("top, count", [("ea_core", 1), ("spare", 0)])
def test_named_top_cell(tmp_path, top, count):
    path = draw(tmp_path / "two.gds", {"ea_core": row(METAL1, 0.21, (0.5, 20), (0.2, 2)),
                                       "spare":   row(METAL1, 0.23, (0.5, 20), (0.2, 2))})
    assert layout_rules.measure(str(path), top) == expect("metal1_wide_space_violations", count)


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(LayoutError, match="no such file"):
        layout_rules.measure(str(tmp_path / "ea_core.gds"))


@pytest.mark.parametrize("content", [b"", b"not a stream file\n", bytes(range(256)) * 2],
                         ids=["empty", "text", "binary"])
def test_unreadable_file(tmp_path, content):
    (tmp_path / "ea_core.gds").write_bytes(content)
    with pytest.raises(LayoutError, match="unreadable"):
        layout_rules.measure(str(tmp_path / "ea_core.gds"))


def test_truncated_file(tmp_path):
    path = draw(tmp_path / "ea_core.gds", {"ea_core": row(METAL1, 0.21, (0.5, 20), (0.2, 2))})
    path.write_bytes(path.read_bytes()[:-40])
    with pytest.raises(LayoutError, match="unreadable"):
        layout_rules.measure(str(path))


def test_no_cell(tmp_path):
    path = draw(tmp_path / "ea_core.gds", {})
    with pytest.raises(LayoutError, match="no top cell"):
        layout_rules.measure(str(path))


def test_named_top_cell_missing(tmp_path):
    path = draw(tmp_path / "ea_core.gds", {"ea_core": TIE})
    with pytest.raises(LayoutError, match="no cell named nokit_core"):
        layout_rules.measure(str(path), "nokit_core")


def test_several_top_cells(tmp_path):
    path = draw(tmp_path / "ea_core.gds", {"ea_core": TIE, "spare": TIE})
    with pytest.raises(LayoutError, match="several top cells"):
        layout_rules.measure(str(path))


@pytest.mark.parametrize("shapes", [[], [box((235, 0), 0, 0, 5, 5)], [box((8, 2), 0, 0, 5, 5)]],
                         ids=["no_shapes", "other_layer", "metal1_pin"])
def test_nothing_measured(tmp_path, shapes):
    path = draw(tmp_path / "ea_core.gds", {"ea_core": shapes})
    with pytest.raises(LayoutError, match="no shapes"):
        layout_rules.measure(str(path))


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


def test_clean_layout_exits_zero(tmp_path):
    path = draw(tmp_path / "ea_core.gds", {"ea_core": TIE + row(METAL1, 0.23, (0.5, 20), (0.2, 2))})
    result = run(str(path), "--top", "ea_core")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [f"{name} = 0" for name in NAMES]


def test_violation_exits_one(tmp_path):
    path = draw(tmp_path / "ea_core.gds", {"ea_core": [box(ACTIV, 0, 0, 2, 1)]})
    result = run(str(path))
    assert result.returncode == 1
    assert "lu_b_violations = 1" in result.stdout.splitlines()


@pytest.mark.parametrize("name", ["missing.gds", "garbled.gds"])
def test_bad_file_exits_two(tmp_path, name):
    (tmp_path / "garbled.gds").write_text("HEADER 600\n")
    result = run(str(tmp_path / name))
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith("layout_rules: ")

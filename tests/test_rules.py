"""Tests of the layout rule script (tools/rules.py) on drawn shapes"""

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "rules.py"
spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
TOPMETAL2 = (134, 0)


def draw(folder, shapes, name="case.gds", cells=("top",), dbu=0.001):
    """Write boxes, given as (layer, x1, y1, x2, y2) in um, into each cell"""
    layout = db.Layout()
    layout.dbu = dbu
    for cell_name in cells:
        cell = layout.create_cell(cell_name)
        for layer, x1, y1, x2, y2 in shapes:
            index = layout.layer(*layer)
            cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = folder / name
    layout.write(str(path))
    return str(path)


def p_plus(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1, y1, x2, y2)]


def contact(x1, y1, x2, y2):
    return [(CONT, x1, y1, x2, y2), (METAL1, x1, y1, x2, y2)]


def tie(x1, y1, x2, y2):
    # contacted all over, so the tie's reach starts at its edge
    return p_plus(x1, y1, x2, y2) + contact(x1, y1, x2, y2)


def n_plus(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


def found(folder, shapes):
    return rules.check(draw(folder, shapes))


def only(violations, rule):
    assert [v.rule for v in violations] == [rule], [str(v) for v in violations]
    return violations[0]


# LU.b

# A tall tie at x 0 to 2, and a 0.5 um wide N+ area beside it
def test_tie_19_um_away_passes(tmp_path):
    assert found(tmp_path, tie(0, 0, 2, 10) + n_plus(21, 4, 21.5, 5)) == []


def test_tie_21_um_away_fails_at_far_corner(tmp_path):
    got = only(found(tmp_path, tie(0, 0, 2, 10) + n_plus(23, 4, 23.5, 5)), "LU.b")
    assert got.x == pytest.approx(23.5, abs=0.001)
    assert got.y in (pytest.approx(4.0, abs=0.001), pytest.approx(5.0, abs=0.001))
    assert got.value == pytest.approx(21.5, abs=0.001)


@pytest.mark.parametrize("far_edge, count", [(21.99, 0), (22.01, 1)])
def test_tie_distance_limit_to_10_nm(tmp_path, far_edge, count):
    got = found(tmp_path, tie(0, 0, 2, 10) + n_plus(21, 4, far_edge, 5))
    assert [v.rule for v in got] == ["LU.b"] * count
    if count:
        assert got[0].value == pytest.approx(20.01, abs=0.001)


def test_tie_on_the_far_side_fails_at_far_corner(tmp_path):
    got = only(found(tmp_path, tie(44.5, 0, 46.5, 10) + n_plus(23, 4, 23.5, 5)), "LU.b")
    assert got.x == pytest.approx(23.0, abs=0.001)
    assert got.value == pytest.approx(21.5, abs=0.001)


def test_every_part_of_a_long_n_plus_area_counts(tmp_path):
    got = only(found(tmp_path, tie(0, 0, 2, 10) + n_plus(21, 4, 27, 5)), "LU.b")
    assert got.x == pytest.approx(27.0, abs=0.001)
    assert got.value == pytest.approx(25.0, abs=0.001)


def test_each_far_part_is_counted(tmp_path):
    got = found(tmp_path, tie(40, 0, 42, 10) + n_plus(0, 4, 82, 5))
    assert sorted(round(v.x, 3) for v in got) == [0.0, 82.0]
    assert all(v.value == pytest.approx(40.0, abs=0.001) for v in got)


def test_diagonal_distance_is_euclidean(tmp_path):
    # 14 um each way is 19.8 um, 14.5 um each way is 20.5 um
    assert found(tmp_path, tie(-1, -1, 0, 0) + n_plus(13.5, 13.5, 14, 14)) == []
    got = only(found(tmp_path, tie(-1, -1, 0, 0) + n_plus(14, 14, 14.5, 14.5)), "LU.b")
    assert (got.x, got.y) == (pytest.approx(14.5, abs=0.001), pytest.approx(14.5, abs=0.001))
    assert got.value == pytest.approx(14.5 * math.sqrt(2), abs=0.002)


def test_centre_of_a_tie_ring_is_far(tmp_path):
    ring = tie(0, 0, 100, 2) + tie(0, 98, 100, 100) + tie(0, 0, 2, 100) + tie(98, 0, 100, 100)
    assert found(tmp_path, ring + n_plus(20, 20, 21, 21)) == []
    got = only(found(tmp_path, ring + n_plus(49, 49, 51, 51)), "LU.b")
    assert got.value == pytest.approx(47.0, abs=0.001)


def test_n_plus_inside_nwell_is_not_counted(tmp_path):
    shapes = tie(0, 0, 2, 10) + n_plus(60, 4, 61, 5) + [(NWELL, 55, 0, 70, 10)]
    assert found(tmp_path, shapes) == []


def test_p_plus_inside_nwell_is_no_tie(tmp_path):
    shapes = tie(0, 0, 2, 10) + [(NWELL, -5, -5, 7, 15)] + n_plus(8, 4, 9, 5)
    got = only(found(tmp_path, shapes), "LU.b")
    assert math.isinf(got.value)
    assert "no substrate tie" in str(got)


def test_nsd_block_is_not_n_plus(tmp_path):
    shapes = tie(0, 0, 2, 10) + n_plus(40, 4, 41, 5) + [(NSD_BLOCK, 39, 3, 42, 6)]
    assert found(tmp_path, shapes) == []


# LU.b: a tie counts only where a contact joins it to Metal1

def test_uncontacted_island_is_no_tie(tmp_path):
    got = only(found(tmp_path, p_plus(0, 0, 2, 10) + n_plus(5, 4, 6, 5)), "LU.b")
    assert math.isinf(got.value)
    assert "no substrate tie" in str(got)


def test_contact_without_metal1_is_no_tie(tmp_path):
    shapes = p_plus(0, 0, 2, 10) + [(CONT, 0.92, 4.92, 1.08, 5.08)] + n_plus(5, 4, 6, 5)
    assert math.isinf(only(found(tmp_path, shapes), "LU.b").value)


def test_one_contact_makes_the_island_a_tie(tmp_path):
    shapes = p_plus(0, 0, 2, 10) + contact(0.92, 4.92, 1.08, 5.08) + n_plus(5, 4, 6, 5)
    assert found(tmp_path, shapes) == []


# A 60 um strip along x 0 to 60 with one 0.16 um contact, N+ beside its left end
def strip_case(contact_x):
    return (p_plus(0, 0, 60, 1) + contact(contact_x, 0.42, contact_x + 0.16, 0.58)
            + n_plus(0, 3, 1, 4))


def test_strip_contacted_at_its_far_end_fails(tmp_path):
    got = only(found(tmp_path, strip_case(59.42)), "LU.b")
    assert (got.x, got.y) == (pytest.approx(0.0, abs=0.001), pytest.approx(4.0, abs=0.001))
    assert got.value == pytest.approx(math.hypot(59.42, 3.42), abs=0.002)


def test_strip_contacted_at_its_near_end_passes(tmp_path):
    assert found(tmp_path, strip_case(0.42)) == []


@pytest.mark.parametrize("contact_x, count", [(19.8, 0), (19.9, 1)])
def test_reach_is_measured_from_the_contact(tmp_path, contact_x, count):
    # the N+ area's far corner (0, 3) is 19.95 or 20.05 um from the contact's corner
    got = found(tmp_path, p_plus(0, 0, 60, 1) + contact(contact_x, 0.42, contact_x + 0.16, 0.58)
                + n_plus(0, 2, 1, 3))
    assert [v.rule for v in got] == ["LU.b"] * count
    if count:
        assert got[0].value == pytest.approx(math.hypot(19.9, 2.42), abs=0.002)


# Metal1 M1.e, a 5 um long line with 0.2 um wide neighbours

def metal1_pair(width, gap, run=5.0, layer=METAL1, neighbour=0.2):
    return [(layer, 0, 0, width, 5), (layer, width + gap, 0, width + gap + neighbour, run)]


@pytest.mark.parametrize("gap, count", [(0.21, 1), (0.23, 0)])
def test_metal1_beside_wide_line(tmp_path, gap, count):
    got = found(tmp_path, metal1_pair(0.31, gap))
    assert [v.rule for v in got] == ["M1.e"] * count
    if count:
        assert got[0].x == pytest.approx(0.31 + gap / 2, abs=0.001)
        assert got[0].value == pytest.approx(gap, abs=0.0005)


def test_metal1_beside_line_not_wide(tmp_path):
    assert found(tmp_path, metal1_pair(0.29, 0.21)) == []
    assert found(tmp_path, metal1_pair(0.30, 0.21)) == []


def test_metal1_place_and_figure(tmp_path):
    shapes = [(METAL1, 0, 0, 0.31, 5),
              (METAL1, -0.41, 0, -0.21, 5),
              (METAL1, 0.54, 0, 0.74, 5)]
    got = only(found(tmp_path, shapes), "M1.e")
    assert (got.x, got.y) == (pytest.approx(-0.105, abs=0.001), pytest.approx(2.5, abs=0.001))
    assert got.value == pytest.approx(0.21, abs=0.0005)
    assert got.run == pytest.approx(5.0, abs=0.001)
    assert got.layer == "Metal1"


def test_metal1_run_is_the_facing_length(tmp_path):
    shapes = [(METAL1, 0, 0, 0.31, 5), (METAL1, 0.52, 1, 0.72, 4)]
    got = only(found(tmp_path, shapes), "M1.e")
    assert got.run == pytest.approx(3.0, abs=0.001)
    assert got.y == pytest.approx(2.5, abs=0.001)


def test_metal1_place_other_order(tmp_path):
    shapes = [(METAL1, 0, 0, 0.31, 5),
              (METAL1, -0.43, 0, -0.23, 5),
              (METAL1, 0.52, 0, 0.72, 5)]
    got = only(found(tmp_path, shapes), "M1.e")
    assert got.x == pytest.approx(0.415, abs=0.001)


@pytest.mark.parametrize("run, count", [(0.9, 0), (1.0, 0), (1.1, 1)])
def test_metal1_run_threshold(tmp_path, run, count):
    assert len(found(tmp_path, metal1_pair(0.31, 0.21, run=run))) == count


def test_metal1_run_of_the_wide_line_short(tmp_path):
    # a 0.9 um long wide line beside a 5 um long neighbour
    shapes = [(METAL1, 0, 0, 0.31, 0.9), (METAL1, 0.52, 0, 0.72, 5)]
    assert found(tmp_path, shapes) == []


def test_two_wide_lines_are_one_gap(tmp_path):
    got = only(found(tmp_path, metal1_pair(0.31, 0.21, neighbour=0.31)), "M1.e")
    assert got.x == pytest.approx(0.415, abs=0.001)


def test_notch_in_one_polygon_counts(tmp_path):
    # a wide bar and a narrow arm joined at the top
    shapes = [(METAL1, 0, 0, 0.31, 5.5), (METAL1, 0.52, 0, 0.72, 5.5), (METAL1, 0, 5, 0.72, 5.5)]
    got = only(found(tmp_path, shapes), "M1.e")
    assert (got.x, got.y) == (pytest.approx(0.415, abs=0.001), pytest.approx(2.5, abs=0.001))


@pytest.mark.parametrize("top", [20, 25])
def test_line_behind_a_neighbour_is_shielded(tmp_path, top):
    # 0.2 um gaps on both sides of a 0.16 um line, 0.56 um from the wide line
    shapes = [(METAL1, 0, 0, 10.2, 20), (METAL1, 10.4, 0, 10.56, 20), (METAL1, 10.76, 3, 11.0, top)]
    got = found(tmp_path, shapes)
    assert sorted(v.rule for v in got) == ["M1.e", "M1.f"]
    assert all(v.x == pytest.approx(10.3, abs=0.001) for v in got)


@pytest.mark.parametrize("wide_length, count", [(0.9, 0), (1.0, 0), (1.5, 1)])
def test_run_counts_beside_the_wide_part_only(tmp_path, wide_length, count):
    # a line 0.31 um wide up to wide_length, 0.2 um wide above, flush on the left
    shapes = [(METAL1, 0, 0, 0.31, wide_length), (METAL1, 0, 0, 0.2, 6),
              (METAL1, -0.41, 0, -0.21, 6)]
    got = found(tmp_path, shapes)
    assert [v.rule for v in got] == ["M1.e"] * count
    if count:
        assert (got[0].x, got[0].y) == (pytest.approx(-0.105, abs=0.001),
                                        pytest.approx(0.75, abs=0.001))
        assert got[0].run == pytest.approx(1.5, abs=0.001)


def mirrored(shapes):
    return [(layer, -x2, y1, -x1, y2) for layer, x1, y1, x2, y2 in shapes]


@pytest.mark.parametrize("sign", [1, -1])
def test_run_is_the_longer_wide_side(tmp_path, sign):
    # the first line is wide over 5 um, the second over its lowest 2 um only
    shapes = [(METAL1, 0, 0, 0.31, 5), (METAL1, 0.52, 0, 0.72, 5), (METAL1, 0.52, 0, 0.83, 2)]
    got = only(found(tmp_path, shapes if sign > 0 else mirrored(shapes)), "M1.e")
    assert got.run == pytest.approx(5.0, abs=0.001)
    assert got.x == pytest.approx(sign * 0.415, abs=0.001)


# Metal2 to Metal5 Mn.e

@pytest.mark.parametrize("layer, rule", [(METAL2, "M2.e"), (METAL4, "M4.e")])
@pytest.mark.parametrize("gap, count", [(0.23, 1), (0.25, 0)])
def test_metaln_beside_wide_line(tmp_path, layer, rule, gap, count):
    got = found(tmp_path, metal1_pair(0.40, gap, layer=layer))
    assert [v.rule for v in got] == [rule] * count
    if count:
        assert got[0].x == pytest.approx(0.40 + gap / 2, abs=0.001)
        assert got[0].value == pytest.approx(gap, abs=0.0005)


def test_metaln_width_threshold_is_not_metal1s(tmp_path):
    # 0.35 um is wide on Metal1 but not on Metal2
    assert found(tmp_path, metal1_pair(0.35, 0.23, layer=METAL2)) == []
    assert found(tmp_path, metal1_pair(0.38, 0.23, layer=METAL2)) == []


# The 10 um rules M1.f and Mn.f, a 20 um long wide line

def ten_um_case(width, gap, run=20.0, layer=METAL1):
    return [(layer, 0, 0, width, 20), (layer, width + gap, 0, width + gap + 0.5, run)]


@pytest.mark.parametrize("layer, rule", [(METAL1, "M1.f"), (METAL3, "M3.f")])
@pytest.mark.parametrize("gap, count", [(0.59, 1), (0.61, 0)])
def test_ten_um_line(tmp_path, layer, rule, gap, count):
    got = found(tmp_path, ten_um_case(10.2, gap, layer=layer))
    assert [v.rule for v in got] == [rule] * count
    if count:
        assert (got[0].x, got[0].y) == (pytest.approx(10.2 + gap / 2, abs=0.001),
                                        pytest.approx(10.0, abs=0.001))
        assert got[0].value == pytest.approx(gap, abs=0.0005)


def test_line_just_under_ten_um(tmp_path):
    assert found(tmp_path, ten_um_case(9.9, 0.59)) == []


@pytest.mark.parametrize("run, count", [(9.9, 0), (10.5, 1)])
def test_ten_um_run_threshold(tmp_path, run, count):
    assert len(found(tmp_path, ten_um_case(10.2, 0.59, run=run))) == count


def test_close_neighbour_of_ten_um_line_breaks_both_rules(tmp_path):
    got = found(tmp_path, ten_um_case(10.2, 0.21))
    assert sorted(v.rule for v in got) == ["M1.e", "M1.f"]


# TopMetal2 TM2.bR, a 5.2 um wide line 60 um long with a 2 um wide neighbour

def topmetal2_case(gap, run=60.0, length=60.0):
    return [(TOPMETAL2, 0, 0, 5.2, length), (TOPMETAL2, 5.2 + gap, 0, 7.2 + gap, run)]


@pytest.mark.parametrize("gap, count", [(4.9, 1), (5.1, 0)])
def test_topmetal2_beside_wide_line(tmp_path, gap, count):
    got = found(tmp_path, topmetal2_case(gap))
    assert [v.rule for v in got] == ["TM2.bR"] * count
    if count:
        assert (got[0].x, got[0].y) == (pytest.approx(7.65, abs=0.001),
                                        pytest.approx(30.0, abs=0.001))
        assert got[0].value == pytest.approx(4.9, abs=0.0005)
        assert got[0].run == pytest.approx(60.0, abs=0.001)


def test_topmetal2_short_run_passes(tmp_path):
    assert found(tmp_path, topmetal2_case(4.9, run=40)) == []
    assert found(tmp_path, topmetal2_case(4.9, length=40)) == []


def test_topmetal2_not_wide_passes(tmp_path):
    shapes = [(TOPMETAL2, 0, 0, 4.9, 60), (TOPMETAL2, 9.8, 0, 11.8, 60)]
    assert found(tmp_path, shapes) == []


def test_topmetal2_inside_inductor_passes(tmp_path):
    shapes = topmetal2_case(4.9) + [(IND, -10, -10, 20, 70)]
    assert found(tmp_path, shapes) == []


# Units

def test_half_nanometre_database_unit(tmp_path):
    shapes = metal1_pair(0.31, 0.21) + tie(0, 20, 2, 30) + n_plus(23, 24, 23.5, 25)
    got = rules.check(draw(tmp_path, shapes, dbu=0.0005))
    assert sorted(v.rule for v in got) == ["LU.b", "M1.e"]
    assert [round(v.value, 3) for v in sorted(got, key=lambda v: v.rule)] == [21.5, 0.21]
    assert rules.check(draw(tmp_path, metal1_pair(0.31, 0.23), dbu=0.0005)) == []


# Unreadable input

def test_missing_file_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "nothing.gds")]) == rules.EXIT_UNREADABLE
    assert "no such file" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    assert rules.main([str(path)]) == rules.EXIT_UNREADABLE
    assert "not a readable layout" in capsys.readouterr().err


def test_truncated_gds_fails(tmp_path, capsys):
    path = Path(draw(tmp_path, metal1_pair(0.31, 0.21)))
    path.write_bytes(path.read_bytes()[:100])
    assert rules.main([str(path)]) == rules.EXIT_UNREADABLE
    assert "not a readable layout" in capsys.readouterr().err


def test_two_top_cells_fail(tmp_path, capsys):
    path = draw(tmp_path, metal1_pair(0.31, 0.21), cells=("left", "right"))
    assert rules.main([path]) == rules.EXIT_UNREADABLE
    assert "2 top cells (left, right)" in capsys.readouterr().err
    assert rules.main([path, "--top", "right"]) == rules.EXIT_VIOLATION
    assert "count M1.e    1" in capsys.readouterr().out


def test_unknown_top_cell_fails(tmp_path, capsys):
    path = draw(tmp_path, metal1_pair(0.31, 0.21))
    assert rules.main([path, "--top", "nokit"]) == rules.EXIT_UNREADABLE
    assert "no cell named nokit" in capsys.readouterr().err


def test_cell_without_rule_layers_fails(tmp_path, capsys):
    path = draw(tmp_path, [((8, 5), 0, 0, 1, 1)])
    assert rules.main([path]) == rules.EXIT_UNREADABLE
    assert "no shape on any layer" in capsys.readouterr().err


# Command line

def test_command_reports_violations_and_counts(tmp_path):
    shapes = metal1_pair(0.31, 0.21) + tie(0, 20, 2, 30) + n_plus(23, 24, 23.5, 25)
    path = draw(tmp_path, shapes)
    run = subprocess.run([sys.executable, str(SCRIPT), path],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 1, run.stderr
    lines = run.stdout.splitlines()
    assert "LU.b: read 2 Activ, 1 pSD, 0 NWell shapes; 1 N+ areas in PWell, 1 substrate ties" in lines
    assert any(line.startswith("violation M1.e    Metal1     at (0.415, 2.500) um  space 0.210 um")
               for line in lines)
    assert any(line.startswith("violation LU.b    N+Activ    at (23.500, 2")
               and "farthest corner 21.500 um" in line for line in lines)
    assert "count LU.b    1" in lines
    assert "count M1.e    1" in lines
    assert "count M2.e    0" in lines
    assert lines[-1] == "total 2 violations"


def test_command_passes_clean_cell(tmp_path):
    path = draw(tmp_path, metal1_pair(0.31, 0.23))
    run = subprocess.run([sys.executable, str(SCRIPT), path],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines()[-1] == "total 0 violations"


def test_command_fails_on_missing_file(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "nothing.gds")],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 2
    assert "no such file" in run.stderr

import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def write(path, shapes, top="rrbuf"):
    """shapes: [((layer, datatype), (left, bottom, right, top) in um)]"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for source, box in shapes:
        cell.shapes(layout.layer(*source)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def run(path, *options):
    result = subprocess.run([sys.executable, "-m", "layout.rulecheck", str(path), *options], capture_output=True,
                            text=True, timeout=60, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


def worst_place(result, what):
    line = next(line for line in result.stdout.splitlines() if line.startswith(f"worst {what}"))
    x, y = re.search(r"at \(([-0-9.]+), ([-0-9.]+)\)", line).groups()
    return float(x), float(y)


def tie(left, bottom):
    return [(ACTIV, (left, bottom, left + 1, bottom + 1)), (PSD, (left - 0.1, bottom - 0.1, left + 1.1, bottom + 1.1))]


def n_plus(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top))]


def test_short_strip_30_um_from_its_tie(tmp_path):
    # the strip's far end is 30 um from the tie, its near end within 20 um: the kit's deck passes it
    result, f = run(write(tmp_path / "a.gds", tie(0, 0) + n_plus(21, 0, 31, 1)))
    assert f["lu_b_worst_um"] == pytest.approx(30, abs=0.5)
    assert result.returncode == 1
    assert "violation LU.b" in result.stdout


def test_long_strip_tied_at_one_end(tmp_path):
    result, f = run(write(tmp_path / "a.gds", tie(0, 0) + n_plus(1.5, 0, 61, 1)))
    assert f["lu_b_worst_um"] == pytest.approx(60, abs=0.5)
    assert worst_place(result, "LU.b")[0] == pytest.approx(61, abs=0.1)
    assert result.returncode == 1


def test_strip_tied_at_both_ends_passes(tmp_path):
    result, f = run(write(tmp_path / "a.gds", tie(0, 0) + n_plus(1.5, 0, 37.5, 1) + tie(38, 0)))
    assert f["lu_b_worst_um"] == pytest.approx(18.5, abs=0.1)
    assert result.returncode == 0, result.stdout


def test_nearest_of_two_ties_counts(tmp_path):
    # ties 12 um to the left and 25 um to the right; the order of drawing does not matter
    for ties in (tie(-13, 0) + tie(26, 0), tie(26, 0) + tie(-13, 0)):
        result, f = run(write(tmp_path / "a.gds", ties + n_plus(0, 0, 1, 1)))
        assert f["lu_b_worst_um"] == pytest.approx(13, abs=0.1)
        assert result.returncode == 0


def test_n_plus_in_nwell_is_ignored(tmp_path):
    shapes = tie(0, 0) + n_plus(1.5, 0, 11, 1) + n_plus(100, 0, 110, 1) + [(NWELL, (98, -2, 112, 3))]
    result, f = run(write(tmp_path / "a.gds", shapes))
    assert f["lu_b_worst_um"] == pytest.approx(10, abs=0.1)
    assert result.returncode == 0


def test_tie_in_nwell_is_no_tie(tmp_path):
    shapes = tie(0, 0) + [(NWELL, (-1, -1, 2, 2))] + tie(40, 0) + n_plus(3, 0, 4, 1)
    _, f = run(write(tmp_path / "a.gds", shapes))
    assert f["lu_b_worst_um"] == pytest.approx(37, abs=0.1)


def wide_pair(layer, left, space, width=0.5, run=4.0):
    return [(layer, (left, 0, left + width, run)), (layer, (left + width + space, 0, left + width + space + 0.2, run))]


@pytest.mark.parametrize("metal1_space, metal3_space, worst_layer, worst, worst_x", [
    (0.20, 0.23, "Metal1", -0.02, 0.6),
    (0.21, 0.20, "Metal3", -0.04, 10.6),
])
def test_worst_margin_over_layers(tmp_path, metal1_space, metal3_space, worst_layer, worst, worst_x):
    shapes = wide_pair(METAL1, 0, metal1_space) + wide_pair(METAL3, 10, metal3_space)
    result, f = run(write(tmp_path / "a.gds", shapes))
    assert f["wide_space_margin_um"] == pytest.approx(worst, abs=1e-4)
    assert f"worst wide-line space: {worst_layer}" in result.stdout
    assert worst_place(result, "wide-line space") == pytest.approx((worst_x, 2), abs=0.05)
    assert result.returncode == 1
    assert result.stdout.count("violation Metal") == 2


@pytest.mark.parametrize("width", [0.29, 0.30])
def test_lines_no_wider_than_03_um_at_021_um_pass(tmp_path, width):
    result, f = run(write(tmp_path / "a.gds", wide_pair(METAL1, 0, 0.21, width=width)))
    assert "violation" not in result.stdout
    assert result.returncode == 0


def test_wide_line_at_021_um_fails(tmp_path):
    result, f = run(write(tmp_path / "a.gds", wide_pair(METAL1, 0, 0.21, width=0.31)))
    assert f["wide_space_margin_um"] == pytest.approx(-0.01, abs=1e-4)
    assert "violation Metal1 M1.e" in result.stdout
    assert result.returncode == 1


def test_run_of_1_um_is_not_judged(tmp_path):
    result, f = run(write(tmp_path / "a.gds", wide_pair(METAL1, 0, 0.21, width=0.5, run=1.0)))
    assert "violation" not in result.stdout
    assert result.returncode == 0
    result, f = run(write(tmp_path / "a.gds", wide_pair(METAL1, 0, 0.21, width=0.5, run=1.1)))
    assert result.returncode == 1


def test_passing_space_gives_its_margin(tmp_path):
    result, f = run(write(tmp_path / "a.gds", wide_pair(METAL3, 0, 0.30)))
    assert f["wide_space_margin_um"] == pytest.approx(0.06, abs=1e-4)
    assert result.returncode == 0


def test_wide_and_long_lines_need_06_um(tmp_path):
    result, f = run(write(tmp_path / "a.gds", wide_pair(METAL3, 0, 0.5, width=11, run=12)))
    assert f["wide_space_margin_um"] == pytest.approx(-0.1, abs=1e-4)
    assert "Metal3 M3.f" in result.stdout
    result, f = run(write(tmp_path / "a.gds", wide_pair(METAL3, 0, 0.5, width=11, run=9)))
    assert f["wide_space_margin_um"] == pytest.approx(0.26, abs=1e-4)


def test_topmetal2_needs_5_um_beside_a_wide_long_line(tmp_path):
    result, f = run(write(tmp_path / "a.gds", wide_pair(TOPMETAL2, 0, 4.0, width=6, run=60)))
    assert f["wide_space_margin_um"] == pytest.approx(-1.0, abs=1e-4)
    assert "TopMetal2 TM2.bR" in result.stdout
    assert result.returncode == 1


def test_missing_gds_fails(tmp_path):
    result, _ = run(tmp_path / "none.gds")
    assert result.returncode == 2
    assert "lu_b_worst_um" not in result.stdout


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("HEADER 600\nBGNLIB a text dump, not a GDS stream\n")
    result, _ = run(path)
    assert result.returncode == 2
    assert "lu_b_worst_um" not in result.stdout


def test_truncated_gds_fails(tmp_path):
    path = write(tmp_path / "a.gds", tie(0, 0) + n_plus(1.5, 0, 61, 1))
    with open(path, "rb") as f:
        data = f.read()
    with open(path, "wb") as f:
        f.write(data[: len(data) // 2])
    result, _ = run(path)
    assert result.returncode == 2


def test_missing_top_cell_fails(tmp_path):
    result, _ = run(write(tmp_path / "a.gds", tie(0, 0), top="other"))
    assert result.returncode == 2
    result, f = run(tmp_path / "a.gds", "--top", "other")
    assert result.returncode == 0
    assert f["lu_b_worst_um"] == 0


@pytest.mark.parametrize("first, second", [(8, 14), (14, 8)])
def test_farthest_of_two_areas_counts(tmp_path, first, second):
    shapes = tie(0, 0) + n_plus(first, 0, first + 1, 1) + tie(0, 100) + n_plus(second, 100, second + 1, 101)
    result, f = run(write(tmp_path / "a.gds", shapes))
    assert f["lu_b_worst_um"] == pytest.approx(14, abs=0.1)
    assert worst_place(result, "LU.b") == pytest.approx((15, 0.5 if first > second else 100.5), abs=0.6)
    assert result.returncode == 0


def test_n_plus_without_any_tie_fails(tmp_path):
    result, f = run(write(tmp_path / "a.gds", n_plus(0, 0, 1, 1)))
    assert f["lu_b_worst_um"] == float("inf")
    assert result.returncode == 1

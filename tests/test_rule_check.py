# ---------------------------------------------------------------------------
# test_rule_check.py    Tests of the tie-distance and wide-space script
# ---------------------------------------------------------------------------

import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "rule_check.py"

spec = importlib.util.spec_from_file_location("rule_check", SCRIPT)
rule_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rule_check)

ACTIV       = (1, 0)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1      = (8, 0)
METAL2      = (10, 0)
TOPMETAL2   = (134, 0)
INDUCTOR    = (27, 0)

# A tie with N+ beside it, for layouts that test metal alone
BASE = [
    (ACTIV, -1, -60, 0, -59),
    (PSD,   -1, -60, 0, -59),
    (ACTIV,  1, -60, 2, -59),
]


def draw(path, shapes, cells=("TOP",)):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cells[0])
    for name in cells[1:]:
        layout.create_cell(name)
    for layer, left, bottom, right, upper in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, upper))
    layout.write(str(path))
    return str(path)


def measure(tmp_path, shapes):
    lines = rule_check.measure(draw(tmp_path / "case.gds", shapes))
    figures = {}
    plain = []
    for line in lines:
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
        else:
            plain.append(line)
    return figures, plain


def tie(left, bottom, right, upper):
    return [(ACTIV, left, bottom, right, upper), (PSD, left, bottom, right, upper)]


def nplus(left, bottom, right, upper):
    return [(ACTIV, left, bottom, right, upper)]


def metal1_line(left, width, bottom=0.0, length=2.0):
    return (METAL1, left, bottom, left + width, bottom + length)


# ---------------------------------------------------------------------------
# LU.b substrate-tie distance
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("far, truth", [(19.0, 19.0), (21.0, 21.0)])
def test_tie_distance_straight(tmp_path, far, truth):
    figures, _ = measure(tmp_path, tie(-1, 0, 0, 1) + nplus(far - 1, 0, far, 1))
    assert figures["tie_distance_um"] == pytest.approx(truth, abs=0.05)
    assert (figures["tie_distance_um"] > 20) == (truth > 20)


def test_tie_distance_euclidean_corner(tmp_path):
    figures, _ = measure(tmp_path, tie(-1, -1, 0, 0) + nplus(13, 14, 14, 15))
    assert figures["tie_distance_um"] == pytest.approx((14**2 + 15**2) ** 0.5, abs=0.05)


@pytest.mark.parametrize("shapes", [
    tie(-1, 0, 0, 1) + nplus(-20, 0, -19, 1) + nplus(14, 0, 15, 1),
    tie(-1, 0, 0, 1) + nplus(-16, 0, -15, 1) + nplus(18, 0, 19, 1),
])
def test_tie_distance_takes_farthest(tmp_path, shapes):
    figures, _ = measure(tmp_path, shapes)
    assert figures["tie_distance_um"] == pytest.approx(19.0, abs=0.05)


def test_nplus_in_nwell_not_counted(tmp_path):
    shapes = tie(-1, 0, 0, 1) + nplus(18, 0, 19, 1) + nplus(29, 0, 30, 1)
    shapes.append((NWELL, 27, -2, 32, 3))
    figures, _ = measure(tmp_path, shapes)
    assert figures["tie_distance_um"] == pytest.approx(19.0, abs=0.05)


def test_nplus_in_pwell_block_not_counted(tmp_path):
    shapes = tie(-1, 0, 0, 1) + nplus(18, 0, 19, 1) + nplus(29, 0, 30, 1)
    shapes.append((PWELL_BLOCK, 27, -2, 32, 3))
    figures, _ = measure(tmp_path, shapes)
    assert figures["tie_distance_um"] == pytest.approx(19.0, abs=0.05)


def test_tie_in_nwell_not_a_tie(tmp_path):
    shapes = tie(-1, 0, 0, 1) + nplus(18, 0, 19, 1) + [(NWELL, -3, -2, 2, 3)]
    with pytest.raises(rule_check.MeasureError, match="no substrate tie"):
        measure(tmp_path, shapes)


def test_no_nplus_fails(tmp_path):
    with pytest.raises(rule_check.MeasureError, match="no N\\+ active"):
        measure(tmp_path, tie(-1, 0, 0, 1))


# ---------------------------------------------------------------------------
# Space beside wide lines
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("space, margin", [(0.23, 0.01), (0.21, -0.01)])
def test_metal1_wide_space(tmp_path, space, margin):
    shapes = BASE + [metal1_line(0, 0.4), metal1_line(0.4 + space, 0.16)]
    figures, _ = measure(tmp_path, shapes)
    assert figures["metal1_wide_space_um"] == pytest.approx(space, abs=1e-6)
    assert figures["metal1_wide_margin_um"] == pytest.approx(margin, abs=1e-6)
    assert figures["wide_space_margin_um"] == pytest.approx(margin, abs=1e-6)
    assert figures["wide_space_violations"] == (1 if margin < 0 else 0)


def test_violations_counted_without_close_neighbour(tmp_path):
    shapes = BASE + [metal1_line(0, 0.4), metal1_line(0.4 + 3.0, 0.16)]
    figures, _ = measure(tmp_path, shapes)
    assert "wide_space_margin_um" not in figures
    assert figures["wide_space_violations"] == 0


def test_violations_counted_on_each_side(tmp_path):
    shapes = BASE + [metal1_line(0, 0.4), metal1_line(-0.2 - 0.16, 0.16),
                     metal1_line(0.4 + 0.21, 0.16)]
    figures, _ = measure(tmp_path, shapes)
    assert figures["wide_space_violations"] == 2


def test_short_run_not_counted(tmp_path):
    shapes = BASE + [
        metal1_line(0, 0.4),
        metal1_line(-0.25 - 0.16, 0.16),
        metal1_line(0.61, 0.16, bottom=0.5, length=0.5),
    ]
    figures, _ = measure(tmp_path, shapes)
    assert figures["metal1_wide_space_um"] == pytest.approx(0.25, abs=1e-6)
    assert figures["wide_space_margin_um"] == pytest.approx(0.03, abs=1e-6)


def test_narrow_metal1_not_counted(tmp_path):
    shapes = BASE + [metal1_line(0, 0.3), metal1_line(0.51, 0.16)]
    figures, plain = measure(tmp_path, shapes)
    assert "metal1: no line wider than 0.3 um" in plain
    assert "metal1_wide_space_um" not in figures
    assert "wide_space_margin_um" not in figures


def test_metal2_threshold(tmp_path):
    shapes = BASE + [
        (METAL2, 0, 0, 0.5, 2), (METAL2, 0.73, 0, 0.93, 2),
        (METAL2, 10, 0, 10.38, 2), (METAL2, 10.6, 0, 10.8, 2),
    ]
    figures, plain = measure(tmp_path, shapes)
    assert figures["metal2_wide_space_um"] == pytest.approx(0.23, abs=1e-6)
    assert figures["metal2_wide_margin_um"] == pytest.approx(-0.01, abs=1e-6)
    assert "metal1: no line wider than 0.3 um" in plain


@pytest.mark.parametrize("run, margin", [(11.0, -0.10), (9.0, 0.28)])
def test_metal1_very_wide(tmp_path, run, margin):
    shapes = BASE + [metal1_line(0, 11, length=12), metal1_line(11.5, 0.2, length=run)]
    figures, _ = measure(tmp_path, shapes)
    assert figures["metal1_wide_space_um"] == pytest.approx(0.5, abs=1e-6)
    assert figures["metal1_wide_margin_um"] == pytest.approx(margin, abs=1e-6)


def test_space_and_margin_picked_apart(tmp_path):
    shapes = BASE + [
        metal1_line(0, 11, length=12), metal1_line(11.5, 0.2, length=11),
        metal1_line(-0.23 - 0.2, 0.2, length=2),
    ]
    figures, _ = measure(tmp_path, shapes)
    assert figures["metal1_wide_space_um"] == pytest.approx(0.23, abs=1e-6)
    assert figures["metal1_wide_margin_um"] == pytest.approx(-0.10, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.25, 0.23), (0.23, 0.25)])
def test_metal1_takes_least_space(tmp_path, first, second):
    shapes = BASE + [
        metal1_line(-first - 0.16, 0.16), metal1_line(0, 0.4),
        metal1_line(0.4 + second, 0.16),
    ]
    figures, _ = measure(tmp_path, shapes)
    assert figures["metal1_wide_space_um"] == pytest.approx(0.23, abs=1e-6)


@pytest.mark.parametrize("metal1_space, metal2_space", [(0.21, 0.26), (0.24, 0.23)])
def test_margin_takes_worst_layer(tmp_path, metal1_space, metal2_space):
    shapes = BASE + [
        metal1_line(0, 0.4), metal1_line(0.4 + metal1_space, 0.16),
        (METAL2, 0, 0, 0.5, 2), (METAL2, 0.5 + metal2_space, 0, 0.7 + metal2_space, 2),
    ]
    figures, _ = measure(tmp_path, shapes)
    assert figures["wide_space_margin_um"] == pytest.approx(-0.01, abs=1e-6)


@pytest.mark.parametrize("run, margin", [(55.0, -0.1), (45.0, None)])
def test_topmetal2_wide_space(tmp_path, run, margin):
    shapes = BASE + [(TOPMETAL2, 0, 0, 6, 60), (TOPMETAL2, 10.9, 0, 12.9, run)]
    figures, plain = measure(tmp_path, shapes)
    if margin is None:
        assert "topmetal2_wide_margin_um" not in figures
        assert any(line.startswith("topmetal2: no neighbour") for line in plain)
    else:
        assert figures["topmetal2_wide_space_um"] == pytest.approx(4.9, abs=1e-6)
        assert figures["topmetal2_wide_margin_um"] == pytest.approx(margin, abs=1e-6)


def test_topmetal2_inductor_not_counted(tmp_path):
    shapes = BASE + [
        (TOPMETAL2, 0, 0, 6, 60), (TOPMETAL2, 10.9, 0, 12.9, 55),
        (INDUCTOR, -1, -1, 7, 61),
    ]
    figures, plain = measure(tmp_path, shapes)
    assert "topmetal2_wide_space_um" not in figures
    assert "topmetal2: no line wider than 5 um" in plain


# ---------------------------------------------------------------------------
# Inputs that cannot be measured
# ---------------------------------------------------------------------------

def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    path = draw(tmp_path / "case.gds", tie(-1, 0, 0, 1) + nplus(18, 0, 19, 1))
    result = run_script(path, "--cell", "TOP")
    assert result.returncode == 0, result.stderr
    assert "tie_distance_um = 19.0" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_script(str(tmp_path / "absent.gds"))
    assert result.returncode != 0
    assert "not a file" in result.stderr
    assert " = " not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    result = run_script(str(path))
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert " = " not in result.stdout


def test_empty_cell_fails(tmp_path):
    path = draw(tmp_path / "empty.gds", [])
    with pytest.raises(rule_check.MeasureError, match="is empty"):
        rule_check.measure(path)


def test_missing_cell_fails(tmp_path):
    path = draw(tmp_path / "case.gds", tie(-1, 0, 0, 1) + nplus(18, 0, 19, 1))
    result = run_script(path, "--cell", "sense_pair")
    assert result.returncode != 0
    assert "has no cell sense_pair" in result.stderr


def test_several_top_cells_fail(tmp_path):
    path = draw(tmp_path / "case.gds", tie(-1, 0, 0, 1) + nplus(18, 0, 19, 1),
                cells=("TOP", "SPARE"))
    with pytest.raises(rule_check.MeasureError, match="several top cells"):
        rule_check.measure(path)

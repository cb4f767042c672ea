# Rule measurement tests

import os
import re
import subprocess
import sys

import gdstk
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "layout"))

import rules  # noqa: E402

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def draw(path, shapes):
    """Write one top cell holding rectangles given as (layer, x0, y0, x1, y1) in um."""
    cell = gdstk.Cell("top")
    for (layer, datatype), x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return str(path)


def run(path, capsys):
    """Measure a drawn layout; return the violation count and the printed lines."""
    print(f"measuring {os.path.basename(path)}")
    failures = rules.measure(path)
    text = capsys.readouterr().out
    print(text)
    return failures, text


def figure(text, pattern):
    match = re.search(pattern, text)
    assert match, f"no line matching {pattern!r} in:\n{text}"
    return float(match.group(1))


def tie(x0, y0, x1, y1):
    return [(ACTIV, x0, y0, x1, y1), (PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)]


# LU.b

@pytest.mark.parametrize("far, fails", [(20.995, False), (21.005, True)])
def test_latchup_corner_either_side_of_limit(tmp_path, capsys, far, fails):
    path = draw(tmp_path / "lu.gds", tie(0, 0, 1, 1) + [(ACTIV, 5, 0, far, 1)])
    failures, text = run(path, capsys)
    assert figure(text, r"LU.b: worst distance ([0-9.]+) um") == pytest.approx(far - 1, abs=0.001)
    assert (failures > 0) == fails
    assert ("violation LU.b" in text) == fails


def test_latchup_worst_between_two_ties(tmp_path, capsys):
    # the farthest point is inside the strip, halfway between the ties
    shapes = tie(0, 0, 1, 1) + tie(42, 0, 43, 1) + [(ACTIV, 1.5, 0, 41.5, 1)]
    failures, text = run(draw(tmp_path / "lu.gds", shapes), capsys)
    assert figure(text, r"LU.b: worst distance ([0-9.]+) um") == pytest.approx(20.5, abs=0.002)
    assert figure(text, r"LU.b: worst distance [0-9.]+ um at \(([0-9.]+),") == pytest.approx(21.5, abs=0.01)
    assert failures == 1


@pytest.mark.parametrize("right, left", [(12, 17), (17, 12)])
def test_latchup_picks_the_farthest_area(tmp_path, capsys, right, left):
    # one area on each side of the tie, drawn in either order
    areas = [(ACTIV, 3, 0, 1 + right, 1), (ACTIV, -left, 0, -2, 1)]
    if right > left:
        areas.reverse()
    failures, text = run(draw(tmp_path / "lu.gds", tie(0, 0, 1, 1) + areas), capsys)
    assert figure(text, r"LU.b: worst distance ([0-9.]+) um") == pytest.approx(17.0, abs=0.001)
    assert failures == 0


def test_latchup_ignores_nplus_inside_nwell(tmp_path, capsys):
    shapes = tie(0, 0, 1, 1) + [(ACTIV, 30, 0, 31, 1), (NWELL, 29, -1, 32, 2)]
    failures, text = run(draw(tmp_path / "lu.gds", shapes), capsys)
    assert "no N+ area outside NWell" in text
    assert failures == 0


def test_latchup_without_any_tie_fails(tmp_path, capsys):
    failures, text = run(draw(tmp_path / "lu.gds", [(ACTIV, 0, 0, 1, 1)]), capsys)
    assert failures == 1
    assert "violation LU.b" in text


# wide-line spacing

def pair(layer, width, gap, run, other_width=0.2, length=3.0):
    """A wide vertical line and a neighbour to its right over `run`."""
    return [(layer, 0, 0, width, length), (layer, width + gap, 0, width + gap + other_width, run)]


@pytest.mark.parametrize("gap, fails", [(0.215, True), (0.225, False)])
def test_metal1_wide_space(tmp_path, capsys, gap, fails):
    failures, text = run(draw(tmp_path / "m1.gds", pair(METAL1, 0.31, gap, 2.0)), capsys)
    least = figure(text, r"Metal1 wider than 0.3 um over 1.0 um: least space ([0-9.]+)")
    assert least == pytest.approx(gap, abs=0.0005)
    assert (failures > 0) == fails


def test_metal1_line_at_width_limit_is_not_wide(tmp_path, capsys):
    failures, text = run(draw(tmp_path / "m1.gds", pair(METAL1, 0.30, 0.19, 2.0)), capsys)
    assert "Metal1 wider than 0.3 um over 1.0 um: no wide line" in text
    assert failures == 0


@pytest.mark.parametrize("run_length, fails", [(0.99, False), (1.01, True)])
def test_metal1_run_either_side_of_limit(tmp_path, capsys, run_length, fails):
    failures, text = run(draw(tmp_path / "m1.gds", pair(METAL1, 0.5, 0.2, run_length)), capsys)
    assert (failures > 0) == fails


@pytest.mark.parametrize("gap, fails", [(0.235, True), (0.245, False)])
def test_metal2_wide_space(tmp_path, capsys, gap, fails):
    failures, text = run(draw(tmp_path / "m2.gds", pair(METAL2, 0.40, gap, 2.0)), capsys)
    least = figure(text, r"Metal2 wider than 0.39 um over 1.0 um: least space ([0-9.]+)")
    assert least == pytest.approx(gap, abs=0.0005)
    assert (failures > 0) == fails


@pytest.mark.parametrize("left, right", [(0.23, 0.25), (0.25, 0.23)])
def test_metal2_least_space_in_both_orders(tmp_path, capsys, left, right):
    shapes = [(METAL2, 0, 0, 0.5, 3), (METAL2, -left - 0.2, 0, -left, 2), (METAL2, 0.5 + right, 0, 0.7 + right, 2)]
    failures, text = run(draw(tmp_path / "m2.gds", shapes), capsys)
    least = figure(text, r"Metal2 wider than 0.39 um over 1.0 um: least space ([0-9.]+)")
    assert least == pytest.approx(0.23, abs=0.0005)
    assert failures == 1


def test_metal2_space_below_a_horizontal_line(tmp_path, capsys):
    shapes = [(METAL2, 0, 0, 3, 0.5), (METAL2, 0, -0.43, 2, -0.2)]
    failures, text = run(draw(tmp_path / "m2.gds", shapes), capsys)
    assert figure(text, r"Metal2 wider than 0.39 um over 1.0 um: least space ([0-9.]+)") == pytest.approx(0.2)
    assert failures == 1


@pytest.mark.parametrize("gap, fails", [(0.59, True), (0.61, False)])
def test_metal3_very_wide_space(tmp_path, capsys, gap, fails):
    shapes = pair(METAL3, 10.1, gap, 11.0, other_width=0.3, length=12.0)
    failures, text = run(draw(tmp_path / "m3.gds", shapes), capsys)
    least = figure(text, r"Metal3 wider than 10.0 um over 10.0 um: least space ([0-9.]+)")
    assert least == pytest.approx(gap, abs=0.0005)
    assert (failures > 0) == fails


@pytest.mark.parametrize("gap, fails", [(4.99, True), (5.01, False)])
def test_topmetal2_wide_space(tmp_path, capsys, gap, fails):
    shapes = pair(TOPMETAL2, 5.1, gap, 51.0, other_width=2.0, length=52.0)
    failures, text = run(draw(tmp_path / "tm2.gds", shapes), capsys)
    least = figure(text, r"TopMetal2 wider than 5.0 um over 50.0 um: least space ([0-9.]+)")
    assert least == pytest.approx(gap, abs=0.0005)
    assert (failures > 0) == fails


# unreadable input

def script(path):
    print(f"running rules.py on {path}")
    result = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True, timeout=60)
    print(result.stdout)
    return result


def test_missing_gds_fails(tmp_path):
    result = script(str(tmp_path / "absent.gds"))
    assert result.returncode != 0
    assert "cannot read" in result.stdout


def test_garbled_gds_fails():
    result = script(os.path.join(CASES, "rules_garbled.txt"))
    assert result.returncode != 0
    assert "error" in result.stdout


def test_gds_without_cells_fails(tmp_path):
    path = tmp_path / "empty.gds"
    gdstk.Library().write_gds(str(path))
    result = script(str(path))
    assert result.returncode != 0


def test_exit_codes_follow_violations(tmp_path):
    clean = draw(tmp_path / "clean.gds", pair(METAL2, 0.40, 0.3, 2.0))
    broken = draw(tmp_path / "broken.gds", pair(METAL2, 0.40, 0.22, 2.0))
    assert script(clean).returncode == 0
    assert script(broken).returncode == 1

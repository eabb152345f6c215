"""Tests of the kit rule check"""
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "kit_rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def draw(path, shapes, tops=("top",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in tops:
        cell = layout.create_cell(name)
        for source, (left, bottom, right, top) in shapes:
            layer = layout.layer(*source)
            cell.shapes(layer).insert(db.DBox(left, bottom, right, top))
    layout.write(str(path))
    return path


def run(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    violations = re.findall(r"^violation (\S+) .*$", result.stdout, re.M)
    return result, violations


def check(tmp_path, shapes):
    return run(draw(tmp_path / "case.gds", shapes))


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.5, y - 0.5, x + 1.5, y + 1.5))]


def nplus(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top))]


# latch-up distance to a substrate tie

@pytest.mark.parametrize("reach, clean", [(10, True), (15, True), (19.9, True), (20.1, False), (25, False), (30, False)])
def test_tie_distance(tmp_path, reach, clean):
    result, violations = check(tmp_path, tie(0, 0) + nplus(0.5 + reach, 0, 1 + reach, 1))
    assert result.returncode == (0 if clean else 1)
    assert violations == ([] if clean else ["LU.b"])


def test_far_part_of_a_long_area_fails(tmp_path):
    result, violations = check(tmp_path, tie(0, 0) + nplus(3, 0, 33, 1))
    assert result.returncode == 1
    assert violations == ["LU.b"]
    location, area = re.search(r"violation LU.b Activ at (.*) um: ([\d.]+) um2", result.stdout).groups()
    assert location == "(21.000, 0.000)-(33.000, 1.000)"
    assert float(area) == pytest.approx(12.0, abs=0.05)


@pytest.mark.parametrize("corner, clean", [(13, True), (16, False)])
def test_far_corner_is_measured_as_a_straight_line(tmp_path, corner, clean):
    # The corner at (16, 16) lies 22.6 um from the tie, inside a square halo
    # of 20 um but outside the circle.
    result, violations = check(tmp_path, tie(-1, -1) + nplus(0.5, 0.5, corner, corner))
    assert result.returncode == (0 if clean else 1)
    assert violations == ([] if clean else ["LU.b"])


def test_nplus_inside_nwell_is_ignored(tmp_path):
    shapes = tie(0, 0) + nplus(40, 0, 42, 1) + [(NWELL, (38, -2, 44, 3))]
    result, violations = check(tmp_path, shapes)
    assert result.returncode == 0
    assert violations == []


def test_pplus_inside_nwell_is_no_tie(tmp_path):
    shapes = tie(0, 0) + [(NWELL, (-2, -2, 3, 3))] + nplus(11, 0, 13, 1)
    result, violations = check(tmp_path, shapes)
    assert result.returncode == 1
    assert violations == ["LU.b"]


def test_nplus_without_any_tie_fails(tmp_path):
    result, violations = check(tmp_path, nplus(0, 0, 2, 1))
    assert result.returncode == 1
    assert violations == ["LU.b"]


# wide-line spacing

def pair(layer, width, space, length=5.0, neighbour_width=0.2, neighbour_length=None):
    neighbour_length = length if neighbour_length is None else neighbour_length
    return [(layer, (0, 0, width, length)),
            (layer, (width + space, 0, width + space + neighbour_width, neighbour_length))]


@pytest.mark.parametrize("layer, width, space, expected", [
    (METAL1, 0.5, 0.22, []),
    (METAL1, 0.5, 0.21, ["M1.e"]),
    (METAL1, 0.3, 0.19, []),
    (METAL1, 0.31, 0.19, ["M1.e"]),
    (METAL2, 0.5, 0.24, []),
    (METAL2, 0.5, 0.23, ["M2.e"]),
    (METAL2, 0.39, 0.22, []),
    (METAL2, 0.4, 0.22, ["M2.e"]),
    (METAL3, 0.5, 0.23, ["M3.e"]),
])
def test_space_beside_wide_line(tmp_path, layer, width, space, expected):
    result, violations = check(tmp_path, pair(layer, width, space))
    assert result.returncode == (1 if expected else 0)
    assert violations == expected


def test_two_wide_lines_report_once(tmp_path):
    result, violations = check(tmp_path, pair(METAL1, 0.5, 0.2, neighbour_width=0.5))
    assert violations == ["M1.e"]


@pytest.mark.parametrize("run_length, expected", [(0.9, []), (1.0, []), (1.2, ["M1.e"])])
def test_short_parallel_run(tmp_path, run_length, expected):
    result, violations = check(tmp_path, pair(METAL1, 0.5, 0.2, neighbour_length=run_length))
    assert result.returncode == (1 if expected else 0)
    assert violations == expected


@pytest.mark.parametrize("layer, width, space, run_length, expected", [
    (METAL1, 12, 0.6, 20, []),
    (METAL1, 12, 0.59, 20, ["M1.f"]),
    (METAL1, 9.9, 0.3, 20, []),
    (METAL1, 12, 0.3, 9, []),
    (METAL2, 12, 0.59, 20, ["M2.f"]),
])
def test_space_beside_very_wide_line(tmp_path, layer, width, space, run_length, expected):
    result, violations = check(tmp_path, pair(layer, width, space, length=run_length))
    assert result.returncode == (1 if expected else 0)
    assert violations == expected


@pytest.mark.parametrize("width, space, run_length, expected", [
    (6, 5.0, 60, []),
    (6, 4.9, 60, ["TM2.bR"]),
    (4, 2.5, 60, []),
    (6, 2.5, 40, []),
])
def test_topmetal2_space_beside_wide_line(tmp_path, width, space, run_length, expected):
    result, violations = check(tmp_path, pair(TOPMETAL2, width, space, length=run_length, neighbour_width=2))
    assert result.returncode == (1 if expected else 0)
    assert violations == expected


def test_topmetal2_inside_inductor_is_not_wide(tmp_path):
    shapes = pair(TOPMETAL2, 6, 2.5, length=60, neighbour_width=2) + [(IND, (-1, -1, 7, 61))]
    result, violations = check(tmp_path, shapes)
    assert result.returncode == 0


# summary and inputs that cannot be checked

def test_clean_run_prints_each_rule(tmp_path):
    result, violations = check(tmp_path, tie(0, 0) + nplus(5, 0, 7, 1))
    lines = result.stdout.splitlines()
    for rule in ["LU.b", "M1.e", "M1.f", "M5.e", "M5.f", "TM2.bR"]:
        assert f"{rule}: clean" in lines
    assert lines[-1] == "KIT RULES PASS"


def test_missing_file_fails(tmp_path):
    result, violations = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "KIT RULES NOT RUN" in result.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a stream file\n" * 20)
    result, violations = run(path)
    assert result.returncode == 2


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    result, violations = run(path)
    assert result.returncode == 2
    assert "no top cell" in result.stderr


def test_several_tops_need_a_choice(tmp_path):
    path = draw(tmp_path / "two.gds", pair(METAL1, 0.5, 0.21), tops=("first", "second"))
    assert run(path)[0].returncode == 2
    assert run(path, "-t", "nocell")[0].returncode == 2
    result, violations = run(path, "-t", "second")
    assert result.returncode == 1
    assert violations == ["M1.e"]


def test_layer_map_without_a_needed_layer_fails(tmp_path):
    layer_map = tmp_path / "short.map"
    layer_map.write_text("Metal1 NET,SPNET,PIN,LEFPIN,VIA 8 0\n")
    result, violations = run(draw(tmp_path / "case.gds", pair(METAL1, 0.5, 0.3)), "--layer-map", layer_map)
    assert result.returncode == 2
    assert "Activ.drawing" in result.stderr


def test_layer_map_with_an_unparsed_line_fails(tmp_path):
    layer_map = tmp_path / "broken.map"
    layer_map.write_text("Metal1 NET 8\n")
    result, violations = run(draw(tmp_path / "case.gds", pair(METAL1, 0.5, 0.3)), "--layer-map", layer_map)
    assert result.returncode == 2


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    result, violations = run(draw(tmp_path / "case.gds", pair(METAL1, 0.5, 0.3)))
    assert result.returncode == 2

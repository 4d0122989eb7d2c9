"""Latch-up and wide-metal checks on test layouts"""

import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Keep a layer table apart from the checks' own, so a swapped layer there fails a test.
LAYERS = {
    "Activ": [1, 0],
    "nSD": [7, 0],
    "nSD.block": [7, 21],
    "Metal1": [8, 0],
    "Metal2": [10, 0],
    "pSD": [14, 0],
    "IND": [27, 0],
    "Metal3": [30, 0],
    "NWell": [31, 0],
    "PWell.block": [46, 21],
    "Metal4": [50, 0],
    "Metal5": [67, 0],
    "TopMetal1": [126, 0],
    "TopMetal2": [134, 0],
}

VIOLATION = re.compile(r"^\s+(\S+) at \((-?[\d.]+), (-?[\d.]+)\) um: ")

# identity, mirrored in x and swapped axes, each with its own box order
TURNS = {
    "as drawn": lambda x, y: (x, y),
    "mirrored": lambda x, y: (-x, y),
    "swapped": lambda x, y: (y, x),
}

RULE_CASES = sorted(path.stem for path in CASES.glob("*.json") if "expect" in json.loads(path.read_text()))


@pytest.fixture(scope="module")
def python():
    """The Python that has the klayout module; a missing one fails every test here."""
    path = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
    found = subprocess.run([path, "-c", "import klayout.db"], capture_output=True, text=True) \
        if Path(path).is_file() else None
    if found is None or found.returncode:
        pytest.fail(f"{path} can't import klayout.db, so the layout checks can't run")
    return path


def turned_box(box, turn):
    """A box moved by a turn, corners put back in order."""
    (x1, y1), (x2, y2) = turn(box[0], box[1]), turn(box[2], box[3])
    return [min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)]


def build(python, folder, name, turn="as drawn", nest=False, top="slice", other_tops=()):
    """A GDS file of a case's boxes, moved by a turn."""
    case = json.loads((CASES / f"{name}.json").read_text())
    boxes = [{"layer": LAYERS[box["layer"]], "box": turned_box(box["box"], TURNS[turn])} for box in case["boxes"]]
    if turn != "as drawn":
        boxes.reverse()
    description = folder / f"{name}.json"
    description.write_text(json.dumps({"top": top, "boxes": boxes, "nest": nest, "other_tops": list(other_tops)}))
    path = folder / f"{name}.gds"
    subprocess.run([python, str(ROOT / "tests" / "boxes.py"), str(description), str(path)], check=True)
    return path


def check(python, script, *arguments):
    """Run a check and show its output."""
    result = subprocess.run([python, str(ROOT / "scripts" / f"{script}.py"), *map(str, arguments)],
                            capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    return result


def violations(result):
    """The rule and place of every violation line, and the final count."""
    found = []
    for line in result.stdout.splitlines():
        match = VIOLATION.match(line)
        if match:
            found.append((match[1], float(match[2]), float(match[3])))
    last = result.stdout.strip().splitlines()[-1]
    assert re.fullmatch(r"violations = \d+", last), last
    assert int(last.split("=")[1]) == len(found)
    return found


@pytest.mark.parametrize("turn", TURNS)
@pytest.mark.parametrize("name", RULE_CASES)
def test_a_case_gives_its_violations(python, tmp_path, name, turn):
    case = json.loads((CASES / f"{name}.json").read_text())
    result = check(python, case["check"], build(python, tmp_path, name, turn), "slice")
    expected = sorted((item["rule"], *TURNS[turn](*item["at"])) for item in case["expect"])
    found = sorted(violations(result))
    assert result.returncode == (1 if expected else 0)
    assert [rule for rule, _, _ in found] == [rule for rule, _, _ in expected]
    for (_, x, y), (_, x_expected, y_expected) in zip(found, expected):
        assert (x, y) == pytest.approx((x_expected, y_expected), abs=0.005)


def test_there_are_clean_and_breaking_cases_for_each_check():
    for script in ("latchup", "wide_metal"):
        counts = [len(json.loads((CASES / f"{name}.json").read_text())["expect"]) for name in RULE_CASES
                  if json.loads((CASES / f"{name}.json").read_text())["check"] == script]
        assert 0 in counts and 1 in counts, script


def test_the_strip_is_measured_over_its_whole_area(python, tmp_path):
    result = check(python, "latchup", build(python, tmp_path, "latchup_strip"))
    assert violations(result) == [("LU.b", 31.0, 1.0)]
    assert "18.000 x 2.000 um" in result.stdout


def test_boxes_in_a_child_cell_are_checked(python, tmp_path):
    result = check(python, "latchup", build(python, tmp_path, "latchup_far", nest=True))
    assert result.returncode == 1 and violations(result) == [("LU.b", 29.0, 1.0)]
    result = check(python, "wide_metal", build(python, tmp_path, "wide_m2", nest=True), "slice")
    assert result.returncode == 1 and violations(result) == [("M2.e", 0.615, 1.0)]


@pytest.mark.parametrize("script", ["latchup", "wide_metal"])
def test_a_missing_file_fails(python, tmp_path, script):
    result = check(python, script, tmp_path / "slice.gds")
    assert result.returncode == 2 and "no such file" in result.stderr
    assert "violations" not in result.stdout


@pytest.mark.parametrize("script", ["latchup", "wide_metal"])
def test_a_file_that_is_not_gds_fails(python, tmp_path, script):
    path = tmp_path / "slice.gds"
    path.write_text("slice\nActiv 0 0 2 2\n")
    result = check(python, script, path)
    assert result.returncode == 2 and "not a GDS file" in result.stderr


@pytest.mark.parametrize("script", ["latchup", "wide_metal"])
def test_a_cut_short_gds_fails(python, tmp_path, script):
    whole = build(python, tmp_path, "wide_m1").read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[:len(whole) // 2])
    result = check(python, script, path)
    assert result.returncode == 2 and "can't be read" in result.stderr


@pytest.mark.parametrize("script", ["latchup", "wide_metal"])
def test_a_missing_top_cell_fails(python, tmp_path, script):
    result = check(python, script, build(python, tmp_path, "latchup_far", top="other"), "slice")
    assert result.returncode == 2 and "no cell slice" in result.stderr


def test_several_top_cells_need_a_name(python, tmp_path):
    path = build(python, tmp_path, "latchup_far", other_tops=["spare"])
    result = check(python, "latchup", path)
    assert result.returncode == 2 and "name the top cell" in result.stderr
    assert check(python, "latchup", path, "slice").returncode == 1


@pytest.mark.parametrize("script", ["latchup", "wide_metal"])
def test_a_python_without_klayout_fails(python, tmp_path, script):
    (tmp_path / "klayout").mkdir()
    (tmp_path / "klayout" / "__init__.py").write_text("raise ImportError('nokit')\n")
    result = subprocess.run([python, str(ROOT / "scripts" / f"{script}.py"), str(tmp_path / "slice.gds")],
                            capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(tmp_path)})
    print(result.stdout + result.stderr)
    assert result.returncode == 2 and "no klayout module" in result.stderr


@pytest.mark.parametrize("name", ["latchup_no_activ", "wide_no_metal"])
def test_a_layout_without_the_rule_layers_fails(python, tmp_path, name):
    case = json.loads((CASES / f"{name}.json").read_text())
    result = check(python, case["check"], build(python, tmp_path, name), "slice")
    assert result.returncode == 2 and case["fails"] in result.stderr
    assert "violations" not in result.stdout

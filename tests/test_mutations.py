"""Planted bugs in the measurement code"""

import difflib
from pathlib import Path

import pytest

from scripts.mutations import ROOT, RunnerError, run

PATCHES = sorted((ROOT / "tests" / "mutations").glob("*.patch"))
TARGET = "rotac/linearity.py"
GUARD = "tests/test_linearity.py::test_endpoint_inl_of_a_negative_bow"
LINE = "float(np.max(np.abs(inl)))"


def planted(tmp_path, old, new, header):
    """A patch of the linearity code with the given header lines ahead of its diff."""
    text = (ROOT / TARGET).read_text()
    assert old in text
    diff = difflib.unified_diff(text.splitlines(keepends=True), text.replace(old, new).splitlines(keepends=True),
                                f"a/{TARGET}", f"b/{TARGET}")
    path = tmp_path / "planted.patch"
    path.write_text("".join(line + "\n" for line in header) + "\n" + "".join(diff))
    return path


def test_there_are_planted_bugs():
    assert len(PATCHES) >= 10


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: Path(path).stem)
def test_the_tests_catch_the_planted_bug(patch):
    caught, test = run(patch)
    print(f"{patch.stem}: caught by {test}")
    assert caught


def test_a_guard_that_fails_on_an_assertion_catches(tmp_path):
    patch = planted(tmp_path, LINE, "float(np.max(inl))", ["Deliberate test bug.", f"Guarded by: {GUARD}"])
    assert run(patch) == (True, GUARD)


def test_a_guard_that_passes_misses(tmp_path):
    patch = planted(tmp_path, LINE, "float(np.max(np.abs(inl)) * 1.0)", ["Deliberate test bug.", f"Guarded by: {GUARD}"])
    assert run(patch) == (False, "")


@pytest.mark.parametrize("new, header", [
    ("float(np.max(np.abs(inl))) +", [f"Guarded by: {GUARD}"]),
    ("float(np.max(np.abs(missing_name)))", [f"Guarded by: {GUARD}"]),
    ("float(np.max(inl))", ["Guarded by: tests/test_linearity.py::test_not_there"]),
    ("float(np.max(inl))", ["Deliberate test bug with no guard."]),
], ids=["syntax_error", "name_error", "absent_guard", "no_guard"])
def test_a_guard_that_cannot_judge_the_bug_fails_the_runner(tmp_path, new, header):
    with pytest.raises(RunnerError):
        run(planted(tmp_path, LINE, new, header))


def test_a_patch_that_does_not_apply_fails_the_runner(tmp_path):
    patch = tmp_path / "stale.patch"
    patch.write_text(f"Guarded by: {GUARD}\n\n--- a/{TARGET}\n+++ b/{TARGET}\n@@ -1,1 +1,1 @@\n-no such line\n+another line\n")
    with pytest.raises(RunnerError):
        run(patch)

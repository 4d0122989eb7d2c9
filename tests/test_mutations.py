"""Planted bugs in the measurement code"""

from pathlib import Path

import pytest

from scripts.mutations import ROOT, run

PATCHES = sorted((ROOT / "tests" / "mutations").glob("*.patch"))


def test_there_are_planted_bugs():
    assert len(PATCHES) >= 9


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: Path(path).stem)
def test_the_tests_catch_the_planted_bug(patch):
    caught, test = run(patch)
    print(f"{patch.stem}: caught by {test}")
    assert caught

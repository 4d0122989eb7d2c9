"""Trim search"""

import dataclasses

from trim.trim import search


@dataclasses.dataclass
class Outcome:
    false_ns: float
    missing: list
    halted: bool = False

    @property
    def clean(self):
        return self.false_ns <= 0.5 and not self.missing


def fake(first_clean):
    return lambda code: Outcome(0.0 if code >= first_clean else 3.0, [])


def test_keeps_first_clean_plus_one_and_stops_there():
    kept, tried = search(fake(5), report=lambda line: None)
    assert kept == 6
    assert [code for code, _ in tried] == [0, 1, 2, 3, 4, 5]


def test_missing_code_is_not_clean():
    kept, tried = search(lambda code: Outcome(0.0, [] if code >= 3 else [17]), report=lambda line: None)
    assert kept == 4


def test_clean_only_at_the_last_code_keeps_it():
    kept, _ = search(fake(15), report=lambda line: None)
    assert kept == 15


def test_never_clean_gives_none():
    kept, tried = search(fake(99), report=lambda line: None)
    assert kept is None and len(tried) == 16

"""Trim search"""

import dataclasses
import time

import pytest

from trim.trim import Cancelled, search


@dataclasses.dataclass
class Result:
    code: int
    false_ns: float
    missing: list
    halted: bool = False

    @property
    def worst_false_ns(self):
        return self.false_ns

    @property
    def clean(self):
        return self.false_ns <= 0.5 and not self.missing


def fake(first_clean, ran=None):
    def run(code, cancel):
        if ran is not None:
            ran.append(code)
        return Result(code, 0.0 if code >= first_clean else 3.0, [])
    return run


def quiet(line):
    pass


def test_keeps_first_clean_plus_one_and_stops_there():
    ran = []
    outcome = search(fake(5, ran), report=quiet)
    assert (outcome.kept, outcome.first_clean) == (6, 5)
    assert [code for code, _ in outcome.tried] == [0, 1, 2, 3, 4, 5]
    assert outcome.kept_result.code == 6 and ran[:7] == [0, 1, 2, 3, 4, 5, 6]


def test_missing_code_is_not_clean():
    outcome = search(lambda code, cancel: Result(code, 0.0, [] if code >= 3 else [17]), report=quiet)
    assert outcome.kept == 4


def test_clean_only_at_the_last_code_keeps_it():
    outcome = search(fake(15), report=quiet)
    assert outcome.kept == 15 and outcome.first_clean == 15 and outcome.kept_result.code == 15


def test_never_clean_gives_none():
    outcome = search(fake(99), report=quiet)
    assert outcome.kept is None and len(outcome.tried) == 16


@pytest.mark.parametrize("workers", [2, 4])
def test_parallel_search_gives_the_serial_answer_when_a_higher_code_finishes_first(workers):
    # code 4 is clean but slow; 5 and 6 are clean and finish at once; 3 fails late
    def run(code, cancel):
        if code in (3, 4):
            time.sleep(0.2 if code == 4 else 0.1)
        return Result(code, 0.0 if code >= 4 else 2.0, [])
    outcome = search(run, report=quiet, workers=workers)
    assert (outcome.kept, outcome.first_clean) == (5, 4)


def test_runs_above_the_kept_code_are_cancelled():
    stopped = []

    def run(code, cancel):
        if code > 3:
            if not cancel.wait(2.0):
                return Result(code, 0.0, [])
            stopped.append(code)
            raise Cancelled(str(code))
        return Result(code, 0.0 if code >= 2 else 2.0, [])
    outcome = search(run, report=quiet, workers=3)
    assert outcome.kept == 3 and all(code > 3 for code in stopped)


def test_a_failing_run_fails_the_search():
    def run(code, cancel):
        if code == 2:
            raise RuntimeError("ngspice died")
        return Result(code, 3.0, [])
    with pytest.raises(RuntimeError):
        search(run, report=quiet, workers=2)


def test_without_the_kept_run_the_search_stops_at_the_first_clean_code():
    ran = []
    outcome = search(fake(5, ran), report=quiet, workers=1, run_kept=False)
    assert (outcome.kept, outcome.first_clean, outcome.kept_result) == (6, 5, None)
    assert [code for code, _ in outcome.tried] == [0, 1, 2, 3, 4, 5]


def test_only_the_cold_corner_runs_start_at_the_shorter_step():
    import benches.trimmed as trimmed

    environment = {"SIGNOFF_HEADER": "header", "SIGNOFF_NETLIST": "netlist", "SIGNOFF_VDD": "1.32", "SIGNOFF_TEMP": "-40",
                   "SIGNOFF_PROCESS": "ff", "SIGNOFF_VREF": "0.8", "SIGNOFF_IBIAS": "1e-5", "SIGNOFF_RSRC": "1000",
                   "SIGNOFF_VINLO": "0.1", "SIGNOFF_VINHI": "0.9", "SIGNOFF_TRIMTEMP": "27", "SIGNOFF_TRIMVDD": "1.2"}
    corner, trimming = trimmed.conditions(environment)
    assert (corner.step, corner.vdd, corner.temp) == ("0.1n", 1.32, -40.0)
    assert (trimming.step, trimming.vdd, trimming.temp) == ("0.2n", 1.2, 27.0)

    corner, trimming = trimmed.conditions({**environment, "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.08"})
    assert (corner.step, trimming.step) == ("0.1n", "0.2n")

    corner, trimming = trimmed.conditions({**environment, "SIGNOFF_PROCESS": "ss", "SIGNOFF_TEMP": "125"})
    assert (corner.step, trimming.step) == ("0.2n", "0.2n")

    corner, trimming = trimmed.conditions({**environment, "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27"})
    assert (corner.step, trimming.step) == ("0.2n", "0.2n")


def trimming_condition(tmp_path, comment="* ss_hot", netlist="* cells\n", temp=27.0):
    from rotac import converter

    header, cells = tmp_path / f"header_{len(list(tmp_path.iterdir()))}.spice", tmp_path / "cells.spice"
    header.write_text(f"{comment}\n.lib models mos_ss\n.temp 125\n.param vdd=1.08\n")
    cells.write_text(netlist)
    params = {"vref": 0.8, "ibias": 1e-5, "rsrc": 1000.0, "vinlo": 0.1, "vinhi": 0.9, "trimtemp": 27.0, "trimvdd": 1.2}
    return converter.Condition(str(header), str(cells), 1.2, temp, params)


def test_search_key_ignores_the_corner_comment_only(tmp_path):
    import benches.trimmed as trimmed

    hot = trimmed.search_key(trimming_condition(tmp_path, "* ss_hot"))
    assert trimmed.search_key(trimming_condition(tmp_path, "* ss_cold")) == hot
    assert trimmed.search_key(trimming_condition(tmp_path, "* ss_cold", temp=28.0)) != hot
    assert trimmed.search_key(trimming_condition(tmp_path, "* ss_cold", netlist="* other cells\n")) != hot


def test_shared_search_runs_once_for_corners_side_by_side(tmp_path):
    import threading

    import benches.trimmed as trimmed

    runs, answers = [], {}

    def run():
        runs.append(1)
        time.sleep(0.2)
        return search(fake(5), report=quiet, workers=1, run_kept=False)

    def corner(name):
        (tmp_path / name).mkdir()
        answers[name] = trimmed.shared_search(tmp_path / name, "key", run)

    threads = [threading.Thread(target=corner, args=(name,)) for name in ("ss_hot", "ss_cold")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(runs) == 1
    assert sorted(read for _, read in answers.values()) == [False, True]
    assert {(outcome.kept, outcome.first_clean) for outcome, _ in answers.values()} == {(6, 5)}


def test_shared_search_runs_again_for_another_key_or_after_a_failure(tmp_path):
    import benches.trimmed as trimmed

    (tmp_path / "a").mkdir()
    runs = []

    def failing():
        runs.append("failing")
        raise RuntimeError("the search failed")

    def run():
        runs.append("run")
        return search(fake(3), report=quiet, workers=1, run_kept=False)

    with pytest.raises(RuntimeError):
        trimmed.shared_search(tmp_path / "a", "key", failing)
    outcome, read = trimmed.shared_search(tmp_path / "a", "key", run)
    assert (outcome.first_clean, read) == (3, False)
    outcome, read = trimmed.shared_search(tmp_path / "a", "other", run)
    assert read is False
    assert runs == ["failing", "run", "run"]

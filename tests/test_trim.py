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


def test_every_run_starts_at_the_shorter_step_and_the_runs_that_stopped_there_tighten_it():
    import benches.trimmed as trimmed

    environment = {"SIGNOFF_HEADER": "header", "SIGNOFF_NETLIST": "netlist", "SIGNOFF_VDD": "1.32", "SIGNOFF_TEMP": "-40",
                   "SIGNOFF_PROCESS": "ff", "SIGNOFF_VREF": "0.8", "SIGNOFF_IBIAS": "1e-5", "SIGNOFF_RSRC": "1000",
                   "SIGNOFF_VINLO": "0.1", "SIGNOFF_VINHI": "0.9", "SIGNOFF_TRIMTEMP": "27", "SIGNOFF_TRIMVDD": "1.2"}
    tight = "klu trtol=3"
    corner, trimming = trimmed.conditions(environment)
    assert (corner.step, corner.vdd, corner.temp) == ("0.1n", 1.32, -40.0)
    assert (trimming.step, trimming.vdd, trimming.temp) == ("0.1n", 1.2, 27.0)
    assert (corner.options, corner.later_options) == ("klu", tight)
    assert (trimming.options, trimming.later_options) == (tight, "")

    corner, trimming = trimmed.conditions({**environment, "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.08"})
    assert (corner.step, trimming.step) == ("0.1n", "0.1n")
    assert (corner.options, corner.later_options, trimming.options, trimming.later_options) == ("klu", "", "klu", "")

    corner, trimming = trimmed.conditions({**environment, "SIGNOFF_PROCESS": "ss", "SIGNOFF_TEMP": "125"})
    assert (corner.step, trimming.step) == ("0.1n", "0.1n")
    assert (corner.options, corner.later_options) == ("klu", "")

    corner, trimming = trimmed.conditions({**environment, "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27"})
    assert (corner.step, trimming.step) == ("0.1n", "0.1n")
    assert (corner.options, trimming.options) == ("klu", "klu")
    assert (corner.later_options, trimming.later_options) == (tight, tight)


def corner_figures(capsys, settle, outside=(0.0, 0.0), ramp_outside=(0.0, 0.0)):
    """The figures that the trimmed bench prints for made-up corner results."""
    import benches.trimmed as trimmed
    from rotac import converter

    moves = list(zip(converter.STEP_LEVELS[:-1], converter.STEP_LEVELS[1:]))
    result = converter.Triangle(8, False, 0.1, [], 9.5, 13.5, {"idd": 600.0}, {}, {})
    steps = converter.Steps(moves[:len(settle)], list(settle), 0, outside[0], 0, outside[1])
    ramp = converter.Ramp(66.0, ramp_outside[0], ramp_outside[1], [])
    trimmed.report(result, steps, ramp)
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            printed[name] = float(value)
    return printed


def test_step_settle_is_the_slowest_step_in_either_order(capsys):
    settle = [50.0 + number for number in range(17)]
    settle[3] = 82.5
    assert corner_figures(capsys, settle)["step_ns"] == 82.5
    assert corner_figures(capsys, settle[::-1])["step_ns"] == 82.5
    assert corner_figures(capsys, [40.0] + [20.0] * 16)["step_ns"] == 40.0


def test_centre_step_settle_is_the_slowest_step_to_a_code_centre_in_either_order(capsys):
    from rotac import converter

    moves = list(zip(converter.STEP_LEVELS[:-1], converter.STEP_LEVELS[1:]))
    centres = [number for number, (_, final) in enumerate(moves) if final % 1 == 0.5]
    assert [moves[number][1] for number in centres] == [30.5, 21.5, 42.5]
    settle = [50.0] * len(moves)
    settle[0] = 95.0
    settle[centres[1]], settle[centres[2]] = 80.8, 79.0
    assert corner_figures(capsys, settle)["centre_step_ns"] == 80.8
    settle[centres[1]], settle[centres[2]] = 79.0, 80.8
    assert corner_figures(capsys, settle)["centre_step_ns"] == 80.8
    assert corner_figures(capsys, settle)["step_ns"] == 95.0


def test_centre_step_settle_fails_without_a_step_to_a_code_centre(capsys):
    import benches.trimmed as trimmed
    from rotac import converter
    from rotac.waves import MeasureError

    steps = converter.Steps([(0, 21.25), (21.25, 0)], [60.0, 70.0], 0, 0.0, 0, 0.0)
    with pytest.raises(MeasureError, match="centre"):
        trimmed.centre_settling(steps)


def test_out_of_path_figures_take_the_longer_of_two_in_either_order(capsys):
    printed = corner_figures(capsys, [60.0] * 17, outside=(2.5, 0.3), ramp_outside=(0.2, 1.5))
    assert (printed["out_of_path_ns"], printed["ramp_outside_ns"]) == (2.5, 1.5)
    printed = corner_figures(capsys, [60.0] * 17, outside=(0.3, 2.5), ramp_outside=(1.5, 0.2))
    assert (printed["out_of_path_ns"], printed["ramp_outside_ns"]) == (2.5, 1.5)
    assert (printed["step_set_outside_ns"], printed["rising_step_ahead_ns"]) == (0.3, 2.5)


def test_corner_figures_name_the_supply_current_and_ratio(capsys):
    printed = corner_figures(capsys, [60.0] * 17)
    assert printed["idd_ua"] == 600.0
    assert printed["delay_ratio"] == pytest.approx(13.5 / 9.5, rel=1e-5)
    assert printed["interbit_ns"] == 9.5


def test_the_corner_periods_start_once_a_code_and_the_kept_code_stops_the_others(tmp_path, monkeypatch):
    import threading
    import benches.trimmed as trimmed
    from rotac import converter

    started, stopped, finished = [], [], set()

    def period(condition, folder, code, early_stop, cancel):
        started.append(code)
        for _ in range(500):
            if cancel.is_set():
                stopped.append(code)
                raise converter.ngspice.Cancelled("period")
            if code in finished:
                return code
            threading.Event().wait(0.01)
        raise AssertionError("a run was neither finished nor stopped")

    monkeypatch.setattr(converter, "triangle", period)
    condition = converter.Condition("header", "netlist", 1.08, 125.0, {"vinlo": 0.1, "vinhi": 0.9})
    ahead = trimmed.Ahead(condition, tmp_path)
    first = ahead.start(4)
    assert ahead.start(4) is first
    ahead.start(5)
    ahead.start(16)
    finished.add(4)
    assert ahead.take(4) is first
    assert first.result() == 4
    ahead.close()
    assert sorted(set(stopped)) == [5, 15]
    assert sorted(started) == [4, 5, 15]

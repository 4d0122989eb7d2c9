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


class Mirror:
    """Stands in for a corner's Ahead and notes what it was told."""

    def __init__(self):
        self.told = []

    def start(self, code):
        self.told.append(("start", code))

    def drop(self, code):
        self.told.append(("drop", code))


def shared_condition(tmp_path, monkeypatch, temp=125.0, process="ss"):
    import benches.trimmed as trimmed
    from rotac import converter

    header = tmp_path / f"{process}.header.spice"
    header.write_text(f"* {process}\n.temp {temp}\n.param vdd=1.08\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    condition = converter.Condition(str(header), str(netlist), 1.08, temp, {"vinlo": 0.1, "vinhi": 0.9})
    monkeypatch.setattr(trimmed.SharedSearch, "POLL", 0.01)
    return dataclasses.replace(condition, vdd=1.2, temp=27.0)


def test_corners_with_one_trim_condition_share_one_search(tmp_path, monkeypatch):
    import threading
    import benches.trimmed as trimmed

    hot = shared_condition(tmp_path, monkeypatch, 125.0)
    cold = shared_condition(tmp_path, monkeypatch, -40.0)
    (tmp_path / "ss_hot").mkdir()
    (tmp_path / "ss_cold").mkdir()
    searched, go = [], threading.Event()

    def searcher(record):
        searched.append(1)
        record("start", 4)
        record("drop", 4)
        record("start", 5)
        go.wait(5)
        return trimmed.Found(5, 4, 9.25, ["trim 4: clean"], "ss_hot")

    owner = trimmed.SharedSearch(tmp_path / "ss_hot", hot)
    follower = trimmed.SharedSearch(tmp_path / "ss_cold", cold)
    assert owner.folder == follower.folder
    results, mirror = {}, Mirror()
    thread = threading.Thread(target=lambda: results.update(hot=owner.run(searcher, Mirror(), "ss_hot")))
    thread.start()
    while not (owner.folder / trimmed.SharedSearch.EVENTS).exists():
        time.sleep(0.01)
    follow = threading.Thread(target=lambda: results.update(cold=follower.run(searcher, mirror, "ss_cold")))
    follow.start()
    time.sleep(0.1)
    go.set()
    thread.join(5)
    follow.join(5)
    assert searched == [1]
    assert results["hot"] == results["cold"] == trimmed.Found(5, 4, 9.25, ["trim 4: clean"], "ss_hot")
    assert mirror.told == [("start", 4), ("drop", 4), ("start", 5)]


def test_a_corner_that_comes_after_the_search_takes_its_outcome(tmp_path, monkeypatch):
    import benches.trimmed as trimmed

    condition = shared_condition(tmp_path, monkeypatch)
    found = trimmed.Found(6, 5, 8.5, [], "ss_hot")
    assert trimmed.SharedSearch(tmp_path / "ss_hot", condition).run(lambda record: found, Mirror(), "ss_hot") == found
    late = trimmed.SharedSearch(tmp_path / "ss_cold", condition).run(lambda record: pytest.fail("searched again"), Mirror(), "ss_cold")
    assert late == found


def test_other_trim_conditions_search_apart(tmp_path, monkeypatch):
    import benches.trimmed as trimmed

    slow = shared_condition(tmp_path, monkeypatch, process="ss")
    fast = shared_condition(tmp_path, monkeypatch, process="ff")
    assert trimmed.SharedSearch(tmp_path / "ss_hot", slow).folder != trimmed.SharedSearch(tmp_path / "ff_cold", fast).folder
    warmer = dataclasses.replace(slow, temp=28.0)
    assert trimmed.SharedSearch(tmp_path / "ss_hot", slow).folder != trimmed.SharedSearch(tmp_path / "ss_cold", warmer).folder


def test_a_failed_shared_search_fails_every_corner(tmp_path, monkeypatch):
    import benches.trimmed as trimmed
    from rotac.waves import MeasureError

    condition = shared_condition(tmp_path, monkeypatch)

    def failing(record):
        raise MeasureError("triangle_trim3_1.sp: ngspice died")

    with pytest.raises(MeasureError, match="ngspice died"):
        trimmed.SharedSearch(tmp_path / "ss_hot", condition).run(failing, Mirror(), "ss_hot")
    with pytest.raises(MeasureError, match="failed: at ss_hot: triangle_trim3_1.sp: ngspice died"):
        trimmed.SharedSearch(tmp_path / "ss_cold", condition).run(failing, Mirror(), "ss_cold")


def test_a_follower_fails_where_the_searching_bench_ended_without_an_outcome(tmp_path, monkeypatch):
    import benches.trimmed as trimmed
    from rotac.waves import MeasureError

    condition = shared_condition(tmp_path, monkeypatch)
    owner = trimmed.SharedSearch(tmp_path / "ss_hot", condition)
    assert owner.take_lock()
    owner.record("start", 4)
    follower = trimmed.SharedSearch(tmp_path / "ss_cold", condition)
    mirror = Mirror()
    owner.handle.close()
    with pytest.raises(MeasureError, match="without an outcome"):
        follower.follow(mirror)
    assert mirror.told == [("start", 4)]


def test_a_garbled_shared_record_fails(tmp_path, monkeypatch):
    import benches.trimmed as trimmed
    from rotac.waves import MeasureError

    condition = shared_condition(tmp_path, monkeypatch)
    owner = trimmed.SharedSearch(tmp_path / "ss_hot", condition)
    assert owner.take_lock()
    owner.record("begin", 4)
    with pytest.raises(MeasureError, match="unknown event: begin 4"):
        trimmed.SharedSearch(tmp_path / "ss_cold", condition).follow(Mirror())


def test_the_second_slow_corner_reuses_the_first_ones_search(tmp_path, monkeypatch, capsys):
    import benches.trimmed as trimmed
    from rotac import converter

    header = tmp_path / "ss.header.spice"
    header.write_text("* ss\n.temp 125\n.param vdd=1.08\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    searched = []

    def triangle(condition, folder, code, early_stop=True, cancel=None, points=None, report=None, screened=None):
        if folder.name == "search":
            searched.append((folder.parent.name, code))
            if screened is not None and code >= 3:
                screened()
            clean = code >= 4
            return converter.Triangle(code, not clean, 0.1 if clean else 3.0, [], 8.0 + code, 0.0, {}, {}, {})
        return converter.Triangle(code, False, 0.1, [], 9.0, 2.0 * code, {"idd": 600.0}, {}, {})

    monkeypatch.setattr(converter, "triangle", triangle)
    monkeypatch.setattr(converter, "ramp", lambda condition, folder, code, cancel=None: converter.Ramp(66.0, 0.0, 0.0, []))
    monkeypatch.setattr(converter, "step_levels", lambda condition, up, down: {})
    moves = list(zip(converter.STEP_LEVELS[:-1], converter.STEP_LEVELS[1:]))
    monkeypatch.setattr(converter, "steps", lambda condition, folder, code, levels: converter.Steps(moves, [70.0] * len(moves), 0, 0.0, 0, 0.0))
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.08",
                   "SIGNOFF_PROCESS": "ss", "SIGNOFF_VREF": "0.8", "SIGNOFF_IBIAS": "1e-5", "SIGNOFF_RSRC": "1000",
                   "SIGNOFF_VINLO": "0.1", "SIGNOFF_VINHI": "0.9", "SIGNOFF_TRIMTEMP": "27", "SIGNOFF_TRIMVDD": "1.2"}
    printed = []
    for name, temp in (("ss_hot", "125"), ("ss_cold", "-40")):
        (tmp_path / name).mkdir()
        monkeypatch.setattr(trimmed.os, "environ", {**environment, "SIGNOFF_DIR": str(tmp_path / name),
                                                    "SIGNOFF_CORNER": name, "SIGNOFF_TEMP": temp})
        trimmed.main()
        out = capsys.readouterr().out
        printed.append({name: float(value) for name, equals, value in (line.partition(" = ") for line in out.splitlines()) if equals})
    assert {folder for folder, _ in searched} == {"ss_hot"}
    assert [code for _, code in searched][:5] == [0, 1, 2, 3, 4] and len(set(searched)) == len(searched)
    for figures in printed:
        assert (figures["first_clean_code"], figures["trim_code"], figures["trim_interbit_ns"]) == (4, 5, 12.0)
        assert figures["trim_ratio"] == pytest.approx(10.0 / 12.0)
    assert "trim search ran in the bench at ss_hot:" in out

"""Triangle, step and ramp measurements of the trimmed bench"""

import numpy as np
import pytest

from rotac import codes, converter
from rotac.waves import MeasureError
from tests.helpers import VDD, bit_waves, code_waves

NS = 1e-9
LOW, HIGH = 0.1, 0.9
LSB = (HIGH - LOW) / 64
CONDITION = converter.Condition("header", "netlist", VDD, 27.0, {"vinlo": LOW, "vinhi": HIGH})


def test_step_levels_sit_a_quarter_lsb_from_the_transitions():
    up = {21: 0.3700, 22: 0.3830, 30: 0.4770, 31: 0.4900, 33: 0.5150, 42: 0.6260, 43: 0.6400, 48: 0.7000}
    down = {21: 0.3600, 22: 0.3720, 30: 0.4670, 31: 0.4800, 33: 0.5050, 42: 0.6180, 43: 0.6300, 48: 0.6900}
    levels = converter.step_levels(CONDITION, up, down)
    assert levels[21.25] == pytest.approx(0.3650 + 0.25 * LSB)
    assert levels[30.5] == pytest.approx(0.5 * (0.4720 + 0.4850))
    assert levels[21.5] == pytest.approx(0.5 * (0.3650 + 0.3775))
    assert levels[42.5] == pytest.approx(0.5 * (0.6220 + 0.6350))
    assert levels[42.75] == pytest.approx(0.6350 - 0.25 * LSB)
    assert levels[30.75] == pytest.approx(0.4850 - 0.25 * LSB)
    assert levels[47.75] == pytest.approx(0.6950 - 0.25 * LSB)
    assert levels[0] == LOW and levels[63] == HIGH


def test_step_levels_need_every_transition():
    with pytest.raises(MeasureError):
        converter.step_levels(CONDITION, {21: 0.37}, {21: 0.36})


def test_triangle_starts_at_code_30_rising_and_lasts_one_period_and_one_code():
    points, turns = converter.triangle_points(CONDITION)
    assert points[0] == (0, LOW)
    assert converter.source_at(points, converter.SETTLE) == pytest.approx(LOW + 30.5 * LSB)
    assert converter.source_at(points, turns[0]) == pytest.approx(HIGH)
    assert converter.source_at(points, turns[1]) == pytest.approx(LOW)
    assert converter.source_at(points, converter.SETTLE + 5e-6) == pytest.approx(LOW + 30.5 * LSB)
    assert points[-1][0] - converter.SETTLE == pytest.approx(5e-6 + 2.5e-6 / 64)
    assert points[-1][1] == pytest.approx(LOW + 31.5 * LSB)


def test_raw_transitions_on_rise_and_fall():
    # raw code climbs 0..3 and falls back, each change 40 ns apart; the source peaks 160 ns after settling
    start = converter.SETTLE
    points = [(0, LOW), (start, LOW), (start + 160 * NS, LOW + 4 * LSB), (start + 320 * NS, LOW)]
    sequence = [(0, 0)] + [(start + moment * NS, code) for moment, code in
                           [(40, 1), (80, 2), (120, 3), (200, 2), (240, 1), (280, 0)]]
    time, waves = code_waves(sequence, start + 320 * NS)
    up, down = converter.raw_transitions(time, waves, VDD, points)
    assert up[2] == pytest.approx(converter.source_at(points, start + 80 * NS), abs=1e-5)
    assert down[2] == pytest.approx(converter.source_at(points, start + 240 * NS), abs=1e-5)
    assert down[3] == pytest.approx(converter.source_at(points, start + 200 * NS), abs=1e-5)
    assert 4 not in up


def result(false_ns=0.2, missing=(), halted=False):
    return converter.Triangle(3, halted, false_ns, list(missing), 5.0, 8.0, {}, {}, {})


def test_triangle_result_is_clean_only_without_false_or_missing_codes():
    assert result().clean and result().ratio == pytest.approx(1.6)
    assert not result(false_ns=0.7).clean
    assert not result(missing=[12]).clean
    assert not result(halted=True).clean
    assert result(false_ns=0.5).clean and result(false_ns=0.5).worst_false_ns == pytest.approx(0.5)


def test_stop_halts_on_a_long_false_code_only():
    stop = converter.TriangleStop(VDD, [])

    def vectors(sequence, delayed_glitch=False):
        time, waves = code_waves(sequence, 400 * NS)
        gray = [(moment, code ^ (code >> 1)) for moment, code in sequence]
        if delayed_glitch:
            gray = gray[:3] + [(215 * NS, 1 ^ 0), (218 * NS, 2 ^ 1)] + gray[3:]
        _, delayed = code_waves(gray, 400 * NS)
        found = {f"v({node})": wave for node, wave in zip(converter.DIGITS, waves)}
        found.update({f"v({node})": wave for node, wave in zip(converter.DELAYED, delayed)})
        return time, found

    clean = [(0, 0), (160 * NS, 1), (200 * NS, 2), (240 * NS, 3), (280 * NS, 4)]
    assert not stop(*vectors(clean))
    glitch = clean[:3] + [(210 * NS, 1), (212 * NS, 2)] + clean[3:]
    assert stop(*vectors(glitch))
    short = clean[:3] + [(210 * NS, 1), (210.3 * NS, 2)] + clean[3:]
    assert not stop(*vectors(short))
    settling = [(0, 0), (25 * NS, 30)]
    assert not stop(*vectors(settling))

    # a false code on the delayed Gray bits that D never shows leaves the run going
    assert not stop(*vectors(clean, delayed_glitch=True))


def triangle_vectors(carry_gaps, hold_delays, end=600 * NS):
    """Whole-converter vectors of a short rise through 31 -> 32 after the settling time.

    carry_gaps are the delays of bit 4 after bit 5 and of bit 3 after bit 4 at the carry;
    hold_delays are the G-to-GD delays of Gray bits 5 and 4.
    """
    carry = 300 * NS
    raw = [(carry, 5, 1), (carry + carry_gaps[0] * NS, 4, 0), (carry + sum(carry_gaps) * NS, 3, 0),
           (carry + (sum(carry_gaps) + 1) * NS, 2, 0), (carry + (sum(carry_gaps) + 2) * NS, 1, 0),
           (carry + (sum(carry_gaps) + 3) * NS, 0, 0)]
    time, raw_waves = bit_waves(raw, 31, end)
    gray = [(200 * NS, 5, 1), (400 * NS, 4, 1)]
    delayed = [(200 * NS + hold_delays[0] * NS, 5, 1), (400 * NS + hold_delays[1] * NS, 4, 1)]
    _, gray_waves = bit_waves(gray, 0, end)
    _, delayed_waves = bit_waves(delayed, 0, end)
    _, digit_waves = code_waves([(0, 31), (carry + 20 * NS, 32)], end)
    vectors = {}
    for position in range(6):
        vectors[f"v({converter.RAW[position]})"] = raw_waves[position]
        vectors[f"v({converter.GRAY[position]})"] = gray_waves[position]
        vectors[f"v({converter.DELAYED[position]})"] = delayed_waves[position]
        vectors[f"v({converter.DIGITS[position]})"] = digit_waves[position]
    vectors["vdd#branch"] = np.full(time.shape, -400e-6)
    vectors["vref_source#branch"] = np.full(time.shape, -120e-6)
    vectors["vbias_supply#branch"] = np.full(time.shape, -10e-6)
    return time, vectors


@pytest.mark.parametrize("gaps", [(3, 6), (6, 3)])
def test_measured_triangle_takes_the_largest_interbit_and_the_shortest_cleanup(gaps):
    time, vectors = triangle_vectors(gaps, (gaps[1] + 5, gaps[0] + 5))
    points = [(0, LOW), (converter.SETTLE, LOW), (600 * NS, HIGH)]
    measured = converter.measure_triangle(time, vectors, VDD, 5, False, points)
    assert measured.interbit_ns == pytest.approx(6.0, abs=0.05)
    assert measured.cleanup_ns == pytest.approx(8.0, abs=0.05)
    assert measured.currents == {"idd": pytest.approx(400.0), "iref": pytest.approx(120.0), "ibias": pytest.approx(10.0)}


def test_measured_triangle_without_a_supply_fails():
    time, vectors = triangle_vectors((3, 6), (8, 8))
    del vectors["vref_source#branch"]
    with pytest.raises(MeasureError):
        converter.measure_triangle(time, vectors, VDD, 5, False, [(0, LOW), (600 * NS, HIGH)])


def test_step_points_judge_every_level_change():
    levels = {value: CONDITION.level(value) for value in {*converter.STEP_LEVELS, converter.RISING_STEP[0]}}
    points, expected, rising = converter.step_points(CONDITION, levels)
    assert [(start, final) for _, start, final in expected][:3] == [(0, 21.25), (21.25, 0), (0, 30.75)]
    assert len(expected) == len(converter.STEP_LEVELS) - 1
    assert {(0, 63), (63, 0), (63, 33.25), (0, 42.75), (0, 30.5)} <= {(start, final) for _, start, final in expected}
    assert converter.source_at(points, rising + 2 * NS) == pytest.approx(CONDITION.level(47.75), abs=0.1 * LSB)
    assert points[-1][1] == pytest.approx(CONDITION.level(55.75))


def digit_vectors(sequence, end):
    time, waves = code_waves(sequence, end)
    return time, {f"v({node})": wave for node, wave in zip(converter.DIGITS, waves)}


def test_ramp_reports_the_longest_code_and_a_code_ahead_of_the_input():
    points = converter.ramp_points(CONDITION)
    start = points[1][0]
    sequence = [(0, 0)] + [(start + (code * 15.625 + 20) * NS, code) for code in range(1, 64)]
    sequence[30] = (sequence[30][0], 30)
    stalled = [(moment + (60 * NS if code >= 40 else 0), code) for moment, code in sequence]
    stalled.insert(20, (sequence[20][0] + 2 * NS, 60))
    stalled.insert(21, (sequence[20][0] + 4 * NS, 20))
    time, vectors = digit_vectors(stalled, points[-1][0])
    measured = converter.measure_ramp(time, vectors, CONDITION, points)
    assert measured.longest_code_ns == pytest.approx(15.625 + 60, abs=0.1)
    assert measured.ahead_ns == pytest.approx(2.0, abs=0.05)
    assert measured.missing == []


def test_ramp_that_never_reaches_the_top_fails():
    points = converter.ramp_points(CONDITION)
    time, vectors = digit_vectors([(0, 0), (points[1][0] + 100 * NS, 5)], points[-1][0])
    with pytest.raises(MeasureError):
        converter.measure_ramp(time, vectors, CONDITION, points)


def test_shape_of_the_period_and_of_a_falling_half():
    points, turns = converter.triangle_points(CONDITION)
    assert converter.shape(points) == (pytest.approx(turns), True)
    assert converter.shape(converter.segment_points(CONDITION, 63, 31.5)) == ([], False)
    assert converter.shape(converter.segment_points(CONDITION, 0, 31.5)) == ([], True)


def test_segment_of_the_triangle_keeps_its_slope():
    points = converter.segment_points(CONDITION, 31.5, 63)
    assert points[0] == (0, LOW)
    assert converter.source_at(points, converter.SETTLE) == pytest.approx(CONDITION.level(31.5))
    assert points[4][0] - converter.SETTLE == pytest.approx((64 - 31.5) / 64 * 2.5e-6, rel=0.02)


def test_truncated_period_ends_on_the_source():
    points, turns = converter.triangle_points(CONDITION)
    part = converter.truncate(points, converter.SETTLE + 600 * NS)
    assert part[-1][0] == pytest.approx(converter.SETTLE + 600 * NS)
    assert part[-1][1] == pytest.approx(converter.source_at(points, converter.SETTLE + 600 * NS))
    assert converter.shape(part) == ([], True)


def test_raw_transitions_of_a_period_that_starts_mid_range():
    # the source steps to code 2.5 before the settling time, rises to 4, falls to 0 and rises back
    points = [(0, LOW), (20 * NS, LOW), (21 * NS, LOW + 2.5 * LSB), (converter.SETTLE, LOW + 2.5 * LSB),
              (converter.SETTLE + 60 * NS, LOW + 4 * LSB), (converter.SETTLE + 220 * NS, LOW),
              (converter.SETTLE + 320 * NS, LOW + 2.5 * LSB)]
    start = converter.SETTLE
    sequence = [(0, 0), (25 * NS, 2), (start + 20 * NS, 3), (start + 100 * NS, 2), (start + 140 * NS, 1),
                (start + 180 * NS, 0), (start + 260 * NS, 1), (start + 300 * NS, 2)]
    time, waves = code_waves(sequence, start + 320 * NS)
    up, down = converter.raw_transitions(time, waves, VDD, points)
    assert sorted(up) == [1, 2, 3] and sorted(down) == [1, 2, 3]
    assert up[1] == pytest.approx(converter.source_at(points, start + 260 * NS), abs=1e-5)
    assert up[3] == pytest.approx(converter.source_at(points, start + 20 * NS), abs=1e-5)
    assert down[2] == pytest.approx(converter.source_at(points, start + 140 * NS), abs=1e-5)


def test_a_run_that_stops_is_repeated_at_a_shorter_step(tmp_path, monkeypatch):
    steps = []

    def transient(path, tstop, stop=None, cancel=None, report=None, every=60.0):
        steps.append(next(line.split()[1] for line in path.read_text().splitlines() if line.startswith(".tran")))
        if len(steps) == 1:
            raise converter.MeasureError("run.sp: ngspice reported: doAnalyses: TRAN:  Timestep too small; time = 3e-07")
        return "time", "vectors", False

    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    condition = converter.Condition(str(header), "netlist", VDD, 27.0, {"vinlo": LOW, "vinhi": HIGH})
    monkeypatch.setattr(converter.ngspice, "transient", transient)
    assert converter.simulate(condition, tmp_path, "run", 8, [(0, LOW), (1e-6, HIGH)], ["d0"]) == ("time", "vectors", False)
    assert steps == ["0.2n", "0.1n"]


def test_a_run_starts_at_its_condition_step(tmp_path, monkeypatch):
    steps = []

    def transient(path, tstop, stop=None, cancel=None, report=None, every=60.0):
        steps.append(next(line.split()[1] for line in path.read_text().splitlines() if line.startswith(".tran")))
        raise converter.MeasureError("run.sp: ngspice reported: doAnalyses: TRAN:  Timestep too small; time = 3e-07")

    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    condition = converter.Condition(str(header), "netlist", VDD, 27.0, {"vinlo": LOW, "vinhi": HIGH}, step="0.1n")
    monkeypatch.setattr(converter.ngspice, "transient", transient)
    with pytest.raises(converter.MeasureError):
        converter.simulate(condition, tmp_path, "run", 8, [(0, LOW), (1e-6, HIGH)], ["d0"])
    assert steps == ["0.1n", "0.05n"]


def test_a_run_that_fails_otherwise_is_not_repeated(tmp_path, monkeypatch):
    def transient(path, tstop, stop=None, cancel=None, report=None, every=60.0):
        raise converter.MeasureError("run.sp: ngspice died (exit 1)")

    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    condition = converter.Condition(str(header), "netlist", VDD, 27.0, {"vinlo": LOW, "vinhi": HIGH})
    monkeypatch.setattr(converter.ngspice, "transient", transient)
    with pytest.raises(converter.MeasureError):
        converter.simulate(condition, tmp_path, "run", 8, [(0, LOW), (1e-6, HIGH)], ["d0"])


def test_period_pieces_cover_the_period_once_with_its_own_source():
    period, (peak, trough) = converter.triangle_points(CONDITION)
    pieces = converter.period_pieces(CONDITION)
    code_time = 2.5e-6 / 64
    split = peak + 34.5 * code_time
    assert [part.start + part.offset for part in pieces] == pytest.approx([converter.SETTLE, split])
    assert [part.end + part.offset for part in pieces] == pytest.approx([split, period[-1][0]])
    assert [part.start - part.moving for part in pieces] == pytest.approx([0, 3 * code_time], abs=1e-15)
    assert [part.moving for part in pieces] == [converter.SETTLE, converter.WAKE_SETTLE]
    for part, turn in zip(pieces, (peak, trough)):
        assert part.points[0] == (0, LOW)
        for moment in np.linspace(part.moving, part.points[-1][0], 81):
            assert converter.source_at(part.points, moment) == pytest.approx(converter.source_at(period, moment + part.offset), abs=1e-9)
        assert part.points[-1][0] < part.moving + 3 * code_time + 2.7e-6
        turns, rising = converter.shape(part.points, part.moving)
        assert [moment + part.offset for moment in turns] == pytest.approx([turn])
        assert rising == (part is pieces[0])
    assert [part.delays_from for part in pieces] == [0.0, pieces[1].start]
    assert [level for _, level in pieces[0].points[:5]] == pytest.approx([level for _, level in period[:5]])
    assert [moment for moment, _ in pieces[0].points[:5]] == pytest.approx([moment for moment, _ in period[:5]])
    assert pieces[-1].points[-1][0] + pieces[-1].offset == pytest.approx(period[-1][0])
    assert pieces[0].points[-1][0] - pieces[0].end == pytest.approx(code_time)


def test_later_pieces_wake_every_delay_line_before_they_move():
    for part in converter.period_pieces(CONDITION)[1:]:
        levels = [converter.source_at(part.points, moment) for moment in (10e-9, 100e-9, part.moving - 1e-9)]
        shown = [codes.ideal_code(level, LOW, HIGH) for level in levels]
        grays = [codes.gray(code) for code in shown]
        assert shown[:2] == [0, 42]
        assert (grays[1] | grays[2]) == 63
        assert converter.shape(part.points, part.moving)[0] == [moment for moment in converter.shape(part.points, 0)[0] if moment > part.moving]


@pytest.mark.parametrize("gaps, delays", [((3, 6), (9, 8)), ((6, 3), (8, 9))])
def test_pieces_of_a_run_give_the_figures_of_the_whole_run(gaps, delays):
    time, vectors = triangle_vectors(gaps, delays)
    points = [(0, LOW), (converter.SETTLE, LOW), (600 * NS, HIGH)]
    whole = converter.measure_triangle(time, vectors, VDD, 5, False, points)
    first = converter.Piece(points, converter.SETTLE, 350 * NS, 0.0, 0.0)
    second = converter.Piece(points, 350 * NS, np.inf, 0.0, 350 * NS)
    parts = [converter.measure_piece(time, vectors, VDD, False, part) for part in (first, second)]
    assert parts[0].interbit and not parts[1].interbit
    assert [len(delays) for delays in parts[1].cleanup] == [0, 1, 0, 0, 0, 0]
    combined = converter.combine(5, parts, points)
    assert (combined.interbit_ns, combined.cleanup_ns, combined.missing) == (whole.interbit_ns, whole.cleanup_ns, whole.missing)
    assert combined.currents == pytest.approx(whole.currents)
    assert (combined.interbit_ns, combined.cleanup_ns) == (pytest.approx(6.0, abs=0.05), pytest.approx(8.0, abs=0.05))
    backwards = converter.combine(5, parts[::-1], points)
    assert (backwards.interbit_ns, backwards.cleanup_ns) == (combined.interbit_ns, combined.cleanup_ns)


def test_a_false_code_counts_whole_in_the_piece_where_it_starts():
    time, vectors = triangle_vectors((3, 6), (8, 8))
    _, digits = code_waves([(0, 31), (300 * NS, 30), (302.5 * NS, 31), (320 * NS, 32)], 600 * NS)
    vectors.update({f"v({node})": wave for node, wave in zip(converter.DIGITS, digits)})
    points = [(0, LOW), (converter.SETTLE, LOW), (600 * NS, HIGH)]
    early = converter.Piece(points, converter.SETTLE, 301 * NS, 0.0, 0.0)
    late = converter.Piece(points, 301 * NS, np.inf, 0.0, 301 * NS)
    parts = [converter.measure_piece(time, vectors, VDD, False, part) for part in (early, late)]
    assert timing_longest(parts[0].false_codes) == pytest.approx(2.5 * NS, abs=0.1 * NS)
    assert parts[1].false_codes == []
    assert 32 not in parts[0].seen and 32 in parts[1].seen
    assert converter.combine(5, parts, points).false_ns == pytest.approx(2.5, abs=0.1)


def timing_longest(intervals):
    return max((interval.end - interval.start for interval in intervals), default=0.0)


def fake_part(time, vectors, vdd, halted, part):
    return converter.Part(halted, [], set(), [1e-9], [[10e-9]] * 6, dict.fromkeys(converter.SUPPLIES, 1e-12), 1e-6, {}, {}, [])


def test_a_piece_that_halts_ends_the_others(tmp_path, monkeypatch):
    import threading
    halted_once = threading.Event()

    def simulate(condition, folder, name, trim, points, saves, stop=None, cancel=None, report=None, every=60.0):
        if name.endswith("_1"):
            report(1e-6)
            for _ in range(500):
                if cancel.is_set():
                    raise converter.ngspice.Cancelled(name)
                threading.Event().wait(0.01)
            raise AssertionError("a piece ran on after another halted")
        halted_once.set()
        return "time", "vectors", True

    monkeypatch.setattr(converter, "simulate", simulate)
    monkeypatch.setattr(converter, "measure_piece", fake_part)
    result = converter.triangle(CONDITION, tmp_path, 2)
    assert result.halted and not result.clean and halted_once.is_set()


@pytest.mark.parametrize("halts", [True, False])
def test_later_pieces_wait_for_the_first_to_pass_the_carry_to_32(tmp_path, monkeypatch, halts):
    started = []

    def simulate(condition, folder, name, trim, points, saves, stop=None, cancel=None, report=None, every=60.0):
        started.append(name[-1])
        if name.endswith("_1"):
            assert every <= 5.0
            screen = converter.SETTLE + 6.5 * 2.5e-6 / 64
            report(screen - 1e-9)
            assert started == ["1"]
            if halts:
                return "time", "vectors", True
            report(screen + 1e-9)
            for _ in range(500):
                if len(started) == 2:
                    break
                threading.Event().wait(0.01)
        return "time", "vectors", False

    import threading
    screened = []
    monkeypatch.setattr(converter, "simulate", simulate)
    monkeypatch.setattr(converter, "measure_piece", fake_part)
    result = converter.triangle(CONDITION, tmp_path, 2, screened=lambda: screened.append(len(started)))
    assert result.halted == halts
    assert sorted(started) == (["1"] if halts else ["1", "2"])
    assert screened == ([] if halts else [1])


def test_a_cancelled_search_run_stops_every_piece(tmp_path, monkeypatch):
    import threading
    cancel = threading.Event()
    cancel.set()

    def simulate(condition, folder, name, trim, points, saves, stop=None, cancel=None, report=None, every=60.0):
        assert cancel.is_set()
        raise converter.ngspice.Cancelled(name)

    monkeypatch.setattr(converter, "simulate", simulate)
    with pytest.raises(converter.ngspice.Cancelled):
        converter.triangle(CONDITION, tmp_path, 2, cancel=cancel)


def test_a_period_without_an_early_stop_runs_every_piece_at_once(tmp_path, monkeypatch):
    import threading
    barrier = threading.Barrier(2, timeout=5)

    def simulate(condition, folder, name, trim, points, saves, stop=None, cancel=None, report=None, every=60.0):
        assert stop is None
        barrier.wait()
        return "time", "vectors", False

    monkeypatch.setattr(converter, "simulate", simulate)
    monkeypatch.setattr(converter, "measure_piece", fake_part)
    assert not converter.triangle(CONDITION, tmp_path, 2, early_stop=False).halted


def test_step_runs_take_every_step_once_in_order_from_an_end_of_the_range():
    levels = {value: CONDITION.level(value) for value in {*converter.STEP_LEVELS, converter.RISING_STEP[0]}}
    moves, risings = [], []
    for number, part in enumerate(converter.STEP_RUNS):
        sequence = converter.STEP_LEVELS[part]
        assert sequence[0] in (0, 63)
        points, expected, rising = converter.step_points(CONDITION, levels, sequence, number == len(converter.STEP_RUNS) - 1, number > 0)
        assert points[0] == (0, LOW)
        assert expected[0][0] == (converter.WAKE_SETTLE if number else converter.SETTLE)
        assert converter.source_at(points, expected[0][0]) == pytest.approx(levels[sequence[0]])
        if number:
            assert converter.source_at(points, 100e-9) == pytest.approx(CONDITION.level(converter.WAKE_LSB))
        moves += [(start, final) for _, start, final in expected]
        risings.append(rising)
    assert moves == list(zip(converter.STEP_LEVELS[:-1], converter.STEP_LEVELS[1:]))
    assert risings[:-1] == [None] * (len(risings) - 1) and risings[-1] is not None


def test_steps_keep_the_order_of_the_step_set(tmp_path, monkeypatch):
    def simulate(condition, folder, name, trim, points, saves, stop=None, cancel=None, report=None, every=60.0):
        return name, None, False

    def measure_steps(time, vectors, condition, points, expected, rising):
        number = int(time.rsplit("_", 1)[1])
        return converter.Steps([(start, final) for _, start, final in expected], [10.0 * number] * len(expected), number,
                               float(number), 0, 5.0 if rising is not None else 0.0)

    levels = {value: CONDITION.level(value) for value in {*converter.STEP_LEVELS, converter.RISING_STEP[0]}}
    monkeypatch.setattr(converter, "simulate", simulate)
    monkeypatch.setattr(converter, "measure_steps", measure_steps)
    result = converter.steps(CONDITION, tmp_path, 4, levels)
    assert result.moves == list(zip(converter.STEP_LEVELS[:-1], converter.STEP_LEVELS[1:]))
    assert result.settle_ns == [10.0] * 14 + [20.0] * 9
    assert (result.outside, result.outside_ns, result.rising_outside_ns) == (3, 2.0, 5.0)


def test_later_options_apply_to_the_later_piece_alone(tmp_path, monkeypatch):
    options = {}

    def simulate(condition, folder, name, trim, points, saves, stop=None, cancel=None, report=None, every=60.0):
        options[name[-1]] = (condition.step, condition.options)
        return "time", "vectors", False

    monkeypatch.setattr(converter, "simulate", simulate)
    monkeypatch.setattr(converter, "measure_piece", fake_part)
    condition = converter.Condition("header", "netlist", VDD, -40.0, {"vinlo": LOW, "vinhi": HIGH}, "klu", step="0.1n",
                                    later_options="klu trtol=3")
    converter.triangle(condition, tmp_path, 5, early_stop=False)
    assert options == {"1": ("0.1n", "klu"), "2": ("0.1n", "klu trtol=3")}
    converter.triangle(converter.Condition("header", "netlist", VDD, 27.0, {"vinlo": LOW, "vinhi": HIGH}, "klu", step="0.1n"),
                       tmp_path, 5, early_stop=False)
    assert options == {"1": ("0.1n", "klu"), "2": ("0.1n", "klu")}

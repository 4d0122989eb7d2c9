"""False codes, inter-bit delays and steps"""

import pytest

from rotac import codes, timing
from rotac.codes import Interval
from rotac.waves import MeasureError
from tests.helpers import VDD, bit_waves, code_waves

NS = 1e-9


def sequence(pairs, start=0.0):
    """Intervals from (code, duration in ns)."""
    shown, moment = [], start
    for code, duration in pairs:
        shown.append(Interval(moment, moment + duration * NS, code))
        moment += duration * NS
    return shown


def test_clean_rise_has_no_false_code():
    kept, taken = timing.remove_false(sequence([(4, 39), (5, 39), (6, 39)]), rising=True)
    assert taken == [] and [i.code for i in kept] == [4, 5, 6]


def test_drop_back_is_a_false_code():
    kept, taken = timing.remove_false(sequence([(5, 39), (4, 2), (6, 39)]), rising=True)
    assert [i.code for i in taken] == [4]
    assert taken[0].duration == pytest.approx(2 * NS)
    assert [i.code for i in kept] == [5, 6]


def test_jump_ahead_is_a_false_code():
    kept, taken = timing.remove_false(sequence([(5, 39), (7, 1), (6, 39)]), rising=True)
    assert [i.code for i in taken] == [7] and [i.code for i in kept] == [5, 6]


def test_falling_segment_uses_the_other_order():
    kept, taken = timing.remove_false(sequence([(6, 39), (7, 3), (5, 39)]), rising=False)
    assert [i.code for i in taken] == [7]
    kept, taken = timing.remove_false(sequence([(6, 39), (5, 39), (4, 39)]), rising=False)
    assert taken == []


def test_glitch_back_to_the_same_code_is_merged():
    kept, taken = timing.remove_false(sequence([(5, 20), (4, 1), (5, 20), (6, 39)]), rising=True)
    assert [i.code for i in kept] == [5, 6] and kept[0].duration == pytest.approx(41 * NS)


@pytest.mark.parametrize("first,second", [(1.5, 4.0), (4.0, 1.5)])
def test_longest_false_code_in_either_order(first, second):
    shown = sequence([(5, 39), (4, first), (6, 39), (7, 39), (2, second), (8, 39)])
    result = timing.track(shown, [], True, 0, shown[-1].end)
    assert timing.longest(result.false_codes) == pytest.approx(4.0 * NS)


def triangle_output(top, glitch=None):
    """Codes of a triangle to code top and back, 39 ns a code and 78 ns at the top, 20 ns late.

    glitch = (index, code, ns) puts a false code in after the interval at index. Returns (intervals, turn).
    """
    pairs = [(code, 39) for code in range(top)] + [(top, 78)] + [(code, 39) for code in range(top - 1, -1, -1)]
    if glitch:
        index, code, duration = glitch
        pairs.insert(index + 1, (code, duration))
    shown = sequence(pairs)
    return shown, (top * 39 + 39 - 20) * NS


def test_triangle_halves_and_missing_codes():
    shown, turn = triangle_output(3)
    result = timing.track(shown, [turn], True, 0, shown[-1].end)
    assert result.false_codes == []
    assert result.missing == list(range(4, 64))


def test_false_code_on_the_way_down():
    shown, turn = triangle_output(3, glitch=(4, 3, 2))
    result = timing.track(shown, [turn], True, 0, shown[-1].end)
    assert [i.code for i in result.false_codes] == [3]
    assert result.false_codes[0].duration == pytest.approx(2 * NS)


@pytest.mark.parametrize("gaps", [(3, 5), (5, 3)])
def test_interbit_delay_largest_in_either_order(gaps):
    # 31 -> 32 rising: bit 5 rises at 10 ns, bit 4 falls gaps[0] later, bit 3 gaps[1] after that
    changes = [(10 * NS, 5, 1), ((10 + gaps[0]) * NS, 4, 0), ((10 + sum(gaps)) * NS, 3, 0),
               ((20 + sum(gaps)) * NS, 2, 0), ((21 + sum(gaps)) * NS, 1, 0), ((22 + sum(gaps)) * NS, 0, 0)]
    time, waves = bit_waves(changes, 31, 60 * NS)
    delays = timing.interbit_delays(time, waves, VDD, 25 * NS)
    assert max(delay for delay, _, _ in delays) == pytest.approx(10 * NS, abs=0.05 * NS)
    first = [delay for delay, bit, _ in delays if bit == 5]
    assert first == [pytest.approx(gaps[0] * NS, abs=0.05 * NS)]


def test_interbit_ignores_edges_beyond_the_window():
    time, waves = bit_waves([(10 * NS, 5, 1), (50 * NS, 4, 1)], 0, 60 * NS)
    assert timing.interbit_delays(time, waves, VDD, 25 * NS) == []


def test_cleanup_delay_skips_a_filtered_glitch():
    time, waves = bit_waves([(10 * NS, 1, 1), (17 * NS, 0, 1), (30 * NS, 1, 0), (32 * NS, 1, 1)], 0, 50 * NS, bits=2)
    gray, delayed = waves
    assert timing.hold_delays(time, gray, delayed, VDD, 20 * NS) == [pytest.approx(7 * NS, abs=0.05 * NS)]


def test_step_settling_and_out_of_path_codes():
    time, waves = code_waves([(0, 0), (10 * NS, 32), (14 * NS, 48), (20 * NS, 40), (30 * NS, 21)], 100 * NS)
    shown = codes.intervals(time, waves, VDD)
    took, outside = timing.step_response(shown, 5 * NS, 90 * NS, 0, 21)
    assert took == pytest.approx(25 * NS, abs=0.1 * NS)
    assert sorted(i.code for i in outside) == [32, 40, 48]


def test_step_that_never_reaches_its_final_code():
    time, waves = code_waves([(0, 0), (10 * NS, 20)], 100 * NS)
    took, outside = timing.step_response(codes.intervals(time, waves, VDD), 5 * NS, 90 * NS, 0, 21)
    assert took is None and outside == []


def test_interbit_delay_where_the_lower_bit_moves_first():
    # bit 0 flips 4 ns before bit 1: the Gray bit of the pair pulses for 4 ns all the same
    time, waves = bit_waves([(10 * NS, 0, 1), (14 * NS, 1, 1)], 0, 40 * NS)
    delays = timing.interbit_delays(time, waves, VDD, 25 * NS)
    assert [(round(delay / NS, 2), bit) for delay, bit, _ in delays] == [(4.0, 1)]


@pytest.mark.parametrize("delays", [(7, 4), (4, 7)])
def test_cleanup_delay_is_the_worst_bit(delays):
    changes = [(10 * NS, 3, 1), ((10 + delays[0]) * NS, 2, 1), (30 * NS, 1, 1), ((30 + delays[1]) * NS, 0, 1),
               (50 * NS, 3, 0), ((50 + delays[0]) * NS, 2, 0), (70 * NS, 1, 0), ((70 + delays[1]) * NS, 0, 0)]
    time, waves = bit_waves(changes, 0, 100 * NS, bits=4)
    assert timing.cleanup_delay(time, [waves[0], waves[2]], [waves[1], waves[3]], VDD, 20 * NS) == pytest.approx(4 * NS, abs=0.05 * NS)


def test_cleanup_delay_skips_a_bit_that_never_follows():
    time, waves = bit_waves([(10 * NS, 3, 1), (16 * NS, 2, 1), (20 * NS, 1, 1)], 0, 40 * NS, bits=4)
    assert timing.cleanup_delay(time, [waves[0], waves[2]], [waves[1], waves[3]], VDD, 20 * NS) == pytest.approx(6 * NS, abs=0.05 * NS)


def test_cleanup_delay_where_no_bit_follows_fails():
    time, waves = bit_waves([(10 * NS, 1, 1)], 0, 40 * NS, bits=2)
    with pytest.raises(MeasureError):
        timing.cleanup_delay(time, [waves[0]], [waves[1]], VDD, 20 * NS)


def test_a_short_false_top_code_before_the_true_one_is_found():
    # 62, then 63 for 1 ns too early, back to 62, then the true 63 and the fall
    shown = sequence([(61, 39), (62, 20), (63, 1), (62, 18), (63, 78), (62, 39), (61, 39)])
    result = timing.track(shown, [(39 + 20 + 1 + 18 + 39) * NS], True, 0, shown[-1].end)
    assert [(i.code, round(i.duration / NS)) for i in result.false_codes] == [(63, 1)]


def test_a_short_false_top_code_after_the_true_one_is_found():
    shown = sequence([(61, 39), (62, 39), (63, 78), (62, 20), (63, 1), (62, 18), (61, 39)])
    result = timing.track(shown, [(39 + 39 + 39) * NS], True, 0, shown[-1].end)
    assert [(i.code, round(i.duration / NS)) for i in result.false_codes] == [(63, 1)]


def test_a_short_false_bottom_code_is_found_at_a_trough():
    shown = sequence([(2, 39), (1, 39), (0, 78), (1, 20), (0, 1), (1, 18), (2, 39)])
    result = timing.track(shown, [(39 + 39 + 39) * NS], False, 0, shown[-1].end)
    assert [(i.code, round(i.duration / NS)) for i in result.false_codes] == [(0, 1)]


def test_cleanup_delay_of_a_bit_is_its_median():
    # three G edges of one bit, the last copy late by 19 ns: the bit's delay is still 7 ns
    changes = [(10 * NS, 1, 1), (17 * NS, 0, 1), (30 * NS, 1, 0), (37 * NS, 0, 0), (50 * NS, 1, 1), (69 * NS, 0, 1)]
    time, waves = bit_waves(changes, 0, 90 * NS, bits=2)
    assert timing.cleanup_delay(time, [waves[0]], [waves[1]], VDD, 25 * NS) == pytest.approx(7 * NS, abs=0.05 * NS)


def test_delays_count_only_gray_edges_inside_the_window():
    # G edges at 10, 30 and 50 ns with copies 7, 7 and 19 ns later
    changes = [(10 * NS, 1, 1), (17 * NS, 0, 1), (30 * NS, 1, 0), (37 * NS, 0, 0), (50 * NS, 1, 1), (69 * NS, 0, 1)]
    time, waves = bit_waves(changes, 0, 90 * NS, bits=2)
    assert timing.hold_delays(time, waves[0], waves[1], VDD, 25 * NS, 25 * NS) == pytest.approx([7 * NS, 19 * NS], abs=0.05 * NS)
    assert timing.hold_delays(time, waves[0], waves[1], VDD, 25 * NS, 0, 30 * NS) == pytest.approx([7 * NS], abs=0.05 * NS)
    per_bit = timing.bit_delays(time, [waves[0], waves[0]], [waves[1], waves[1]], VDD, 25 * NS, 40 * NS)
    assert timing.shortest_median(per_bit) == pytest.approx(19 * NS, abs=0.05 * NS)
    with pytest.raises(MeasureError):
        timing.shortest_median([[], []])

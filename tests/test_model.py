"""ROTAC model tests"""

import math

import numpy as np
import pytest

from model import rotac_model as model
from rotac.waves import MeasureError

LSB = 0.0125


def ideal(tau=1.5e-9, pole=4e-9, clamp=20e-3, latency=1e-9, hysteresis=1e-3, delays=None):
    """A converter with exact R-2R weights, gain 0.35 and no offset."""
    gain = np.full(6, 0.35)
    weight = np.zeros((6, 6))
    for bit in range(6):
        for above in range(bit + 1, 6):
            weight[bit, above] = -0.35 * 0.8 * 2.0 ** (above - 6)
    vf = np.full(6, 0.36)
    base = np.array([0.36 - 0.35 * 0.8 * 2.0 ** (bit - 6) for bit in range(6)])
    network = model.Network(gain, weight, base, vf, np.full(6, tau))
    comparator = model.Comparator(0.0, hysteresis, pole, pole, clamp, clamp, latency, latency)
    if delays is None:
        delays = 1e-9 * 1.38 ** np.arange(16)
    cleanup = model.Cleanup(np.asarray(delays), 0.4e-9, 70e-9, 0.6e-9, 10e-9)
    return model.Parameters({"vdd": 1.2, "temp": 27, "process": "tt"}, 0.1, 0.9, network, comparator, cleanup,
                            model.Mismatch(1e-3, np.triu(np.full((6, 6), 0.002), 1)))


def test_follow_constant_input_decays_by_its_pole():
    state = model.follow(np.array(1.0), 0.0, 0.0, 2e-9, math.exp(-1e-9 / 2e-9), 1e-9)
    assert state == pytest.approx(math.exp(-0.5))


def test_follow_ramp_lags_by_slope_times_pole():
    state, pole, step = 0.0, 2e-9, 0.1e-9
    for index in range(2000):
        state = model.follow(state, index * step * 1e6, (index + 1) * step * 1e6, pole, math.exp(-step / pole), step)
    assert 2000 * step * 1e6 - state == pytest.approx(1e6 * pole, rel=1e-6)


def test_settled_bits_give_the_ideal_code_at_code_centres():
    parameters = ideal()
    parts = model.nominal(parameters)
    for code in (0, 1, 21, 31, 32, 33, 47, 63):
        bits = model.settled_bits(parameters, parts, 0.1 + (code + 0.5) * LSB)[0]
        assert sum(int(bit) << index for index, bit in enumerate(bits)) == code


def test_gray_edges_cancel_where_two_bits_move_together():
    initial = [True, True, True, True, True, False]  # code 31
    gray, toggles = model.gray_edges(initial, [(10e-9, 5, True), (12e-9, 4, False), (12e-9, 3, False)])
    assert gray == [False, False, False, False, True, False]
    assert toggles[5] == [10e-9]
    assert toggles[4] == [10e-9, 12e-9]
    assert toggles[3] == []  # B4 and B3 fell together, so G3 does not move
    assert toggles[2] == [12e-9]


def test_inertial_delay_drops_a_short_pulse_and_delays_a_long_one():
    assert model.inertial(False, [10e-9, 13e-9], 5e-9) == []
    assert model.inertial(False, [10e-9, 20e-9], 5e-9) == pytest.approx([15e-9, 25e-9])
    assert model.inertial(False, [10e-9, 20e-9], 2.5e-9) == pytest.approx([12.5e-9, 22.5e-9])


def test_cleanup_hides_a_lagging_lower_bit_only_with_a_long_enough_delay():
    parameters = ideal()
    initial = np.array([True, True, True, True, True, False])  # code 31
    events = [(100e-9, 5, True), (103e-9, 4, False), (106e-9, 3, False), (109e-9, 2, False), (112e-9, 1, False),
              (118e-9, 0, False)]
    shown = model.cleanup(initial, events, 25e-9, parameters, 400e-9)
    assert [interval.code for interval in shown] == [31, 32]
    shown = model.cleanup(initial, events, 2e-9, parameters, 400e-9)
    assert {interval.code for interval in shown} - {31, 32}


@pytest.mark.parametrize("quiet", [3e-9, 0.4e-9])
def test_a_glitch_that_passes_the_delay_shows_on_d_whatever_the_quiet_time(quiet):
    parameters = ideal()
    parameters.cleanup.quiet = quiet
    initial = np.array([True, True, True, True, True, False])  # code 31
    # bit 0 lags bit 1 by 9 ns, so the G0 glitch outlasts a 7 ns delay by 2 ns
    events = [(100e-9, 5, True), (100.5e-9, 4, False), (101e-9, 3, False), (101.5e-9, 2, False), (102e-9, 1, False),
              (111e-9, 0, False)]
    shown = model.cleanup(initial, events, 7e-9, parameters, 400e-9)
    false = [interval for interval in shown if interval.code not in (31, 32)]
    print(f"quiet {quiet * 1e9:.1f} ns: {[(interval.code, round(interval.duration * 1e9, 2)) for interval in false]}")
    assert false and max(interval.duration for interval in false) > 5e-9


def late_step(quiet):
    """A step from code 0 to code 30 whose bit 0 falls 3 ns after every delayed bit has agreed."""
    parameters = ideal()
    parameters.cleanup.quiet = quiet
    initial = np.zeros(6, bool)
    events = [(103e-9, 4, True), (103.2e-9, 3, True), (103.4e-9, 2, True), (103.6e-9, 1, True), (103.6e-9, 0, True),
              (113e-9, 0, False)]
    return model.cleanup(initial, events, 7e-9, parameters, 400e-9)


def test_a_late_decision_within_the_quiet_time_stays_off_d():
    shown = late_step(4e-9)
    print(f"quiet 4 ns: {[(interval.code, round(interval.start * 1e9, 2)) for interval in shown]}")
    assert [interval.code for interval in shown] == [0, 30]
    # the copy of bit 0 agrees at 120 ns, after the quiet time has run out, so the latches open at once
    assert shown[-1].start == pytest.approx(121e-9, abs=0.01e-9)


def test_a_late_decision_after_a_short_quiet_time_shows_on_d():
    shown = late_step(0.4e-9)
    print(f"quiet 0.4 ns: {[(interval.code, round(interval.duration * 1e9, 2)) for interval in shown]}")
    assert [interval.code for interval in shown] == [0, 31, 30]
    # shown from the release at 110.4 ns until the copy of bit 0 at 120 ns, which is released at once
    # because its hold rose within the rest time of that release
    assert shown[1].duration == pytest.approx(9.6e-9, abs=0.01e-9)


def shown_after_quiet_time(events):
    """Codes and their start times (ns) that an ideal part shows with a 3 ns quiet time and a 7 ns delay."""
    parameters = ideal()
    parameters.cleanup.quiet = 3e-9
    shown = model.cleanup(np.zeros(6, bool), events, 7e-9, parameters, 300e-9)
    print(f"codes and starts: {[(interval.code, round(interval.start * 1e9, 2)) for interval in shown]}")
    return [interval.code for interval in shown], [interval.start * 1e9 for interval in shown]


def test_the_quiet_time_follows_a_rest_and_not_a_fast_code():
    # code 2 (G1 and G0) after a long rest, then code 4 only 5 ns after code 2 was released, within the 10 ns rest time
    shown, starts = shown_after_quiet_time([(100e-9, 1, True), (115e-9, 2, True), (115e-9, 1, False)])
    assert shown == [0, 2, 4]
    # code 2 after its copies (107 ns), the quiet time and the output; code 4 right after its copies (122 ns)
    assert starts[1:] == [pytest.approx(111.0, abs=0.01), pytest.approx(123.0, abs=0.01)]


def test_the_quiet_time_is_skipped_where_g0_alone_differed_last():
    # codes 2 (G1 and G0) and then 3 (G0 alone), each after a rest: code 3 shows after its copy (132 ns),
    # the arm time and the output
    shown, starts = shown_after_quiet_time([(100e-9, 1, True), (125e-9, 0, True)])
    assert shown == [0, 2, 3]
    assert starts[1:] == [pytest.approx(111.0, abs=0.01), pytest.approx(133.6, abs=0.01)]
    # codes 1 (G0 alone) and then 2 (G1 alone): code 1 skips the quiet time and code 2 waits it out
    shown, starts = shown_after_quiet_time([(100e-9, 0, True), (120e-9, 1, True), (120e-9, 0, False)])
    assert shown == [0, 1, 2]
    assert starts[1:] == [pytest.approx(108.6, abs=0.01), pytest.approx(131.0, abs=0.01)]


def test_interbit_delays_take_the_nearest_lower_edge_either_way():
    front = model.FrontEnd(np.zeros((1, 6), bool), [[(300e-9, 5, True), (304e-9, 4, True), (400e-9, 3, True),
                                                     (397e-9, 2, True)]], 600e-9)
    found = sorted(model.interbit_delays(front, 0))
    assert [round(delay * 1e9, 6) for delay, _, _ in found] == [3.0, 4.0]
    assert [bit for _, bit, _ in found] == [3, 5]


def test_fit_recovers_the_comparator_that_made_the_delays():
    gain, tau, hysteresis = 0.35, 1.5e-9, 1e-3
    measured = {}
    for name, step in model.BENCH_STEPS.items():
        rising = name.endswith("rise")
        pole, clamp = (3e-9, 15e-3) if rising else (6e-9, 8e-3)
        delay = model.bench_delays(gain, tau, hysteresis, np.array([pole]), np.array([clamp]), step, LSB, rising)[0]
        measured[name] = delay + (1.5e-9 if rising else 2.0e-9)
    pole, clamp, latency, error = model.fit_dynamics(gain, tau, hysteresis, LSB, measured, True)
    assert error < 0.05e-9
    assert pole == pytest.approx(3e-9, rel=0.15) and latency == pytest.approx(1.5e-9, abs=0.2e-9)
    pole, clamp, latency, error = model.fit_dynamics(gain, tau, hysteresis, LSB, measured, False)
    assert error < 0.15e-9
    assert pole == pytest.approx(6e-9, rel=0.25) and latency == pytest.approx(2.0e-9, abs=0.4e-9)


def test_slower_comparator_lengthens_the_carry_delay():
    fast, slow = ideal(pole=2e-9), ideal(pole=4e-9)
    points, _ = model.triangle_points(fast)
    points = model.converter.truncate(points, 1.2e-6)
    worst = []
    for parameters in (fast, slow):
        front = model.run_front_end(parameters, model.nominal(parameters), points)
        worst.append(max(delay for delay, _, _ in model.interbit_delays(front, 0)))
    assert 1.3 < worst[1] / worst[0] < 2.2


def test_trim_search_keeps_first_clean_plus_one():
    parameters = ideal()
    points, turns = model.triangle_points(parameters)
    front = model.run_front_end(parameters, model.nominal(parameters), points)
    first, kept = model.search_trim(front, 0, parameters, turns)
    assert first is not None and kept == first + 1
    worst = max(delay for delay, _, _ in model.interbit_delays(front, 0))
    assert parameters.cleanup.delay[first] > worst > parameters.cleanup.delay[first - 2]


def test_record_round_trip():
    parameters = ideal()
    again = model.from_record(model.to_record(parameters))
    assert np.array_equal(again.network.weight, parameters.network.weight)
    assert again.comparator == parameters.comparator
    assert np.array_equal(again.cleanup.delay, parameters.cleanup.delay)


def test_measured_without_a_block_fails():
    with pytest.raises(MeasureError):
        model.from_measured({"lsb": LSB, "network": {}})


def test_population_is_the_same_part_at_every_condition():
    parameters = ideal()
    first, second = model.population(parameters, 5, 7), model.population(parameters, 5, 7)
    assert np.array_equal(first.offset, second.offset)
    assert np.std(model.population(parameters, 4000, 7).offset) == pytest.approx(1e-3, rel=0.05)


def test_ramp_linearity_sees_an_offset_bit_zero():
    parameters = ideal()
    parts = model.nominal(parameters)
    flat = model.ramp_linearity(parameters, parts, [9], 0.3e-6, 0.5e-9, 3)[0]
    assert flat.dnl_lsb < 0.1 and flat.inl_lsb < 0.1 and not flat.missing
    parts.offset[0, 0] = 0.3 * LSB * 0.35
    shifted = model.ramp_linearity(parameters, parts, [9], 0.3e-6, 0.5e-9, 3)[0]
    assert 0.2 < shifted.dnl_lsb < 0.4

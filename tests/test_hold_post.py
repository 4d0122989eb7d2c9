"""Hold bench post-processing"""

import numpy as np
import pytest

import benches.hold_post as post
from rotac.waves import MeasureError
from tests.test_post import figures, write

VDD = 1.2
NS = 1e-9
RAMP_STEP = 15.625

# bit: edge times in ns of G and of GD, as the bench makes them before its ramp
GRAY = {0: [100, 150, 300, 300.5, 318.8, 360, 400, 462], 1: [200, 250, 300.7, 301.5, 431, 540], 2: [301.5, 303, 493, 540],
        3: [303, 305.6, 570, 700], 4: [305.6, 360], 5: [880, 994]}
DELAYED = {0: [105, 155, 330.8, 372, 424, 486], 1: [205, 255, 455, 552], 2: [517, 552], 3: [650, 712], 4: [317.6, 372],
           5: [990, 999]}


RAMP_START, END = 1000, 2050


def ramp_edges(bit, delay=0.0):
    first, period = RAMP_START + 2**bit * RAMP_STEP, 2 ** (bit + 1) * RAMP_STEP
    return [first + delay + k * period for k in range(int((END - first - delay) // period) + 1)]


def toggles(time, moments):
    return VDD * (np.searchsorted(np.sort(moments), time / NS, side="right") % 2)


def hold_file(folder, intervals, quiet_ns=5.0, limit_ns=80.0, frozen_ns=31.0, pd_level=0.0, wake_ns=210.0, clear_pd=VDD,
              timers=((0.8, 12.0), (0.8, 12.0))):
    """A hold bench record whose hold is high over intervals (ns), over the stuck bit until the limit and
    over the start of the fast ramp for frozen_ns. Around each lone edge started rises timers[k][0] after
    the copy, and armed is low from the hold's fall for timers[k][1]."""
    time = np.arange(0, END * NS, 0.05e-9)
    columns = {}
    for bit in range(6):
        columns[f"v(g{bit})"] = toggles(time, GRAY[bit] + ramp_edges(bit))
        columns[f"v(gd{bit})"] = toggles(time, DELAYED[bit] + ramp_edges(bit, 20.0))
    ramp_start = RAMP_START + RAMP_STEP
    intervals = list(intervals) + [(881, 880 + limit_ns), (995, 999 + quiet_ns), (ramp_start + 1, ramp_start + frozen_ns)]
    moment = ramp_start + frozen_ns + 2
    while moment < END - 10:
        intervals.append((moment, moment + quiet_ns))
        moment += RAMP_STEP
    hold = np.zeros(time.shape)
    for rise, fall in intervals:
        hold[(time >= rise * NS) & (time < fall * NS)] = VDD
    pd = ((time > 560 * NS) & (time < 600 * NS)) * VDD
    hold[pd > 0] = pd_level
    clear = np.where((time > 560 * NS) & (time < (600 + wake_ns) * NS), VDD, 0.0)
    clear[pd > 0] = clear_pd
    started, armed = np.zeros(time.shape), np.full(time.shape, VDD)
    for (edge, copy), (arm, rest) in zip([(100, 105), (200, 205)], timers):
        inside = (time >= edge * NS) & (time < edge * NS + 50 * NS)
        fall = time[inside][np.argmax(np.diff(hold[inside], prepend=hold[inside][0]) < 0)]
        started[(time >= (copy + arm) * NS) & (time < fall)] = VDD
        armed[(time >= fall) & (time < fall + rest * NS)] = 0.0
    columns.update({"v(hold)": hold, "v(clear)": clear, "v(pd)": pd, "v(xdut.started)": started, "v(xdut.armed)": armed,
                    "idd": np.full(time.shape, 2e-8)})
    write(folder / "hold.txt", time, columns)


def good_intervals(assert_ns=1.0, quiet_ns=5.0, step_gap=None, lone=None, lsb_ns=1.5):
    """Hold intervals of a good hold; lone gives the lone G0 and G1 edges their own (assert, release) times,
    and otherwise the G0 edge is released lsb_ns after its copy."""
    first, second = lone if lone is not None else ((assert_ns, lsb_ns), (assert_ns, quiet_ns))
    intervals = [(100 + first[0], 105 + first[1]), (150 + assert_ns, 155 + lsb_ns),
                 (200 + second[0], 205 + second[1]), (250 + assert_ns, 255 + quiet_ns)]
    if step_gap is None:
        intervals.append((300 + assert_ns, 330.8 + quiet_ns))
    else:
        intervals += [(300 + assert_ns, step_gap[0]), (step_gap[1], 330.8 + quiet_ns)]
    intervals += [(360 + assert_ns, 372 + quiet_ns)]
    for edge, copy in [(400, 424), (431, 455), (462, 486), (493, 517)]:
        intervals.append((edge + assert_ns, copy + quiet_ns))
    intervals += [(540 + assert_ns, 552 + quiet_ns), (600 + assert_ns, 650 + quiet_ns), (700 + assert_ns, 712 + quiet_ns)]
    return intervals


def test_hold_figures_of_a_good_hold(tmp_path, capsys):
    hold_file(tmp_path, good_intervals(assert_ns=1.5, quiet_ns=4.0))
    post.measure(tmp_path, VDD)
    out = capsys.readouterr().out
    assert figures(out, "assert_ns") == [pytest.approx(1.5, abs=0.1)]
    assert figures(out, "quiet_ns") == [pytest.approx(4.0, abs=0.1)]
    assert figures(out, "lsb_release_ns") == [pytest.approx(1.5, abs=0.1)]
    assert figures(out, "arm_ns") == [pytest.approx(0.8, abs=0.1)]
    assert figures(out, "rest_ns") == [pytest.approx(12.0, abs=0.1)]
    assert figures(out, "step_releases") == [0]
    assert figures(out, "step_quiet_ns") == [pytest.approx(4.0, abs=0.1)]
    assert figures(out, "triangle_unreleased") == [0]
    assert figures(out, "pd_hold_mv") == [pytest.approx(0, abs=1e-6)]
    assert figures(out, "pd_clear_mv") == [pytest.approx(1200, abs=1e-3)]
    assert figures(out, "wake_ns") == [pytest.approx(210.0, abs=0.1)]
    assert figures(out, "release_limit_ns") == [pytest.approx(80.0, abs=0.1)]
    assert figures(out, "ramp_frozen_ns") == [pytest.approx(31.0, abs=0.1)]
    assert figures(out, "idle_ua") == [pytest.approx(0.02, abs=1e-6)]


def test_a_release_inside_the_step_is_counted(tmp_path, capsys):
    hold_file(tmp_path, good_intervals(step_gap=(318.0, 319.5)))
    post.measure(tmp_path, VDD)
    assert figures(capsys.readouterr().out, "step_releases") == [1]


def test_a_quiet_time_that_outlasts_a_triangle_code_is_caught(tmp_path, capsys):
    hold_file(tmp_path, good_intervals(quiet_ns=8.0))
    post.measure(tmp_path, VDD)
    assert figures(capsys.readouterr().out, "triangle_unreleased") == [3]


@pytest.mark.parametrize("limit, frozen", [(60.0, 90.0), (90.0, 60.0)])
def test_release_limit_is_taken_on_the_stuck_bit_and_frozen_time_on_the_ramp(tmp_path, capsys, limit, frozen):
    hold_file(tmp_path, good_intervals(), limit_ns=limit, frozen_ns=frozen)
    post.measure(tmp_path, VDD)
    out = capsys.readouterr().out
    assert figures(out, "release_limit_ns") == [pytest.approx(limit, abs=0.1)]
    assert figures(out, "ramp_frozen_ns") == [pytest.approx(frozen, abs=0.1)]


def test_a_hold_left_high_in_power_down_shows(tmp_path, capsys):
    hold_file(tmp_path, good_intervals(), pd_level=VDD)
    post.measure(tmp_path, VDD)
    assert figures(capsys.readouterr().out, "pd_hold_mv") == [pytest.approx(1200, abs=1e-3)]


@pytest.mark.parametrize("lone", [((1.0, 1.7), (2.5, 6.0)), ((2.5, 1.7), (1.0, 6.0))])
def test_assert_time_is_the_longer_lone_edge_and_each_release_its_own(tmp_path, capsys, lone):
    hold_file(tmp_path, good_intervals(lone=lone))
    post.measure(tmp_path, VDD)
    out = capsys.readouterr().out
    assert figures(out, "assert_ns") == [pytest.approx(2.5, abs=0.1)]
    assert figures(out, "lsb_release_ns") == [pytest.approx(1.7, abs=0.1)]
    assert figures(out, "quiet_ns") == [pytest.approx(6.0, abs=0.1)]


def test_a_g0_edge_held_for_the_quiet_time_shows(tmp_path, capsys):
    hold_file(tmp_path, good_intervals(lone=((1.0, 5.0), (1.0, 5.0))))
    post.measure(tmp_path, VDD)
    out = capsys.readouterr().out
    assert figures(out, "lsb_release_ns") == [pytest.approx(5.0, abs=0.1)]


@pytest.mark.parametrize("timers", [((0.6, 10.0), (1.2, 14.0)), ((1.2, 14.0), (0.6, 10.0))])
def test_arm_and_rest_times_are_the_longer_of_the_lone_edges(tmp_path, capsys, timers):
    hold_file(tmp_path, good_intervals(quiet_ns=4.0), timers=timers)
    post.measure(tmp_path, VDD)
    out = capsys.readouterr().out
    assert figures(out, "arm_ns") == [pytest.approx(1.2, abs=0.1)]
    assert figures(out, "rest_ns") == [pytest.approx(14.0, abs=0.1)]


def test_an_armed_node_that_never_rises_again_fails(tmp_path):
    hold_file(tmp_path, good_intervals(quiet_ns=4.0), timers=((0.8, 12.0), (0.8, 500.0)))
    with pytest.raises(MeasureError, match="never rises"):
        post.measure(tmp_path, VDD)


def test_a_clear_that_drops_in_power_down_shows_and_fails(tmp_path, capsys):
    hold_file(tmp_path, good_intervals(), clear_pd=0.0)
    with pytest.raises(MeasureError, match="clear must fall once"):
        post.measure(tmp_path, VDD)
    assert figures(capsys.readouterr().out, "pd_clear_mv") == [pytest.approx(0, abs=1e-6)]


def test_a_clear_that_stays_up_fails(tmp_path):
    hold_file(tmp_path, good_intervals(), wake_ns=2000.0)
    with pytest.raises(MeasureError, match="clear must fall once"):
        post.measure(tmp_path, VDD)


def test_a_hold_that_never_rises_fails(tmp_path):
    hold_file(tmp_path, [])
    with pytest.raises(MeasureError):
        post.measure(tmp_path, VDD)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.measure(tmp_path, VDD)

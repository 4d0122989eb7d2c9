"""Drawn slice trim curve bench"""

import numpy as np
import pytest

from benches import slice_trim as bench
from rotac.waves import MeasureError

VDD = 1.2
NS = 1e-9


def steps(time, moments, first_high=False):
    """A logic wave that starts low (or high) and turns at each moment (ns)."""
    turns = np.searchsorted(np.sort(moments), time / NS, side="right") % 2
    return VDD * (1 - turns if first_high else turns)


def waves(rise_ns, fall_ns, first_high=False, gap=400.0, drop=None):
    """G turning four times from 100 ns, and GD after it by rise_ns on a rising G and fall_ns on a falling G."""
    time = np.arange(0, 1800, 0.01) * NS
    moments = [100 + k * gap for k in range(4)]
    answers = []
    for k, moment in enumerate(moments):
        rising = (k % 2 == 0) != first_high
        answers.append(moment + (rise_ns if rising else fall_ns))
    if drop is not None:
        answers.pop(drop)
    return time, steps(time, moments, first_high), steps(time, answers, first_high)


def test_delays_of_both_edges():
    time, g, gd = waves(10.0, 13.0)
    rise, fall = bench.delays(time, g, gd, VDD, 4)
    assert rise == pytest.approx(10 * NS, abs=0.02 * NS)
    assert fall == pytest.approx(13 * NS, abs=0.02 * NS)


def test_delays_when_g_starts_high():
    time, g, gd = waves(10.0, 13.0, first_high=True)
    rise, fall = bench.delays(time, g, gd, VDD, 4)
    assert rise == pytest.approx(10 * NS, abs=0.02 * NS)
    assert fall == pytest.approx(13 * NS, abs=0.02 * NS)


def test_delays_take_the_second_pair():
    time = np.arange(0, 1800, 0.01) * NS
    moments = [100, 500, 900, 1300]
    g = steps(time, moments)
    gd = steps(time, [114, 518, 910, 1313])
    rise, fall = bench.delays(time, g, gd, VDD, 4)
    assert (rise / NS, fall / NS) == (pytest.approx(10, abs=0.02), pytest.approx(13, abs=0.02))


def test_a_missing_output_edge_fails():
    time, g, gd = waves(10.0, 13.0, drop=2)
    with pytest.raises(MeasureError):
        bench.delays(time, g, gd, VDD, 4)


def test_a_delay_longer_than_the_spacing_fails():
    time, g, gd = waves(10.0, 450.0)
    with pytest.raises(MeasureError):
        bench.delays(time, g, gd, VDD, 15)


def test_g_that_turns_three_times_fails():
    time = np.arange(0, 1800, 0.01) * NS
    g = steps(time, [100, 500, 900])
    gd = steps(time, [110, 513, 910])
    with pytest.raises(MeasureError):
        bench.delays(time, g, gd, VDD, 4)


def test_smallest_step_on_the_rising_edge():
    rise = [1.0, 1.4, 2.0, 1.9]
    fall = [1.2, 1.7, 2.4, 3.3]
    assert bench.smallest_step(rise, fall) == (pytest.approx(0.95), 3)


def test_smallest_step_on_the_falling_edge():
    rise = [1.2, 1.7, 2.4, 3.3]
    fall = [1.0, 1.4, 2.0, 1.9]
    assert bench.smallest_step(rise, fall) == (pytest.approx(0.95), 3)


def test_smallest_step_picks_the_worst_code():
    rise = [1.0, 0.5, 0.7, 0.8]
    fall = [1.0, 1.3, 1.5, 1.6]
    assert bench.smallest_step(rise, fall) == (pytest.approx(0.5), 1)


def test_smallest_step_needs_equal_lists():
    with pytest.raises(MeasureError):
        bench.smallest_step([1.0, 2.0], [1.0])


def test_trim_header_sets_the_trim_condition():
    text = ".lib models mos_ss\n.temp 125\n.param vdd=1.08\n.param vref=0.8\n"
    header = bench.trim_header(text, 1.2, 27.0)
    assert ".temp 27\n" in header and ".param vdd=1.2\n" in header
    assert ".temp 125" not in header and "vdd=1.08" not in header
    assert ".lib models mos_ss" in header


def test_trim_header_without_a_temperature_fails():
    with pytest.raises(MeasureError):
        bench.trim_header(".lib models mos_ss\n.param vdd=1.08\n", 1.2, 27.0)


def test_deck_sets_the_code_and_the_run_length():
    text = bench.deck_text(9, "h.spice", "n.spice", 1.2, 10e-6)
    assert "xtrim3 trim3 high_level" in text and "xtrim0 trim0 high_level" in text
    assert "xtrim2 trim2 low_level" in text and "xtrim1 trim1 low_level" in text
    stop = float(text.split(".tran ")[1].split()[1])
    assert stop == bench.run_length(9)
    assert stop == pytest.approx(bench.SETTLE + 4 * bench.spacing(9), abs=1e-12)


def test_spacing_grows_with_the_code():
    assert bench.spacing(0) == bench.SPACING_FLOOR
    assert bench.spacing(15) > 5 * 560e-9


def test_curve_reads_back(tmp_path):
    rise = [(k + 1) * 1e-9 for k in range(bench.CODES)]
    fall = [(k + 2) * 1.5e-9 for k in range(bench.CODES)]
    bench.write_curve(tmp_path / "curve.csv", rise, fall)
    got_rise, got_fall = bench.read_curve(tmp_path / "curve.csv")
    assert got_rise == pytest.approx([r * 1e9 for r in rise])
    assert got_fall == pytest.approx([f * 1e9 for f in fall])


def test_a_curve_without_a_code_fails(tmp_path):
    path = tmp_path / "curve.csv"
    bench.write_curve(path, [1e-9] * bench.CODES, [2e-9] * bench.CODES)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:5] + lines[6:]) + "\n")
    with pytest.raises(MeasureError):
        bench.read_curve(path)


def test_a_garbled_or_missing_curve_fails(tmp_path):
    path = tmp_path / "curve.csv"
    path.write_text("code,rise_ns,fall_ns\n0,1.0\n")
    with pytest.raises(MeasureError):
        bench.read_curve(path)
    with pytest.raises(MeasureError):
        bench.read_curve(tmp_path / "none.csv")

"""Ramp linearity by code density"""

import numpy as np
import pytest

from rotac import linearity
from rotac.codes import Interval
from rotac.waves import MeasureError

LSB = 0.0125
RATE = LSB / 100e-9  # one LSB every 100 ns


def ramp_output(widths, latency=20e-9):
    """Codes shown by a ramp through transitions whose code widths (codes 1 to 62, in LSB) are given."""
    shown, moment = [Interval(0.0, 200e-9 + latency, 0)], 200e-9 + latency
    for code, width in enumerate(widths, start=1):
        if width > 0:
            shown.append(Interval(moment, moment + width * LSB / RATE, code))
        moment += width * LSB / RATE
    shown.append(Interval(moment, moment + 300e-9, 63))
    return shown


def measure(widths):
    shown = ramp_output(widths)
    return linearity.ramp_linearity(shown, 0.0, shown[-1].end, 0.1, RATE)


def test_ideal_ramp_is_linear():
    result = measure([1.0] * 62)
    assert result.dnl_lsb == pytest.approx(0, abs=1e-9)
    assert result.inl_lsb == pytest.approx(0, abs=1e-9)
    assert result.missing == []


@pytest.mark.parametrize("pair", [(1.3, 0.5), (0.5, 1.3)])
def test_worst_dnl_is_found_in_either_order(pair):
    widths = [1.0] * 62
    widths[9], widths[30] = pair
    widths[40] = 1.2  # keeps the endpoint line near one LSB
    result = measure(widths)
    lsb = sum(widths) / 62
    assert result.dnl_lsb == pytest.approx(1 - 0.5 / lsb, abs=1e-6)


def test_missing_code_counts_and_gives_dnl_of_one():
    widths = [1.0] * 62
    widths[19], widths[20] = 0.0, 2.0
    result = measure(widths)
    assert result.missing == [20]
    assert result.dnl_lsb == pytest.approx(1.0, abs=1e-6)


def test_endpoint_inl_of_a_bow():
    # codes 1 to 31 wide by 0.05 LSB, 32 to 62 narrow by as much: the middle transition is 1.55 LSB late
    widths = [1.05] * 31 + [0.95] * 31
    result = measure(widths)
    assert result.inl_lsb == pytest.approx(1.55, abs=1e-6)
    assert result.dnl_lsb == pytest.approx(0.05, abs=1e-6)


def test_falling_ramp_fails():
    with pytest.raises(MeasureError):
        linearity.ramp_linearity(ramp_output([1.0] * 62), 0, 1e-5, 0.9, -RATE)


def test_ramp_short_of_the_top_fails():
    shown = ramp_output([1.0] * 62)[:-1]
    with pytest.raises(MeasureError):
        linearity.ramp_linearity(shown, 0.0, shown[-1].end, 0.1, RATE)


def test_durations_are_clipped_to_the_window():
    shown = [Interval(0, 10, 1), Interval(10, 20, 2)]
    durations = linearity.code_durations(shown, 5, 15)
    assert durations[1] == 5 and durations[2] == 5 and np.sum(durations) == 10


@pytest.mark.parametrize("pair", [(1.6, 0.8), (0.8, 1.6)])
def test_a_wide_code_sets_the_dnl_when_it_is_the_worst(pair):
    widths = [1.0] * 62
    widths[9], widths[30] = pair
    widths[40] = 0.6
    result = measure(widths)
    lsb = sum(widths) / 62
    assert result.dnl_lsb == pytest.approx(1.6 / lsb - 1, abs=1e-6)


def test_endpoint_inl_of_a_negative_bow():
    widths = [0.95] * 31 + [1.05] * 31
    assert measure(widths).inl_lsb == pytest.approx(1.55, abs=1e-6)

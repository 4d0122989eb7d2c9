"""Codes from logic waveforms"""

import numpy as np
import pytest

from rotac import codes
from rotac.waves import MeasureError
from tests.helpers import VDD, bit_waves


def test_edge_of_a_linear_ramp_is_at_its_level():
    time = np.linspace(0, 1.2, 121)
    times, states, first = codes.edges(time, time, 0.6)
    assert times == pytest.approx([0.6])
    assert list(states) == [True] and first is False


def test_falling_edge_reports_low_state():
    time = np.linspace(0, 1.0, 101)
    times, states, first = codes.edges(time, 1.2 - 1.2 * time, 0.3)
    assert times == pytest.approx([0.75])
    assert list(states) == [False] and first is True


def test_intervals_keep_bit_order_and_times():
    # code 5 -> 6: bit 1 rises at 10 ns, bit 0 falls at 13 ns, so 7 shows in between
    time, waves = bit_waves([(10e-9, 1, 1), (13e-9, 0, 0)], 5, 30e-9)
    shown = codes.intervals(time, waves, VDD)
    assert [interval.code for interval in shown] == [5, 7, 6]
    assert shown[1].start == pytest.approx(10e-9, abs=0.02e-9)
    assert shown[1].duration == pytest.approx(3e-9, abs=0.04e-9)


def test_msb_edge_moves_code_by_32():
    time, waves = bit_waves([(5e-9, 5, 1)], 0, 10e-9)
    assert [interval.code for interval in codes.intervals(time, waves, VDD)] == [0, 32]


def test_code_at_outside_run_fails():
    time, waves = bit_waves([], 3, 10e-9)
    shown = codes.intervals(time, waves, VDD)
    assert codes.code_at(shown, 5e-9) == 3
    with pytest.raises(MeasureError):
        codes.code_at(shown, 20e-9)


def test_ideal_code_ends_and_middle():
    assert list(codes.ideal_code([0.1, 0.1124, 0.1126, 0.5, 0.89, 0.95], 0.1, 0.9)) == [0, 0, 1, 32, 63, 63]


def test_short_waveform_fails():
    with pytest.raises(MeasureError):
        codes.edges([0.0], [0.0], 0.6)

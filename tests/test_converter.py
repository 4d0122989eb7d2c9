"""Triangle and step measurements of the trimmed bench"""

import numpy as np
import pytest

from rotac import converter
from rotac.waves import MeasureError
from tests.helpers import VDD, code_waves

NS = 1e-9
LOW, HIGH = 0.1, 0.9
LSB = (HIGH - LOW) / 64


def test_step_levels_sit_a_quarter_lsb_from_the_transitions():
    up = {21: 0.3700, 31: 0.4900, 33: 0.5150, 43: 0.6400}
    down = {21: 0.3600, 31: 0.4800, 33: 0.5050, 43: 0.6300}
    levels = converter.step_finals(up, down, LOW, HIGH)
    assert levels[21.25] == pytest.approx(0.3650 + 0.25 * LSB)
    assert levels[42.75] == pytest.approx(0.6350 - 0.25 * LSB)
    assert levels[30.75] == pytest.approx(0.4850 - 0.25 * LSB)
    assert levels[0] == LOW and levels[63] == HIGH


def test_step_levels_need_every_transition():
    with pytest.raises(MeasureError):
        converter.step_finals({21: 0.37}, {21: 0.36}, LOW, HIGH)


def test_raw_transitions_on_rise_and_fall():
    # raw code climbs 0..3 and falls back, each change 40 ns apart; the source peaks at 160 ns
    points = [(0, LOW), (160 * NS, LOW + 4 * LSB), (320 * NS, LOW)]
    sequence = [(0, 0), (40 * NS, 1), (80 * NS, 2), (120 * NS, 3), (200 * NS, 2), (240 * NS, 1), (280 * NS, 0)]
    time, waves = code_waves(sequence, 320 * NS)
    up, down = converter.raw_transitions(time, waves, VDD, points)
    assert up[2] == pytest.approx(converter.source_at(points, 80 * NS), abs=1e-5)
    assert down[2] == pytest.approx(converter.source_at(points, 240 * NS), abs=1e-5)
    assert down[3] == pytest.approx(converter.source_at(points, 200 * NS), abs=1e-5)
    assert 4 not in up


def test_triangle_result_is_clean_only_without_false_or_missing_codes():
    result = converter.Triangle(3, False, 0.2, [], 5.0, 8.0, 300.0, {}, {})
    assert result.clean and result.ratio == pytest.approx(1.6)
    assert not converter.Triangle(3, False, 0.7, [], 5.0, 8.0, 300.0, {}, {}).clean
    assert not converter.Triangle(3, False, 0.0, [12], 5.0, 8.0, 300.0, {}, {}).clean
    assert not converter.Triangle(3, True, 0.0, [], 5.0, 8.0, 300.0, {}, {}).clean


def test_stop_halts_on_a_long_false_code_only():
    stop = converter.TriangleStop(VDD, [], 1e-6)

    def vectors(sequence):
        time, waves = code_waves(sequence, 400 * NS)
        return time, {f"v({node})": wave for node, wave in zip(converter.DIGITS, waves)}

    clean = [(0, 0), (150 * NS, 1), (190 * NS, 2), (230 * NS, 3), (270 * NS, 4)]
    assert not stop(*vectors(clean))
    glitch = clean[:3] + [(200 * NS, 1), (202 * NS, 2)] + clean[3:]
    assert stop(*vectors(glitch))
    short = clean[:3] + [(200 * NS, 1), (200.3 * NS, 2)] + clean[3:]
    assert not stop(*vectors(short))

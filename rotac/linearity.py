"""Static linearity from a slow ramp, by code density."""

import dataclasses

import numpy as np

from .codes import APPEARS_NS, CODES
from .waves import MeasureError


@dataclasses.dataclass
class Linearity:
    widths_lsb: np.ndarray  # codes 1 to 62, in LSB of the endpoint line
    dnl_lsb: float
    inl_lsb: float
    missing: list
    transitions: np.ndarray  # source volts of transitions 1 to 63


def code_durations(shown, start, end):
    """Seconds spent in each code within a window."""
    durations = np.zeros(CODES)
    for interval in shown:
        first, last = max(interval.start, start), min(interval.end, end)
        if last > first:
            durations[interval.code] += last - first
    return durations


def ramp_linearity(shown, start, end, volts_start, volts_per_second):
    """DNL, endpoint INL and missing codes of a rising ramp that starts below transition 1 and ends above 63.

    The shown codes lag the input by the converter's latency. A constant latency moves every
    transition alike, which endpoint DNL and INL do not see.
    """
    if volts_per_second <= 0:
        raise MeasureError("the ramp must rise")
    durations = code_durations(shown, start, end)
    appears = durations > APPEARS_NS * 1e-9
    missing = [code for code in range(CODES) if not appears[code]]
    if not appears[0] or not appears[CODES - 1]:
        raise MeasureError("the ramp does not reach both end codes, so the endpoints are unknown")
    widths = durations[1:CODES - 1] * volts_per_second
    transitions = np.concatenate([[0.0], np.cumsum(widths)])
    lsb = transitions[-1] / (CODES - 2)
    if lsb <= 0:
        raise MeasureError("the ramp shows no code between the end codes")
    first_time = next(interval.start for interval in shown if interval.code >= 1 and interval.end > start)
    transitions = transitions + volts_start + (first_time - start) * volts_per_second
    widths_lsb = widths / lsb
    inl = (transitions - transitions[0]) / lsb - np.arange(CODES - 1)
    return Linearity(widths_lsb, float(np.max(np.abs(widths_lsb - 1))), float(np.max(np.abs(inl))), missing, transitions)

"""Output codes from the logic waveforms of the bits."""

import dataclasses

import numpy as np

from .waves import MeasureError

BITS = 6
CODES = 2**BITS

# A code that lasts less than this is a glitch, not a code that a flip-flop can be trusted to take.
APPEARS_NS = 1.0


@dataclasses.dataclass(frozen=True)
class Interval:
    start: float
    end: float
    code: int

    @property
    def duration(self):
        return self.end - self.start


def edges(time, values, level):
    """Times where a waveform crosses level, interpolated, with the state after each crossing."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.shape != values.shape or time.size < 2:
        raise MeasureError("a waveform needs at least two points and one time for each")
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    before, after = values[index], values[index + 1]
    times = time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])
    return times, above[index + 1], bool(above[0])


def intervals(time, bits, vdd):
    """The sequence of codes shown by bits (most significant first), as intervals.

    Edges of several bits at the same instant make one change.
    """
    if len(bits) == 0:
        raise MeasureError("no bits given")
    weights = [2 ** (len(bits) - 1 - position) for position in range(len(bits))]
    events, code = [], 0
    for weight, values in zip(weights, bits):
        times, states, first = edges(time, values, vdd / 2)
        code += weight * first
        events += [(moment, weight, state) for moment, state in zip(times, states)]
    events.sort()
    shown, start = [], float(time[0])
    for moment, weight, state in events:
        new = code + weight if state else code - weight
        if moment > start:
            shown.append(Interval(start, moment, code))
            start = moment
        code = new
    shown.append(Interval(start, float(time[-1]), code))
    return merge(shown)


def merge(shown):
    """Join neighbours that show the same code."""
    joined = []
    for interval in shown:
        if joined and joined[-1].code == interval.code:
            joined[-1] = Interval(joined[-1].start, interval.end, interval.code)
        else:
            joined.append(interval)
    return joined


def code_at(shown, moment):
    """The code shown at an instant."""
    for interval in shown:
        if interval.start <= moment < interval.end:
            return interval.code
    if shown and moment == shown[-1].end:
        return shown[-1].code
    raise MeasureError(f"no code is shown at {moment:g} s")


def ideal_code(volts, low, high, bits=BITS):
    """The code that an ideal converter gives for a source voltage."""
    codes = np.floor((np.asarray(volts, float) - low) / (high - low) * 2**bits)
    return np.clip(codes, 0, 2**bits - 1).astype(int)


def gray(code):
    return code ^ (code >> 1)


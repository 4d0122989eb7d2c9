"""False codes, inter-bit delays and step settling."""

import dataclasses

import numpy as np

from .codes import APPEARS_NS, CODES, Interval, edges, merge
from .waves import MeasureError


@dataclasses.dataclass
class Tracking:
    false_codes: list  # intervals taken out as false codes
    shown: list  # the codes left, in order
    missing: list


def segments(shown, turns, first_rising, window=100e-9):
    """Split the shown codes at the input's turning points.

    Near each turn (within window) the split falls after an interval that shows the extreme code:
    the highest at a peak, the lowest at a trough. Where that code shows more than once, the split
    that leaves the shortest longest false code on either side is taken, so the split follows
    the output whatever its latency, and a false extreme on either side of the true one stays false.
    """
    parts, rest, rising = [], list(shown), first_rising
    ordered = sorted(turns)
    for position, turn in enumerate(ordered):
        near = [index for index, interval in enumerate(rest) if interval.end > turn - window and interval.start < turn + window]
        if not near:
            split = next((index for index, interval in enumerate(rest) if interval.start > turn), len(rest))
        else:
            extreme = (max if rising else min)(rest[index].code for index in near)
            following = ordered[position + 1] if position + 1 < len(ordered) else float("inf")

            def cost(split):
                after = [interval for interval in rest[split:] if interval.start < following - window]
                taken = remove_false(rest[:split], rising)[1] + remove_false(after, not rising)[1]
                return (longest(taken), sum(interval.duration for interval in taken))

            split = min((index + 1 for index in near if rest[index].code == extreme), key=cost)
        parts.append(rest[:split])
        rest = rest[split:]
        rising = not rising
    return parts + [rest]


def remove_false(part, rising):
    """Take out, shortest first, every interval that breaks the monotonic order of a segment."""
    part, taken = list(part), []

    def breaks(index):
        code = part[index].code
        before = part[index - 1].code if index > 0 else None
        after = part[index + 1].code if index + 1 < len(part) else None
        if rising:
            return (before is not None and code < before) or (after is not None and code > after)
        return (before is not None and code > before) or (after is not None and code < after)

    while True:
        offenders = [index for index in range(len(part)) if breaks(index)]
        if not offenders:
            return part, taken
        worst = min(offenders, key=lambda index: part[index].duration)
        taken.append(part.pop(worst))
        part = merge(part)


def track(shown, turns, first_rising, start, end):
    """False codes and missing codes of the output on a triangle between start and end."""
    window = [Interval(max(i.start, start), min(i.end, end), i.code) for i in shown if i.end > start and i.start < end]
    if not window:
        raise MeasureError("no code is shown in the window")
    false, kept, rising = [], [], first_rising
    for part in segments(window, [turn for turn in turns if start < turn < end], first_rising):
        good, taken = remove_false(part, rising)
        false += taken
        kept += good
        rising = not rising
    seen = {interval.code for interval in kept if interval.duration > APPEARS_NS * 1e-9}
    return Tracking(false, kept, [code for code in range(CODES) if code not in seen])


def longest(intervals):
    return max((interval.duration for interval in intervals), default=0.0)


def interbit_delays(time, bits, vdd, window):
    """Time between each edge of bit k and the nearest edge of bit k-1 within window, whichever comes first.

    bits are most significant first. A Gray bit formed from the pair pulses for exactly this time.
    Returns a list of (delay, upper bit, edge time of the upper bit).
    """
    return paired_delays([edges(time, values, vdd / 2)[0] for values in bits], window)


def paired_delays(crossings, window):
    """Inter-bit delays from each bit's edge times, most significant first, as interbit_delays gives them."""
    found = []
    for position in range(len(crossings) - 1):
        upper, lower = np.asarray(crossings[position]), np.asarray(crossings[position + 1])
        bit = len(crossings) - 1 - position
        for moment in upper:
            near = lower[np.abs(lower - moment) <= window]
            if near.size:
                found.append((float(np.min(np.abs(near - moment))), bit, float(moment)))
    return found


def hold_delays(time, before, after, vdd, window, start=-np.inf, end=np.inf):
    """For each edge of after, the time since the last edge of before, within window: the delay of a cell.

    Only an edge of before from start to end counts.
    """
    cause, _, _ = edges(time, before, vdd / 2)
    effect, _, _ = edges(time, after, vdd / 2)
    delays = []
    for moment in effect:
        earlier = cause[(cause < moment) & (cause >= moment - window)]
        if earlier.size and start <= earlier[-1] < end:
            delays.append(float(moment - earlier[-1]))
    return delays


def bit_delays(time, grays, delayed, vdd, window, start=-np.inf, end=np.inf):
    """Each bit's G-to-GD delays, for Gray edges from start to end."""
    return [hold_delays(time, gray, copy, vdd, window, start, end) for gray, copy in zip(grays, delayed)]


def shortest_median(per_bit):
    """The shortest of the bits' median G-to-GD delays: the delay that the worst bit gives.

    A median within each bit keeps out a GD edge that a new G edge precedes by a hair. A bit
    whose copy never moves (a run stopped early) gives no delay.
    """
    medians = [float(np.median(delays)) for delays in per_bit if delays]
    if not medians:
        raise MeasureError("no delayed Gray bit ever follows its Gray bit")
    return min(medians)


def cleanup_delay(time, grays, delayed, vdd, window):
    """The shortest of the bits' median G-to-GD delays over a whole run."""
    return shortest_median(bit_delays(time, grays, delayed, vdd, window))


def step_response(shown, step_time, end, start_code, final_code):
    """Settling time after a step, and the codes shown outside the path from start_code to final_code.

    Returns (settle seconds, or None where the final code is never reached and kept, list of out-of-path intervals).
    """
    after = [Interval(max(i.start, step_time), min(i.end, end), i.code) for i in shown if i.end > step_time and i.start < end]
    if not after:
        raise MeasureError("no code is shown after the step")
    low, high = sorted((start_code, final_code))
    outside = [interval for interval in after if not low <= interval.code <= high]
    if after[-1].code != final_code:
        return None, outside
    return after[-1].start - step_time, outside

"""Whole-converter transients for the trimmed bench: triangle, steps and ramps."""

import dataclasses
import re
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import codes, ngspice, timing
from .waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
DIGITS = [f"d{bit}" for bit in range(5, -1, -1)]
RAW = [f"xdut.b{bit}" for bit in range(5, -1, -1)]
GRAY = [f"xdut.g{bit}" for bit in range(5, -1, -1)]
DELAYED = [f"xdut.gd{bit}" for bit in range(5, -1, -1)]
SUPPLIES = {"idd": "vdd#branch", "iref": "vref_source#branch", "ibias": "vbias_supply#branch"}

SETTLE = 150e-9  # converter settling before the stimulus starts
EDGE = 1e-9
TRIANGLE_HZ = 200e3
START_LSB = 30.5  # the triangle starts at the centre of code 30, rising, so a short delay fails at the carry to 32
# The period runs on past its start, so that the last rise crosses transition 31 at every corner
# even where it sits at the start level and was already passed while the converter settled.
END_LSB = 31.5
SPLIT_LSB = 28.5  # the falling half is split at the centre of code 28, clear of the carries to 24 and 32
PREROLL_LSB = 3  # a piece that starts mid-range tracks three codes first, so its window starts as the period's does
MARGIN_LSB = 1  # a piece runs one code past its window, so a false code that starts inside is seen whole
WAKE_LSB = 42.5  # every Gray bit is high at code 42
WAKE_STEP = 170e-9  # a later piece steps from WAKE_LSB to its own start here
WAKE_SETTLE = 420e-9  # and starts moving here, once the falling delays have recovered from the wake's edges
SCREEN_LSB = 6.5  # with an early stop the later pieces wait until the first has passed the carry to 32 by five codes, by which a false code there has halted it
FALSE_LIMIT_NS = 0.5
PAIR_WINDOW = 25e-9  # an edge of the bit below further away than this is another transition

# step set in LSB, each level a step from the one before (0 and 63 mean the range ends, and a level
# of x.5 the centre of code x)
STEP_LEVELS = [0, 21.25, 0, 30.75, 0, 30.5, 0, 33.25, 0, 42.75, 63, 21.25, 63, 21.5, 63, 30.75, 63, 33.25, 63, 0, 63, 0,
               42.5, 0]
STEP_WINDOW = 100e-9
# a step to just below 48 that keeps rising at the triangle's slope
RISING_STEP = (47.75, 8)
RAMP_TIME = 1e-6
TRAILER = 200e-9


@dataclasses.dataclass
class Condition:
    """Where a run is made: the corner's header text, supply and temperature."""

    header: str
    netlist: str
    vdd: float
    temp: float
    params: dict
    options: str = ""
    step: str = "0.2n"  # the first maximum step of every run
    later_options: str = ""  # the options of a period's later piece, where they differ

    def header_text(self):
        text = Path(self.header).read_text()
        text = re.sub(r"(?m)^\.temp .*$", f".temp {self.temp}", text)
        return re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={self.vdd}", text)

    @property
    def lsb(self):
        return (self.params["vinhi"] - self.params["vinlo"]) / codes.CODES

    def level(self, value):
        """Source volts of a level in LSB, where 0 and 63 are the range ends."""
        if value <= 0:
            return self.params["vinlo"]
        if value >= codes.CODES - 1:
            return self.params["vinhi"]
        return self.params["vinlo"] + value * self.lsb


def deck(condition, folder, name, trim, points, tstop, saves, step="0.2n"):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / f"{name}.header.spice"
    header.write_text(condition.header_text())
    path = folder / f"{name}.sp"
    source = " ".join(f"{t:.7g} {v:.7g}" for t, v in points)
    path.write_text("\n".join([
        f"* ROTAC {name}",
        f'.include "{header}"',
        *([f".options {condition.options}"] if condition.options else []),
        f'.include "{condition.netlist}"',
        f'.include "{ROOT / "analog" / "rotac.spice"}"',
        f".param trimcode={trim}",
        f'.include "{ROOT / "benches" / "fixture.spice"}"',
        f"vsource vsource 0 pwl({source})",
        "vpd pd_level 0 0",
        ".save " + " ".join(f"v({node})" for node in saves) + " " + " ".join(f"i({name.split('#')[0]})" for name in SUPPLIES.values()),
        f".tran {step} {tstop:.7g}",
        ".end", ""]))
    return path


STEPS_TRIED = ("0.2n", "0.1n", "0.05n")  # maximum steps, tried in turn where a run stops with a time step too small


def simulate(condition, folder, name, trim, points, saves, stop=None, cancel=None, report=None, every=60.0):
    """Run one whole-converter transient, at a shorter maximum step where the first one stops.

    The kit's compiled models retry a failed step from the diverged point, so a run that stops
    with "timestep too small" is repeated with a shorter maximum step, which keeps the first
    attempt at every flip converging. Returns (time, vectors, halted).
    """
    tried = STEPS_TRIED[STEPS_TRIED.index(condition.step):]
    for attempt, step in enumerate(tried):
        path = deck(condition, folder, name if attempt == 0 else f"{name}_step{step}", trim, points, points[-1][0], saves, step)
        try:
            return ngspice.transient(path, points[-1][0], stop, cancel=cancel, report=report, every=every)
        except MeasureError as error:
            if "timestep too small" not in str(error).lower() or step == tried[-1]:
                raise
            print(f"{str(error).split('; see')[0]}; again at a {tried[attempt + 1]} maximum step", flush=True)


def vector(vectors, node):
    for key in (f"v({node})", node):
        if key in vectors:
            return vectors[key]
    raise MeasureError(f"the run saved no vector {node}")


def charges(time, vectors, start, end):
    """Charge drawn from each supply from start to end, in coulombs, and the span it covers."""
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise MeasureError("the run ends before its currents can be averaged")
    span = time[window][-1] - time[window][0]
    return {name: -float(np.trapezoid(vector(vectors, branch)[window], time[window])) for name, branch in SUPPLIES.items()}, span


def mean_currents(time, vectors, start):
    """Mean current drawn from each supply after start, in uA."""
    drawn, span = charges(time, vectors, start, np.inf)
    return {name: charge / span * 1e6 for name, charge in drawn.items()}


def source_at(points, moment):
    times, levels = zip(*points)
    return float(np.interp(moment, times, levels))


def triangle_points(condition):
    """One full-scale period from the centre of code 30, rising, after a step there from the low end,
    and on to the centre of code 31.

    Returns the source points and the turning points.
    """
    low, high = condition.params["vinlo"], condition.params["vinhi"]
    half = 0.5 / TRIANGLE_HZ
    start, finish = condition.level(START_LSB), condition.level(END_LSB)
    peak = SETTLE + (high - start) / (high - low) * half
    trough = peak + half
    end = trough + (finish - low) / (high - low) * half
    points = [(0, low), (20e-9, low), (20e-9 + EDGE, start), (SETTLE, start), (peak, high), (trough, low), (end, finish)]
    return points, [peak, trough]


class TriangleStop:
    """Halts a triangle run at its first false code longer than the limit that starts from start to end."""

    def __init__(self, vdd, turns, rising=True, start=SETTLE, end=np.inf, moving=SETTLE):
        self.vdd, self.turns, self.rising, self.start, self.end, self.moving = vdd, turns, rising, start, end, moving

    def __call__(self, time, vectors):
        if time[-1] < self.start + 50e-9:
            return False
        shown = codes.intervals(time, [vector(vectors, node) for node in DIGITS], self.vdd)[:-1]
        if not shown or shown[-1].end <= self.start:
            return False
        result = timing.track(shown, self.turns, self.rising, self.moving, shown[-1].end)
        inside = [interval for interval in result.false_codes if self.start <= interval.start < self.end]
        return timing.longest(inside) > FALSE_LIMIT_NS * 1e-9


@dataclasses.dataclass
class Triangle:
    trim: int
    halted: bool
    false_ns: float
    missing: list
    interbit_ns: float
    cleanup_ns: float
    currents: dict
    transitions_up: dict
    transitions_down: dict
    shown: list = dataclasses.field(default_factory=list)
    false_codes: list = dataclasses.field(default_factory=list)
    source: list = dataclasses.field(default_factory=list)

    @property
    def clean(self):
        """No false code on D and every code on D, which is all that a part in test shows."""
        return not self.halted and self.false_ns <= FALSE_LIMIT_NS and not self.missing

    @property
    def worst_false_ns(self):
        return self.false_ns

    @property
    def ratio(self):
        return self.cleanup_ns / self.interbit_ns if self.interbit_ns > 0 else float("nan")


def segment_points(condition, first, last):
    """A stretch of the full-scale triangle from level first to level last (in LSB, 0 and 63 the
    range ends), after a step there from the low end and the settling time, held briefly at the end.

    Every run starts at the low end, because the operating point fails with the input held
    anywhere else.
    """
    low = condition.params["vinlo"]
    start, end = condition.level(first), condition.level(last)
    duration = abs(end - start) / (condition.params["vinhi"] - low) * 0.5 / TRIANGLE_HZ
    return [(0, low), (20e-9, low), (20e-9 + EDGE, start), (SETTLE, start), (SETTLE + duration, end),
            (SETTLE + duration + TRAILER / 2, end)]


def shape(points, moving=SETTLE):
    """The turning points of a source after it starts moving, and whether it first rises then."""
    turns = [moment for (moment, level), (_, before), (_, after) in zip(points[1:-1], points[:-2], points[2:])
             if moment > moving and (level - before) * (after - level) < 0]
    later = [level for moment, level in points if moment > moving]
    if not later:
        raise MeasureError("the source does not move after the settling time")
    return turns, later[0] > source_at(points, moving)


def truncate(points, end):
    """The source points up to end, the last one interpolated there."""
    kept = [(moment, level) for moment, level in points if moment < end]
    return kept + [(end, source_at(points, end))]


def wake_head(condition, level):
    """The start of a later run: from the low end to WAKE_LSB, where every delay line sees an
    edge, and at WAKE_STEP to level."""
    low, wake = condition.params["vinlo"], condition.level(WAKE_LSB)
    return [(0, low), (20e-9, low), (20e-9 + EDGE, wake), (WAKE_STEP, wake), (WAKE_STEP + EDGE, level)]


@dataclasses.dataclass
class Piece:
    """One run of a triangle period: its source, and the window it answers for, in run time."""

    points: list
    start: float
    end: float
    offset: float  # the period's time less the run's
    delays_from: float  # edges from here count for the delays
    moving: float = SETTLE  # the source follows the period from here


def piece(condition, period, first, last, preroll=0.0, margin=0.0):
    """The run that answers for the period from first to last.

    The run that starts where the period starts is the period's own first part. Every other run
    starts at the low end, steps to WAKE_LSB so that every delay line has seen an edge, steps to
    the source's level preroll before first, settles there and then follows the period until margin
    after last. A delay line's first edge after the operating point is about 4 ns longer than the
    others, and the falling delays after it recover over a few hundred ns.
    """
    begin, finish = first - preroll, min(last + margin, period[-1][0])
    low, level = condition.params["vinlo"], source_at(period, begin)
    if first == SETTLE:
        moving, head = SETTLE, [(0, low), (20e-9, low), (20e-9 + EDGE, level), (SETTLE, level)]
    else:
        moving, head = WAKE_SETTLE, wake_head(condition, level) + [(WAKE_SETTLE, level)]
    offset = begin - moving
    points = head + [(moment - offset, value) for moment, value in period if begin < moment < finish]
    points.append((finish - offset, source_at(period, finish)))
    start = first - offset
    return Piece(points, start, last - offset, offset, 0.0 if first == SETTLE else start, moving)


def period_pieces(condition):
    """One triangle period as two runs side by side: the rise from code 30 over the top end down to
    the centre of code 28, and the fall on over the bottom end up to the centre of code 31.

    The second run first tracks PREROLL_LSB codes of the fall.
    """
    period, (peak, trough) = triangle_points(condition)
    code_time = 0.5 / TRIANGLE_HZ / codes.CODES
    split = peak + (codes.CODES - 1 - SPLIT_LSB) * code_time
    return [piece(condition, period, SETTLE, split, margin=MARGIN_LSB * code_time),
            piece(condition, period, split, period[-1][0], PREROLL_LSB * code_time)]


class _Either:
    """Set once any of its events is set."""

    def __init__(self, *events):
        self.events = [event for event in events if event is not None]

    def is_set(self):
        return any(event.is_set() for event in self.events)


def triangle(condition, folder, trim, early_stop=True, cancel=None, points=None, report=None, screened=None):
    """The 200 kHz full-scale triangle through the whole converter at one trim code.

    A whole period runs as period_pieces side by side; given points run as one. With early_stop,
    a piece that shows a long false code halts and ends the others, and the later pieces start
    only once the first has passed SCREEN_LSB, where a short delay shows first. screened() is
    called once the first piece has passed it without a halt.
    """
    saves = DIGITS + RAW + GRAY + DELAYED
    if points is not None:
        turns, rising = shape(points)
        name = f"part_trim{trim}_{'rising' if rising else 'falling'}_{points[-1][1]:.4f}"
        stop = TriangleStop(condition.vdd, turns, rising) if early_stop else None
        time, vectors, halted = simulate(condition, folder, name, trim, points, saves, stop, cancel, report)
        return measure_triangle(time, vectors, condition.vdd, trim, halted, points)

    pieces = period_pieces(condition)
    halt, opened, passed = threading.Event(), threading.Event(), threading.Lock()
    screen = pieces[0].start + SCREEN_LSB * 0.5 / TRIANGLE_HZ / codes.CODES

    def open_screen():
        with passed:
            if opened.is_set():
                return
            opened.set()
        if screened is not None and not halt.is_set() and not (cancel is not None and cancel.is_set()):
            screened()

    def watch(reached):
        if reached >= screen:
            open_screen()
        if report is not None:
            report(reached)

    def run(index):
        part = pieces[index]
        if early_stop and index > 0:
            while not (opened.wait(0.5) or halt.is_set()):
                if cancel is not None and cancel.is_set():
                    raise ngspice.Cancelled(f"trim {trim} was not needed")
            if halt.is_set():
                return None
        turns, rising = shape(part.points, part.moving)
        stop = TriangleStop(condition.vdd, turns, rising, part.start, part.end, part.moving) if early_stop else None
        try:
            own = dataclasses.replace(condition, options=condition.later_options) if index > 0 and condition.later_options else condition
            time, vectors, halted = simulate(own, folder, f"triangle_trim{trim}_{index + 1}", trim, part.points, saves,
                                             stop, _Either(cancel, halt), watch if index == 0 else report, 5.0 if index == 0 else 60.0)
            if halted:
                halt.set()
        except ngspice.Cancelled:
            if cancel is not None and cancel.is_set():
                raise
            return None
        except BaseException:
            halt.set()
            raise
        finally:
            if index == 0:
                open_screen()
        return measure_piece(time, vectors, condition.vdd, halted, part)

    with ThreadPoolExecutor(max_workers=len(pieces)) as pool:
        parts = list(pool.map(run, range(len(pieces))))
    return combine(trim, [part for part in parts if part is not None], triangle_points(condition)[0])


@dataclasses.dataclass
class Part:
    """What one piece showed in its window, in the period's time."""

    halted: bool
    false_codes: list
    seen: set
    interbit: list
    cleanup: list  # each bit's G-to-GD delays
    charges: dict
    span: float
    up: dict
    down: dict
    shown: list


def measure_piece(time, vectors, vdd, halted, part):
    turns, rising = shape(part.points, part.moving)
    end = min(part.end, time[-1])

    def inside(moment):
        return part.start <= moment < part.end

    def shifted(interval):
        return codes.Interval(interval.start + part.offset, interval.end + part.offset, interval.code)

    shown = codes.intervals(time, [vector(vectors, node) for node in DIGITS], vdd)
    result = timing.track(shown, turns, rising, part.moving, time[-1])
    seen = {interval.code for interval in result.shown
            if min(interval.end, end) - max(interval.start, part.start) > codes.APPEARS_NS * 1e-9}
    raw_bits = [vector(vectors, node) for node in RAW]
    interbit = [delay for delay, _, moment in timing.interbit_delays(time, raw_bits, vdd, PAIR_WINDOW)
                if part.delays_from <= moment < part.end]
    cleanup = timing.bit_delays(time, [vector(vectors, node) for node in GRAY],
                                [vector(vectors, node) for node in DELAYED], vdd, 100e-9, part.delays_from, part.end)
    drawn, span = charges(time, vectors, part.start, end)
    up, down = raw_transitions(time, raw_bits, vdd, part.points, part.start, part.end, part.moving)
    window = [codes.Interval(max(i.start, part.start), min(i.end, end), i.code) for i in shown
              if i.end > part.start and i.start < end]
    return Part(halted, [shifted(interval) for interval in result.false_codes if inside(interval.start)], seen,
                interbit, cleanup, drawn, span, up, down, [shifted(interval) for interval in window])


def combine(trim, parts, source):
    """One period's figures from its pieces, in the period's order."""
    false = [interval for part in parts for interval in part.false_codes]
    seen = set().union(*(part.seen for part in parts))
    span = sum(part.span for part in parts)
    up, down = {}, {}
    for part in parts:
        for code, volts in part.up.items():
            up.setdefault(code, volts)
        for code, volts in part.down.items():
            down.setdefault(code, volts)
    per_bit = [sum((part.cleanup[bit] for part in parts), []) for bit in range(len(GRAY))]
    return Triangle(trim, any(part.halted for part in parts), timing.longest(false) * 1e9,
                    [code for code in range(codes.CODES) if code not in seen],
                    max((delay for part in parts for delay in part.interbit), default=0.0) * 1e9,
                    timing.shortest_median(per_bit) * 1e9,
                    {name: sum(part.charges[name] for part in parts) / span * 1e6 for name in SUPPLIES},
                    up, down, [interval for part in parts for interval in part.shown], false, source)


def measure_triangle(time, vectors, vdd, trim, halted, points):
    """The figures of one run, over everything after the settling time."""
    return combine(trim, [measure_piece(time, vectors, vdd, halted, Piece(points, SETTLE, np.inf, 0.0, 0.0))], points)


def raw_transitions(time, raw_bits, vdd, points, start=SETTLE, end=np.inf, moving=SETTLE):
    """Source volts where the raw comparator code first rises into each code while the source rises,
    and first falls out of it while the source falls, from start to end.

    The raw code's own false codes (a lower bit that answers late) are taken out first.
    """
    turns, rising = shape(points, moving)
    shown = timing.track(codes.intervals(time, raw_bits, vdd), turns, rising, moving, time[-1]).shown
    up, down = {}, {}
    for before, after in zip(shown[:-1], shown[1:]):
        moment = after.start
        if moment <= max(start, moving) or moment >= end:
            continue
        volts = source_at(points, moment)
        slope = source_at(points, moment + 1e-9) - source_at(points, moment - 1e-9)
        if after.code > before.code and slope > 0:
            for code in range(before.code + 1, after.code + 1):
                up.setdefault(code, volts)
        elif after.code < before.code and slope < 0:
            for code in range(after.code + 1, before.code + 1):
                down.setdefault(code, volts)
    return up, down


def step_levels(condition, up, down):
    """Source volts of each step level, 0.25 LSB from the corner's own transition levels, or half-way
    between them for a code centre."""
    levels = {}
    for value in {*STEP_LEVELS, RISING_STEP[0]}:
        if value in (0, codes.CODES - 1):
            levels[value] = condition.level(value)
            continue
        code = int(np.floor(value))
        fraction = value - code
        if fraction == 0.5:
            levels[value] = 0.5 * (_transition(up, down, code) + _transition(up, down, code + 1))
        elif fraction < 0.5:
            levels[value] = _transition(up, down, code) + fraction * condition.lsb
        else:
            levels[value] = _transition(up, down, code + 1) - (1 - fraction) * condition.lsb
    return levels


def _transition(up, down, code):
    if code not in up or code not in down:
        raise MeasureError(f"transition {code} was not seen on the triangle, so no step can be placed beside it")
    return 0.5 * (up[code] + down[code])


STEP_RUNS = (slice(0, 15), slice(14, 24))  # STEP_LEVELS side by side, each from an end of the range


@dataclasses.dataclass
class Steps:
    moves: list  # (start, final) of every step, in STEP_LEVELS order
    settle_ns: list
    outside: int
    outside_ns: float
    unsettled: int
    rising_outside_ns: float


def step_points(condition, levels, sequence=STEP_LEVELS, rising=True, wake=False):
    """A run of the step set, each level held for STEP_WINDOW after the settling time, then with
    rising the step that keeps rising. With wake the run first steps to WAKE_LSB, as a later piece
    of the period does.

    Returns the points, the (time, start, final) of every step and the start of the rising step.
    """
    low, first = condition.params["vinlo"], levels[sequence[0]]
    points, moment, expected = [(0, low), (20e-9, low), (20e-9 + EDGE, first)], SETTLE, []
    if wake:
        points, moment = wake_head(condition, first), WAKE_SETTLE
    for start, final in zip(sequence[:-1], sequence[1:]):
        points += [(moment, levels[start]), (moment + EDGE, levels[final])]
        expected.append((moment, start, final))
        moment += STEP_WINDOW
    if not rising:
        return points + [(moment, levels[sequence[-1]])], expected, None
    target, rise = RISING_STEP
    slope = 2 * (condition.params["vinhi"] - condition.params["vinlo"]) * TRIANGLE_HZ
    points += [(moment, levels[sequence[-1]]), (moment + EDGE, levels[target]),
               (moment + EDGE + rise * condition.lsb / slope, levels[target] + rise * condition.lsb),
               (moment + EDGE + rise * condition.lsb / slope + STEP_WINDOW, levels[target] + rise * condition.lsb)]
    return points, expected, moment


def steps(condition, folder, trim, levels, cancel=None):
    """The step set and the rising step through the whole converter, as STEP_RUNS side by side.

    Each run starts settled at an end of the range, where the whole set holds its input for
    STEP_WINDOW after a step that settles within it, and every run after the first wakes its
    delay lines first.
    """
    def run(index):
        sequence = STEP_LEVELS[STEP_RUNS[index]]
        last = index == len(STEP_RUNS) - 1
        points, expected, rising = step_points(condition, levels, sequence, last, wake=index > 0)
        time, vectors, _ = simulate(condition, folder, f"steps_trim{trim}_{index + 1}", trim, points, DIGITS, cancel=cancel)
        return measure_steps(time, vectors, condition, points, expected, rising)

    with ThreadPoolExecutor(max_workers=len(STEP_RUNS)) as pool:
        runs = list(pool.map(run, range(len(STEP_RUNS))))
    return Steps([move for result in runs for move in result.moves], [took for result in runs for took in result.settle_ns],
                 sum(result.outside for result in runs), max(result.outside_ns for result in runs),
                 sum(result.unsettled for result in runs), max(result.rising_outside_ns for result in runs))


def measure_steps(time, vectors, condition, points, expected, rising):
    shown = codes.intervals(time, [vector(vectors, node) for node in DIGITS], condition.vdd)
    settle, outside, unsettled = [], [], 0
    for moment, start, final in expected:
        start_code = min(int(np.floor(start)), codes.CODES - 1)
        final_code = min(int(np.floor(final)), codes.CODES - 1)
        took, away = timing.step_response(shown, moment, moment + STEP_WINDOW, start_code, final_code)
        outside += away
        if took is None:
            unsettled += 1
            settle.append(STEP_WINDOW * 1e9)
        else:
            settle.append(took * 1e9)
    ahead = ahead_of_source(shown, points, condition, rising, points[-1][0]) if rising is not None else []
    return Steps([(start, final) for _, start, final in expected], settle, len(outside), timing.longest(outside) * 1e9,
                 unsettled, timing.longest(ahead) * 1e9)


def ahead_of_source(shown, points, condition, start, end):
    """Codes shown between start and end that lie more than one code above the source's ideal code at the time."""
    ahead = []
    for interval in shown:
        first, last = max(interval.start, start), min(interval.end, end)
        if last <= first:
            continue
        reached = max(codes.ideal_code(source_at(points, moment), condition.params["vinlo"], condition.params["vinhi"])
                      for moment in np.linspace(first, last, 8))
        if interval.code > reached + 1:
            ahead.append(codes.Interval(first, last, interval.code))
    return ahead


@dataclasses.dataclass
class Ramp:
    longest_code_ns: float
    false_ns: float
    ahead_ns: float
    missing: list


def ramp_points(condition):
    low, high = condition.params["vinlo"], condition.params["vinhi"]
    return [(0, low), (SETTLE, low), (SETTLE + RAMP_TIME, high), (SETTLE + RAMP_TIME + TRAILER, high)]


def ramp(condition, folder, trim, cancel=None):
    """A 1 us full-scale rising ramp: how long the output may stand still and whether it leaves the path."""
    points = ramp_points(condition)
    time, vectors, _ = simulate(condition, folder, f"ramp_trim{trim}", trim, points, DIGITS, cancel=cancel)
    return measure_ramp(time, vectors, condition, points)


def measure_ramp(time, vectors, condition, points):
    shown = codes.intervals(time, [vector(vectors, node) for node in DIGITS], condition.vdd)
    start = points[1][0]
    result = timing.track(shown, [], True, start, time[-1])
    moving = [interval for interval in result.shown if interval.end > start and interval.code < codes.CODES - 1]
    if not moving or result.shown[-1].code != codes.CODES - 1:
        raise MeasureError(f"the ramp ends at code {result.shown[-1].code}, not {codes.CODES - 1}")
    longest = max(min(interval.end, time[-1]) - max(interval.start, start) for interval in moving)
    ahead = ahead_of_source(shown, points, condition, start, time[-1])
    return Ramp(longest * 1e9, timing.longest(result.false_codes) * 1e9, timing.longest(ahead) * 1e9, result.missing)

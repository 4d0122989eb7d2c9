"""Whole-converter transients for the trimmed bench: triangle and steps."""

import dataclasses
import re
from pathlib import Path

import numpy as np

from . import codes, ngspice, timing
from .waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
DIGITS = [f"d{bit}" for bit in range(5, -1, -1)]
RAW = [f"xdut.b{bit}" for bit in range(5, -1, -1)]
GRAY = [f"xdut.g{bit}" for bit in range(5, -1, -1)]
DELAYED = [f"xdut.gd{bit}" for bit in range(5, -1, -1)]

SETTLE = 100e-9  # converter settling before the stimulus starts
TRIANGLE_HZ = 200e3
FALSE_LIMIT_NS = 0.5
PAIR_WINDOW = 25e-9  # an edge of the bit below further away than this is another transition

# step set in LSB: start, final (0 and 63 mean the range ends)
STEPS = [(0, 21.25), (0, 33.25), (0, 42.75), (63, 21.25), (63, 30.75), (0, 63), (63, 0)]
STEP_WINDOW = 150e-9


@dataclasses.dataclass
class Condition:
    """Where a run is made: the corner's header text, supply and temperature."""

    header: str
    netlist: str
    vdd: float
    temp: float
    params: dict

    def header_text(self):
        text = Path(self.header).read_text()
        text = re.sub(r"(?m)^\.temp .*$", f".temp {self.temp}", text)
        return re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={self.vdd}", text)


def _deck(condition, folder, name, trim, source, tstop, saves):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / f"{name}.header.spice"
    header.write_text(condition.header_text())
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([
        f"* ROTAC {name}",
        f'.include "{header}"',
        f'.include "{condition.netlist}"',
        f'.include "{ROOT / "analog" / "rotac.spice"}"',
        f".param trimcode={trim}",
        f'.include "{ROOT / "benches" / "fixture.spice"}"',
        f"vsource vsource 0 pwl({source})",
        "vpd pd_level 0 0",
        ".save " + " ".join(f"v({node})" for node in saves) + " i(vdd)",
        f".tran 0.5n {tstop:.6g}",
        ".end", ""]))
    return deck


def _vector(vectors, node):
    for key in (f"v({node})", node):
        if key in vectors:
            return vectors[key]
    raise MeasureError(f"the run saved no vector {node}")


class TriangleStop:
    """Halts a triangle run at its first false code longer than the limit."""

    def __init__(self, vdd, turns, end):
        self.vdd, self.turns, self.end = vdd, turns, end

    def __call__(self, time, vectors):
        if time[-1] < SETTLE + 50e-9:
            return False
        shown = codes.intervals(time, [_vector(vectors, node) for node in DIGITS], self.vdd)[:-1]
        if not shown:
            return False
        result = timing.track(shown, self.turns, True, SETTLE, shown[-1].end)
        return timing.longest(result.false_codes) > FALSE_LIMIT_NS * 1e-9


@dataclasses.dataclass
class Triangle:
    trim: int
    halted: bool
    false_ns: float
    missing: list
    interbit_ns: float
    cleanup_ns: float
    idd_ua: float
    transitions_up: dict
    transitions_down: dict
    shown: list = dataclasses.field(default_factory=list)
    source: list = dataclasses.field(default_factory=list)

    @property
    def clean(self):
        return not self.halted and self.false_ns <= FALSE_LIMIT_NS and not self.missing

    @property
    def ratio(self):
        return self.cleanup_ns / self.interbit_ns if self.interbit_ns > 0 else float("nan")


def triangle(condition, folder, trim, early_stop=True, halves=2):
    """The full-scale 200 kHz triangle from the low end: one period, or its rising half."""
    low, high = condition.params["vinlo"], condition.params["vinhi"]
    half = 0.5 / TRIANGLE_HZ
    points = [(0, low), (SETTLE, low)] + [(SETTLE + (k + 1) * half, high if k % 2 == 0 else low) for k in range(halves)]
    turns = [moment for moment, _ in points[2:-1]]
    end = points[-1][0]
    source = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    deck = _deck(condition, folder, f"triangle_trim{trim}", trim, source, end, DIGITS + RAW + GRAY + DELAYED)
    stop = TriangleStop(condition.vdd, turns, end) if early_stop else None
    time, vectors, halted = ngspice.transient(deck, end, stop)
    return measure_triangle(time, vectors, condition.vdd, trim, halted, turns, points)


def measure_triangle(time, vectors, vdd, trim, halted, turns, points):
    end = time[-1]
    shown = codes.intervals(time, [_vector(vectors, node) for node in DIGITS], vdd)
    result = timing.track(shown, turns, True, SETTLE, end)
    raw_bits = [_vector(vectors, node) for node in RAW]
    delays = timing.interbit_delays(time, raw_bits, vdd, PAIR_WINDOW)
    # The cleanup delay is the median time from a G edge to its GD edge. The minimum would be
    # taken by any GD edge that a new G edge happens to precede by a hair.
    cleanup = []
    for gray, delayed in zip(GRAY, DELAYED):
        cleanup += timing.hold_delays(time, _vector(vectors, gray), _vector(vectors, delayed), vdd, 100e-9)
    window = time >= SETTLE
    supply = _vector(vectors, "vdd#branch")
    current = -np.trapezoid(supply[window], time[window]) / (time[window][-1] - time[window][0])
    up, down = raw_transitions(time, raw_bits, vdd, points)
    return Triangle(trim, halted, timing.longest(result.false_codes) * 1e9, result.missing,
                    max((delay for delay, _, _ in delays), default=0.0) * 1e9,
                    float(np.median(cleanup)) * 1e9 if cleanup else float("nan"), current * 1e6, up, down, result.shown, points)


def source_at(points, moment):
    times, levels = zip(*points)
    return float(np.interp(moment, times, levels))


def raw_transitions(time, raw_bits, vdd, points):
    """Source volts where the raw comparator code first reaches each code on the rise, and leaves it on the fall."""
    shown = codes.intervals(time, raw_bits, vdd)
    peak = max(points, key=lambda point: point[1])[0]
    up, down = {}, {}
    for interval in shown:
        volts = source_at(points, interval.start)
        if interval.start <= peak:
            for code in range(1, interval.code + 1):
                up.setdefault(code, volts)
        else:
            for code in range(interval.code + 1, codes.CODES):
                down.setdefault(code, volts)
    return up, down


def step_finals(up, down, low, high):
    """Source volts of each step's start and final, 0.25 LSB from the corner's own transition levels."""
    lsb = (high - low) / codes.CODES
    levels = {}
    for start, final in STEPS:
        for value in (start, final):
            if value == 0:
                levels[value] = low
            elif value == 63:
                levels[value] = high
            else:
                code = int(np.floor(value))
                fraction = value - code
                if fraction < 0.5:
                    transition = code
                    levels[value] = _transition(up, down, transition) + fraction * lsb
                else:
                    transition = code + 1
                    levels[value] = _transition(up, down, transition) - (1 - fraction) * lsb
    return levels


def _transition(up, down, code):
    if code not in up or code not in down:
        raise MeasureError(f"transition {code} was not seen on the triangle, so no step can be placed beside it")
    return 0.5 * (up[code] + down[code])


@dataclasses.dataclass
class Steps:
    settle_ns: list
    outside: int
    outside_ns: float
    unsettled: int


def steps(condition, folder, trim, levels):
    """The step set, each step held for STEP_WINDOW, with 1 ns edges."""
    points, moment, expected = [(0, levels[STEPS[0][0]])], SETTLE, []
    current = levels[STEPS[0][0]]
    for start, final in STEPS:
        if levels[start] != current:
            points += [(moment, current), (moment + 1e-9, levels[start])]
            moment += STEP_WINDOW
            current = levels[start]
        points += [(moment, current), (moment + 1e-9, levels[final])]
        expected.append((moment + 0.5e-9, start, final))
        moment += STEP_WINDOW
        current = levels[final]
    end = moment
    source = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    deck = _deck(condition, folder, f"steps_trim{trim}", trim, source, end, DIGITS)
    time, vectors, _ = ngspice.transient(deck, end)
    shown = codes.intervals(time, [_vector(vectors, node) for node in DIGITS], condition.vdd)
    settle, outside, unsettled = [], [], 0
    for moment, start, final in expected:
        start_code, final_code = int(np.floor(start)) if start < 63 else 63, int(np.floor(final)) if final < 63 else 63
        took, away = timing.step_response(shown, moment, moment + STEP_WINDOW - 1e-9, start_code, final_code)
        outside += away
        if took is None:
            unsettled += 1
            settle.append(STEP_WINDOW * 1e9)
        else:
            settle.append(took * 1e9)
    return Steps(settle, len(outside), timing.longest(outside) * 1e9, unsettled)

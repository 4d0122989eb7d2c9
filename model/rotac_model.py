"""ROTAC behavioural model"""

import dataclasses
import math

import numpy as np

from rotac import codes, converter, linearity, timing
from trim.trim import search
from rotac.codes import BITS, CODES, Interval
from rotac.waves import MeasureError

STEP = 50e-12
PAIR_WINDOW = converter.PAIR_WINDOW
SETTLE = converter.SETTLE
EDGE = converter.EDGE
FALSE_LIMIT_NS = converter.FALSE_LIMIT_NS
TRIM_CODES = 16


@dataclasses.dataclass
class Network:
    """VP_k = base_k + gain_k (source - vinlo) + sum_j weight_kj B_j, reached with time constant tau_k."""

    gain: np.ndarray  # (6,)
    weight: np.ndarray  # (6, 6), weight[k][j] for bit j above bit k
    base: np.ndarray  # (6,)
    vf: np.ndarray  # (6,)
    tau: np.ndarray  # (6,) seconds


@dataclasses.dataclass
class Comparator:
    """A single-pole state z that follows the input difference d, clamped, with hysteresis and a latency.

    tau dz/dt = d - z, with z held between -clamp_rise and +clamp_fall. The decision rises where z
    passes +hysteresis/2 and falls where it passes -hysteresis/2, and the output follows the decision
    after the latency of that edge. A decision that reverses within the latency never reaches the output.
    """

    offset: float  # volts at its inputs
    hysteresis: float
    pole_rise: float  # seconds, while the output is low
    pole_fall: float
    clamp_rise: float  # volts, how far the wrong way the state can go before a rise
    clamp_fall: float
    latency_rise: float
    latency_fall: float


@dataclasses.dataclass
class Cleanup:
    delay: np.ndarray  # (16,) inertial delay at each trim code, seconds
    quiet: float
    release_limit: float
    arm: float  # agreement that starts the quiet time for the rest of a hold
    rest: float  # time released before a hold that arms its quiet time
    output: float = 1.0e-9  # latch and decoder, not fitted


@dataclasses.dataclass
class Mismatch:
    """Offsets and weights of a part. The sigma of weight[k][j] is that of weight[k][j] / gain[k], so
    it moves the transitions at the source; gain, base and threshold dividers are not varied."""

    offset_sigma: float  # volts at a comparator's inputs
    weight_sigma: np.ndarray  # (6, 6) relative


@dataclasses.dataclass
class Parameters:
    condition: dict
    vinlo: float
    vinhi: float
    network: Network
    comparator: Comparator
    cleanup: Cleanup
    mismatch: Mismatch
    noise_rms: float = 0.0  # volts at the source, an estimate from .noise
    noise_bandwidth: float = 1e8

    @property
    def lsb(self):
        return (self.vinhi - self.vinlo) / CODES

    @property
    def params(self):
        return {"vinlo": self.vinlo, "vinhi": self.vinhi}

    def level(self, value):
        """Source volts of a level in LSB, where 0 and 63 are the range ends."""
        if value <= 0:
            return self.vinlo
        if value >= CODES - 1:
            return self.vinhi
        return self.vinlo + value * self.lsb


@dataclasses.dataclass
class Parts:
    """Per-part values, arrays with a leading axis of parts."""

    gain: np.ndarray  # (P, 6)
    weight: np.ndarray  # (P, 6, 6)
    offset: np.ndarray  # (P, 6), volts at the comparator inputs, systematic offset included

    @property
    def count(self):
        return self.gain.shape[0]


def nominal(parameters):
    """One part without mismatch."""
    network = parameters.network
    return Parts(network.gain[None, :].copy(), network.weight[None, :, :].copy(),
                 np.full((1, BITS), parameters.comparator.offset))


def population(parameters, count, seed):
    """count parts drawn with fixed seeds; part n is the same part at every condition."""
    offsets, weights = draws(count, seed)
    network, mismatch = parameters.network, parameters.mismatch
    gain = np.repeat(network.gain[None, :], count, axis=0)
    weight = network.weight[None, :, :] * (1 + np.asarray(mismatch.weight_sigma)[None, :, :] * weights)
    offset = parameters.comparator.offset + mismatch.offset_sigma * offsets
    return Parts(gain, weight, offset)


def draws(count, seed):
    """Standard normal draws for the offsets (P, 6) and for the weights (P, 6, 6)."""
    generator = np.random.default_rng(seed)
    return generator.standard_normal((count, BITS)), generator.standard_normal((count, BITS, BITS))


@dataclasses.dataclass
class FrontEnd:
    """Raw bit edges of every part, each part's as (time, bit, value) in time order."""

    initial: np.ndarray  # (P, 6) bool
    edges: list
    end: float

    def of_part(self, part):
        return self.edges[part]


def settled_bits(parameters, parts, source):
    """The bits a part settles to at a fixed source level, decided from the top down."""
    bits = np.zeros((parts.count, BITS), bool)
    network = parameters.network
    for bit in range(BITS - 1, -1, -1):
        level = network.base[bit] + parts.gain[:, bit] * (source - parameters.vinlo) + np.einsum(
            "pj,pj->p", parts.weight[:, bit, :], bits.astype(float))
        bits[:, bit] = level - network.vf[bit] - parts.offset[:, bit] > 0
    return bits


def follow(state, start, end, pole, retain, step):
    """A single pole over one step, exact for an input that moves linearly from start to end."""
    change = (end - start) / step
    return end - change * pole + (state - start + change * pole) * retain


def run_front_end(parameters, parts, points, step=STEP, seed=1):
    """Networks and comparators of every part on a piecewise-linear source.

    The nodes advance in closed form over each step for a source that is linear within it, and a
    decision is placed inside its step by interpolation. The legs of a bit that changes act on the
    networks from the end of that step.
    """
    times = np.arange(0.0, points[-1][0] + step / 2, step)
    moments, levels = zip(*points)
    source = np.interp(times, moments, levels)
    network, comparator = parameters.network, parameters.comparator
    count = parts.count

    # settle at the first level
    bits = settled_bits(parameters, parts, source[0])
    legs = np.einsum("pkj,pj->pk", parts.weight, bits.astype(float))
    node = network.base + parts.gain * (source[0] - parameters.vinlo) + legs
    difference = node - network.vf - parts.offset
    state = np.clip(difference, -comparator.clamp_rise, comparator.clamp_fall)
    decision = bits.copy()
    pending_time = np.full((count, BITS), np.inf)
    pending_value = bits.copy()
    initial = bits.copy()

    # noise at the comparator inputs, an Ornstein-Uhlenbeck process of the estimated rms and bandwidth
    generator = np.random.default_rng(seed)
    noise_rms = parameters.noise_rms * parts.gain
    correlation = 1.0 / (4.0 * parameters.noise_bandwidth)
    keep = math.exp(-step / correlation)
    spread = noise_rms * math.sqrt(1.0 - keep**2)
    noise = noise_rms * generator.standard_normal((count, BITS)) if parameters.noise_rms > 0 else np.zeros((count, BITS))

    node_keep = np.exp(-step / network.tau)
    pole_keep = (math.exp(-step / comparator.pole_rise), math.exp(-step / comparator.pole_fall))
    half = comparator.hysteresis / 2
    events = []

    for index in range(len(times) - 1):
        now, later = times[index], times[index + 1]
        slope = (source[index + 1] - source[index]) / step
        rate = parts.gain * slope

        # network nodes toward their targets
        target = network.base + parts.gain * (source[index] - parameters.vinlo) + legs
        node_next = follow(node, target, target + rate * step, network.tau, node_keep, step)

        # comparator states toward the input difference
        if parameters.noise_rms > 0:
            noise_next = noise * keep + spread * generator.standard_normal((count, BITS))
        else:
            noise_next = noise
        difference_next = node_next - network.vf - parts.offset + noise_next
        pole = np.where(decision, comparator.pole_fall, comparator.pole_rise)
        retain = np.where(decision, pole_keep[1], pole_keep[0])
        state_next = np.clip(follow(state, difference, difference_next, pole, retain, step),
                             -comparator.clamp_rise, comparator.clamp_fall)

        # decisions, placed inside the step
        rising = ~decision & (state_next >= half)
        falling = decision & (state_next <= -half)
        flipped = rising | falling
        if flipped.any():
            for part, bit in zip(*np.nonzero(flipped)):
                up = bool(rising[part, bit])
                threshold = half if up else -half
                before, after = state[part, bit], state_next[part, bit]
                fraction = (threshold - before) / (after - before) if after != before else 1.0
                moment = now + min(max(fraction, 0.0), 1.0) * step
                decision[part, bit] = up
                if up == bits[part, bit]:
                    pending_time[part, bit] = np.inf
                else:
                    pending_time[part, bit] = moment + (comparator.latency_rise if up else comparator.latency_fall)
                    pending_value[part, bit] = up

        # outputs that change by the end of the step drive their legs
        due = pending_time <= later
        if due.any():
            for part, bit in sorted(zip(*np.nonzero(due)), key=lambda pair: pending_time[pair]):
                value = bool(pending_value[part, bit])
                events.append((float(pending_time[part, bit]), int(part), int(bit), value))
                bits[part, bit] = value
                legs[part] += parts.weight[part, :, bit] * (1.0 if value else -1.0)
                pending_time[part, bit] = np.inf

        node, difference, state, noise = node_next, difference_next, state_next, noise_next

    edges = [[] for _ in range(count)]
    for moment, part, bit, value in sorted(events):
        edges[part].append((moment, bit, value))
    return FrontEnd(initial, edges, float(times[-1]))


@dataclasses.dataclass
class Result:
    """One part on one run after the cleanup at one trim code, in the terms the trim search reads."""

    trim: int
    false_ns: float
    missing: list
    shown: list
    false_codes: list
    halted: bool = False

    @property
    def clean(self):
        return self.false_ns <= FALSE_LIMIT_NS and not self.missing

    @property
    def worst_false_ns(self):
        return self.false_ns


def gray_edges(initial, events):
    """Gray bit toggles from raw bit edges: G_k = B_k xor B_k+1, with bit 5 against a low."""
    bits = [bool(value) for value in initial]
    gray = [bits[bit] ^ (bits[bit + 1] if bit + 1 < BITS else False) for bit in range(BITS)]
    toggles = [[] for _ in range(BITS)]
    for moment, bit, value in events:
        if bits[bit] == value:
            continue
        bits[bit] = value
        for affected in (bit, bit - 1):
            if affected >= 0:
                if toggles[affected] and toggles[affected][-1] == moment:
                    toggles[affected].pop()
                else:
                    toggles[affected].append(moment)
    return gray, toggles


def inertial(initial, toggles, delay):
    """Toggles of a delayed copy that takes the input's value once it has held for delay."""
    value, copy, out = initial, initial, []
    for index, moment in enumerate(toggles):
        value = not value
        following = toggles[index + 1] if index + 1 < len(toggles) else math.inf
        if following - moment >= delay and value != copy:
            out.append(moment + delay)
            copy = value
    return out


def code_of(gray_bits):
    code, running = 0, False
    for bit in range(BITS - 1, -1, -1):
        running ^= gray_bits[bit]
        code |= int(running) << bit
    return code


def cleanup(initial, events, delay, parameters, end):
    """The output code D as intervals, from raw bit edges.

    The common hold is asserted while any Gray bit differs from its delayed copy and for the quiet
    time after they all agree, where the hold was last released at least the rest time before it
    rose. An agreement that lasts the arm time starts the quiet time for the rest of the hold, so a
    bit that decides later holds the latches until it agrees but does not start it again. Where bit
    0 alone differed last, the last stage has answered the final upper bits, and the hold falls once
    the agreement has lasted the arm time.
    A bit that turns back while its delayed copy differs from the latch opens the latches at once,
    then the hold is asserted again. Held longer than the release limit, the hold lets go until
    every bit agrees. The latches follow the delayed bits while the hold is low.
    """
    quiet, limit, output = parameters.cleanup.quiet, parameters.cleanup.release_limit, parameters.cleanup.output
    arm, rest = parameters.cleanup.arm, parameters.cleanup.rest
    gray, toggles = gray_edges(initial, events)
    delayed = [inertial(gray[bit], toggles[bit], delay) for bit in range(BITS)]
    timeline = sorted([(moment, 0, bit) for bit in range(BITS) for moment in toggles[bit]]
                      + [(moment, 1, bit) for bit in range(BITS) for moment in delayed[bit]])

    now_gray, now_delayed, latch = list(gray), list(gray), list(gray)
    differ = 0
    hold, timeout, started, quiet_done, armed, lone = False, False, False, False, False, False
    quiet_end, start_at, limit_at, released_at = math.inf, math.inf, math.inf, -math.inf
    shown = [(0.0, code_of(latch))]
    position = 0

    def follow(moment):
        if latch != now_delayed:
            latch[:] = now_delayed
            shown.append((moment + output, code_of(latch)))

    def release(moment):
        nonlocal hold, started, quiet_done, quiet_end, start_at, limit_at, released_at
        hold, started, quiet_done = False, False, False
        quiet_end, start_at, limit_at, released_at = math.inf, math.inf, math.inf, moment
        follow(moment)

    def assert_hold(moment):
        nonlocal hold, limit_at, armed
        if not hold:
            hold, limit_at, armed = True, moment + limit, moment - released_at >= rest

    while True:
        edge = timeline[position][0] if position < len(timeline) else math.inf
        moment = min(edge, quiet_end, start_at, limit_at)
        if moment == math.inf or moment > end:
            break

        # quiet time, its start and the release limit
        if moment == start_at:
            started, start_at = True, math.inf
            if lone and not differ:
                release(moment)
            continue
        if moment == quiet_end:
            quiet_done, quiet_end = True, math.inf
            if not differ:
                release(moment)
            continue
        if moment == limit_at:
            release(moment)
            timeout = True
            continue

        # a gray bit or its delayed copy
        _, kind, bit = timeline[position]
        position += 1
        before = now_gray[bit] != now_delayed[bit]
        if kind == 0:
            now_gray[bit] = not now_gray[bit]
        else:
            now_delayed[bit] = not now_delayed[bit]
        after = now_gray[bit] != now_delayed[bit]
        differ += int(after) - int(before)
        upper = any(now_gray[other] != now_delayed[other] for other in range(1, BITS))
        lone = not upper and (now_gray[0] != now_delayed[0] or lone)
        if timeout:
            follow(moment)
            timeout = differ > 0
            continue
        if after and not before:
            if hold and kind == 0 and now_delayed[bit] != latch[bit]:
                release(moment)
            assert_hold(moment)
            if not started:
                quiet_end, start_at = math.inf, math.inf
        elif before and not differ and hold:
            if quiet_done or not armed or (started and lone):
                release(moment)
            elif not started:
                quiet_end, start_at = moment + quiet, moment + arm

    return intervals(shown, end)


def intervals(changes, end):
    """Intervals from (time, code) changes in time order."""
    out = []
    for (start, code), (stop, _) in zip(changes, changes[1:] + [(end, None)]):
        stop = min(stop, end)
        if stop > start:
            out.append(Interval(start, stop, code))
    return codes.merge(out)


def triangle_points(parameters):
    """The trimmed bench's 200 kHz triangle period and its turning points."""
    return converter.triangle_points(parameters)


def judge(front, part, trim, parameters, turns, rising=True):
    """False and missing codes of one part at one trim code, on D as a part in test shows them."""
    delay = parameters.cleanup.delay[trim]
    shown = cleanup(front.initial[part], front.of_part(part), delay, parameters, front.end)
    result = timing.track(shown, turns, rising, SETTLE, front.end)
    return Result(trim, timing.longest(result.false_codes) * 1e9, result.missing, shown, result.false_codes)


def interbit_delays(front, part, after=SETTLE, window=PAIR_WINDOW):
    """(delay, upper bit, time) for each edge of bit k with an edge of bit k-1 within window, as the
    transistor benches measure them."""
    crossings = [[moment for moment, bit, _ in front.of_part(part) if bit == index and moment > after]
                 for index in range(BITS - 1, -1, -1)]
    return timing.paired_delays(crossings, window)


def search_trim(front, part, parameters, turns, codes_tried=range(TRIM_CODES)):
    """The trim procedure on one part: the first clean code and the kept code (first clean plus one)."""
    outcome = search(lambda code, cancel: judge(front, part, code, parameters, turns),
                     codes=codes_tried, report=lambda line: None)
    return outcome.first_clean, outcome.kept


@dataclasses.dataclass
class Yield:
    first_clean: list  # each part's first clean code at the trim condition, None where none is clean
    kept: list
    every_code: list  # each part shows every code at the corner
    worst_false_ns: list  # each part's longest false code at the corner
    nominal: tuple  # first clean and kept code of the part without mismatch or noise at the trim condition


def trim_yield(trimming, corner, count, seed, report=print):
    """Trim count parts at the trim condition, then hold each part's code at the corner."""
    parts_trimming, parts_corner = population(trimming, count, seed), population(corner, count, seed)
    points, turns = triangle_points(trimming)
    report("the part without mismatch or noise at the trim condition, as the transistors run")
    silent = dataclasses.replace(trimming, noise_rms=0.0)
    front = run_front_end(silent, nominal(silent), points, seed=seed)
    nominal_codes = search_trim(front, 0, silent, turns)
    report(f"{count} parts at the trim condition")
    front = run_front_end(trimming, parts_trimming, points, seed=seed)
    found = [search_trim(front, part, trimming, turns) for part in range(count)]
    report(f"{count} parts at the corner")
    points, turns = triangle_points(corner)
    front = run_front_end(corner, parts_corner, points, seed=seed + 1)
    every, worst = [], []
    for part, (_, kept) in enumerate(found):
        if kept is None:
            every.append(False)
            worst.append(math.inf)
            continue
        result = judge(front, part, kept, corner, turns)
        every.append(not result.missing)
        worst.append(result.worst_false_ns)
    return Yield([first for first, _ in found], [kept for _, kept in found], every, worst, nominal_codes)


def ramp_points(parameters, seconds_per_lsb):
    """A rising full-range ramp after the settling time, from below transition 1 to above 63."""
    low, high = parameters.vinlo - 2 * parameters.lsb, parameters.vinhi + 2 * parameters.lsb
    duration = (high - low) / parameters.lsb * seconds_per_lsb
    return [(0.0, low), (SETTLE, low), (SETTLE + duration, high), (SETTLE + duration + 200e-9, high)]


def ramp_linearity(parameters, parts, trims, seconds_per_lsb, step, seed):
    """Code-density DNL and endpoint INL of every part's output D on a slow ramp at its trim code."""
    points = ramp_points(parameters, seconds_per_lsb)
    front = run_front_end(parameters, parts, points, step=step, seed=seed)
    slope = (points[2][1] - points[1][1]) / (points[2][0] - points[1][0])
    results = []
    for part, trim in enumerate(trims):
        shown = cleanup(front.initial[part], front.of_part(part), parameters.cleanup.delay[trim], parameters, front.end)
        results.append(linearity.ramp_linearity(shown, points[1][0], points[2][0], points[1][1], slope))
    return results


# Steps of the comparator bench in LSB from the trip centre: (before, after) by decision
BENCH_STEPS = {
    "lsb_rise": (-1.0, 1.0), "quarter_rise": (-1.0, 0.25), "overload_rise": (-16.0, 1.0),
    "lsb_fall": (1.0, -1.0), "quarter_fall": (1.0, -0.25), "overload_fall": (16.0, -1.0),
}
FIT_STEP = 10e-12
FIT_WINDOW = 60e-9


def bench_delays(gain, tau, hysteresis, pole, clamp, step_lsb, lsb, rising):
    """Decision delay without latency of candidate comparators (arrays pole, clamp) behind one network
    node on a source step with a 1 ns edge, timed from the middle of the edge. NaN where never decided."""
    before, after = step_lsb
    times = np.arange(0.0, FIT_WINDOW, FIT_STEP)
    source = np.interp(times, [0.0, EDGE], [before * lsb, after * lsb])
    node = np.empty_like(times)
    node[0] = gain * source[0]
    retain = math.exp(-FIT_STEP / tau)
    for index in range(len(times) - 1):
        node[index + 1] = follow(node[index], gain * source[index], gain * source[index + 1], tau, retain, FIT_STEP)

    sign = 1.0 if rising else -1.0
    limit = clamp
    state = np.maximum(sign * node[0] * np.ones_like(pole), -limit)
    keep = np.exp(-FIT_STEP / pole)
    decided = np.full(pole.shape, np.nan)
    for index in range(len(times) - 1):
        state_next = np.maximum(follow(state, sign * node[index], sign * node[index + 1], pole, keep, FIT_STEP), -limit)
        crossed = np.isnan(decided) & (state_next >= hysteresis / 2)
        if crossed.any():
            fraction = (hysteresis / 2 - state[crossed]) / (state_next[crossed] - state[crossed])
            decided[crossed] = times[index] + fraction * FIT_STEP - EDGE / 2
        state = state_next
    return decided


def fit_dynamics(gain, tau, hysteresis, lsb, measured, rising):
    """Pole, clamp and latency of one edge direction that reproduce the bench's three delays.

    A grid over pole and clamp, refined twice around its best point; the latency is the mean
    residual, never negative. The clamp stays above the hysteresis, or the state could never
    reach the opposite trip.
    """
    names = [name for name in BENCH_STEPS if name.endswith("rise" if rising else "fall")]
    target = np.array([measured[name] for name in names])
    poles, clamps = np.geomspace(0.2e-9, 40e-9, 24), np.geomspace(hysteresis, 0.2, 24)
    for _ in range(3):
        pole, clamp = (grid.ravel() for grid in np.meshgrid(poles, clamps))
        modelled = np.array([bench_delays(gain, tau, hysteresis, pole, clamp, BENCH_STEPS[name], lsb, rising)
                             for name in names])
        latency = np.maximum(np.nanmean(target[:, None] - modelled, axis=0), 0.0)
        error = np.sqrt(np.mean((modelled + latency - target[:, None]) ** 2, axis=0))
        error[np.isnan(error)] = np.inf
        best = int(np.argmin(error))
        poles = np.geomspace(pole[best] / 1.6, pole[best] * 1.6, 12)
        clamps = np.maximum(np.geomspace(clamp[best] / 1.6, clamp[best] * 1.6, 12), hysteresis)
    return float(pole[best]), float(clamp[best]), float(latency[best]), float(error[best])


def from_measured(measured, noise=None):
    """Model parameters from the block runs at one condition (model/fit.py) and the noise estimate."""
    try:
        return _from_measured(measured, noise)
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"the block runs lack or garble {error}") from None


def _from_measured(measured, noise):
    network = measured["network"]
    net = Network(np.array(network["gain"], float), np.array(network["weight"], float),
                  np.array(network["base"], float), np.array(network["vf"], float), np.array(network["tau"], float))
    comparator = measured["comparator"]
    lsb = measured["lsb"]
    hysteresis = comparator["hysteresis"]
    fitted = {}
    for rising in (True, False):
        fitted[rising] = fit_dynamics(net.gain[0], net.tau[0], hysteresis, lsb, comparator["delays"], rising)
    comp = Comparator(comparator["offset"], hysteresis, fitted[True][0], fitted[False][0], fitted[True][1],
                      fitted[False][1], fitted[True][2], fitted[False][2])
    delay = measured["delay"]
    hold = measured["hold"]
    cleanup_part = Cleanup((np.array(delay["rise"], float) + np.array(delay["fall"], float)) / 2,
                           hold["quiet"], hold["release_limit"], hold["arm"], hold["rest"])
    mismatch = Mismatch(comparator["offset_sigma"], np.array(measured["weight_sigma_each"], float))
    condition = measured["condition"]
    vinlo = measured.get("vinlo", 0.1)
    parameters = Parameters(condition, vinlo, vinlo + CODES * lsb, net, comp, cleanup_part, mismatch)
    if noise is not None:
        parameters.noise_rms, parameters.noise_bandwidth = noise["input_rms"], noise["bandwidth"]
    fit_error = max(fitted[True][3], fitted[False][3])
    return parameters, fit_error


def to_record(parameters, fit_error=None):
    """The parameters as plain numbers."""
    comparator, cleanup_part = parameters.comparator, parameters.cleanup
    return {
        "condition": parameters.condition, "vinlo": parameters.vinlo, "vinhi": parameters.vinhi,
        "network": {name: np.asarray(getattr(parameters.network, name)).tolist() for name in ("gain", "weight", "base", "vf", "tau")},
        "comparator": dataclasses.asdict(comparator),
        "cleanup": {"delay": cleanup_part.delay.tolist(), "quiet": cleanup_part.quiet,
                    "release_limit": cleanup_part.release_limit, "arm": cleanup_part.arm, "rest": cleanup_part.rest,
                    "output": cleanup_part.output},
        "mismatch": {"offset_sigma": parameters.mismatch.offset_sigma,
                     "weight_sigma": np.asarray(parameters.mismatch.weight_sigma).tolist()},
        "noise_rms": parameters.noise_rms, "noise_bandwidth": parameters.noise_bandwidth,
        "fit_error": fit_error,
    }


def from_record(record):
    network = Network(*(np.array(record["network"][name], float) for name in ("gain", "weight", "base", "vf", "tau")))
    cleanup_part = record["cleanup"]
    return Parameters(record["condition"], record["vinlo"], record["vinhi"], network, Comparator(**record["comparator"]),
                      Cleanup(np.array(cleanup_part["delay"], float), cleanup_part["quiet"], cleanup_part["release_limit"],
                              cleanup_part["arm"], cleanup_part["rest"], cleanup_part["output"]),
                      Mismatch(record["mismatch"]["offset_sigma"], np.array(record["mismatch"]["weight_sigma"], float)),
                      record["noise_rms"], record["noise_bandwidth"])

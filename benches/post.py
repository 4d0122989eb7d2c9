"""ROTAC bench post-processing"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rotac import codes, linearity, timing  # noqa: E402
from rotac.waves import MeasureError, figure, read_wrdata  # noqa: E402

DIGITS = [f"v(d{bit})" for bit in range(5, -1, -1)]
RAW = [f"v(b{bit})" for bit in range(5, -1, -1)]
BELOW, ABOVE = 0.020, 0.014  # the hysteresis sweep's reach below and above a nominal transition
HYSTERESIS_CODES = {5: 32, 0: 33, 1: 34, 2: 36, 3: 40, 4: 48}  # the transition each bit's comparator decides
SLICE_CODE = 32  # the transition that the slice bench sweeps, decided by bit 5


def parameters():
    return {name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in ("vdd", "vinlo", "vinhi")}


def lsb_volts(params):
    return (params["vinhi"] - params["vinlo"]) / codes.CODES


def plateaus(time, source, tolerance=1e-4):
    """End times and levels of the flat parts of a source, sampled 5 ns before each change and at the end."""
    moving = np.abs(np.diff(source)) > tolerance
    starts = time[1:][moving & ~np.concatenate([[False], moving[:-1]])]
    ends = [*[moment - 5e-9 for moment in starts], time[-1]]
    return [(moment, float(np.interp(moment, time, source))) for moment in ends]


def staircase(folder, params):
    time, columns = read_wrdata(folder / "staircase.txt", ["v(vsource)", *DIGITS])
    shown = codes.intervals(time, [columns[name] for name in DIGITS], params["vdd"])
    errors = []
    for moment, volts in plateaus(time, columns["v(vsource)"]):
        ideal = int(codes.ideal_code(volts, params["vinlo"], params["vinhi"]))
        read = codes.code_at(shown, moment)
        print(f"{volts:.5f} V: code {read}, ideal {ideal}", flush=True)
        errors.append(read - ideal)
    if len(errors) != 16:
        raise MeasureError(f"the staircase has {len(errors)} plateaus, not 16")
    figure("code_errors", sum(error != 0 for error in errors))
    figure("max_code_error", max(abs(error) for error in errors))


def ramp(folder, params):
    time, columns = read_wrdata(folder / "ramp.txt", ["v(vsource)", *RAW])
    source = columns["v(vsource)"]
    rising = np.nonzero(np.diff(source) > 0)[0]
    if rising.size == 0:
        raise MeasureError("the ramp's source never rises")
    start, stop = time[rising[0]], time[rising[-1] + 1]
    slope = (source[rising[-1] + 1] - source[rising[0]]) / (stop - start)
    shown = codes.intervals(time, [columns[name] for name in RAW], params["vdd"])
    result = linearity.ramp_linearity(shown, start, time[-1], source[rising[0]], slope)
    worst = int(np.argmax(np.abs(result.widths_lsb - 1))) + 1
    print(f"widest error at code {worst}: {result.widths_lsb[worst - 1]:.3f} LSB; missing {result.missing}", flush=True)
    figure("missing_codes", len(result.missing))
    figure("dnl_lsb", result.dnl_lsb)
    figure("inl_lsb", result.inl_lsb)

    # end transitions in ideal LSB, as read on the ramp (latency included)
    lsb = lsb_volts(params)
    figure("first_transition_lsb", (result.transitions[0] - params["vinlo"]) / lsb)
    figure("last_transition_lsb", (result.transitions[-1] - params["vinlo"]) / lsb)


def hysteresis(folder, params):
    bits = [f"v(b{bit})" for bit in range(5, -1, -1)]
    tails = [f"v(xcompare{bit}.tail)" for bit in range(6)]
    time, columns = read_wrdata(folder / "hysteresis.txt", ["v(vsource)", *bits, *tails])
    source = columns["v(vsource)"]
    lsb = lsb_volts(params)
    shown = codes.intervals(time, [columns[name] for name in bits], params["vdd"])
    headrooms = []
    for bit, code in HYSTERESIS_CODES.items():
        settled, slow, moments = sweep_trips(time, source, shown, params["vinlo"] + lsb * code, code)
        headrooms += [params["vdd"] - float(np.interp(moment, time, columns[tails[bit]])) for moment in moments]
        print(f"bit {bit} at code {code}: trips up {settled[True]:.5f} V, down {settled[False]:.5f} V at zero rate; "
              f"{(slow[True] - slow[False]) * 1e3:.2f} mV at the slower sweep", flush=True)
        figure("hysteresis_mv", (settled[True] - settled[False]) * 1e3)
        figure(f"hysteresis_bit{bit}_mv", (settled[True] - settled[False]) * 1e3)
    figure("tail_headroom_mv", min(headrooms) * 1e3)


def slice_hysteresis(folder, params):
    time, columns = read_wrdata(folder / "slice.txt", ["v(vsource)", "v(b)"])
    centre = params["vinlo"] + lsb_volts(params) * SLICE_CODE
    shown = codes.intervals(time, [columns["v(b)"]], params["vdd"])
    settled, slow, _ = sweep_trips(time, columns["v(vsource)"], shown, centre, 1)
    print(f"code {SLICE_CODE} at {centre:.5f} V: trips up {settled[True]:.5f} V, down {settled[False]:.5f} V at zero rate", flush=True)
    figure("hysteresis_mv", (settled[True] - settled[False]) * 1e3)
    figure("trip_up_mv", (settled[True] - centre) * 1e3)
    figure("trip_down_mv", (settled[False] - centre) * 1e3)
    figure("slow_hysteresis_mv", (slow[True] - slow[False]) * 1e3)


def sweep_trips(time, source, shown, centre, code):
    """Trips up and down across one transition, from the sweeps that span its window at two rates.

    Returns the trips taken back to zero rate and those of the slower sweep, each by direction
    (True is up), and the moments of every trip. code is the first code above the transition.
    """
    sweeps = [part for part in monotonic_runs(source) if abs(np.min(source[part]) - (centre - BELOW)) < 1e-4
              and abs(np.max(source[part]) - (centre + ABOVE)) < 1e-4]
    trips, moments = {True: [], False: []}, []
    for part in sweeps:
        rising = bool(source[part][-1] > source[part][0])
        rate = abs(source[part][-1] - source[part][0]) / (time[part][-1] - time[part][0])
        moment = code_crossing(shown, time[part][0], time[part][-1], code, rising)
        trips[rising].append((rate, float(np.interp(moment, time, source))))
        moments.append(moment)
    if any(len(trips[rising]) != 2 for rising in trips):
        raise MeasureError(f"the transition to code {code} needs two sweeps each way, has {len(trips[True])} up and {len(trips[False])} down")
    settled = {rising: zero_rate(*sorted(trips[rising])) for rising in trips}
    slow = {rising: min(trips[rising])[1] for rising in trips}
    return settled, slow, moments


def code_crossing(shown, start, end, code, rising):
    """When the code first reaches code (rising) or first falls below it (falling) between start and end.

    The false codes that a carry passes through are taken out first, so the time is that of the
    settled code; its constant lag goes with the zero-rate extrapolation.
    """
    window = [codes.Interval(max(i.start, start), min(i.end, end), i.code) for i in shown if i.end > start and i.start < end]
    inside = timing.remove_false(window, rising)[0]
    if not inside or (inside[0].code >= code) == rising:
        raise MeasureError(f"the sweep {'up' if rising else 'down'} near code {code} starts past its transition")
    for interval in inside[1:]:
        if (interval.code >= code) == rising:
            return interval.start
    raise MeasureError(f"the code never crosses transition {code} on a sweep {'up' if rising else 'down'}")


def zero_rate(first, second):
    """The trip point taken back to zero sweep rate along the line through two (rate, trip) pairs."""
    (rate_a, trip_a), (rate_b, trip_b) = first, second
    if not rate_b > rate_a > 0:
        raise MeasureError("the sweeps need two different rates")
    return trip_a - rate_a * (trip_b - trip_a) / (rate_b - rate_a)


def monotonic_runs(values):
    """Index ranges over which values keep rising or keep falling, each sharing its end with the next."""
    direction = np.sign(np.diff(values))
    turns = [0, *(np.nonzero(direction[1:] != direction[:-1])[0] + 1), len(values) - 1]
    return [slice(start, stop + 1) for start, stop in zip(turns[:-1], turns[1:])]


RAW_TOP = [f"v(xdut.b{bit})" for bit in range(5, -1, -1)]
HELD = 0.9e-6  # the power-down whose current is read must last this long, since leakage takes hundreds of ns to settle
SETTLED = 50e-9  # the last code after a release must last this long before the next power-down or the end


def power_windows(time, pd, vdd):
    """(rise, fall) times of every power-down, and the time where each release's window ends."""
    times, states, first = codes.edges(time, pd, vdd / 2)
    if first:
        raise MeasureError("PD is high at the start; the run must begin active")
    rises, falls = times[states], times[~states]
    if rises.size == 0 or rises.size != falls.size or np.any(falls <= rises):
        raise MeasureError(f"PD rises {rises.size} and falls {falls.size} times, not once each per power-down")
    ends = [*rises[1:], time[-1]]
    return list(zip(rises, falls)), ends


def wake_up(shown, release, end, ideal):
    """Codes shown from a release to end: (time to the first valid code, settled code, off-path intervals, all shown).

    The path is the power-down code 000000 while it lasts from the release, then the code the
    converter settles on; every other code shown after the release is off the path.
    """
    after = [codes.Interval(max(i.start, release), min(i.end, end), i.code) for i in shown if i.end > release and i.start < end]
    if not after:
        raise MeasureError(f"no code is shown after the release at {release * 1e9:.1f} ns")
    settled = after[-1]
    if settled.duration < SETTLED:
        raise MeasureError(f"the code after the release at {release * 1e9:.1f} ns holds only {settled.duration * 1e9:.1f} ns at the end")
    if abs(settled.code - ideal) > 1:
        raise MeasureError(f"the code after the release at {release * 1e9:.1f} ns is {settled.code}, more than one code from {ideal}")
    first = next(interval for interval in after if interval.code == settled.code)
    off = [interval for position, interval in enumerate(after)
           if interval.code != settled.code and not (position == 0 and interval.code == 0)]
    return first.start - release, settled.code, off, after


def last_edge(time, signals, vdd, start, end):
    """Time of the last edge of any of the signals between start and end, or start where none moves."""
    moments = [start]
    for values in signals:
        times = codes.edges(time, values, vdd / 2)[0]
        moments += list(times[(times > start) & (times < end)])
    return max(moments)


def power_down(folder, params):
    names = ["v(pd)", "v(vsource)", "idd", "iref", "ibias", *DIGITS, *RAW_TOP, "v(xdut.clear)"]
    time, columns = read_wrdata(folder / "pd.txt", names)
    vdd = params["vdd"]
    windows, ends = power_windows(time, columns["v(pd)"], vdd)

    # currents at the end of the longest power-down
    rise, fall = max(windows, key=lambda window: window[1] - window[0])
    if fall - rise < HELD:
        raise MeasureError(f"the longest power-down lasts {(fall - rise) * 1e9:.0f} ns, less than {HELD * 1e9:.0f}")
    last = (time > fall - 50e-9) & (time < fall - 5e-9)
    for name in ("idd", "iref", "ibias"):
        figure(f"{name}_ua", float(np.mean(columns[name][last])) * 1e6)
    earlier = (time > fall - 50e-9 - HELD / 2) & (time < fall - 5e-9 - HELD / 2)
    figure("idd_change_ua", float(np.mean(columns["idd"][last]) - np.mean(columns["idd"][earlier])) * 1e6)

    # codes while powered down
    shown = codes.intervals(time, [columns[name] for name in DIGITS], vdd)
    held = [interval.code for interval in shown for rise, fall in windows if interval.end > rise + 10e-9 and interval.start < fall]
    figure("pd_code", max(held))

    # every code after each release
    wakes, errors, margins, longest_off, count_off = [], [], [], 0.0, 0
    for (rise, fall), end in zip(windows, ends):
        ideal = int(codes.ideal_code(float(np.interp(end, time, columns["v(vsource)"])), params["vinlo"], params["vinhi"]))
        took, settled, off, after = wake_up(shown, fall, end, ideal)
        listing = ", ".join(f"{interval.code} for {interval.duration * 1e9:.2f} ns{' (off the path)' if interval in off else ''}"
                            for interval in after)
        print(f"release at {fall * 1e9:.1f} ns, input at code {ideal}: {listing}", flush=True)
        settle = last_edge(time, [columns[name] for name in RAW_TOP], vdd, fall, end) - fall
        clear = codes.edges(time, columns["v(xdut.clear)"], vdd / 2)[0]
        clear = clear[(clear > fall) & (clear < end)]
        if clear.size != 1:
            raise MeasureError(f"clear falls {clear.size} times after the release at {fall * 1e9:.1f} ns, not once")
        print(f"release at {fall * 1e9:.1f} ns: first valid code after {took * 1e9:.2f} ns, comparators settled after "
              f"{settle * 1e9:.2f} ns, clear fell after {(clear[0] - fall) * 1e9:.2f} ns", flush=True)
        wakes.append(took)
        errors.append(settled - ideal)
        margins.append(clear[0] - fall - settle)
        longest_off = max([longest_off, *(interval.duration for interval in off)])
        count_off += len(off)
    figure("wake_code_error", max(errors, key=abs))
    figure("wake_ns", max(wakes) * 1e9)
    figure("clear_margin_ns", min(margins) * 1e9)
    figure("off_path_codes", count_off)
    figure("off_path_ns", longest_off * 1e9)


def fast(folder, params):
    time, columns = read_wrdata(folder / "fast.txt", ["v(vsource)", *DIGITS])
    source = columns["v(vsource)"]
    peak = float(time[int(np.argmax(source))])
    shown = codes.intervals(time, [columns[name] for name in DIGITS], params["vdd"])
    settle = float(time[np.nonzero(np.diff(source) > 0)[0][0]])
    result = timing.track(shown, [peak], True, settle, time[-1])
    print(f"missing {result.missing}", flush=True)
    figure("codes_missing", len(result.missing))
    figure("false_code_ns", timing.longest(result.false_codes) * 1e9)


def time_constant(time, values, event, settle=150e-9):
    """Time from event until a node has made 63 % of its settled change."""
    before = float(np.interp(event - 1e-9, time, values))
    after = float(np.interp(event + settle, time, values))
    if abs(after - before) < 1e-4:
        raise MeasureError("the node does not move after the event")
    target = before + (after - before) * (1 - np.exp(-1))
    later = time >= event
    crossings = codes.edges(time[later], values[later], target)[0]
    if crossings.size == 0:
        raise MeasureError("the node never reaches 63 % of its change")
    return float(crossings[0]) - event


# carries of the network bench: the code, the time of its upper bit's edge, that bit, and whether it rises
CARRIES = [(16, 500e-9, 4, True), (16, 700e-9, 4, False), (32, 900e-9, 5, True), (32, 1100e-9, 5, False),
           (48, 1300e-9, 4, True), (48, 1500e-9, 4, False)]
CARRY_WINDOW = 145e-9  # the input moves to the next carry's level 150 ns after each carry


def overshoot(time, values, start, end):
    """How far a node passes its settled value (its value at end) after its largest excursion from it after start, in volts."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"the run holds too few points after {start:g} s")
    part, final = values[inside], values[inside][-1]
    worst = int(np.argmax(np.abs(part - final)))
    side = np.sign(part[worst] - final)
    return max(0.0, float(np.max(-side * (part[worst:] - final))))


def excursion(time, values, event, window=CARRY_WINDOW):
    """Largest distance of a node from its value just before event, in volts."""
    before = float(np.interp(event - 1e-9, time, values))
    inside = (time >= event) & (time <= event + window)
    if not np.any(inside):
        raise MeasureError(f"the run holds no point after {event:g} s")
    return float(np.max(np.abs(values[inside] - before)))


def network(folder, params):
    nodes = [f"v(vp{bit})" for bit in range(6)]
    thresholds = [f"v(vf{bit})" for bit in range(6)]
    time, columns = read_wrdata(folder / "network.txt", ["v(b5)", "v(b4)", "v(b3)", "v(vsource)", *nodes, *thresholds])
    switched = codes.edges(time, columns["v(b5)"], params["vdd"] / 2)[0]
    source = columns["v(vsource)"]
    early = time < 400e-9
    stepped = codes.edges(time[early], source[early], 0.5 * (source[0] + np.interp(350e-9, time, source)))[0]
    if switched.size == 0 or switched[0] > 110e-9 or stepped.size != 1 or not 300e-9 <= stepped[0] <= 302e-9:
        raise MeasureError("the bench needs bit 5 switched alone near 100 ns and the input stepped at 300 ns")
    taus = [time_constant(time, columns[node], switched[0], settle=90e-9) for node in nodes[:5]]
    taus.append(time_constant(time, columns[nodes[5]], stepped[0], settle=140e-9))
    for bit, tau in enumerate(taus):
        figure(f"tau_vp{bit}_ns", tau * 1e9)
    mean = float(np.mean(taus))
    figure("tau_max_ns", max(taus) * 1e9)
    figure("tau_spread_pct", max(abs(tau - mean) for tau in taus) / mean * 100)

    # settle after the carries
    worst_overshoot, worst_vf = 0.0, 0.0
    for carry, moment, upper, rising in CARRIES:
        edges, states, _ = codes.edges(time, columns[f"v(b{upper})"], params["vdd"] / 2)
        near = np.abs(edges - moment) < 3e-9
        if np.count_nonzero(near) != 1 or bool(states[near][0]) != rising:
            raise MeasureError(f"bit {upper} does not {'rise' if rising else 'fall'} once near {moment * 1e9:.0f} ns")
        event = float(edges[near][0])
        # the approach is judged from the last leg edge, bit 3 being among the lower bits of every carry
        lower = codes.edges(time, columns["v(b3)"], params["vdd"] / 2)[0]
        last = lower[(lower > event) & (lower < event + 10e-9)]
        if last.size != 1:
            raise MeasureError(f"the bits below bit {upper} do not switch once within 10 ns of the carry at {moment * 1e9:.0f} ns")
        # a comparator sees its node against its own threshold
        passes = [overshoot(time, columns[f"v(vp{bit})"] - columns[f"v(vf{bit})"], float(last[0]), event + CARRY_WINDOW)
                  for bit in range(upper)]
        sag = max(excursion(time, columns[f"v(vf{bit})"], event) for bit in range(6))
        print(f"carry {carry} {'rising' if rising else 'falling'}: "
              f"overshoot {max(passes) * 1e3:.2f} mV (network {int(np.argmax(passes))}), VF {sag * 1e3:.2f} mV", flush=True)
        worst_overshoot, worst_vf = max(worst_overshoot, max(passes)), max(worst_vf, sag)
    figure("overshoot_mv", worst_overshoot * 1e3)
    figure("vf_excursion_mv", worst_vf * 1e3)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    {"staircase": staircase, "ramp": ramp, "hysteresis": hysteresis, "slice": slice_hysteresis, "pd": power_down,
     "fast": fast, "network": network}[sys.argv[1]](folder, parameters())


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"post: {error}", file=sys.stderr)
        sys.exit(1)

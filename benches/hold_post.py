"""ROTAC hold bench post-processing"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rotac.codes import edges  # noqa: E402
from rotac.waves import MeasureError, figure, read_wrdata  # noqa: E402

NS = 1e-9
GRAY = [f"v(g{bit})" for bit in range(6)]
DELAYED = [f"v(gd{bit})" for bit in range(6)]

# windows of the bench's events, in seconds
LONE_LSB = (95 * NS, 145 * NS, 0)  # a lone edge of G0, released once the agreement has lasted the arm time
LONE_UPPER = (195 * NS, 245 * NS, 1)  # a lone edge of G1, released after the quiet time
LONE = [LONE_LSB, LONE_UPPER]
STEP = (295 * NS, 355 * NS)
TRIANGLE = (395 * NS, 535 * NS)
POWER_DOWN = (555 * NS, 605 * NS)
WAKE = (595 * NS, 875 * NS)
STUCK = (875 * NS, 1000 * NS)
RAMP = (1005 * NS, 2000 * NS)


def crossings(time, values, vdd, start, end):
    """Edge times and states of a logic waveform between start and end."""
    times, states, _ = edges(time, values, vdd / 2)
    inside = (times >= start) & (times < end)
    return times[inside], states[inside]


def gray_edges(time, columns, names, vdd, start, end):
    """Every edge of the named bits between start and end, sorted."""
    return np.sort(np.concatenate([crossings(time, columns[name], vdd, start, end)[0] for name in names]))


def lone_edge(time, columns, vdd, start, end, bit):
    """Assertion delay of the hold around a lone edge of one Gray bit, and its release after the copy."""
    gray = crossings(time, columns[f"v(g{bit})"], vdd, start, end)[0]
    copy = crossings(time, columns[f"v(gd{bit})"], vdd, start, end)[0]
    times, states = crossings(time, columns["v(hold)"], vdd, start, end)
    rises, falls = times[states], times[~states]
    if gray.size != 1 or copy.size != 1 or rises.size != 1 or falls.size != 1:
        raise MeasureError(f"the lone edge near {start / NS:.0f} ns shows {gray.size} G{bit}, {copy.size} GD{bit}, "
                           f"{rises.size} hold rises and {falls.size} hold falls, not one each")
    return rises[0] - gray[0], falls[0] - copy[0]


def arm_and_rest(time, columns, vdd, start, end, bit):
    """Around a lone edge: from its copy to started rising, and from the hold's fall to armed rising."""
    copy = crossings(time, columns[f"v(gd{bit})"], vdd, start, end)[0]
    fall = releases(time, columns, vdd, start, end)
    started_times, started_states = crossings(time, columns["v(xdut.started)"], vdd, start, end)
    armed_times, armed_states = crossings(time, columns["v(xdut.armed)"], vdd, start, end)
    if copy.size != 1 or fall.size != 1:
        raise MeasureError(f"the lone edge near {start / NS:.0f} ns needs one GD{bit} edge and one hold fall")
    started = started_times[started_states & (started_times > copy[0])]
    armed = armed_times[armed_states & (armed_times > fall[0])]
    if started.size == 0 or armed.size == 0:
        raise MeasureError(f"after the lone edge near {start / NS:.0f} ns started or armed never rises")
    return started[0] - copy[0], armed[0] - fall[0]


def releases(time, columns, vdd, start, end):
    """Times where the hold falls between start and end."""
    times, states = crossings(time, columns["v(hold)"], vdd, start, end)
    return times[~states]


def unreleased_codes(time, columns, vdd, start, end):
    """Code changes after which the hold does not fall before the next G edge (or end)."""
    changes = gray_edges(time, columns, GRAY, vdd, start, end)
    if changes.size < 2:
        raise MeasureError("the triangle section holds fewer than two G edges")
    bounds = [*changes[1:], end]
    return sum(releases(time, columns, vdd, moment, bound).size == 0 for moment, bound in zip(changes, bounds))


def release_limit(time, columns, vdd, start, end):
    """Time from the first G edge to the hold's first fall, and the longest frozen stretch."""
    changes = gray_edges(time, columns, GRAY, vdd, start, end)
    if changes.size == 0:
        raise MeasureError(f"no G edge between {start / NS:.0f} and {end / NS:.0f} ns")
    times, states = crossings(time, columns["v(hold)"], vdd, changes[0], end)
    rises, falls = times[states], times[~states]
    if falls.size == 0:
        raise MeasureError(f"the hold never falls between {start / NS:.0f} and {end / NS:.0f} ns")
    frozen = [falls[0] - changes[0]] + [float(np.min(falls[falls > rise]) - rise) for rise in rises if np.any(falls > rise)]
    return falls[0] - changes[0], max(frozen)


def measure(folder, vdd):
    names = [*GRAY, *DELAYED, "v(hold)", "v(clear)", "v(pd)", "v(xdut.started)", "v(xdut.armed)", "idd"]
    time, columns = read_wrdata(folder / "hold.txt", names)

    # lone edges
    lone = [lone_edge(time, columns, vdd, *window) for window in LONE]
    figure("assert_ns", max(delay for delay, _ in lone) / NS)
    figure("lsb_release_ns", lone[0][1] / NS)
    figure("quiet_ns", lone[1][1] / NS)
    timers = [arm_and_rest(time, columns, vdd, *window) for window in LONE]
    figure("arm_ns", max(arm for arm, _ in timers) / NS)
    figure("rest_ns", max(rest for _, rest in timers) / NS)

    # the step that passes code 31
    first = gray_edges(time, columns, GRAY, vdd, *STEP)
    last = crossings(time, columns["v(gd0)"], vdd, *STEP)[0]
    if first.size == 0 or last.size != 1:
        raise MeasureError("the step section needs G edges and one GD0 edge")
    figure("step_releases", releases(time, columns, vdd, first[0], last[0]).size)
    after = releases(time, columns, vdd, last[0], STEP[1])
    if after.size != 1:
        raise MeasureError(f"the hold falls {after.size} times after the step's last copy, not once")
    figure("step_quiet_ns", (after[0] - last[0]) / NS)

    # triangle codes
    figure("triangle_unreleased", unreleased_codes(time, columns, vdd, *TRIANGLE))

    # power-down
    asserted = crossings(time, columns["v(pd)"], vdd, *POWER_DOWN)
    if asserted[0].size != 2:
        raise MeasureError("PD must rise and fall once in its section")
    inside = (time > asserted[0][0] + 2 * NS) & (time < asserted[0][1])
    figure("pd_hold_mv", float(np.max(columns["v(hold)"][inside])) * 1e3)
    figure("pd_clear_mv", float(np.min(columns["v(clear)"][inside])) * 1e3)

    # wake-up after power-down
    cleared = crossings(time, columns["v(clear)"], vdd, *WAKE)
    if cleared[0].size != 1 or cleared[1][0]:
        raise MeasureError(f"clear must fall once after power-down, and changes {cleared[0].size} times")
    figure("wake_ns", (cleared[0][0] - asserted[0][1]) / NS)

    # a bit that differs past the limit, then the fast ramp
    figure("release_limit_ns", release_limit(time, columns, vdd, *STUCK)[0] / NS)
    figure("ramp_frozen_ns", release_limit(time, columns, vdd, *RAMP)[1] / NS)
    idle = (time > 50 * NS) & (time < 99 * NS)
    figure("idle_ua", float(np.mean(columns["idd"][idle])) * 1e6)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    measure(folder, float(os.environ["SIGNOFF_VDD"]))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"hold_post: {error}", file=sys.stderr)
        sys.exit(1)

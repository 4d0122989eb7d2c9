"""ROTAC datasheet plots"""

import argparse
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import benches.slice_trim as slice_trim  # noqa: E402
from rotac import codes, linearity  # noqa: E402
from rotac.waves import MeasureError, read_wrdata  # noqa: E402

RUNS = ROOT / "build" / "datasheet"
TRIM_CODES = 16
TRIM_CORNERS = (("tt", "tt"), ("ss_hot", "ss"), ("ff_cold", "ff"))  # one corner of each process
TRIM = 4  # the code that the trim search keeps at tt on the extracted slice
SETTLE = 150e-9  # the whole-converter runs hold the input still this long before it moves
SIZE, DPI = (6, 4), 100
RAW = [f"v(b{bit})" for bit in range(5, -1, -1)]
DIGITS = [f"d{bit}" for bit in range(5, -1, -1)]
QUARTER_NAME = re.compile(r"^part_trim(\d+)_(rising|falling)_(\d+\.\d+)$")


def corner_parameters(name="tt"):
    """Supply and input range of a corner of the locked limits."""
    lock = tomllib.loads((ROOT / "signoff" / "rotac.limits.toml").read_text())
    for corner in lock["corner"]:
        if corner["name"] == name:
            return {"vdd": float(corner["vdd"]), **{key: float(value) for key, value in corner["params"].items()}}
    raise MeasureError(f"no corner {name} in signoff/rotac.limits.toml")


def sources_commit():
    """Short hash of the commit the runs are made on, for the captions."""
    try:
        answer = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise MeasureError(f"can't read the commit of the sources: {error}") from None
    return answer.stdout.strip()


def endpoint_inl(transitions):
    """INL of each transition against the line through the first and the last, in LSB of that line."""
    transitions = np.asarray(transitions, float)
    if transitions.size < 3:
        raise MeasureError("endpoint INL needs at least three transitions")
    lsb = (transitions[-1] - transitions[0]) / (transitions.size - 1)
    if not lsb > 0:
        raise MeasureError("the last transition does not lie above the first")
    return (transitions - transitions[0]) / lsb - np.arange(transitions.size)


def ramp_result(path, params):
    """Code density of the ramp bench's file: (linearity, transitions in ideal LSB, endpoint INL)."""
    time, columns = read_wrdata(path, ["v(vsource)", *RAW])
    source = columns["v(vsource)"]
    rising = np.nonzero(np.diff(source) > 0)[0]
    if rising.size == 0:
        raise MeasureError(f"{path}: the ramp's source never rises")
    start, stop = time[rising[0]], time[rising[-1] + 1]
    slope = (source[rising[-1] + 1] - source[rising[0]]) / (stop - start)
    shown = codes.intervals(time, [columns[name] for name in RAW], params["vdd"])
    result = linearity.ramp_linearity(shown, start, time[-1], source[rising[0]], slope)
    ideal_lsb = (params["vinhi"] - params["vinlo"]) / codes.CODES
    return result, (result.transitions - params["vinlo"]) / ideal_lsb, endpoint_inl(result.transitions)


def trim_delays(folder, corner):
    """Rising and falling delay of every trim code, in ns, from the slice_trim bench's curve at a corner."""
    rise, fall = slice_trim.read_curve(Path(folder) / "spec" / "slice_trim" / corner / slice_trim.CURVE)
    return {"rise": np.array(rise), "fall": np.array(fall)}


def source_points(deck):
    """Time and level of the PWL input source of a whole-converter deck."""
    deck = Path(deck)
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such file")
    for line in deck.read_text(errors="replace").splitlines():
        if line.lower().startswith("vsource "):
            match = re.search(r"pwl\(([^)]*)\)", line, re.IGNORECASE)
            if not match:
                break
            try:
                numbers = [float(word) for word in match[1].split()]
            except ValueError:
                raise MeasureError(f"{deck}: the source's PWL holds a word that is not a number") from None
            if len(numbers) < 4 or len(numbers) % 2:
                raise MeasureError(f"{deck}: the source's PWL has {len(numbers)} numbers, not pairs")
            points = np.array(numbers).reshape(-1, 2)
            if np.any(np.diff(points[:, 0]) < 0):
                raise MeasureError(f"{deck}: the source's PWL times go backwards")
            return points
    raise MeasureError(f"{deck}: no PWL source vsource")


def saved_run(folder, name):
    """Time and code intervals of a whole-converter run, from its newest attempt that ran through.

    A run that stopped with a time step too small is repeated at a shorter step under the name
    NAME_stepSTEP. The newest file is taken because a repeat left by an earlier run stays beside
    a later run that needed none.
    """
    candidates = [path for path in [Path(folder) / f"{name}.npz", *Path(folder).glob(f"{name}_step*.npz")] if path.is_file()]
    for path in sorted(candidates, key=lambda path: path.stat().st_mtime_ns, reverse=True):
        saved = np.load(path)
        if str(saved["errors"]) or bool(saved["halted"]):
            continue
        names = [str(word) for word in saved["names"]]
        table = saved["table"]
        if table.ndim != 2 or table.shape[0] < 2 or "time" not in names:
            raise MeasureError(f"{path}: holds no data")
        columns = {word: table[:, index] for index, word in enumerate(names)}
        bits = []
        for bit in DIGITS:
            key = next((key for key in (f"v({bit})", bit) if key in columns), None)
            if key is None:
                raise MeasureError(f"{path}: no vector {bit}")
            bits.append(columns[key])
        return columns["time"], bits, path.with_suffix(".sp")
    raise MeasureError(f"{folder}: no run {name} that ran through")


def quarter_order(names):
    """The triangle's quarters in the order of one period: rising to the top, then falling to the bottom."""
    quarters = []
    for name in names:
        match = QUARTER_NAME.match(name)
        if not match:
            raise MeasureError(f"{name} is not the name of a triangle quarter")
        quarters.append((match[2] == "falling", float(match[3]) * (1 if match[2] == "falling" else -1), name))
    if len(quarters) != 4 or sum(falling for falling, _, _ in quarters) != 2:
        raise MeasureError(f"the triangle needs two rising and two falling quarters, has {len(quarters)}: {', '.join(names)}")
    return [name for _, _, name in sorted(quarters, key=lambda quarter: (quarter[0], -quarter[1]))]


def in_lsb(volts, params):
    return (np.asarray(volts) - params["vinlo"]) / ((params["vinhi"] - params["vinlo"]) / codes.CODES)


def held_codes(shown, shortest=codes.APPEARS_NS * 1e-9):
    """The codes held at least shortest, joined where a shorter one fell between, and the shorter ones."""
    held = codes.merge([interval for interval in shown if interval.duration >= shortest])
    brief = [interval for interval in shown if interval.duration < shortest]
    if not held:
        raise MeasureError(f"no code is held {shortest * 1e9:g} ns")
    joined = [codes.Interval(interval.start, following.start, interval.code) for interval, following in zip(held, held[1:])]
    return joined + [held[-1]], brief


def code_trace(time, bits, params, start, end=None):
    """Times from start and codes held over 1 ns, for a step plot, and the times of the briefer codes."""
    end = float(time[-1]) if end is None else end
    window = [codes.Interval(max(interval.start, start), min(interval.end, end), interval.code)
              for interval in codes.intervals(time, bits, params["vdd"]) if interval.end > start and interval.start < end]
    held, brief = held_codes(window)
    moments = [interval.start - start for interval in held] + [held[-1].end - start]
    values = [interval.code for interval in held] + [held[-1].code]
    longest = max((interval.duration for interval in brief), default=0.0)
    return np.array(moments), np.array(values), np.array([interval.start - start for interval in brief]), longest


def new_figure():
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    return figure, axis


def finish(figure, caption, path):
    lines = textwrap.wrap(f"scripts/plots.py from {caption}", 110)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=7, color="0.3", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.01 + 0.03 * len(lines), 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": "scripts/plots.py"})
    plt.close(figure)
    print(f"wrote {path}", flush=True)


def plot_ramp(folder, output, commit, params):
    path = Path(folder) / "spec" / "ramp" / "tt" / "ramp.txt"
    result, transitions, inl = ramp_result(path, params)
    print(f"ramp: DNL {result.dnl_lsb:.3f} LSB, INL {np.max(np.abs(inl)):.3f} LSB, missing {result.missing or 'none'}", flush=True)
    caption = f"signoff sim ramp --corner tt on the sources of {commit}; schematic comparators (threshold-setting part)"

    # draw the transfer from the transitions
    figure, axis = new_figure()
    levels = np.concatenate([[0.0], transitions, [float(codes.CODES)]])
    axis.step(levels, np.arange(codes.CODES + 1).clip(max=codes.CODES - 1), where="post", color="C0", label="read at B[5:0]")
    ideal = np.arange(codes.CODES + 1)
    axis.step(ideal, ideal.clip(max=codes.CODES - 1), where="post", color="0.6", linewidth=0.8, label="ideal")
    axis.set_xlim(0, codes.CODES)
    axis.set_ylim(0, codes.CODES)

    # zoom on the midscale carry
    inset = axis.inset_axes((0.58, 0.08, 0.38, 0.4))
    inset.step(levels, np.arange(codes.CODES + 1).clip(max=codes.CODES - 1), where="post", color="C0")
    inset.step(ideal, ideal.clip(max=codes.CODES - 1), where="post", color="0.6", linewidth=0.8)
    inset.set_xlim(29, 35)
    inset.set_ylim(28, 35)
    inset.tick_params(labelsize=7)
    axis.set_xlabel("input (ideal LSB above 0.1 V, 12.5 mV each)")
    axis.set_ylabel("code")
    axis.set_title("Transfer, slow ramp, tt")
    axis.legend(loc="upper left", fontsize=8)
    finish(figure, caption, Path(output) / "ramp_transfer.png")

    # draw DNL of each code and INL of each transition
    figure, axis = new_figure()
    axis.step(np.arange(1, codes.CODES - 1), result.widths_lsb - 1, where="mid", color="C0", label="DNL (codes 1 to 62)")
    axis.plot(np.arange(1, codes.CODES), inl, color="C1", marker=".", markersize=3, linewidth=0.8, label="endpoint INL (transitions 1 to 63)")
    for limit, style in ((0.5, ":"), (1.0, "--")):
        axis.axhline(limit, color="0.5", linestyle=style, linewidth=0.7)
        axis.axhline(-limit, color="0.5", linestyle=style, linewidth=0.7)
    axis.set_xlim(0, codes.CODES)
    axis.set_xlabel("code")
    axis.set_ylabel("LSB")
    axis.set_title(f"DNL {result.dnl_lsb:.2f} LSB, INL {np.max(np.abs(inl)):.2f} LSB, nominal tt")
    axis.legend(loc="lower left", fontsize=8)
    finish(figure, caption, Path(output) / "ramp_linearity.png")


def plot_delay(folder, output, commit):
    figure, axis = new_figure()
    for corner, process in TRIM_CORNERS:
        delays = trim_delays(folder, corner)
        for edge, style in (("rise", "-"), ("fall", "--")):
            print(f"trim curve {process}, {edge}: code 0 {delays[edge][0]:.2f} ns, code {TRIM} {delays[edge][TRIM]:.2f} ns, "
                  f"code 7 {delays[edge][7]:.2f} ns, code 8 {delays[edge][8]:.2f} ns, code 15 {delays[edge][-1]:.1f} ns", flush=True)
            axis.semilogy(range(TRIM_CODES), delays[edge], linestyle=style, marker="o", markersize=3,
                          label=f"{process} process, {'rising' if edge == 'rise' else 'falling'}")
    axis.set_xlabel("TRIM[3:0]")
    axis.set_ylabel("G to GD delay (ns)")
    axis.set_xticks(range(TRIM_CODES))
    axis.grid(True, which="both", color="0.9")
    axis.set_title("Drawn slice delay against trim code, 27 C, 1.2 V")
    axis.legend(fontsize=8)
    finish(figure, f"signoff sim slice_trim at each process's trim condition, on the sources of {commit}; extracted slice",
           Path(output) / "delay_trim.png")


def plot_triangle(folder, output, commit, params):
    folder = Path(folder)
    names = quarter_order(sorted({path.stem.split("_step")[0] for path in folder.glob(f"part_trim{TRIM}_*.npz")}))
    figure, axis = new_figure()
    offset, brief, longest = 0.0, [], 0.0
    for position, name in enumerate(names):
        time, bits, deck = saved_run(folder, name)
        points = source_points(deck)
        end = None if position == len(names) - 1 else points[-2, 0]
        moments, values, short, quarter_longest = code_trace(time, bits, params, SETTLE, end)
        inputs = points[(points[:, 0] >= SETTLE) & (points[:, 0] <= (end or points[-1, 0]))]
        axis.plot((inputs[:, 0] - SETTLE + offset) * 1e6, in_lsb(inputs[:, 1], params), color="0.6", linewidth=0.8)
        axis.step((moments + offset) * 1e6, values, where="post", color="C0", linewidth=0.9)
        brief += list(short + offset)
        longest = max(longest, quarter_longest)
        offset += points[-2, 0] - SETTLE
    print(f"triangle: {len(brief)} codes held under 1 ns, the longest {longest * 1e9:.2f} ns", flush=True)
    axis.plot(np.array(brief) * 1e6, np.full(len(brief), -2.0), "|", color="C3", markersize=5,
              label=f"codes under 1 ns (longest {longest * 1e9:.2f} ns)")
    axis.plot([], [], color="0.6", label="input (LSB)")
    axis.plot([], [], color="C0", label="D[5:0]")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("code")
    axis.set_ylim(-4, codes.CODES + 2)
    axis.set_title(f"200 kHz triangle, tt, trim {TRIM}, one period in four quarters")
    axis.legend(loc="center", bbox_to_anchor=(0.5, 0.3), fontsize=8)
    finish(figure, f"make triangle (scripts/triangle.py) on the sources of {commit}; whole converter, extracted slice",
           Path(output) / "triangle.png")


def plot_steps(folder, output, commit, params):
    time, bits, deck = saved_run(folder, f"steps_trim{TRIM}")
    points = source_points(deck)
    moments, values, brief, longest = code_trace(time, bits, params, SETTLE)
    print(f"steps: {len(brief)} codes held under 1 ns, the longest {longest * 1e9:.2f} ns", flush=True)
    inputs = points[points[:, 0] >= SETTLE]
    figure, axis = new_figure()
    axis.plot((inputs[:, 0] - SETTLE) * 1e6, in_lsb(inputs[:, 1], params), color="0.6", linewidth=0.8, label="input (LSB)")
    axis.step(moments * 1e6, values, where="post", color="C0", linewidth=0.9, label="D[5:0]")
    axis.plot(brief * 1e6, np.full(brief.size, -2.0), "|", color="C3", markersize=5,
              label=f"codes under 1 ns (longest {longest * 1e9:.2f} ns)")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("code")
    axis.set_ylim(-4, codes.CODES + 2)
    axis.set_title(f"Step set, tt, trim {TRIM}")
    axis.legend(loc="lower right", bbox_to_anchor=(1.0, 0.08), fontsize=8)
    finish(figure, f"make steps CORNER=tt TRIM={TRIM} (scripts/steps.py) on the sources of {commit}; whole converter, extracted slice",
           Path(output) / "steps.png")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from the runs that make them.")
    parser.add_argument("--ramp", default=RUNS / "ramp", type=Path, help="signoff sim ramp --corner tt --out folder")
    parser.add_argument("--delay", default=RUNS / "slice_trim", type=Path,
                        help="signoff sim slice_trim at tt, ss_hot and ff_cold, --out folder")
    parser.add_argument("--triangle", default=RUNS / "triangle", type=Path, help="scripts/triangle.py folder")
    parser.add_argument("--steps", default=RUNS / "steps", type=Path, help="scripts/steps.py tt folder")
    parser.add_argument("--output", default=ROOT / "doc", type=Path)
    parser.add_argument("--sources", help="commit of the sources the runs were made on (default: HEAD)")
    parser.add_argument("--only", choices=("ramp", "delay", "triangle", "steps"), action="append",
                        help="draw only these plots (default: all)")
    options = parser.parse_args(arguments)
    chosen = set(options.only or ("ramp", "delay", "triangle", "steps"))
    commit = options.sources or sources_commit()
    params = corner_parameters("tt")
    options.output.mkdir(parents=True, exist_ok=True)

    if "ramp" in chosen:
        plot_ramp(options.ramp, options.output, commit, params)
    if "delay" in chosen:
        plot_delay(options.delay, options.output, commit)
    if "triangle" in chosen:
        plot_triangle(options.triangle, options.output, commit, params)
    if "steps" in chosen:
        plot_steps(options.steps, options.output, commit, params)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)

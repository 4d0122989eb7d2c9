"""ROTAC model sweeps: trim yield and long-ramp linearity"""

import argparse
import dataclasses
import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import rotac_model  # noqa: E402
from rotac import converter  # noqa: E402
from rotac.waves import MeasureError  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SEED = 2024


def corner_parameters(runs, corner):
    """The parameters that the model bench fitted at a corner."""
    path = Path(runs) / corner / "parameters.json"
    if not path.is_file():
        raise MeasureError(f"{path}: no fitted parameters; run the model bench at {corner} first")
    return rotac_model.from_record(json.loads(path.read_text()))


def trimming_parameters(runs, corner, folder):
    """Parameters at the corner's process with the trim supply and temperature, fitted here where
    the corner is not itself the trim condition."""
    parameters = corner_parameters(runs, corner)
    condition = parameters.condition
    run = json.loads((Path(runs) / corner / "condition.json").read_text())
    trim_condition = (run["params"]["trimvdd"], run["params"]["trimtemp"])
    if (float(condition["vdd"]), float(condition["temp"])) == trim_condition:
        return parameters
    from model.fit import measure
    from model.noise import estimate

    trimming = converter.Condition(run["header"], run["netlist"], *trim_condition, run["params"])
    # find ngspice's start-up file where the model bench found it
    if not os.environ.get("SPICE_USERINIT_DIR") and run.get("spiceinit"):
        os.environ["SPICE_USERINIT_DIR"] = run["spiceinit"]
    measured = measure(trimming, folder / "blocks", 2, lambda line: print(f"{corner} trim condition: {line}", flush=True))
    measured.setdefault("vinlo", parameters.vinlo)
    noise = estimate(trimming, folder / "noise", measured["comparator"]["centre"])
    fitted, _ = rotac_model.from_measured(measured, noise)
    return fitted


def trim_fits(runs, out, pool):
    """Parameters at the trim condition for each corner, one fit a process."""
    by_process = {}
    for corner in CORNERS:
        by_process.setdefault(corner_parameters(runs, corner).condition["process"], corner)
    futures = {process: pool.submit(trimming_parameters, runs, corner, Path(out) / f"trim_{process}")
               for process, corner in by_process.items()}
    fitted = {process: rotac_model.to_record(future.result()) for process, future in futures.items()}
    return {corner: fitted[corner_parameters(runs, corner).condition["process"]] for corner in CORNERS}


def with_offset_sigma(parameters, sigma):
    """The parameters with another comparator offset sigma, where one is given."""
    if sigma is None:
        return parameters
    return dataclasses.replace(parameters, mismatch=dataclasses.replace(parameters.mismatch, offset_sigma=sigma))


def yield_at(runs, corner, count, out, trimming, offset_sigma=None):
    folder = Path(out) / corner
    folder.mkdir(parents=True, exist_ok=True)
    trimming = with_offset_sigma(rotac_model.from_record(trimming), offset_sigma)
    parameters = with_offset_sigma(corner_parameters(runs, corner), offset_sigma)
    result = rotac_model.trim_yield(trimming, parameters, count, SEED, report=lambda line: print(f"{corner}: {line}", flush=True))
    record = dataclasses.asdict(result)
    record["worst_false_ns"] = [value if np.isfinite(value) else None for value in record["worst_false_ns"]]
    (folder / "yield.json").write_text(json.dumps(record))
    return corner, result


def plot_yield(results, count, path):
    """First clean codes at the trim condition, one bar group a corner."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    width = 0.8 / len(results)
    for position, (corner, result) in enumerate(results):
        counts = [result.first_clean.count(code) for code in range(rotac_model.TRIM_CODES)]
        axes.bar(np.arange(rotac_model.TRIM_CODES) + (position - (len(results) - 1) / 2) * width, counts, width,
                 label=f"{corner}: {sum(result.every_code) / count * 100:.1f} % show every code")
    axes.set_xlabel("first clean trim code at the trim condition")
    axes.set_ylabel(f"parts of {count}")
    axes.set_xticks(range(rotac_model.TRIM_CODES))
    axes.legend(fontsize=8)
    axes.set_title("Trim yield, model, fixed-seed mismatch (make model-yield)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def summarise_yield(results, count):
    lines = ["| Corner | Part without mismatch or noise: first clean, kept | Parts | Every code after trim | Also no false code over 0.5 ns | No clean code at the trim condition | First clean codes (code: parts) |",
             "|---|---|---|---|---|---|---|"]
    for corner, result in results:
        firsts = [code for code in result.first_clean if code is not None]
        spread = ", ".join(f"{code}: {firsts.count(code)}" for code in sorted(set(firsts)))
        clean = sum(every and worst <= rotac_model.FALSE_LIMIT_NS for every, worst in zip(result.every_code, result.worst_false_ns))
        lines.append(f"| {corner} | {result.nominal[0]}, {result.nominal[1]} | {count} | {sum(result.every_code) / count * 100:.1f} % | "
                     f"{clean / count * 100:.1f} % | "
                     f"{result.first_clean.count(None)} | {spread} |")
    return "\n".join(lines)


def ramp_at(runs, corner, count, seconds_per_lsb, step, out):
    parameters = corner_parameters(runs, corner)
    trims = json.loads((Path(out) / corner / "yield.json").read_text())["kept"] if (Path(out) / corner / "yield.json").is_file() else None
    if trims is None:
        raise MeasureError(f"{corner}: no trim codes; run the yield sweep first")
    parts = rotac_model.population(parameters, count, SEED)
    kept = [code if code is not None else rotac_model.TRIM_CODES - 1 for code in trims[:count]]
    print(f"{corner}: {count} parts on a ramp of {seconds_per_lsb * 1e6:.1f} us a code", flush=True)
    results = rotac_model.ramp_linearity(parameters, parts, kept, seconds_per_lsb, step, SEED + 2)
    record = [{"dnl": item.dnl_lsb, "inl": item.inl_lsb, "missing": item.missing, "widths": item.widths_lsb.tolist()}
              for item in results]
    (Path(out) / corner / "ramp.json").write_text(json.dumps(record))
    return corner, results


def summarise_ramp(results, seconds_per_lsb):
    lines = [f"| Corner | Parts | Ramp | Worst DNL (LSB) | Worst INL (LSB) | DNL within 0.5 LSB | INL within 1 LSB | Parts with a missing code |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, items in results:
        lines.append(f"| {corner} | {len(items)} | {seconds_per_lsb * 1e6:.1f} us a code | "
                     f"{max(item.dnl_lsb for item in items):.2f} | {max(item.inl_lsb for item in items):.2f} | "
                     f"{sum(item.dnl_lsb <= 0.5 for item in items)} | {sum(item.inl_lsb <= 1 for item in items)} | "
                     f"{sum(bool(item.missing) for item in items)} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=("yield", "ramp"))
    parser.add_argument("runs", help="the model bench's corner folders")
    parser.add_argument("out")
    parser.add_argument("--parts", type=int, default=1000)
    parser.add_argument("--lsb-time", type=float, default=2e-6, help="ramp seconds a code")
    parser.add_argument("--step", type=float, default=0.5e-9, help="ramp time step")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--offset-sigma", type=float, help="comparator offset sigma at its inputs in volts, "
                        "in place of the fitted estimate")
    arguments = parser.parse_args()
    Path(arguments.out).mkdir(parents=True, exist_ok=True)

    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        if arguments.sweep == "yield":
            trims = trim_fits(arguments.runs, arguments.out, pool)
            futures = [pool.submit(yield_at, arguments.runs, corner, arguments.parts, arguments.out, trims[corner],
                                   arguments.offset_sigma) for corner in CORNERS]
            results = [future.result() for future in futures]
            table = summarise_yield(results, arguments.parts)
            plot_yield(results, arguments.parts, Path(arguments.out) / "trim_yield.png")
        else:
            futures = [pool.submit(ramp_at, arguments.runs, corner, arguments.parts, arguments.lsb_time, arguments.step,
                                   arguments.out) for corner in CORNERS]
            table = summarise_ramp([future.result() for future in futures], arguments.lsb_time)
    (Path(arguments.out) / f"{arguments.sweep}.md").write_text(table + "\n")
    print(table, flush=True)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model sweeps: {error}", file=sys.stderr)
        sys.exit(1)

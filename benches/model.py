"""ROTAC model bench"""

import dataclasses
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import rotac_model  # noqa: E402
from model.fit import measure  # noqa: E402
from model.noise import estimate  # noqa: E402
from rotac import converter, ngspice, timing  # noqa: E402
from rotac.waves import MeasureError, figure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ("vref", "ibias", "rsrc", "vinlo", "vinhi", "trimtemp", "trimvdd")
RAW = [f"b{bit}" for bit in range(5, -1, -1)]
FIT_JOBS = 2
RAMP_LSB_TIME = 0.5e-6
RAMP_STEP = 0.5e-9
RAMP_TRIM = 8


def condition_from(environment):
    params = {name: float(environment[f"SIGNOFF_{name.upper()}"]) for name in PARAMETERS}
    return converter.Condition(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                               float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]), params)


def threshold_deck(condition, folder, points):
    """The threshold-setting part (networks, bias tree, comparators, cleanup gates as loads) on a source."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "triangle.header.spice"
    header.write_text(condition.header_text())
    path = folder / "triangle.sp"
    source = " ".join(f"{t:.7g} {v:.7g}" for t, v in points)
    path.write_text("\n".join([
        "* ROTAC threshold-setting part on the 200 kHz triangle",
        f'.include "{header}"',
        f'.include "{condition.netlist}"',
        f'.include "{ROOT / "benches" / "threshold.spice"}"',
        f"vsource vsource 0 pwl({source})",
        "vpd pd_level 0 0",
        ".save " + " ".join(f"v({node})" for node in RAW),
        f".tran 0.2n {points[-1][0]:.7g}",
        ".end", ""]))
    return path


def transistor_delays(condition, folder, points):
    """Inter-bit delays of the raw bits of the transistor threshold-setting part on the triangle."""
    deck = threshold_deck(condition, folder, points)
    time, vectors, _ = ngspice.transient(deck, points[-1][0])
    bits = [converter.vector(vectors, node) for node in RAW]
    keep = time >= rotac_model.SETTLE
    return timing.interbit_delays(time[keep], [values[keep] for values in bits], condition.vdd, rotac_model.PAIR_WINDOW)


def print_worst(label, delays, count=4):
    for delay, bit, moment in sorted(delays, reverse=True)[:count]:
        print(f"{label}: bit {bit} to bit {bit - 1} at {moment * 1e9:.1f} ns: {delay * 1e9:.2f} ns", flush=True)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = condition_from(os.environ)
    process = os.environ["SIGNOFF_PROCESS"]
    points, turns = converter.triangle_points(corner)
    (folder / "condition.json").write_text(json.dumps({"header": corner.header, "netlist": corner.netlist, "params": corner.params,
                                                       "spiceinit": os.environ.get("SPICE_USERINIT_DIR")}))

    # block runs and noise beside the transistor triangle
    print(f"block runs, noise and transistor triangle at {process}, {corner.vdd} V, {corner.temp} C", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        transistors = pool.submit(transistor_delays, corner, folder / "transistors", points)
        measured = measure(corner, folder / "blocks", FIT_JOBS, lambda line: print(line, flush=True))
        noise = estimate(corner, folder / "noise", measured["comparator"]["centre"])
        transistors = transistors.result()
    measured.setdefault("vinlo", corner.params["vinlo"])
    parameters, fit_error = rotac_model.from_measured(measured, noise)
    (folder / "parameters.json").write_text(json.dumps(rotac_model.to_record(parameters, fit_error), indent=1))

    # the model on the same triangle, without its noise term, because the transistors are silent in transient
    silent = dataclasses.replace(parameters, noise_rms=0.0)
    front = rotac_model.run_front_end(silent, rotac_model.nominal(silent), points)
    modelled = rotac_model.interbit_delays(front, 0)
    if not transistors or not modelled:
        raise MeasureError("no inter-bit delay was found on the triangle")
    print_worst("transistors", transistors)
    print_worst("model", modelled)
    worst_transistors = max(delay for delay, _, _ in transistors)
    worst_model = max(delay for delay, _, _ in modelled)
    figure("transistor_interbit_ns", worst_transistors * 1e9)
    figure("interbit_ns", worst_model * 1e9)
    figure("delay_error_pct", abs(worst_model - worst_transistors) / worst_transistors * 100)
    figure("fit_error_ns", fit_error * 1e9)
    comparator, gain = parameters.comparator, float(np.mean(parameters.network.gain))
    figure("hysteresis_mv", comparator.hysteresis / gain * 1e3)
    figure("offset_sigma_mv", parameters.mismatch.offset_sigma / gain * 1e3)

    # the same with noise, and a slow ramp for the static figures at the trim register's reset code
    noisy = rotac_model.run_front_end(parameters, rotac_model.nominal(parameters), points)
    figure("interbit_noise_ns", max(delay for delay, _, _ in rotac_model.interbit_delays(noisy, 0)) * 1e9)
    static = rotac_model.ramp_linearity(parameters, rotac_model.nominal(parameters), [RAMP_TRIM], RAMP_LSB_TIME, RAMP_STEP, 3)[0]
    figure("dnl_lsb", static.dnl_lsb)
    figure("inl_lsb", static.inl_lsb)
    figure("missing_codes", len(static.missing))

    # noise, an estimate from .noise
    print(f"input-referred noise {noise['input_rms'] * 1e6:.1f} uV rms over {noise['bandwidth'] / 1e6:.0f} MHz "
          f"({noise['estimate']})", flush=True)
    figure("noise_input_uv", noise["input_rms"] * 1e6)

    # trim on the model at the corner's own supply and temperature
    first, kept = rotac_model.search_trim(front, 0, silent, turns)
    if kept is None:
        raise MeasureError("no trim code runs clean on the model")
    figure("first_clean_code", first)
    figure("trim_code", kept)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

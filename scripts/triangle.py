"""ROTAC triangle at typical"""

import os
import sys
import time as clock
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from benches.trimmed import BENCH_OPTIONS, SHORT_STEP  # noqa: E402
from rotac import converter  # noqa: E402
from rotac.waves import MeasureError  # noqa: E402

TRIM = 4  # the code that the trim search keeps at tt on the extracted slice
EXTRACTED = ROOT / "build" / "extracted" / "slice_joined.spice"
BLOCKS = ["bias", "network", "hold", "decode"]
QUARTERS = [(0, 31.5), (31.5, 63), (63, 31.5), (31.5, 0)]  # each starts settled, so four run side by side


def kit():
    """The IHP SG13G2 kit under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise MeasureError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    path = Path(root) / "ihp-sg13g2"
    if not path.is_dir():
        raise MeasureError(f"PDK_ROOT={root} holds no ihp-sg13g2 kit")
    return path


def corner_settings(name):
    """A corner of the locked limits: its process, supply, temperature and passive corners."""
    lock = tomllib.loads((ROOT / "signoff" / "rotac.limits.toml").read_text())
    for corner in lock["corner"]:
        if corner["name"] == name:
            return corner
    raise MeasureError(f"no corner {name} in signoff/rotac.limits.toml")


def prepare(folder, corner_name="tt", slice_netlist=EXTRACTED):
    """Write a corner's models, the netlist and ngspice's start-up file for a run outside the sign-off.

    The slice is the drawn one, extracted, as in the sign-off."""
    kit_folder = kit()
    corner = corner_settings(corner_name)
    folder.mkdir(parents=True, exist_ok=True)
    models = kit_folder / "libs.tech" / "ngspice" / "models"
    options = tomllib.loads((ROOT / "signoff" / "rotac.toml").read_text())["spice"]["options"]
    header = folder / "header.spice"
    header.write_text("\n".join([
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner['process']}",
        f".lib {models / 'cornerRES.lib'} res_{corner.get('res', 'typ')}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.get('cap', 'typ')}",
        f".option {options}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        ".param " + " ".join(f"{name}={value:g}" for name, value in corner["params"].items()), ""]))
    netlist = folder / "netlist.spice"
    slice_netlist = Path(slice_netlist)
    if not slice_netlist.is_file():
        raise MeasureError(f"no extracted slice at {slice_netlist}; make layout draws and extracts it")
    netlist.write_text("".join(f'.include "{ROOT / "analog" / f"{block}.spice"}"\n' for block in BLOCKS)
                       + f'.include "{slice_netlist}"\n'
                       f'.include "{kit_folder / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"}"\n')
    osdi = sorted((kit_folder / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise MeasureError(f"no compiled device models under {kit_folder}")
    startup = folder / "startup"
    startup.mkdir(exist_ok=True)
    (startup / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in osdi))
    os.environ["SPICE_USERINIT_DIR"] = str(startup)
    step = SHORT_STEP if corner["temp"] < 0 else converter.Condition.step
    return converter.Condition(str(header), str(netlist), float(corner["vdd"]), float(corner["temp"]),
                               dict(corner["params"]), BENCH_OPTIONS, step)


def describe(label, result):
    """Print every code that D showed after the settling time, false codes marked, with its length."""
    words = []
    for interval in result.shown:
        if interval.end <= converter.SETTLE:
            continue
        length = (interval.end - max(interval.start, converter.SETTLE)) * 1e9
        false = any(taken.code == interval.code and taken.start < interval.end and interval.start < taken.end
                    for taken in result.false_codes)
        mark = "false " if false else ""
        words.append(f"{mark}{interval.code} ({length:.1f} ns)")
    print(f"{label}: " + ", ".join(words))


def plot(results, condition, path):
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    offset = 0.0
    for result in results:
        settle = converter.SETTLE
        times = [t for t, _ in result.source if t >= settle]
        axis.plot([(t - settle + offset) * 1e6 for t in times],
                  [(converter.source_at(result.source, t) - condition.params["vinlo"]) / condition.lsb for t in times], color="0.6")
        edges = [((max(i.start, settle) - settle + offset) * 1e6, i.code) for i in result.shown if i.end > settle]
        axis.step([t for t, _ in edges], [c for _, c in edges], where="post", color="C0")
        offset += result.source[-2][0] - settle
    axis.set_xlabel("time (us)")
    axis.set_ylabel("code")
    axis.set_title(f"ROTAC, 200 kHz triangle, tt, trim {TRIM} (grey: input in LSB)")
    figure.tight_layout()
    figure.savefig(path)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/triangle").resolve()
    condition = prepare(folder)
    started = clock.monotonic()
    print(f"running a 200 kHz triangle at tt, trim {TRIM}, as four quarters side by side, in {folder}", flush=True)

    def run(quarter):
        first, last = quarter
        label = f"{first} to {last} LSB"
        points = converter.segment_points(condition, first, last)
        report = lambda reached: print(f"  {label}: {reached * 1e6:.2f} us of {points[-1][0] * 1e6:.2f} us "
                                       f"after {clock.monotonic() - started:.0f} s", flush=True)
        return converter.triangle(condition, folder, TRIM, early_stop=False, points=points, report=report)

    with ThreadPoolExecutor(max_workers=len(QUARTERS)) as pool:
        results = list(pool.map(run, QUARTERS))
    for label, result in zip([f"{first} to {last} LSB" for first, last in QUARTERS], results):
        describe(label, result)
        print(f"{label}: longest false code {result.false_ns:.2f} ns, largest inter-bit delay {result.interbit_ns:.2f} ns, "
              f"cleanup delay {result.cleanup_ns:.2f} ns, VDD {result.currents['idd']:.1f} uA, "
              f"VREF {result.currents['iref']:.1f} uA, IBIAS {result.currents['ibias']:.2f} uA")
    seen = set.intersection(*(set(result.missing) for result in results))
    print(f"codes missing over the whole period: {sorted(seen) or 'none'}")
    plot(results, condition, folder / "triangle.png")
    print(f"wrote {folder / 'triangle.png'} after {clock.monotonic() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"triangle: {error}", file=sys.stderr)
        sys.exit(1)

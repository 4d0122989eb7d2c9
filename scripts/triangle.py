"""ROTAC triangle at typical"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from rotac import converter  # noqa: E402
from rotac.waves import MeasureError  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
TRIM = 8


def prepare(folder):
    """Write the models, the netlist and ngspice's start-up file for a typical run outside the sign-off."""
    folder.mkdir(parents=True, exist_ok=True)
    models = KIT / "libs.tech" / "ngspice" / "models"
    header = folder / "header.spice"
    header.write_text("\n".join([
        f".lib {models / 'cornerMOSlv.lib'} mos_tt",
        f".lib {models / 'cornerRES.lib'} res_typ",
        f".lib {models / 'cornerCAP.lib'} cap_typ",
        ".temp 27",
        ".param vdd=1.2",
        ".param vref=0.8 ibias=10e-6 rsrc=1000 vinlo=0.1 vinhi=0.9 trimtemp=27 trimvdd=1.2", ""]))
    netlist = folder / "netlist.spice"
    netlist.write_text(f'.include "{ROOT / "analog" / "blocks.spice"}"\n'
                       f'.include "{KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"}"\n')
    osdi = sorted((KIT / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    startup = folder / "startup"
    startup.mkdir(exist_ok=True)
    (startup / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in osdi))
    os.environ["SPICE_USERINIT_DIR"] = str(startup)
    return converter.Condition(str(header), str(netlist), 1.2, 27.0, {"vinlo": 0.1, "vinhi": 0.9})


def plot(result, path):
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    times, levels = zip(*result.source)
    axis.plot([t * 1e6 for t in times], [(v - 0.1) / 0.8 * 64 for v in levels], color="0.6", label="input (LSB)")
    steps = [(interval.start * 1e6, interval.code) for interval in result.shown]
    axis.step([t for t, _ in steps], [c for _, c in steps], where="post", color="C0", label="D[5:0]")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("code")
    axis.set_title(f"ROTAC, 200 kHz triangle, tt, trim {result.trim}")
    axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/triangle").resolve()
    condition = prepare(folder)
    print(f"running a 200 kHz triangle at tt, trim {TRIM}, in {folder}", flush=True)
    result = converter.triangle(condition, folder, TRIM, early_stop=False)
    print("codes shown:", " ".join(str(interval.code) for interval in result.shown))
    print(f"missing codes: {result.missing or 'none'}")
    print(f"longest false code: {result.false_ns:.2f} ns")
    print(f"largest inter-bit delay {result.interbit_ns:.2f} ns, cleanup delay {result.cleanup_ns:.2f} ns")
    print(f"supply current {result.idd_ua:.1f} uA")
    plot(result, folder / "triangle.png")
    print(f"wrote {folder / 'triangle.png'}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"triangle: {error}", file=sys.stderr)
        sys.exit(1)

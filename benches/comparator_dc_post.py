"""ROTAC comparator operating points and offset shares"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rotac.waves import MeasureError, figure, read_wrdata  # noqa: E402

# the matched devices whose thresholds each deck moves, in its order
DEVICES = ["xinp", "xinn", "xmirrorp", "xfullp", "xinvp", "xcopyp",
           "xdiodep", "xdioden", "xsinkp", "xsinkn", "xdecp", "xdecn", "xinvn", "xcopydiode"]
DECISION_DEVICES = ["xinp", "xinn", "xload2p", "xload2n", "xdecp", "xdecn", "xdsp", "xdsn", "xinvp", "xcopyp",
                    "xdiodep", "xdioden", "xpre2p", "xpre2n", "xdiodezp", "xdiodezn", "xcrossp", "xcrossn",
                    "xmirrorn", "xfulln", "xinvn", "xcopyn"]

# per subcircuit: its devices, its decision tail's rail and the extra levels its deck writes
CIRCUITS = {
    "comparator": {"devices": DEVICES, "tail_rail": "vss", "levels": []},
    "comparator_decision": {"devices": DECISION_DEVICES, "tail_rail": "vdd", "levels": ["v(xdut.tail2)"]},
}
MISMATCH_LIB = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
UNITS = {"u": 1e-6, "n": 1e-9}


def trip(sweep, out, vdd, rising):
    """Input difference at which the output first crosses half the supply in the sweep's direction."""
    high = out > vdd / 2
    way = "up" if rising else "down"
    if high[0] == rising:
        raise MeasureError(f"the output starts {'high' if high[0] else 'low'} on the {way} sweep")
    crossings = np.nonzero(high[1:] != high[:-1])[0]
    if len(crossings) == 0:
        raise MeasureError(f"the output never moves on the {way} sweep")
    k = crossings[0]
    fraction = (vdd / 2 - out[k]) / (out[k + 1] - out[k])
    return float(sweep[k] + fraction * (sweep[k + 1] - sweep[k]))


def sweeps(folder, name, extra=()):
    """The up and down sweeps of one case: (scale, columns) for each."""
    names = ["v(out)", "moved", *extra]
    up = read_wrdata(folder / f"comparator_dc_{name}_up.txt", names, sweep=True)
    down = read_wrdata(folder / f"comparator_dc_{name}_down.txt", names, sweep=True)
    if not (up[0][-1] > up[0][0] and down[0][-1] < down[0][0]):
        raise MeasureError(f"case {name}: the up sweep must rise and the down sweep fall")
    return up, down


def midpoint(up, down, vdd):
    return (trip(up[0], up[1]["v(out)"], vdd, True) + trip(down[0], down[1]["v(out)"], vdd, False)) / 2


def sizes(netlist, devices, circuit="comparator"):
    """Width, length (m) and type of each named device of one comparator subcircuit."""
    if not Path(netlist).is_file():
        raise MeasureError(f"{netlist}: no such netlist")
    text = Path(netlist).read_text()
    block = re.search(rf"^\.subckt {circuit} .*?^\.ends {circuit}\b", text, re.M | re.S)
    if block is None:
        raise MeasureError(f"{netlist}: no {circuit} subcircuit")
    found = {}
    for line in block.group(0).splitlines():
        words = line.split()
        if words and words[0] in devices:
            model = next((word for word in words if word.startswith("sg13_lv_")), None)
            values = {key: float(number) * UNITS[unit]
                      for key, number, unit in re.findall(r"\b(w|l)=([0-9.]+)([un])\b", line)}
            if model not in ("sg13_lv_pmos", "sg13_lv_nmos") or set(values) != {"w", "l"}:
                raise MeasureError(f"{netlist}: cannot read the size of {words[0]}")
            found[words[0]] = (values["w"], values["l"], model[-4:])
    missing = [device for device in devices if device not in found]
    if missing:
        raise MeasureError(f"{netlist}: no device {', '.join(missing)} in {circuit}")
    return found


def threshold_mismatch(root):
    """The kit's threshold mismatch coefficients (V m) for the low-voltage NMOS and PMOS."""
    path = Path(root) / MISMATCH_LIB
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text()
    found = {}
    for kind in ("nmos", "pmos"):
        match = re.search(rf"sg13g2_lv_{kind}_delvto_mm\s*=\s*([0-9.eE+-]+)", text)
        if match is None:
            raise MeasureError(f"{path}: no threshold mismatch for {kind}")
        found[kind] = float(match.group(1)) * 1e-6
    return found


def main(circuit="comparator"):
    if circuit not in CIRCUITS:
        raise MeasureError(f"unknown comparator subcircuit {circuit}")
    devices, rail = CIRCUITS[circuit]["devices"], CIRCUITS[circuit]["tail_rail"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])

    # operating point as drawn
    levels = ["v(xdut.full)", "v(xdut.mirror)", "v(xdut.dectail)", *CIRCUITS[circuit]["levels"]]
    # The up sweep rises (checked by sweeps), so it can be interpolated as it stands.
    up, down = sweeps(folder, "ref", levels)
    rising = trip(up[0], up[1]["v(out)"], vdd, True)
    falling = trip(down[0], down[1]["v(out)"], vdd, False)
    reference = (rising + falling) / 2
    figure("offset_mv", reference * 1e3)
    figure("hysteresis_input_mv", (rising - falling) * 1e3)
    at = {name: float(np.interp(rising, up[0], up[1][name])) for name in levels}
    figure("stage_trip_mv", (at["v(xdut.full)"] - at["v(xdut.mirror)"]) * 1e3)
    figure("mirror_level_mv", float(np.interp(0.0, up[0], up[1]["v(xdut.mirror)"])) * 1e3)
    # the decision tail's drain-source voltage, from its rail
    tail = float(np.interp(0.0, up[0], up[1]["v(xdut.dectail)"]))
    figure("decision_tail_mv", (tail if rail == "vss" else vdd - tail) * 1e3)
    if "v(xdut.tail2)" in at:
        figure("second_tail_mv", float(np.interp(0.0, up[0], up[1]["v(xdut.tail2)"])) * 1e3)

    # shares of the offset sigma
    found = sizes(os.environ.get("SIGNOFF_NETLIST", folder / "cells.spice"), devices, circuit)
    coefficient = threshold_mismatch(os.environ.get("PDK_ROOT", ""))
    total = 0.0
    for device in devices:
        up, down = sweeps(folder, device)
        moved = float(up[1]["moved"][0])
        if moved <= 0:
            raise MeasureError(f"case {device}: no threshold shift recorded")
        sensitivity = (midpoint(up, down, vdd) - reference) / moved
        width, length, kind = found[device]
        share = abs(sensitivity) * coefficient[kind] / math.sqrt(width * length)
        figure(f"sensitivity_{device}", sensitivity)
        figure(f"share_{device}_mv", share * 1e3)
        total += share ** 2
    figure("offset_sigma_estimate_mv", math.sqrt(total) * 1e3)


if __name__ == "__main__":
    try:
        main(*sys.argv[1:2])
    except (MeasureError, KeyError) as error:
        print(f"comparator_dc: {error}", file=sys.stderr)
        sys.exit(1)

"""ROTAC block runs for the model fit"""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import time as clock
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import comparator_dc_post, comparator_post, delay_post, hold_post, post  # noqa: E402
from rotac import codes  # noqa: E402
from rotac.converter import Condition  # noqa: E402
from rotac.ngspice import ERRORS  # noqa: E402
from rotac.waves import MeasureError, read_wrdata  # noqa: E402

DECKS = ROOT / "model" / "decks"
BITS = 6
LEGS = range(1, BITS)  # bit 0 drives no leg
TRIM_CODES = 16
NETWORK_COLUMNS = ([f"v(vp{bit})" for bit in range(BITS)] + [f"v(vf{bit})" for bit in range(BITS)]
                   + [f"v(b{bit})" for bit in LEGS])
WEIGHT_TOLERANCE = 0.1  # relative distance from the ideal R-2R weight that marks a broken run
STEP_NAMES = {("lsb", True): "lsb_rise", ("lsb", False): "lsb_fall", ("quarter", True): "quarter_rise",
              ("quarter", False): "quarter_fall", ("overload", True): "overload_rise", ("overload", False): "overload_fall"}
HOLD_STUCK = (295e-9, 500e-9)  # the bit of hold_times.sp that differs past the release limit
RPPD_MISMATCH_LIB = "ihp-sg13g2/libs.tech/ngspice/models/resistors_mod_mismatch.lib"
RPPD_SHEET = 260.0  # typical, as the weight sigma depends on ratios only
RPPD_WIDTH_OFFSET = 0.012e-6  # the kit's rppd subcircuit and its model each add 6 nm
RPPD_HEAD = 35e-6  # ohm m, the end resistance of each head over the width
SWITCH_OHMS = 360.0  # the leg switches, between the pmos and nmos figures of the network netlist
RESISTOR = re.compile(r"^xr(vin|pg|tr|tg)(?P<bit>\d)$|^xr(s|l)(?P<leg_bit>\d)_\d$")
SWITCH = re.compile(r"^xm[pn](?P<bit>\d)_(?P<leg>\d)$")


def process_of(header_text):
    """The MOS corner named in a sign-off header (tt, ss, ff, ...)."""
    match = re.search(r"(?mi)^\.lib\s+\S*cornerMOSlv\.lib\s+mos_(\w+)", header_text)
    if match is None:
        raise MeasureError("the header names no low-voltage MOS corner")
    return match.group(1).lower()


def compose(condition, deck, folder, params=None):
    """Write folder/run.sp: a title, the corner's header, the cells and the deck's body.

    Relative includes in the deck are taken from the deck's own folder, because the run starts
    in its own folder.
    """
    deck = Path(deck)
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such deck")
    body = []
    for line in deck.read_text().splitlines()[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            included = Path(words[1].strip('"'))
            if not included.is_absolute():
                line = f'.include "{(deck.parent / included).resolve()}"'
        body.append(line)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text("\n".join([
        f"* ROTAC fit {deck.stem} at {condition.vdd} V, {condition.temp} C",
        condition.header_text().rstrip("\n"),
        *([f".options {condition.options}"] if condition.options else []),
        f'.include "{condition.netlist}"',
        *(f".param {name}={value:.9g}" for name, value in (params or {}).items()),
        *body, ""]))
    return path


def simulate(condition, deck, folder, params=None):
    """Run one deck in its own ngspice process in folder. Fails on any error in its log."""
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise MeasureError("no ngspice start-up file: set SPICE_USERINIT_DIR to a folder with a .spiceinit")
    path = compose(condition, deck, folder, params)
    log = folder / "run.log"
    with log.open("w") as output:
        finished = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    errors = [line for line in log.read_text(errors="replace").splitlines() if ERRORS.search(line)]
    if finished.returncode != 0 or errors:
        reason = errors[0].strip() if errors else f"exit {finished.returncode}"
        raise MeasureError(f"{folder.name}: ngspice reported: {reason}; see {log}")


# network levels

def network_levels(folder, vdd, vref):
    """Gain, weights, base levels and thresholds of the six networks from the .dc cases.

    Case b holds leg bit b high alone, case 0 every bit low. Each case sweeps the source from vinlo
    up by 10 mV, so the gain is the slope and the levels are read at the start.
    """
    cases = {}
    for high in range(BITS):
        sweep, columns = read_wrdata(folder / f"levels{high}.txt", NETWORK_COLUMNS, sweep=True)
        if sweep.size < 2 or abs(sweep[0]) > 1e-9 or not sweep[-1] > sweep[0]:
            raise MeasureError(f"levels{high}.txt: the source must rise from its start level")
        for bit in LEGS:
            level = float(columns[f"v(b{bit})"][0])
            if (level > vdd / 2) != (bit == high) or 0.1 * vdd < level < 0.9 * vdd:
                raise MeasureError(f"levels{high}.txt: leg bit {bit} stands at {level:.3f} V")
        cases[high] = (sweep, columns)

    sweep, base_columns = cases[0]
    gain, base, vf = [], [], []
    for bit in range(BITS):
        slope = np.polyfit(sweep, base_columns[f"v(vp{bit})"], 1)[0]
        gain.append(float(slope))
        base.append(float(base_columns[f"v(vp{bit})"][0]))
        vf.append(float(base_columns[f"v(vf{bit})"][0]))
        if not 0.05 < slope < 1:
            raise MeasureError(f"network {bit}: gain {slope:.4g} lies outside 0.05 to 1")

    weight = [[0.0] * BITS for _ in range(BITS)]
    for bit in range(BITS):
        for leg in LEGS:
            if leg <= bit:
                continue
            change = float(cases[leg][1][f"v(vp{bit})"][0]) - base[bit]
            ideal = -vref * 2.0 ** (leg - BITS)
            referred = change / gain[bit]
            if abs(referred / ideal - 1) > WEIGHT_TOLERANCE:
                raise MeasureError(f"network {bit}, leg {leg}: {referred * 1e3:.2f} mV at the source, "
                                   f"ideal {ideal * 1e3:.2f} mV")
            weight[bit][leg] = change
    return {"gain": gain, "weight": weight, "base": base, "vf": vf}


def network_taus(folder, vdd):
    """Time constant of each VP node, as the network bench takes them: bits 0 to 4 after bit 5
    switches, bit 5 after the input step."""
    nodes = [f"v(vp{bit})" for bit in range(BITS)]
    time, columns = read_wrdata(folder / "network_tau.txt", ["v(b5)", "v(vsource)", *nodes])
    switched = codes.edges(time, columns["v(b5)"], vdd / 2)[0]
    source = columns["v(vsource)"]
    stepped = codes.edges(time, source, 0.5 * (source[0] + source[-1]))[0]
    if switched.size == 0 or not 100e-9 <= switched[0] <= 110e-9 or stepped.size != 1 or not 300e-9 <= stepped[0] <= 302e-9:
        raise MeasureError("network_tau.txt: bit 5 must switch near 100 ns and the input step once at 300 ns")
    taus = [post.time_constant(time, columns[node], switched[0], settle=90e-9) for node in nodes[:5]]
    taus.append(post.time_constant(time, columns[nodes[5]], stepped[0], settle=140e-9))
    return taus


# comparator

def comparator_levels(folder, netlist, vdd, pdk_root):
    """Offset and hysteresis at the inputs, and the offset sigma from each matched device's share."""
    up, down = comparator_dc_post.sweeps(folder, "ref")
    rising = comparator_dc_post.trip(up[0], up[1]["v(out)"], vdd, True)
    falling = comparator_dc_post.trip(down[0], down[1]["v(out)"], vdd, False)
    reference = (rising + falling) / 2
    devices = comparator_dc_post.DEVICES
    found = comparator_dc_post.sizes(netlist, devices)
    coefficient = comparator_dc_post.threshold_mismatch(pdk_root)
    total = 0.0
    for device in devices:
        up, down = comparator_dc_post.sweeps(folder, device)
        moved = float(up[1]["moved"][0])
        if moved <= 0:
            raise MeasureError(f"case {device}: no threshold shift recorded")
        sensitivity = (comparator_dc_post.midpoint(up, down, vdd) - reference) / moved
        width, length, kind = found[device]
        total += (sensitivity * coefficient[kind] / math.sqrt(width * length)) ** 2
    return {"offset": reference, "hysteresis": rising - falling, "offset_sigma": math.sqrt(total)}


def trip_centre(levels, offset, vinlo):
    """Source volts where comparator 0 trips with bit 5 set: VP0 reaches VF0 plus the offset."""
    vp = levels["base"][0] + levels["weight"][0][5]
    return vinlo + (levels["vf"][0] + offset - vp) / levels["gain"][0]


def step_delays(folder, vdd, lsb):
    time, columns = read_wrdata(folder / "comparator_steps.txt", ["v(vsource)", "v(out)"])
    delays, _ = comparator_post.decision_delays(time, columns["v(vsource)"], columns["v(out)"], vdd, lsb)
    missing = [name for key, name in STEP_NAMES.items() if key not in delays]
    if missing:
        raise MeasureError(f"comparator_steps.txt: the output did not follow the steps {', '.join(missing)}")
    return {name: float(delays[key]) for key, name in STEP_NAMES.items()}


# delay and hold

def trim_delays(folder, vdd):
    rise, fall = [], []
    for code in range(TRIM_CODES):
        result = delay_post.sweep(folder, code, vdd)
        rise.append(float(result["rise"]))
        fall.append(float(result["fall"]))
    return {"rise": rise, "fall": fall}


def hold_times(folder, vdd):
    time, columns = read_wrdata(folder / "hold_times.txt",
                                [*hold_post.GRAY, *hold_post.DELAYED, "v(hold)", "v(xdut.started)", "v(xdut.armed)"])
    lone = [hold_post.lone_edge(time, columns, vdd, *window) for window in hold_post.LONE]
    timers = [hold_post.arm_and_rest(time, columns, vdd, *window) for window in hold_post.LONE]
    limit, _ = hold_post.release_limit(time, columns, vdd, *HOLD_STUCK)
    return {"quiet": float(lone[1][1]), "assert": float(max(delay for delay, _ in lone)),
            "release_limit": float(limit), "arm": float(max(arm for arm, _ in timers)),
            "rest": float(max(rest for _, rest in timers))}


# rppd mismatch

def rppd_mismatch(pdk_root):
    """The kit's rppd local variation: sheet resistance in % um, width and length in um^1.5."""
    path = Path(pdk_root) / RPPD_MISMATCH_LIB
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    block = re.search(r"^\.subckt rppd\b.*?^\.ends rppd\b", path.read_text(), re.M | re.S)
    if block is None:
        raise MeasureError(f"{path}: no rppd subcircuit")
    found = {}
    for name in ("smm_rsh", "smm_w", "smm_l"):
        match = re.search(rf"\+\s*{name}\s*=\s*([0-9.eE+-]+)", block.group(0))
        if match is None:
            raise MeasureError(f"{path}: rppd has no {name}")
        found[name] = float(match.group(1))
    return found


def resistor_sigma(mismatch, width, length):
    """Relative 1-sigma of one rppd of drawn width and length (m), by the R3 mismatch equations."""
    width_um, length_um = width * 1e6, length * 1e6
    sheet = 0.01 * mismatch["smm_rsh"] / math.sqrt(width_um * length_um)
    across = mismatch["smm_w"] / math.sqrt(length_um) / width_um
    along = mismatch["smm_l"] / math.sqrt(width_um) / length_um
    return math.sqrt(sheet ** 2 + across ** 2 + along ** 2)


def network_parts(netlist, bit):
    """The rppd and leg switches of network bit's VP side, from the cells netlist.

    Returns the resistors as (name, node, node, width, length) and the switches as (leg, drain node).
    """
    path = Path(netlist)
    if not path.is_file():
        raise MeasureError(f"{netlist}: no such netlist")
    block = re.search(r"^\.subckt network .*?^\.ends network\b", path.read_text(), re.M | re.S)
    if block is None:
        raise MeasureError(f"{netlist}: no network subcircuit")
    resistors, switches = [], {}
    for line in block.group(0).splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        resistor, switch = RESISTOR.match(words[0]), SWITCH.match(words[0])
        if resistor and int(resistor.group("bit") or resistor.group("leg_bit")) == bit:
            size = dict(re.findall(r"\b(w|l)=([0-9.]+)u\b", line))
            if len(words) < 5 or words[4] != "rppd" or set(size) != {"w", "l"}:
                raise MeasureError(f"{netlist}: cannot read {words[0]} as an rppd with w and l in um")
            resistors.append((words[0], words[1], words[2], float(size["w"]) * 1e-6, float(size["l"]) * 1e-6))
        elif switch and int(switch.group("bit")) == bit:
            switches[int(switch.group("leg"))] = words[1]
    if not any(name.startswith("xrvin") for name, *_ in resistors):
        raise MeasureError(f"{netlist}: network {bit} has no input resistor")
    return resistors, switches


def rppd_ohms(width, length):
    return RPPD_SHEET * length / (width + RPPD_WIDTH_OFFSET) + 2 * RPPD_HEAD / width


def vp_level(resistors, switches, ohms, vin, high, vref):
    """VP of one network with the input at vin and the legs in high driven low, by nodal analysis.

    Leg switches are plain resistors to ground (bit high) or to vref (bit low).
    """
    fixed = {"vin": vin, "vref": vref, "vss": 0.0}
    nodes = sorted({node for _, a, b, *_ in resistors for node in (a, b)} - set(fixed))
    index = {node: k for k, node in enumerate(nodes)}
    matrix, current = np.zeros((len(nodes), len(nodes))), np.zeros(len(nodes))
    branches = [(a, b, value) for (_, a, b, *_), value in zip(resistors, ohms)]
    branches += [(drain, "vss" if leg in high else "vref", SWITCH_OHMS) for leg, drain in switches.items()]
    for a, b, value in branches:
        conductance = 1.0 / value
        for near, far in ((a, b), (b, a)):
            if near not in index:
                continue
            matrix[index[near], index[near]] += conductance
            if far in index:
                matrix[index[near], index[far]] -= conductance
            else:
                current[index[near]] += conductance * fixed[far]
    vp = [node for node in nodes if node.startswith("vp")]
    if len(vp) != 1:
        raise MeasureError(f"the network holds {len(vp)} VP nodes, not one")
    return float(np.linalg.solve(matrix, current)[index[vp[0]]])


def weight_sigmas(netlist, pdk_root, vref):
    """Relative 1-sigma of every weight referred to the source, weight[k][j] / gain[k], from the
    rppd mismatch of the resistors on network k's VP side (0 where j <= k). The VF dividers set
    the threshold, not a weight, so they are left out.

    Each resistor's share is its sensitivity, taken by a 1 % change in a nodal solution of the
    network, times its sigma by the R3 mismatch equations with the kit's coefficients.
    """
    mismatch = rppd_mismatch(pdk_root)
    sigmas = [[0.0] * BITS for _ in range(BITS)]
    for bit in range(BITS - 1):
        resistors, switches = network_parts(netlist, bit)
        nominal = [rppd_ohms(width, length) for *_, width, length in resistors]
        # only the body varies, not the heads
        spread = [resistor_sigma(mismatch, width, length) * RPPD_SHEET * length / (width + RPPD_WIDTH_OFFSET) / value
                  for (*_, width, length), value in zip(resistors, nominal)]

        def referred(ohms, leg):
            low = vp_level(resistors, switches, ohms, 0.0, set(), vref)
            gain = vp_level(resistors, switches, ohms, 1.0, set(), vref) - low
            return (vp_level(resistors, switches, ohms, 0.0, {leg}, vref) - low) / gain

        for leg in switches:
            if leg <= bit:
                raise MeasureError(f"network {bit} has a leg of bit {leg}")
            reference = referred(nominal, leg)
            total = 0.0
            for position, sigma in enumerate(spread):
                moved = list(nominal)
                moved[position] *= 1.01
                total += ((referred(moved, leg) / reference - 1) / 0.01 * sigma) ** 2
            sigmas[bit][leg] = math.sqrt(total)
    return sigmas


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure(condition, folder, jobs=2, report=print, process=None):
    """Run the block decks at one condition and return what the model is fitted from.

    Writes folder/measured.json too. The network levels, the comparator's offset and its steps
    run in turn, because each places the next; the other runs go beside them, at most jobs
    ngspice processes at a time.
    """
    folder = Path(folder)
    for path in (condition.header, condition.netlist):
        if not Path(path).is_file():
            raise MeasureError(f"{path}: no such file")
    found = process_of(condition.header_text())
    if process is not None and process.lower() != found:
        raise MeasureError(f"the header's process is {found}, not {process}")
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise MeasureError("PDK_ROOT is not set")
    if jobs < 1:
        raise MeasureError(f"jobs must be at least 1, not {jobs}")
    vdd, params = condition.vdd, condition.params
    started, spent = clock.monotonic(), children_cpu()

    def run(name, deck, values=None):
        began = clock.monotonic()
        report(f"{name}: running")
        simulate(condition, deck, folder / name, values)
        report(f"{name}: done in {clock.monotonic() - began:.1f} s")
        return folder / name

    def comparator():
        levels = network_levels(run("network_levels", DECKS / "network_levels.sp"), vdd, params["vref"])
        offsets = run("comparator_offsets", DECKS / "comparator_offsets.sp", {"threshold": levels["vf"][0]})
        result = comparator_levels(offsets, condition.netlist, vdd, pdk_root)
        result["centre"] = trip_centre(levels, result["offset"], params["vinlo"])
        report(f"steps around {result['centre']:.5f} V at the source")
        steps = run("comparator_steps", DECKS / "comparator_steps.sp", {"centre": result["centre"]})
        result["delays"] = step_delays(steps, vdd, condition.lsb)
        return levels, result

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        chain = pool.submit(comparator)
        others = {
            "tau": pool.submit(lambda: network_taus(run("network_tau", DECKS / "network_tau.sp"), vdd)),
            "delay": pool.submit(lambda: trim_delays(run("delay_codes", DECKS / "delay_codes.sp"), vdd)),
            "hold": pool.submit(lambda: hold_times(run("hold_times", DECKS / "hold_times.sp"), vdd)),
        }
        try:
            levels, comparator_result = chain.result()
            results = {name: future.result() for name, future in others.items()}
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise

    sigmas = weight_sigmas(condition.netlist, pdk_root, params["vref"])
    comparator_result["offset_source"] = (
        "offset and hysteresis from .dc sweeps of the input difference, up and down, with both inputs at "
        "the VF0 of the network levels")
    comparator_result["offset_sigma_source"] = (
        "comparator_dc estimate: each matched device's threshold moved by 2 mV in turn, its trip shift "
        "times the kit's threshold mismatch over sqrt(W L), summed in quadrature")
    measured = {
        "condition": {"vdd": vdd, "temp": condition.temp, "process": found},
        "lsb": condition.lsb,
        "network": {**levels, "tau": [float(tau) for tau in results["tau"]]},
        "comparator": comparator_result,
        "delay": results["delay"],
        "hold": results["hold"],
        "weight_sigma": max(max(row) for row in sigmas),
        "weight_sigma_each": sigmas,
        "weight_sigma_source": (
            "largest over every network and leg of weight[k][j] / gain[k] (each in weight_sigma_each), "
            "from the VP-side resistors' rppd smm_rsh, smm_w and smm_l of the kit's "
            "resistors_mod_mismatch.lib by the R3 mismatch equations, each resistor's sensitivity from a "
            "nodal solution of its network with 360 ohm switches and an ideal VIN"),
        "cpu_seconds": children_cpu() - spent,
        "wall_seconds": clock.monotonic() - started,
    }
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "measured.json").write_text(json.dumps(measured, indent=1) + "\n")
    report(f"measured at {found}, {vdd} V, {condition.temp} C in {measured['cpu_seconds']:.0f} CPU s; "
           f"written to {folder / 'measured.json'}")
    return measured


def locked_params():
    """The bench parameters of the typical corner in the locked limits."""
    limits = tomllib.loads((ROOT / "signoff" / "rotac.limits.toml").read_text())
    for corner in limits["corner"]:
        if corner["name"] == "tt":
            return dict(corner["params"])
    raise MeasureError("no tt corner in signoff/rotac.limits.toml")


def main():
    parser = argparse.ArgumentParser(description="Block runs for the model fit at one condition")
    parser.add_argument("header", help="the corner's sign-off header (models, options, .temp and .param vdd)")
    parser.add_argument("netlist", help="the cells netlist")
    parser.add_argument("folder")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--process", help="checked against the header's MOS corner")
    parser.add_argument("--jobs", type=int, default=2)
    defaults = locked_params()
    for name in ("vref", "ibias", "rsrc", "vinlo", "vinhi"):
        parser.add_argument(f"--{name}", type=float, default=defaults[name])
    arguments = parser.parse_args()
    params = {name: getattr(arguments, name) for name in ("vref", "ibias", "rsrc", "vinlo", "vinhi")}
    condition = Condition(str(Path(arguments.header).resolve()), str(Path(arguments.netlist).resolve()),
                          arguments.vdd, arguments.temp, params)
    measure(condition, Path(arguments.folder).resolve(), arguments.jobs, process=arguments.process)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"fit: {error}", file=sys.stderr)
        sys.exit(1)

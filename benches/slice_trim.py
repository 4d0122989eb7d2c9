"""ROTAC drawn slice trim curve"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.delay_post import paired_delays, transitions  # noqa: E402
from rotac import ngspice  # noqa: E402
from rotac.converter import vector  # noqa: E402
from rotac.waves import MeasureError, figure  # noqa: E402

CODES = 16
WORKERS = 4
CURVE = "trim_curve.csv"
SETTLE = 100e-9
# The input edges stand five times a delay that grows 1.37 times a code from 5 ns apart, and at
# least the 300 ns over which a delay line's falling delay recovers.
SPACING_FLOOR = 400e-9
DELAY_FIRST = 5e-9
DELAY_GROWTH = 1.37
POINTS = 4000

DECK = """ROTAC drawn slice trim curve, code {code}
.include {header}
.include {netlist}

* supplies: the slice on vdd, bench parts on vbench
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* bias tree as in the converter, bit 3's lines in use
vbias_supply vbias_supply 0 {vdd}
ibias_source vbias_supply ibias {ibias}
rbias_source vbias_supply ibias 10meg
xbias ibias pd icmp0 icmp1 icmp2 icmp3 icmp4 icmp5 idly0 idly1 idly2 idly3 idly4 idly5 vdd 0 bias
rcmp0 vdd icmp0 100k
rcmp1 vdd icmp1 100k
rcmp2 vdd icmp2 100k
rcmp4 vdd icmp4 100k
rcmp5 vdd icmp5 100k
rdly0 vdd idly0 100k
rdly1 vdd idly1 100k
rdly2 vdd idly2 100k
rdly4 vdd idly4 100k
rdly5 vdd idly5 100k

* slice under test in the bit 3 position, as the top level wires it
xdut vp vf bup trim3 trim2 trim1 trim0 low low icmp3 idly3 pd b g gd c vdd 0 slice

* comparator inputs 50 mV apart, so B stays put and G follows BUP
vvp vp 0 0.45
vvf vf 0 0.5

* trim code, power-down, hold and clear from logic drivers
vhigh high_level 0 {vdd}
vlow low_level 0 0
xtrim3 trim3 {t3}_level vbench 0 sg13g2_buf_1
xtrim2 trim2 {t2}_level vbench 0 sg13g2_buf_1
xtrim1 trim1 {t1}_level vbench 0 sg13g2_buf_1
xtrim0 trim0 {t0}_level vbench 0 sg13g2_buf_1
xpd pd low_level vbench 0 sg13g2_buf_1
xlow low low_level vbench 0 sg13g2_buf_1

* BUP from a standard-cell inverter: two rises and two falls, the second pair measured
vbup bupn_level 0 pwl(0 {vdd} {t1e} {vdd} {t1f} 0 {t2e} 0 {t2f} {vdd} {t3e} {vdd} {t3f} 0 {t4e} 0 {t4f} {vdd})
xbup bup bupn_level vbench 0 sg13g2_inv_1
xwire_bup bup 0 cparasitic c=7f

* load G, GD and C as in the top level: two hold compare gates, two decoder gates, the wires
xcompare g gd differ vdd 0 hold_compare
xchange gd c changed vdd 0 hold_compare
xfirst c 0 first vdd 0 decode_xor
xfirstlow c 0 firstlow vdd 0 decode_xor
xwire_b b 0 cparasitic c=6f
xwire_c c 0 cparasitic c=3f

.save v(g) v(gd)
.tran {step} {stop} 0 {step}
.end
"""


def spacing(code):
    return max(SPACING_FLOOR, 5 * DELAY_FIRST * DELAY_GROWTH ** code)


def run_length(code):
    """The run's stop time, whole picoseconds, as the deck writes it and the run is checked against."""
    return round((SETTLE + 4 * spacing(code)) * 1e12) * 1e-12


def trim_header(text, vdd, temp):
    """The corner's header at the trim condition: its process and passives, the trim supply and temperature."""
    text, temps = re.subn(r"(?m)^\.temp .*$", f".temp {temp:g}", text)
    text, supplies = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={vdd:g}", text)
    if temps != 1 or supplies != 1:
        raise MeasureError(f"the corner's header holds {temps} .temp and {supplies} .param vdd lines, not one each")
    return text


def deck_text(code, header, netlist, vdd, ibias):
    gap = spacing(code)
    edge = 0.1e-9
    moments = {f"t{k + 1}e": SETTLE + k * gap for k in range(4)}
    moments.update({f"t{k + 1}f": SETTLE + k * gap + edge for k in range(4)})
    levels = {f"t{bit}": "high" if code >> bit & 1 else "low" for bit in range(4)}
    return DECK.format(code=code, header=header, netlist=netlist, vdd=f"{vdd:g}", ibias=f"{ibias:g}",
                       step=f"{gap / POINTS:.4g}", stop=f"{run_length(code):.12g}",
                       **{name: f"{value:.6g}" for name, value in moments.items()}, **levels)


def delays(time, g, gd, vdd, code):
    """Rising and falling G to GD delay of the second rise and fall of G."""
    inputs = transitions(time, g, vdd)
    states = [rising for _, rising in inputs]
    if len(states) != 4 or states != [states[0], not states[0]] * 2:
        raise MeasureError(f"code {code}: G does not change four times, turning each time")
    measured = paired_delays(inputs, transitions(time, gd, vdd), f"code {code}")
    return (measured[2], measured[3]) if states[2] else (measured[3], measured[2])


def smallest_step(rise, fall):
    """The smallest ratio of a code's delay to the code below's, over both edges, and that code."""
    if len(rise) != len(fall) or len(rise) < 2:
        raise MeasureError("the trim curve needs the same number of rising and falling delays, two or more")
    ratios = [(min(rise[k] / rise[k - 1], fall[k] / fall[k - 1]), k) for k in range(1, len(rise))]
    return min(ratios)


def write_curve(path, rise, fall):
    path.write_text("code,rise_ns,fall_ns\n" + "".join(f"{code},{r * 1e9:.6g},{f * 1e9:.6g}\n"
                                                       for code, (r, f) in enumerate(zip(rise, fall))))


def read_curve(path):
    """Rising and falling delay of every code, in ns, from a curve this bench wrote."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"no trim curve: {error}") from None
    if not lines or lines[0] != "code,rise_ns,fall_ns":
        raise MeasureError(f"{path}: not a trim curve")
    rows = []
    for line in lines[1:]:
        try:
            code, rise, fall = line.split(",")
            rows.append((int(code), float(rise), float(fall)))
        except ValueError:
            raise MeasureError(f"{path}: unreadable line {line!r}") from None
    if [code for code, _, _ in rows] != list(range(CODES)):
        raise MeasureError(f"{path}: the codes are not 0 to {CODES - 1} in turn")
    return [rise for _, rise, _ in rows], [fall for _, _, fall in rows]


def run(code, folder, header, netlist, vdd, ibias):
    deck = folder / f"trim{code}.sp"
    deck.write_text(deck_text(code, header, netlist, vdd, ibias))
    time, vectors, _ = ngspice.transient(deck, run_length(code))
    return delays(time, vector(vectors, "g"), vector(vectors, "gd"), vdd, code)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, temp = float(os.environ["SIGNOFF_TRIMVDD"]), float(os.environ["SIGNOFF_TRIMTEMP"])
    header = folder / "trim_header.spice"
    header.write_text(trim_header(Path(os.environ["SIGNOFF_HEADER"]).read_text(), vdd, temp))
    netlist, ibias = os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_IBIAS"])
    print(f"{os.environ['SIGNOFF_PROCESS']} process at {vdd:g} V, {temp:g} C", flush=True)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda code: run(code, folder, header, netlist, vdd, ibias), range(CODES)))
    rise = [r for r, _ in results]
    fall = [f for _, f in results]
    write_curve(folder / CURVE, rise, fall)
    for code in range(CODES):
        figure(f"rise_ns_{code}", rise[code] * 1e9)
        figure(f"fall_ns_{code}", fall[code] * 1e9)
    ratio, code = smallest_step(rise, fall)
    figure("step_ratio_min", ratio)
    figure("step_ratio_min_code", code)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"slice_trim: {error}", file=sys.stderr)
        sys.exit(1)

"""Comparator operating-point post-processing on synthetic sweeps"""

import math

import numpy as np
import pytest

import benches.comparator_dc_post as post
from rotac.waves import MeasureError

VDD = 1.2
SHIFT = 0.002


def output(sweep, at):
    """An output that is high above the input difference at, switching over 20 uV."""
    return VDD * np.clip((sweep - at) / 20e-6 + 0.5, 0.0, 1.0)


def write_case(folder, name, up_at, down_at, moved, levels=None):
    for way, start, stop, at in (("up", -4e-3, 4e-3, up_at), ("down", 4e-3, -4e-3, down_at)):
        sweep = np.linspace(start, stop, 801)
        columns = {"v(out)": output(sweep, at), "moved": np.full_like(sweep, moved)}
        for name_level, value in (levels or {}).items():
            columns[name_level] = value(sweep)
        names = list(columns)
        lines = [" ".join(["v-sweep", *names])]
        lines += [" ".join(f"{value:.12e}" for value in [point, *(columns[key][k] for key in names)])
                  for k, point in enumerate(sweep)]
        (folder / f"comparator_dc_{name}_{way}.txt").write_text("\n".join(lines) + "\n")


SUBCIRCUIT = """.subckt {name} inp inn out ibias pd vdd vss
{lines}
.ends {name}
"""
PMOS = ("xinp", "xinn", "xmirrorp", "xfullp", "xinvp", "xcopyp", "xload2p", "xload2n", "xdecp", "xdecn", "xdsp", "xdsn")


def subcircuit(name, devices, skip=None, garble=None, scale=1.0):
    lines = []
    for k, device in enumerate(devices):
        if device == skip:
            continue
        kind = "pmos" if device in PMOS and not (name == "comparator" and device in ("xdecp", "xdecn")) else "nmos"
        width = f"{4 * scale:g}u" if device != garble else "4x"
        lines.append(f"{device} a b c d sg13_lv_{kind} w={width} l={0.25 * (k + 1):.2f}u ng=1")
    return SUBCIRCUIT.format(name=name, lines="\n".join(lines))


def write_netlist(path, skip=None, garble=None):
    # both subcircuits in one file, the decision one with other widths, as the bench's cells.spice holds them
    path.write_text("* test netlist\n" + subcircuit("comparator", post.DEVICES, skip, garble)
                    + subcircuit("comparator_decision", post.DECISION_DEVICES, skip, garble, scale=2.0))


def write_kit(root, nmos=0.004, pmos=0.002):
    path = root / post.MISMATCH_LIB
    path.parent.mkdir(parents=True)
    path.write_text(f".param sg13g2_lv_nmos_delvto_mm  = {nmos}\n.param sg13g2_lv_pmos_delvto_mm  = {pmos}\n")


def test_trip_reads_the_crossing_in_either_direction():
    sweep = np.linspace(-4e-3, 4e-3, 801)
    assert post.trip(sweep, output(sweep, 0.7e-3), VDD, True) == pytest.approx(0.7e-3, abs=1e-7)
    down = sweep[::-1]
    assert post.trip(down, output(down, -0.4e-3), VDD, False) == pytest.approx(-0.4e-3, abs=1e-7)


def test_trip_fails_on_the_wrong_direction_or_no_crossing():
    sweep = np.linspace(-4e-3, 4e-3, 801)
    with pytest.raises(MeasureError):
        post.trip(sweep, output(sweep, 0.7e-3), VDD, False)
    with pytest.raises(MeasureError):
        post.trip(sweep, np.zeros_like(sweep), VDD, True)


def test_trip_takes_the_first_crossing():
    sweep = np.linspace(-4e-3, 4e-3, 801)
    out = output(sweep, -1e-3) - output(sweep, 1e-3) + output(sweep, 2e-3)
    assert post.trip(sweep, out, VDD, True) == pytest.approx(-1e-3, abs=1e-7)


def test_sizes_read_width_length_and_type(tmp_path):
    write_netlist(tmp_path / "cells.spice")
    found = post.sizes(tmp_path / "cells.spice", post.DEVICES)
    assert found["xinp"] == pytest.approx((4e-6, 0.25e-6, "pmos"))
    assert found["xcopydiode"][1] == pytest.approx(3.5e-6)
    assert found["xdiodep"][2] == "nmos"
    assert found["xdecp"][2] == "nmos"


def test_sizes_read_the_named_subcircuit_only(tmp_path):
    write_netlist(tmp_path / "cells.spice")
    found = post.sizes(tmp_path / "cells.spice", post.DECISION_DEVICES, "comparator_decision")
    assert found["xinp"] == pytest.approx((8e-6, 0.25e-6, "pmos"))
    assert found["xdecp"][2] == "pmos"
    assert found["xcopyn"] == pytest.approx((8e-6, 5.5e-6, "nmos"))
    with pytest.raises(MeasureError):
        post.sizes(tmp_path / "cells.spice", post.DECISION_DEVICES, "comparator")


@pytest.mark.parametrize("change", [{"skip": "xdecn"}, {"garble": "xinvp"}])
def test_sizes_fail_on_a_missing_or_garbled_device(tmp_path, change):
    write_netlist(tmp_path / "cells.spice", **change)
    with pytest.raises(MeasureError):
        post.sizes(tmp_path / "cells.spice", post.DEVICES)


def test_sizes_fail_without_a_netlist(tmp_path):
    with pytest.raises(MeasureError):
        post.sizes(tmp_path / "none.spice", post.DEVICES)


def test_threshold_mismatch_reads_both_types(tmp_path):
    write_kit(tmp_path, nmos=0.0039, pmos=0.0022)
    assert post.threshold_mismatch(tmp_path) == pytest.approx({"nmos": 3.9e-9, "pmos": 2.2e-9})


def test_threshold_mismatch_fails_without_the_file_or_a_value(tmp_path):
    with pytest.raises(MeasureError):
        post.threshold_mismatch(tmp_path)
    path = tmp_path / post.MISMATCH_LIB
    path.parent.mkdir(parents=True)
    path.write_text(".param sg13g2_lv_nmos_delvto_mm = 0.004\n")
    with pytest.raises(MeasureError):
        post.threshold_mismatch(tmp_path)


def run_main(folder, monkeypatch, capsys, *circuit):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("PDK_ROOT", str(folder / "kit"))
    post.main(*circuit)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def sensitivities(devices=post.DEVICES):
    # unequal values, both signs, so a swapped device or a lost sign shows
    # a smaller step for the longer list keeps every shifted trip inside the sweep
    step = 0.1 if len(devices) < 20 else 0.06
    return {device: (k + 1) * step * (-1) ** k for k, device in enumerate(devices)}


def write_all(folder, devices=post.DEVICES, extra=None):
    levels = {"v(xdut.full)": lambda s: 0.6 - 100 * s, "v(xdut.mirror)": lambda s: 0.55 + 0 * s,
              "v(xdut.dectail)": lambda s: 0.08 + 0 * s, **(extra or {})}
    write_case(folder, "ref", 0.6e-3, -0.3e-3, 0.0, levels)
    for device, sensitivity in sensitivities(devices).items():
        shifted = sensitivity * SHIFT
        write_case(folder, device, 0.6e-3 + shifted, -0.3e-3 + shifted, SHIFT)
    write_netlist(folder / "cells.spice")
    write_kit(folder / "kit")


def test_main_gives_offset_levels_sensitivities_and_sigma(tmp_path, monkeypatch, capsys):
    write_all(tmp_path)
    figures = run_main(tmp_path, monkeypatch, capsys)
    assert figures["offset_mv"] == pytest.approx(0.15, abs=1e-3)
    assert figures["hysteresis_input_mv"] == pytest.approx(0.9, abs=1e-3)
    assert figures["stage_trip_mv"] == pytest.approx((0.6 - 100 * 0.6e-3 - 0.55) * 1e3, abs=0.1)
    assert figures["mirror_level_mv"] == pytest.approx(550, abs=0.1)
    assert figures["decision_tail_mv"] == pytest.approx(80, abs=0.1)
    found = post.sizes(tmp_path / "cells.spice", post.DEVICES)
    total = 0.0
    for device, sensitivity in sensitivities().items():
        width, length, kind = found[device]
        share = abs(sensitivity) * (4e-9 if kind == "nmos" else 2e-9) / math.sqrt(width * length)
        assert figures[f"sensitivity_{device}"] == pytest.approx(sensitivity, abs=2e-3)
        assert figures[f"share_{device}_mv"] == pytest.approx(share * 1e3, rel=2e-2)
        total += share ** 2
    assert figures["offset_sigma_estimate_mv"] == pytest.approx(math.sqrt(total) * 1e3, rel=1e-2)


def test_main_fails_on_a_missing_case(tmp_path, monkeypatch, capsys):
    write_all(tmp_path)
    (tmp_path / "comparator_dc_xsinkp_down.txt").unlink()
    with pytest.raises(MeasureError):
        run_main(tmp_path, monkeypatch, capsys)


def test_main_fails_on_a_garbled_case(tmp_path, monkeypatch, capsys):
    write_all(tmp_path)
    path = tmp_path / "comparator_dc_xinp_up.txt"
    path.write_text(path.read_text().replace("e-03", "e-O3", 5))
    with pytest.raises(MeasureError):
        run_main(tmp_path, monkeypatch, capsys)


def test_main_fails_on_swapped_sweeps(tmp_path, monkeypatch, capsys):
    write_all(tmp_path)
    up, down = tmp_path / "comparator_dc_ref_up.txt", tmp_path / "comparator_dc_ref_down.txt"
    text = up.read_text()
    up.write_text(down.read_text())
    down.write_text(text)
    with pytest.raises(MeasureError):
        run_main(tmp_path, monkeypatch, capsys)


def write_decision(folder):
    # a PMOS decision tail 0.15 V below the supply, a second tail at 0.21 V
    write_all(folder, post.DECISION_DEVICES,
              {"v(xdut.dectail)": lambda s: VDD - 0.15 + 0 * s, "v(xdut.tail2)": lambda s: 0.21 + 0 * s})


def test_main_reads_the_decision_comparator(tmp_path, monkeypatch, capsys):
    write_decision(tmp_path)
    figures = run_main(tmp_path, monkeypatch, capsys, "comparator_decision")
    assert figures["offset_mv"] == pytest.approx(0.15, abs=1e-3)
    assert figures["decision_tail_mv"] == pytest.approx(150, abs=0.1)
    assert figures["second_tail_mv"] == pytest.approx(210, abs=0.1)
    found = post.sizes(tmp_path / "cells.spice", post.DECISION_DEVICES, "comparator_decision")
    total = 0.0
    for device, sensitivity in sensitivities(post.DECISION_DEVICES).items():
        width, length, kind = found[device]
        share = abs(sensitivity) * (4e-9 if kind == "nmos" else 2e-9) / math.sqrt(width * length)
        assert figures[f"sensitivity_{device}"] == pytest.approx(sensitivity, abs=2e-3)
        assert figures[f"share_{device}_mv"] == pytest.approx(share * 1e3, rel=2e-2)
        total += share ** 2
    assert "share_xsinkp_mv" not in figures
    assert figures["offset_sigma_estimate_mv"] == pytest.approx(math.sqrt(total) * 1e3, rel=1e-2)


def test_main_fails_on_a_decision_case_missing_or_an_unknown_subcircuit(tmp_path, monkeypatch, capsys):
    write_decision(tmp_path)
    with pytest.raises(MeasureError):
        run_main(tmp_path, monkeypatch, capsys, "comparator_fast")
    (tmp_path / "comparator_dc_xcrossn_up.txt").unlink()
    with pytest.raises(MeasureError):
        run_main(tmp_path, monkeypatch, capsys, "comparator_decision")


def test_main_fails_on_the_decision_levels_missing(tmp_path, monkeypatch, capsys):
    write_all(tmp_path, post.DECISION_DEVICES)
    with pytest.raises(MeasureError):
        run_main(tmp_path, monkeypatch, capsys, "comparator_decision")

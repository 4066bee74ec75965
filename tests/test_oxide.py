"""Gate-oxide stress reader: netlist parse, flattening, raw file and the worst device."""

import os
import tomllib
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import adcrun  # noqa: E402
import oxide  # noqa: E402

CELLS = """* two levels, a thick-oxide device, a capacitor and a continued line
.subckt inv IN OUT VDD VSS
XN OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u $ comment
XP OUT IN VDD VDD
+ sg13_lv_pmos w=2u l=0.13u
XH OUT IN VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends inv
.subckt top A Y VDD VSS
X1 A MID VDD VSS inv
XC MID VSS cap_cmim w=5u l=5u
M2 Y MID VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends top
"""

DECK = """* deck
V1 vdd 0 1.2
XT in out vdd 0 top
.control
save all
XQ this line is in the control section
.endc
.end
"""


def devices_of(cells=CELLS, deck=DECK):
    return oxide.flatten(*oxide.parse([(cells, "cells.spice"), (deck, "deck.sp")]))


def test_flatten_names():
    devices, thick = devices_of()
    assert thick == 1
    # (name, drain, gate, source): ports take the parent's nodes, inner nodes the instance path
    assert devices == [
        ("xt.x1.xn", "xt.mid", "in", "0"),
        ("xt.x1.xp", "xt.mid", "in", "vdd"),
        ("xt.m2", "out", "xt.mid", "0"),
    ]
    assert oxide.nodes_of(devices) == ["xt.mid", "in", "vdd", "out"]


def waves_for(**levels):
    """Waveforms of 5 points; each node given as a list or a constant."""
    waves = {"time": np.arange(5) * 1e-9}
    for node, value in levels.items():
        waves[node.replace("__", ".")] = np.broadcast_to(np.asarray(value, dtype=float), (5,)).copy()
    return waves


def test_known_answer_gate_to_drain():
    devices, _ = devices_of()
    # XN: gate 'in' peaks at 1.5 V while its drain xt.mid sits at -0.25 V: VGD 1.75 V, VGS 1.5 V.
    # Half or double, or the drain taken as source, gives another number or label.
    waves = waves_for(xt__mid=[0, 0, -0.25, 0, 0], **{"in": [0, 0.5, 1.5, 0.5, 0]}, vdd=1.2, out=0.3)
    value, device, kind = oxide.worst(devices, waves)
    assert value == pytest.approx(1.75, abs=1e-9)
    assert device == "xt.x1.xn"
    assert kind == "VGD"


def test_known_answer_negative_gate_to_source():
    devices, _ = devices_of()
    # XP: gate 'in' at -0.4 V under a 1.2 V source: |VGS| 1.6 V, from a negative difference
    waves = waves_for(xt__mid=1.0, **{"in": [0, -0.4, 0, 0, 0]}, vdd=1.2, out=0.9)
    value, device, kind = oxide.worst(devices, waves)
    assert value == pytest.approx(1.6, abs=1e-9)
    assert (device, kind) == ("xt.x1.xp", "VGS")


@pytest.mark.parametrize("first, second, expected", [(1.4, 1.1, "xt.x1.xn"), (1.1, 1.4, "xt.m2")])
def test_worst_in_both_orders(first, second, expected):
    devices, _ = devices_of()
    # XN's gate is 'in' and M2's is xt.mid, XN's drain; each node trails the other by 50 mV where
    # the other peaks, so XN sees max(first, second - 0.05) and M2 max(second, first - 0.05)
    waves = waves_for(xt__mid=[first - 0.05, second, 0, 0, 0], **{"in": [first, second - 0.05, 0, 0, 0]},
                      vdd=0.0, out=0.0)
    value, device, kind = oxide.worst(devices, waves)
    assert device == expected
    assert value == pytest.approx(max(first, second), abs=1e-9)


def test_missing_node_fails():
    devices, _ = devices_of()
    waves = waves_for(xt__mid=0.0, **{"in": 1.0}, vdd=1.2)
    with pytest.raises(RuntimeError, match="node out is not in the waveforms"):
        oxide.worst(devices, waves)


def test_unreadable_value_fails():
    devices, _ = devices_of()
    waves = waves_for(xt__mid=0.0, **{"in": [0, float("nan"), 0, 0, 0]}, vdd=1.2, out=0.0)
    with pytest.raises(RuntimeError, match="node in has a value"):
        oxide.worst(devices, waves)


@pytest.mark.parametrize("line", [
    "X1 A MID inv_missing_port",
    "M2 Y MID VSS sg13_lv_nmos w=1u",
    "Q2 Y MID VSS npn",
    "XZ Y sg13_lv_nmos w=1u",
])
def test_garbled_device_line_fails(line):
    cells = CELLS.replace("M2 Y MID VSS VSS sg13_lv_nmos w=1u l=0.13u", line)
    assert line in cells
    with pytest.raises(RuntimeError):
        devices_of(cells=cells)


def test_unknown_cell_fails():
    with pytest.raises(RuntimeError, match="no subcircuit nokit_nmos"):
        devices_of(cells=CELLS.replace("sg13_lv_nmos w=1u l=0.13u $", "nokit_nmos w=1u l=0.13u $"))


def test_no_device_fails():
    with pytest.raises(RuntimeError, match="no thin-oxide MOS"):
        devices_of(deck="* deck\nV1 vdd 0 1.2\n.end\n")
    with pytest.raises(RuntimeError, match="no thin-oxide MOS"):
        oxide.worst([], waves_for(vdd=1.2))


def write_raw(path, names, values, points=None):
    count = len(names)
    points = values.shape[0] if points is None else points
    header = ["Title: * deck", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {count}",
              f"No. Points: {points}", "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    with open(path, "wb") as f:
        f.write(("\n".join(header) + "\nBinary:\n").encode())
        f.write(values.astype("<f8").tobytes())


def test_raw_file(tmp_path):
    values = np.array([[0.0, 1.0, 2.0], [1e-9, 1.5, -0.5]])
    write_raw(tmp_path / "x.raw", ["time", "v(xt.mid)", "IN"], values)
    waves = oxide.read_raw(tmp_path / "x.raw")
    assert list(waves) == ["time", "xt.mid", "in"]
    assert waves["xt.mid"].tolist() == [1.0, 1.5]
    assert waves["in"].tolist() == [2.0, -0.5]


def test_short_raw_file_fails(tmp_path):
    values = np.array([[0.0, 1.0, 2.0], [1e-9, 1.5, -0.5]])
    write_raw(tmp_path / "x.raw", ["time", "v(a)", "v(b)"], values, points=3)
    with pytest.raises(RuntimeError, match="values for 3 variables of 3 points"):
        oxide.read_raw(tmp_path / "x.raw")


def test_deck_writes_raw_after_the_transient():
    body = "* t\n.control\nsave a\ntran 100p 10n 0 100p\nmeas tran x find v(a) at=1n\n.endc\n"
    text = adcrun.with_oxide_raw(body, ["save b c"]).splitlines()
    assert text[2:6] == ["save a", "save b c", "tran 100p 10n 0 100p", "write oxide.raw"]
    with pytest.raises(RuntimeError, match="'tran' lines"):
        adcrun.with_oxide_raw(body.replace("tran ", "op "), ["save b"])


def test_converter_netlist_parses():
    # every parent cell the whole-converter benches include, over the schematic leaf cells
    cells = tomllib.load(open(os.path.join(ROOT, "signoff", "adc.toml"), "rb"))["library"]["cells"]
    files = [(open(os.path.join(ROOT, "cells", f"{cell}.spice")).read(), cell) for cell in cells]
    files += [(open(os.path.join(ROOT, parent)).read(), parent) for parent in adcrun.PARENTS]
    files.append((open(os.path.join(ROOT, "benches", "adc_tb.sp")).read(), "adc_tb.sp"))
    devices, _ = oxide.flatten(*oxide.parse(files))
    names = {d[0] for d in devices}
    # ten bootstrapped switches, each with its pass device on the boosted gate
    passes = [d for d in devices if d[0].endswith(".xms")]
    assert len(passes) == 10
    assert all(gate.endswith(".g") for _, _, gate, _ in passes)
    assert "xadc.xcore.xinp.xm3" in names

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import ordermeas  # noqa: E402
import orderrun  # noqa: E402

EDGE = 1e-9
VDD = 1.2
VREFN = 0.35


def ramp(time, start, stop, low, high, rising):
    """A straight edge from one level to the other between start and stop."""
    fraction = np.clip((time - start) / (stop - start), 0, 1)
    return low + (high - low) * (fraction if rising else 1 - fraction)


def waves(input_n_fall=1.5e-9, link_fall=1.7e-9, clock_rise=2.0e-9, tra_fall=None):
    time = np.arange(0, 10e-9, 1e-12)
    flat = np.full_like(time, VREFN)
    w = {
        "time": time,
        "xrst": ramp(time, 1.2e-9, 1.3e-9, 0, VDD, rising=False),
        "xp": flat, "xn": flat, "vrefn": flat,
        "xmda.topp": flat, "xmda.topn": flat,
        "tra": np.zeros_like(time) if tra_fall is None else ramp(time, tra_fall, tra_fall + 1e-10, 0, VDD, False),
        "xcore.xinp.g": ramp(time, 1.5e-9, 1.6e-9, 0, 1.7, rising=False),
        "xcore.xinn.g": ramp(time, input_n_fall, input_n_fall + 1e-10, 0, 1.7, rising=False),
        "xmda.xolp.g": ramp(time, link_fall, link_fall + 1e-10, 0, 1.6, rising=False),
        "xmda.xoln.g": ramp(time, link_fall, link_fall + 1e-10, 0, 1.6, rising=False),
        "cka": ramp(time, clock_rise, clock_rise + 1e-10, 0, VDD, rising=True),
    }
    return w


SWITCHES, CHAIN = orderrun.ORDER["s"]


def gaps(w):
    found, _ = ordermeas.edge_gaps(w, EDGE, SWITCHES, CHAIN, VDD)
    return {label: 1e12 * gap for label, gap in found}


def test_known_gaps():
    # X reset at VREFN at 1.2 + 0.1 * 0.85 / 1.2 ns, each released gate 50 mV below its level
    instant = 1.2e-9 + 1e-10 * (VDD - VREFN) / VDD
    found = gaps(waves())
    assert found["input"] == pytest.approx(1e12 * (1.5e-9 + 1e-10 * 0.05 / 1.7 - instant), abs=0.5)
    assert found["link"] == pytest.approx(200.0 + 1e12 * 1e-10 * (0.05 / 1.6 - 0.05 / 1.7), abs=0.5)
    assert found["clock"] == pytest.approx(1e12 * (2.0e-9 + 1e-10 * 0.05 / VDD - 1.7e-9 - 1e-10 * 0.05 / 1.6),
                                           abs=0.5)
    assert 225 < found["input"] < 240


def test_swapped_edges_give_a_negative_gap():
    found = gaps(waves(link_fall=1.45e-9))
    assert found["link"] < -40


def test_later_side_sets_the_gap_in_either_order():
    late_n = gaps(waves(input_n_fall=1.55e-9))
    w = waves(input_n_fall=1.5e-9)
    w["xcore.xinp.g"], w["xcore.xinn.g"] = ramp(w["time"], 1.55e-9, 1.65e-9, 0, 1.7, False), w["xcore.xinp.g"]
    late_p = gaps(w)
    assert late_n["link"] == pytest.approx(late_p["link"], abs=0.1)
    assert late_n["link"] == pytest.approx(150.0, abs=1.0)
    assert late_n["input"] == pytest.approx(gaps(waves())["input"], abs=0.1)


def test_later_instant_switch_sets_the_instant():
    # C1's top-plate switch left on in S and opening after the X reset
    found = gaps(waves(tra_fall=1.35e-9))
    later = 1.35e-9 + 1e-10 * (VDD - VREFN) / VDD
    assert found["input"] == pytest.approx(1e12 * (1.5e-9 + 1e-10 * 0.05 / 1.7 - later), abs=0.5)


def test_missing_clock_edge_fails():
    w = waves()
    w["cka"] = np.zeros_like(w["time"])
    with pytest.raises(ValueError):
        gaps(w)


def test_missing_node_fails():
    w = waves()
    del w["xmda.xoln.g"]
    with pytest.raises(KeyError):
        gaps(w)


def test_no_sampling_switch_on_fails():
    w = waves()
    w["xrst"] = np.zeros_like(w["time"])
    with pytest.raises(ValueError):
        gaps(w)


def test_clock_high_at_the_edge_fails():
    w = waves()
    w["cka"] = np.full_like(w["time"], VDD)
    with pytest.raises(ValueError):
        gaps(w)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("time xrst tra\n1e-9 1.2\n")
    with pytest.raises(ValueError):
        ordermeas.load(str(path))


def test_table_round_trip(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("time xrst\n0 1.2\n1e-9 0.5\n")
    w = ordermeas.load(str(path))
    assert w["xrst"][1] == pytest.approx(0.5)

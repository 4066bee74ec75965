"""Readings of the whole-converter runner: code bits, frozen digit and source currents."""

import os
import re
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import adcrun  # noqa: E402

VDD = 1.2


def bits(code, valid=VDD):
    results = {f"bit{k}": f"{VDD if code >> k & 1 else 0.0}" for k in range(10)}
    results["valid"] = f"{valid}"
    return results


def test_code_known_answer():
    assert adcrun.code_of(bits(0b1000000101), "p", VDD) == 517


def test_code_bit_order():
    # 1 and 512 differ only in which end of the bus is high
    assert adcrun.code_of(bits(1), "p", VDD) == 1
    assert adcrun.code_of(bits(512), "p", VDD) == 512


def test_code_mid_level_fails():
    results = bits(3)
    results["bit4"] = "0.6"
    with pytest.raises(RuntimeError, match="no logic level"):
        adcrun.code_of(results, "p", VDD)


def test_code_needs_valid():
    with pytest.raises(RuntimeError, match="VALID"):
        adcrun.code_of(bits(3, valid=0.0), "p", VDD)


def test_code_missing_bit_fails():
    results = bits(3)
    del results["bit9"]
    with pytest.raises(RuntimeError, match="no result bit9"):
        adcrun.code_of(results, "p", VDD)


def test_code_garbled_bit_fails():
    results = bits(3)
    results["bit0"] = "1.2V"
    with pytest.raises(RuntimeError, match="bit0"):
        adcrun.code_of(results, "p", VDD)


@pytest.mark.parametrize("high, low, digit", [(VDD, VDD, 1), (0.0, 0.0, -1), (0.0, VDD, 0), (VDD, 0.0, 0)])
def test_digit(high, low, digit):
    assert adcrun.digit_of({"fh2": f"{high}", "fl2": f"{low}"}, "p", VDD, 2) == digit


def test_digit_mid_level_fails():
    with pytest.raises(RuntimeError, match="FL"):
        adcrun.digit_of({"fh2": "1.2", "fl2": "0.55"}, "p", VDD, 2)


def test_drawn_current_sign():
    # ngspice gives a source that delivers 500 uA as -500 uA
    assert adcrun.drawn({"i_vdd": "-5e-4"}, "p", "i_vdd") == pytest.approx(5e-4)
    assert adcrun.drawn({"i_vrefn": "1.6e-5"}, "p", "i_vrefn") == pytest.approx(-1.6e-5)


def test_timing_of_one_conversion():
    params = adcrun.timing("dc", 40.0)
    # reset released at 10 ns, S from the first rising edge at 20 ns, T1 at 60 ns, CODE read 2 ns
    # after the falling edge in the next S
    assert params["trelease"] == "10.0n"
    assert params["tstate"] == "19.5n"
    assert params["tphase"] == "60.0n"
    assert params["tres"] == "99.0n"
    assert params["tcode"] == "442.0n"
    assert params["tpow0"] == "20.0n" and params["tpow1"] == "420.0n"
    # the dc bench measures every transfer of whole conversions and reads the code, the transfer bench only T1
    assert params["whole"] == "1" and params["readout"] == "1"
    assert params["tstop"] == "445.0n"
    assert adcrun.timing("transfer", 40.0)["whole"] == "0"
    assert adcrun.timing("transfer", 40.0)["tstop"] == "100.5n"


def test_timing_follows_the_period():
    # at 30 MHz every time scales with the period and S still starts at the first edge
    params = adcrun.timing("dc", 33.3)
    assert float(params["tphase"].rstrip("n")) == pytest.approx(1.5 * 33.3)
    assert float(params["tstate"].rstrip("n")) == pytest.approx(33.3 / 2 - 0.5)
    assert float(params["trelease"].rstrip("n")) < float(params["tstate"].rstrip("n"))


def test_timing_without_readout():
    # T9 is read 0.3 ns before its end at 420 ns; the run ends 0.5 ns after that end
    params = adcrun.timing("dc", 40.0, readout=False)
    assert params["readout"] == "0"
    assert params["whole"] == "1"
    assert params["tstop"] == "420.5n"
    assert params["tphase"] == adcrun.timing("dc", 40.0)["tphase"]


def test_deck_gates_the_readout():
    text = open(os.path.join(adcrun.ROOT, "benches", "adc_tb.sp")).read()
    assert re.search(r"^\.csparam readout=\{readout\}$", text, re.M)
    gate = text.index("if readout > 0")
    assert gate < text.index("meas tran vbit") < text.index("echo \"result i_vcom") < text.index("result held")


def test_dc_inputs_cover_the_residue_range():
    points = adcrun.POINTS["dc"]
    assert "residue" not in adcrun.POINTS
    assert 8 <= len(points) <= 11
    assert len(set(points)) == len(points)
    # within 20 mV of each end, and a first residue 2 |vin| - VREF in the outer half of its range
    assert min(points) <= -0.48 and max(points) >= 0.48
    assert 2 * max(points) - 0.5 >= 0.45 and 2 * min(points) + 0.5 <= -0.45
    # exactly on +VREF/4, and just on either side of each threshold
    assert 0.125 in points
    for threshold in (0.125, -0.125):
        assert any(threshold - 0.004 <= v < threshold - 0.001 for v in points)
        assert any(threshold + 0.001 < v <= threshold + 0.004 for v in points)
    # no gap wider than a fifth of the range
    spread = sorted(points)
    assert max(b - a for a, b in zip(spread, spread[1:])) <= 0.2


def test_digit_of_a_transfer():
    results = {"fh3": "1.2", "fl3": "1.2", "fh4": "0.0", "fl4": "0.0", "fh": "0.0", "fl": "1.2"}
    assert adcrun.digit_of(results, "p", VDD, 3) == 1
    assert adcrun.digit_of(results, "p", VDD, 4) == -1
    with pytest.raises(RuntimeError, match="no result fh5"):
        adcrun.digit_of(results, "p", VDD, 5)


def test_deck_sets_the_point(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    text = adcrun.deck_text(-0.31, adcrun.timing("dc", 40.0))
    assert ".param vin=-0.31 tclk=40.0n" in text
    assert text.count(".param vin=") == 1
    assert f".include {tmp_path / 'cells.spice'}" in text


def test_wait_reports_cpu_not_wall_time():
    # a child that sleeps for one second uses almost no CPU
    process = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(1)"])
    code, cpu = adcrun.wait_with_usage(process, 30)
    assert code == 0
    assert cpu < 0.5


def test_wait_counts_a_busy_child():
    process = subprocess.Popen([sys.executable, "-c", "sum(range(20_000_000))"])
    code, cpu = adcrun.wait_with_usage(process, 60)
    assert code == 0
    assert cpu > 0.05


def test_wait_passes_exit_code():
    process = subprocess.Popen([sys.executable, "-c", "raise SystemExit(3)"])
    assert adcrun.wait_with_usage(process, 30)[0] == 3


def test_wait_ends_a_child_past_its_time():
    process = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(30)"])
    with pytest.raises(subprocess.TimeoutExpired):
        adcrun.wait_with_usage(process, 1)
    # killed and reaped: the process is gone
    with pytest.raises(ProcessLookupError):
        os.kill(process.pid, 0)


def test_sequencer_image_named_beside_the_deck(tmp_path):
    # ngspice folds d_cosim's path to lower case, so the deck must not carry the project path
    path = adcrun.seq_copy(str(tmp_path))
    text = open(path).read()
    assert 'sim_args=["./cyclic_seq.vvp"]' in text
    assert "$ROOT" not in text
    assert os.path.islink(tmp_path / "cyclic_seq.vvp")
    assert os.readlink(tmp_path / "cyclic_seq.vvp") == os.path.join(adcrun.ROOT, "build", "rtl", "cyclic_seq.vvp")

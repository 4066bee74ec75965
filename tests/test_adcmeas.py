import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import adcmeas  # noqa: E402

LSB = 1.0 / 1024


def vin_at(code):
    """Input whose ideal code is exactly the integer code (VREF = 0.5 V)."""
    return (code + 0.5) * LSB - 0.5


# code_error

def test_code_error_known_answer():
    vin = [vin_at(100), vin_at(500), vin_at(900)]
    offset, worst = adcmeas.code_error(vin, [101, 502, 903])
    assert offset == pytest.approx(2.0, abs=1e-9)
    assert worst == pytest.approx(1.0, abs=1e-9)


def test_code_error_r9_shift():
    # -0.3 V gives 205 where the ideal real code is 204.3
    offset, worst = adcmeas.code_error([-0.3], [205])
    assert offset == pytest.approx(0.7, abs=1e-9)
    assert worst == pytest.approx(0.0, abs=1e-9)


def test_code_error_sign_and_edge():
    # Code 0 spans -VREF to -VREF + 1 LSB, so -VREF + 0.5 LSB is ideal code 0
    offset, _ = adcmeas.code_error([-0.5 + 0.5 * LSB, 0.0], [0, 511])
    assert offset == pytest.approx(-0.25, abs=1e-9)
    offset, worst = adcmeas.code_error([0.0, 0.25], [512, 767])
    assert offset == pytest.approx(0.0, abs=1e-9)
    assert worst == pytest.approx(0.5, abs=1e-9)


def test_code_error_vref_scales_lsb():
    offset, _ = adcmeas.code_error([0.25], [767], vref=1.0)
    assert offset == pytest.approx(767 - (1.25 / (2.0 / 1024) - 0.5), abs=1e-9)
    assert offset == pytest.approx(127.5, abs=1e-9)


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 2, 0]])
def test_code_error_worst_in_any_order(order):
    vin = np.array([vin_at(200), vin_at(400), vin_at(600)])
    codes = np.array([200, 403, 601])
    offset, worst = adcmeas.code_error(vin[order], codes[order])
    assert offset == pytest.approx(1.5, abs=1e-9)
    assert worst == pytest.approx(1.5, abs=1e-9)


@pytest.mark.parametrize("vin, codes", [
    ([], []),
    (None, [1]),
    ([0.0, 0.1], [512]),
    ([0.0], [1024]),
    ([0.0], [-1]),
    ([0.0], [512.5]),
    ([math.nan], [512]),
    ([0.0], [math.nan]),
    (["x"], [512]),
])
def test_code_error_rejects(vin, codes):
    with pytest.raises(ValueError):
        adcmeas.code_error(vin, codes)


@pytest.mark.parametrize("vref, bits", [(0.0, 10), (-0.5, 10), (math.nan, 10), (0.5, 0), (0.5, 10.0)])
def test_code_error_rejects_settings(vref, bits):
    with pytest.raises(ValueError):
        adcmeas.code_error([0.0], [512], vref=vref, bits=bits)


# residue_deviation

def test_residue_known_answer():
    vin = [0.1, -0.2, 0.3]
    digits = [0, -1, 1]
    vout = [0.2 + 0.002, 0.1 + 0.001, 0.1 + 0.004]
    offset, worst = adcmeas.residue_deviation(vin, vout, digits)
    assert offset == pytest.approx(2.5, abs=1e-9)
    assert worst == pytest.approx(1.5, abs=1e-9)


def test_residue_digit_sign():
    # D = +1 subtracts VREF: 2 x 0.2 - 0.5 = -0.1
    offset, worst = adcmeas.residue_deviation([0.2], [-0.1], [1])
    assert offset == pytest.approx(0.0, abs=1e-9)
    offset, _ = adcmeas.residue_deviation([0.2], [-0.1], [1], vref=0.4)
    assert offset == pytest.approx(-100.0, abs=1e-9)


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_residue_worst_in_any_order(order):
    vin = np.array([0.0, 0.05, -0.05])
    digits = np.array([0, 0, 0])
    vout = 2 * vin + np.array([0.0, -0.003, 0.001])
    offset, worst = adcmeas.residue_deviation(vin[order], vout[order], digits[order])
    assert offset == pytest.approx(-1.0, abs=1e-9)
    assert worst == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("vin, vout, digits", [
    ([], [], []),
    ([0.1], [0.2], [2]),
    ([0.1], [0.2], [0.5]),
    ([0.1, 0.2], [0.2], [0]),
    ([0.1], [math.nan], [0]),
    ([0.1], None, [0]),
])
def test_residue_rejects(vin, vout, digits):
    with pytest.raises(ValueError):
        adcmeas.residue_deviation(vin, vout, digits)


def test_residue_reference_per_row():
    # the second transfer saw a 0.4 mV lower reference at the pins, which accounts for its output
    offset, worst = adcmeas.residue_deviation([0.2, 0.2], [-0.1, -0.0996], [1, 1], vref=[0.5, 0.4996])
    assert offset == pytest.approx(0.0, abs=1e-9)
    assert worst == pytest.approx(0.0, abs=1e-9)
    offset, worst = adcmeas.residue_deviation([0.2, 0.2], [-0.1, -0.0996], [1, 1], vref=0.5)
    assert offset == pytest.approx(0.2, abs=1e-9)
    assert worst == pytest.approx(0.2, abs=1e-9)


@pytest.mark.parametrize("vref", [[0.5], [0.5, -0.5], [0.5, "x"], -0.5])
def test_residue_reference_rejects(vref):
    with pytest.raises(ValueError):
        adcmeas.residue_deviation([0.2, 0.2], [-0.1, -0.1], [1, 1], vref=vref)


# grouped_residue_deviation

@pytest.mark.parametrize("transfer, group", [(1, "first"), (3, "mdac_a"), (9, "mdac_a"), (2, "mdac_b"), (8, "mdac_b")])
def test_transfer_group(transfer, group):
    assert adcmeas.transfer_group(transfer) == group


@pytest.mark.parametrize("transfer", [0, 10, 1.5, "x", None])
def test_transfer_group_rejects(transfer):
    with pytest.raises(ValueError):
        adcmeas.transfer_group(transfer)


GROUPED = dict(
    held=[0.1, -0.2, 0.3, -0.05, 0.2, -0.3],
    vout=[0.204, 0.102, 0.099, -0.1015, -0.0997, -0.0973],
    digits=[0, -1, 1, 0, 1, -1],
    transfers=[1, 1, 3, 5, 2, 4],
)


def test_grouped_residue_known_answer():
    # errors +4, +2 (first), -1, -1.5 (A), +0.3, +2.7 mV (B); one common offset would leave 2.75 mV
    offsets, worst = adcmeas.grouped_residue_deviation(**GROUPED)
    assert offsets["first"] == pytest.approx(3.0, abs=1e-9)
    assert offsets["mdac_a"] == pytest.approx(-1.25, abs=1e-9)
    assert offsets["mdac_b"] == pytest.approx(1.5, abs=1e-9)
    assert worst == pytest.approx(1.2, abs=1e-9)


@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4, 5], [5, 4, 3, 2, 1, 0], [2, 5, 0, 3, 1, 4]])
def test_grouped_residue_any_order(order):
    shuffled = {key: np.array(values)[order] for key, values in GROUPED.items()}
    offsets, worst = adcmeas.grouped_residue_deviation(**shuffled)
    assert offsets["mdac_b"] == pytest.approx(1.5, abs=1e-9)
    assert worst == pytest.approx(1.2, abs=1e-9)


def test_grouped_residue_worst_group_either_way():
    # the group with the larger spread decides, whichever it is
    swapped = dict(GROUPED, vout=[0.2032, 0.1028, 0.099, -0.1015, -0.0997, -0.0973])
    _, worst = adcmeas.grouped_residue_deviation(**swapped)
    assert worst == pytest.approx(1.2, abs=1e-9)
    wider = dict(GROUPED, vout=[0.205, 0.101, 0.099, -0.1015, -0.0997, -0.0973])
    _, worst = adcmeas.grouped_residue_deviation(**wider)
    assert worst == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("change", [
    dict(transfers=[1, 1, 3, 5, 2]),
    dict(transfers=[1, 1, 3, 5, 2, 11]),
    dict(digits=[0, -1, 1, 0, 1, 2]),
    dict(held=[0.1, -0.2, 0.3, float("nan"), 0.2, -0.3]),
    dict(vout=None),
])
def test_grouped_residue_rejects(change):
    with pytest.raises(ValueError):
        adcmeas.grouped_residue_deviation(**dict(GROUPED, **change))


# spare_time

def test_spare_known_answer():
    assert adcmeas.spare_time(25.0, 0.0) == pytest.approx(15.0)
    assert adcmeas.spare_time(62.0, 40.0) == pytest.approx(18.0)
    assert adcmeas.spare_time(62.0, 40.0, period_ns=33.3) == pytest.approx(11.3)


def test_spare_overrun_is_negative():
    assert adcmeas.spare_time(43.0, 0.0) == pytest.approx(-3.0)


@pytest.mark.parametrize("end, start", [(None, 0.0), (math.nan, 0.0), (0.0, 25.0), (10.0, 10.0), ("late", 0.0)])
def test_spare_rejects(end, start):
    with pytest.raises(ValueError):
        adcmeas.spare_time(end, start)


# power

def test_power_known_answer():
    currents = {"vdd": 4.0e-4, "vrefp": 1.0e-5, "vrefn": -1.0e-5, "vcom": 0.0}
    assert adcmeas.power(1.2, currents) == pytest.approx(0.504, rel=1e-12)
    assert adcmeas.power(1.14, {"vdd": 1e-3}) == pytest.approx(1.14, rel=1e-12)


@pytest.mark.parametrize("vdd, currents", [
    (1.2, {}),
    (1.2, None),
    (1.2, [4e-4]),
    (0.0, {"vdd": 4e-4}),
    (math.nan, {"vdd": 4e-4}),
    (1.2, {"vdd": math.nan}),
    (1.2, {"vdd": None}),
])
def test_power_rejects(vdd, currents):
    with pytest.raises(ValueError):
        adcmeas.power(vdd, currents)


# readers

def test_read_table():
    table = adcmeas.read_table(CASES / "dc" / "good" / "dc.txt", ["code", "vin"])
    assert list(table["code"]) == [101, 301, 514, 700, 901]
    assert table["vin"][0] == pytest.approx(vin_at(100))


@pytest.mark.parametrize("case", [
    "no_table", "missing_column", "garbled_cell", "nan_cell", "short_row", "header_only", "empty",
])
def test_read_table_rejects(case):
    with pytest.raises(ValueError):
        adcmeas.read_table(CASES / "dc" / case / "dc.txt", ["vin", "code"])


def test_read_power():
    vdd, currents = adcmeas.read_power(CASES / "dc" / "good" / "power.txt")
    assert vdd == 1.2
    assert currents == {"vdd": 4.5e-4, "vrefp": 1.5e-5, "vrefn": -1.0e-5, "vcom": 2.5e-6}


@pytest.mark.parametrize("case", ["no_power", "power_no_vdd", "power_garbled", "power_no_sources", "power_repeated"])
def test_read_power_rejects(case):
    with pytest.raises(ValueError):
        adcmeas.read_power(CASES / "dc" / case / "power.txt")


# post scripts

def run_post(script, folder, *arguments, **environment):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(folder)
    env.update(environment)
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / script), *arguments],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=60,
    )


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def test_post_dc_good():
    result = run_post("post_dc.py", CASES / "dc" / "good", "--points", "5", "--transfers", "6", SIGNOFF_VDD="1.2")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["offset_lsb"] == pytest.approx(1.5, abs=1e-4)
    assert values["max_error_lsb"] == pytest.approx(1.5, abs=1e-4)
    assert values["power_mw"] == pytest.approx(1.2 * 4.775e-4 * 1e3, abs=1e-4)
    # every transfer of the same conversions, three constants removed
    assert values["offset_first_mv"] == pytest.approx(3.0, abs=1e-4)
    assert values["offset_a_mv"] == pytest.approx(-1.25, abs=1e-4)
    assert values["offset_b_mv"] == pytest.approx(1.5, abs=1e-4)
    assert values["max_deviation_mv"] == pytest.approx(1.2, abs=1e-4)


@pytest.mark.parametrize("case, message", [
    ("no_table", "dc.txt"),
    ("no_power", "power.txt"),
    ("missing_column", "missing columns"),
    ("garbled_cell", "not a number"),
    ("nan_cell", "finite"),
    ("short_row", "cells"),
    ("header_only", "no data rows"),
    ("empty", "empty"),
    ("code_range", "outside"),
    ("fractional_code", "not integers"),
    ("power_no_vdd", "vdd_v"),
    ("power_garbled", "NAME AMPS"),
    ("power_no_sources", "no sources"),
    ("power_repeated", "twice"),
])
def test_post_dc_rejects(case, message):
    result = run_post("post_dc.py", CASES / "dc" / case)
    assert result.returncode != 0
    assert message in result.stderr
    assert "max_error_lsb" not in result.stdout


def test_post_dc_rejects_point_count():
    result = run_post("post_dc.py", CASES / "dc" / "good", "--points", "8")
    assert result.returncode != 0
    assert "expected 8" in result.stderr


def test_post_dc_rejects_supply_of_another_corner():
    result = run_post("post_dc.py", CASES / "dc" / "good", SIGNOFF_VDD="1.14")
    assert result.returncode != 0
    assert "corner" in result.stderr


def test_post_dc_needs_run_folder():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "post_dc.py")],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_post_dc_rejects_transfer_count():
    result = run_post("post_dc.py", CASES / "dc" / "good", "--transfers", "45")
    assert result.returncode != 0
    assert "expected 45" in result.stderr


@pytest.mark.parametrize("case, message", [
    ("residue_no_table", "residue.txt"),
    ("residue_bad_digit", "digits"),
    ("residue_missing_column", "missing columns"),
    ("residue_garbled_cell", "not a number"),
    ("residue_bad_transfer", "transfer"),
    ("residue_missing_group", "no transfer of group"),
    ("residue_far_reference", "pin reference"),
])
def test_post_dc_rejects_residue_table(case, message):
    # the codes and power of these folders are good: the residue table alone must fail the bench
    result = run_post("post_dc.py", CASES / "dc" / case)
    assert result.returncode != 0
    assert message in result.stderr
    assert "max_deviation_mv" not in result.stdout
    assert "max_error_lsb" not in result.stdout

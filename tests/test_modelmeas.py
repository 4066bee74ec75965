import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import modelmeas  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def sine_codes(amplitude_codes, cycles=127, count=4096, harmonic_dbc=None):
    n = np.arange(count)
    wave = amplitude_codes * np.sin(2 * np.pi * cycles * n / count + 0.3)
    if harmonic_dbc is not None:
        wave += amplitude_codes * 10 ** (harmonic_dbc / 20) * np.sin(2 * np.pi * 3 * cycles * n / count)
    return np.clip(np.floor(512 + wave), 0, 1023).astype(int)


# spectrum

def test_spectrum_ideal_quantizer():
    figures = modelmeas.spectrum(sine_codes(511.5 * 10 ** (-1 / 20)), 127)
    # an ideal 10-bit quantizer at -1 dBFS
    assert figures["sndr_db"] == pytest.approx(61.96 - 1, abs=0.3)
    assert figures["signal_dbfs"] == pytest.approx(-1.0, abs=0.05)
    assert figures["enob"] == pytest.approx((figures["sndr_db"] - 1.76) / 6.02)


def test_spectrum_half_amplitude_is_six_db_down():
    full = modelmeas.spectrum(sine_codes(500), 127)
    half = modelmeas.spectrum(sine_codes(250), 127)
    assert full["signal_dbfs"] - half["signal_dbfs"] == pytest.approx(6.02, abs=0.05)
    assert full["sndr_db"] - half["sndr_db"] == pytest.approx(6.02, abs=0.8)


def test_spectrum_harmonic_sets_sfdr():
    figures = modelmeas.spectrum(sine_codes(480, harmonic_dbc=-50), 127)
    assert figures["sfdr_db"] == pytest.approx(50, abs=0.3)
    assert figures["sndr_db"] < 50.5
    assert figures["power_dbfs"][3 * 127] == pytest.approx(figures["signal_dbfs"] - 50, abs=0.3)


def test_spectrum_near_nyquist():
    figures = modelmeas.spectrum(sine_codes(500, cycles=2047), 2047)
    assert figures["sndr_db"] > 60
    assert figures["frequency"][2047] == pytest.approx(2047 / 4096)


@pytest.mark.parametrize("codes, cycles", [
    (sine_codes(500)[:32], 3),
    (sine_codes(500), 128),
    (sine_codes(500), 2048),
    (sine_codes(500), 12.5),
    (np.append(sine_codes(500)[:-1], 1024), 127),
    (np.append(sine_codes(500)[:-1], -1), 127),
])
def test_spectrum_rejects(codes, cycles):
    with pytest.raises(ValueError):
        modelmeas.spectrum(codes, cycles)


# linearity

def ramp(widths):
    return np.repeat(np.arange(len(widths)), widths)


def test_linearity_uniform_ramp():
    codes, dnl, inl = modelmeas.linearity(ramp([50] + [10] * 1022 + [50]))
    assert codes[0] == 1 and codes[-1] == 1022
    assert np.max(np.abs(dnl)) == pytest.approx(0, abs=1e-12)
    assert np.max(np.abs(inl)) == pytest.approx(0, abs=1e-12)


def test_linearity_wide_and_missing_code():
    widths = [50] + [10] * 1022 + [50]
    widths[300] = 20
    widths[600] = 0
    codes, dnl, inl = modelmeas.linearity(ramp(widths))
    assert dnl[codes == 300][0] == pytest.approx(1.0, abs=0.01)
    assert dnl[codes == 600][0] == pytest.approx(-1.0, abs=0.01)
    # the wide code pushes the transfer curve up between the two, the missing one brings it back
    middle = inl[(codes > 300) & (codes < 600)]
    outside = inl[(codes < 300) | (codes > 600)]
    assert middle.mean() > outside.mean() + 0.9


@pytest.mark.parametrize("codes", [
    np.array([], dtype=int),
    np.arange(100),
    np.array([0.5] * 20000),
    np.append(ramp([50] + [10] * 1022 + [50]), 1024),
])
def test_linearity_rejects(codes):
    with pytest.raises(ValueError):
        modelmeas.linearity(codes)


# core bench and block parameters

def core_log(name="modelmeas_core.log"):
    return open(os.path.join(CASES, name)).read()


def test_core_slots_read():
    slots = modelmeas.core_slots(core_log(), 3)
    assert [s["digit"] for s in slots] == [1, -1, 1]
    assert slots[0]["held"] == pytest.approx(0.127)
    assert slots[0]["vref"] == pytest.approx(0.4995)
    assert slots[0]["vout"] == pytest.approx(-0.2455 + 0.0005)
    assert slots[1]["x_error"] == pytest.approx(-0.1e-3)


@pytest.mark.parametrize("count", [2, 4])
def test_core_slots_rejects_count(count):
    with pytest.raises(ValueError):
        modelmeas.core_slots(core_log(), count)


def test_core_slots_rejects_garbled():
    with pytest.raises(ValueError):
        modelmeas.core_slots(core_log().replace("error 0.5 mV", "error nan mV"), 3)


def test_core_slots_read_mdac():
    slots = modelmeas.core_slots(core_log("modelmeas_core_b.log"), 4)
    assert [s["mdac"] for s in slots] == ["A", "B", "A", "B"]
    assert [s["digit"] for s in slots] == [-1, -1, 1, 1]
    assert slots[1]["held"] == pytest.approx(-0.48)
    assert slots[1]["vout"] == pytest.approx(-0.46 + 0.3e-3)
    # a line without an MDAC is a first transfer of MDAC A
    assert {s["mdac"] for s in modelmeas.core_slots(core_log(), 3)} == {"A"}


def test_core_slots_rejects_unknown_mdac():
    with pytest.raises(ValueError):
        modelmeas.core_slots(core_log("modelmeas_core_b.log").replace("mdac B", "mdac C"), 4)


FIRST = [(1, 0.127), (-1, -0.127), (1, 0.49), (0, 0.0), (-1, -0.49)]
LATER = [(-1, -0.48), (1, 0.48)]


def synthetic_slots(offset, gain_error, ratio_a, offset_b, ratio_b=None, first=FIRST, later=LATER):
    ratio_b = ratio_a if ratio_b is None else ratio_b
    slots = []
    for digit, held in first:
        ideal = (1 + ratio_a) * held - ratio_a * digit * 0.5
        slots.append({"mdac": "A", "digit": digit, "held": held, "vref": 0.5,
                      "vout": ideal + offset + gain_error * ideal, "x_error": 0.0})
    for digit, held in later:
        ideal = (1 + ratio_b) * held - ratio_b * digit * 0.5
        slots.append({"mdac": "B", "digit": digit, "held": held, "vref": 0.5,
                      "vout": (1 + gain_error) * ideal + offset_b, "x_error": 0.0})
    return slots


def test_core_fit_known_answer():
    fit = modelmeas.core_fit(synthetic_slots(2e-3, -3e-4, 1.0, 0.9e-3), 1.0, 1.0)
    assert fit["offset_first"] == pytest.approx(2e-3, abs=1e-9)
    assert fit["gain_error"] == pytest.approx(-3e-4, abs=1e-9)
    assert fit["offset_b"] == pytest.approx(0.9e-3, abs=1e-9)
    assert fit["offset_a"] == pytest.approx(0.9e-3, abs=1e-9)


def test_core_fit_sign_of_offset_and_gain():
    fit = modelmeas.core_fit(synthetic_slots(-1e-3, 5e-4, 1.0, -0.4e-3), 1.0, 1.0)
    assert fit["offset_first"] == pytest.approx(-1e-3, abs=1e-9)
    assert fit["gain_error"] == pytest.approx(5e-4, abs=1e-9)
    assert fit["offset_b"] == pytest.approx(-0.4e-3, abs=1e-9)


def test_core_fit_two_end_slots():
    # the model bench's four slots: one first transfer and one MDAC B transfer at each end
    slots = synthetic_slots(0.3e-3, -2e-4, 1.0, 0.1e-3, first=[(-1, -0.49), (1, 0.49)])
    fit = modelmeas.core_fit(slots, 1.0, 1.0)
    assert fit["offset_first"] == pytest.approx(0.3e-3, abs=1e-9)
    assert fit["gain_error"] == pytest.approx(-2e-4, abs=1e-9)
    assert fit["offset_b"] == pytest.approx(0.1e-3, abs=1e-9)


def test_core_fit_order_of_slots():
    slots = synthetic_slots(0.3e-3, -2e-4, 1.0, 0.1e-3)
    forward = modelmeas.core_fit(slots, 1.0, 1.0)
    backward = modelmeas.core_fit(slots[::-1], 1.0, 1.0)
    for name in forward:
        assert backward[name] == pytest.approx(forward[name], abs=1e-12)


def test_core_fit_takes_the_ratios():
    # residues made with a ratio of 1.01 show no gain error against that ratio, and a clear
    # positive one (about 0.3%) against a ratio of 1
    slots = synthetic_slots(0.0, 0.0, 1.01, 0.0)
    assert modelmeas.core_fit(slots, 1.01, 1.01)["gain_error"] == pytest.approx(0, abs=1e-9)
    assert modelmeas.core_fit(slots, 1.0, 1.01)["gain_error"] == pytest.approx(3.0e-3, abs=0.3e-3)
    # MDAC B's constant against its own ratio: a ratio of 1.002 for C3 read as 1 leaves
    # 0.002 * (held - D VREF) = +-0.04 mV at each end, which cancels in the mean of both signs
    slots = synthetic_slots(0.0, 0.0, 1.0, 0.2e-3, ratio_b=1.002)
    assert modelmeas.core_fit(slots, 1.0, 1.002)["offset_b"] == pytest.approx(0.2e-3, abs=1e-9)
    fit = modelmeas.core_fit(slots, 1.0, 1.002)
    assert fit["offset_a"] == pytest.approx(0.2e-3 * 2.0 / 2.002, abs=1e-12)


def test_core_fit_rejects_one_digit_sign():
    slots = synthetic_slots(0, 0, 1, 0, first=[(1, 0.127), (1, 0.49), (0, -0.1)])
    with pytest.raises(ValueError):
        modelmeas.core_fit(slots, 1.0, 1.0)


def test_core_fit_rejects_missing_mdac_b():
    slots = [s for s in synthetic_slots(0, 0, 1, 0) if s["mdac"] == "A"]
    with pytest.raises(ValueError):
        modelmeas.core_fit(slots, 1.0, 1.0)


def test_core_fit_rejects_narrow_slots():
    slots = synthetic_slots(0, 0, 1, 0, first=[(1, 0.25), (-1, -0.25)])
    with pytest.raises(ValueError):
        modelmeas.core_fit(slots, 1.0, 1.0)
    with pytest.raises(ValueError):
        modelmeas.core_fit([], 1.0, 1.0)
    with pytest.raises(ValueError):
        modelmeas.core_fit(synthetic_slots(0, 0, 1, 0), 1.0, None)


def test_capacitor_ratio():
    assert modelmeas.capacitor_ratio(0.51e-12, 0.49e-12, 0.5e-12, 0.5e-12) == pytest.approx(1.0)
    assert modelmeas.capacitor_ratio(1e-12, 1e-12, 0.5e-12, 0.5e-12) == pytest.approx(2.0)
    assert modelmeas.capacitor_ratio(0.5e-12, 0.5e-12, 1e-12, 1e-12) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        modelmeas.capacitor_ratio(0.5e-12, -0.5e-12, 0.5e-12, 0.5e-12)
    with pytest.raises(ValueError):
        modelmeas.capacitor_ratio(0.5e-12, None, 0.5e-12, 0.5e-12)


def test_noise_gain_and_transfer_noise():
    assert modelmeas.noise_gain(1.0, 0.05e-12, 0.5e-12) == pytest.approx(2.1)
    assert modelmeas.transfer_noise(100e-6, 2.0, 150e-6) == pytest.approx(250e-6)
    assert modelmeas.transfer_noise(0.0, 2.0, 150e-6) == pytest.approx(150e-6)
    with pytest.raises(ValueError):
        modelmeas.transfer_noise(-1e-6, 2.0, 1e-6)
    with pytest.raises(ValueError):
        modelmeas.noise_gain(1.0, 0.05e-12, 0.0)


def test_results():
    log = "x\nresult gain 1088.9\nresult cin 1.1e-13\nother\n"
    assert modelmeas.results(log, ["gain", "cin"]) == {"gain": 1088.9, "cin": 1.1e-13}
    with pytest.raises(ValueError):
        modelmeas.results(log, ["onoise"])
    with pytest.raises(ValueError):
        modelmeas.results("result gain nan\n", ["gain"])
    with pytest.raises(ValueError):
        modelmeas.results("result gain \n", ["gain"])


# agreement

def test_residue_error_nominal_lsb():
    # one LSB is 2 VREF / 1024 = 0.977 mV with VREF = 0.5 V unless told otherwise
    assert modelmeas.residue_error_lsb([0.1], [0.1 + 0.977e-3]) == pytest.approx(1.0, abs=1e-3)
    assert modelmeas.residue_error_lsb([0.1], [0.1 - 0.4885e-3]) == pytest.approx(0.5, abs=1e-3)


def test_residue_error_known_answer():
    lsb = 2 * 0.5 / 1024
    assert modelmeas.residue_error_lsb([0.1, 0.2], [0.1 + 0.3 * lsb, 0.2 - 0.1 * lsb], 0.5) == pytest.approx(0.3)
    # twice the reference, half the figure
    assert modelmeas.residue_error_lsb([0.1], [0.1 + 2 * lsb], 1.0) == pytest.approx(1.0)


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 0, 2]])
def test_residue_error_worst_in_any_order(order):
    lsb = 2 * 0.5 / 1024
    model = np.array([0.1, -0.2, 0.3])
    transistors = model + np.array([0.1, -0.45, 0.2]) * lsb
    assert modelmeas.residue_error_lsb(model[order], transistors[order], 0.5) == pytest.approx(0.45)
    assert modelmeas.residue_error_lsb(transistors[order], model[order], 0.5) == pytest.approx(0.45)


@pytest.mark.parametrize("model, transistors, vref", [
    ([], [], 0.5),
    ([0.1, 0.2], [0.1], 0.5),
    ([0.1, math.nan], [0.1, 0.2], 0.5),
    ([0.1], [0.1], 0.0),
    ([0.1], [0.1], None),
])
def test_residue_error_rejects(model, transistors, vref):
    with pytest.raises(ValueError):
        modelmeas.residue_error_lsb(model, transistors, vref)

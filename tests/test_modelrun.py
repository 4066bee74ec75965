"""Scheduling and noise arithmetic of the model bench's block decks."""

import math
import re
import os
import sys
import threading
import time

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import modelrun  # noqa: E402

CAPS = {"cfp": 0.5e-12, "cfn": 0.5e-12, "wire_x": 0.01e-12, "wire_top": 0.01e-12}
COMPARATOR_LOG = "result gain 20\nresult onoise 2e-3\nresult cin 0.03e-12\n"
SAMPLING_LOG = "result input 50e-6\nresult transfer 150e-6\n"
# the sampling deck's capacitors in one sample: C1 1 % above CF on both sides, C3 equal to it
SAMPLE_CAPS = {"c1p": 0.505e-12, "c1n": 0.505e-12, "c3p": 0.5e-12, "c3n": 0.5e-12, "cfp": 0.5e-12,
               "cfn": 0.5e-12, "wire_x": 0.01e-12, "wire_top": 0.01e-12}
SAMPLING_DECK_LOG = SAMPLING_LOG + "".join(f"result cap_{name} {value}\n" for name, value in SAMPLE_CAPS.items())


def test_noise_known_answer():
    # comparator 100 uV through (1 + 1 + 0.05/0.5) = 2.1, with 150 uV of hold noise
    parameters, figures = modelrun.noise_parameters(COMPARATOR_LOG, SAMPLING_LOG, CAPS, 1.0)
    assert figures["comparator_noise_uv"] == pytest.approx(100.0)
    assert figures["noise_gain"] == pytest.approx(2.1)
    assert figures["cx_ff"] == pytest.approx(50.0)
    assert parameters["NOISE_SAMPLE"] == pytest.approx(50e-6)
    assert parameters["NOISE_TRANSFER"] == pytest.approx(math.hypot(210e-6, 150e-6))


def test_noise_rejects_comparator_off_its_trip_point():
    with pytest.raises(RuntimeError, match="trip point"):
        modelrun.noise_parameters(COMPARATOR_LOG.replace("gain 20", "gain 3"), SAMPLING_LOG, CAPS, 1.0)


def test_noise_rejects_missing_result():
    with pytest.raises(ValueError, match="transfer"):
        modelrun.noise_parameters(COMPARATOR_LOG, SAMPLING_LOG.split("\n")[0], CAPS, 1.0)


@pytest.mark.parametrize("cores, expected", [({0}, 1), ({2, 3}, 2), (set(range(8)), 3)])
def test_decks_at_once_follows_the_affinity(monkeypatch, cores, expected):
    monkeypatch.setattr(modelrun.os, "sched_getaffinity", lambda pid: cores)
    assert modelrun.decks_at_once(3) == expected


class Decks:
    """Stand-ins for the three ngspice decks, each busy for a fixed time."""

    def __init__(self, seconds, failing=None):
        self.seconds = seconds
        self.failing = failing
        self.running = 0
        self.most = 0
        self.lock = threading.Lock()

    def busy(self, name):
        with self.lock:
            self.running += 1
            self.most = max(self.most, self.running)
        time.sleep(self.seconds)
        with self.lock:
            self.running -= 1
        if name == self.failing:
            raise RuntimeError(f"{name}: ngspice exited 1")

    def core(self, folder, minutes):
        self.busy("core")
        return {"RATIO_A": 1.0, "RATIO_B": 1.0, "GAIN_ERROR": -1e-4, "OFFSET_FIRST": 1e-3}, 7.0

    def deck(self, folder, name, text, minutes):
        self.busy(name)
        return (COMPARATOR_LOG if name == "cmp_noise" else SAMPLING_DECK_LOG), 3.0


def stand_in(monkeypatch, decks, cores):
    monkeypatch.setattr(modelrun.os, "sched_getaffinity", lambda pid: cores)
    monkeypatch.setattr(modelrun, "nominal_core", decks.core)
    monkeypatch.setattr(modelrun, "run_deck", decks.deck)
    monkeypatch.setattr(modelrun, "with_models", lambda path: f"* {path}\n.control\n.endc\n")


def test_block_decks_run_side_by_side(monkeypatch, tmp_path):
    decks = Decks(0.5)
    stand_in(monkeypatch, decks, {0, 1, 2, 3})
    start = time.monotonic()
    parameters, figures, cpu = modelrun.block_parameters(str(tmp_path), 1)
    assert time.monotonic() - start < 1.0
    assert decks.most == 3
    assert cpu == pytest.approx(13.0)
    assert parameters["NOISE_TRANSFER"] == pytest.approx(math.hypot(211e-6, 150e-6))
    # the ratios are this sample's, the gain error and offsets the shared nominal core bench's
    assert parameters["RATIO_A"] == pytest.approx(1.01)
    assert parameters["RATIO_B"] == pytest.approx(1.0)
    assert parameters["GAIN_ERROR"] == -1e-4
    assert parameters["OFFSET_FIRST"] == 1e-3


def test_block_decks_one_at_a_time_on_one_core(monkeypatch, tmp_path):
    decks = Decks(0.2)
    stand_in(monkeypatch, decks, {5})
    modelrun.block_parameters(str(tmp_path), 1)
    assert decks.most == 1


@pytest.mark.parametrize("failing", ["core", "cmp_noise", "sampling_noise"])
def test_block_decks_fail_with_any_deck(monkeypatch, tmp_path, failing):
    stand_in(monkeypatch, Decks(0.05, failing=failing), {0, 1})
    with pytest.raises(RuntimeError, match=failing):
        modelrun.block_parameters(str(tmp_path), 1)


CLEAN = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Initial Transient Solution
slot 0 mdac A digit -1 ideal -0.48 V error 0.1 mV
"""


def test_check_log_passes_a_clean_run():
    modelrun.check_log("core", CLEAN)


@pytest.mark.parametrize("line", [
    "Note: Transient op started",
    "Error: RHS \"cfp\" invalid",
    "doAnalyses: TRAN:  Timestep too small; timestep too small",
])
def test_check_log_fails(line):
    with pytest.raises(RuntimeError):
        modelrun.check_log("core", CLEAN + line + "\n")


def core_deck(monkeypatch, text):
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "core.sp")
    monkeypatch.setattr(modelrun, "with_models", lambda deck: text if text is not None else open(path).read())


def test_core_deck_of_the_high_end_takes_slots_three_and_four_as_its_first(monkeypatch):
    core_deck(monkeypatch, None)
    text = modelrun.core_text((3, 4))
    assert re.search(r"^\.param slots=2$", text, re.M)
    assert re.search(r"^\.param vin1=0\.49 d1=1 b1=0$", text, re.M)
    assert re.search(r"^\.param vin2=0\.49 d2=1 b2=1$", text, re.M)
    low = modelrun.core_text((1, 2))
    assert re.search(r"^\.param vin1=-0\.49 d1=-1 b1=0$", low, re.M)
    assert re.search(r"^\.param vin2=-0\.49 d2=-1 b2=1$", low, re.M)
    assert "result cap_c1p" in text


def test_core_deck_without_a_slot_line_fails(monkeypatch):
    core_deck(monkeypatch, "* core\n.param slots=9\n.param vin1=-0.49 d1=-1 b1=0\n.control\n.endc\n")
    with pytest.raises(RuntimeError, match="vin3"):
        modelrun.core_text((3, 4))


def test_core_decks_of_one_sample_must_read_the_same_capacitors():
    same = {"cap_c1p": 5.0e-13, "cap_cfp": 5.1e-13}
    assert modelrun.same_capacitors([same, dict(same)]) == same
    with pytest.raises(RuntimeError, match="cap_cfp"):
        modelrun.same_capacitors([same, {"cap_c1p": 5.0e-13, "cap_cfp": 5.2e-13}])
    with pytest.raises(RuntimeError, match="cap_cfp"):
        modelrun.same_capacitors([{"cap_c1p": 5.0e-13, "cap_cfp": 5.2e-13}, same])


HEADER = """* tt sample 11
.lib /kit/models/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/models/cornerCAP.lib cap_typ_mismatch
.include /kit/models/sg13g2_bondpad.lib
.option seed=11 
.temp 27
"""


def test_nominal_header_takes_out_the_mismatch():
    nominal = modelrun.nominal_header(HEADER)
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt\n" in nominal
    assert ".lib /kit/models/cornerCAP.lib cap_typ\n" in nominal
    assert "seed" not in nominal and "mismatch" not in nominal
    assert ".temp 27" in nominal
    assert "sample" not in nominal
    # every sample of a corner gets the same nominal header
    assert modelrun.nominal_header(HEADER.replace("sample 11", "sample 12").replace("seed=11", "seed=12")) == nominal
    # a header that is already nominal stays as it is
    assert modelrun.nominal_header(nominal) == nominal


@pytest.mark.parametrize("header", [
    HEADER.replace("mos_tt_mismatch", "mos_tt_mismatch extra"),
    "* no libraries\n.temp 27\n",
])
def test_nominal_header_fails_where_it_cannot_take_out_the_mismatch(header):
    with pytest.raises(RuntimeError):
        modelrun.nominal_header(header)


def test_nominal_core_runs_once_for_all_samples(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(modelrun, "core_text", lambda slots: f"* core {slots}\n.include {header}\n.control\n.endc\n")
    runs = []

    def core_parameters(folder, minutes, texts):
        runs.append(texts)
        return {"GAIN_ERROR": -2e-4}, {}, 40.0

    monkeypatch.setattr(modelrun, "core_parameters", core_parameters)
    first = modelrun.nominal_core(str(tmp_path / "tt_sample_1"), 1)
    second = modelrun.nominal_core(str(tmp_path / "tt_sample_2"), 1)
    assert first == ({"GAIN_ERROR": -2e-4}, 40.0)
    assert second == ({"GAIN_ERROR": -2e-4}, 0.0)
    assert len(runs) == 1
    # the decks read the nominal header written beside the samples, never the sample's own
    assert all(str(header) not in text and "header.spice" in text for text in runs[0].values())
    # a changed netlist is another circuit and runs again
    netlist.write_text("* other cells\n")
    modelrun.nominal_core(str(tmp_path / "tt_sample_3"), 1)
    assert len(runs) == 2

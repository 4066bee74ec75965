import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "design"))

import plots  # noqa: E402
import power_split  # noqa: E402


# waves and transfer timing

def test_waves_read_by_name():
    time, waves = plots.read_waves(CASES / "plots_waves" / "good" / "waves.txt")
    assert len(time) == 9
    assert time[1] == pytest.approx(100e-9)
    assert waves["outd"][2] == pytest.approx(-0.3)
    assert waves["xd"][2] == pytest.approx(0.02)
    assert waves["det"][0] == pytest.approx(1.2)


@pytest.mark.parametrize("case", ["garbled", "short_row", "time_mismatch"])
def test_waves_bad_input_fails(case):
    with pytest.raises(plots.InputError):
        plots.read_waves(CASES / "plots_waves" / case / "waves.txt")


def test_waves_missing_file_fails():
    with pytest.raises(plots.InputError):
        plots.read_waves(CASES / "plots_waves" / "none" / "waves.txt")


def test_crossing_interpolates_and_tells_edges_apart():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.2, 1.2, 0.0]
    assert plots.crossing(time, values, 0.3, True, 0.0) == pytest.approx(0.25)
    assert plots.crossing(time, values, 0.3, False, 0.0) == pytest.approx(2.75)
    with pytest.raises(plots.InputError):
        plots.crossing(time, values, 0.3, True, 1.5)


def test_transfer_timing_known_answer():
    time, waves = plots.read_waves(CASES / "plots_waves" / "good" / "waves.txt")
    timing = plots.transfer_timing(time, waves, 100e-9, 1.2, 118.5e-9)
    assert timing["ramp_start_ns"] == pytest.approx(10.5)
    assert timing["coarse_end_ns"] == pytest.approx(12.5)
    assert timing["fine_end_ns"] == pytest.approx(18.5)
    assert timing["spare_ns"] == pytest.approx(21.5)


def test_transfer_timing_disagreeing_bench_fails():
    time, waves = plots.read_waves(CASES / "plots_waves" / "good" / "waves.txt")
    with pytest.raises(plots.InputError):
        plots.transfer_timing(time, waves, 100e-9, 1.2, 118.7e-9)


def test_bench_result_and_parameter(tmp_path):
    log = tmp_path / "point.log"
    log.write_text("result xp_min 0.25\nresult e2_end 1.18679E-07\n")
    assert plots.bench_result(log, "e2_end") == pytest.approx(118.679e-9)
    log.write_text("result e2_end 1e-7\nresult e2_end 2e-7\n")
    with pytest.raises(plots.InputError):
        plots.bench_result(log, "e2_end")
    log.write_text("result e2_end 1.1x\n")
    with pytest.raises(plots.InputError):
        plots.bench_result(log, "e2_end")
    deck = tmp_path / "point.sp"
    deck.write_text("* title\n.param vin=0.127 tclk=40.0n whole=0\n")
    assert plots.deck_parameter(deck, "vin") == pytest.approx(0.127)
    with pytest.raises(plots.InputError):
        plots.deck_parameter(deck, "tclk")
    with pytest.raises(plots.InputError):
        plots.deck_parameter(deck, "vdd")


# residue

def test_residue_points_known_answer():
    data = plots.table(CASES / "plots_residue" / "good" / "residue.txt",
                       ["transfer", "held", "digit", "vout", "vref"])
    deviation, groups, offsets, worst = plots.residue_points(data["held"], data["vout"], data["digit"],
                                                             data["transfer"], data["vref"])
    assert offsets["first"] == pytest.approx(1.2, abs=1e-6)
    assert offsets["mdac_b"] == pytest.approx(-0.3, abs=1e-6)
    assert offsets["mdac_a"] == pytest.approx(0.7, abs=1e-6)
    assert worst == pytest.approx(0.4, abs=1e-6)
    assert list(groups) == ["first", "first", "mdac_b", "mdac_b", "mdac_a", "mdac_a"]
    assert deviation == pytest.approx([-0.2, 0.2, -0.2, 0.2, -0.4, 0.4], abs=1e-6)


def test_residue_points_gain_and_digit_sign():
    # a residue of held - D vref (gain 1) or 2 held + D vref (digit sign swapped) is far off
    held = np.array([0.1, 0.2, -0.1])
    digits = np.array([1, 0, -1])
    right = 2 * held - digits * 0.5
    deviation, _, _, worst = plots.residue_points(held, right, digits, [1, 1, 1], 0.5)
    assert worst == pytest.approx(0.0, abs=1e-9)
    # errors of -100, -200 and +100 mV about their midpoint of -50 mV
    deviation, _, offsets, worst = plots.residue_points(held, held - digits * 0.5, digits, [1, 1, 1], 0.5)
    assert offsets["first"] == pytest.approx(-50.0, abs=1e-6)
    assert deviation == pytest.approx([-50.0, -150.0, 150.0], abs=1e-6)
    # errors of +1000, 0 and -1000 mV
    _, _, _, worst = plots.residue_points(held, 2 * held + digits * 0.5, digits, [1, 1, 1], 0.5)
    assert worst == pytest.approx(1000.0, abs=1e-6)


def test_residue_read_from_the_dc_bench(tmp_path):
    # the residue row's transfers come from the dc bench's conversions
    folder = tmp_path / "spec" / "dc" / "slow"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "plots_residue" / "good" / "residue.txt", folder)
    held, deviation, groups, offsets, worst = plots.residue_corner(str(tmp_path), "slow")
    assert offsets["mdac_a"] == pytest.approx(0.7, abs=1e-6)
    assert worst == pytest.approx(0.4, abs=1e-6)
    with pytest.raises(plots.InputError):
        plots.residue_corner(str(tmp_path), "tt")


def test_printed_figures_of_the_dc_bench(tmp_path):
    values = {"offset_lsb": 0.46, "power_mw": 0.594, "offset_first_mv": 0.11, "offset_a_mv": 0.2,
              "offset_b_mv": 0.14, "max_deviation_mv": 0.3445}
    for shift, corner in enumerate(plots.CORNERS):
        folder = tmp_path / "spec" / "dc" / corner
        folder.mkdir(parents=True)
        text = "".join(f"{name} = {value + shift}\n" for name, value in values.items())
        (folder / "command.log").write_text(text)
    rows = plots.printed_figures(str(tmp_path))
    assert len(rows) == 5
    assert rows[0].startswith("| dc offset removed | LSB | 0.46 | 1.46 | 2.46")
    assert rows[3].startswith("| residue constant, MDAC A | mV | 0.2 | 1.2 | 2.2")
    # a dc log without the residue constants fails
    (tmp_path / "spec" / "dc" / "fast" / "command.log").write_text("offset_lsb = 0.4\npower_mw = 0.9\n")
    with pytest.raises(plots.InputError):
        plots.printed_figures(str(tmp_path))


def test_residue_garbled_fails():
    with pytest.raises(plots.InputError):
        plots.table(CASES / "plots_residue" / "garbled" / "residue.txt", ["held"])


# model

def test_linearity_known_answer():
    code, dnl, inl = plots.read_linearity(CASES / "plots_linearity" / "good" / "linearity.txt")
    assert list(code) == [0, 1, 2, 3, 4]
    assert plots.worst_magnitude(dnl) == pytest.approx(-0.30)
    assert plots.worst_magnitude(inl) == pytest.approx(0.12)


@pytest.mark.parametrize("values, worst", [([0.3, -0.5, 0.1], -0.5), ([0.1, -0.5, 0.3], -0.5),
                                          ([-0.3, 0.5], 0.5), ([0.5, -0.3], 0.5)])
def test_worst_magnitude_in_any_order(values, worst):
    assert plots.worst_magnitude(values) == pytest.approx(worst)


@pytest.mark.parametrize("case", ["garbled", "decreasing", "none"])
def test_linearity_bad_input_fails(case):
    with pytest.raises(plots.InputError):
        plots.read_linearity(CASES / "plots_linearity" / case / "linearity.txt")


def test_spectrum_known_answer():
    frequency, power, figures = plots.read_spectrum(CASES / "plots_spectrum" / "good")
    assert frequency[np.argmax(power)] == pytest.approx(1.15e6)
    assert figures == {"sndr_db": 56.5, "sfdr_db": 68.2, "enob": 9.09}


@pytest.mark.parametrize("case", ["missing_figure", "repeated_figure", "no_log", "none"])
def test_spectrum_bad_input_fails(case):
    with pytest.raises(plots.InputError):
        plots.read_spectrum(CASES / "plots_spectrum" / case)


def test_first_tt_run_counts_samples_by_number(tmp_path):
    for name in ("tt_sample_10", "tt_sample_2", "slow_sample_1"):
        (tmp_path / name).mkdir()
    assert plots.first_tt_run(tmp_path) == str(tmp_path / "tt_sample_2")
    (tmp_path / "tt").mkdir()
    assert plots.first_tt_run(tmp_path) == str(tmp_path / "tt")


def test_first_tt_run_without_tt_fails(tmp_path):
    (tmp_path / "slow").mkdir()
    with pytest.raises(plots.InputError):
        plots.first_tt_run(tmp_path)
    with pytest.raises(plots.InputError):
        plots.first_tt_run(tmp_path / "none")


# power

def test_power_shares_known_answer():
    info, sources, pins = plots.read_power_split(CASES / "plots_power" / "good" / "power_split.txt")
    assert info["commit"] == "0000000" and info["code"] == "523"
    assert info["vin_v"] == pytest.approx(0.011)
    shares, total = plots.power_shares(info, sources, pins)
    expected = {
        "comparator": 0.240,
        "ramp sources": 0.180,
        "ramp control": 0.006,
        "bias": 0.024,
        "sub-ADCs and ladder": 0.030,
        "switch driver and bootstrap switches": 0.024,
        "reference charge": 0.0228,
    }
    for block, value in expected.items():
        assert shares[block] == pytest.approx(value, abs=1e-9), block
    assert total == pytest.approx(0.5268, abs=1e-9)
    assert sum(shares.values()) == pytest.approx(total, abs=1e-9)


def test_power_share_of_a_returning_reference_counts_positive():
    sources = {"vdd": 0.0, "vrefp": 0.0, "vrefn": -2e-6, "vcm": 0.0}
    pins = {"xlad:vrefn": ("vrefn", -2e-6)}
    shares, total = plots.power_shares({"vdd_v": 1.0}, sources, pins)
    assert shares["sub-ADCs and ladder"] == pytest.approx(2e-3)
    assert total == pytest.approx(2e-3)


@pytest.mark.parametrize("case", ["open_net", "unknown_block", "garbled", "no_source", "no_key", "none"])
def test_power_bad_input_fails(case):
    with pytest.raises(plots.InputError):
        plots.power_shares(*plots.read_power_split(CASES / "plots_power" / case / "power_split.txt"))


# results table

def test_values_read_by_row_and_corner():
    values = plots.read_values(CASES / "plots_values" / "good" / "values.csv")
    assert values[("spare", "slow")][0] == pytest.approx(19.8)
    assert values[("offset", "tt")][3] == "tt, sigma of 30 samples"
    assert values[("reset", "tt")][2] == "configured"


def test_values_gather_samples_and_pick_the_worst_against_the_limit():
    values = plots.read_values(CASES / "plots_values" / "samples" / "values.csv")
    samples, unit, netlist, where = values[("sndr", "tt")]
    assert samples == {1: pytest.approx(61.0), 2: pytest.approx(59.1), 3: pytest.approx(60.2)}
    assert (unit, netlist, where) == ("dB", "schematic", "tt sample")
    # the worst is the least against a lower limit and the greatest against an upper one,
    # whichever sample comes first in the file
    assert plots.worst_sample({"name": "sndr", "min": 55}, samples) == pytest.approx(59.1)
    assert plots.worst_sample({"name": "skew", "max": 1}, values[("skew", "tt")][0]) == pytest.approx(0.9)
    with pytest.raises(plots.InputError):
        plots.worst_sample({"name": "band", "min": 1, "max": 2}, samples)


def test_results_rows_sampled_row_names_its_worst_and_spread():
    config = {"specs": [{"name": "sndr", "figure": "model.sndr_db", "min": 55, "unit": "dB", "samples": 3,
                         "about": "model figure (model)"}],
              "benches": {"model": {"name": "model", "cell": ["cmp", "bias"]}}, "drawn": {"cmp"}}
    values = plots.read_values(CASES / "plots_values" / "samples" / "values.csv")
    values.pop(("skew", "tt"))
    rows = plots.results_rows(config, values, {"sndr": {"status": "pass"}}, {"bias"}, "[X]", "case")
    assert rows[0] == (f"| sndr | at least 55 over 3 samples at tt | dB | 59.1 (worst of 3 samples, 59.1 to 61) |  |  "
                       f"| model, parameters from {plots.DRAWN_LABEL} | [X] | met |")


@pytest.mark.parametrize("case", ["bad_corner", "short_row", "none", "sample_twice", "sample_statistic"])
def test_values_bad_input_fails(case):
    with pytest.raises(plots.InputError):
        plots.read_values(CASES / "plots_values" / case / "values.csv")


def test_report_items_and_schematic_cells():
    items, schematic = plots.read_report(CASES / "plots_report" / "good" / "report.json")
    assert items["sndr"]["pending"] == "not built"
    assert schematic == {"bias", "ladder", "sadc"}


@pytest.mark.parametrize("case", ["no_spec", "none"])
def test_report_bad_input_fails(case):
    with pytest.raises(plots.InputError):
        plots.read_report(CASES / "plots_report" / case / "report.json")


def test_netlist_label_from_the_record():
    spec = {"name": "row", "about": "a figure (RTL)"}
    drawn = {"cmp", "ramp"}
    assert plots.netlist_label(spec, "schematic", {"cmp", "bias"}, drawn, {"bias"}) == plots.DRAWN_LABEL
    assert plots.netlist_label(spec, "schematic", {"cmp", "bias"}, drawn, {"bias", "cmp"}) == "schematic"
    assert plots.netlist_label(spec, "layout", {"cmp", "ramp"}, drawn, set()) == "extracted"
    assert plots.netlist_label(spec, "configured", set(), drawn, set()) == "RTL"
    with pytest.raises(plots.InputError):
        plots.netlist_label(spec, "layout", {"bias"}, drawn, {"bias"})
    with pytest.raises(plots.InputError):
        plots.netlist_label(spec, "extracted", {"cmp"}, drawn, set())


def test_status_and_limit_text():
    spec = {"name": "row", "min": 4}
    assert plots.status_text(spec, {"status": "pass"}, True) == "met"
    assert plots.status_text(spec, {"status": "fail"}, True) == "missed"
    assert plots.status_text(spec, {"status": "fail", "pending": "x"}, False) == "open (signoff/pending)"
    assert plots.status_text(dict(spec, stretch=True), None, False) == "stretch, not run"
    with pytest.raises(plots.InputError):
        plots.status_text(spec, None, True)
    assert plots.limit_text({"name": "a", "min": 4}) == "at least 4"
    assert plots.limit_text({"name": "b", "max": 1, "corners": ["tt"]}) == "at most 1 (tt only)"
    assert plots.limit_text({"name": "c", "max": 10, "samples": 30, "statistic": "sigma"}) == \
        "sigma at most 10 over 30 samples at tt"
    with pytest.raises(plots.InputError):
        plots.limit_text({"name": "d"})


def test_results_rows_place_each_corner():
    config = {
        "specs": [{"name": "spare", "figure": "transfer.spare_ns", "min": 4, "unit": "ns", "about": "x (transistors)"},
                  {"name": "offset", "figure": "sadc.offset_mv", "max": 10, "unit": "mV",
                   "samples": 30, "statistic": "sigma"},
                  {"name": "sndr", "figure": "model.sndr_db", "min": 55, "unit": "dB"}],
        "benches": {"transfer": {"name": "transfer", "cell": ["cmp", "bias"]}},
        "drawn": {"cmp"},
    }
    values = plots.read_values(CASES / "plots_values" / "good" / "values.csv")
    values.pop(("reset", "tt"))
    items, _ = plots.read_report(CASES / "plots_report" / "good" / "report.json")
    rows = plots.results_rows(config, values, items, {"bias"}, "[X]", "case")
    assert rows[0] == f"| spare | at least 4 | ns | 21.3 | 19.8 | 20.9 | {plots.DRAWN_LABEL} | [X] | met |"
    # a row over mismatch samples runs at tt alone
    assert rows[1].startswith("| offset | sigma at most 10 over 30 samples at tt | mV | 7.1 (sigma of 30 samples) |  |  |")
    assert rows[2] == "| sndr | at least 55 | dB | not run | not run | not run |  |  | open (signoff/pending) |"


def test_results_rows_unknown_row_fails():
    config = {"specs": [], "benches": {}, "drawn": set()}
    values = plots.read_values(CASES / "plots_values" / "good" / "values.csv")
    with pytest.raises(plots.InputError):
        plots.results_rows(config, values, {}, set(), "[X]", "case")


def test_log_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("offset_lsb = 0.3160\nmax_error_lsb = 0.3760\n")
    assert plots.log_figures(log, ["offset_lsb"]) == {"offset_lsb": pytest.approx(0.316)}
    with pytest.raises(plots.InputError):
        plots.log_figures(log, ["power_mw"])


def test_replace_block():
    text = "head\n<!-- plots.py power begin -->\nold\n<!-- plots.py power end -->\ntail\n"
    assert plots.replace_block(text, "power", "new") == \
        "head\n<!-- plots.py power begin -->\nnew\n<!-- plots.py power end -->\ntail\n"
    with pytest.raises(plots.InputError):
        plots.replace_block(text, "results", "new")
    with pytest.raises(plots.InputError):
        plots.replace_block(text + text, "power", "new")


def test_script_fails_on_a_missing_run(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), "--adc", str(tmp_path / "none"),
                           "--core", str(tmp_path / "none"), "--label", "[X]", "--out", str(tmp_path),
                           "--datasheet", str(tmp_path / "datasheet.md")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr.startswith("plots: ")
    assert not list(tmp_path.glob("*.png"))


# power-split deck

ADC = """.subckt adc IN OUT VDD VSS
XA IN MID VDD VSS buf
* comment
XB MID OUT
+ VDD VSS buf
.ends adc
.subckt buf A Y VDD VSS
.ends
"""


def test_flatten_lifts_the_blocks_and_maps_ports():
    cells = power_split.subcircuits(ADC)
    deck = "* title\nVDDS vdd 0 1\nXADC in out vdd 0 adc\n.control\nsave xadc.mid xadc.xa.n1\n.endc\n"
    flat, instances = power_split.flatten(deck, cells["adc"])
    assert instances == [("xa", ["in", "mid", "vdd", "0"], "buf"), ("xb", ["mid", "out", "vdd", "0"], "buf")]
    assert "save mid xa.n1" in flat
    assert "XADC" not in flat
    found = power_split.probes(instances, cells)
    assert [(name, port, net, position) for name, port, net, position, _ in found] == \
        [("xa", "vdd", "vdd", 3), ("xb", "vdd", "vdd", 3)]
    assert found[0][4] == "xa:vdd#branch"


def test_flatten_refuses_a_node_clash():
    cells = power_split.subcircuits(ADC.replace("MID", "vdds"))
    deck = "* title\nVDDS vdds 0 1\nXADC in out vdds 0 adc\n"
    with pytest.raises(ValueError):
        power_split.flatten(deck, cells["adc"])

"""Start-state checks: operating point fallback and latch levels at the first S."""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import adcrun  # noqa: E402
import startstate  # noqa: E402

VDD = 1.2
CASES = os.path.join(HERE, "cases", "startstate")


def case(name):
    return open(os.path.join(CASES, name)).read()


def levels(**changes):
    results = {f"start_{node}": "0.0" for node in startstate.START_NODES}
    for node in ("oddqn", "evenqn", "fhn", "fl", "bst", "ps", "loa", "lob"):
        results[f"start_{node}"] = f"{VDD}"
    results.update({f"start_{node}": f"{value}" for node, value in changes.items()})
    return results


# operating point

def test_fallback_log_fails():
    with pytest.raises(RuntimeError, match="transient one"):
        startstate.check_operating_point(case("op_fallback.log"), "p")


def test_converged_log_passes():
    startstate.check_operating_point(case("op_clean.log"), "p")


def test_fallback_note_anywhere_in_a_long_log_fails():
    log = case("op_clean.log") + "\nNote: Transient op started\nNote: Transient op finished successfully\n"
    with pytest.raises(RuntimeError, match="transient one"):
        startstate.check_operating_point(log, "p")


# start levels

def test_converter_run_passes():
    results = adcrun.parse_results(case("start_rails.log"))
    worst, distance = startstate.check_start_levels(results, VDD, "p")
    assert worst in startstate.START_NODES
    assert distance < 0.01


def test_mid_rail_phase_register_fails():
    # the phase register as a run without reset left it: 0.54 V
    results = adcrun.parse_results(case("start_mid_rail.log"))
    with pytest.raises(RuntimeError, match="oddq starts at 0.540 V"):
        startstate.check_start_levels(results, VDD, "p")


def test_margin_is_a_tenth_of_the_supply():
    assert startstate.check_start_levels(levels(hia=0.11), VDD, "p") == ("hia", pytest.approx(0.11))
    # a margin of twice the limit would pass 0.2 V
    with pytest.raises(RuntimeError, match="hia starts at 0.200 V"):
        startstate.check_start_levels(levels(hia=0.2), VDD, "p")


def test_upper_rail_counts_from_the_supply():
    assert startstate.check_start_levels(levels(ps=1.1), VDD, "p")[0] == "ps"
    with pytest.raises(RuntimeError, match="ps starts at 1.050 V"):
        startstate.check_start_levels(levels(ps=1.05), VDD, "p")


def test_below_ground_is_no_rail():
    with pytest.raises(RuntimeError, match="bstn"):
        startstate.check_start_levels(levels(bstn=-0.3), VDD, "p")


@pytest.mark.parametrize("first, second", [("cka", "ckb"), ("ckb", "cka")])
def test_worst_node_in_either_order(first, second):
    # two nodes off their rails by unequal amounts: the farther one is named whatever the order
    nodes = [first, second] + [n for n in startstate.START_NODES if n not in (first, second)]
    results = levels(**{first: 0.03, second: 0.09})
    assert startstate.check_start_levels(results, VDD, "p", nodes) == (second, pytest.approx(0.09))
    results = levels(**{first: 0.09, second: 0.03})
    assert startstate.check_start_levels(results, VDD, "p", nodes) == (first, pytest.approx(0.09))


def test_missing_line_fails():
    results = adcrun.parse_results(case("start_rails.log"))
    del results["start_m"]
    with pytest.raises(RuntimeError, match="no result start_m"):
        startstate.check_start_levels(results, VDD, "p")


def test_garbled_line_fails():
    with pytest.raises(RuntimeError, match="start_fl"):
        startstate.check_start_levels(levels(fl="1.2V"), VDD, "p")

"""Tests of the SAR flow bench's report parsing."""

from pathlib import Path

import pytest

from bunting.benches import sar_flow
from bunting.benches.sar_flow import FlowError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / f"sar_flow_{name}").read_text()


# Final timing logs
def test_one_corner_reads_setup_and_hold():
    print("checking the slow corner's log of a routed run")
    setup, hold = sar_flow.corner_slacks(case("timing_slow.log"), "slow")
    assert setup == pytest.approx(296.6663, abs=1e-4)
    assert hold == pytest.approx(0.8478, abs=1e-4)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_is_taken_over_both_corners(order):
    print(f"checking the worst slacks with the corners in the order {order}")
    logs = {corner: case(f"timing_{corner}.log") for corner in order}
    setup, hold = sar_flow.worst_slacks(logs)
    assert setup == pytest.approx(296.6663, abs=1e-4)
    assert hold == pytest.approx(0.2396, abs=1e-4)


@pytest.mark.parametrize("order", [("slow", "negative"), ("negative", "slow")])
def test_negative_slack_stays_negative(order):
    print(f"checking a corner with negative slacks, in the order {order}")
    names = {"slow": "slow", "negative": "fast"}
    logs = {names[name]: case(f"timing_{name}.log") for name in order}
    setup, hold = sar_flow.worst_slacks(logs)
    assert setup == pytest.approx(-1.25, abs=1e-4)
    assert hold == pytest.approx(-0.03, abs=1e-4)


@pytest.mark.parametrize("name, corner, why", [
    ("timing_no_hold.log", "slow", "no worst min slack"),
    ("timing_garbled.log", "slow", "unparsed max slack"),
    ("timing_slow.log", "fast", "expected"),
])
def test_bad_timing_log_fails(name, corner, why):
    print(f"checking that {name} read as the {corner} corner fails")
    with pytest.raises(FlowError, match=why):
        sar_flow.corner_slacks(case(name), corner)


@pytest.mark.parametrize("text, why", [
    ("", "names corners"),
    ("corner slow\nworst slack max INF\nworst slack min 0.5\n", "no constrained path"),
    ("corner slow\nworst slack max 1e+30\nworst slack min 0.5\n", "no constrained path"),
    ("corner slow\nworst slack max 5\nworst slack max 6\nworst slack min 0.5\n", "two worst max"),
])
def test_unusable_slack_fails(text, why):
    print(f"checking that an unusable log fails with {why!r}")
    with pytest.raises(FlowError, match=why):
        sar_flow.corner_slacks(text, "slow")


def test_no_corner_fails():
    with pytest.raises(FlowError, match="no corner"):
        sar_flow.worst_slacks({})


# Route metrics
def test_clean_route_has_no_violations():
    print("checking a clean route whose early iterations had DRC errors")
    assert sar_flow.route_violations(case("route_clean.json")) == 0


def test_drc_and_antenna_counts_add():
    print("checking that 3 DRC errors and 2 antenna nets give 5")
    assert sar_flow.route_violations(case("route_dirty.json")) == 5


@pytest.mark.parametrize("text, why", [
    ("", "unreadable"),
    ("{\"detailedroute__route__drc_errors\": 0", "unreadable"),
    ("[0, 0]", "not a table"),
    ("{\"detailedroute__route__drc_errors\": 0}", "antenna__violating__nets"),
    ("{\"detailedroute__antenna__violating__nets\": 0}", "drc_errors"),
    ("{\"detailedroute__route__drc_errors\": \"0\", "
     "\"detailedroute__antenna__violating__nets\": 0}", "drc_errors"),
    ("{\"detailedroute__route__drc_errors\": -1, "
     "\"detailedroute__antenna__violating__nets\": 0}", "drc_errors"),
])
def test_bad_route_metrics_fail(text, why):
    print(f"checking that bad route metrics fail with {why!r}")
    with pytest.raises(FlowError, match=why):
        sar_flow.route_violations(text)


# Flow variables
def test_printed_variables_are_read():
    text = "make: entering\nRESULTS_DIR: /tmp/results\nSLOW_LIB_FILES: /a.lib /b.lib\n"
    values = sar_flow.printed_variables(text)
    assert values["RESULTS_DIR"] == "/tmp/results"
    assert values["SLOW_LIB_FILES"] == "/a.lib /b.lib"

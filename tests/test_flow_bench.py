import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("run_flow", Path(__file__).resolve().parent.parent / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_flow)


def test_slacks_of_a_timed_corner():
    text = "report lines\nsetup\nworst slack max -8.9603\nhold\nworst slack min 0.4652\n"
    assert run_flow.worst_slacks(text) == {"setup": pytest.approx(-8.9603), "hold": pytest.approx(0.4652)}


def test_setup_and_hold_are_not_swapped():
    text = "worst slack min -0.125\nworst slack max 3.5\n"
    slacks = run_flow.worst_slacks(text)
    assert slacks["setup"] == pytest.approx(3.5)
    assert slacks["hold"] == pytest.approx(-0.125)


def test_a_missing_or_garbled_slack_fails():
    for text in ["worst slack max 1.0\n", "worst slack max x\nworst slack min 0.1\n", ""]:
        with pytest.raises(ValueError):
            run_flow.worst_slacks(text)


def test_an_unconstrained_design_fails():
    # OpenSTA prints a huge or infinite slack when no path is constrained
    for value in ["INF", "1e+30", "nan"]:
        with pytest.raises(ValueError):
            run_flow.worst_slacks(f"worst slack max {value}\nworst slack min 0.1\n")


def test_drc_violations_are_counted():
    report = ("violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
              "violation type: Metal Spacing\n\tsrcs: net3\n\tbbox = ( 5, 6 ) - ( 7, 8 ) on Layer met2\n")
    assert run_flow.drc_count(report) == 2
    assert run_flow.drc_count("") == 0


def test_antenna_count():
    assert run_flow.antenna_count("[INFO ANT-0002] Found 3 net violations.\nantenna_nets 3\n") == 3
    with pytest.raises(ValueError):
        run_flow.antenna_count("[INFO ANT-0002] Found 0 net violations.\n")

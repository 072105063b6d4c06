"""Known-answer tests of the flow's report reading"""

import pytest

from gibrot import flow

DRC_REPORT = """violation type: Short
    srcs: net12 net40
    bbox = ( 10.2, 4.1 ) - ( 10.4, 4.3 ) on Layer Metal2
violation type: Metal2.b
    srcs: net7
    bbox = ( 31.0, 8.8 ) - ( 31.2, 9.0 ) on Layer Metal2
"""


def test_drc_count():
    assert flow.drc_count(DRC_REPORT) == 2
    assert flow.drc_count("") == 0


def test_tagged_values():
    text = "[INFO ANT-0002] Found 0 net violations.\nsetup_slack 12.5\nhold_slack -0.031\n"
    assert flow.tagged(text, ["setup_slack", "hold_slack"]) == {"setup_slack": 12.5, "hold_slack": -0.031}


def test_tagged_missing_or_garbled_fails():
    with pytest.raises(ValueError):
        flow.tagged("setup_slack 12.5\n", ["setup_slack", "hold_slack"])
    with pytest.raises(ValueError):
        flow.tagged("hold_slack 0.2ns\n", ["hold_slack"])
    with pytest.raises(ValueError):
        flow.tagged("hold_slack 0.2\nhold_slack 0.3\n", ["hold_slack"])
    with pytest.raises(ValueError):
        flow.tagged("setup_slack inf\n", ["setup_slack"])


def test_worst_takes_the_least_slack_in_either_order():
    assert flow.worst([0.4, -0.1]) == -0.1
    assert flow.worst([-0.1, 0.4]) == -0.1
    with pytest.raises(ValueError):
        flow.worst([])

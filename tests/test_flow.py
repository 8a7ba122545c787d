# =============================================================================
# test_flow.py    tests of the sequencer flow's report readers
# =============================================================================

import importlib.util
import json
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("flow_run", Path(__file__).resolve().parent.parent / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_run)


def test_worst_slacks_in_either_order():
    assert flow_run.worst_slacks("worst slack max 6.0772\nworst slack min -0.1033\n") == (6.0772, -0.1033)
    assert flow_run.worst_slacks("worst slack min 0.25\nnoise\nworst slack max -1.5\n") == (-1.5, 0.25)


def test_missing_slack_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.worst_slacks("worst slack max 6.0772\n")


def test_garbled_slack_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.worst_slacks("worst slack max six\nworst slack min 0.1\n")


def test_drc_count_read():
    assert flow_run.drc_violations(json.dumps({"detailedroute__route__drc_errors": 3})) == 3


@pytest.mark.parametrize("metrics", ["{}", "not json", json.dumps({"detailedroute__route__drc_errors": "3"}),
                                     json.dumps({"detailedroute__route__drc_errors": -1})])
def test_missing_or_garbled_drc_count_fails(metrics):
    with pytest.raises(flow_run.FlowError):
        flow_run.drc_violations(metrics)

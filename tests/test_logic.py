"""Encoder bench and flow report reader tests"""

import pytest

from meldflash import logic

NAMES = ("failures", "vectors")

GOOD_LOG = """flash_encoder_tb: exhaustive, 64 vectors, 0 failures
flash_encoder_tb: bubbles, 106 vectors, 0 failures
judged = 796
failures = 0
vectors = 1130
"""

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 3 violations.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""

TIMING_LOG = """read_db results/6_final.odb
timing: slow setup_slack_ns = 35.177
timing: slow hold_slack_ns = 1.867
timing: fast setup_slack_ns = 38.406
timing: fast hold_slack_ns = 0.378
"""

CORNERS = ("slow", "fast")


def test_counts_good_log():
    assert logic.read_counts(GOOD_LOG, NAMES) == {"failures": 0, "vectors": 1130}


def test_counts_missing_line():
    with pytest.raises(logic.ReportError, match="vectors"):
        logic.read_counts(GOOD_LOG.replace("vectors = 1130\n", ""), NAMES)


@pytest.mark.parametrize("line", ["failures = ", "failures = 2x", "failures = -1", "failures: 0"])
def test_counts_garbled_line(line):
    with pytest.raises(logic.ReportError, match="garbled"):
        logic.read_counts(GOOD_LOG.replace("failures = 0", line), NAMES)


def test_counts_printed_twice():
    with pytest.raises(logic.ReportError, match="twice"):
        logic.read_counts(GOOD_LOG + "failures = 0\n", NAMES)


def test_route_last_count():
    assert logic.route_violations(ROUTE_LOG) == 0


def test_route_unfinished():
    with pytest.raises(logic.ReportError, match="did not complete"):
        logic.route_violations(ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""))


def test_route_garbled():
    with pytest.raises(logic.ReportError, match="garbled"):
        logic.route_violations(ROUTE_LOG.replace("violations = 0.", "violations = none."))


def test_slacks_worst_over_corners():
    assert logic.worst_slacks(TIMING_LOG, CORNERS) == (35.177, 0.378)


def test_slacks_missing_corner():
    text = "\n".join(line for line in TIMING_LOG.splitlines() if "fast hold" not in line)
    with pytest.raises(logic.ReportError, match="hold at fast"):
        logic.worst_slacks(text, CORNERS)


def test_slacks_garbled():
    with pytest.raises(logic.ReportError, match="garbled"):
        logic.worst_slacks(TIMING_LOG.replace("= 1.867", "= 1.8.67"), CORNERS)
    with pytest.raises(logic.ReportError, match="garbled"):
        logic.worst_slacks(TIMING_LOG.replace("slow hold_slack_ns =", "slow hold slack"), CORNERS)


def test_slacks_unconstrained():
    with pytest.raises(logic.ReportError, match="no constrained"):
        logic.worst_slacks(TIMING_LOG.replace("1.867", "1e+30"), CORNERS)

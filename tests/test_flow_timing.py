# ---------------------------------------------------------------------------
# test_flow_timing.py    Tests of the routed controller timing figures
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import flow_timing  # noqa: E402

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 4 violations.
[INFO DRT-0199]   Number of violations = 4.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 2 violations.
[INFO DRT-0199]   Number of violations = 2.
"""

ROUTE_REPORT = """violation type: Short
	srcs: net1 net2
	bbox = ( 40.1, 50.2 ) - ( 40.3, 50.4) on Layer Metal2
violation type: Metal2.Spacing
	srcs: net3 net4
	bbox = ( 60.1, 70.2 ) - ( 60.3, 70.4) on Layer Metal2
"""

STA_LOG = """Found 1 unannotated drivers.
Found 0 partially unannotated drivers.
worst slack max 0.2310
worst slack min -0.0420
"""


# ---------------------------------------------------------------------------
# Router
# ---------------------------------------------------------------------------

def test_last_router_pass_counts():
    assert flow_timing.route_violations(ROUTE_LOG, ROUTE_REPORT) == 2


def test_clean_route_with_empty_report():
    log = "[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow_timing.route_violations(log, "") == 0


@pytest.mark.parametrize("log, report, message", [
    ("[INFO DRT-0180] Post processing.\n", "",           "no violation count"),
    (ROUTE_LOG,                            "",           "counts 2 violations and its report lists 0"),
    ("[INFO DRT-0199]   Number of violations = many.\n", "", "unreadable violation count"),
])
def test_router_refused(log, report, message):
    with pytest.raises(flow_timing.FlowError, match=message):
        flow_timing.route_violations(log, report)


# ---------------------------------------------------------------------------
# STA
# ---------------------------------------------------------------------------

def test_sta_figures_keep_sign_and_kind():
    figures = flow_timing.sta_figures(STA_LOG)
    assert figures == {"setup": 0.231, "hold": -0.042, "unannotated": 1}


@pytest.mark.parametrize("slow, fast, setup, hold", [
    ({"setup": 0.5, "hold": 0.2}, {"setup": 0.1, "hold": 0.3}, 0.1, 0.2),
    ({"setup": 0.1, "hold": 0.3}, {"setup": 0.5, "hold": 0.2}, 0.1, 0.2),
    ({"setup": -0.2, "hold": 0.1}, {"setup": 0.4, "hold": -0.05}, -0.2, -0.05),
])
def test_worst_of_two_corners_in_both_orders(slow, fast, setup, hold):
    figures = {"slow": slow, "fast": fast}
    assert flow_timing.worst(figures, "setup") == setup
    assert flow_timing.worst(figures, "hold") == hold


@pytest.mark.parametrize("log, message", [
    ("",                                                          "0 lines of worst max slack"),
    (STA_LOG.replace("0.2310", "n/a"),                            "unreadable worst max slack"),
    (STA_LOG.replace("0.2310", "INF"),                            "no path was timed"),
    (STA_LOG + "worst slack min 0.1000\n",                        "2 lines of worst min slack"),
    ("Error: sta.tcl, 12 cannot open 6_final.spef\n" + STA_LOG,   "STA reported"),
    (STA_LOG.replace("Found 1 unannotated drivers.\n", ""),       "parasitic annotation"),
])
def test_sta_refused(log, message):
    with pytest.raises(flow_timing.FlowError, match=message):
        flow_timing.sta_figures(log)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def test_missing_results_fail(tmp_path):
    result = subprocess.run(
        [sys.executable, "tools/flow_timing.py", "--results", str(tmp_path), "--work", str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no 6_final.v" in result.stderr
    assert "slack_ns =" not in result.stdout

#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow_timing.py    Routed controller slack and router violations
# ---------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RESULTS = "build/flow/results/ihp-sg13g2/demkey_controller/base"
ROUTE_LOG = "build/flow/logs/ihp-sg13g2/demkey_controller/base/5_2_route.log"
ROUTE_REPORT = "build/flow/reports/ihp-sg13g2/demkey_controller/base/5_route_drc.rpt"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
STA_TIMEOUT = 300


class FlowError(Exception):
    pass


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

def read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {what} {path}: {error.strerror}") from None


def route_violations(log_text, report_text):
    """Violations of the detailed router's last pass, checked against its report."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.\s*$", log_text, re.MULTILINE)
    if not counts:
        raise FlowError("the detailed router's log has no violation count (DRT-0199)")
    try:
        count = int(counts[-1])
    except ValueError:
        raise FlowError(f"unreadable violation count {counts[-1]!r}") from None
    listed = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    if listed != count:
        raise FlowError(f"the router's log counts {count} violations and its report lists {listed}")
    return count


def sta_figures(text):
    """Worst setup and hold slack, in ns, and unannotated drivers from one STA log."""
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error|\[ERROR)", line)]
    if errors:
        raise FlowError(f"STA reported: {errors[0].strip()}")
    figures = {}
    for kind, name in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"STA log has {len(found)} lines of worst {kind} slack, not one")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"unreadable worst {kind} slack {found[0]!r}") from None
        if value != value or abs(value) == float("inf"):
            raise FlowError(f"worst {kind} slack is {found[0]}: no path was timed")
        figures[name] = value
    found = re.findall(r"^Found (\d+) unannotated drivers\.\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("STA log does not report its parasitic annotation")
    figures["unannotated"] = int(found[0])
    return figures


def worst(figures, name):
    return min(figures[corner][name] for corner in figures)


# ---------------------------------------------------------------------------
# STA
# ---------------------------------------------------------------------------

def run_sta(corner, liberty, results, sdc, work):
    environment = dict(os.environ,
                       DEMKEY_LIBERTY=str(liberty),
                       DEMKEY_NETLIST=str(results / "6_final.v"),
                       DEMKEY_SPEF=str(results / "6_final.spef"),
                       DEMKEY_SDC=str(sdc))
    log = work / f"sta_{corner}.log"
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/sta.tcl")],
                                env=environment, capture_output=True, text=True, timeout=STA_TIMEOUT)
    except FileNotFoundError:
        raise FlowError("sta is not installed") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"STA at the {corner} corner ran over {STA_TIMEOUT} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"STA at the {corner} corner exited with {result.returncode}; see {log}")
    return sta_figures(result.stdout + result.stderr)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Slack at the slow and fast corners and router violations "
                                                 "of the routed controller.")
    parser.add_argument("--results", default=str(ROOT / RESULTS), help="flow results folder")
    parser.add_argument("--route-log", default=str(ROOT / ROUTE_LOG), help="detailed router log")
    parser.add_argument("--route-report", default=str(ROOT / ROUTE_REPORT), help="detailed router report")
    parser.add_argument("--sdc", default=str(ROOT / "flow/constraint.sdc"), help="constraints")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "."), help="folder for the STA logs")
    arguments = parser.parse_args(argv)

    try:
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise FlowError("PDK_ROOT is not set")
        library = Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
        results = Path(arguments.results)
        for name in ("6_final.v", "6_final.spef"):
            if not (results / name).is_file():
                raise FlowError(f"no {name} in {results}; run make flow")
        if not Path(arguments.sdc).is_file():
            raise FlowError(f"no constraints {arguments.sdc}")
        violations = route_violations(read(arguments.route_log, "router log"),
                                      read(arguments.route_report, "router report"))
        work = Path(arguments.work)
        work.mkdir(parents=True, exist_ok=True)
        figures = {corner: run_sta(corner, library / lib, results, arguments.sdc, work)
                   for corner, lib in CORNERS.items()}
    except FlowError as error:
        print(f"flow_timing: error: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[corner]['hold']:.4f}")
        print(f"unannotated_drivers_{corner} = {figures[corner]['unannotated']}")
    print(f"setup_slack_ns = {worst(figures, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(figures, 'hold'):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

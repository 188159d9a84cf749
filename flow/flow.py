#!/usr/bin/env python3
"""Run the trim-search logic through the stock OpenROAD flow and print its sign-off figures."""
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "dertic_logic"
CORNERS = ("slow", "fast")

VIOLATION = re.compile(r"^\s*violation type:", re.MULTILINE)
ROUTER_COUNT = re.compile(r"Number of violations = (\d+)\.")
SLACK = re.compile(r"^(\w+) (setup|hold)_slack_ns (\S+)$")


class ReportError(Exception):
    pass


def count_violations(report, log):
    """Routing DRC violations of the final route, from the router's report and its log."""
    report, log = Path(report), Path(log)
    if not report.is_file():
        raise ReportError(f"no DRC report at {report}")
    if not log.is_file():
        raise ReportError(f"no router log at {log}")
    text = report.read_text()
    count = len(VIOLATION.findall(text))
    if count == 0 and text.strip():
        raise ReportError(f"{report} holds text but no violation entries")

    # The report is empty after a clean route, so the router's own last
    # count must agree with it before an empty report is taken as zero.
    counts = ROUTER_COUNT.findall(log.read_text())
    if not counts:
        raise ReportError(f"{log} gives no violation count")
    if int(counts[-1]) != count:
        raise ReportError(f"{report} lists {count} violations, {log} counts {counts[-1]}")
    return count


def worst_slack(path, corners=CORNERS):
    """Worst setup and hold slack over the corners, in ns."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no slack report at {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = SLACK.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(3))
        except ValueError:
            raise ReportError(f"{path}: slack {match.group(3)!r} is not a number")
        # An unconstrained corner reports an infinite slack
        if not abs(value) < 1e6:
            raise ReportError(f"{path}: {match.group(1)} {match.group(2)} slack {value} means nothing is timed")
        found[(match.group(1), match.group(2))] = value
    missing = [f"{corner} {check}" for corner in corners for check in ("setup", "hold") if (corner, check) not in found]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    setup = min(found[(corner, "setup")] for corner in corners)
    hold = min(found[(corner, "hold")] for corner in corners)
    return setup, hold


def rtl_files(folder):
    files = sorted(Path(folder).glob("*.sv")) + sorted(Path(folder).glob("*.v"))
    if not files:
        raise ReportError(f"no RTL in {folder}")
    return files


def run_flow(rtl, work, threads):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    for stage in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / stage / PLATFORM / DESIGN, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    command = [
        "make", "-C", str(flow_home),
        f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
        f"WORK_HOME={work}",
        f"FLOW_HOME={flow_home}",
        f"DERTIC_FLOW_DIR={FLOW_DIR}",
        f"RTL_FILES={' '.join(str(path) for path in rtl)}",
        f"NUM_CORES={threads}",
        str(logs / "6_report.log"),
    ]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ReportError(f"flow failed (exit {result.returncode}), see {work / 'flow.log'}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=os.environ.get("DERTIC_RTL", "rtl"), help="folder of the logic, from the project root")
    default_work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else "build/flow"
    parser.add_argument("--work", default=default_work, help="flow work folder, from the project root")
    parser.add_argument("--threads", type=int, default=2)
    parser.add_argument("--report-only", action="store_true", help="parse the reports of the last run")
    args = parser.parse_args()

    work = (ROOT / args.work).resolve()
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    start = time.monotonic()
    try:
        if not args.report_only:
            run_flow(rtl_files(ROOT / args.rtl), work, args.threads)
        violations = count_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
        setup, hold = worst_slack(reports / "dertic_slack.rpt")
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    if not args.report_only:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"flow took {time.monotonic() - start:.0f} s wall and {usage.ru_utime + usage.ru_stime:.0f} s CPU")
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

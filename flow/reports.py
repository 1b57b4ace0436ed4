# ---------------------------------------------------------------------------
# reports.py  figures of the routed sequencer from its reports
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
ROUTE_LOG = Path("logs/ihp-sg13g2/rotpix_seq/base/5_2_route.log")

# OpenSTA gives a slack of about 1e30 where no path is constrained.
UNCONSTRAINED_NS = 1e6


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    return path.read_text(errors="replace")


def single_match(pattern, text, path, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{path}: expected one {what}, found {len(found)}")
    return found[0]


def number(text, path, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{path}: {what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{path}: {what} is not finite")
    return value


# detailed routing

def route_violations(path):
    """Violations left by the last iteration of the detailed router."""
    text = read_text(path)
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.\s*$", text, flags=re.MULTILINE)
    if not counts:
        raise ReportError(f"{path}: no violation count of the detailed router")
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise ReportError(f"{path}: detailed routing did not complete")
    last = counts[-1]
    if not last.isdigit():
        raise ReportError(f"{path}: violation count '{last}' is not a whole number")
    return int(last)


# KLayout DRC

def drc_markers(run_dir):
    """{rule: markers} over the result databases of one run_drc.py run."""
    run_dir = Path(run_dir)
    databases = sorted(run_dir.glob("*.lyrdb"))
    if not databases:
        raise ReportError(f"{run_dir}: no DRC result database")
    markers = {}
    for database in databases:
        try:
            root = ElementTree.parse(database).getroot()
        except ElementTree.ParseError as error:
            raise ReportError(f"{database}: unreadable ({error})") from None
        if root.tag != "report-database":
            raise ReportError(f"{database}: not a KLayout report database")
        rules = root.findall("categories/category/name")
        items = root.find("items")
        if not rules or items is None:
            raise ReportError(f"{database}: no rules or no item list")
        for rule in rules:
            markers.setdefault(rule.text, 0)
        for item in items.findall("item"):
            rule = (item.findtext("category") or "").strip("'")
            if not rule:
                raise ReportError(f"{database}: a marker names no rule")
            markers[rule] = markers.get(rule, 0) + 1
    return markers


# timing and antennas at one corner

def corner_checks(path):
    """Worst setup and hold slack (ns) and antenna nets from one timing log."""
    text = read_text(path)
    figures = {}
    for check in ("setup", "hold"):
        value = single_match(rf"^worst {check} slack = (\S+) ns$", text, path, f"{check} slack")
        slack = number(value, path, f"{check} slack")
        if abs(slack) >= UNCONSTRAINED_NS:
            raise ReportError(f"{path}: no constrained {check} path")
        figures[check] = slack
    nets = single_match(r"\[INFO ANT-0002\] Found (\S+) net violations\.$", text, path, "antenna net count")
    if not nets.isdigit():
        raise ReportError(f"{path}: antenna net count '{nets}' is not a whole number")
    figures["antenna_nets"] = int(nets)
    return figures


def worst(slacks):
    """Smallest slack over the corners, and its corner."""
    if not slacks:
        raise ReportError("no corner was timed")
    corner = min(slacks, key=slacks.get)
    return slacks[corner], corner


# summary

def figures(work, drc_status=0):
    work = Path(work)
    checks = {corner: corner_checks(work / "timing" / f"{corner}.log") for corner in CORNERS}
    markers = drc_markers(work / "drc")
    drc_count = sum(markers.values())
    if drc_status != 0 and drc_count == 0:
        raise ReportError(f"run_drc.py ended with status {drc_status} and left no marker")
    if drc_status == 0 and drc_count != 0:
        raise ReportError(f"run_drc.py passed with {drc_count} markers in its database")
    antenna_nets = max(check["antenna_nets"] for check in checks.values())
    setup, _ = worst({corner: check["setup"] for corner, check in checks.items()})
    hold, _ = worst({corner: check["hold"] for corner, check in checks.items()})
    return {
        "violations": route_violations(work / ROUTE_LOG) + antenna_nets + drc_count,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="violations and worst slack of the routed sequencer")
    parser.add_argument("work", help="work folder of flow/run.sh")
    parser.add_argument("--drc-status", type=int, default=0, help="exit status of run_drc.py")
    arguments = parser.parse_args(argv)
    try:
        result = figures(arguments.work, arguments.drc_status)
    except ReportError as error:
        print(f"reports: {error}", file=sys.stderr)
        return 1
    print(f"violations = {result['violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

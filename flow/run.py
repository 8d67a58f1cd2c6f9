#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py  stock ORFS flow of adc_ctrl and its figures
# ----------------------------------------------------------------------------

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
REPORT_SCRIPT = ROOT / "flow" / "report.tcl"
WORK = ROOT / "build" / "flow"
THREADS = 2

DESIGN = "adc_ctrl"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
ELECTRICAL = ("max_slew", "max_capacitance", "max_fanout")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK_ROW = re.compile(rf"^(\S.*?)\s+({NUMBER})$")
SECTION = re.compile(r"^== (.+)$")
ANTENNA_PINS = re.compile(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.$")
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found \d+ net violations\.$")


class FlowError(Exception):
    """The flow failed, or a report is missing or cannot be read."""


# ----------------------------------------------------------------------------
# Report reading
# ----------------------------------------------------------------------------

def drc_count(text):
    """Violations listed in the detailed router's DRC report."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line[0] in " \t":
            continue
        if line.startswith("violation type:"):
            count += 1
        else:
            raise FlowError(f"DRC report line {number} is not a violation: {line.strip()}")
    return count


def sections(text):
    """Lines of the STA log under each '== NAME' title."""
    found = {}
    name = None
    for line in text.splitlines():
        match = SECTION.match(line.strip())
        if match:
            name = match[1]
            if name in found:
                raise FlowError(f"STA log has section '{name}' twice")
            found[name] = []
        elif name is not None:
            found[name].append(line.rstrip())
    if "end" not in found:
        raise FlowError("STA log ends early")
    return found


def slack_table(lines, title):
    """Worst slack of each path group in one slack_only table."""
    rows = [line for line in lines if line.strip()]
    if len(rows) < 3 or rows[0].split() != ["Group", "Slack"] or set(rows[1]) != {"-"}:
        raise FlowError(f"no slack table under '{title}'")
    groups = {}
    for line in rows[2:]:
        match = SLACK_ROW.match(line.strip())
        if not match:
            raise FlowError(f"unread line under '{title}': {line.strip()}")
        groups[match[1]] = float(match[2])
    return groups


def corner_slacks(found):
    """Path-group slacks for each corner and check, as {(corner, check): {group: ns}}."""
    slacks = {}
    for corner in CORNERS:
        for check in ("max", "min"):
            title = f"slack {corner} {check}"
            if title not in found:
                raise FlowError(f"STA log has no '{title}' section")
            groups = slack_table(found[title], title)
            # Recovery and removal at the reset set's clear pins form this group.
            if "asynchronous" not in groups:
                raise FlowError(f"no recovery or removal check under '{title}'")
            slacks[corner, check] = groups
    return slacks


def electrical_counts(lines, title="electrical"):
    """Slew, capacitance and fanout violations after routing."""
    counts = {}
    for line in filter(str.strip, lines):
        words = line.split()
        if len(words) != 2 or words[0] not in ELECTRICAL or not words[1].isdigit():
            raise FlowError(f"unread line under '{title}': {line.strip()}")
        counts[words[0]] = int(words[1])
    missing = [name for name in ELECTRICAL if name not in counts]
    if missing:
        raise FlowError(f"no count for {', '.join(missing)} under '{title}'")
    return counts


def antenna_count(lines, title="antenna"):
    """Pin violations found by check_antennas."""
    pins = []
    for line in filter(str.strip, lines):
        line = line.strip()
        match = ANTENNA_PINS.match(line)
        if match:
            pins.append(int(match[1]))
        elif not ANTENNA_NETS.match(line):
            raise FlowError(f"unread line under '{title}': {line}")
    if len(pins) != 1:
        raise FlowError(f"expected one antenna pin count under '{title}', found {len(pins)}")
    return pins[0]


def figures(drc_text, sta_text):
    """The three figures of the flow bench from its DRC report and STA log."""
    found = sections(sta_text)
    slacks = corner_slacks(found)
    for title in ("electrical", "antenna"):
        if title not in found:
            raise FlowError(f"STA log has no '{title}' section")
    electrical = electrical_counts(found["electrical"])
    violations = drc_count(drc_text) + antenna_count(found["antenna"]) + sum(electrical.values())
    return {
        "violations": violations,
        "setup_slack_ns": min(min(slacks[corner, "max"].values()) for corner in CORNERS),
        "hold_slack_ns": min(min(slacks[corner, "min"].values()) for corner in CORNERS),
    }


def read_figures(drc_path, sta_path):
    try:
        drc_text = Path(drc_path).read_text()
        sta_text = Path(sta_path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {error.filename}") from None
    return figures(drc_text, sta_text)


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def folder(kind):
    return WORK / kind / PLATFORM / DESIGN / "base"


def run_logged(command, log_path):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log_path}")


def run_flow():
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / kind, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)
    make = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={WORK}", f"NUM_CORES={THREADS}"]

    run_logged(make, WORK / "flow.log")

    # The flow's own run target gives the script its libraries and folders.
    run_logged(make + ["run", f"RUN_SCRIPT={REPORT_SCRIPT}", "RUN_LOG_NAME_STEM=figures"],
               WORK / "figures.log")
    return folder("reports") / "5_route_drc.rpt", folder("logs") / "figures.log"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the flow of adc_ctrl and print its figures.")
    parser.add_argument("--read", nargs=2, metavar=("DRC_REPORT", "STA_LOG"),
                        help="read the figures from reports already written")
    options = parser.parse_args(argv)

    try:
        if options.read:
            drc_path, sta_path = options.read
        else:
            drc_path, sta_path = run_flow()
        values = read_figures(drc_path, sta_path)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    if not options.read:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"flow: {usage.ru_utime + usage.ru_stime:.0f} s of CPU", file=sys.stderr)
    print(f"violations = {values['violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

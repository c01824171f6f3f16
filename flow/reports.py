"""Figures of the sequencer's routed database, read from the flow's reports and the timing runs."""

import argparse
import math
import pathlib
import re
import sys

CORNERS = ("slow", "fast")
FLOW_FOLDER = pathlib.Path("ihp-sg13g2/pamquad_seq/base")


class ReportError(Exception):
    pass


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise ReportError(f"can't read {path}: {error.strerror}") from None


def number(text, path, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{path}: {what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{path}: {what} is {text}, so nothing was timed")
    return value


def count(text, path, what):
    if not re.fullmatch(r"\d+", text):
        raise ReportError(f"{path}: {what} is not a count: {text!r}")
    return int(text)


# TIMING

def worst_slack(text, path, kind):
    """The one 'worst slack max|min X' line of an OpenSTA report, in ns."""
    found = re.findall(rf"(?m)^worst slack {kind}\s+(\S+)\s*$", text)
    if len(found) != 1:
        raise ReportError(f"{path}: expected one 'worst slack {kind}' line, found {len(found)}")
    return number(found[0], path, f"worst slack {kind}")


def check_setup(text, path):
    """check_setup -verbose prints nothing above the slacks when the constraints cover every path."""
    head = text.split("worst slack", 1)[0].strip()
    if head:
        raise ReportError(f"{path}: check_setup reports {head.splitlines()[0]!r}")


def timing(paths):
    """Worst setup and hold slack over the corners' reports."""
    if not paths:
        raise ReportError("no timing report was given")
    setup, hold = [], []
    for path in paths:
        text = read(path)
        check_setup(text, path)
        setup.append(worst_slack(text, path, "max"))
        hold.append(worst_slack(text, path, "min"))
    return min(setup), min(hold)


# ROUTING

def last(pattern, text, path, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise ReportError(f"{path}: no line gives {what}")
    return count(found[-1], path, what)


def drc_violations(report, log, report_path, log_path):
    """Violations of the last detailed-routing pass. The report lists them and the log counts them, and the two must agree."""
    listed = len(re.findall(r"(?m)^\s*violation type:", report))
    counted = last(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", log, log_path, "the number of violations")
    if listed != counted:
        raise ReportError(f"{report_path} lists {listed} violations where {log_path} counts {counted}")
    return counted


def antenna_violations(log, log_path):
    """Nets that break the antenna rule at the last check of the routed design."""
    return last(r"^\[INFO ANT-0002\] Found (\S+) net violations\.\s*$", log, log_path, "the antenna net violations")


def unrouted_nets(text, path):
    found = re.findall(r"(?m)^unrouted_nets = (\S+)\s*$", text)
    if len(found) != 1:
        raise ReportError(f"{path}: expected one 'unrouted_nets' line, found {len(found)}")
    return count(found[0], path, "unrouted_nets")


def figures(work):
    work = pathlib.Path(work)
    setup, hold = timing([work / f"timing_{corner}.rpt" for corner in CORNERS])
    drc_path = work / "reports" / FLOW_FOLDER / "5_route_drc.rpt"
    log_path = work / "logs" / FLOW_FOLDER / "5_2_route.log"
    routed_path = work / "routed.rpt"
    log = read(log_path)
    violations = (drc_violations(read(drc_path), log, drc_path, log_path) + antenna_violations(log, log_path)
                  + unrouted_nets(read(routed_path), routed_path))
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": violations}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's work folder")
    args = parser.parse_args(argv)
    try:
        found = figures(args.work)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"violations = {found['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

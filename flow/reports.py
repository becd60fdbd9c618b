import argparse
import math
import re
import sys

SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATION = re.compile(r"^violation type: \S")
SOURCES = re.compile(r"^\s+srcs:")
BOX = re.compile(r"^\s+bbox = \(.*\) - \(.*\) on Layer \S+\s*$")
COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error


def slacks(path):
    """Every path slack in an OpenSTA report_checks report, in ns."""
    values = []
    for number, line in enumerate(read(path).splitlines(), 1):
        if "slack" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise ReportError(f"{path}:{number}: unread slack line: {line.strip()}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise ReportError(f"{path}:{number}: slack is not a number: {match.group(1)}") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}:{number}: slack is not finite: {match.group(1)}")
        if (value < 0 and match.group(2) == "MET") or (value > 0 and match.group(2) == "VIOLATED"):
            raise ReportError(f"{path}:{number}: slack {value} disagrees with {match.group(2)}")
        values.append(value)
    if not values:
        raise ReportError(f"{path}: no path in the report")
    return values


def worst_slack(paths):
    if not paths:
        raise ReportError("no timing report given")
    return min(min(slacks(path)) for path in paths)


def route_violations(report, log):
    """Violations in the detailed router's DRC report, checked against its last count in the log."""
    count = 0
    for number, line in enumerate(read(report).splitlines(), 1):
        if not line.strip():
            continue
        if VIOLATION.match(line):
            count += 1
        elif not (SOURCES.match(line) or BOX.match(line)):
            raise ReportError(f"{report}:{number}: unread line: {line.strip()}")

    counts = COUNT.findall(read(log))
    if not counts:
        raise ReportError(f"{log}: no violation count from the detailed router")
    if int(counts[-1]) != count:
        raise ReportError(f"{report} lists {count} violations, {log} ends with {counts[-1]}")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the routed controller from the flow's reports")
    parser.add_argument("--setup", nargs="+", required=True, help="report_checks -path_delay max, one per corner")
    parser.add_argument("--hold", nargs="+", required=True, help="report_checks -path_delay min, one per corner")
    parser.add_argument("--drc", required=True, help="detailed router's DRC report")
    parser.add_argument("--route-log", required=True, help="detailed router's log")
    arguments = parser.parse_args(argv)

    try:
        setup = worst_slack(arguments.setup)
        hold = worst_slack(arguments.hold)
        violations = route_violations(arguments.drc, arguments.route_log)
    except ReportError as error:
        print(f"reports.py: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
RUN = Path("sky130hd") / "tobex_cal" / "base"
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


# routing violations

def drc_violations(report, metrics):
    count = 0
    for number, line in enumerate(read(report).splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (count and line[0].isspace()):
            raise ReportError(f"{report}:{number}: unparsed line: {line.strip()}")

    try:
        counted = json.loads(read(metrics))["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise ReportError(f"{metrics}: no detailed routing violation count") from None
    if counted != count:
        raise ReportError(f"{report} lists {count} violations, {metrics} counts {counted}")
    return count


# slack

SECTION = re.compile(r"corner (\w+), path delay (max|min)$")
GROUP = re.compile(r"(max_delay/setup|min_delay/hold) group \S+$")
HEADER = re.compile(r"(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)$")
ENDPOINT = re.compile(rf"(\S.*?)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER} \((MET|VIOLATED)\)$")


def corner_slacks(report):
    lines = read(report).splitlines()
    if not lines or lines[0].strip() != "check_setup":
        raise ReportError(f"{report}: no check_setup section")

    worst = {}
    section = None
    for number, line in enumerate(lines[1:], 2):
        line = line.strip()
        where = f"{report}:{number}"
        if not line:
            continue
        match = SECTION.match(line)
        if match:
            section = match.groups()
            if section in worst:
                raise ReportError(f"{where}: corner {section[0]} {section[1]} repeated")
            worst[section] = None
            continue
        if section is None:
            raise ReportError(f"{where}: check_setup warns: {line}")
        if GROUP.match(line) or HEADER.match(line):
            continue
        match = ENDPOINT.match(line)
        if not match:
            raise ReportError(f"{where}: unparsed line: {line}")

        required, actual, slack = (float(value) for value in match.group(2, 3, 4))
        margin = required - actual if section[1] == "max" else actual - required
        negative = match.group(4).startswith("-")
        if abs(margin - slack) > 0.015 or negative != (match.group(5) == "VIOLATED"):
            raise ReportError(f"{where}: slack does not add up: {line}")

        # a miss under 5 ps prints as -0.00, so it counts as one whole step
        if negative and slack == 0:
            slack = -0.01
        if worst[section] is None or slack < worst[section]:
            worst[section] = slack

    for corner in CORNERS:
        for delay in ("max", "min"):
            if worst.get((corner, delay)) is None:
                raise ReportError(f"{report}: no {delay} paths at corner {corner}")
    return worst


def worst_slacks(report):
    worst = corner_slacks(report)
    setup = min(worst[corner, "max"] for corner in CORNERS)
    hold = min(worst[corner, "min"] for corner in CORNERS)
    return setup, hold


# leakage

POWER_HEADER = re.compile(r"Group\s+Internal\s+Switching\s+Leakage\s+Total$")
POWER_TOTAL = re.compile(rf"Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+100\.0%$")


def corner_power(report):
    """Leakage and total power of each corner, in watts."""
    lines = read(report).splitlines()
    try:
        start = next(n for n, line in enumerate(lines) if line.strip() == "finish report_power")
    except StopIteration:
        raise ReportError(f"{report}: no report_power section") from None

    leakage = {}
    corner = None
    columns = False
    for line in lines[start + 1:]:
        line = line.strip()
        if line.startswith("Corner:"):
            corner = line.split(":", 1)[1].strip()
            columns = False
        elif POWER_HEADER.match(line):
            columns = True
        elif line.startswith("Total") and corner is not None:
            match = POWER_TOTAL.match(line)
            if not match or not columns:
                raise ReportError(f"{report}: unreadable power total at corner {corner}: {line}")
            if corner in leakage:
                raise ReportError(f"{report}: corner {corner} repeated in report_power")
            leakage[corner] = (float(match.group(3)), float(match.group(4)))
            corner = None
        elif line.startswith("=" * 10) and leakage:
            break

    for corner in CORNERS:
        if corner not in leakage:
            raise ReportError(f"{report}: no power total at corner {corner}")
    return leakage


def corner_leakage(report):
    return {corner: power[0] for corner, power in corner_power(report).items()}


def leakage_nw(report):
    leakage = corner_leakage(report)
    return max(leakage[corner] for corner in CORNERS) * 1e9


# the clock keeps running after calibration, so the logic draws more than its leakage
def power_nw(report):
    power = corner_power(report)
    return max(power[corner][1] for corner in CORNERS) * 1e9


def figures(work):
    reports = Path(work) / "reports" / RUN
    logs = Path(work) / "logs" / RUN
    setup, hold = worst_slacks(reports / "6_corners.rpt")
    return {
        "drc_violations": drc_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json"),
        "setup_slack_ns": f"{setup:.2f}",
        "hold_slack_ns": f"{hold:.2f}",
        "logic_leakage_nw": f"{leakage_nw(reports / '6_finish.rpt'):.3g}",
        "logic_power_nw": f"{power_nw(reports / '6_finish.rpt'):.3g}",
    }


def main(arguments):
    work = arguments[0] if arguments else Path(__file__).resolve().parent.parent / "build" / "flow"
    try:
        values = figures(work)
    except ReportError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

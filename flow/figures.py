import json
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

HEADER = re.compile(r"^corner (\S+) (setup|hold)$")
GROUP = re.compile(r"^(\S.*?)\s+(-?\d+(?:\.\d+)?)$")


class ReadError(Exception):
    pass


def read_slack(path):
    slack = {}
    section = None
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise ReadError(f"cannot read {path}: {error.strerror}")

    for number, line in enumerate(lines, 1):
        line = line.strip()
        if not line or set(line) == {"-"} or re.fullmatch(r"Group\s+Slack", line):
            continue
        header = HEADER.match(line)
        if header:
            section = (header.group(1), header.group(2))
            if section in slack:
                raise ReadError(f"{path}:{number}: corner {section[0]} {section[1]} appears twice")
            slack[section] = []
            continue
        group = GROUP.match(line)
        if group and section is not None:
            slack[section].append(float(group.group(2)))
            continue
        raise ReadError(f"{path}:{number}: unexpected line '{line}'")

    found = sorted({corner for corner, _ in slack})
    if found != sorted(CORNERS):
        raise ReadError(f"{path}: corners {' '.join(found) or 'none'}, expected slow and fast")
    worst = {}
    for check in CHECKS:
        for corner in CORNERS:
            values = slack.get((corner, check))
            if not values:
                raise ReadError(f"{path}: no {check} slack at corner {corner}")
        worst[check] = min(min(slack[(corner, check)]) for corner in CORNERS)
    return worst


def read_violations(metrics_path, report_path):
    try:
        metrics = json.load(open(metrics_path))
    except OSError as error:
        raise ReadError(f"cannot read {metrics_path}: {error.strerror}")
    except ValueError:
        raise ReadError(f"{metrics_path}: not JSON")
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ReadError(f"{metrics_path}: no count detailedroute__route__drc_errors")

    # The router's own list must agree with its count.
    try:
        listed = sum(line.startswith("violation type:") for line in open(report_path))
    except OSError as error:
        raise ReadError(f"cannot read {report_path}: {error.strerror}")
    if listed != count:
        raise ReadError(f"{report_path} lists {listed} violations, {metrics_path} counts {count}")
    return count


def main(arguments):
    if len(arguments) != 3:
        print("usage: figures.py CORNER_SLACK_REPORT ROUTE_METRICS ROUTE_DRC_REPORT", file=sys.stderr)
        return 2
    try:
        worst = read_slack(arguments[0])
        violations = read_violations(arguments[1], arguments[2])
    except ReadError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {worst['setup']:.3f}")
    print(f"hold_slack_ns = {worst['hold']:.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

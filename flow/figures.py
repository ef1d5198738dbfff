import json
import math
import re
import sys
from pathlib import Path


class FlowError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def route_violations(reports, logs):
    # json keeps the last of a repeated key, which is the check after the final repair
    try:
        metrics = json.loads(read(logs / "5_2_route.json"))
        drc = int(metrics["detailedroute__route__drc_errors"])
        antenna = int(metrics["detailedroute__antenna__violating__nets"])
    except (ValueError, KeyError) as error:
        raise FlowError(f"{logs / '5_2_route.json'}: no routing figures ({error})") from None

    markers = sum("violation type:" in line for line in read(reports / "5_route_drc.rpt").splitlines())
    if markers != drc:
        raise FlowError(f"5_route_drc.rpt lists {markers} violations against {drc} in the metrics")
    return drc + antenna


def worst_slack(log):
    text = read(log)
    slacks = []
    for name in ("setup_ns", "hold_ns"):
        found = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"{log}: expected one '{name} = ' line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{log}: unreadable {name} '{found[0]}'") from None
        # an unconstrained design reports an infinite slack
        if not math.isfinite(value) or abs(value) > 1e3:
            raise FlowError(f"{log}: {name} = {found[0]}, so no path was timed")
        slacks.append(value)
    return min(slacks)


def main(reports, logs, out):
    violations = route_violations(Path(reports), Path(logs))
    slow = worst_slack(Path(out) / "slack_slow.log")
    fast = worst_slack(Path(out) / "slack_fast.log")
    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slow:.4f}")
    print(f"slack_fast_ns = {fast:.4f}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: figures.py REPORTS LOGS OUT")
    try:
        main(*sys.argv[1:])
    except FlowError as error:
        sys.exit(f"figures.py: {error}")

"""Figures of the sequencer's OpenROAD flow run.

The routing figure is the final violation count of detailed routing, from the flow's own
metrics of that step. Each slack figure is the worse of the worst setup and the worst
hold slack of one corner, from corner_sta.tcl run on the final layout with that corner's
Liberty alone. Any report that is missing or not exactly as expected is refused.
"""

import argparse
import json
import math
import re
import sys

DRC_KEY = "detailedroute__route__drc_errors"
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class Refused(ValueError):
    """A report that cannot give its figure."""


def route_violations(text):
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise Refused(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or DRC_KEY not in metrics:
        raise Refused(f"route metrics have no {DRC_KEY}")
    count = metrics[DRC_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise Refused(f"{DRC_KEY} is {count!r}, not a count")
    return count


def one_line(text, pattern, what):
    found = re.findall(rf"^{pattern}\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise Refused(f"{len(found)} lines of {what}, expected exactly one")
    return found[0]


def corner_slack(text, corner):
    """Worse of the worst setup (max) and hold (min) slack in ns of one corner's report."""
    named = one_line(text, r"corner (\S+)", "corner name")
    if named != corner:
        raise Refused(f"report of corner {named}, expected {corner}")
    registers, clocked = (int(value) for value in one_line(text, r"registers (\d+) clocked (\d+)", "register count"))
    if registers == 0 or clocked != registers:
        raise Refused(f"{clocked} of {registers} registers on the gated clock")
    slacks = [float(one_line(text, rf"worst slack {side} {NUMBER}", f"worst {side} slack")) for side in ("max", "min")]
    if not all(math.isfinite(slack) for slack in slacks):
        raise Refused(f"slack {slacks} is not finite")
    return min(slacks)


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise Refused(f"{path}: {error.strerror}") from None


def figures(route_path, slow_path, fast_path):
    return {
        "route_violations": route_violations(read(route_path)),
        "slack_slow_ns": corner_slack(read(slow_path), "slow"),
        "slack_fast_ns": corner_slack(read(fast_path), "fast"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("route", help="metrics of the detailed routing step (5_2_route.json)")
    parser.add_argument("slow", help="corner_sta.tcl report at the slow corner")
    parser.add_argument("fast", help="corner_sta.tcl report at the fast corner")
    args = parser.parse_args(argv)
    try:
        values = figures(args.route, args.slow, args.fast)
    except Refused as error:
        print(f"flow_figures.py: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {values['route_violations']}")
    print(f"slack_slow_ns = {values['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {values['slack_fast_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

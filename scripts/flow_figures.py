#!/usr/bin/env python3
"""Violation count and worst slacks of the sequencer's OpenROAD flow."""

import argparse
import json
import math
import re
import sys

ROUTE_DETAIL_KEYS = ("srcs:", "bbox", "comment:")
ROUTE_DRC_METRIC = "detailedroute__route__drc_errors"
ANTENNA_METRIC = "detailedroute__antenna__violating__nets"
TIMING_NAMES = ("setup_slack_ns", "hold_slack_ns")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

# OpenSTA reports an unconstrained check as a slack of about 1e30.
UNCONSTRAINED_NS = 1e6


class FigureError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}")


def route_violations(path):
    """Entries of the router's DRC report; an empty report has none."""
    count = 0
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif line[0].isspace() and line.strip().startswith(ROUTE_DETAIL_KEYS) and count:
            continue
        else:
            raise FigureError(f"{path}:{number}: unread line {line.strip()!r}")
    return count


def count_value(value, name, path):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FigureError(f"{path}: {name} is {value!r}, not a count")
    return value


def route_metrics(path):
    """Router DRC and antenna counts from the route step's metrics."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FigureError(f"{path}: not JSON ({error.msg})")
    if not isinstance(metrics, dict):
        raise FigureError(f"{path}: not a table of metrics")
    counts = []
    for name in (ROUTE_DRC_METRIC, ANTENNA_METRIC):
        if name not in metrics:
            raise FigureError(f"{path}: no {name}")
        counts.append(count_value(metrics[name], name, path))
    return tuple(counts)


def layout_violations(path):
    text = read_text(path).strip()
    if not text.isdigit():
        raise FigureError(f"{path}: {text!r} is not a count")
    return int(text)


def corner_slacks(path):
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        name, separator, value = (part.strip() for part in line.partition("="))
        if not separator or name not in TIMING_NAMES or not NUMBER.match(value):
            raise FigureError(f"{path}:{number}: unread line {line.strip()!r}")
        if name in slacks:
            raise FigureError(f"{path}:{number}: {name} given twice")
        slack = float(value)
        if not math.isfinite(slack) or abs(slack) >= UNCONSTRAINED_NS:
            raise FigureError(f"{path}:{number}: {name} of {value} ns, the design is unconstrained")
        slacks[name] = slack
    for name in TIMING_NAMES:
        if name not in slacks:
            raise FigureError(f"{path}: no {name}")
    return slacks


def parse_corners(items):
    corners = {}
    for item in items:
        name, separator, path = item.partition("=")
        if not separator or not name or not path:
            raise FigureError(f"timing {item!r} is not CORNER=PATH")
        if name in corners:
            raise FigureError(f"corner {name} given twice")
        corners[name] = path
    return corners


def figures(route_drc, route_metrics_path, layout_drc, corners):
    routed = route_violations(route_drc)
    routed_metric, antennas = route_metrics(route_metrics_path)
    if routed != routed_metric:
        raise FigureError(f"{route_drc} lists {routed} violations but "
                          f"{route_metrics_path} counts {routed_metric}")
    result = {"violations": routed + antennas + layout_violations(layout_drc)}
    slacks = {corner: corner_slacks(path) for corner, path in corners.items()}
    for name in TIMING_NAMES:
        result[name] = min(corner[name] for corner in slacks.values())
    return result, slacks


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--route-drc", required=True, help="the detailed router's DRC report")
    parser.add_argument("--route-metrics", required=True, help="metrics JSON of the route step")
    parser.add_argument("--layout-drc", required=True, help="KLayout's DRC count of the final GDS")
    parser.add_argument("--timing", nargs="+", required=True, metavar="CORNER=PATH",
                        help="slack file of each corner")
    arguments = parser.parse_args(argv[1:])
    try:
        corners = parse_corners(arguments.timing)
        result, slacks = figures(arguments.route_drc, arguments.route_metrics,
                                 arguments.layout_drc, corners)
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    for corner, values in slacks.items():
        print(f"{corner}: setup slack {values['setup_slack_ns']:.3f} ns, "
              f"hold slack {values['hold_slack_ns']:.3f} ns", file=sys.stderr)
    print(f"violations = {result['violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

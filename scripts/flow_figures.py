#!/usr/bin/env python3
# ============================================================================
# flow_figures.py        slack and routing figures of the encoder flow
# ============================================================================
"""Print the encoder flow's worst slack and its routing violations.

Usage: flow_figures.py TIMING_REPORT ROUTE_METRICS

TIMING_REPORT is the flow's 6_encoder_timing.rpt, with a setup, hold,
recovery and removal line for each corner. ROUTE_METRICS is the detailed
router's 5_2_route.json.
"""

import json
import math
import re
import sys

CORNERS = ("slow", "fast")
FIGURES = ("setup_slack_ns", "hold_slack_ns", "recovery_slack_ns", "removal_slack_ns")
ROUTE_KEY = "detailedroute__route__drc_errors"

LINE = re.compile(r"^(" + "|".join(FIGURES) + r")\s+(\S+)\s+(\S+)\s*$")


class FlowError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as stream:
            return stream.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def corner_slacks(text, path="the timing report"):
    """{figure: {corner: ns}} from the report's figure lines."""
    found = {figure: {} for figure in FIGURES}
    for line in text.splitlines():
        if not line.startswith(FIGURES):
            continue
        match = LINE.match(line)
        if not match:
            raise FlowError(f"{path}: unreadable line '{line.strip()}'")
        figure, corner, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise FlowError(f"{path}: unreadable value in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise FlowError(f"{path}: value is not finite in '{line.strip()}'")
        if corner in found[figure]:
            raise FlowError(f"{path}: {figure} is given twice for corner {corner}")
        found[figure][corner] = value
    for figure in FIGURES:
        missing = [corner for corner in CORNERS if corner not in found[figure]]
        if missing:
            raise FlowError(f"{path}: no {figure} for corner {', '.join(missing)}")
    return found


def worst_slacks(text, path="the timing report"):
    return {figure: min(values.values()) for figure, values in corner_slacks(text, path).items()}


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def route_violations(text, path="the route metrics"):
    try:
        metrics = json.loads(text)
    except ValueError:
        raise FlowError(f"{path} is not JSON") from None
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise FlowError(f"{path} holds no {ROUTE_KEY}")
    count = metrics[ROUTE_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{path}: {ROUTE_KEY} is {count!r}, not a count")
    return count


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        slacks = worst_slacks(read_text(argv[1]), argv[1])
        violations = route_violations(read_text(argv[2]), argv[2])
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in slacks.items():
        print(f"{name} = {value:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

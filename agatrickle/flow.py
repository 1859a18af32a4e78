"""Figures of the decimator's OpenROAD flow, read from its reports."""

import argparse
import json
import math
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = {"max": "setup", "min": "hold"}
ROUTE_METRIC = "detailedroute__route__drc_errors"


class FlowError(ValueError):
    """Flow reports that can't give the decimator's figures."""


# SLACK
def read_slacks(text):
    """Worst slack of each corner and path type from the corner report of flow/corners.tcl.

    The report holds a 'corner NAME max|min' line before each slack_only table of OpenSTA.
    """
    slacks, section = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or set(line.strip()) == {"-"}:
            continue
        if fields[0] == "corner":
            if len(fields) != 3 or fields[1] not in CORNERS or fields[2] not in CHECKS:
                raise FlowError(f"line {number}: not a corner heading: {line.strip()[:60]!r}")
            section = (fields[1], fields[2])
            if section in slacks:
                raise FlowError(f"line {number}: corner {fields[1]} {fields[2]} comes twice")
            slacks[section] = None
            continue
        if section is None:
            raise FlowError(f"line {number}: a table before any corner heading")
        if fields == ["Group", "Slack"]:
            continue
        if len(fields) != 2:
            raise FlowError(f"line {number}: not a slack row: {line.strip()[:60]!r}")
        try:
            slack = float(fields[1])
        except ValueError:
            raise FlowError(f"line {number}: not a slack: {fields[1]!r}") from None
        if not math.isfinite(slack):
            raise FlowError(f"line {number}: not a finite slack: {fields[1]!r}")
        slacks[section] = slack if slacks[section] is None else min(slacks[section], slack)

    for corner in CORNERS:
        for path in CHECKS:
            if (corner, path) not in slacks:
                raise FlowError(f"the report has no {corner} {path} section")
            if slacks[(corner, path)] is None:
                raise FlowError(f"the {corner} {path} section holds no timed path")
    return slacks


def worst(slacks):
    """Setup and hold slack, the worse corner of each, with each corner's own beside them."""
    figures = {}
    for path, check in CHECKS.items():
        figures[f"{check}_slack_ns"] = min(slacks[(corner, path)] for corner in CORNERS)
        for corner in CORNERS:
            figures[f"{check}_slack_{corner}_ns"] = slacks[(corner, path)]
    return figures


# ROUTING
def route_violations(metrics, drc_report):
    """Violations left by the detailed router: its marker report, which must agree with its metric."""
    try:
        count = json.loads(metrics)[ROUTE_METRIC]
    except (ValueError, KeyError, TypeError):
        raise FlowError(f"the route metrics hold no {ROUTE_METRIC}") from None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{ROUTE_METRIC} is not a count: {count!r}")

    markers = 0
    for number, line in enumerate(drc_report.splitlines(), 1):
        if not line.strip():
            continue
        if line.strip().startswith("violation type:"):
            markers += 1
        elif not (markers and line[0].isspace()):
            raise FlowError(f"DRC report line {number} is not part of a violation: {line.strip()[:60]!r}")
    if markers != count:
        raise FlowError(f"the DRC report lists {markers} violations and the route metrics {count}")
    return count


# REPORTS OF ONE RUN
def figures(work):
    """All figures of the flow run under the folder work (the flow's WORK_HOME)."""
    design = Path("ihp-sg13g2") / "decimator" / "base"
    files = {
        "corners": Path(work) / "reports" / design / "6_corners.rpt",
        "drc": Path(work) / "reports" / design / "5_route_drc.rpt",
        "metrics": Path(work) / "logs" / design / "5_2_route.json",
    }
    for path in files.values():
        if not path.is_file():
            raise FlowError(f"missing flow report {path}")
    values = {"route_violations": route_violations(files["metrics"].read_text(), files["drc"].read_text())}
    values.update(worst(read_slacks(files["corners"].read_text())))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's WORK_HOME")
    arguments = parser.parse_args(argv)
    try:
        values = figures(arguments.work)
    except (FlowError, OSError) as error:
        sys.exit(f"flow figures: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()

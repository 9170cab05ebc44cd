#!/usr/bin/env python3
"""Sign-off figures of the routed sequencer from the reports of flow/timing.tcl."""

import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$")
FIELD = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type|Corner): (.*)$")
DERATE = re.compile(r"^set_timing_derate -(early|late) (\d+(?:\.\d+)?)\s*$")


class ReportError(Exception):
    pass


def worst_slack(text, path_type, corner):
    """Least slack over the paths of one report_checks report, in ns."""
    slacks = []
    path = None
    for number, line in enumerate(text.splitlines(), 1):
        field = FIELD.match(line)
        if field:
            name, value = field.groups()
            if name == "Startpoint":
                if path is not None:
                    raise ReportError(f"line {number}: a path without a slack")
                path = {}
            elif path is None:
                raise ReportError(f"line {number}: {name} outside a path")
            path[name] = value.strip()
            continue
        if "slack" in line:
            slack = SLACK.match(line)
            if not slack or path is None:
                raise ReportError(f"line {number}: unread slack line {line.strip()!r}")
            if path.get("Path Type") != path_type:
                raise ReportError(f"line {number}: path type {path.get('Path Type')}, expected {path_type}")
            if path.get("Corner") != corner:
                raise ReportError(f"line {number}: corner {path.get('Corner')}, expected {corner}")
            slacks.append(float(slack.group(1)))
            path = None
    if path is not None:
        raise ReportError("the last path has no slack")
    if not slacks:
        raise ReportError("no timed path")
    return min(slacks)


def violation_count(text):
    """Number of violations in a detailed-routing DRC report; an empty report is clean."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.startswith(("\t", " ")) and line.strip():
            if count == 0:
                raise ReportError(f"line {number}: detail before any violation")
        elif line.strip():
            raise ReportError(f"line {number}: unread line {line.strip()!r}")
    return count


def check_derates(text):
    """The written constraints must hold the 5 % derate on both sides."""
    found = {}
    for line in text.splitlines():
        derate = DERATE.match(line.strip())
        if derate:
            found[derate.group(1)] = float(derate.group(2))
    for side, value in DERATES.items():
        if side not in found or abs(found[side] - value) > 1e-6:
            raise ReportError(f"no {side} derate of {value} in the applied constraints")


def parse(path, reader, *args):
    try:
        return reader(Path(path).read_text(), *args)
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None
    except ReportError as error:
        raise ReportError(f"{path}: {error}") from None


def figures(folder):
    folder = Path(folder)
    parse(folder / "applied.sdc", check_derates)
    setup = min(parse(folder / f"setup_{corner}.rpt", worst_slack, "max", corner) for corner in CORNERS)
    hold = min(parse(folder / f"hold_{corner}.rpt", worst_slack, "min", corner) for corner in CORNERS)
    violations = parse(folder / "drc.rpt", violation_count)
    return setup, hold, violations


def main(argv):
    if len(argv) != 2:
        print(f"usage: {argv[0]} FIGURE_FOLDER", file=sys.stderr)
        return 2
    try:
        setup, hold, violations = figures(argv[1])
    except ReportError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
"""Figures of the sequencer's routed layout, read from the flow's route log and our corner reports."""
import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DERATES = {"-early": 0.95, "-late": 1.05}


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: not a number: {text}")
    if not math.isfinite(value):
        raise ReportError(f"{where}: not a finite number: {text}")
    return value


def only(pattern, text, where):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{where}: {len(found)} lines match {pattern!r}, expected exactly 1")
    return found[0]


def route_violations(log, drc):
    """Violations left by the last iteration of detailed routing.

    The log's final count must agree with the violations that the router's report lists.
    """
    counts = list(re.finditer(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log, re.MULTILINE))
    if not counts:
        raise ReportError("route log: no violation count")
    done = re.search(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$", log, re.MULTILINE)
    if not done or done.start() < counts[-1].end():
        raise ReportError("route log: detailed routing did not complete")
    final = int(counts[-1].group(1))
    listed = len(re.findall(r"^violation type: ", drc, re.MULTILINE))
    if listed != final:
        raise ReportError(f"route report lists {listed} violations, the log counts {final}")
    return final


def corner_figures(text, corner):
    """Slack, power, core and cells from one corner's report of the final layout."""
    where = f"{corner} report"

    # Tool complaints
    for line in text.splitlines():
        if re.match(r"(Warning|Error)\b|\[(WARNING|ERROR)\b", line):
            raise ReportError(f"{where}: {line.strip()}")

    library = only(r"^library (\S+)\s*$", text, where)
    if f"_{corner}_" not in library:
        raise ReportError(f"{where}: library {library} is not the {corner} corner's")

    derates = dict(re.findall(r"^set_timing_derate (-early|-late) (\S+)\s*$", text, re.MULTILINE))
    for side, expected in DERATES.items():
        if side not in derates or abs(number(derates[side], where) - expected) > 1e-9:
            raise ReportError(f"{where}: derate {side} is not {expected}")

    setup = number(only(r"^worst slack max (\S+)\s*$", text, where), where)
    hold = number(only(r"^worst slack min (\S+)\s*$", text, where), where)

    # Power table's total, in watts
    total = only(r"^Total(?:\s+\S+){3}\s+(\S+)\s+[\d.]+%\s*$", text, where)
    power = number(total, where) * 1e6
    if power <= 0:
        raise ReportError(f"{where}: total power {total} W")

    electrical = sum(
        int(only(rf"^max {kind} violation count (\d+)\s*$", text, where)) for kind in ("slew", "cap", "fanout")
    )

    width, height = only(r"^core_um (\S+) (\S+)\s*$", text, where)
    cells = int(only(r"^cell_count (\d+)\s*$", text, where))
    return {
        "setup": setup,
        "hold": hold,
        "power": power,
        "electrical": electrical,
        "core_area": number(width, where) * number(height, where),
        "cells": cells,
    }


def figures(route_log, route_drc, reports, typical):
    """Lines `name = number` from the route log and report, the corner reports and the typical one."""
    lines = [f"route_violations = {route_violations(route_log, route_drc)}"]

    corners = {corner: corner_figures(reports[corner], corner) for corner in CORNERS}
    typ = corner_figures(typical, "typ")
    for name in ("cells", "core_area"):
        values = {found[name] for found in [*corners.values(), typ]}
        if len(values) != 1:
            raise ReportError(f"the corner reports disagree on {name}: {sorted(values)}")

    lines.append(f"setup_slack_ns = {min(found['setup'] for found in corners.values()):.4f}")
    lines.append(f"hold_slack_ns = {min(found['hold'] for found in corners.values()):.4f}")
    for corner, found in corners.items():
        lines.append(f"setup_slack_ns_{corner} = {found['setup']:.4f}")
        lines.append(f"hold_slack_ns_{corner} = {found['hold']:.4f}")
    lines.append(f"electrical_violations = {max(found['electrical'] for found in corners.values())}")

    # Datasheet power at the typical corner (1.2 V, 25 C)
    lines.append(f"power_uw = {typ['power']:.4f}")
    for corner, found in corners.items():
        lines.append(f"power_uw_{corner} = {found['power']:.4f}")
    lines.append(f"cell_count = {typ['cells']}")
    lines.append(f"core_area_um2 = {typ['core_area']:.1f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--route", required=True, help="detailed routing's violation report")
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    parser.add_argument("--typ", required=True)
    args = parser.parse_args(argv)
    try:
        lines = figures(
            read(args.route_log),
            read(args.route),
            {"slow": read(args.slow), "fast": read(args.fast)},
            read(args.typ),
        )
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

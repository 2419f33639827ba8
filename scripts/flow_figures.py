#!/usr/bin/env python3
"""Figures of the sequencer's routed layout, read from the flow's route log and our corner reports."""
import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DERATES = {"-early": 0.95, "-late": 1.05}
ELECTRICAL_KINDS = ("slew", "cap", "fanout")

# report.tcl's second power table, with the activity of OFF, follows this line.
OFF_MARKER = r"^power in OFF\s*$"
POWER_TOTAL = r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+[\d.]+%\s*$"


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


def power_total(text, where):
    """Total and leakage of one report_power table, in watts."""
    internal, switching, leakage, total = (number(value, where) for value in only(POWER_TOTAL, text, where))
    if total <= 0 or leakage <= 0:
        raise ReportError(f"{where}: total power {total} W, leakage {leakage} W")
    if abs(internal + switching + leakage - total) > 1e-3 * total:
        raise ReportError(f"{where}: the power table's columns do not add up to its total {total} W")
    return total, leakage


def library_volts(library, where):
    """Supply voltage in a kit Liberty's name, such as 1.08 in sg13g2_stdcell_slow_1p08V_125C.lib."""
    found = re.findall(r"_(\d+)p(\d+)V(?=_)", library)
    if len(found) != 1:
        raise ReportError(f"{where}: no supply voltage in the library name {library}")
    return number(".".join(found[0]), where)


def corner_figures(text, corner):
    """Slack, power, power in OFF, core and cells from one corner's report of the final layout."""
    where = f"{corner} report"

    # Tool complaints
    for line in text.splitlines():
        if re.match(r"(Warning|Error)\b|\[(WARNING|ERROR)\b", line):
            raise ReportError(f"{where}: {line.strip()}")

    library = only(r"^library (\S+)\s*$", text, where)
    if f"_{corner}_" not in library:
        raise ReportError(f"{where}: library {library} is not the {corner} corner's")
    volts = library_volts(library, where)

    derates = dict(re.findall(r"^set_timing_derate (-early|-late) (\S+)\s*$", text, re.MULTILINE))
    for side, expected in DERATES.items():
        if side not in derates or abs(number(derates[side], where) - expected) > 1e-9:
            raise ReportError(f"{where}: derate {side} is not {expected}")

    # Default activity ahead of the marker, OFF after it
    parts = re.split(OFF_MARKER, text, flags=re.MULTILINE)
    if len(parts) != 2:
        raise ReportError(f"{where}: {len(parts) - 1} lines mark the power in OFF, expected exactly 1")
    default, off = parts

    setup = number(only(r"^worst slack max (\S+)\s*$", default, where), where)
    hold = number(only(r"^worst slack min (\S+)\s*$", default, where), where)
    power, _ = power_total(default, where)
    off_power, off_leakage = power_total(off, f"{where}, power in OFF")
    active = int(only(r"^off_active_pins (\d+)\s*$", off, f"{where}, power in OFF"))
    if active != 0:
        raise ReportError(f"{where}: {active} pins besides the clock's toggle in OFF")

    electrical = {
        kind: int(only(rf"^max {kind} violation count (\d+)\s*$", default, where)) for kind in ELECTRICAL_KINDS
    }

    width, height = only(r"^core_um (\S+) (\S+)\s*$", default, where)
    cells = int(only(r"^cell_count (\d+)\s*$", default, where))
    return {
        "setup": setup,
        "hold": hold,
        "power": power * 1e6,
        "off_power": off_power * 1e6,
        "off_current": off_power / volts * 1e6,
        "off_leakage_current": off_leakage / volts * 1e6,
        "volts": volts,
        "electrical": sum(electrical.values()),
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
    lines.append(f"electrical_violations = {sum(found['electrical'] for found in corners.values())}")
    for corner, found in corners.items():
        lines.append(f"electrical_violations_{corner} = {found['electrical']}")

    # Datasheet power at the typical corner (1.2 V, 25 C)
    lines.append(f"power_uw = {typ['power']:.4f}")
    for corner, found in corners.items():
        lines.append(f"power_uw_{corner} = {found['power']:.4f}")

    # vcore current in OFF at the slow Liberty (1.08 V, 125 C), clock running and all else still,
    # with the other two beside it
    slow = corners["slow"]
    lines.append(f"off_current_ua = {slow['off_current']:.4f}")
    lines.append(f"off_leakage_ua = {slow['off_leakage_current']:.4f}")
    lines.append(f"off_power_uw = {slow['off_power']:.4f}")
    lines.append(f"off_current_ua_fast = {corners['fast']['off_current']:.4f}")
    lines.append(f"off_current_ua_typ = {typ['off_current']:.4f}")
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

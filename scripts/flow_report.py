#!/usr/bin/env python3

import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree


class FlowReportError(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise FlowReportError(f"{path}: missing")
    with open(path, errors="replace") as handle:
        return handle.read()


# DETAILED ROUTE
# The router rewrites its DRC report after the last pass, and leaves it empty when clean.
ROUTE_RECORD_LINES = ("srcs:", "bbox =", "comment:", "congestion information:")


def route_drc_count(path):
    count = 0
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("violation type:"):
            count += 1
        elif not (count and text.startswith(ROUTE_RECORD_LINES)):
            raise FlowReportError(f"{path}: line {number} not understood: {text}")
    return count


# ANTENNAS
# check_antennas runs once more after the last routing pass, so its last summary counts.
ANTENNA_LINE = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.")


def antenna_count(path):
    found = ANTENNA_LINE.findall(read_text(path))
    if not found:
        raise FlowReportError(f"{path}: no antenna summary")
    if not found[-1].isdigit():
        raise FlowReportError(f"{path}: antenna summary {found[-1]} is not a count")
    return int(found[-1])


# LAYOUT DRC
# Density rules are judged on the whole chip after its fill, not on one block, so
# their items are returned apart and left out of the count.
DENSITY_WORDS = ("density", "coverage")


def layout_drc_counts(path):
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise FlowReportError(f"{path}: not a report database ({error})")
    if root.tag != "report-database" or root.find("items") is None:
        raise FlowReportError(f"{path}: not a report database")
    density = set()
    known = set()
    for category in root.iter("category"):
        name = category.findtext("name")
        if name is None:
            continue
        known.add(name)
        if any(word in (category.findtext("description") or "").lower() for word in DENSITY_WORDS):
            density.add(name)
    counted, skipped = 0, 0
    for item in root.find("items").iter("item"):
        name = (item.findtext("category") or "").strip().strip("'")
        if name not in known:
            raise FlowReportError(f"{path}: item of unknown rule {name!r}")
        multiplicity = item.findtext("multiplicity") or "1"
        if not multiplicity.isdigit():
            raise FlowReportError(f"{path}: multiplicity {multiplicity} of {name}")
        if name in density:
            skipped += int(multiplicity)
        else:
            counted += int(multiplicity)
    return counted, skipped


# TIMING
TIMING_SLACKS = {"setup": "worst slack max", "hold": "worst slack min"}
TIMING_COUNTS = {
    "slew": "max slew violation count",
    "capacitance": "max capacitance violation count",
    "fanout": "max fanout violation count",
    "constraints": "constraint problem count",
}
TIMING_LINES = {**TIMING_SLACKS, **TIMING_COUNTS}


def timing(path, corner=None):
    found = {}
    libraries = []
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        text = line.strip()
        if text.startswith("[ERROR") or text.startswith("Error:"):
            raise FlowReportError(f"{path}: line {number}: {text}")
        if text.startswith("liberty "):
            libraries.append(text.split(None, 1)[1])
        for key, label in TIMING_LINES.items():
            if not text.startswith(label):
                continue
            if key in found:
                raise FlowReportError(f"{path}: line {number} repeats '{label}'")
            value = text[len(label):].strip()
            try:
                if key in TIMING_SLACKS:
                    found[key] = float(value)
                    if not math.isfinite(found[key]):
                        raise ValueError
                else:
                    found[key] = int(value)
                    if found[key] < 0:
                        raise ValueError
            except ValueError:
                raise FlowReportError(f"{path}: line {number} not understood: {text}")
    missing = [label for key, label in TIMING_LINES.items() if key not in found]
    if missing:
        raise FlowReportError(f"{path}: no line for {', '.join(missing)}")
    if corner is not None and (len(libraries) != 1 or f"_{corner}_" not in libraries[0]):
        raise FlowReportError(f"{path}: timed with {', '.join(libraries) or 'no library'}, not the {corner} one")
    return found


def worst_slack(figures):
    return min(figures["setup"], figures["hold"])


def electrical_count(figures):
    return sum(figures[key] for key in TIMING_COUNTS)


# FIGURES
def figures(route_drc, route_log, layout_drc, slow, fast):
    slow_timing = timing(slow, "slow")
    fast_timing = timing(fast, "fast")
    layout, density = layout_drc_counts(layout_drc)
    parts = {
        "detailed route DRC": route_drc_count(route_drc),
        "antenna nets": antenna_count(route_log),
        "layout DRC": layout,
        "slow electrical and constraint": electrical_count(slow_timing),
        "fast electrical and constraint": electrical_count(fast_timing),
    }
    return {
        "violations": sum(parts.values()),
        "slack_slow_ns": worst_slack(slow_timing),
        "slack_fast_ns": worst_slack(fast_timing),
        "parts": parts,
        "density_items": density,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the routed scan logic from the flow's reports.")
    parser.add_argument("--route-drc", required=True, help="detailed route DRC report")
    parser.add_argument("--route-log", required=True, help="detailed route log with the antenna summary")
    parser.add_argument("--layout-drc", required=True, help="KLayout DRC report database")
    parser.add_argument("--slow", required=True, help="timing report at the slow library")
    parser.add_argument("--fast", required=True, help="timing report at the fast library")
    arguments = parser.parse_args(argv)
    try:
        result = figures(arguments.route_drc, arguments.route_log, arguments.layout_drc,
                         arguments.slow, arguments.fast)
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, count in result["parts"].items():
        print(f"flow_report: {name} {count}", file=sys.stderr)
    print(f"flow_report: density items left to the chip {result['density_items']}", file=sys.stderr)
    print(f"violations = {result['violations']}")
    print(f"slack_slow_ns = {result['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {result['slack_fast_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

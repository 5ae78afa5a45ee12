#!/usr/bin/env python3

import argparse
import os
import sys


class RingingError(Exception):
    pass


def read_transient(path, node):
    """Time and one node of an ngspice wrdata file (wr_singlescale, wr_vecnames)."""
    if not os.path.isfile(path):
        raise RingingError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 10:
        raise RingingError(f"{path}: no data")
    header = lines[0]
    if header[0] != "time" or node not in header:
        raise RingingError(f"{path}: header {' '.join(header)} has no time and {node}")
    column = header.index(node)
    times, values = [], []
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise RingingError(f"{path}: line {number} has {len(row)} fields, expected {len(header)}")
        try:
            times.append(float(row[0]))
            values.append(float(row[column]))
        except ValueError:
            raise RingingError(f"{path}: line {number} is not numeric")
    return times, values


def extremes(times, values, start, floor):
    """Turning points after start, each as (time, deviation from the value just before start).

    A turning point counts only while its deviation stays above floor times the first one,
    so solver noise on the settled tail is not taken for ringing.
    """
    before = [v for t, v in zip(times, values) if t < start]
    if not before:
        raise RingingError("no samples before the kick")
    base = before[-1]
    found = []
    for index in range(1, len(values) - 1):
        if times[index] <= start:
            continue
        slope_in = values[index] - values[index - 1]
        slope_out = values[index + 1] - values[index]
        if slope_in * slope_out < 0 or (slope_in != 0 and slope_out == 0):
            deviation = values[index] - base
            if found and abs(deviation) < floor * abs(found[0][1]):
                break
            if not found or (deviation > 0) != (found[-1][1] > 0):
                found.append((times[index], deviation))
    if not found:
        raise RingingError("the node does not move after the kick")
    return found


def ringing(found):
    """Ringing frequency from the spacing of turning points, and each peak over the one before.

    The first turning point ends the kick's own edge, so the free ring is timed from the
    second and third where there are three.
    """
    figures = {"turning_points": len(found), "first_mv": 1e3 * found[0][1]}
    if len(found) >= 2:
        first = 1 if len(found) >= 3 else 0
        figures["ring_mhz"] = 1e-6 / (2 * (found[first + 1][0] - found[first][0]))
        for index in range(1, min(len(found), 4)):
            figures[f"decay_{index}"] = abs(found[index][1] / found[index - 1][1])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("data", help="wrdata file in $SIGNOFF_DIR")
    parser.add_argument("--node", required=True)
    parser.add_argument("--start", type=float, required=True, help="kick time, s")
    parser.add_argument("--floor", type=float, default=0.002)
    parser.add_argument("--prefix", default="", help="put before each figure's name, for two nodes of one run")
    args = parser.parse_args(argv)
    try:
        folder = os.environ.get("SIGNOFF_DIR", ".")
        times, values = read_transient(os.path.join(folder, args.data), args.node)
        figures = ringing(extremes(times, values, args.start, args.floor))
    except RingingError as error:
        print(f"ringing: {error}", file=sys.stderr)
        return 1
    if "ring_mhz" not in figures:
        print(f"{args.node}: no ringing, a single turning point after the kick")
    for name, value in figures.items():
        print(f"{args.prefix}{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

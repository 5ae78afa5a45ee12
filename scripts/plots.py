#!/usr/bin/env python3
import argparse
import cmath
import math
import os
import re
import sys

from loopgain import LoopError, loop_gain, read_wrdata

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ss_hot": "tab:red", "ff_cold": "tab:purple"}
AVALANCHE_S = 100e-9    # start of the avalanche in the curves bench
REFERENCE_CODE = 5      # vth is probed at this code
PULSE_COLUMNS = ["time", "v(xpulse.xchannel.xfrontend.vt)", "v(xpulse.xchannel.xfrontend.vth)",
                 "v(hit_pe1)"]
SIZE = (5, 3)
DPI = 100


class PlotError(Exception):
    pass


# READERS

def read_columns(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) with the given header."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != names:
        raise PlotError(f"{path}: header is not {' '.join(names)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise PlotError(f"{path}: line {number} has {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise PlotError(f"{path}: line {number} is not numeric")
    if not rows:
        raise PlotError(f"{path}: no data")
    return [list(column) for column in zip(*rows)]


def read_header(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    with open(path) as handle:
        return handle.readline().split()


def read_noise(path):
    _, noise = read_columns(path, ["index", "noise_rms"])
    if len(noise) != 1 or not noise[0] > 0:
        raise PlotError(f"{path}: expected one positive noise figure")
    return noise[0]


def read_scurve(path):
    """Rows (code, hits, injections) from lines 'code hits injections'."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                code, hits, injections = (int(field) for field in fields)
            except ValueError:
                raise PlotError(f"{path}: line {number} is not 'code hits injections'")
            if injections <= 0 or not 0 <= hits <= injections:
                raise PlotError(f"{path}: line {number} has {hits} hits of {injections} injections")
            rows.append((code, hits, injections))
    if not rows:
        raise PlotError(f"{path}: no data")
    codes = [row[0] for row in rows]
    if len(set(codes)) != len(codes):
        raise PlotError(f"{path}: a code appears twice")
    return sorted(rows)


# MEASUREMENTS

def value_at(time, values, moment):
    for index in range(1, len(time)):
        if time[index - 1] <= moment <= time[index]:
            span = time[index] - time[index - 1]
            share = (moment - time[index - 1]) / span if span > 0 else 0.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise PlotError(f"no sample at {moment * 1e9:g} ns")


def rising_crossing(time, values, levels, start):
    """Time and slope of the first rise through the level after start (levels per sample)."""
    for index in range(1, len(time)):
        if time[index - 1] < start:
            continue
        low, high = values[index - 1] - levels[index - 1], values[index] - levels[index]
        if low < 0 <= high:
            span = time[index] - time[index - 1]
            moment = time[index - 1] + span * (-low) / (high - low)
            return moment, (values[index] - values[index - 1]) / span
    return None


def jitter_over_codes(time, vt, vth, noise, avalanche=AVALANCHE_S, reference=REFERENCE_CODE):
    """Jitter for each code from 1 up to the last one under the peak, as (code, sigma in s).

    The level of a code is the baseline of vt plus code LSBs, with the LSB taken from vth at
    the reference code over the baseline, and sigma is the rms noise over the slew there.
    """
    before = avalanche - 1e-9
    base = value_at(time, vt, before)
    lsb = (value_at(time, vth, before) - base) / reference
    if not lsb > 0:
        raise PlotError("vth is not above the baseline of vt")
    peak = max(v for t, v in zip(time, vt) if t >= avalanche)
    result = []
    code = 1
    while base + code * lsb < peak:
        level = base + code * lsb
        crossing = rising_crossing(time, vt, [level] * len(time), avalanche)
        if crossing is None:
            break
        result.append((code, noise / crossing[1]))
        code += 1
    if not result:
        raise PlotError("vt does not rise through code 1")
    return result


def hit_delay(time, hit, supply, avalanche=AVALANCHE_S):
    """Time from the avalanche to the rise of hit through half the supply."""
    half = [level / 2 for level in supply]
    if value_at(time, hit, avalanche) >= value_at(time, half, avalanche):
        raise PlotError("hit is high at the avalanche")
    crossing = rising_crossing(time, hit, half, avalanche)
    if crossing is None:
        raise PlotError("hit does not rise after the avalanche")
    return crossing[0] - avalanche


def walk(path):
    """Charges in p.e. and their hit delays from the curves bench's walk file."""
    header = read_header(path)
    if header[:2] != ["time", "v(vdd)"] or len(header) < 3:
        raise PlotError(f"{path}: header is not time v(vdd) v(hit_peN)...")
    charges = []
    for name in header[2:]:
        match = re.fullmatch(r"v\(hit_pe(\d+)\)", name)
        if not match:
            raise PlotError(f"{path}: column {name} is not a hit")
        charges.append(int(match.group(1)))
    time, supply, *hits = read_columns(path, header)
    return [(charge, hit_delay(time, hit, supply)) for charge, hit in zip(charges, hits)]


# PLOTS

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def plain_ticks(axis, ticks):
    from matplotlib.ticker import FixedLocator, NullLocator, ScalarFormatter

    axis.set_major_locator(FixedLocator(ticks))
    axis.set_major_formatter(ScalarFormatter())
    axis.set_minor_locator(NullLocator())


def unwrapped_degrees(gains):
    phases = []
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def corner_folders(spec, bench):
    folders = {}
    for corner in CORNERS:
        folder = os.path.join(spec, bench, corner)
        if not os.path.isdir(folder):
            raise PlotError(f"{folder}: missing")
        folders[corner] = folder
    return folders


def save(figure, out, name):
    figure.tight_layout()
    figure.savefig(os.path.join(out, name))
    pyplot().close(figure)


def pulse(spec, out):
    plt = pyplot()
    figure, axes = plt.subplots(2, 2, figsize=(5, 3.6), dpi=DPI, sharex=True, sharey=True)
    for axis, (corner, folder) in zip(axes.flat, corner_folders(spec, "curves").items()):
        time, vt, vth, hit = read_columns(os.path.join(folder, "curve_pulse.txt"), PULSE_COLUMNS)
        ns = [t * 1e9 for t in time]
        axis.plot(ns, [v * 1e3 for v in vt], label="vt")
        axis.plot(ns, [v * 1e3 for v in vth], label="vth")
        axis.plot(ns, [v * 1e2 for v in hit], label="hit / 10")
        axis.set_xlim(95, 160)
        axis.text(0.97, 0.9, corner, transform=axis.transAxes, ha="right", va="top", fontsize=8)
        axis.tick_params(labelsize=8)
    for axis in axes[1]:
        axis.set_xlabel("time (ns)", fontsize=8)
    for axis in axes[:, 0]:
        axis.set_ylabel("mV", fontsize=8)
    handles, labels = axes[0, 0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="upper center", ncol=3, fontsize=8, frameon=False)
    figure.tight_layout(rect=(0, 0, 1, 0.93))
    figure.savefig(os.path.join(out, "pulse.png"))
    plt.close(figure)


def impedance(spec, out):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, folder in corner_folders(spec, "curves").items():
        frequency, (vin,) = read_wrdata(os.path.join(folder, "curve_zin.txt"))
        axis.loglog(frequency, [abs(v) for v in vin], color=COLOURS[corner], label=corner)
    axis.axvline(10e6, color="grey", linewidth=0.5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Zin| (Ohm)")
    axis.legend(fontsize=8)
    save(figure, out, "zin.png")


def loop(spec, out):
    plt = pyplot()
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(5, 4), dpi=DPI, sharex=True)
    for corner, folder in corner_folders(spec, "curves").items():
        frequency, (va, vb) = read_wrdata(os.path.join(folder, "loop_35p_v.txt"))
        _, (ix,) = read_wrdata(os.path.join(folder, "loop_35p_i.txt"))
        gains = loop_gain(va, vb, ix)
        magnitude.loglog(frequency, [abs(t) for t in gains], color=COLOURS[corner], label=corner)
        phase.semilogx(frequency, unwrapped_degrees(gains), color=COLOURS[corner])
    magnitude.axhline(1, color="grey", linewidth=0.5)
    magnitude.set_ylabel("|T|")
    magnitude.legend(fontsize=8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    save(figure, out, "loop.png")


def dac(spec, out):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, folder in corner_folders(spec, "thdac_block").items():
        code, vth = read_columns(os.path.join(folder, "thdac_transfer.txt"), ["code", "vth"])
        if code != [float(value) for value in range(64)]:
            raise PlotError(f"{folder}: the transfer does not hold codes 0 to 63")
        axis.plot(code, [v * 1e3 for v in vth], color=COLOURS[corner], label=corner)
    axis.set_xlabel("code")
    axis.set_ylabel("vth (mV)")
    axis.set_xlim(0, 63)
    axis.legend(fontsize=8)
    save(figure, out, "dac.png")


def jitter(spec, out):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, folder in corner_folders(spec, "curves").items():
        time, vt, vth, _ = read_columns(os.path.join(folder, "curve_pulse.txt"), PULSE_COLUMNS)
        noise = read_noise(os.path.join(folder, "curve_noise.txt"))
        codes, sigmas = zip(*jitter_over_codes(time, vt, vth, noise))
        axis.semilogy(codes, [sigma * 1e12 for sigma in sigmas], marker="o", markersize=3,
                      color=COLOURS[corner], label=corner)
    plain_ticks(axis.yaxis, [20, 30, 50, 100, 200, 300, 500])
    axis.set_xlabel("threshold code (0.1 p.e.)")
    axis.set_ylabel("jitter, 1 p.e. (ps rms)")
    axis.legend(fontsize=8)
    save(figure, out, "jitter.png")


def time_walk(spec, out):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, folder in corner_folders(spec, "curves").items():
        charges, delays = zip(*walk(os.path.join(folder, "curve_walk.txt")))
        axis.semilogx(charges, [delay * 1e9 for delay in delays], marker="o", markersize=3,
                      color=COLOURS[corner], label=corner)
    plain_ticks(axis.xaxis, [1, 2, 3, 5, 10, 20])
    axis.set_xlabel("charge (p.e.)")
    axis.set_ylabel("hit delay at code 5 (ns)")
    axis.legend(fontsize=8)
    save(figure, out, "walk.png")


def scurve(path, out):
    rows = read_scurve(path)
    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.plot([row[0] for row in rows], [row[1] / row[2] for row in rows], marker="o",
              markersize=3)
    axis.set_xlabel("threshold code")
    axis.set_ylabel("hit fraction")
    axis.set_ylim(-0.05, 1.05)
    save(figure, out, "scurve.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from the curves and thdac_block benches.")
    parser.add_argument("spec", help="spec folder of a run of both benches at the four locked corners")
    parser.add_argument("--out", default="doc/img")
    parser.add_argument("--scurve", help="lines 'code hits injections' from a scan")
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    try:
        pulse(args.spec, args.out)
        impedance(args.spec, args.out)
        loop(args.spec, args.out)
        dac(args.spec, args.out)
        jitter(args.spec, args.out)
        time_walk(args.spec, args.out)
        if args.scurve:
            scurve(args.scurve, args.out)
    except (PlotError, LoopError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

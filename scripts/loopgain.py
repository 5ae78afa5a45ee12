#!/usr/bin/env python3

import argparse
import cmath
import math
import os
import sys


class LoopError(Exception):
    pass


class BelowUnity(LoopError):
    """|T| stays below 1 at every swept frequency, so the loop cannot ring."""

    def __init__(self, peak):
        super().__init__(f"|T| stays below 1 in the swept band (peak {20 * math.log10(peak):.1f} dB)")
        self.peak = peak


def read_wrdata(path):
    """Frequency and complex columns of an ngspice wrdata file (wr_singlescale, wr_vecnames)."""
    if not os.path.isfile(path):
        raise LoopError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise LoopError(f"{path}: no data")
    header, rows = lines[0], lines[1:]
    if header[0] != "frequency" or len(header) % 2 != 1:
        raise LoopError(f"{path}: unexpected header {' '.join(header)}")
    names = header[1::2]
    frequency = []
    columns = {name: [] for name in names}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise LoopError(f"{path}: line {number} has {len(row)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise LoopError(f"{path}: line {number} is not numeric")
        frequency.append(values[0])
        for index, name in enumerate(names):
            columns[name].append(complex(values[1 + 2 * index], values[2 + 2 * index]))
    return frequency, [columns[name] for name in names]


def loop_gain(va, vb, ix):
    """Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2).

    Tv = -v(a) / v(b) in the voltage run. In the current run the injected unit current
    splits into -i(vx) towards the driven side and 1 + i(vx) into the driving side, and
    Ti is their ratio.
    """
    gains = []
    for a, b, i in zip(va, vb, ix):
        if b == 0 or i == 0:
            raise LoopError("probe reads zero, so the loop is not opened where it should be")
        tv = -a / b
        ti = (1 + i) / (-i)
        gains.append((tv * ti - 1) / (tv + ti + 2))
    return gains


def phase_margin(frequency, gains):
    """Phase margin in degrees at the last fall of |T| through 1, and that frequency."""
    crossing = None
    for index in range(1, len(gains)):
        if abs(gains[index - 1]) >= 1 > abs(gains[index]):
            crossing = index
    if crossing is None:
        peak = max(abs(gain) for gain in gains)
        if 0 < peak < 1:
            raise BelowUnity(peak)
        raise LoopError("|T| never falls through 1 in the swept band")
    low, high = gains[crossing - 1], gains[crossing]
    share = (math.log(abs(low))) / (math.log(abs(low)) - math.log(abs(high)))
    f_low, f_high = frequency[crossing - 1], frequency[crossing]
    f_unity = math.exp(math.log(f_low) + share * (math.log(f_high) - math.log(f_low)))
    t_unity = low * (high / low) ** share
    margin = 180.0 + math.degrees(cmath.phase(t_unity))
    if margin > 180.0:
        margin -= 360.0
    return margin, f_unity


def margin_of(folder, name):
    frequency_v, (va, vb) = read_wrdata(os.path.join(folder, f"loop_{name}_v.txt"))
    frequency_i, (ix,) = read_wrdata(os.path.join(folder, f"loop_{name}_i.txt"))
    if frequency_v != frequency_i:
        raise LoopError(f"loop {name}: the two runs have different frequencies")
    return phase_margin(frequency_v, loop_gain(va, vb, ix))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Phase margin of loops opened by a double-injection (Tian) probe.",
        epilog="Each loop NAME is opened by a source vx from its driving node a to its driven "
               "node b and a current source into a. The deck writes loop_NAME_v.txt (vx ac 1: "
               "v(a) and v(b)) and loop_NAME_i.txt (ix ac 1: i(vx)) with wrdata.")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--worst", action="append", default=[], metavar="FIGURE=NAME,NAME",
                        help="print FIGURE as the smallest margin of the named loops")
    parser.add_argument("--worst-active", action="append", default=[], metavar="FIGURE=NAME,NAME",
                        help="as --worst, over those named loops whose |T| reaches 1; one that stays "
                             "below 1 everywhere is printed with its peak gain and left out, and "
                             "FIGURE fails when none reaches 1")
    parser.add_argument("loops", nargs="+", help="loop names, as in loop_NAME_v.txt")
    args = parser.parse_args(argv)
    try:
        requests = [(request, False) for request in args.worst]
        requests += [(request, True) for request in args.worst_active]
        chosen = {}
        for request, _ in requests:
            figure, _, names = request.partition("=")
            chosen[request] = [name for name in names.split(",") if name]
            if not figure or not chosen[request] or any(name not in args.loops for name in chosen[request]):
                raise LoopError(f"{request}: names must be among the loops")
        may_stay_below = {name for request, active in requests if active for name in chosen[request]}
        may_stay_below -= {name for request, active in requests if not active for name in chosen[request]}

        margins = {}
        for name in args.loops:
            try:
                margins[name], f_unity = margin_of(args.folder, name)
            except BelowUnity as below:
                if name not in may_stay_below:
                    raise LoopError(f"loop {name}: {below}")
                print(f"peak_{name}_db = {20 * math.log10(below.peak):.2f}")
                continue
            print(f"pm_{name}_deg = {margins[name]:.3f}")
            print(f"fu_{name}_mhz = {f_unity / 1e6:.4g}")

        for request, _ in requests:
            figure = request.partition("=")[0]
            crossing = [margins[name] for name in chosen[request] if name in margins]
            if not crossing:
                raise LoopError(f"{request}: no named loop reaches |T| = 1")
            print(f"{figure} = {min(crossing):.3f}")
    except LoopError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

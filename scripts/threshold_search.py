#!/usr/bin/env python3

import argparse
import os
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
FIRE_NS = 150.0     # avalanche time, after the one-shot has settled
QUIET_NS = 50.0     # hit must stay low this long before the avalanche
WINDOW_NS = 60.0    # hit must rise this soon after the avalanche
STEP_NS = 0.1       # longest step from LEAD_NS before the avalanche to the end
LEAD_NS = 5.0
CODES = 64
CODE_BRACKET = 4
PE_PER_CODE = 0.1
CHARGE_TOP_PE = 1.6
CHARGE_BRACKET_PE = 0.2
CHARGE_RESOLUTION_PE = 0.03      # halving stops at brackets of 0.025 p.e.
BASELINE_TOLERANCE_V = 50e-6
VT = "v(xtester.xchannel.xfrontend.vt)"
VTH = "v(xtester.xchannel.xfrontend.vth)"


class SearchError(Exception):
    pass


# WAVEFORM

def reaches_end(times, hit, stop_ns, hit_level=None, hit_after_ns=None):
    """True when a transient ran to stop_ns, or ended on hit above hit_level after hit_after_ns.

    A run told to stop on the hit ends early only with hit high at its last point. An early
    end with hit low, or before the stop was armed, is a crashed or cut-off run.
    """
    if times[-1] >= stop_ns * 1e-9 * (1 - 1e-6):
        return True
    if hit_level is None:
        return False
    return times[-1] > hit_after_ns * 1e-9 and hit[-1] > hit_level


def read_waveform(path, stop_ns, hit_level=None, hit_after_ns=None):
    """Columns time, v(hit), vt, vth of an ngspice wrdata file (wr_singlescale, wr_vecnames)."""
    if not os.path.isfile(path):
        raise SearchError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    expected = ["time", "v(hit)", VT, VTH]
    if not lines or lines[0] != expected:
        raise SearchError(f"{path}: header is not {' '.join(expected)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(expected):
            raise SearchError(f"{path}: line {number} has {len(fields)} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SearchError(f"{path}: line {number} is not numeric")
    if len(rows) < 10:
        raise SearchError(f"{path}: only {len(rows)} rows")
    columns = [list(column) for column in zip(*rows)]
    if not reaches_end(columns[0], columns[1], stop_ns, hit_level, hit_after_ns):
        raise SearchError(f"{path}: the transient stops before {stop_ns:g} ns without a hit")
    return columns


def read_operating_point(path):
    """Node voltages from ngspice's print all, without device-internal nodes."""
    if not os.path.isfile(path):
        raise SearchError(f"{path}: missing")
    voltages = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                if len(fields) != 3 or fields[1] != "=":
                    raise ValueError
                volts = float(fields[2])
            except ValueError:
                raise SearchError(f"{path}: line {number} is not a node voltage")
            if "#" not in fields[0]:
                voltages[fields[0]] = volts
    if VT[2:-1] not in voltages:
        raise SearchError(f"{path}: no {VT}")
    return voltages


def rising_edges(times, values, level):
    edges = []
    for index in range(1, len(values)):
        low, high = values[index - 1], values[index]
        if low < level <= high:
            share = (level - low) / (high - low)
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def hit_verdict(times, hit, level, fire_s, window_s, quiet_s):
    """fired, quiet, or early when hit is high in the quiet time before the avalanche.

    Activity before the quiet time is left out. Under mismatch the operating point can land
    on the one-shot's unstable balance, which fires once a few ns into the run and is over
    long before the quiet time starts.
    """
    start = fire_s - quiet_s
    edges = rising_edges(times, hit, level)
    if any(start <= t <= fire_s and value >= level for t, value in zip(times, hit)):
        return "early"
    if any(start < edge < fire_s for edge in edges):
        return "early"
    if any(fire_s <= edge <= fire_s + window_s for edge in edges):
        return "fired"
    return "quiet"


def value_at(times, values, moment):
    index = max(i for i, t in enumerate(times) if t <= moment)
    return values[index]


# SEARCHES

def first_quiet_code(fires, codes=CODES, guess=None, width=CODE_BRACKET):
    """Bisection with code -1 taken as firing and code `codes` as quiet: the code that a scan reports.

    With a guess the first bracket is width codes around it, shifted by its own width
    until its low end fires and its high end is quiet.
    """
    firing, quiet = -1, codes
    if guess is not None:
        firing, quiet = max(-1, guess - width // 2), min(codes, guess + width // 2)
        if firing > -1 and not fires(firing):
            while True:
                firing, quiet = max(-1, firing - width), firing
                if firing == -1 or fires(firing):
                    break
        else:
            while quiet < codes and fires(quiet):
                firing, quiet = quiet, min(codes, quiet + width)
    while quiet - firing > 1:
        middle = (firing + quiet) // 2
        if fires(middle):
            firing = middle
        else:
            quiet = middle
    return quiet


def highest_firing_code(fires, codes=CODES, guess=None):
    firing = first_quiet_code(fires, codes, guess) - 1
    if firing < 0:
        raise SearchError("no code fires")
    return firing


def narrow(fires, firing, quiet, resolution):
    """Halve a bracket with a firing and a quiet end until it is within resolution."""
    while abs(quiet - firing) > resolution:
        middle = (firing + quiet) / 2
        if fires(middle):
            firing = middle
        else:
            quiet = middle
    return firing, quiet


def lowest_firing_charge(fires, guess, width=CHARGE_BRACKET_PE, top=CHARGE_TOP_PE,
                         resolution=CHARGE_RESOLUTION_PE):
    """Middle of the last bracket, with zero charge taken as quiet.

    The first bracket is the cell of a grid of pitch width that holds the guess, shifted
    by one pitch at a time until its top fires and its bottom is quiet. With a pitch of
    top over a power of two, every bracket is one that halving from zero to top passes
    through, so the result is the same as that of the whole-range search.
    """
    cells = round(top / width)
    low = min(max(0, int(guess / width)), cells - 1)
    if fires((low + 1) * width):
        while low > 0 and fires(low * width):
            low -= 1
    else:
        while True:
            low += 1
            if low == cells:
                raise SearchError(f"{top:g} p.e. does not fire")
            if fires((low + 1) * width):
                break
    firing, quiet = narrow(fires, (low + 1) * width, low * width, resolution)
    return (quiet + firing) / 2


# SIMULATION

def transient_lines(step_ns, stop_ns, fine_from_ns, start_ns=0.0, hit_level=None, hit_after_ns=None):
    """A tran whose step is at most step_ns from fine_from_ns to the end.

    Before that, nostepsizelimit lets a step grow to a fiftieth of the run while the
    circuit settles. ngspice reads the limit again when the run resumes after the stop.
    With a hit level the run ends at the first point after hit_after_ns with hit above it.
    The run is not resumed from that stop, and wrdata writes what was simulated.
    """
    hit_stop = []
    if hit_level is not None:
        hit_stop = [f"stop when time > {hit_after_ns:g}n when v(hit) > {hit_level!r}"]
    return ["set nostepsizelimit",
            f"stop when time > {fine_from_ns:g}n",
            f"tran {step_ns:g}n {stop_ns:g}n" + (f" {start_ns:g}n" if start_ns else ""),
            "unset nostepsizelimit",
            "delete all",
            *hit_stop,
            "resume"]


class Channel:
    def __init__(self, folder, header, netlist, vdd):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.level = vdd / 2
        self.steps = 0
        self.nodesets = None
        self.baseline = None

    def deck(self, code, charge, analysis):
        return "\n".join([
            f"lewrgc threshold search, code {code}, {charge:.4f} p.e.",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT}/spice/channel.spice",
            f".include {ROOT}/benches/sipm.spice",
            f".include {ROOT}/benches/fixture.spice",
            f".param code={code} charge={charge:.6f} tfire={FIRE_NS:g}n",
            f".include {ROOT}/benches/threshold_pulse.spice",
            *([f".include {self.nodesets}"] if self.nodesets else []),
            ".control",
            *analysis,
            ".endc",
            ".end",
            "",
        ])

    def run(self, name, code, charge, analysis):
        with open(os.path.join(self.folder, f"{name}.sp"), "w") as handle:
            handle.write(self.deck(code, charge, analysis))
        with open(os.path.join(self.folder, f"{name}.log"), "w") as log:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder,
                                    stdout=log, stderr=subprocess.STDOUT)
        with open(os.path.join(self.folder, f"{name}.log")) as log:
            for line in log:
                # a failed operating point falls back to a transient one, which can leave
                # the discriminator's timing nodes undecided
                if line.startswith("Error") or "Transient op" in line:
                    raise SearchError(f"{name}: {line.strip()}")
        if result.returncode != 0:
            raise SearchError(f"{name}: ngspice exited with {result.returncode}")

    def settle(self, code):
        """Operating point once, kept as nodesets so that every step starts from it."""
        self.run("settle", code, 0.0, ["op", "print all > settle.txt"])
        voltages = read_operating_point(os.path.join(self.folder, "settle.txt"))
        path = os.path.join(self.folder, "settle.nodeset")
        with open(path, "w") as handle:
            for node, volts in voltages.items():
                handle.write(f".nodeset v({node})={volts!r}\n")
        self.nodesets = path

    def simulate(self, code, charge):
        if self.nodesets is None:
            self.settle(code)
        self.steps += 1
        name = f"step{self.steps:02d}"
        stop_ns = FIRE_NS + WINDOW_NS

        # The hit stop is armed at the avalanche, not at the fine step. A step whose hit is
        # high in the quiet time then still holds the resting vt and a point past the avalanche.
        self.run(name, code, charge, [
            f"save v(hit) {VT} {VTH}",
            *transient_lines(STEP_NS, stop_ns, FIRE_NS - LEAD_NS,
                             hit_level=self.level, hit_after_ns=FIRE_NS),
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata {name}.txt v(hit) {VT} {VTH}",
        ])
        return name, read_waveform(os.path.join(self.folder, f"{name}.txt"), stop_ns,
                                   hit_level=self.level, hit_after_ns=FIRE_NS)

    def fires(self, code, charge):
        name, (times, hit, vt, vth) = self.simulate(code, charge)
        fire_s = FIRE_NS * 1e-9
        verdict = hit_verdict(times, hit, self.level, fire_s, WINDOW_NS * 1e-9, QUIET_NS * 1e-9)

        # Every step must see the same sample, so the baseline of vt may not move.
        baseline = value_at(times, vt, fire_s - 1e-9)
        if self.baseline is None:
            self.baseline = baseline
        elif abs(baseline - self.baseline) > BASELINE_TOLERANCE_V:
            raise SearchError(f"{name}: vt rests at {baseline * 1e3:.3f} mV, "
                              f"not {self.baseline * 1e3:.3f} mV as in the first step")

        # A firing step ends at the hit, so its peak is the one before the hit.
        peak = max(v for t, v in zip(times, vt) if t >= fire_s)
        print(f"{name}: code {code}, {charge:.4f} p.e., {verdict}, vt {baseline * 1e3:.2f} mV "
              f"peaking {(peak - baseline) * 1e3:.2f} mV above, "
              f"vth {value_at(times, vth, fire_s - 1e-9) * 1e3:.2f} mV", file=sys.stderr)
        return verdict == "fired"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("search", choices=["code", "charge"])
    parser.add_argument("--code", type=int, default=5, help="code of the charge search")
    args = parser.parse_args(argv)

    try:
        channel = Channel(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                          os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
        if args.search == "code":
            code = highest_firing_code(lambda code: channel.fires(code, 1.0),
                                       guess=round(1.0 / PE_PER_CODE))
            print(f"code_1pe = {code}")
        else:
            charge = lowest_firing_charge(lambda charge: channel.fires(args.code, charge),
                                          guess=args.code * PE_PER_CODE)
            print(f"threshold_pe = {charge:.4f}")
    except (SearchError, KeyError, ValueError) as error:
        print(f"threshold search failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

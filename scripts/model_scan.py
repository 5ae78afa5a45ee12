#!/usr/bin/env python3

import argparse
import concurrent.futures
import glob
import math
import os
import re
import subprocess
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from threshold_search import (PE_PER_CODE, SearchError, first_quiet_code,  # noqa: E402
                              hit_verdict, narrow, reaches_end, read_operating_point,
                              transient_lines)

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
START_NS = 150.0      # inject or avalanche, after the one-shot has settled
QUIET_NS = 50.0
WINDOW_NS = 40.0    # the hit of a firing code comes within 15 ns
LEAD_NS = 5.0       # the pulse's own step starts this long before it
CALIBRATION_LEVELS = (20e-3, 40e-3)
PULSE_RESOLUTION = 0.2e-3
PULSE_SPAN = 20e-3
KICK_OVERDRIVE = 20e-3
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")

BAND_HZ = (10e6, 300e6)   # the pulse's band; Cc and the servo act below 5 MHz
CONVEYOR_FIGURES = ["vt_rest_mv", "in_rest_mv", "noise_uv"]
INJECTOR_FIGURES = ["injector_c_pf", "injector_q0_fc", "injector_tau_ns", "injector_delay_ns"]
DAC_FIGURES = ["dac_zero_mv", "dac_lsb_mv"]
DISC_DELAYS = [2, 5, 10, 20, 40]
DISC_FIGURES = (["disc_offset_mv", "disc_hysteresis_mv", "disc_busy_hysteresis_mv", "disc_width_ns",
                 "disc_dead_ns"]
                + [f"disc_delay_{overdrive}mv_ns" for overdrive in DISC_DELAYS])

# The SiPM variants of the sipm subcircuit, with the cells and grid capacitance of its network
SIPM_VARIANTS = {
    "35p": {"csipm": 35e-12, "sipm_cells": 394, "sipm_cgrid": 0.74e-12},
    "320p": {"csipm": 320e-12, "sipm_cells": 3600, "sipm_cgrid": 6.8e-12},
}
# Parameters that the large-SiPM setting changes. The model takes their second set with the suffix _large.
SETTING_PARAMETERS = ("gm1", "regulator_a0", "regulator_tau", "cin", "tia_gain", "tia_zero", "tia_f0",
                      "tia_q", "vt_rest", "noise_rms")
FIT_NAMES = ("cin", "gm1", "regulator_a0", "regulator_tau", "tia_gain", "tia_zero", "tia_f0", "tia_q")


class ScanError(Exception):
    pass


# READING

def read_figures(text, names):
    """The named "name = number" lines of an ngspice log, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise ScanError(f"{name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ScanError(f"{name} = {value} is not a number")
        if not math.isfinite(found[name]):
            raise ScanError(f"{name} = {value} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise ScanError(f"not printed: {' '.join(missing)}")
    return found


def read_columns(path, count):
    if not os.path.isfile(path):
        raise ScanError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or fields[0] == "time":
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ScanError(f"{path}: line {number} is not numeric")
            if len(values) != count:
                raise ScanError(f"{path}: line {number} has {len(values)} fields")
            rows.append(values)
    if len(rows) < 10:
        raise ScanError(f"{path}: too few rows")
    return [list(column) for column in zip(*rows)]


# MODEL PARAMETERS

def read_spectrum(path):
    """Frequency and complex value from an ngspice wrdata file of real and imaginary parts."""
    frequency, real, imaginary = read_columns(path, 3)
    return numpy.array(frequency), numpy.array(real) + 1j * numpy.array(imaginary)


def least_squares(columns, target):
    """Real solution of a complex linear system, each column scaled to one."""
    matrix = numpy.column_stack(columns)
    matrix = numpy.vstack([matrix.real, matrix.imag])
    vector = numpy.concatenate([target.real, target.imag])
    scale = numpy.abs(matrix).max(axis=0)
    if not numpy.all(numpy.isfinite(matrix)) or numpy.any(scale == 0):
        raise ScanError("the spectrum holds no usable points")
    return numpy.linalg.lstsq(matrix / scale, vector, rcond=None)[0] / scale


def in_band(frequency, values, band=BAND_HZ):
    chosen = (frequency >= band[0]) & (frequency <= band[1])
    if chosen.sum() < 8:
        raise ScanError(f"fewer than 8 points between {band[0]:g} and {band[1]:g} Hz")
    return 2j * math.pi * frequency[chosen], values[chosen]


def fit_admittance(frequency, admittance):
    """Y = sC + gm1 (1 + A0 / (1 + s tau)), fitted as Y (s + p) = C s^2 + a1 s + a0."""
    s, y = in_band(frequency, admittance)
    capacitance, a1, a0, pole = least_squares([s * s, s, numpy.ones_like(s), -y], y * s)
    gm1 = a1 - capacitance * pole
    if pole <= 0 or gm1 <= 0 or capacitance <= 0 or a0 <= gm1 * pole:
        raise ScanError(f"the input admittance fits no regulated conveyor (C {capacitance:g}, "
                        f"gm1 {gm1:g}, pole {pole:g})")
    return {"cin": float(capacitance), "gm1": float(gm1),
            "regulator_a0": float((a0 - gm1 * pole) / (gm1 * pole)), "regulator_tau": float(1 / pole)}


def fit_transimpedance(frequency, transimpedance):
    """Z = Z0 (1 + s tz) / (1 + s / (Q w0) + s^2 / w0^2), fitted as linear in its coefficients."""
    s, z = in_band(frequency, transimpedance)
    b0, b1, a1, a2 = least_squares([numpy.ones_like(s), s, -s * z, -s * s * z], z)
    if b0 <= 0 or a1 <= 0 or a2 <= 0:
        raise ScanError(f"the transimpedance fits no two poles (Z0 {b0:g}, a1 {a1:g}, a2 {a2:g})")
    return {"tia_gain": float(b0), "tia_zero": float(b1 / b0),
            "tia_f0": float(1 / (2 * math.pi * math.sqrt(a2))), "tia_q": float(math.sqrt(a2) / a1)}


def model_parameters(conveyor, injector, dac, disc):
    parameters = {
        "vt_rest": conveyor["vt_rest_mv"] * 1e-3,
        "noise_rms": conveyor["noise_uv"] * 1e-6,
        "injector_c": injector["injector_c_pf"] * 1e-12,
        "injector_q0": injector["injector_q0_fc"] * 1e-15,
        "injector_tau": injector["injector_tau_ns"] * 1e-9,
        "injector_delay": injector["injector_delay_ns"] * 1e-9,
        "dac_zero": dac["dac_zero_mv"] * 1e-3,
        "dac_lsb": dac["dac_lsb_mv"] * 1e-3,
        "disc_offset": disc["disc_offset_mv"] * 1e-3,
        "disc_hysteresis": disc["disc_hysteresis_mv"] * 1e-3,
        "disc_busy_hysteresis": disc["disc_busy_hysteresis_mv"] * 1e-3,
        "disc_width": disc["disc_width_ns"] * 1e-9,
        "disc_dead": disc["disc_dead_ns"] * 1e-9,
    }
    for overdrive in DISC_DELAYS:
        parameters[f"disc_delay_{overdrive}mv"] = disc[f"disc_delay_{overdrive}mv_ns"] * 1e-9
    return parameters


def conveyor_fits(folder):
    fits = fit_admittance(*read_spectrum(os.path.join(folder, "admittance.txt")))
    fits.update(fit_transimpedance(*read_spectrum(os.path.join(folder, "transimpedance.txt"))))
    print("fits: " + ", ".join(f"{key} {fits[key]:.5g}" for key in FIT_NAMES), file=sys.stderr)
    return fits


def setting_parameters(parameters, large):
    """The setting's parameters under the model's names, each of them required."""
    missing = [name for name in SETTING_PARAMETERS if name not in parameters]
    if missing:
        raise ScanError(f"no value for {' '.join(missing)}")
    suffix = "_large" if large else ""
    return {f"{name}{suffix}" if name in SETTING_PARAMETERS else name: value
            for name, value in parameters.items()}


# SEARCHES

def calibrate_level(target, peak_at):
    """tp level whose injection peaks at target: two levels, a secant, then interpolation."""
    low, high = CALIBRATION_LEVELS
    peak_low, peak_high = peak_at(low), peak_at(high)
    if peak_high <= peak_low:
        raise ScanError(f"the injected peak does not grow with tp ({peak_low:g} V, {peak_high:g} V)")
    estimate = low + (target - peak_low) * (high - low) / (peak_high - peak_low)
    peak_estimate = peak_at(estimate)
    other, peak_other = (high, peak_high) if peak_estimate < target else (low, peak_low)
    slope = (peak_other - peak_estimate) / (other - estimate)
    return estimate + (target - peak_estimate) / slope


def highest_firing_level(fires, top, span=PULSE_SPAN, resolution=PULSE_RESOLUTION):
    """Highest threshold under top that fires, with top taken as quiet and top - span as firing."""
    if fires(top) or not fires(top - span):
        raise ScanError("the pulse test does not bracket the firing threshold")
    firing, _ = narrow(fires, top - span, top, resolution)
    return firing


def code_error(model_code, transistor_code):
    return abs(model_code - transistor_code)


def peak_error_pct(model_peak, transistor_peak):
    if transistor_peak <= 0:
        raise ScanError(f"the transistor peak is {transistor_peak:g}")
    return 100 * abs(model_peak - transistor_peak) / transistor_peak


# SIMULATION

def parameter_lines(parameters):
    return [f".param {key}={value!r}" for key, value in parameters.items()]


class Runs:
    """setting holds large and csipm for the channel. They are written after the bench's own
    defaults, since ngspice keeps the last value of a parameter."""

    def __init__(self, folder, header, netlist, vdd, setting=None):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.setting = setting or {}
        self.nodesets = None

    def ngspice(self, name, lines):
        deck = os.path.join(self.folder, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write("\n".join([f"lewrgc model scan, {name}", f".include {self.header}",
                                    f".include {self.netlist}", *lines, ".end", ""]))
        log_path = os.path.join(self.folder, f"{name}.log")
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck], cwd=self.folder,
                                    stdout=log, stderr=subprocess.STDOUT)
        with open(log_path) as log:
            text = log.read()
        for line in text.splitlines():
            if line.startswith("Error") or "Transient op" in line:
                raise ScanError(f"{name}: {line.strip()}")
        if result.returncode != 0:
            raise ScanError(f"{name}: ngspice exited with {result.returncode}")
        return text

    def block(self, name, bench, names, parameters=None):
        lines = [f".include {ROOT}/benches/{bench}", *parameter_lines(parameters or {})]
        text = self.ngspice(name, lines)
        figures = read_figures(text, names)
        print(f"{name}: " + ", ".join(f"{key} {value:.5g}" for key, value in figures.items()),
              file=sys.stderr)
        return figures

    # Whole channel

    def channel(self, name, code, fire, tp_level, inject, analysis):
        parameters = (f".param code={code} fire={fire!r} tp_level={tp_level!r} "
                      f"inject_high={self.vdd if inject else 0!r} start={START_NS:g}n")
        lines = [parameters, f".include {ROOT}/benches/model_channel.spice",
                 *parameter_lines(self.setting)]
        if self.nodesets:
            lines.append(f".include {self.nodesets}")
        return self.ngspice(name, lines + [".control", *analysis, ".endc"])

    def settle(self):
        """Operating point once, kept as nodesets so that every transient starts from it.

        It is taken at code 63, where vth lies far over vt. At code 0 the comparator rests at its
        balance, and at ss_cold the operating point fell back to a transient one.
        """
        self.channel("settle", 63, 0, CALIBRATION_LEVELS[0], False, ["op", "print all > settle.txt"])
        voltages = read_operating_point(os.path.join(self.folder, "settle.txt"))
        path = os.path.join(self.folder, "settle.nodeset")
        with open(path, "w") as handle:
            for node, volts in voltages.items():
                handle.write(f".nodeset v({node})={volts!r}\n")
        self.nodesets = path

    def transient(self, name, code, fire, tp_level, inject, step_ns, hit_level=None):
        """With a hit level the run ends on the hit after the start, as a threshold search step does."""
        stop_ns = START_NS + WINDOW_NS
        self.channel(name, code, fire, tp_level, inject, [
            "save v(hit) v(xtester.xchannel.xfrontend.vt)",
            *transient_lines(step_ns, stop_ns, START_NS - LEAD_NS,
                             hit_level=hit_level, hit_after_ns=START_NS),
            "set wr_singlescale",
            f"wrdata {name}.txt v(hit) v(xtester.xchannel.xfrontend.vt)",
        ])
        times, hit, vt = read_columns(os.path.join(self.folder, f"{name}.txt"), 3)
        if not reaches_end(times, hit, stop_ns, hit_level, START_NS):
            raise ScanError(f"{name}: the transient stops at {times[-1]:g} s without a hit")
        return times, hit, vt

    def peak(self, name, fire, tp_level, inject):
        times, _, vt = self.transient(name, 63, fire, tp_level, inject, 0.05)
        start = START_NS * 1e-9
        base = [v for t, v in zip(times, vt) if t <= start - 1e-9][-1]
        peak = max(v for t, v in zip(times, vt) if t >= start) - base
        print(f"{name}: peak {peak * 1e3:.3f} mV over {base * 1e3:.3f} mV", file=sys.stderr)
        return peak

    def fires(self, code, tp_level):
        name = f"code{code:02d}"
        times, hit, _ = self.transient(name, code, 0, tp_level, True, 0.1, hit_level=self.vdd / 2)
        verdict = hit_verdict(times, hit, self.vdd / 2, START_NS * 1e-9, WINDOW_NS * 1e-9,
                              QUIET_NS * 1e-9)
        print(f"{name}: {verdict}", file=sys.stderr)
        return verdict == "fired"

    # Discriminator against the model's pulse

    def pulse_fires(self, step, times, pulse, vt_rest, threshold):
        name = f"pulse{step:02d}"
        points = " ".join(f"{200e-9 + t:.4g} {vt_rest + v:.6g}" for t, v in zip(times, pulse))
        # The fixture's operating point can hold the one-shot at its unstable balance, from
        # which the first small step fires it, so a 20 ns level over the threshold fires it
        # once on purpose at 21 ns; it has rearmed well before the pulse.
        kick = threshold + KICK_OVERDRIVE
        text = self.ngspice(name, [
            f".include {ROOT}/benches/disc_fixture.spice",
            ".control",
            "* the model's vt is the TIA's node itself, so the fixture's 20 kOhm goes",
            "alter rsignal = 100",
            f"alter vthreshold dc = {threshold!r}",
            f"alter @vsignal[pwl] = [ 0 {vt_rest!r} 20n {vt_rest!r} 21n {kick!r} 40n {kick!r} "
            f"41n {vt_rest!r} 200n {vt_rest!r} {points} ]",
            *transient_lines(0.05, 250, 200 - LEAD_NS, start_ns=150),
            "meas tran top max v(hit) from=190n",
            "let fired = top gt 0.5 * v(vdd_block)[0]",
            "echo \"fired = $&fired\"",
            ".endc",
        ])
        return read_figures(text, ["fired"])["fired"] > 0.5


# MODEL

class Model:
    def __init__(self, folder):
        self.folder = folder
        self.binary = os.path.join(folder, "model_scan.vvp")
        sources = ([os.path.join(ROOT, "model", "channel.sv"), os.path.join(ROOT, "model", "scan_bench.sv")]
                   + sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv"))))
        result = subprocess.run(["iverilog", "-g2012", "-o", self.binary, *sources],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise ScanError(f"iverilog: {result.stderr.strip()}")

    def run(self, parameters, *options):
        arguments = [f"+{key}={float(value)!r}" for key, value in parameters.items()] + list(options)
        result = subprocess.run(["vvp", "-N", self.binary, *arguments], cwd=self.folder,
                                capture_output=True, text=True, timeout=600)
        if result.returncode != 0:
            raise ScanError(f"vvp: {result.stdout.strip()} {result.stderr.strip()}")
        return result.stdout


def arguments(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--large", action="store_true",
                        help="the large-SiPM setting; compares the 1 p.e. peak only")
    parser.add_argument("--csipm", choices=sorted(SIPM_VARIANTS), default="35p",
                        help="the SiPM variant; other than 35p compares the 1 p.e. peak only")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        if options.large or options.csipm != "35p":
            return peak_comparison(folder, header, netlist, vdd, options.large,
                                   SIPM_VARIANTS[options.csipm])
        runs = Runs(folder, header, netlist, vdd)

        # BLOCKS AND TRANSISTOR CHANNEL
        # The three chains share no figure, so they run side by side.
        def conveyor_chain():
            conveyor = runs.block("conveyor", "model_conveyor.spice", CONVEYOR_FIGURES,
                                  {"threshold": 0.072})
            injector = runs.block("injector", "model_injector.spice", INJECTOR_FIGURES,
                                  {"rest": conveyor["in_rest_mv"] * 1e-3})
            return conveyor, injector

        def comparator_chain():
            return (runs.block("dac", "model_dac.spice", DAC_FIGURES),
                    runs.block("disc", "model_disc.spice", DISC_FIGURES))

        def channel_chain():
            runs.settle()
            peak = runs.peak("photon", 2.0, CALIBRATION_LEVELS[0], False)
            level = calibrate_level(peak, lambda tp: runs.peak(f"tp{tp * 1e3:.3f}", 0, tp, True))
            code = first_quiet_code(lambda code: runs.fires(code, level),
                                    guess=round(1.0 / PE_PER_CODE))
            return peak, level, code

        with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
            chains = [pool.submit(chain) for chain in
                      (conveyor_chain, comparator_chain, channel_chain)]
            (conveyor, injector), (dac, disc), (peak, level, transistor_code) = [
                chain.result() for chain in chains]

        parameters = model_parameters(conveyor, injector, dac, disc)
        parameters.update(conveyor_fits(folder))
        parameters["tp_level_v"] = level

        # DISCRIMINATOR AGAINST THE MODEL'S PULSE
        model = Model(folder)
        pulse_path = os.path.join(folder, "pulse.txt")
        model.run(parameters, "+peak_only", f"+pulse={pulse_path}")
        times, shape = read_columns(pulse_path, 2)
        charge = parameters["injector_c"] * level + parameters["injector_q0"]
        pulse = [charge * value for value in shape]
        vt_rest = parameters["vt_rest"]
        top = vt_rest + max(pulse)
        steps = iter(range(100))
        threshold = highest_firing_level(
            lambda vth: runs.pulse_fires(next(steps), times, pulse, vt_rest, vth), top)
        parameters["disc_pulse_overdrive"] = top - (threshold + parameters["disc_offset"])

        # MODEL SCAN
        output = model.run(parameters, f"+curve={os.path.join(folder, 'scurve.txt')}")
        figures = read_figures(output, ["model_peak_mv", "model_valid", "model_code"])
        if figures["model_valid"] != 1:
            raise ScanError("the model's scan found no valid code")

        print(f"tp_1pe_mv = {level * 1e3:.4f}")
        print(f"disc_pulse_overdrive_mv = {parameters['disc_pulse_overdrive'] * 1e3:.4f}")
        print(f"transistor_peak_mv = {peak * 1e3:.4f}")
        print(f"model_peak_mv = {figures['model_peak_mv']:.4f}")
        print(f"transistor_code = {transistor_code}")
        print(f"model_code = {figures['model_code']:.0f}")
        print(f"code_error = {code_error(figures['model_code'], transistor_code):.0f}")
        print(f"peak_error_pct = {peak_error_pct(figures['model_peak_mv'] * 1e-3, peak):.3f}")
    except (ScanError, SearchError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model scan failed: {error}", file=sys.stderr)
        return 1
    return 0


def peak_comparison(folder, header, netlist, vdd, large, sipm):
    """The 1 p.e. peak of the model against the transistors' with that setting and SiPM. The
    code search and the discriminator runs are left out, since they belong to the default."""
    setting = {"large": int(large), "csipm": sipm["csipm"]}
    runs = Runs(folder, header, netlist, vdd, setting)

    # CONVEYOR AND TRANSISTOR CHANNEL
    def conveyor_chain():
        return runs.block("conveyor", "model_conveyor.spice", CONVEYOR_FIGURES,
                          {"threshold": 0.072, **setting})

    def channel_chain():
        runs.settle()
        return runs.peak("photon", 2.0, CALIBRATION_LEVELS[0], False)

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        chains = [pool.submit(chain) for chain in (conveyor_chain, channel_chain)]
        conveyor, peak = [chain.result() for chain in chains]

    # MODEL PEAK
    parameters = {"vt_rest": conveyor["vt_rest_mv"] * 1e-3, "noise_rms": conveyor["noise_uv"] * 1e-6,
                  **conveyor_fits(folder)}
    parameters = setting_parameters(parameters, large)
    parameters.update({key: sipm[key] for key in ("sipm_cells", "sipm_cgrid")})
    output = Model(folder).run(parameters, "+peak_only", *(["+large"] if large else []))
    model_peak = read_figures(output, ["model_peak_mv"])["model_peak_mv"]

    print(f"transistor_peak_mv = {peak * 1e3:.4f}")
    print(f"model_peak_mv = {model_peak:.4f}")
    print(f"peak_error_pct = {peak_error_pct(model_peak * 1e-3, peak):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

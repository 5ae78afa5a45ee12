import math
import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_scan  # noqa: E402
from model_scan import ScanError  # noqa: E402


# READING

def test_figures_known_answer():
    text = "Doing analysis\ngm1_ms = 2.5\nnoise  = 3\ntia_kohm = 3.9e0\nother = 7\n"
    assert model_scan.read_figures(text, ["gm1_ms", "tia_kohm"]) == {"gm1_ms": 2.5, "tia_kohm": 3.9}


def test_figures_missing_fails():
    with pytest.raises(ScanError, match="tia_kohm"):
        model_scan.read_figures("gm1_ms = 2.5\n", ["gm1_ms", "tia_kohm"])


def test_figures_garbled_fails():
    with pytest.raises(ScanError):
        model_scan.read_figures("gm1_ms = 2.5.1\n", ["gm1_ms"])
    with pytest.raises(ScanError):
        model_scan.read_figures("gm1_ms = nan\n", ["gm1_ms"])


def test_figures_printed_twice_fail():
    with pytest.raises(ScanError, match="twice"):
        model_scan.read_figures("gm1_ms = 2.5\ngm1_ms = 2.6\n", ["gm1_ms"])


def test_columns(tmp_path):
    path = tmp_path / "pulse.txt"
    path.write_text("".join(f"{i * 1e-10:e} {i * 2.0:e}\n" for i in range(20)))
    times, values = model_scan.read_columns(str(path), 2)
    assert values[3] == 6.0 and times[1] == pytest.approx(1e-10)
    with pytest.raises(ScanError, match="missing"):
        model_scan.read_columns(str(tmp_path / "none.txt"), 2)
    path.write_text("0 1\n" * 12 + "0 x\n")
    with pytest.raises(ScanError, match="not numeric"):
        model_scan.read_columns(str(path), 2)
    path.write_text("0 1 2\n" * 12)
    with pytest.raises(ScanError, match="fields"):
        model_scan.read_columns(str(path), 2)


# MODEL PARAMETERS

FREQUENCY = numpy.logspace(6, 9, 121)


def admittance(cin, gm1, a0, tau, frequency=FREQUENCY):
    s = 2j * math.pi * frequency
    return s * cin + gm1 * (1 + a0 / (1 + s * tau))


def transimpedance(z0, zero, f0, q, frequency=FREQUENCY):
    s = 2j * math.pi * frequency
    w0 = 2 * math.pi * f0
    return z0 * (1 + s * zero) / (1 + s / (q * w0) + (s / w0) ** 2)


def test_spectrum(tmp_path):
    path = tmp_path / "admittance.txt"
    path.write_text("".join(f"{f:e} {0.01 * i:e} {-0.02 * i:e}\n" for i, f in enumerate(FREQUENCY)))
    frequency, values = model_scan.read_spectrum(str(path))
    assert frequency[5] == pytest.approx(FREQUENCY[5])
    assert values[3] == pytest.approx(0.03 - 0.06j)


@pytest.mark.parametrize("gm1, a0", [(2.3e-3, 24.5), (4.2e-3, 7.8)])
def test_admittance_known_answer(gm1, a0):
    fitted = model_scan.fit_admittance(FREQUENCY, admittance(1.8e-12, gm1, a0, 12e-9))
    assert fitted["cin"] == pytest.approx(1.8e-12, rel=1e-6)
    assert fitted["gm1"] == pytest.approx(gm1, rel=1e-6)
    assert fitted["regulator_a0"] == pytest.approx(a0, rel=1e-6)
    assert fitted["regulator_tau"] == pytest.approx(12e-9, rel=1e-6)


def test_admittance_of_a_resistor_fails():
    with pytest.raises(ScanError):
        model_scan.fit_admittance(FREQUENCY, numpy.full(FREQUENCY.shape, -1e-3 + 0j))


@pytest.mark.parametrize("zero", [-0.36e-9, 0.2e-9])
def test_transimpedance_known_answer(zero):
    fitted = model_scan.fit_transimpedance(FREQUENCY, transimpedance(4150, zero, 78e6, 0.554))
    assert fitted["tia_gain"] == pytest.approx(4150, rel=1e-6)
    assert fitted["tia_zero"] == pytest.approx(zero, rel=1e-5)
    assert fitted["tia_f0"] == pytest.approx(78e6, rel=1e-6)
    assert fitted["tia_q"] == pytest.approx(0.554, rel=1e-6)


def test_transimpedance_inverted_fails():
    with pytest.raises(ScanError):
        model_scan.fit_transimpedance(FREQUENCY, -transimpedance(4150, -0.36e-9, 78e6, 0.554))


def test_band_without_points_fails():
    with pytest.raises(ScanError, match="fewer than 8"):
        model_scan.fit_admittance(FREQUENCY[:20], admittance(1.8e-12, 2e-3, 20, 10e-9, FREQUENCY[:20]))


def test_parameters_units():
    conveyor = {"vt_rest_mv": 53.0, "noise_uv": 500.0}
    injector = {"injector_c_pf": 1.0, "injector_q0_fc": 0.5, "injector_tau_ns": 0.7,
                "injector_delay_ns": 0.7}
    dac = {"dac_zero_mv": 53.0, "dac_lsb_mv": 3.8}
    disc = {"disc_offset_mv": -0.5, "disc_hysteresis_mv": 0.8, "disc_busy_hysteresis_mv": 7.5,
            "disc_width_ns": 30.0, "disc_dead_ns": 55.0, **{f"disc_delay_{od}mv_ns": 4.0 for od in model_scan.DISC_DELAYS}}
    parameters = model_scan.model_parameters(conveyor, injector, dac, disc)
    assert parameters["vt_rest"] == pytest.approx(53e-3)
    assert parameters["noise_rms"] == pytest.approx(500e-6)
    assert parameters["injector_c"] == pytest.approx(1e-12)
    assert parameters["injector_q0"] == pytest.approx(0.5e-15)
    assert parameters["dac_lsb"] == pytest.approx(3.8e-3)
    assert parameters["disc_offset"] == pytest.approx(-0.5e-3)
    assert parameters["disc_hysteresis"] == pytest.approx(0.8e-3)
    assert parameters["disc_busy_hysteresis"] == pytest.approx(7.5e-3)
    assert parameters["disc_delay_20mv"] == pytest.approx(4e-9)


# SEARCHES

def test_calibration_linear():
    level = model_scan.calibrate_level(0.042, lambda tp: 0.87 * tp - 0.0012)
    assert level == pytest.approx((0.042 + 0.0012) / 0.87, rel=1e-9)


def test_calibration_curved():
    peak = lambda tp: 0.8 * tp + 2.0 * tp * tp  # noqa: E731
    level = model_scan.calibrate_level(0.042, peak)
    assert peak(level) == pytest.approx(0.042, rel=2e-3)


def test_calibration_falling_peak_fails():
    with pytest.raises(ScanError):
        model_scan.calibrate_level(0.042, lambda tp: 0.1 - tp)


def test_firing_level_known_answer():
    found = model_scan.highest_firing_level(lambda vth: vth < 0.0903, top=0.095)
    assert 0.0903 - model_scan.PULSE_RESOLUTION <= found < 0.0903


def test_firing_level_without_bracket_fails():
    with pytest.raises(ScanError):
        model_scan.highest_firing_level(lambda vth: True, top=0.095)
    with pytest.raises(ScanError):
        model_scan.highest_firing_level(lambda vth: False, top=0.095)


def test_errors_both_orders():
    assert model_scan.code_error(12, 10) == 2
    assert model_scan.code_error(10, 12) == 2
    assert model_scan.peak_error_pct(0.044, 0.040) == pytest.approx(10.0)
    assert model_scan.peak_error_pct(0.036, 0.040) == pytest.approx(10.0)
    with pytest.raises(ScanError):
        model_scan.peak_error_pct(0.04, 0.0)


def test_first_quiet_code():
    calls = []

    def fires(code):
        calls.append(code)
        return code < 11

    assert model_scan.first_quiet_code(fires) == 11
    assert len(calls) <= 7
    assert model_scan.first_quiet_code(lambda code: False) == 0
    assert model_scan.first_quiet_code(lambda code: True) == 64


def test_fits_give_plain_floats():
    fitted = model_scan.fit_admittance(FREQUENCY, admittance(1.8e-12, 2e-3, 20, 10e-9))
    fitted.update(model_scan.fit_transimpedance(FREQUENCY, transimpedance(4e3, -0.3e-9, 80e6, 0.55)))
    assert all(type(value) is float for value in fitted.values())


# TRANSISTOR CHANNEL STEPS

def fake_channel(runs, monkeypatch, analyses, stop_ns, rise_ns, fall_ns=None):
    """Writes a wrdata file of 1 ns points to stop_ns with hit at 1.2 V from rise_ns to fall_ns."""
    def channel(name, code, fire, tp_level, inject, analysis):
        analyses.append(analysis)
        with open(os.path.join(runs.folder, f"{name}.txt"), "w") as handle:
            for t in range(int(stop_ns) + 1):
                hit = 1.2 if rise_ns <= t and (fall_ns is None or t < fall_ns) else 0
                handle.write(f" {t * 1e-9:e} {hit} 0.053\n")
        return ""
    monkeypatch.setattr(runs, "channel", channel)


def test_code_step_ends_on_the_hit(tmp_path, monkeypatch):
    runs = model_scan.Runs(str(tmp_path), "header.spice", "cells.spice", 1.2)
    analyses = []
    fake_channel(runs, monkeypatch, analyses, 158, 158)
    assert runs.fires(9, 0.048)
    assert "stop when time > 150n when v(hit) > 0.6" in analyses[0]
    assert analyses[0].index("delete all") < analyses[0].index("resume")


def test_code_step_runs_to_its_end_when_quiet(tmp_path, monkeypatch):
    runs = model_scan.Runs(str(tmp_path), "header.spice", "cells.spice", 1.2)
    fake_channel(runs, monkeypatch, [], 190, 1000)
    assert not runs.fires(12, 0.048)


@pytest.mark.parametrize("stop_ns, rise_ns, fall_ns", [(170, 1000, None), (170, 155, 170), (148, 140, None)])
def test_code_step_ending_early_without_a_hit_fails(tmp_path, monkeypatch, stop_ns, rise_ns, fall_ns):
    # no hit, a hit over before the end, and an end before the avalanche
    runs = model_scan.Runs(str(tmp_path), "header.spice", "cells.spice", 1.2)
    fake_channel(runs, monkeypatch, [], stop_ns, rise_ns, fall_ns)
    with pytest.raises(ScanError, match="without a hit"):
        runs.fires(9, 0.048)


def test_peak_step_runs_past_the_hit(tmp_path, monkeypatch):
    # the peak of vt may come after the hit, so a peak step has no hit stop
    runs = model_scan.Runs(str(tmp_path), "header.spice", "cells.spice", 1.2)
    analyses = []
    fake_channel(runs, monkeypatch, analyses, 158, 158)
    with pytest.raises(ScanError, match="without a hit"):
        runs.peak("photon", 2.0, 0.02, False)
    assert not any("v(hit)" in line for line in analyses[0] if line.startswith("stop"))


# LARGE-SIPM SETTING

def test_sipm_variants_follow_the_bench():
    text = open(os.path.join(model_scan.ROOT, "benches", "sipm.spice")).read()
    assert ".param ncells = {csipm > 100p ? 3600 : 394}" in text
    assert ".param cgrid = {csipm > 100p ? 6.8p : 0.74p}" in text
    assert model_scan.SIPM_VARIANTS["320p"] == {"csipm": 320e-12, "sipm_cells": 3600, "sipm_cgrid": 6.8e-12}
    assert model_scan.SIPM_VARIANTS["35p"] == {"csipm": 35e-12, "sipm_cells": 394, "sipm_cgrid": 0.74e-12}


def full_setting(scale=1.0):
    return {name: scale * (index + 1) for index, name in enumerate(model_scan.SETTING_PARAMETERS)}


def test_setting_parameters_named_for_each_setting():
    parameters = {**full_setting(), "sipm_cells": 3600}
    large = model_scan.setting_parameters(parameters, True)
    assert large["gm1_large"] == parameters["gm1"] and large["noise_rms_large"] == parameters["noise_rms"]
    assert large["sipm_cells"] == 3600
    assert not set(model_scan.SETTING_PARAMETERS) & set(large)
    assert model_scan.setting_parameters(parameters, False) == parameters


@pytest.mark.parametrize("large", [False, True])
def test_setting_parameter_missing_fails(large):
    parameters = full_setting()
    del parameters["tia_zero"]
    with pytest.raises(ScanError, match="tia_zero"):
        model_scan.setting_parameters(parameters, large)


def test_options():
    assert not model_scan.arguments([]).large
    assert model_scan.arguments([]).csipm == "35p"
    options = model_scan.arguments(["--large", "--csipm", "320p"])
    assert options.large and options.csipm == "320p"
    for wrong in (["--csipm", "32p"], ["--csipm"], ["--big"]):
        with pytest.raises(SystemExit):
            model_scan.arguments(wrong)


def recorded_decks(runs, monkeypatch):
    decks = {}

    def ngspice(name, lines):
        decks[name] = lines
        return "vt_rest_mv = 53\nin_rest_mv = 255\nnoise_uv = 1000\n"
    monkeypatch.setattr(runs, "ngspice", ngspice)
    return decks


def test_setting_follows_the_bench_defaults(tmp_path, monkeypatch):
    # ngspice keeps the last value of a parameter, so the bench's large=0 must come first
    runs = model_scan.Runs(str(tmp_path), "header.spice", "cells.spice", 1.2, {"large": 1, "csipm": 3.2e-10})
    decks = recorded_decks(runs, monkeypatch)
    runs.block("conveyor", "model_conveyor.spice", model_scan.CONVEYOR_FIGURES,
               {"threshold": 0.072, "large": 1, "csipm": 3.2e-10})
    lines = decks["conveyor"]
    assert lines[0].endswith("benches/model_conveyor.spice")
    assert lines[1:] == [".param threshold=0.072", ".param large=1", ".param csipm=3.2e-10"]
    runs.channel("photon", 63, 2.0, 0.02, False, ["op"])
    lines = decks["photon"]
    include = next(i for i, line in enumerate(lines) if line.endswith("benches/model_channel.spice"))
    assert lines[include + 1:include + 3] == [".param large=1", ".param csipm=3.2e-10"]


def test_default_channel_deck_sets_nothing_more(tmp_path, monkeypatch):
    runs = model_scan.Runs(str(tmp_path), "header.spice", "cells.spice", 1.2)
    decks = recorded_decks(runs, monkeypatch)
    runs.channel("photon", 63, 2.0, 0.02, False, ["op"])
    assert not any("large" in line or "csipm" in line for line in decks["photon"])


class FakeModel:
    runs = []
    output = "model_peak_mv = 36.3000\nmodel_lsb_mv = 3.7954\n"

    def __init__(self, folder):
        pass

    def run(self, parameters, *options):
        FakeModel.runs.append((parameters, options))
        return FakeModel.output


def fake_peak_runs(tmp_path, monkeypatch, transistor_peak=0.033):
    for name, values in (("admittance.txt", admittance(1.3e-12, 7.5e-3, 5.5, 4.5e-9)),
                         ("transimpedance.txt", transimpedance(3900, -0.39e-9, 102e6, 0.535))):
        (tmp_path / name).write_text("".join(f"{f:e} {v.real:e} {v.imag:e}\n"
                                             for f, v in zip(FREQUENCY, values)))
    blocks = []

    def block(self, name, bench, names, parameters=None):
        blocks.append((bench, parameters, self.setting))
        return {"vt_rest_mv": 53.0, "in_rest_mv": 255.0, "noise_uv": 1077.0}
    monkeypatch.setattr(model_scan.Runs, "block", block)
    monkeypatch.setattr(model_scan.Runs, "settle", lambda self: None)
    monkeypatch.setattr(model_scan.Runs, "peak", lambda self, name, fire, tp, inject: transistor_peak)
    monkeypatch.setattr(model_scan, "Model", FakeModel)
    FakeModel.runs = []
    for key, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                       ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_VDD", "1.2")):
        monkeypatch.setenv(key, value)
    return blocks


def test_large_peak_known_answer(tmp_path, monkeypatch, capsys):
    blocks = fake_peak_runs(tmp_path, monkeypatch)
    assert model_scan.main(["--large", "--csipm", "320p"]) == 0
    printed = model_scan.read_figures(capsys.readouterr().out,
                                      ["transistor_peak_mv", "model_peak_mv", "peak_error_pct"])
    assert printed == {"transistor_peak_mv": 33.0, "model_peak_mv": 36.3, "peak_error_pct": 10.0}

    # only the conveyor among the blocks, in the large setting with the 320 pF SiPM
    assert [bench for bench, _, _ in blocks] == ["model_conveyor.spice"]
    assert blocks[0][1]["large"] == 1 and blocks[0][1]["csipm"] == 320e-12
    assert blocks[0][2] == {"large": 1, "csipm": 320e-12}

    (parameters, options), = FakeModel.runs
    assert "+large" in options and "+peak_only" in options
    assert parameters["gm1_large"] == pytest.approx(7.5e-3, rel=1e-6)
    assert parameters["tia_gain_large"] == pytest.approx(3900, rel=1e-6)
    assert parameters["noise_rms_large"] == pytest.approx(1077e-6)
    assert parameters["vt_rest_large"] == pytest.approx(53e-3)
    assert parameters["sipm_cells"] == 3600 and parameters["sipm_cgrid"] == 6.8e-12
    assert "gm1" not in parameters


def test_320p_in_the_default_setting(tmp_path, monkeypatch, capsys):
    blocks = fake_peak_runs(tmp_path, monkeypatch)
    assert model_scan.main(["--csipm", "320p"]) == 0
    assert blocks[0][2] == {"large": 0, "csipm": 320e-12}
    (parameters, options), = FakeModel.runs
    assert "+large" not in options
    assert parameters["gm1"] == pytest.approx(7.5e-3, rel=1e-6) and "gm1_large" not in parameters


@pytest.mark.parametrize("output", ["model_lsb_mv = 3.7954\n", "model_peak_mv = nan\n", ""])
def test_large_peak_without_model_figure_fails(tmp_path, monkeypatch, capsys, output):
    fake_peak_runs(tmp_path, monkeypatch)
    monkeypatch.setattr(FakeModel, "output", output)
    assert model_scan.main(["--large", "--csipm", "320p"]) == 1
    assert "peak_error_pct" not in capsys.readouterr().out


def test_large_peak_without_spectrum_fails(tmp_path, monkeypatch, capsys):
    fake_peak_runs(tmp_path, monkeypatch)
    (tmp_path / "transimpedance.txt").unlink()
    assert model_scan.main(["--large", "--csipm", "320p"]) == 1
    assert "missing" in capsys.readouterr().err

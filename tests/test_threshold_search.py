import os
import re
import stat
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import threshold_search  # noqa: E402
from threshold_search import SearchError  # noqa: E402

HEADER = "time v(hit) v(xtester.xchannel.xfrontend.vt) v(xtester.xchannel.xfrontend.vth)\n"

# Stands in for ngspice: the channel fires when 10 x charge exceeds code + 0.5, so a
# 1 p.e. pulse fires codes up to 9 and code 5 needs 0.55 p.e. It honours the hit stop.
FAKE_NGSPICE = r'''
import os, re, sys
mode = os.environ.get("FAKE_MODE", "good")
deck = open(sys.argv[-1]).read()
code = int(re.search(r"code=(\d+)", deck).group(1))
charge = float(re.search(r"charge=([\d.]+)", deck).group(1))
print("Note: Dynamic gmin stepping completed")
if mode == "transient_op":
    print("Note: Transient op started")
if "print all" in deck:
    with open("settle.txt", "w") as out:
        out.write("hit = 1.0e-08\nxtester.xchannel.xfrontend.vt = 5.3e-02\nvdd#branch = -4.0e-04\n")
    sys.exit(1 if mode == "exit" else 0)
name = re.search(r"wrdata (\S+)", deck).group(1)
fire = float(re.search(r"tfire=([\d.]+)n", deck).group(1)) * 1e-9
steps = len([f for f in os.listdir(".") if f.endswith(".sp")])
base = 0.053 + (1e-3 * steps if mode == "drift" else 0)
fires = 10 * charge > code + 0.5
hit_stop = re.search(r"^stop when time > ([\d.]+)n when v\(hit\) > (\S+)$", deck, re.M)
with open(name, "w") as out:
    out.write("time v(hit) v(xtester.xchannel.xfrontend.vt) v(xtester.xchannel.xfrontend.vth)\n")
    for k in range(int((fire + 60e-9) / 0.5e-9) + 1):
        t = k * 0.5e-9
        if mode == "cut" and t > fire + 3e-9:
            break
        hit = 1.2 if fires and t >= fire + 5e-9 else 0.0
        vt = base + (0.043 * charge if fire + 1e-9 <= t <= fire + 10e-9 else 0)
        out.write(f" {t:.6e} {hit:.6e} {vt:.6e} {0.053 + 0.0043 * code:.6e}\n")
        if hit_stop and t > float(hit_stop.group(1)) * 1e-9 and hit > float(hit_stop.group(2)):
            break
    if mode == "garbled":
        out.write(" 8.1e-08 nan? 1\n")
sys.exit(1 if mode == "exit" else 0)
'''


def ramp(times_ns, values):
    return [t * 1e-9 for t in times_ns], values


# HIT EDGES

def test_rising_edge_is_interpolated_and_falls_are_ignored():
    times, hit = ramp([0, 10, 11, 30, 31, 50], [0, 0, 1.2, 1.2, 0, 0])
    edges = threshold_search.rising_edges(times, hit, 0.6)
    assert edges == pytest.approx([10.5e-9], abs=1e-15)


def test_rise_inside_the_window_fires():
    times, hit = ramp([0, 24, 25, 60, 61, 80], [0, 0, 1.2, 1.2, 0, 0])
    assert threshold_search.hit_verdict(times, hit, 0.6, 20e-9, 60e-9, 20e-9) == "fired"


def test_rise_before_the_avalanche_is_early():
    times, hit = ramp([0, 10, 11, 15, 16, 24, 25, 80], [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2])
    assert threshold_search.hit_verdict(times, hit, 0.6, 20e-9, 60e-9, 20e-9) == "early"


def test_hit_high_from_the_start_is_early():
    times, hit = ramp([0, 30, 31, 80], [1.2, 1.2, 0, 0])
    assert threshold_search.hit_verdict(times, hit, 0.6, 20e-9, 60e-9, 20e-9) == "early"


def test_fall_alone_or_late_rise_is_quiet():
    times, hit = ramp([0, 80], [0, 0])
    assert threshold_search.hit_verdict(times, hit, 0.6, 20e-9, 60e-9, 20e-9) == "quiet"
    times, hit = ramp([0, 50, 51, 100], [0, 0, 1.2, 1.2])
    assert threshold_search.hit_verdict(times, hit, 0.6, 20e-9, 20e-9, 20e-9) == "quiet"


def test_activity_before_the_quiet_time_is_left_out():
    # a start-up firing at 6 ns that is over by 40 ns, then the avalanche at 150 ns
    times, hit = ramp([0, 6, 7, 36, 37, 154, 155, 210], [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2])
    assert threshold_search.hit_verdict(times, hit, 0.6, 150e-9, 60e-9, 50e-9) == "fired"
    times, hit = ramp([0, 6, 7, 36, 37, 210], [0, 0, 1.2, 1.2, 0, 0])
    assert threshold_search.hit_verdict(times, hit, 0.6, 150e-9, 60e-9, 50e-9) == "quiet"


def test_hit_still_high_in_the_quiet_time_is_early():
    # high from 90 ns until 120 ns, inside the 50 ns before the avalanche
    times, hit = ramp([0, 90, 91, 120, 121, 210], [0, 0, 1.2, 1.2, 0, 0])
    assert threshold_search.hit_verdict(times, hit, 0.6, 150e-9, 60e-9, 50e-9) == "early"
    # high from 80 ns until 105 ns, across the start of the quiet time
    times, hit = ramp([0, 80, 81, 105, 106, 210], [0, 0, 1.2, 1.2, 0, 0])
    assert threshold_search.hit_verdict(times, hit, 0.6, 150e-9, 60e-9, 50e-9) == "early"


def test_level_is_half_way():
    # a hit that only reaches a quarter of the supply is no edge
    times, hit = ramp([0, 24, 25, 80], [0, 0, 0.3, 0.3])
    assert threshold_search.hit_verdict(times, hit, 0.6, 20e-9, 60e-9, 20e-9) == "quiet"


# AVALANCHE

def test_one_pe_is_200_fc():
    # the firing cell's source is 1 mA per V of the trapezoid on fire
    with open(os.path.join(threshold_search.ROOT, "benches", "threshold_pulse.spice")) as handle:
        deck = handle.read()
    shape = re.search(r"^vfire fire 0 pulse\(0 \{(\S+) \* charge\} \{tfire\} (\S+)p (\S+)p (\S+)p ", deck, re.M)
    volts_per_pe, rise, fall, top = (float(value) for value in shape.groups())
    assert volts_per_pe * 1e-3 * (top + (rise + fall) / 2) * 1e-12 == pytest.approx(200e-15)


# SEARCHES

def whole_range_charge(threshold):
    """The charge that halving from zero to the top finds, as the first search did."""
    fires = lambda charge: charge >= threshold  # noqa: E731
    firing, quiet = threshold_search.narrow(fires, 1.6, 0.0, threshold_search.CHARGE_RESOLUTION_PE)
    return (firing + quiet) / 2


@pytest.mark.parametrize("guess", [None, 0, 10, 63])
@pytest.mark.parametrize("edge", range(0, 64))
def test_code_search_finds_every_edge(edge, guess):
    asked = []

    def fires(code):
        asked.append(code)
        return code <= edge

    assert threshold_search.highest_firing_code(fires, guess=guess) == edge
    assert len(asked) <= (7 if guess is None else 20)


@pytest.mark.parametrize("edge", [8, 9, 10, 11])
def test_code_search_near_its_guess_takes_four_runs(edge):
    asked = []

    def fires(code):
        asked.append(code)
        return code <= edge

    assert threshold_search.highest_firing_code(fires, guess=10) == edge
    assert len(asked) <= 4


def test_code_search_fails_when_nothing_fires():
    with pytest.raises(SearchError):
        threshold_search.highest_firing_code(lambda code: False)
    with pytest.raises(SearchError):
        threshold_search.highest_firing_code(lambda code: False, guess=10)


@pytest.mark.parametrize("guess", [0.0, 0.5, 1.0, 1.6, 2.0])
@pytest.mark.parametrize("threshold", [0.003, 0.05, 0.25, 0.4, 0.41, 0.5, 0.5219, 0.6, 0.63, 1.0, 1.55, 1.597])
def test_charge_search_finds_the_threshold(threshold, guess):
    asked = []

    def fires(charge):
        asked.append(charge)
        return charge >= threshold

    found = threshold_search.lowest_firing_charge(fires, guess)
    assert abs(found - threshold) <= 0.0125 + 1e-9
    assert found == pytest.approx(whole_range_charge(threshold), abs=1e-9)
    assert len(asked) <= 13


@pytest.mark.parametrize("threshold", [0.401, 0.45, 0.5219, 0.599])
def test_charge_search_inside_its_first_bracket_takes_five_runs(threshold):
    asked = []

    def fires(charge):
        asked.append(charge)
        return charge >= threshold

    threshold_search.lowest_firing_charge(fires, 0.5)
    assert len(asked) == 5


def test_charge_search_fails_when_the_top_is_quiet():
    for guess in (0.5, 1.6):
        with pytest.raises(SearchError):
            threshold_search.lowest_firing_charge(lambda charge: charge >= 1.7, guess)


def test_transient_lines_limit_the_step_from_the_stop():
    lines = threshold_search.transient_lines(0.05, 250, 195, start_ns=150)
    assert lines == ["set nostepsizelimit", "stop when time > 195n", "tran 0.05n 250n 150n",
                     "unset nostepsizelimit", "delete all", "resume"]
    assert threshold_search.transient_lines(0.1, 210, 145)[2] == "tran 0.1n 210n"


def test_transient_lines_arm_the_hit_stop_after_the_first():
    lines = threshold_search.transient_lines(0.1, 210, 145, hit_level=0.6, hit_after_ns=150)
    assert lines == ["set nostepsizelimit", "stop when time > 145n", "tran 0.1n 210n",
                     "unset nostepsizelimit", "delete all",
                     "stop when time > 150n when v(hit) > 0.6", "resume"]


def test_step_transient_keeps_the_pulse_step(tmp_path, monkeypatch):
    channel = threshold_search.Channel(str(tmp_path), "header.spice", "cells.spice", 1.2)
    channel.nodesets = "settle.nodeset"
    analysis = []
    monkeypatch.setattr(channel, "run", lambda name, code, charge, lines: analysis.extend(lines))
    monkeypatch.setattr(threshold_search, "read_waveform", lambda path, stop_ns, **hit_stop: None)
    channel.simulate(5, 0.5)
    stop = float(re.search(r"^stop when time > ([\d.]+)n$", "\n".join(analysis), re.M).group(1))
    assert stop < threshold_search.FIRE_NS
    assert analysis.index("set nostepsizelimit") < analysis.index(next(line for line in analysis if line.startswith("tran ")))
    assert analysis.index("unset nostepsizelimit") < analysis.index("resume")
    assert re.search(r"^tran 0\.1n 210n$", "\n".join(analysis), re.M)


def test_step_transient_ends_on_the_hit_after_the_avalanche(tmp_path, monkeypatch):
    channel = threshold_search.Channel(str(tmp_path), "header.spice", "cells.spice", 1.2)
    channel.nodesets = "settle.nodeset"
    analysis = []
    monkeypatch.setattr(channel, "run", lambda name, code, charge, lines: analysis.extend(lines))
    read = {}
    monkeypatch.setattr(threshold_search, "read_waveform",
                        lambda path, stop_ns, **hit_stop: read.update(hit_stop))
    channel.simulate(5, 0.5)
    hit_stop = "stop when time > 150n when v(hit) > 0.6"
    assert analysis.index("delete all") < analysis.index(hit_stop) < analysis.index("resume")
    assert read == {"hit_level": 0.6, "hit_after_ns": 150.0}


# SIMULATOR OUTPUT

def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    return str(path)


def rows(stop_ns=80.0):
    return "".join(f" {k * 1e-9:e} 0 0.053 0.074\n" for k in range(int(stop_ns) + 1))


def hit_rows(stop_ns, rise_ns, fall_ns=None):
    """Hit high at 0.9 V from rise_ns, low again from fall_ns, with 1 ns points."""
    def hit(t):
        return 0.9 if rise_ns <= t and (fall_ns is None or t < fall_ns) else 0
    return "".join(f" {t * 1e-9:e} {hit(t)} 0.053 0.074\n" for t in range(int(stop_ns) + 1))


def test_waveform_reads_columns(tmp_path):
    times, hit, vt, vth = threshold_search.read_waveform(write(tmp_path / "a.txt", HEADER + rows()), 80)
    assert len(times) == 81 and times[-1] == pytest.approx(80e-9)
    assert vt[0] == 0.053 and vth[0] == 0.074 and hit[0] == 0


@pytest.mark.parametrize("text", [
    "",
    "time v(hit)\n" + rows(),
    HEADER + rows(40),
    HEADER + rows() + " 8.1e-08 0 x 0.074\n",
    HEADER + rows() + " 8.1e-08 0 0.053\n",
])
def test_waveform_rejects_garbled_output(tmp_path, text):
    with pytest.raises(SearchError):
        threshold_search.read_waveform(write(tmp_path / "a.txt", text), 80)


def test_waveform_ending_on_the_hit_fires(tmp_path):
    path = write(tmp_path / "a.txt", HEADER + hit_rows(157, 157))
    times, hit, vt, vth = threshold_search.read_waveform(path, 210, hit_level=0.6, hit_after_ns=150)
    assert times[-1] == pytest.approx(157e-9) and hit[-1] == 0.9
    assert threshold_search.rising_edges(times, hit, 0.6) == pytest.approx([(156 + 2 / 3) * 1e-9], abs=1e-15)
    assert threshold_search.hit_verdict(times, hit, 0.6, 150e-9, 60e-9, 50e-9) == "fired"


@pytest.mark.parametrize("rise_ns", [120, 150])
def test_waveform_ending_on_a_hit_from_the_quiet_time_is_early(tmp_path, rise_ns):
    # a rise at 150 ns is interpolated from 149 ns, before the avalanche
    path = write(tmp_path / "a.txt", HEADER + hit_rows(151, rise_ns))
    times, hit, vt, vth = threshold_search.read_waveform(path, 210, hit_level=0.6, hit_after_ns=150)
    assert threshold_search.hit_verdict(times, hit, 0.6, 150e-9, 60e-9, 50e-9) == "early"


@pytest.mark.parametrize("text, hit_level, hit_after_ns", [
    (hit_rows(157, 150, fall_ns=157), 0.6, 150),
    (hit_rows(157, 200), 0.6, 150),
    (hit_rows(157, 157), 1.2, 150),
    (hit_rows(149, 140), 0.6, 150),
    (hit_rows(157, 157), None, None),
])
def test_waveform_ending_early_without_a_hit_fails(tmp_path, text, hit_level, hit_after_ns):
    # a fall at the end, no hit, a level of twice 0.6 V, an end before the stop is armed,
    # and an early end that was not asked for
    with pytest.raises(SearchError, match="without a hit"):
        threshold_search.read_waveform(write(tmp_path / "a.txt", HEADER + text), 210,
                                       hit_level=hit_level, hit_after_ns=hit_after_ns)


def test_waveform_rejects_missing_file(tmp_path):
    with pytest.raises(SearchError):
        threshold_search.read_waveform(str(tmp_path / "none.txt"), 80)


def test_operating_point_drops_internal_nodes(tmp_path):
    path = write(tmp_path / "op.txt", "xtester.xchannel.xfrontend.vt = 5.3e-02\n"
                 "n.xm1.nsg13_lv_nmos#gp = 0.4\nvdd = 1.2\n")
    assert threshold_search.read_operating_point(path) == {"xtester.xchannel.xfrontend.vt": 0.053, "vdd": 1.2}


@pytest.mark.parametrize("text", ["vdd = 1.2\n", "xtester.xchannel.xfrontend.vt = low\n", "garbage\n"])
def test_operating_point_rejects_garbled_output(tmp_path, text):
    with pytest.raises(SearchError):
        threshold_search.read_operating_point(write(tmp_path / "op.txt", text))


# WHOLE PROGRAM

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    program = bin_folder / "ngspice"
    program.write_text(f"#!{sys.executable}\n{FAKE_NGSPICE}")
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    return monkeypatch


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_code_search_prints_the_highest_firing_code(fake_ngspice, capsys):
    assert threshold_search.main(["code"]) == 0
    assert figures(capsys.readouterr().out) == {"code_1pe": "9"}


def test_charge_search_prints_the_threshold(fake_ngspice, capsys):
    assert threshold_search.main(["charge", "--code", "5"]) == 0
    found = float(figures(capsys.readouterr().out)["threshold_pe"])
    assert abs(found - 0.55) <= 0.0125 + 1e-9


def test_firing_steps_end_on_the_hit(fake_ngspice, capsys):
    assert threshold_search.main(["charge", "--code", "5"]) == 0
    verdicts = re.findall(r"^(step\d+): .*, (fired|quiet|early), ", capsys.readouterr().err, re.M)
    assert {verdict for _, verdict in verdicts} == {"fired", "quiet"}
    for name, verdict in verdicts:
        times, hit, _, _ = threshold_search.read_waveform(
            os.path.join(os.environ["SIGNOFF_DIR"], f"{name}.txt"), 210, hit_level=0.6, hit_after_ns=150)
        if verdict == "fired":
            assert times[-1] == pytest.approx(155e-9, abs=1e-9) and hit[-1] == 1.2
        else:
            assert times[-1] == pytest.approx(210e-9)


@pytest.mark.parametrize("mode", ["garbled", "exit", "transient_op", "drift", "cut"])
def test_broken_simulation_fails_without_a_figure(fake_ngspice, capsys, mode):
    fake_ngspice.setenv("FAKE_MODE", mode)
    assert threshold_search.main(["charge", "--code", "5"]) == 1
    assert threshold_search.main(["code"]) == 1
    assert figures(capsys.readouterr().out) == {}


def test_missing_environment_fails(fake_ngspice, capsys):
    fake_ngspice.delenv("SIGNOFF_NETLIST")
    assert threshold_search.main(["code"]) == 1
    assert figures(capsys.readouterr().out) == {}

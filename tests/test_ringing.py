import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import ringing  # noqa: E402

START = 10e-9


def damped(frequency, zeta, amplitude=-0.05, base=0.3, stop=200e-9, step=5e-12):
    """A dip at START that rings at frequency with damping ratio zeta."""
    omega = 2 * math.pi * frequency / math.sqrt(1 - zeta ** 2)
    times, values = [], []
    t = 0.0
    while t <= stop:
        if t <= START:
            values.append(base)
        else:
            x = t - START
            envelope = math.exp(-zeta * omega * x)
            values.append(base + amplitude * envelope * math.sin(omega * math.sqrt(1 - zeta ** 2) * x))
        times.append(t)
        t += step
    return times, values


def write(path, times, values, node="v(in)"):
    with open(path, "w") as handle:
        handle.write(f" time {node}\n")
        for t, v in zip(times, values):
            handle.write(f" {t:.12e} {v:.12e}\n")


def test_frequency_and_decay_of_a_known_ring():
    zeta = 0.3
    times, values = damped(200e6, zeta)
    figures = ringing.ringing(ringing.extremes(times, values, START, 0.002))
    assert figures["ring_mhz"] == pytest.approx(200, rel=0.01)
    expected = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert figures["decay_1"] == pytest.approx(expected, rel=0.02)
    assert figures["decay_2"] == pytest.approx(expected, rel=0.02)
    assert figures["first_mv"] < 0


def test_sign_of_the_first_peak_follows_the_kick():
    times, values = damped(100e6, 0.3, amplitude=0.05)
    figures = ringing.ringing(ringing.extremes(times, values, START, 0.002))
    assert figures["first_mv"] > 0
    assert figures["ring_mhz"] == pytest.approx(100, rel=0.01)


def test_heavier_damping_decays_faster():
    light = ringing.ringing(ringing.extremes(*damped(200e6, 0.2), START, 0.002))
    heavy = ringing.ringing(ringing.extremes(*damped(200e6, 0.5), START, 0.002))
    assert heavy["decay_1"] < light["decay_1"] / 2


def test_free_ring_is_timed_after_the_kick_edge():
    # a first turning point 0.5 ns after the kick, then a free ring of 4 ns period
    found = [(START + 0.5e-9, -0.1), (START + 2.5e-9, 0.012), (START + 4.5e-9, -0.0015)]
    figures = ringing.ringing(found)
    assert figures["ring_mhz"] == pytest.approx(250, rel=1e-6)
    assert figures["decay_1"] == pytest.approx(0.12)
    assert figures["decay_2"] == pytest.approx(0.125)


def test_a_single_dip_has_no_ring():
    times = [k * 1e-10 for k in range(2000)]
    values = [0.3 - (0.05 * math.exp(-(t - START) / 5e-9) * (1 - math.exp(-(t - START) / 1e-9))
                     if t > START else 0) for t in times]
    figures = ringing.ringing(ringing.extremes(times, values, START, 0.002))
    assert figures["turning_points"] == 1
    assert "ring_mhz" not in figures


def test_file_round_trip_and_main(tmp_path, capsys, monkeypatch):
    write(tmp_path / "kick.txt", *damped(150e6, 0.3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ringing.main(["kick.txt", "--node", "v(in)", "--start", str(START)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ring_mhz"]) == pytest.approx(150, rel=0.005)


def test_prefix_names_the_chosen_node(tmp_path, capsys, monkeypatch):
    times, fast = damped(150e6, 0.3)
    _, slow = damped(50e6, 0.3)
    with open(tmp_path / "two.txt", "w") as handle:
        handle.write(" time v(a) v(b)\n")
        for t, a, b in zip(times, fast, slow):
            handle.write(f" {t:.12e} {a:.12e} {b:.12e}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for node, prefix, frequency in (("v(a)", "a_", 150), ("v(b)", "b_", 50)):
        assert ringing.main(["two.txt", "--node", node, "--start", str(START), "--prefix", prefix]) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed[f"{prefix}ring_mhz"]) == pytest.approx(frequency, rel=0.01)
        assert "ring_mhz" not in printed


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ringing.main(["absent.txt", "--node", "v(in)", "--start", "1e-8"]) == 1


def test_garbled_line_fails(tmp_path):
    times, values = damped(150e6, 0.3)
    write(tmp_path / "kick.txt", times, values)
    with open(tmp_path / "kick.txt", "a") as handle:
        handle.write(" 2.0e-7 nan-ish\n")
    with pytest.raises(ringing.RingingError):
        ringing.read_transient(str(tmp_path / "kick.txt"), "v(in)")


def test_wrong_node_fails(tmp_path):
    write(tmp_path / "kick.txt", *damped(150e6, 0.3))
    with pytest.raises(ringing.RingingError):
        ringing.read_transient(str(tmp_path / "kick.txt"), "v(out)")


def test_flat_trace_fails():
    times = [k * 1e-9 for k in range(100)]
    with pytest.raises(ringing.RingingError):
        ringing.extremes(times, [0.3] * 100, START, 0.002)

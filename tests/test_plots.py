import cmath
import math
import os
import struct
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import plots  # noqa: E402

NS = 1e-9


def write(path, text):
    path.write_text(text)
    return str(path)


def ramp_pulse(rises, fall=-2e6, base=0.05, peak=0.092, step=0.05 * NS):
    """vt flat at base until the avalanche, rising by (below level, slew) pairs to peak, then falling."""
    time, vt = [], []
    v, rising = base, True
    for index in range(4000):
        t = index * step
        time.append(t)
        vt.append(v)
        if t < plots.AVALANCHE_S:
            continue
        if rising:
            slew = next(slew for level, slew in rises if v < level)
            v = min(peak, v + slew * step)
            rising = v < peak
        else:
            v = max(base, v + fall * step)
    return time, vt


# READERS

def test_columns_are_read_under_their_header(tmp_path):
    path = write(tmp_path / "a.txt", " time v(a) \n 0 1.5\n 1e-9 2.5\n")
    assert plots.read_columns(path, ["time", "v(a)"]) == [[0.0, 1e-9], [1.5, 2.5]]


@pytest.mark.parametrize("text", [
    "",
    " time v(b)\n 0 1\n",
    " time v(a)\n 0 one\n",
    " time v(a)\n 0 1 2\n",
    " time v(a)\n",
])
def test_garbled_columns_fail(tmp_path, text):
    with pytest.raises(plots.PlotError):
        plots.read_columns(write(tmp_path / "a.txt", text), ["time", "v(a)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_columns(str(tmp_path / "none.txt"), ["time"])


def test_noise_is_one_positive_figure(tmp_path):
    assert plots.read_noise(write(tmp_path / "n.txt", " index noise_rms\n 0 5.4e-04\n")) == 5.4e-4
    for text in [" index noise_rms\n 0 -1e-4\n", " index noise_rms\n 0 1e-4\n 1 2e-4\n",
                 " index onoise\n 0 1e-4\n"]:
        with pytest.raises(plots.PlotError):
            plots.read_noise(write(tmp_path / "n.txt", text))


def test_scurve_rows_sorted_by_code(tmp_path):
    path = write(tmp_path / "s.txt", "6 0 8\n4 8 8\n\n5 3 8\n")
    assert plots.read_scurve(path) == [(4, 8, 8), (5, 3, 8), (6, 0, 8)]


@pytest.mark.parametrize("text", ["", "4 8\n", "4 eight 8\n", "4 9 8\n", "4 -1 8\n", "4 0 0\n",
                                  "4 8 8\n4 7 8\n", "4.5 8 8\n"])
def test_garbled_scurve_fails(tmp_path, text):
    with pytest.raises(plots.PlotError):
        plots.read_scurve(write(tmp_path / "s.txt", text))


# JITTER

def test_jitter_is_noise_over_slew_at_each_code():
    # 16 mV/ns up to 68 mV and 4 mV/ns above, with 4 mV steps from 50 mV: codes 1 to 4 on
    # the fast part, 5 to 10 on the slow one, and code 11 (94 mV) above the 92 mV peak.
    time, vt = ramp_pulse([(0.068, 16e6), (1.0, 4e6)])
    vth = [0.070] * len(time)
    result = plots.jitter_over_codes(time, vt, vth, 500e-6)
    assert [code for code, _ in result] == list(range(1, 11))
    for code, sigma in result:
        expected = 500e-6 / (16e6 if code <= 4 else 4e6)
        assert sigma == pytest.approx(expected, rel=1e-6)


def test_jitter_takes_the_lsb_from_the_reference_code():
    time, vt = ramp_pulse([(1.0, 10e6)], peak=0.0925)
    result = plots.jitter_over_codes(time, vt, [0.060] * len(time), 1e-3, reference=10)
    # 1 mV steps, so codes 1 to 42 lie under the 42.5 mV rise
    assert [code for code, _ in result] == list(range(1, 43))
    assert result[0][1] == pytest.approx(100e-12, rel=1e-6)


def test_jitter_fails_without_a_rise_or_with_vth_under_vt():
    time, vt = ramp_pulse([(1.0, 16e6)])
    with pytest.raises(plots.PlotError):
        plots.jitter_over_codes(time, vt, [0.04] * len(time), 500e-6)
    flat = [0.05] * len(time)
    with pytest.raises(plots.PlotError):
        plots.jitter_over_codes(time, flat, [0.07] * len(time), 500e-6)


# TIME WALK

def hit_wave(edges, high=1.2, edge=0.1 * NS, step=0.05 * NS):
    """hit on a uniform grid, rising at each (rise, fall) pair with linear edges."""
    time = [index * step for index in range(4000)]
    hit = []
    for t in time:
        level = 0.0
        for rise, fall in edges:
            if rise <= t < fall:
                level = high * min(1.0, (t - rise) / edge)
            elif fall <= t < fall + edge:
                level = high * (1 - (t - fall) / edge)
        hit.append(level)
    return time, hit


def test_hit_delay_from_the_avalanche_at_half_the_supply():
    time, hit = hit_wave([(50 * NS, 60 * NS), (103 * NS, 150 * NS)])
    supply = [1.2] * len(time)
    assert plots.hit_delay(time, hit, supply) == pytest.approx(3.05 * NS, rel=1e-9)


def test_hit_delay_uses_the_supply_not_the_swing():
    time, hit = hit_wave([(103 * NS, 150 * NS)], high=1.32, edge=1 * NS)
    delay = plots.hit_delay(time, hit, [1.08] * len(time))
    assert delay == pytest.approx(3 * NS + 0.54 / 1.32 * NS, rel=1e-9)


def test_hit_delay_fails_when_hit_is_high_or_never_rises():
    time, hit = hit_wave([(90 * NS, 120 * NS)])
    with pytest.raises(plots.PlotError):
        plots.hit_delay(time, hit, [1.2] * len(time))
    time, hit = hit_wave([(50 * NS, 60 * NS)])
    with pytest.raises(plots.PlotError):
        plots.hit_delay(time, hit, [1.2] * len(time))


def test_walk_reads_the_charge_from_each_column(tmp_path):
    time, slow = hit_wave([(104 * NS, 150 * NS)])
    _, fast = hit_wave([(101 * NS, 150 * NS)])
    lines = [" time v(vdd) v(hit_pe1) v(hit_pe20)"]
    lines += [f" {t:.6e} 1.2 {a:.6e} {b:.6e}" for t, a, b in zip(time, slow, fast)]
    result = plots.walk(write(tmp_path / "w.txt", "\n".join(lines) + "\n"))
    assert [charge for charge, _ in result] == [1, 20]
    assert [delay / NS for _, delay in result] == pytest.approx([4.05, 1.05], rel=1e-6)


@pytest.mark.parametrize("header", [" time v(vdd)", " time v(hit_pe1) v(vdd)", " time v(vdd) v(hit1)"])
def test_walk_fails_on_a_wrong_header(tmp_path, header):
    with pytest.raises(plots.PlotError):
        plots.walk(write(tmp_path / "w.txt", header + "\n 0 1.2 0\n 1e-9 1.2 0\n"))


# LOOP PHASE

def test_phase_runs_on_through_minus_180():
    gains = [cmath.rect(1, math.radians(angle)) for angle in (-10, -170, -179, -181, -200)]
    assert plots.unwrapped_degrees(gains) == pytest.approx([-10, -170, -179, -181, -200])


def test_phase_keeps_a_gain_above_zero_degrees():
    gains = [cmath.rect(1, math.radians(angle)) for angle in (10, 5, -5)]
    assert plots.unwrapped_degrees(gains) == pytest.approx([10, 5, -5])


# PLOT FILES

def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def test_scurve_plot_is_written(tmp_path):
    path = write(tmp_path / "s.txt", "".join(f"{code} {max(0, min(8, 12 - code))} 8\n" for code in range(16)))
    plots.scurve(path, str(tmp_path))
    assert png_size(tmp_path / "scurve.png") == (500, 300)


def test_missing_run_folder_fails(tmp_path):
    assert plots.main([str(tmp_path / "spec"), "--out", str(tmp_path / "img")]) == 1


def write_run(spec):
    """A spec folder with every file that main reads, at the four corners."""
    time, vt = ramp_pulse([(1.0, 16e6)])
    _, hit = hit_wave([(104 * NS, 140 * NS)])
    _, fast = hit_wave([(102 * NS, 140 * NS)])
    frequencies = [10 ** (5 + k / 10) for k in range(41)]
    for corner in plots.CORNERS:
        curves = spec / "curves" / corner
        curves.mkdir(parents=True)
        lines = [" time v(xpulse.xchannel.xfrontend.vt) v(xpulse.xchannel.xfrontend.vth) v(hit_pe1)"]
        lines += [f" {t:.6e} {v:.6e} 0.07 {h:.6e}" for t, v, h in zip(time, vt, hit)]
        (curves / "curve_pulse.txt").write_text("\n".join(lines) + "\n")
        lines = [" time v(vdd) v(hit_pe1) v(hit_pe20)"]
        lines += [f" {t:.6e} 1.2 {h:.6e} {f:.6e}" for t, h, f in zip(time, hit, fast)]
        (curves / "curve_walk.txt").write_text("\n".join(lines) + "\n")
        (curves / "curve_noise.txt").write_text(" index noise_rms\n 0 5e-4\n")
        lines = [" frequency v(in2) v(in2)"] + [f" {f:.6e} 25 -{f * 1e-7:.6e}" for f in frequencies]
        (curves / "curve_zin.txt").write_text("\n".join(lines) + "\n")
        volts, amps = [" frequency v(in3) v(in3) v(sense3) v(sense3)"], [" frequency i(vprobe) i(vprobe)"]
        for f in frequencies:
            gain = 20 / (1 + 1j * f / 1e7)
            volts.append(f" {f:.6e} {-gain.real:.6e} {-gain.imag:.6e} 1 0")
            current = -1 / (1 + gain)
            amps.append(f" {f:.6e} {current.real:.6e} {current.imag:.6e}")
        (curves / "loop_35p_v.txt").write_text("\n".join(volts) + "\n")
        (curves / "loop_35p_i.txt").write_text("\n".join(amps) + "\n")
        dac = spec / "thdac_block" / corner
        dac.mkdir(parents=True)
        lines = [" code vth"] + [f" {code} {0.05 + code * 0.004:.6e}" for code in range(64)]
        (dac / "thdac_transfer.txt").write_text("\n".join(lines) + "\n")


def test_main_writes_every_plot(tmp_path):
    write_run(tmp_path / "spec")
    assert plots.main([str(tmp_path / "spec"), "--out", str(tmp_path / "img")]) == 0
    names = sorted(os.listdir(tmp_path / "img"))
    assert names == ["dac.png", "jitter.png", "loop.png", "pulse.png", "walk.png", "zin.png"]
    assert png_size(tmp_path / "img" / "walk.png") == (500, 300)


def test_main_fails_without_a_corner(tmp_path):
    write_run(tmp_path / "spec")
    for path in (tmp_path / "spec" / "curves" / "ss_hot").iterdir():
        path.unlink()
    (tmp_path / "spec" / "curves" / "ss_hot").rmdir()
    assert plots.main([str(tmp_path / "spec"), "--out", str(tmp_path / "img")]) == 1

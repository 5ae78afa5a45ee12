import cmath
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import loopgain  # noqa: E402

FREQUENCIES = [10 ** (3 + k / 40) for k in range(0, 241)]


def true_gain(f, g0, pole1, pole2, ga, ca, cb):
    s = 2j * math.pi * f
    g = g0 / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))
    ya, yb = ga + s * ca, s * cb
    return g, ya, yb


def write_loop(folder, name, g0, pole1, pole2, ga=1e-3, ca=1e-12, cb=0.2e-12):
    """Probe readings of a VCCS loop: a current g v(b) is pulled out of node a."""
    with open(os.path.join(folder, f"loop_{name}_v.txt"), "w") as volts, \
            open(os.path.join(folder, f"loop_{name}_i.txt"), "w") as amps:
        volts.write(" frequency v(a) v(a) v(b) v(b)\n")
        amps.write(" frequency i(vx) i(vx)\n")
        for f in FREQUENCIES:
            g, ya, yb = true_gain(f, g0, pole1, pole2, ga, ca, cb)
            va = -(yb + g) / (ya + yb + g)
            vb = ya / (ya + yb + g)
            ix = -yb / (ya + yb + g)
            volts.write(f" {f:.10e} {va.real:.10e} {va.imag:.10e} {vb.real:.10e} {vb.imag:.10e}\n")
            amps.write(f" {f:.10e} {ix.real:.10e} {ix.imag:.10e}\n")


def reference_margin(g0, pole1, pole2, ga=1e-3, ca=1e-12, cb=0.2e-12):
    """Margin of the loaded loop gain g / (ya + yb), by a dense direct search."""
    best = None
    for k in range(0, 600001):
        f = 10 ** (3 + k / 100000)
        g, ya, yb = true_gain(f, g0, pole1, pole2, ga, ca, cb)
        t = g / (ya + yb)
        if abs(t) < 1:
            best = 180 + math.degrees(cmath.phase(t))
            break
    return best


def test_margin_matches_the_loaded_loop(tmp_path):
    write_loop(tmp_path, "a", g0=0.05, pole1=1e5, pole2=6e6)
    margin, f_unity = loopgain.margin_of(str(tmp_path), "a")
    expected = reference_margin(0.05, 1e5, 6e6)
    assert abs(margin - expected) < 0.5
    assert 20 < expected < 70


def test_loading_is_counted(tmp_path):
    # With a heavy driven-side load the voltage ratio alone would read the loop wrongly.
    write_loop(tmp_path, "b", g0=0.05, pole1=1e5, pole2=50e6, cb=3e-12)
    margin, _ = loopgain.margin_of(str(tmp_path), "b")
    assert abs(margin - reference_margin(0.05, 1e5, 50e6, cb=3e-12)) < 0.5


def test_a_faster_second_pole_gives_more_margin(tmp_path):
    write_loop(tmp_path, "slow", g0=0.05, pole1=1e5, pole2=3e6)
    write_loop(tmp_path, "fast", g0=0.05, pole1=1e5, pole2=50e6)
    slow, _ = loopgain.margin_of(str(tmp_path), "slow")
    fast, _ = loopgain.margin_of(str(tmp_path), "fast")
    assert fast > slow + 20


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_worst_is_the_smallest_in_either_order(tmp_path, capsys, order):
    write_loop(tmp_path, "low", g0=0.05, pole1=1e5, pole2=3e6)
    write_loop(tmp_path, "high", g0=0.05, pole1=1e5, pole2=50e6)
    low, _ = loopgain.margin_of(str(tmp_path), "low")
    code = loopgain.main(["--folder", str(tmp_path), *order, "--worst", f"worst={','.join(order)}"])
    assert code == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert abs(float(printed["worst"]) - low) < 1e-3


def test_missing_file_fails(tmp_path):
    write_loop(tmp_path, "a", g0=0.05, pole1=1e5, pole2=50e6)
    os.remove(os.path.join(tmp_path, "loop_a_i.txt"))
    assert loopgain.main(["--folder", str(tmp_path), "a"]) != 0


def test_garbled_line_fails(tmp_path):
    write_loop(tmp_path, "a", g0=0.05, pole1=1e5, pole2=50e6)
    path = os.path.join(tmp_path, "loop_a_v.txt")
    lines = open(path).read().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    open(path, "w").write("\n".join(lines) + "\n")
    assert loopgain.main(["--folder", str(tmp_path), "a"]) != 0


def test_no_unity_crossing_fails(tmp_path):
    write_loop(tmp_path, "a", g0=1e-5, pole1=1e5, pole2=50e6)
    assert loopgain.main(["--folder", str(tmp_path), "a"]) != 0


def printed_figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


@pytest.mark.parametrize("order", [("low", "high", "quiet"), ("quiet", "high", "low")])
def test_worst_active_leaves_out_a_loop_below_unity(tmp_path, capsys, order):
    write_loop(tmp_path, "low", g0=0.05, pole1=1e5, pole2=3e6)
    write_loop(tmp_path, "high", g0=0.05, pole1=1e5, pole2=50e6)
    write_loop(tmp_path, "quiet", g0=1e-5, pole1=1e5, pole2=50e6)
    low, _ = loopgain.margin_of(str(tmp_path), "low")
    code = loopgain.main(["--folder", str(tmp_path), *order, "--worst-active", f"worst={','.join(order)}"])
    assert code == 0
    printed = printed_figures(capsys)
    assert abs(float(printed["worst"]) - low) < 1e-3
    assert abs(float(printed["peak_quiet_db"]) + 40) < 0.5
    assert "pm_quiet_deg" not in printed


def test_worst_active_fails_when_no_loop_reaches_unity(tmp_path):
    write_loop(tmp_path, "quiet", g0=1e-5, pole1=1e5, pole2=50e6)
    assert loopgain.main(["--folder", str(tmp_path), "quiet", "--worst-active", "worst=quiet"]) != 0


def test_plain_worst_still_fails_on_a_loop_below_unity(tmp_path):
    write_loop(tmp_path, "high", g0=0.05, pole1=1e5, pole2=50e6)
    write_loop(tmp_path, "quiet", g0=1e-5, pole1=1e5, pole2=50e6)
    argv = ["--folder", str(tmp_path), "high", "quiet", "--worst-active", "active=high,quiet",
            "--worst", "plain=quiet"]
    assert loopgain.main(argv) != 0


def test_worst_active_still_fails_on_a_loop_that_stays_above_unity(tmp_path):
    write_loop(tmp_path, "high", g0=0.05, pole1=1e5, pole2=50e6)
    write_loop(tmp_path, "stuck", g0=1e3, pole1=1e12, pole2=1e12)
    assert loopgain.main(["--folder", str(tmp_path), "high", "stuck", "--worst-active", "worst=high,stuck"]) != 0


def test_worst_active_fails_on_a_missing_loop_file(tmp_path):
    write_loop(tmp_path, "high", g0=0.05, pole1=1e5, pole2=50e6)
    write_loop(tmp_path, "quiet", g0=1e-5, pole1=1e5, pole2=50e6)
    os.remove(os.path.join(tmp_path, "loop_quiet_v.txt"))
    assert loopgain.main(["--folder", str(tmp_path), "high", "quiet", "--worst-active", "worst=high,quiet"]) != 0


def test_worst_active_names_must_be_loops(tmp_path):
    write_loop(tmp_path, "high", g0=0.05, pole1=1e5, pole2=50e6)
    assert loopgain.main(["--folder", str(tmp_path), "high", "--worst-active", "worst=high,other"]) != 0

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import flow_report  # noqa: E402

ROUTE_DRC = """violation type: Short
\tsrcs: net:_353_ net:net5
\tbbox = (105.5000, 49.4600) - (105.7000, 49.6600) on Layer Metal2
violation type: Metal2 spacing
\tsrcs: net:_190_ net:_199_
\tcomment: parallel run
\tbbox = (111.7400, 31.8200) - (111.9400, 32.0200) on Layer Metal2
violation type: Short
\tsrcs: net:_137_ net:VSS
\tbbox = (109.3400, 113.2550) - (109.5400, 113.5450) on Layer Metal2
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 5 net violations.
[INFO ANT-0001] Found 6 pin violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 3 pin violations.
"""

LAYOUT_DRC = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>M2.b</name><description>Min. Metal2 space = 0.21</description></category>
  <category><name>M1.j/k</name><description>Global Metal1 density [%] = 35.0 .. 60.0</description></category>
  <category><name>AFil.g2/g3</name><description>Activ coverage ratio for any 800 x 800 um2 chip area</description></category>
 </categories>
 <items>
  <item><category>'M2.b'</category><multiplicity>2</multiplicity></item>
  <item><category>'M1.j/k'</category><multiplicity>1</multiplicity></item>
  <item><category>'AFil.g2/g3'</category><multiplicity>1</multiplicity></item>
 </items>
</report-database>
"""


LIBRARIES = {"slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}


def timing_text(setup, hold, slew=0, capacitance=0, fanout=0, constraints=0, corner="slow"):
    return f"""liberty sg13g2_stdcell_{LIBRARIES[corner]}.lib
Startpoint: rst_n (input port clocked by clk)
            {setup}   slack (MET)
worst slack max {setup}
worst slack min {hold}
max slew violation count {slew}
max capacitance violation count {capacitance}
max fanout violation count {fanout}
constraint problem count {constraints}
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return str(path)


@pytest.fixture
def reports(tmp_path):
    return {
        "route_drc": write(tmp_path, "5_route_drc.rpt", ROUTE_DRC),
        "route_log": write(tmp_path, "5_2_route.log", ROUTE_LOG),
        "layout_drc": write(tmp_path, "6_drc.lyrdb", LAYOUT_DRC),
        "slow": write(tmp_path, "timing_slow.rpt", timing_text("4.9726", "0.2406", slew=1)),
        "fast": write(tmp_path, "timing_fast.rpt", timing_text("5.5721", "-0.0123", constraints=1, corner="fast")),
    }


def arguments(reports):
    return ["--route-drc", reports["route_drc"], "--route-log", reports["route_log"],
            "--layout-drc", reports["layout_drc"], "--slow", reports["slow"], "--fast", reports["fast"]]


# KNOWN ANSWERS
def test_known_reports_give_known_figures(reports):
    result = flow_report.figures(**reports)
    assert result["parts"] == {
        "detailed route DRC": 3,
        "antenna nets": 2,
        "layout DRC": 2,
        "slow electrical and constraint": 1,
        "fast electrical and constraint": 1,
    }
    assert result["violations"] == 9
    assert result["density_items"] == 2
    assert result["slack_slow_ns"] == pytest.approx(0.2406, abs=1e-9)
    assert result["slack_fast_ns"] == pytest.approx(-0.0123, abs=1e-9)


def test_printed_lines(reports, capsys):
    assert flow_report.main(arguments(reports)) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 9",
        "slack_slow_ns = 0.2406",
        "slack_fast_ns = -0.0123",
    ]


def test_empty_route_report_is_clean(tmp_path):
    assert flow_report.route_drc_count(write(tmp_path, "clean.rpt", "")) == 0


def test_last_antenna_summary_counts(tmp_path):
    falling = write(tmp_path, "falling.log", ROUTE_LOG)
    rising = write(tmp_path, "rising.log", ROUTE_LOG.replace("Found 5 net", "Found 0 net").replace("Found 2 net", "Found 7 net"))
    assert flow_report.antenna_count(falling) == 2
    assert flow_report.antenna_count(rising) == 7


# WORST SLACK
@pytest.mark.parametrize("setup, hold, worst", [
    ("3.2000", "0.1500", 0.15),
    ("0.1500", "3.2000", 0.15),
    ("-0.4000", "0.1000", -0.4),
    ("0.1000", "-0.4000", -0.4),
])
def test_worst_of_setup_and_hold(tmp_path, setup, hold, worst):
    figures = flow_report.timing(write(tmp_path, "timing.rpt", timing_text(setup, hold)))
    assert flow_report.worst_slack(figures) == pytest.approx(worst, abs=1e-9)


# FAILURES
@pytest.mark.parametrize("name", ["route_drc", "route_log", "layout_drc", "slow", "fast"])
def test_missing_report_fails(reports, name, capsys):
    os.remove(reports[name])
    assert flow_report.main(arguments(reports)) == 1
    assert "missing" in capsys.readouterr().err


def test_garbled_route_line_fails(tmp_path):
    path = write(tmp_path, "garbled.rpt", ROUTE_DRC + "segmentation fault\n")
    with pytest.raises(flow_report.FlowReportError):
        flow_report.route_drc_count(path)


def test_route_log_without_antenna_summary_fails(tmp_path):
    path = write(tmp_path, "route.log", "[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(flow_report.FlowReportError):
        flow_report.antenna_count(path)


@pytest.mark.parametrize("text", [
    timing_text("abc", "0.1"),
    timing_text("INF", "0.1"),
    timing_text("0.1", "0.1", slew="-1"),
    timing_text("0.1", "0.1").replace("worst slack min 0.1\n", ""),
    timing_text("0.1", "0.1") + "worst slack max 0.2\n",
    timing_text("0.1", "0.1") + "[ERROR STA-0001] sample error\n",
])
def test_garbled_timing_fails(tmp_path, text):
    with pytest.raises(flow_report.FlowReportError):
        flow_report.timing(write(tmp_path, "timing.rpt", text))


def test_swapped_libraries_fail(reports, capsys):
    swapped = dict(reports, slow=reports["fast"], fast=reports["slow"])
    assert flow_report.main(arguments(swapped)) == 1
    assert "not the slow one" in capsys.readouterr().err


def test_garbled_timing_exits_non_zero(reports, capsys):
    write_path = reports["slow"]
    with open(write_path, "w") as handle:
        handle.write(timing_text("0.1", "0.1").replace("worst slack max 0.1", "worst slack max"))
    assert flow_report.main(arguments(reports)) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("text", [
    "not xml",
    "<report-database><categories/></report-database>",
    LAYOUT_DRC.replace("'M2.b'</category><multiplicity>2", "'M9.z'</category><multiplicity>2"),
])
def test_garbled_layout_report_fails(tmp_path, text):
    with pytest.raises(flow_report.FlowReportError):
        flow_report.layout_drc_counts(write(tmp_path, "drc.lyrdb", text))

import pytest

from calquad import flowreport
from calquad.flowreport import FlowReportError

HEAD = """
                                     Required   Actual
Endpoint                                Delay    Delay    Slack
---------------------------------------------------------------
"""


def endpoint(name, cell, required, actual, slack):
    verdict = "VIOLATED" if slack.startswith("-") else "MET"
    return f"{name} ({cell})    {required}    {actual}    {slack} ({verdict})\n"


def timing(corner="slow", data_setup="1.500", recovery="1.203", data_hold="5.051",
           removal="0.412", output_hold="3.481", check=""):
    return (f"corner {corner}\nliberty sky130_fd_sc_hd__ss_100C_1v60.lib\n"
            "parasitics rules.openrcx.sky130A.max.calibre\n"
            f"== check_setup\n{check}== setup\n"
            "max_delay/setup group asynchronous\n" + HEAD
            + endpoint("TI[2]$_DFF_PN0_/RESET_B", "sky130_fd_sc_hd__dfrtp_1", "8.610", "5.890", recovery)
            + "\nmax_delay/setup group sclk\n" + HEAD
            + endpoint("TQ[0]$_DFF_PN0_/D", "sky130_fd_sc_hd__dfrtp_1", "7.980", "6.480", data_setup)
            + endpoint("TI[0]", "output", "5.800", "1.830", "3.970")
            + "\n== hold\nmin_delay/hold group asynchronous\n" + HEAD
            + endpoint("TQ[3]$_DFF_PN0_/RESET_B", "sky130_fd_sc_hd__dfrtp_1", "1.360", "1.772", removal)
            + "\nmin_delay/hold group sclk\n" + HEAD
            + endpoint("TI[3]", "output", "-1.950", "1.531", output_hold)
            + endpoint("TI[3]$_DFF_PN0_/D", "sky130_fd_sc_hd__dfrtp_1", "0.460", "5.511", data_hold)
            + "\n== end\n")


DRC = """violation type: Metal Spacing
\tsrcs: net:net20
\tbbox = (48.3700, 17.3950) - (48.3850, 17.5800) on Layer met1
violation type: Short
\tsrcs: net:net15 net:net18
\tbbox = (21.1200, 20.4550) - (21.2600, 20.6400) on Layer met2
"""

ANTENNA = """Net: DI[0]
  Pin:   input1/A (sky130_fd_sc_hd__buf_2)
    Layer: met1
      Partial area ratio:    7.15
      Required ratio:    0.00 (Gate area) 
      Cumulative area ratio:    7.15
      Required ratio:    0.00 (Cumulative area) 

    Layer: met2
      Partial area ratio:  412.06
      Required ratio:  400.00 (Gate area) (VIOLATED)

"""


def log(drc, antenna, earlier=(5, 3)):
    return (f"[INFO DRT-0199]   Number of violations = {earlier[0]}.\n"
            f"[INFO ANT-0002] Found {earlier[1]} net violations.\n"
            f"[INFO DRT-0199]   Number of violations = {drc}.\n"
            f"[INFO ANT-0002] Found {antenna} net violations.\n"
            "[INFO ANT-0001] Found 0 pin violations.\n")


def test_clean_report_gives_its_figures():
    report = flowreport.parse_timing(timing())
    assert report.corner == "slow"
    assert report.setup == {"asynchronous": 1.203, "sclk": 1.5}
    assert report.hold == {"asynchronous": 0.412, "sclk": 3.481}
    assert report.worst_setup() == 1.203
    assert report.worst_hold() == 0.412


def test_negative_slack_keeps_its_sign():
    report = flowreport.parse_timing(timing(data_setup="-0.120", removal="-0.031"))
    assert report.worst_setup() == -0.12
    assert report.worst_hold() == -0.031


@pytest.mark.parametrize("slack", ["INF", "-INF", "1000000000000000019884624838656.000"])
def test_infinite_slack_fails(slack):
    with pytest.raises(FlowReportError, match="infinite"):
        flowreport.parse_timing(timing(data_setup=slack))


def test_no_paths_fails():
    text = timing().replace("== hold\n", "== hold\nNo paths found.\n", 1)
    with pytest.raises(FlowReportError, match="no hold paths"):
        flowreport.parse_timing(text)


@pytest.mark.parametrize("section", ["check_setup", "setup", "hold", "end"])
def test_missing_section_fails(section):
    text = timing().replace(f"== {section}\n", "")
    with pytest.raises(FlowReportError, match="section"):
        flowreport.parse_timing(text)


def test_unconstrained_endpoint_fails():
    text = timing(check="Warning: There are 14 unconstrained endpoints.\n  TI[0]\n")
    with pytest.raises(FlowReportError, match="unconstrained"):
        flowreport.parse_timing(text)


def test_garbled_line_fails():
    text = timing().replace("5.890", "5.8x0")
    with pytest.raises(FlowReportError, match="unreadable"):
        flowreport.parse_timing(text)
    with pytest.raises(FlowReportError, match="unreadable"):
        flowreport.parse_timing(timing().replace("== end", "setup slack 2\n== end"))


def test_verdict_must_match_slack():
    text = timing().replace("1.500 (MET)", "1.500 (VIOLATED)")
    with pytest.raises(FlowReportError, match="disagree"):
        flowreport.parse_timing(text)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_two_corners_in_either_order(order):
    slow = flowreport.parse_timing(timing("slow", data_setup="0.900", recovery="1.203", removal="0.712"))
    fast = flowreport.parse_timing(timing("fast", data_setup="2.400", recovery="2.855", removal="0.284"))
    corners = [(slow, fast)[i] for i in order]
    result = flowreport.figures(corners, drc=0, antenna=0, groups=("sclk", "asynchronous"))
    assert result["setup_slack_ns"] == 0.9
    assert result["hold_slack_ns"] == 0.284
    assert result["setup_slack_fast_ns"] == 2.4
    assert result["hold_slack_slow_ns"] == 0.712


def test_missing_group_fails():
    report = flowreport.parse_timing(timing())
    with pytest.raises(FlowReportError, match="group reset"):
        flowreport.figures([report], 0, 0, groups=("sclk", "reset"))


def test_drc_report_counts_its_entries():
    assert flowreport.parse_drc(DRC, log(2, 0)) == 2
    assert flowreport.parse_drc("", log(0, 0)) == 0


def test_drc_report_and_log_must_agree():
    with pytest.raises(FlowReportError, match="route log 0"):
        flowreport.parse_drc(DRC, log(0, 0))
    with pytest.raises(FlowReportError, match="no routing violation count"):
        flowreport.parse_drc("", "[INFO ANT-0002] Found 0 net violations.\n")


def test_garbled_drc_report_fails():
    with pytest.raises(FlowReportError, match="unreadable"):
        flowreport.parse_drc(DRC.replace("\tbbox =", "\tbox ="), log(2, 0))


def test_antenna_report_counts_violating_nets():
    assert flowreport.parse_antenna(ANTENNA, log(0, 1)) == 1
    assert flowreport.parse_antenna(ANTENNA.replace(" (VIOLATED)", ""), log(0, 0)) == 0
    assert flowreport.parse_antenna("", log(0, 0)) == 0
    with pytest.raises(FlowReportError, match="route log 3"):
        flowreport.parse_antenna(ANTENNA, log(0, 3, earlier=(5, 1)))


def test_garbled_antenna_report_fails():
    with pytest.raises(FlowReportError, match="unreadable"):
        flowreport.parse_antenna(ANTENNA.replace("Partial area ratio:  412.06", "Partial area ratio: n/a"), log(0, 1))


def test_command_prints_the_figures(tmp_path, capsys):
    files = {"slow.rpt": timing("slow", data_setup="0.900"), "fast.rpt": timing("fast", removal="0.284"),
             "drc.rpt": DRC, "ant.rpt": ANTENNA, "route.log": log(2, 1)}
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    args = ["--timing", str(tmp_path / "slow.rpt"), str(tmp_path / "fast.rpt"),
            "--drc", str(tmp_path / "drc.rpt"), "--antenna", str(tmp_path / "ant.rpt"),
            "--route-log", str(tmp_path / "route.log"), "--groups", "sclk", "asynchronous"]
    assert flowreport.main(args) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["violations = 3", "setup_slack_ns = 0.900", "hold_slack_ns = 0.284"]


def test_command_prints_no_figures_on_error(tmp_path, capsys):
    (tmp_path / "slow.rpt").write_text(timing("slow", data_setup="INF"))
    (tmp_path / "drc.rpt").write_text("")
    (tmp_path / "route.log").write_text(log(0, 0))
    args = ["--timing", str(tmp_path / "slow.rpt"), "--drc", str(tmp_path / "drc.rpt"),
            "--antenna", str(tmp_path / "missing.rpt"), "--route-log", str(tmp_path / "route.log")]
    assert flowreport.main(args) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "infinite" in captured.err

import pathlib

import pytest

from calquad import flowreport
from calquad.flowreport import FlowReportError

CASES = pathlib.Path(__file__).parent / "cases" / "flowreport"

HEAD = """
                                     Required   Actual
Endpoint                                Delay    Delay    Slack
---------------------------------------------------------------
"""


def endpoint(name, cell, required, actual, slack):
    verdict = "VIOLATED" if slack.startswith("-") else "MET"
    return f"{name} ({cell})    {required}    {actual}    {slack} ({verdict})\n"


def table(kind, group, *rows):
    return f"{kind} group {group}\n" + HEAD + "".join(endpoint(*row) for row in rows) + "\n"


def flop(name, pin, required, actual, slack):
    return (f"{name}$_DFF_PN0_/{pin}", "sky130_fd_sc_hd__dfrtp_1", required, actual, slack)


def timing(corner="slow", data_setup="1.500", recovery="1.203", data_hold="5.051",
           removal="0.412", output_hold="3.481", check="", limits="", output_late="1.830"):
    setup, hold = "max_delay/setup", "min_delay/hold"
    return (f"corner {corner}\nliberty sky130_fd_sc_hd__ss_100C_1v60.lib\n"
            "parasitics rules.openrcx.sky130A.max.calibre\nperiod_ns 8.000\ninput_change_ns 5.000\n"
            f"== check_setup\n{check}== setup\n"
            + table(setup, "asynchronous", flop("TI[2]", "RESET_B", "8.610", "5.890", recovery))
            + table(setup, "sclk", flop("TQ[0]", "D", "7.980", "6.480", data_setup),
                    ("TI[0]", "output", "5.800", output_late, "3.970"))
            + "== hold\n"
            + table(hold, "asynchronous", flop("TQ[3]", "RESET_B", "1.360", "1.772", removal))
            + table(hold, "sclk", ("TI[3]", "output", "0.050", "0.531", output_hold),
                    flop("TI[3]", "D", "0.460", "5.511", data_hold))
            + "== data_setup\n" + table(setup, "sclk", flop("TQ[0]", "D", "7.980", "6.480", data_setup))
            + "== data_hold\n" + table(hold, "sclk", flop("TI[3]", "D", "0.460", "5.511", data_hold))
            + "== reset_setup\n"
            + table(setup, "asynchronous", flop("TI[2]", "RESET_B", "8.610", "5.890", recovery))
            + "== reset_hold\n"
            + table(hold, "asynchronous", flop("TQ[3]", "RESET_B", "1.360", "1.772", removal))
            + f"== limits\n{limits}== end\n")


def case(name):
    return (CASES / name).read_text()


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


@pytest.mark.parametrize("section", ["check_setup", "setup", "hold", "data_setup", "data_hold", "reset_setup",
                                     "reset_hold", "limits", "end"])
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


def test_pin_times_from_the_slacks():
    # inputs change 5 ns after a rising edge, 3 ns before the next one
    report = flowreport.parse_timing(timing(data_setup="1.762", recovery="3.054", data_hold="4.800", removal="4.135"))
    assert report.pin_time("data_setup") == pytest.approx(1.238)
    assert report.pin_time("reset_setup") == pytest.approx(-0.054)
    assert report.pin_time("data_hold") == pytest.approx(0.2)
    assert report.pin_time("reset_hold") == pytest.approx(0.865)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pin_times_take_the_worst_corner_in_either_order(order):
    slow = flowreport.parse_timing(timing("slow", data_setup="1.762", recovery="3.054", data_hold="4.800",
                                          removal="4.135", output_late="1.634"))
    fast = flowreport.parse_timing(timing("fast", data_setup="2.543", recovery="2.856", data_hold="4.900",
                                          removal="4.950", output_hold="0.420", output_late="1.210"))
    result = flowreport.figures([(slow, fast)[i] for i in order], drc=0, antenna=0)
    assert result["di_setup_ns"] == pytest.approx(1.238)
    assert result["rst_recovery_ns"] == pytest.approx(0.144)
    assert result["di_hold_ns"] == pytest.approx(0.2)
    assert result["rst_removal_ns"] == pytest.approx(0.865)
    assert result["clk_to_out_max_ns"] == pytest.approx(1.634)
    assert result["clk_to_out_min_ns"] == pytest.approx(0.531)


def test_pin_section_ending_at_a_port_fails():
    text = timing().replace("== data_hold\nmin_delay/hold group sclk\n" + HEAD,
                            "== data_hold\nmin_delay/hold group sclk\n" + HEAD
                            + endpoint("TI[3]", "output", "0.050", "0.531", "0.481"))
    with pytest.raises(FlowReportError, match="port TI\\[3\\]"):
        flowreport.parse_timing(text)


@pytest.mark.parametrize("line", ["period_ns 8.000\n", "input_change_ns 5.000\n"])
def test_missing_or_garbled_pin_budget_fails(line):
    with pytest.raises(FlowReportError, match="no .* line"):
        flowreport.parse_timing(timing().replace(line, ""))
    with pytest.raises(FlowReportError, match="unreadable"):
        flowreport.parse_timing(timing().replace(line, line.replace(".000", ".0x0")))


def test_no_limit_violators():
    assert flowreport.parse_timing(timing()).limit_violators == 0


def test_slew_violator_counts_as_a_violation():
    report = flowreport.parse_timing(timing(limits=case("slew_violator.txt")))
    assert report.limit_violators == 1
    result = flowreport.figures([report], drc=0, antenna=0)
    assert result["violations"] == 1
    assert result["limit_violators"] == 1


def test_fanout_and_capacitance_violators_count():
    report = flowreport.parse_timing(timing(limits=case("fanout_capacitance_violators.txt")))
    assert report.limit_violators == 3
    fast = flowreport.parse_timing(timing("fast", limits=case("slew_violator.txt")))
    assert flowreport.figures([report, fast], drc=2, antenna=1)["violations"] == 7


@pytest.mark.parametrize("garble", [
    lambda text: case("garbled_violators.txt"),
    lambda text: text.replace("max slew", "min slew"),
    lambda text: text.replace("Slew    Slack", "Cap     Slack"),
    lambda text: text.replace("1.611", "1.311"),
    lambda text: text.split("-----\n")[0] + "-----\n",
    lambda text: "Warning: max slew not checked\n" + text,
], ids=["no value", "unknown table", "wrong head", "under its limit", "no rows", "stray line"])
def test_garbled_limits_section_fails(garble):
    with pytest.raises(FlowReportError, match="limits section"):
        flowreport.parse_timing(timing(limits=garble(case("slew_violator.txt"))))


def test_leakage_of_a_known_netlist():
    leakage, volts = flowreport.liberty_leakage(case("cells.lib"))
    assert volts == 2.0
    # each cell at its leakiest state, cell_leakage_power where it has no states
    assert leakage == pytest.approx({"demo__inv_1": 30e-9, "demo__dff_1": 50e-9, "demo__buf_2": 7e-9})
    cells = flowreport.netlist_cells(case("decoder.v"))
    assert sorted(cells) == ["demo__buf_2"] * 3 + ["demo__dff_1"] + ["demo__inv_1"] * 2
    # (2 x 30 + 50 + 3 x 7) nW over 2 V
    assert flowreport.leakage_ua(cells, leakage, volts) == pytest.approx(0.0655)


def test_cell_missing_from_the_liberty_fails():
    leakage, volts = flowreport.liberty_leakage(case("cells.lib"))
    cells = flowreport.netlist_cells(case("missing_cell.v"))
    with pytest.raises(FlowReportError, match="demo__fill_1"):
        flowreport.leakage_ua(cells, leakage, volts)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace('leakage_power_unit : "1nW";', ""),
    lambda text: text.replace('leakage_power_unit : "1nW";', 'leakage_power_unit : "1kW";'),
    lambda text: text.replace('voltage_map("VPWR", 2.0000000000);', ""),
    lambda text: text.replace("value : 30.000000000;", "value : 3O.0;"),
    lambda text: text.rstrip().rstrip("}"),
], ids=["no unit", "unknown unit", "no supply", "unreadable value", "unbalanced"])
def test_garbled_liberty_fails(garble):
    with pytest.raises(FlowReportError):
        flowreport.liberty_leakage(garble(case("cells.lib")))


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("endmodule", ""),
    lambda text: text + text,
    lambda text: text.split(" demo__inv_1 _1_")[0] + "endmodule\n",
], ids=["no end", "two modules", "no instance"])
def test_garbled_netlist_fails(garble):
    with pytest.raises(FlowReportError):
        flowreport.netlist_cells(garble(case("decoder.v")))


def command_files(tmp_path, files):
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    return ["--drc", str(tmp_path / "drc.rpt"), "--antenna", str(tmp_path / "ant.rpt"),
            "--route-log", str(tmp_path / "route.log"),
            "--leakage-liberty", str(CASES / "cells.lib"), "--netlist", str(CASES / "decoder.v")]


def test_command_prints_the_figures(tmp_path, capsys):
    args = command_files(tmp_path, {"slow.rpt": timing("slow", data_setup="0.900", limits=case("slew_violator.txt")),
                                    "fast.rpt": timing("fast", removal="0.284"),
                                    "drc.rpt": DRC, "ant.rpt": ANTENNA, "route.log": log(2, 1)})
    args += ["--timing", str(tmp_path / "slow.rpt"), str(tmp_path / "fast.rpt"), "--groups", "sclk", "asynchronous"]
    assert flowreport.main(args) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["violations = 4", "setup_slack_ns = 0.900", "hold_slack_ns = 0.284"]
    assert "limit_violators = 1" in lines
    assert "di_setup_ns = 2.100" in lines
    assert "rst_removal_ns = 4.716" in lines
    assert lines[-1] == "decoder_leak_ua = 0.0655"


def test_command_prints_no_figures_on_error(tmp_path, capsys):
    args = command_files(tmp_path, {"slow.rpt": timing("slow", data_setup="INF"), "drc.rpt": "",
                                    "route.log": log(0, 0)})
    args += ["--timing", str(tmp_path / "slow.rpt")]
    assert flowreport.main(args) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "infinite" in captured.err


def test_command_fails_on_a_missing_cell(tmp_path, capsys):
    args = command_files(tmp_path, {"slow.rpt": timing(), "drc.rpt": "", "ant.rpt": "", "route.log": log(0, 0)})
    args += ["--timing", str(tmp_path / "slow.rpt")]
    args[args.index("--netlist") + 1] = str(CASES / "missing_cell.v")
    assert flowreport.main(args) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "demo__fill_1" in captured.err

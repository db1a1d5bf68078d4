import os
import shutil

import pytest

from calquad import rccheck
from calquad.raw import RawError

CASES = os.path.join(os.path.dirname(__file__), "cases", "rccheck")


def run_folder(tmp_path, netlist="cells.spice", raw_file="drop.raw"):
    shutil.copy(os.path.join(CASES, netlist), tmp_path / "cells.spice")
    if raw_file:
        shutil.copy(os.path.join(CASES, raw_file), tmp_path / "drop.raw")
    return str(tmp_path)


def test_terminals_of_the_core_only():
    sources, drivers = rccheck.terminals(os.path.join(CASES, "cells.spice"))
    assert sources == {"vss__label1xt1": "X1", "vss__label1xt2": "X2"}
    assert drivers == {"vss__label1xt3": "X5", "vss": "X7"}


# second half of the run: 4..6 mV and 3 mV, the first half far higher
def test_known_drop(tmp_path):
    values, note = rccheck.drop(run_folder(tmp_path))
    assert values["drop_max_mv"] == pytest.approx(5.0, abs=1e-9)
    assert values["drop_min_mv"] == pytest.approx(3.0, abs=1e-9)
    assert values["drop_driver_max_mv"] == pytest.approx(1.0, abs=1e-9)
    assert values["drop_driver_min_mv"] == 0.0
    assert values["source_terminals"] == 2
    assert values["idd_ma"] == pytest.approx(4.4)
    assert note == "worst source X1 at vss__label1xt1"


def test_worst_in_either_order(tmp_path):
    values, note = rccheck.drop(run_folder(tmp_path, raw_file="drop_swapped.raw"))
    assert values["drop_max_mv"] == pytest.approx(5.0, abs=1e-9)
    assert values["drop_min_mv"] == pytest.approx(3.0, abs=1e-9)
    assert note == "worst source X2 at vss__label1xt2"


def test_main_prints_figures(tmp_path, capsys):
    assert rccheck.main(["drop", run_folder(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "drop_max_mv = 5\n" in out
    assert "drop_driver_max_mv = 1\n" in out


def test_folder_from_environment(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", run_folder(tmp_path))
    assert rccheck.main(["drop"]) == 0
    assert "drop_min_mv = 3\n" in capsys.readouterr().out


@pytest.mark.parametrize("netlist, says", [
    ("no_source.spice", "no current source"),
    ("c_only.spice", "no wire resistance"),
    ("floating_source.spice", "X2 has neither"),
    ("garbled.spice", "not a number"),
])
def test_bad_netlist_fails(tmp_path, capsys, netlist, says):
    folder = run_folder(tmp_path, netlist=netlist)
    with pytest.raises(rccheck.CheckError, match=says):
        rccheck.drop(folder)
    assert rccheck.main(["drop", folder]) == 1
    assert "FAILED" in capsys.readouterr().err


@pytest.mark.parametrize("raw_file, says", [
    ("drop_missing.raw", "vss__label1xt2"),
    ("drop_garbled.raw", "not a number"),
    (None, "no raw file"),
])
def test_bad_raw_fails(tmp_path, raw_file, says):
    folder = run_folder(tmp_path, raw_file=raw_file)
    with pytest.raises(RawError, match=says):
        rccheck.drop(folder)
    assert rccheck.main(["drop", folder]) == 1


def test_no_netlist_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "drop.raw"), tmp_path / "drop.raw")
    assert rccheck.main(["drop", str(tmp_path)]) == 1


def out_folder(root, name, core=None, drop=None):
    for bench, text in (("core", core), ("drop", drop)):
        if text is not None:
            folder = root / name / "spec" / bench / "tt"
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(text)
    return str(root / name)


DROPS = "drop_max_mv = 1.5\ndrop_min_mv = 0.5\ndrop_driver_max_mv = 1.2\ndrop_driver_min_mv = 0.1\n"


def core_log(amp_i=330.0, amp_q=320.0, ft="-60.5", lower=320.0):
    text = f"amp_i_mv = {amp_i}\namp_q_mv = {amp_q}\namp_mv = {lower}\niq_phase_deg = 90.01\n"
    return text + (f"ft_dbc = {ft}\n" if ft is not None else "")


def test_compare_within(tmp_path, capsys):
    rc = out_folder(tmp_path, "rc", core=core_log(331.65, 318.4, "-58", lower=318.4), drop=DROPS)
    c = out_folder(tmp_path, "c", core=core_log(330.0, 320.0, "-62.5"))
    values, failures = rccheck.compare(rc, c)
    assert values["amp_i_diff_pct"] == pytest.approx(0.5, abs=1e-9)
    assert values["amp_q_diff_pct"] == pytest.approx(-0.5, abs=1e-9)
    assert values["amp_i_rc_mv"] == 331.65 and values["amp_q_c_mv"] == 320.0
    assert values["ft_rc_dbc"] == -58.0 and values["ft_c_dbc"] == -62.5
    assert values["drop_max_mv"] == 1.5
    assert failures == []
    assert rccheck.main(["compare", rc, c]) == 0
    out = capsys.readouterr().out
    assert "amp_q_c_mv = 320\n" in out and "ft_rc_dbc = -58\n" in out


# the lower rail is Q in one run and I in the other, so amp_mv alone would hide I's move
@pytest.mark.parametrize("moved, amp_i, amp_q", [("I", 336.6, 320.0), ("Q", 330.0, 313.6)])
def test_compare_one_rail_moved_fails(tmp_path, capsys, moved, amp_i, amp_q):
    rc = out_folder(tmp_path, "rc", core=core_log(amp_i, amp_q, lower=min(amp_i, amp_q)), drop=DROPS)
    c = out_folder(tmp_path, "c", core=core_log(330.0, 320.0))
    values, failures = rccheck.compare(rc, c)
    assert values[f"amp_{moved.lower()}_diff_pct"] == pytest.approx(2.0 if moved == "I" else -2.0)
    assert len(failures) == 1 and f"the {moved} rail" in failures[0]
    assert rccheck.main(["compare", rc, c]) == 1
    assert f"the {moved} rail's amplitude moves" in capsys.readouterr().err


def test_compare_drop_over_fails(tmp_path):
    rc = out_folder(tmp_path, "rc", core=core_log(), drop=DROPS.replace("= 1.5", "= 2.5"))
    c = out_folder(tmp_path, "c", core=core_log())
    _, failures = rccheck.compare(rc, c)
    assert len(failures) == 1 and "2.50 mV" in failures[0]


@pytest.mark.parametrize("rc_core, rc_drop, c_core", [
    (core_log(ft=None), DROPS, core_log()),
    (core_log(), DROPS, core_log(ft=None)),
    ("amp_i_mv = 330\nft_dbc = -60\n", DROPS, core_log()),
    (core_log(), DROPS, "amp_q_mv = 320\nft_dbc = -60\n"),
    (core_log(), DROPS, None),
    (core_log(), None, core_log()),
    (core_log(), "drop_max_mv = 1.5\n", core_log()),
    (core_log(amp_i="33x"), DROPS, core_log()),
    (core_log(ft="nan"), DROPS, core_log()),
    (core_log(), DROPS, core_log(amp_q=0)),
])
def test_compare_missing_or_garbled_fails(tmp_path, rc_core, rc_drop, c_core):
    rc = out_folder(tmp_path, "rc", core=rc_core, drop=rc_drop)
    c = out_folder(tmp_path, "c", core=c_core)
    with pytest.raises(rccheck.CheckError):
        rccheck.compare(rc, c)
    assert rccheck.main(["compare", rc, c]) == 1


GATE_LOG = os.path.join(CASES, "gate_cap.log")


def lo_lines(tmp_path, *edits):
    text = open(os.path.join(CASES, "lo_lines.spice")).read()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "core_rc.spice"
    path.write_text(text)
    return str(path)


# port 1k a (10f), a 2k b (10f), a 1k c (10f): a = 1k x 30f, b = a + 2k x 10f, c = a + 1k x 10f
def test_elmore_of_a_tree():
    resistors = [("P", "a", 1e3), ("a", "b", 2e3), ("a", "c", 1e3)]
    capacitors = [("P", 1e-12), ("a", 10e-15), ("b", 10e-15), ("c", 10e-15)]
    delays, resistance = rccheck.elmore("P", resistors, capacitors)
    assert delays["a"] == pytest.approx(30e-12, rel=1e-9)
    assert delays["b"] == pytest.approx(50e-12, rel=1e-9)
    assert delays["c"] == pytest.approx(40e-12, rel=1e-9)
    assert delays["P"] == 0.0
    assert resistance["b"] == pytest.approx(3e3)


# every gate 100 ohm x (3 + 4 x 10) fF + 1 kohm x 10 fF, LOQ_N's last 30 ohm more; LOI_N through a loop
def test_gate_delays_of_the_case():
    rows = rccheck.gate_delays(os.path.join(CASES, "lo_lines.spice"), 10.0)
    assert len(rows) == 16
    delays = {row["device"]: row["delay_ps"] for row in rows}
    for device, delay in delays.items():
        assert delay == pytest.approx(14.6 if device == "X16" else 14.3, abs=1e-6), device
    assert [row["wire_ff"] for row in rows] == pytest.approx([3.0] * 16)
    ohms = {row["device"]: row["ohms"] for row in rows}
    assert ohms["X5"] == pytest.approx(1100.0) and ohms["X16"] == pytest.approx(1130.0)


def test_gates_within(capsys):
    values, _, (earliest, latest), failures = rccheck.check_gates(os.path.join(CASES, "lo_lines.spice"), GATE_LOG)
    assert values["gate_skew_ps"] == pytest.approx(0.3, abs=1e-6)
    assert values["gate_delay_max_ps"] == pytest.approx(14.6, abs=1e-6)
    assert values["cgate_ff"] == 10.0 and values["gates"] == 16
    assert latest["device"] == "X16" and latest["line"] == "LOQ_N"
    assert failures == []
    assert rccheck.main(["gates", os.path.join(CASES, "lo_lines.spice"), GATE_LOG]) == 0
    out = capsys.readouterr().out
    assert "LOQ_N X16 gate LOQ_N.t3: 1130.0 ohm, 14.600 ps" in out
    assert "gate_skew_ps = 0.3\n" in out


# one gate 3 ps late or 1 ps early, on the first line and on the last
@pytest.mark.parametrize("edit, device, line, skew", [
    (("R11 LOI_P.n0 LOI_P.t0 1k", "R11 LOI_P.n0 LOI_P.t0 1300"), "X1", "LOI_P", 3.0),
    (("R44 LOQ_N.n0 LOQ_N.t3 1030", "R44 LOQ_N.n0 LOQ_N.t3 1330"), "X16", "LOQ_N", 3.3),
])
def test_late_gate_fails(tmp_path, capsys, edit, device, line, skew):
    netlist = lo_lines(tmp_path, edit)
    values, _, (_, latest), failures = rccheck.check_gates(netlist, GATE_LOG)
    assert values["gate_skew_ps"] == pytest.approx(skew, abs=1e-6)
    assert (latest["device"], latest["line"]) == (device, line)
    assert len(failures) == 1 and f"{device} on {line}" in failures[0]
    assert rccheck.main(["gates", netlist, GATE_LOG]) == 1
    assert "FAILED" in capsys.readouterr().err


@pytest.mark.parametrize("edit, device, line", [
    (("R12 LOI_P.n0 LOI_P.t1 1000", "R12 LOI_P.n0 LOI_P.t1 900"), "X2", "LOI_P"),
    (("R43 LOQ_N.n0 LOQ_N.t2 1k", "R43 LOQ_N.n0 LOQ_N.t2 900"), "X15", "LOQ_N"),
])
def test_earliest_in_either_order(tmp_path, edit, device, line):
    values, _, (earliest, latest), failures = rccheck.check_gates(lo_lines(tmp_path, edit), GATE_LOG)
    assert (earliest["device"], earliest["line"]) == (device, line)
    assert latest["device"] == "X16"
    assert values["gate_skew_ps"] == pytest.approx(1.3, abs=1e-6)
    assert len(failures) == 1


@pytest.mark.parametrize("edits, says", [
    ([("R10 LOI_P LOI_P.n0 100", "R10 LOI_P LOI_P.n0 1x0")], "not a number"),
    ([("R10 LOI_P LOI_P.n0 100", "R10 LOI_P LOI_P.n0")], "garbled"),
    ([("R10 LOI_P LOI_P.n0 100", "R10 LOI_P LOI_P.n0 0")], "not positive"),
    ([("R13 LOI_P.n0 LOI_P.t2 1000", "R13 LOI_P.n0 OUTN 1000")], "another net"),
    ([("R13 LOI_P.n0 LOI_P.t2 1000", "")], "LOI_P.t2 has no resistive path"),
    ([("R10 LOI_P LOI_P.n0 100", "R10 LOI_P.n9 LOI_P.n0 100")], "LOI_P has no wire resistance"),
    ([("X4 TR LOI_P.t3 OUTN", "X4 TR LOI_X.t3 OUTN")], "drives 3 quad gates"),
    ([("X4 TR LOI_P.t3 OUTN VSS sky130_fd_pr__nfet_01v8_lvt", "X4 TR LOI_P.t3 OUTN sky130_fd_pr__nfet_01v8_lvt")],
     "garbled"),
    ([("X4 TR LOI_P.t3 OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=4.26 pd=12.71 as=4.26 ps=12.71 w=12",
       "X4 TR LOI_P.t3 OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=4.26 pd=12.71 as=4.26 ps=12.71 w=6")], "no quad switch"),
    ([("X4 TR LOI_P.t3 OUTN", "X4 LOI_P LOI_P.t3 OUTN")], "other than its gate"),
    ([(".subckt core", ".subckt top")], "no subcircuit core"),
])
def test_bad_extraction_fails(tmp_path, capsys, edits, says):
    netlist = lo_lines(tmp_path, *edits)
    with pytest.raises(rccheck.CheckError, match=says):
        rccheck.check_gates(netlist, GATE_LOG)
    assert rccheck.main(["gates", netlist, GATE_LOG]) == 1
    assert "FAILED" in capsys.readouterr().err


# Magic's capacitance-only netlist names no line piece and has no resistor
def test_capacitance_only_extraction_fails(tmp_path):
    text = open(os.path.join(CASES, "lo_lines.spice")).read()
    kept = [line for line in text.splitlines() if not line.startswith("R")]
    path = tmp_path / "core.spice"
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(rccheck.CheckError, match="no wire resistance"):
        rccheck.check_gates(str(path), GATE_LOG)


@pytest.mark.parametrize("log", [None, "vsource_v = 0.36\n", "cgate_ff = 1x\n", "cgate_ff = 0\n", "cgate_ff = nan\n"])
def test_bad_gate_capacitance_fails(tmp_path, log):
    path = tmp_path / "gate_cap.log"
    if log is not None:
        path.write_text(log)
    with pytest.raises(rccheck.CheckError):
        rccheck.check_gates(os.path.join(CASES, "lo_lines.spice"), str(path))
    assert rccheck.main(["gates", os.path.join(CASES, "lo_lines.spice"), str(path)]) == 1


def test_no_netlist_for_gates_fails(tmp_path):
    assert rccheck.main(["gates", str(tmp_path / "core_rc.spice"), GATE_LOG]) == 1


def test_usage():
    assert rccheck.main([]) == 2
    assert rccheck.main(["compare", "one"]) == 2
    assert rccheck.main(["gates", "one"]) == 2


# a bias that never started leaves every terminal at VSS, which must not pass
def test_no_tail_current_fails(tmp_path):
    with pytest.raises(rccheck.CheckError, match="tail did not start"):
        rccheck.drop(run_folder(tmp_path, raw_file="drop_no_tail.raw"))

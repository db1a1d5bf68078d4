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


def test_compare_within(tmp_path, capsys):
    rc = out_folder(tmp_path, "rc", core="amp_i_mv = 330\namp_mv = 323.4\n", drop=DROPS)
    c = out_folder(tmp_path, "c", core="amp_mv = 325\n")
    values, failures = rccheck.compare(rc, c)
    assert values["amp_diff_pct"] == pytest.approx(-0.4923, abs=1e-4)
    assert values["drop_max_mv"] == 1.5
    assert failures == []
    assert rccheck.main(["compare", rc, c]) == 0
    assert "amp_c_mv = 325\n" in capsys.readouterr().out


@pytest.mark.parametrize("amp_rc", [320.0, 330.0])
def test_compare_over_either_side_fails(tmp_path, amp_rc):
    rc = out_folder(tmp_path, "rc", core=f"amp_mv = {amp_rc}\n", drop=DROPS)
    c = out_folder(tmp_path, "c", core="amp_mv = 325\n")
    values, failures = rccheck.compare(rc, c)
    assert values["amp_diff_pct"] == pytest.approx(100 * (amp_rc - 325) / 325)
    assert len(failures) == 1 and "amplitude" in failures[0]
    assert rccheck.main(["compare", rc, c]) == 1


def test_compare_drop_over_fails(tmp_path):
    rc = out_folder(tmp_path, "rc", core="amp_mv = 325\n", drop=DROPS.replace("= 1.5", "= 2.5"))
    c = out_folder(tmp_path, "c", core="amp_mv = 325\n")
    _, failures = rccheck.compare(rc, c)
    assert len(failures) == 1 and "2.50 mV" in failures[0]


@pytest.mark.parametrize("rc_core, rc_drop, c_core", [
    ("amp_i_mv = 325\n", DROPS, "amp_mv = 325\n"),
    ("amp_mv = 325\n", DROPS, None),
    ("amp_mv = 325\n", None, "amp_mv = 325\n"),
    ("amp_mv = 325\n", "drop_max_mv = 1.5\n", "amp_mv = 325\n"),
    ("amp_mv = 3x5\n", DROPS, "amp_mv = 325\n"),
    ("amp_mv = nan\n", DROPS, "amp_mv = 325\n"),
    ("amp_mv = 325\n", DROPS, "amp_mv = 0\n"),
])
def test_compare_missing_or_garbled_fails(tmp_path, rc_core, rc_drop, c_core):
    rc = out_folder(tmp_path, "rc", core=rc_core, drop=rc_drop)
    c = out_folder(tmp_path, "c", core=c_core)
    with pytest.raises(rccheck.CheckError):
        rccheck.compare(rc, c)
    assert rccheck.main(["compare", rc, c]) == 1


def test_usage():
    assert rccheck.main([]) == 2
    assert rccheck.main(["compare", "one"]) == 2


# a bias that never started leaves every terminal at VSS, which must not pass
def test_no_tail_current_fails(tmp_path):
    with pytest.raises(rccheck.CheckError, match="tail did not start"):
        rccheck.drop(run_folder(tmp_path, raw_file="drop_no_tail.raw"))

import pytest

from calquad import stepcheck


def test_fine_deck_sets_every_step():
    deck = "* t\n.option reltol=3e-3\n.control\ntran 2p 712n 0 20p\nreset\ntran 2p 50n 0 20p\n.endc\n"
    text, changed = stepcheck.fine_deck(deck, "rewake")
    assert changed == 2
    assert "tran 2p 712n 0 10p" in text and "tran 2p 50n 0 10p" in text
    assert ".option reltol=1e-3" in text and "3e-3" not in text


def test_fine_deck_lengthens_the_tx_reference():
    deck = ".option reltol=3e-3\ntran 2p 712n 0 15p\ntran 2p 80n 0 15p\n"
    text, _ = stepcheck.fine_deck(deck, "tx")
    assert "tran 2p 120n 0 10p" in text and "tran 2p 712n 0 10p" in text


def test_fine_deck_without_tran_fails():
    with pytest.raises(ValueError):
        stepcheck.fine_deck("* t\n.option reltol=3e-3\n.end\n", "rewake")


def test_fine_deck_without_the_coarse_option_fails():
    with pytest.raises(ValueError):
        stepcheck.fine_deck("tran 2p 712n 0 20p\n", "rewake")


def test_tx_reference_line_missing_fails():
    with pytest.raises(ValueError):
        stepcheck.fine_deck(".option reltol=3e-3\ntran 2p 712n 0 15p\n", "tx")


def phasors(db_shift=0.0, deg_shift=0.0, bent=None):
    values = {}
    for m in range(17):
        values[f"step{m:02d}_dbv"] = -10.0 + 0.1 * m + db_shift
        values[f"step{m:02d}_deg"] = 5.0 * m + deg_shift
    if bent is not None:
        values[f"step{bent:02d}_dbv"] += 0.2
    return values


def test_common_turn_is_removed():
    diffs = stepcheck.compare_match(phasors(deg_shift=40.0), phasors())
    assert diffs["step_diff_deg"] == pytest.approx(0.0, abs=1e-9)
    assert diffs["common_turn_deg"] == pytest.approx(40.0)


@pytest.mark.parametrize("bent", [0, 16])
def test_worst_step_either_end(bent):
    assert stepcheck.compare_match(phasors(bent=bent), phasors())["step_diff_db"] == pytest.approx(0.2)


def test_missing_step_fails():
    fast = phasors()
    del fast["step05_deg"]
    with pytest.raises(KeyError):
        stepcheck.compare_match(fast, phasors())


def write_log(path, values):
    path.write_text("".join(f"{name} = {value:.6g}\n" for name, value in values.items()))
    return str(path)


@pytest.mark.parametrize("db, verdict", [(0.04, 0), (0.06, 1), (-0.06, 1)])
def test_match_main_db_limit(tmp_path, db, verdict):
    fast = phasors()
    fast["step03_dbv"] += db
    assert stepcheck.main(["match", write_log(tmp_path / "fast.log", fast),
                           write_log(tmp_path / "slow.log", phasors())]) == verdict


@pytest.mark.parametrize("deg, verdict", [(0.28, 0), (0.32, 1)])
def test_match_main_deg_limit(tmp_path, deg, verdict):
    # opposite turns on two steps leave no common turn
    fast = phasors()
    fast["step03_deg"] += deg
    fast["step09_deg"] -= deg
    assert stepcheck.main(["match", write_log(tmp_path / "fast.log", fast),
                           write_log(tmp_path / "slow.log", phasors())]) == verdict


def tx_figures(pout=-3.7, wake=40.0, final=-3.6):
    return {"pout_dbm": pout, "pout_max_dbm": pout + 0.3, "wake_ns": wake, "final_dbm": final, "symbol_errors": 0}


@pytest.mark.parametrize("short, verdict", [
    (tx_figures(), 0),
    (tx_figures(wake=41.9), 0), (tx_figures(wake=42.1), 1), (tx_figures(wake=37.9), 1),
    (tx_figures(pout=-3.66), 0), (tx_figures(pout=-3.64), 1), (tx_figures(pout=-3.76), 1),
    (tx_figures(final=-3.56), 0), (tx_figures(final=-3.54), 1)])
def test_timeline_main_limits(tmp_path, capsys, short, verdict):
    assert stepcheck.main(["timeline", "tx", write_log(tmp_path / "short.log", short),
                           write_log(tmp_path / "long.log", tx_figures())]) == verdict
    out = capsys.readouterr().out
    assert f"tx_timeline_wake_ns_diff = {short['wake_ns'] - 40.0:.4f}" in out


def test_timeline_main_rewake_limits(tmp_path):
    long = write_log(tmp_path / "long.log", {"wake_ns": 39.3, "sleep_ns": 200.0, "final_dbm": -3.6})
    near = write_log(tmp_path / "near.log", {"wake_ns": 41.2, "sleep_ns": 100.0, "final_dbm": -3.6})
    far = write_log(tmp_path / "far.log", {"wake_ns": 41.4, "sleep_ns": 100.0, "final_dbm": -3.6})
    assert stepcheck.main(["timeline", "rewake", near, long]) == 0
    assert stepcheck.main(["timeline", "rewake", far, long]) == 1


def test_timeline_figure_in_one_run_only_fails(tmp_path):
    short = tx_figures()
    del short["pout_dbm"]
    with pytest.raises(KeyError):
        stepcheck.main(["timeline", "tx", write_log(tmp_path / "short.log", short),
                        write_log(tmp_path / "long.log", tx_figures())])


def test_timeline_without_wake_fails(tmp_path):
    empty = write_log(tmp_path / "empty.log", {})
    with pytest.raises(KeyError):
        stepcheck.main(["timeline", "rewake", empty, empty])


def test_timeline_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        stepcheck.main(["timeline", "tx", str(tmp_path / "none.log"), write_log(tmp_path / "long.log", tx_figures())])


def test_usage():
    assert stepcheck.main(["timeline", "tx"]) == 2

import pytest

from calquad import stepcheck


def test_fine_deck_sets_every_step():
    deck = "* t\n.option reltol=3e-3\n.control\ntran 2p 712n 0 20p\nreset\ntran 2p 50n 0 20p\n.endc\n"
    text, changed = stepcheck.fine_deck(deck, "rewake")
    assert changed == 2
    assert "tran 2p 712n 0 10p" in text and "tran 2p 50n 0 10p" in text
    assert ".option reltol=1e-3" in text and "3e-3" not in text


def test_fine_deck_lengthens_the_tx_reference():
    deck = ".option reltol=3e-3\ntran 2p 712n 0 15p\ntran 2p 50n 0 15p\n"
    text, _ = stepcheck.fine_deck(deck, "tx")
    assert "tran 2p 90n 0 10p" in text and "tran 2p 712n 0 10p" in text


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

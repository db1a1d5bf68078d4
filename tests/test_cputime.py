from calquad import cputime


def test_sums_runs_and_names_the_longest(tmp_path, capsys):
    for name, seconds in (("tx/tt", 600.0), ("match/tt/3", 120.0)):
        folder = tmp_path / "calquad" / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"Circuit: x\nTotal elapsed time (seconds) = {seconds} \n")
    assert cputime.main([str(tmp_path / "calquad")]) == 0
    out = capsys.readouterr().out
    assert "12.0 min in all" in out and "longest 10.00 min (calquad/tx/tt)" in out


def test_run_without_time_is_listed(tmp_path, capsys):
    folder = tmp_path / "calquad" / "sleep" / "ff_hot"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Circuit: x\n")
    cputime.main([str(tmp_path / "calquad")])
    out = capsys.readouterr().out
    assert "no elapsed time" in out and "1 runs printed no elapsed time" in out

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


def test_command_benches_count_by_their_cpu_figure(tmp_path, capsys):
    logic = tmp_path / "calquad" / "logic" / "tt"
    logic.mkdir(parents=True)
    (logic / "command.log").write_text("failures = 0\ncpu_minutes = 0.5\n")
    model = tmp_path / "calquad" / "model" / "tt"
    (model / "rail_i").mkdir(parents=True)
    (model / "command.log").write_text("pout_err_db = 0.1\n")
    (model / "rail_i" / "run.log").write_text("Total elapsed time (seconds) = 90 \n")
    flow = tmp_path / "calquad" / "flow" / "tt"
    flow.mkdir(parents=True)
    (flow / "command.log").write_text("violations = 0\n")
    cputime.main([str(tmp_path / "calquad")])
    out = capsys.readouterr().out
    assert "calquad/logic/tt: 0.50 min" in out and "calquad/model/tt/rail_i: 1.50 min" in out
    assert "2.0 min in all" in out
    assert "calquad/flow/tt: no elapsed time" in out and "1 runs printed no elapsed time" in out

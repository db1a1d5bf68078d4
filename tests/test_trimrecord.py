import os

import pytest

from calquad import trimrecord

FIGURES = {"ft_untrimmed_dbc": -58.2, "ft_trimmed_dbc": -71.5, "trim_i": 35, "trim_q": 30, "trim_gain": 0.92}


def run(folder, bench, name, values):
    path = os.path.join(folder, "spec", bench, name)
    os.makedirs(path)
    text = "".join(f"{key} = {value}\n" for key, value in values.items())
    open(os.path.join(path, "command.log"), "w").write("ngspice noise\n" + text)


def test_table_in_sample_order(tmp_path):
    run(tmp_path, "trim_held", "tt_sample_10", FIGURES | {"ft_held_cold_dbc": -55.0, "ft_held_hot_dbc": -52.5})
    run(tmp_path, "trim_held", "tt_sample_2", FIGURES | {"trim_i": 40, "ft_held_cold_dbc": -51.0,
                                                         "ft_held_hot_dbc": -58.0})
    text = trimrecord.table(trimrecord.runs(str(tmp_path)), "make trim-record")
    assert text.index("tt sample 2") < text.index("tt sample 10")
    assert "from 35 to 40 (TRI)" in text and "held one -51.0 dBc" in text and "-71.5" in text


def test_unfinished_search_fails(tmp_path):
    run(tmp_path, "trim", "tt", {key: value for key, value in FIGURES.items() if key != "ft_trimmed_dbc"})
    with pytest.raises(trimrecord.RecordError):
        trimrecord.runs(str(tmp_path))


def test_garbled_or_missing_fails(tmp_path):
    run(tmp_path, "trim", "tt", FIGURES | {"trim_gain": "nan-ish"})
    with pytest.raises(trimrecord.RecordError):
        trimrecord.runs(str(tmp_path))
    with pytest.raises(trimrecord.RecordError):
        trimrecord.runs(str(tmp_path / "none"))

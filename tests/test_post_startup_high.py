import pytest

from calquad import post
from test_post_startup import startup_file


@pytest.mark.parametrize("high", ["a", "b", "d"])
def test_highest_start_is_taken(tmp_path, high):
    tails = {case: 4.0e-3 for case in "abcd"}
    tails[high] = 5.0e-3
    startup_file(tmp_path, [tails[c] for c in "abcd"])
    values = post.startup(tmp_path)
    assert values["iref_ratio_max"] == pytest.approx(1.25)
    assert values["iref_ratio"] == pytest.approx(1.0)


def test_both_bounds_from_unequal_starts(tmp_path):
    startup_file(tmp_path, [3.8e-3, 4.0e-3, 4.0e-3, 4.4e-3])
    values = post.startup(tmp_path)
    assert values["iref_ratio"] == pytest.approx(3.8 / 4.0)
    assert values["iref_ratio_max"] == pytest.approx(4.4 / 4.0)

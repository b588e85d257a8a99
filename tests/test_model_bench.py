import pytest

from model_bench import agreement_seed
from spice import BenchError


def test_first_seed_in_the_window_wins_in_either_order():
    assert agreement_seed([(110, 2.36), (46, -2.6)]) == (110, 2.36)
    assert agreement_seed([(46, -2.6), (110, 2.36)]) == (46, -2.6)


def test_seeds_outside_the_window_are_passed_over_in_either_order():
    assert agreement_seed([(33, 1.97), (110, 2.36)]) == (110, 2.36)
    assert agreement_seed([(110, 2.36), (33, 1.97)]) == (110, 2.36)
    assert agreement_seed([(72, -3.4), (102, 0.2), (109, -2.2)]) == (109, -2.2)


def test_both_edges_lie_inside():
    assert agreement_seed([(1, 1.999), (2, 2.0)]) == (2, 2.0)
    assert agreement_seed([(1, 3.001), (2, -3.0)]) == (2, -3.0)


def test_no_seed_in_the_window_fails():
    with pytest.raises(BenchError):
        agreement_seed([(110, 1.5), (46, -3.5)])
    with pytest.raises(BenchError):
        agreement_seed([])


def test_garbled_levels_fail():
    with pytest.raises(BenchError):
        agreement_seed([(110, "2.4")])
    with pytest.raises(BenchError):
        agreement_seed([(110, float("nan")), (46, 2.5)])
    with pytest.raises(BenchError):
        agreement_seed([(110, None), (46, 2.5)])


def test_levels_are_read_only_up_to_the_chosen_seed():
    asked = []

    def levels():
        for seed, level in [(110, 2.3), (46, None)]:
            asked.append(seed)
            yield seed, level

    assert agreement_seed(levels()) == (110, 2.3)
    assert asked == [110]


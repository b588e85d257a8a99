from pathlib import Path

import pytest

from model_bench import agreement_seed, bench_deck
from spice import BenchError

ENV = {"netlist": "/netlist.spice", "folder": Path("/unused")}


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



def test_deck_stops_after_the_figures_asked_for():
    deck = bench_deck(ENV, "offset_preamp", "/header.spice", ["offset_mv"])
    control = deck[deck.index(".control"):]
    assert "\nop\n" in control and "dc Vdiff" not in control and "gain_error_pct" not in control
    assert control.endswith('echo "offset_mv = $&offset_mv"\nrusage time\n.endc\n.end\n')


def test_whole_deck_without_a_stop():
    deck = bench_deck(ENV, "offset_preamp", "/header.spice")
    assert "dc Vdiff -0.02 0.02 0.04" in deck and 'echo "gain_error_pct = ' in deck


def test_stop_at_a_figure_the_deck_does_not_print_fails():
    with pytest.raises(BenchError):
        bench_deck(ENV, "offset_preamp", "/header.spice", ["offset_uv"])

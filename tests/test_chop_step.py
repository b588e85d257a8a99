import pytest

from chop_step import band_end_codes
from spice import BenchError


def test_band_ends_are_the_extreme_codes_inside():
    frequencies = [9.0 + 0.5 * code for code in range(16)]
    assert band_end_codes(frequencies) == {"low": 4, "high": 8}


def test_band_ends_follow_frequency_not_code_order():
    frequencies = [12.5, 11.2, 14.0, 12.0] + [20.0] * 12
    assert band_end_codes(frequencies) == {"low": 1, "high": 0}


def test_no_code_in_the_band_fails():
    with pytest.raises(BenchError):
        band_end_codes([9.0 + 0.3 * code for code in range(6)] + [13.5 + 0.3 * code for code in range(10)])


def test_search_keeps_the_largest_code_still_above_vref():
    from chop_step import sar_code
    # the level falls 1 mV a code and crosses vref between codes 40 and 41
    assert sar_code(8.5e-3, 4.5e-3, 6, 32, 4) == 40


def test_search_of_a_level_that_never_crosses_ends_at_an_end():
    from chop_step import sar_code
    assert sar_code(5e-3, 6e-3, 5, 16, 4) == 31
    assert sar_code(-5e-3, -6e-3, 5, 16, 4) == 0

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

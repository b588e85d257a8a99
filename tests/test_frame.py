import numpy as np
import pytest

import frame
from spice import BenchError


def block(gain, zero_level, errors_pct, scale=0.3):
    rows = [[gain, 0.0, zero_level]]
    for fraction, error in zip([1, -1, 0.5, -0.5], errors_pct):
        detector = fraction * scale / gain
        rows.append([gain, detector, zero_level + gain * detector * (1 + error / 100)])
    return rows


def test_known_error_is_found():
    samples = np.array(block(8, 0.9, [0.5, 0.2, 0.1, 0.0]) + block(16, 0.91, [0.0, -1.2, 0.3, 0.1]))
    assert frame.frame_error_pct(samples) == pytest.approx(-1.2, abs=1e-6)


def test_worst_found_in_either_order():
    first = block(8, 0.9, [0.4, 0.0, 0.0, 0.0])
    second = block(32, 0.9, [0.0, 0.0, -0.9, 0.0])
    assert frame.frame_error_pct(np.array(first + second)) == pytest.approx(-0.9, abs=1e-6)
    assert frame.frame_error_pct(np.array(second + first)) == pytest.approx(-0.9, abs=1e-6)


def test_offset_of_zero_pixel_is_removed():
    samples = np.array(block(24, 0.95, [1.0, 1.0, 1.0, 1.0]))
    assert frame.frame_error_pct(samples) == pytest.approx(1.0, abs=1e-6)


def test_swapped_sign_is_a_large_error():
    rows = block(16, 0.9, [0.0, 0.0, 0.0, 0.0])
    rows[1][2] = 0.9 - (rows[1][2] - 0.9)
    assert abs(frame.frame_error_pct(np.array(rows))) == pytest.approx(200.0, abs=1e-6)


def test_missing_zero_pixel_fails():
    rows = block(16, 0.9, [0.0, 0.0, 0.0, 0.0])[1:]
    with pytest.raises(BenchError):
        frame.frame_error_pct(np.array(rows))


def test_missing_or_garbled_sample_file_fails(tmp_path):
    with pytest.raises(BenchError):
        frame.read_samples(tmp_path / "absent.txt")
    garbled = tmp_path / "frame_samples.txt"
    garbled.write_text("8 0 0.9\n8 x 0.93\n")
    with pytest.raises(BenchError):
        frame.read_samples(garbled)


def test_short_sample_file_fails(tmp_path):
    short = tmp_path / "frame_samples.txt"
    short.write_text("8 0 0.9\n8 0.0375 1.2\n")
    with pytest.raises(BenchError):
        frame.read_samples(short)

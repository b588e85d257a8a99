import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import distortion as bench
import distortion_tran
from spice import BenchError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import distortion as model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
BENCHES = Path(__file__).resolve().parent.parent / "benches"


def db(ratio):
    return 20 * np.log10(ratio)


# sin^3 = (3 sin - sin 3) / 4 and sin^2 = (1 - cos 2) / 2
def test_cubic_harmonics():
    levels = model.harmonics([0.0, 1.0, 0.0, -4.0], 0.1, 5)
    assert levels == pytest.approx([0.097, 0.0, 0.001, 0.0, 0.0], abs=1e-12)


def test_quadratic_harmonics():
    levels = model.harmonics([0.0, 1.0, 0.2], 0.1, 5)
    assert levels == pytest.approx([0.1, 0.001, 0.0, 0.0, 0.0], abs=1e-12)


def test_cubic_hd3_at_an_output_level():
    amplitude, hd_dbc, thd_dbc = model.distortion([0.9, 1.0, 0.0, -4.0], 0.097)
    assert amplitude == pytest.approx(0.1, rel=1e-9)
    assert hd_dbc[1] == pytest.approx(db(0.001 / 0.097), abs=0.01)
    assert thd_dbc == pytest.approx(db(0.001 / 0.097), abs=0.01)
    assert hd_dbc[0] < -200


def test_quadratic_hd2_at_an_output_level():
    amplitude, hd_dbc, thd_dbc = model.distortion([0.9, 1.0, 0.2], 0.1)
    assert amplitude == pytest.approx(0.1, rel=1e-9)
    assert hd_dbc[0] == pytest.approx(-40.0, abs=0.01)
    assert thd_dbc == pytest.approx(-40.0, abs=0.01)
    assert hd_dbc[1] < -200


def test_compression_and_expansion_differ_by_the_fundamental():
    # the same cubic term of either sign moves the fundamental the opposite way
    _, compressed, _ = model.distortion([0.0, 1.0, 0.0, -4.0], 0.097)
    _, expanded, _ = model.distortion([0.0, 1.0, 0.0, 4.0], 0.103)
    assert compressed[1] == pytest.approx(db(0.001 / 0.097), abs=0.01)
    assert expanded[1] == pytest.approx(db(0.001 / 0.103), abs=0.01)


def test_inverted_chain_is_refused():
    with pytest.raises(model.FitError):
        model.distortion([0.9, -8.0, 0.0, 20.0], 0.3)


def test_response_weighs_each_harmonic():
    flat = model.distortion([0.0, 1.0, 0.2, -4.0], 0.1)
    weighted = model.distortion([0.0, 1.0, 0.2, -4.0], 0.1, [1.0, 0.5, 0.25, 1.0, 1.0])
    assert weighted[1][0] == pytest.approx(flat[1][0] + db(0.5), abs=0.01)
    assert weighted[1][1] == pytest.approx(flat[1][1] + db(0.25), abs=0.01)


def test_fit_recovers_coefficients_and_ignores_sweep_direction():
    x = np.linspace(-0.04, 0.04, 41)
    y = 0.9 + 8 * x + 3 * x ** 2 - 20 * x ** 3
    forward, rms, worst = model.fit(x, y, 5)
    backward, _, _ = model.fit(x[::-1], y[::-1], 5)
    assert forward[:4] == pytest.approx([0.9, 8, 3, -20], abs=1e-6)
    values = np.polynomial.polynomial.polyval(x, backward)
    assert values == pytest.approx(np.polynomial.polynomial.polyval(x, forward), abs=1e-12)
    assert rms < 1e-12 and worst < 1e-12


def test_fit_refuses_too_few_points_and_not_a_number():
    with pytest.raises(model.FitError):
        model.fit(np.linspace(-1, 1, 11), np.zeros(11), 5)
    y = np.linspace(-1, 1, 41)
    y[7] = np.nan
    with pytest.raises(model.FitError):
        model.fit(np.linspace(-1, 1, 41), y, 5)


def test_bench_figures_of_a_known_cubic():
    difference, voltages = bench.read_transfer(CASES / "distortion_transfer_cubic.txt")
    response = bench.read_response(CASES / "distortion_response_low.txt", CASES / "distortion_response_flat.txt")
    values = bench.figures(difference, voltages, response)

    # 8 A - 15 A^3 = 0.3 for y = 8 x - 20 x^3, and HD3 = 5 A^3 / 0.3
    roots = np.roots([-15, 0, 8, -0.3])
    amplitude = min(root.real for root in roots if abs(root.imag) < 1e-12 and root.real > 0)
    assert values["input_mvpp"] == pytest.approx(2e3 * amplitude, rel=1e-6)
    assert values["hd3_dbc"] == pytest.approx(db(5 * amplitude ** 3 / 0.3), abs=0.01)
    assert values["thd_dbc"] == pytest.approx(values["hd3_dbc"], abs=0.01)
    assert values["gain"] == pytest.approx(8.0, rel=1e-6)
    assert values["fit_residual_mv"] < 1e-6


def test_bench_refuses_swapped_inputs():
    difference, voltages = bench.read_transfer(CASES / "distortion_transfer_inverted.txt")
    response = bench.read_response(CASES / "distortion_response_low.txt", CASES / "distortion_response_flat.txt")
    with pytest.raises(BenchError):
        bench.figures(difference, voltages, response)


@pytest.mark.parametrize("name", ["distortion_transfer_garbled.txt", "distortion_transfer_short.txt",
                                  "absent.txt"])
def test_broken_transfer_fails(name):
    with pytest.raises(BenchError):
        bench.read_transfer(CASES / name)


def test_broken_response_fails():
    with pytest.raises(BenchError):
        bench.read_response(CASES / "distortion_response_low.txt", CASES / "distortion_response_four.txt")
    with pytest.raises(BenchError):
        bench.read_response(CASES / "absent.txt", CASES / "distortion_response_flat.txt")


def test_bench_outside_signoff_fails(tmp_path):
    result = subprocess.run([sys.executable, str(BENCHES / "distortion.py")], env={"PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0
    assert "not run by signoff" in result.stderr


def test_transient_spectrum_of_a_known_waveform():
    rng = np.random.default_rng(1)
    time = np.sort(np.concatenate([[0.0, 1e-3], rng.uniform(0, 1e-3, 200000)]))
    phase = 2 * np.pi * 100e3 * time
    output = 0.9 + 0.3 * np.sin(phase) + 0.003 * np.sin(3 * phase) + 0.0003 * np.cos(2 * phase)
    plates = np.column_stack([np.zeros_like(time), -0.1 + 0.3 * np.sin(phase)])
    values = distortion_tran.figures(time, output, plates)
    assert values["tran_output_vpp"] == pytest.approx(0.6, rel=1e-4)
    assert values["tran_hd3_dbc"] == pytest.approx(-40.0, abs=0.01)
    assert values["tran_hd2_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert values["tran_thd_dbc"] == pytest.approx(10 * np.log10(1e-4 + 1e-6), abs=0.01)
    assert values["tran_c2_plate_low_v"] == pytest.approx(-0.4, abs=1e-3)

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import spice
from spice import BenchError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import calibration  # noqa: E402
from model.calibration import Fit, Spread  # noqa: E402


CASES = Path(__file__).resolve().parent / "cases"
BENCHES = Path(__file__).resolve().parent.parent / "benches"
LSB = 0.2


def ideal_fit(lsb=LSB, preamp_sigma=0.0, opamp_sigma=0.0, latch_sigma=0.0, latch_mean=0.0, steps=None):
    return Fit(preamp_gain=4.0, chain_gain32=32.0, chain_gain16=16.0,
               bit_steps_mv=tuple(steps or [lsb * 2 ** bit for bit in range(6)]),
               half_step_mv=-lsb / 2,
               preamp_offset_mv=Spread(0.0, preamp_sigma),
               opamp_offset_mv=Spread(0.0, opamp_sigma),
               latch_offset_mv=Spread(latch_mean, latch_sigma))


def final_code(fit, preamp_mv):
    """Search of a channel whose only offset is the preamp's."""
    return calibration.predicted_code(fit, preamp_mv - fit.half_step_mv)


def test_dac_shift_is_zero_at_mid_code_and_signed_away_from_it():
    fit = ideal_fit()
    assert calibration.dac_shift_mv(fit, 32) == pytest.approx(0.0)
    assert calibration.dac_shift_mv(fit, 37) == pytest.approx(5 * LSB)
    assert calibration.dac_shift_mv(fit, 0) == pytest.approx(-32 * LSB)
    assert calibration.dac_shift_mv(fit, 63) == pytest.approx(31 * LSB)


@pytest.mark.parametrize("preamp_mv, code", [(1.0, 37), (1.09, 37), (1.11, 38), (-1.0, 27), (0.0, 32)])
def test_search_lands_on_the_centred_code(preamp_mv, code):
    assert final_code(ideal_fit(), preamp_mv) == code


@pytest.mark.parametrize("preamp_mv, code", [(20.0, 63), (-20.0, 0)])
def test_search_saturates_at_both_ends(preamp_mv, code):
    assert final_code(ideal_fit(), preamp_mv) == code


def test_search_residual_stays_within_half_an_lsb():
    fit = ideal_fit()
    offsets = np.linspace(-6.0, 6.0, 241)
    codes = calibration.search(fit, offsets - fit.half_step_mv, np.zeros_like(offsets))
    residuals = offsets - calibration.dac_shift_mv(fit, codes)
    assert np.all(residuals > -LSB / 2 - 1e-12)
    assert np.all(residuals <= LSB / 2 + 1e-12)


def test_latch_threshold_is_referred_through_the_gain_at_32():
    # a 3.2 mV latch threshold is 0.1 mV at the input, which moves the code by one half step
    fit = ideal_fit(latch_mean=3.2)
    assert final_code(fit, 1.0) == 37
    assert final_code(fit, 0.95) == 36


def test_yield_is_whole_when_quantisation_alone_is_small():
    result = calibration.calibration_yield(ideal_fit(preamp_sigma=1.0), count=1000, seed=3)
    assert result.yield_pct == pytest.approx(100.0)
    assert result.residual_sigma_mv == pytest.approx(LSB / np.sqrt(12), rel=0.1)


def test_yield_of_a_coarse_dac_is_the_uniform_share():
    # residuals uniform over +/-0.8 mV put 0.6 / 0.8 of draws inside the limit
    result = calibration.calibration_yield(ideal_fit(lsb=1.6, preamp_sigma=10.0), count=1000, seed=3)
    assert result.yield_pct == pytest.approx(75.0, abs=4.0)


def test_a_bit_of_half_its_weight_costs_yield():
    steps = [LSB * 2 ** bit for bit in range(6)]
    steps[4] /= 2
    good = calibration.calibration_yield(ideal_fit(preamp_sigma=1.0), count=1000, seed=3)
    faulty = calibration.calibration_yield(ideal_fit(preamp_sigma=1.0, steps=steps), count=1000, seed=3)
    assert good.yield_pct > 99
    assert faulty.yield_pct < 90


@pytest.mark.parametrize("values, worst", [([0.1, -0.5], -0.5), ([-0.5, 0.1], -0.5),
                                           ([0.5, -0.1], 0.5), ([-0.1, 0.5], 0.5)])
def test_worst_keeps_the_sign_of_the_largest_magnitude(values, worst):
    assert calibration.worst(np.array(values)) == worst


def test_spread_refuses_too_few_or_bad_samples():
    with pytest.raises(ValueError):
        Spread.of([1.0])
    with pytest.raises(ValueError):
        Spread.of([1.0, float("nan"), 2.0])


def test_spread_of_known_samples():
    spread = Spread.of([1.0, 2.0, 3.0])
    assert spread.mean == pytest.approx(2.0)
    assert spread.sigma == pytest.approx(1.0)


def test_fit_refuses_a_wrong_bit_count():
    with pytest.raises(ValueError):
        ideal_fit(steps=[LSB] * 5)


def test_garbled_agreement_log_fails():
    text = (CASES / "agreement_garbled.log").read_text()
    with pytest.raises(BenchError):
        spice.figures(text, ["pretrim_tran_mv", "done_high", "trim_code"])


def test_header_without_a_mismatch_switch_fails(tmp_path):
    sys.path.insert(0, str(BENCHES))
    import importlib
    bench = importlib.import_module("model_bench")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option method=gear\n.temp 27\n")
    env = {"header": str(header), "folder": tmp_path}
    with pytest.raises(BenchError):
        bench.corner_header(env, 5)


def test_header_gets_the_seed_and_the_switch(tmp_path):
    import importlib
    bench = importlib.import_module("model_bench")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1 method=gear\n.temp 27\n")
    env = {"header": str(header), "folder": tmp_path}
    text = Path(bench.corner_header(env, 46)).read_text()
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".option seed=46 method=gear\n" in text


def test_model_bench_outside_signoff_fails(tmp_path):
    result = subprocess.run([sys.executable, str(BENCHES / "model_bench.py")], env={"PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0
    assert "not run by signoff" in result.stderr

import importlib.util
import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases" / "results"
spec = importlib.util.spec_from_file_location("results", Path(__file__).parent.parent / "doc" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)


@pytest.mark.parametrize("name", ["values.csv", "values_reversed.csv"])
def test_worst_sample_in_either_order(tmp_path, name):
    shutil.copy(CASES / name, tmp_path / "values.csv")
    values = results.read_values(tmp_path)
    assert values["offset"]["tt"] == pytest.approx(-0.30)
    assert values["spread"]["tt"] == pytest.approx(0.85)
    assert values["gain"]["ff_hot"] == pytest.approx(-0.7)
    assert values["gain"]["netlists"] == {"extracted"}


def test_corner_names():
    assert results.corner_of("ss_hot sample 12") == "ss_hot"
    assert results.corner_of("ff_cold, sigma of 30 samples") == "ff_cold"
    assert results.corner_of("tt") == "tt"


def test_missing_values_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        results.read_values(tmp_path)


def test_sources_name_the_model_the_logic_and_the_netlists():
    folder = CASES / "sources"
    configuration = (folder / "config.toml").relative_to(results.ROOT)
    sources = {cells[0]: cells[-1] for cells in results.rows(folder, configuration)}
    assert sources["calibration_yield"] == "model, fitted to block runs on the schematic, preamp extracted"
    assert sources["code_agreement"] == "model against a transistor calibration on the schematic, preamp extracted"
    assert sources["logic_bench"] == "RTL in Verilator and Icarus"
    assert sources["gain"] == "schematic, preamp extracted"


def test_bench_figures_read_each_corner():
    table = results.bench_figures(CASES / "bench", "model", ["yield_pct", "code_error"])
    assert table["tt"] == {"yield_pct": 99.5, "code_error": -1.0}
    assert table["ff_hot"] == {"yield_pct": 97.25, "code_error": 1.0}


def test_bench_figures_fail_on_a_missing_figure():
    with pytest.raises(ValueError):
        results.bench_figures(CASES / "bench_short", "model", ["yield_pct", "code_error"])


def test_bench_figures_fail_on_a_missing_corner(tmp_path):
    with pytest.raises(FileNotFoundError):
        results.bench_figures(tmp_path, "model", ["yield_pct"])


def test_bench_figures_find_runs_named_after_their_supply():
    table = results.bench_figures(CASES / "bench", "distortion", ["thd_dbc"])
    assert table["ss_cold"] == {"thd_dbc": -50.5}

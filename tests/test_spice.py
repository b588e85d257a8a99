import subprocess
import sys
from pathlib import Path

import pytest

import spice
from spice import BenchError

CASES = Path(__file__).resolve().parent / "cases"
BENCHES = Path(__file__).resolve().parent.parent / "benches"


def test_figures_reads_named_values():
    text = "noise stuff\nout_noise_uv = 187.5\nother = 2\n"
    assert spice.figures(text, ["out_noise_uv"]) == {"out_noise_uv": 187.5}


def test_figures_fails_on_a_missing_value():
    with pytest.raises(BenchError):
        spice.figures("ftrim_found = \n", ["ftrim_found"])


def test_read_table_alternating_columns():
    frequency, (first, second) = spice.read_table(CASES / "ac_two_vectors.txt", 2)
    assert list(frequency) == [1e3, 1e4, 1e5]
    assert list(first) == [16.0, 16.1, 15.0]
    assert list(second) == [1.0, 2.0, 3.0]


def test_read_table_fails_on_garbled_file():
    with pytest.raises(BenchError):
        spice.read_table(CASES / "ac_garbled.txt", 2)


def test_read_table_fails_on_missing_file(tmp_path):
    with pytest.raises(BenchError):
        spice.read_table(tmp_path / "absent.txt", 1)


def test_read_table_fails_on_wrong_column_count():
    with pytest.raises(BenchError):
        spice.read_table(CASES / "ac_two_vectors.txt", 1)


@pytest.mark.parametrize("script", ["ac.py", "noise.py"])
def test_command_bench_outside_signoff_fails(script, tmp_path):
    environment = {"PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(BENCHES / script)], env=environment,
                            capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0
    assert "not run by signoff" in result.stderr

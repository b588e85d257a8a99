import subprocess
import sys
from pathlib import Path

import pytest

import logic
from logic import BenchError

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "logic.py"


def read(name):
    return (CASES / name).read_text()


def test_count_reads_the_figure():
    assert logic.count(read("logic_bench_pass.log"), "failures") == 0
    assert logic.count(read("logic_bench_failing.log"), "failures") == 2


def test_count_fails_without_the_figure_line():
    with pytest.raises(BenchError):
        logic.count(read("logic_bench_truncated.log"), "failures")


def test_count_fails_on_a_garbled_number():
    with pytest.raises(BenchError):
        logic.count(read("logic_reset_garbled.log"), "unknown_outputs")


@pytest.mark.parametrize("text", ["failures = -1\n", "failures = 0.5\n", "failures = \n", "failures = nan\n"])
def test_count_takes_only_whole_numbers(text):
    with pytest.raises(BenchError):
        logic.count(text, "failures")


def test_count_fails_on_two_figure_lines():
    with pytest.raises(BenchError):
        logic.count(read("logic_reset_twice.log"), "unknown_outputs")


def test_cases_run():
    assert logic.cases_run(read("logic_bench_failing.log")) == 365


@pytest.mark.parametrize("text", ["failures = 0\n", "ran 0 cases\nfailures = 0\n"])
def test_bench_without_cases_fails(text):
    with pytest.raises(BenchError):
        logic.cases_run(text)


def test_outside_signoff_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], env={"PATH": str(tmp_path)},
                            capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0
    assert "not run by signoff" in result.stderr


def test_missing_simulators_fail(tmp_path):
    environment = {"PATH": str(tmp_path), "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                            capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0
    assert "not installed: verilator, iverilog, vvp" in result.stderr
    assert "failures =" not in result.stdout


def test_tool_exit_status_fails(tmp_path):
    with pytest.raises(BenchError):
        logic.run_tool([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path, "crash.log", 30)
    assert (tmp_path / "crash.log").is_file()


def test_tool_time_out_fails(tmp_path):
    with pytest.raises(BenchError):
        logic.run_tool([sys.executable, "-c", "import time; time.sleep(5)"], tmp_path, "slow.log", 0.5)

from pathlib import Path

import pytest

import noise_table
from spice import BenchError

CASES = Path(__file__).parent / "cases"


def summary(name):
    return (CASES / name).read_text()


def test_known_answer():
    total, devices = noise_table.read_summary(summary("noise_summary_small.txt"))
    assert total == pytest.approx(514.1984e-6)
    assert devices["xcore.xpre.xm1a"] == pytest.approx(300e-6)
    assert devices["xcore.xdrv.xrz"] == pytest.approx(400e-6)
    assert devices["rdet"] == pytest.approx(120e-6)
    assert len(devices) == 3


def test_preamp_and_chain_leave_out_the_bench():
    _, devices = noise_table.read_summary(summary("noise_summary_small.txt"))
    preamp, chain = noise_table.preamp_and_chain(devices)
    assert preamp == pytest.approx(300e-6)
    assert chain == pytest.approx(400e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_table_lists_the_largest_first_in_either_order(order):
    lines = summary("noise_summary_small.txt").splitlines()
    total, devices = noise_table.read_summary("\n".join(lines[::order]))
    text = noise_table.table(total, devices)
    device_rows = text.split("\n\n")[1].splitlines()[1:]
    assert [row.split()[0] for row in device_rows] == ["xcore.xdrv.xrz", "xcore.xpre.xm1a", "rdet"]
    block_rows = text.split("\n\n")[0].splitlines()[1:]
    assert block_rows[0].split()[0] == "driver"
    assert block_rows[-1].split() == ["total", "514.2"]


def test_garbled_line_fails():
    with pytest.raises(BenchError, match="unparsed"):
        noise_table.read_summary(summary("noise_summary_garbled.txt"))


def test_devices_that_miss_the_total_fail():
    with pytest.raises(BenchError, match="sum to"):
        noise_table.read_summary(summary("noise_summary_unbalanced.txt"))


def test_missing_total_fails():
    text = "\n".join(line for line in summary("noise_summary_small.txt").splitlines()
                     if not line.startswith("onoise_total ="))
    with pytest.raises(BenchError, match="no onoise_total"):
        noise_table.read_summary(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(BenchError, match="no noise summary"):
        noise_table.main([str(tmp_path / "absent.txt")])

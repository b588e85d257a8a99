from pathlib import Path

import pytest

import merge_fingers
from merge_fingers import Kit, MergeError

CASES = Path(__file__).parent / "cases" / "merge"


@pytest.fixture(scope="module")
def kit():
    return Kit(CASES / "models.spice")


def merged(name, kit):
    return merge_fingers.merge((CASES / name).read_text(), kit)


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            tokens = line.split()
            values = {key: float(value) for key, _, value in (token.partition("=") for token in tokens if "=" in token)}
            found[tokens[0]] = (tokens[1:5], values)
    return found


def test_two_fingers_in_both_orders_merge(kit):
    text, before, after = merged("two_fingers.spice", kit)
    assert (before, after) == (3, 2)
    nodes, values = devices(text)["X0"]
    assert nodes == ["out", "g", "tail", "vss"]
    assert values["w"] == pytest.approx(20)
    assert values["nf"] == 2
    assert values["l"] == pytest.approx(1.5)
    assert values["ad"] == pytest.approx(1.45 + 0.5)
    assert values["as"] == pytest.approx(2.9 + 1.45)
    assert values["pd"] == pytest.approx(10.29 + 3)
    assert values["ps"] == pytest.approx(20.58 + 10.29)
    assert "X1" not in devices(text)


def test_other_lines_are_kept_as_written(kit):
    source = (CASES / "two_fingers.spice").read_text().splitlines()
    text, _, _ = merged("two_fingers.spice", kit)
    lines = text.splitlines()
    for line in source:
        if not line.startswith(("X0", "X1")):
            assert line in lines
    merged_line = next(line for line in lines if line.startswith("X0"))
    assert lines.index(".subckt sink out g tail vss") < lines.index(merged_line) < lines.index("Cw0 out vss 2.1e-15")


def test_devices_that_differ_stay_apart(kit):
    text, before, after = merged("kept_apart.spice", kit)
    assert before == after == 12
    assert text.count("nf=") == 0


def test_resistors_are_never_merged(kit):
    text, _, _ = merged("kept_apart.spice", kit)
    assert sum("res_high_po" in line for line in text.splitlines()) == 2


def test_narrow_fingers_that_would_move_the_threshold_stay_apart(kit):
    text, _, _ = merged("dummies.spice", kit)
    assert "X3 vdd ib c0 vdd" in text
    assert sum(line.startswith("X") for line in text.splitlines()) == 2


def test_shorted_dummies_merge_at_any_width(kit):
    text, before, after = merged("dummies.spice", kit)
    assert (before, after) == (4, 2)
    nodes, values = devices(text)["X0"]
    assert nodes == ["vdd"] * 4
    assert values["nf"] == 3
    assert values["w"] == pytest.approx(1.5)
    assert values["ad"] + values["as"] == pytest.approx(3 * 0.145 + 30.624)


def test_threshold_factor_follows_the_kit_form(kit):
    finger = kit.factor("sky130_fd_pr__nfet_01v8", 10, 1.5, 1)
    assert finger == pytest.approx((0.008 * 8 / 1.5 + 0.992) * (0.035 * 7 / 10 + 0.965) * (0.001 * 56 / 15 + 0.999))
    assert kit.factor("sky130_fd_pr__nfet_20v0", 10, 2, 1) is None
    assert kit.factor("sky130_fd_pr__nfet_99v9", 10, 2, 1) is None


def test_garbled_line_fails(kit):
    with pytest.raises(MergeError, match="after the parameters"):
        merged("garbled.spice", kit)


@pytest.mark.parametrize("line", [
    "X9 out g tail sky130_fd_pr__nfet_01v8 w=10 l=1.5",
    "X9 out g tail vss sky130_fd_pr__nfet_01v8 w=ten l=1.5",
    "X9 out g tail vss sky130_fd_pr__nfet_01v8 w=10 w=10 l=1.5",
    "Cw9 out vss",
    "M9 out g tail vss nshort_model w=10u l=1.5u",
    "+ w=10",
])
def test_unreadable_lines_fail(kit, line):
    text = (CASES / "two_fingers.spice").read_text().replace(".ends sink", line + "\n.ends sink")
    with pytest.raises(MergeError):
        merge_fingers.merge(text, kit)


def test_truncated_netlist_fails(kit):
    text = (CASES / "two_fingers.spice").read_text().replace(".ends sink", "")
    with pytest.raises(MergeError, match="one flat subcircuit"):
        merge_fingers.merge(text, kit)


def test_missing_file_fails(tmp_path, capsys):
    target = tmp_path / "merged.spice"
    status = merge_fingers.main(["merge_fingers.py", str(tmp_path / "absent.spice"), str(target),
                                 "--models", str(CASES / "models.spice")])
    assert status == 1
    assert "no extracted netlist" in capsys.readouterr().err
    assert not target.exists()


def test_missing_kit_models_fail(tmp_path):
    status = merge_fingers.main(["merge_fingers.py", str(CASES / "two_fingers.spice"), str(tmp_path / "merged.spice"),
                                 "--models", str(tmp_path / "absent.spice")])
    assert status == 1


def test_command_writes_the_merged_netlist(tmp_path, capsys):
    target = tmp_path / "merged.spice"
    status = merge_fingers.main(["merge_fingers.py", str(CASES / "two_fingers.spice"), str(target),
                                 "--models", str(CASES / "models.spice")])
    assert status == 0
    assert "3 devices, 2 after merging" in capsys.readouterr().out
    assert "nf=2" in target.read_text()

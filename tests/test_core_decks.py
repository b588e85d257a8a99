import pytest

import core_decks
from spice import BenchError


def test_held_controls_select_one_tap():
    for gain, pin in [(8, "g2"), (16, "g4"), (24, "g6"), (32, "g8")]:
        levels = core_decks.held_controls(gain, ftrim=0)
        taps = [name for name in ("g2", "g4", "g6", "g8") if levels[name]]
        assert taps == [pin]


def test_held_controls_trim_and_filter_bits():
    levels = core_decks.held_controls(16, ftrim=0b10, trim=0b100001)
    assert (levels["t5"], levels["t4"], levels["t0"]) == (1, 0, 1)
    assert (levels["f1"], levels["f0"]) == (1, 0)
    levels = core_decks.held_controls(16, ftrim=0b01)
    assert (levels["f1"], levels["f0"]) == (0, 1)


def test_held_controls_release_the_short_and_idle_the_tuner():
    levels = core_decks.held_controls(32, ftrim=3)
    assert levels["cal"] == 0
    assert (levels["trst"], levels["tchg"], levels["tclk"], levels["oclk"]) == (1, 0, 0, 0)


def test_control_sources_follow_levels():
    text = core_decks.control_sources({"cal": 0, "g4": 1})
    assert "Vcal cal 0 {0}" in text
    assert "Vg4 g4 0 {vdd}" in text


def test_held_controls_keep_the_chopped_mode_off():
    levels = core_decks.held_controls(16, ftrim=2)
    assert (levels["cen"], levels["crun"], levels["bsrch"], levels["lpf"]) == (0, 0, 0, 0)
    assert [levels[f"c{bit}"] for bit in (3, 2, 1, 0)] == [1, 0, 0, 0]
    assert [levels[f"e{bit}"] for bit in (4, 3, 2, 1, 0)] == [1, 0, 0, 0, 0]


def test_tuner_instances_come_from_the_core_with_ground():
    text = core_decks.core_instances(("xtune", "xbtq"))
    lines = text.splitlines()
    assert lines[0].startswith("xtune vdd 0 vref rst rst_b ")
    assert lines[0].endswith(" pelreadout_rctune")
    assert lines[1] == "xbtq tune_q 0 0 vdd vdd tune_fast sky130_fd_sc_hd__buf_2"
    assert " vss " not in text


def test_core_instances_name_what_is_missing():
    with pytest.raises(BenchError, match="xnothing"):
        core_decks.core_instances(("xtune", "xnothing"))


def test_controller_bridges_only_the_named_outputs():
    text = core_decks.controller("gain", "gain", bridged=["trst", "f1"])
    bridge = next(line for line in text.splitlines() if line.startswith("abridge_out"))
    assert bridge == "abridge_out [d_f1 d_trst]"
    with pytest.raises(BenchError, match="nothing"):
        core_decks.controller("gain", "gain", bridged=["trst", "nothing"])

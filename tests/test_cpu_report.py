import cpu_report


def write_run(folder, bench, corner, text, stem="run"):
    path = folder / "spec" / bench / corner / f"{stem}.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.with_suffix(".sp").write_text("deck\n")
    path.write_text(text)


def cpu_line(seconds):
    return f"Note: Simulation executed from .control section\nTotal analysis time (seconds) = {seconds}\n"


def test_sums_each_bench_and_corner(tmp_path, capsys):
    write_run(tmp_path, "pretrim", "tt_sample_1", cpu_line("2.5"))
    write_run(tmp_path, "pretrim", "tt_sample_2", cpu_line("1.5e+00"))
    write_run(tmp_path, "pretrim", "ss_hot_sample_1", cpu_line("3.0"))
    write_run(tmp_path, "model", "tt", cpu_line("0.5"), "offset_driver_seed1")
    write_run(tmp_path, "model", "tt", cpu_line("100.0"), "agreement")
    (tmp_path / "spec" / "model" / "tt" / "command.log").write_text("yield_pct = 100\n")
    assert cpu_report.main(tmp_path) == 0
    output = capsys.readouterr().out
    assert "pretrim tt: 4.0 s of CPU in 2 ngspice runs\n" in output
    assert "pretrim ss_hot: 3.0 s of CPU in 1 ngspice runs\n" in output
    assert "model tt: 100.5 s of CPU in 2 ngspice runs\n" in output
    assert "whole run: 107.5 s of CPU in 5 ngspice runs, 1.8 minutes\n" in output
    assert "transient model tt: 100.0 s of CPU\n" in output


def test_last_cpu_line_of_a_log_counts(tmp_path, capsys):
    write_run(tmp_path, "distortion", "tt_vdd_1.62", cpu_line("1.0") + cpu_line("4.0"), "distortion")
    assert cpu_report.main(tmp_path) == 0
    assert "distortion tt_vdd_1.62: 4.0 s of CPU in 1 ngspice runs\n" in capsys.readouterr().out


def test_each_reset_starts_a_count_of_its_own(tmp_path, capsys):
    reset = "Reset re-loads circuit * run at tt, 1.8 V, 27 C\n"
    text = cpu_line("0") + reset + cpu_line("2.0") + cpu_line("3.0") + reset + cpu_line("1.5")
    write_run(tmp_path, "chop_preamp", "tt", text)
    assert cpu_report.main(tmp_path) == 0
    assert "chop_preamp tt: 4.5 s of CPU in 1 ngspice runs\n" in capsys.readouterr().out


def test_a_stretch_between_resets_without_its_count_fails(tmp_path, capsys):
    reset = "Reset re-loads circuit * run at tt, 1.8 V, 27 C\n"
    write_run(tmp_path, "latchlpf", "tt", cpu_line("2.0") + reset + "offset_mv = 1\n" + reset + cpu_line("1.0"))
    assert cpu_report.main(tmp_path) == 1
    assert "no CPU time in stretch 2 of 3" in capsys.readouterr().err


def test_flags_transients_over_budget_and_the_slowest(tmp_path, capsys):
    write_run(tmp_path, "channel", "tt", cpu_line("130.0"))
    write_run(tmp_path, "frame", "tt", cpu_line("119.5"))
    assert cpu_report.main(tmp_path) == 0
    output = capsys.readouterr().out
    assert "transient channel tt: 130.0 s of CPU, over the 120 s budget\n" in output
    assert "transient frame tt: 119.5 s of CPU\n" in output
    assert "slowest transient: channel tt, 130.0 s of CPU\n" in output


def test_slowest_transient_in_the_other_order(tmp_path, capsys):
    write_run(tmp_path, "channel", "tt", cpu_line("119.5"))
    write_run(tmp_path, "frame", "tt", cpu_line("130.0"))
    assert cpu_report.main(tmp_path) == 0
    assert "slowest transient: frame tt, 130.0 s of CPU\n" in capsys.readouterr().out


def test_fault_reruns_are_named_apart(tmp_path, capsys):
    write_run(tmp_path, "model", "tt", cpu_line("150.0"), "agreement")
    write_run(tmp_path / "faults" / "dac_weight" / "run", "model_yield", "tt", cpu_line("20.0"), "dac_step")
    assert cpu_report.main(tmp_path) == 0
    output = capsys.readouterr().out
    assert "model tt: 150.0 s of CPU in 1 ngspice runs\n" in output
    assert "model_yield tt under fault dac_weight: 20.0 s of CPU in 1 ngspice runs\n" in output
    assert "whole run: 170.0 s of CPU in 2 ngspice runs" in output


def test_no_logs_fail(tmp_path, capsys):
    (tmp_path / "spec" / "logic" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "logic" / "tt" / "command.log").write_text("failures = 0\n")
    assert cpu_report.main(tmp_path) == 1
    assert cpu_report.main(tmp_path / "absent") == 1


def test_log_without_cpu_time_fails(tmp_path, capsys):
    write_run(tmp_path, "pretrim", "tt", cpu_line("3.0"))
    write_run(tmp_path, "channel", "ss_hot", "doAnalyses: TRAN:  Timestep too small\n")
    assert cpu_report.main(tmp_path) == 1
    assert "channel ss_hot: no CPU time in" in capsys.readouterr().err


def test_garbled_cpu_time_fails(tmp_path, capsys):
    write_run(tmp_path, "pretrim", "tt", cpu_line("1.2.3"))
    write_run(tmp_path, "pretrim", "ff_hot", cpu_line("nan"))
    assert cpu_report.main(tmp_path) == 1
    error = capsys.readouterr().err
    assert "pretrim tt: garbled CPU time '1.2.3'" in error
    assert "pretrim ff_hot: garbled CPU time 'nan'" in error

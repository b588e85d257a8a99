import cpu_report


def write_log(folder, bench, corner, text):
    path = folder / "spec" / bench / corner / "run.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_reports_each_transient(tmp_path, capsys):
    write_log(tmp_path, "channel", "tt", "Total analysis time (seconds) = 41.250\n")
    write_log(tmp_path, "frame", "tt", "Total analysis time (seconds) = 1.905e+02\n")
    assert cpu_report.main(tmp_path) == 0
    output = capsys.readouterr().out
    assert "channel tt: 41.2 s of CPU" in output
    assert "frame tt: 190.5 s of CPU, over the 180 s budget" in output


def test_missing_logs_fail(tmp_path):
    assert cpu_report.main(tmp_path) == 1


def test_log_without_cpu_time_fails(tmp_path):
    write_log(tmp_path, "channel", "ss_hot", "doAnalyses: TRAN:  Timestep too small\n")
    assert cpu_report.main(tmp_path) == 1


def test_model_transient_and_fault_reruns_are_named(tmp_path, capsys):
    for folder in (tmp_path, tmp_path / "faults" / "dac_weight" / "run"):
        path = folder / "spec" / "model" / "tt" / "agreement.log"
        path.parent.mkdir(parents=True)
        path.write_text("Total analysis time (seconds) = 150.0\n")
    assert cpu_report.main(tmp_path) == 0
    output = capsys.readouterr().out
    assert "model tt: 150.0 s of CPU\n" in output
    assert "model tt under fault dac_weight: 150.0 s of CPU" in output

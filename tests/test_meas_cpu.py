# Simulation CPU time

import pytest

from conftest import copy_case, figures
from meas.cpu import cpu_seconds, main
from meas.data import MeasError


def test_last_total_counts(cases):
    assert cpu_seconds((cases / "run_elapsed.log").read_text()) == (754.125, "elapsed")
    assert cpu_seconds((cases / "run_cpu.log").read_text()) == (61.5, "CPU")


def test_older_format():
    assert cpu_seconds("Total CPU time: 12.250 seconds.\n") == (12.25, "CPU")


def test_log_without_time_fails(cases):
    with pytest.raises(MeasError, match="no total time"):
        cpu_seconds((cases / "run_plain.log").read_text())


def test_budget_lines(run_folder, capsys):
    copy_case("run_elapsed.log", run_folder, "run.log")
    main(["12"])
    out = capsys.readouterr().out
    assert figures(out) == {"cpu_s": 754.125, "cpu_budget_min": 12.0}
    assert "over budget" in out
    main(["13"])
    assert "within budget" in capsys.readouterr().out


def test_missing_log(run_folder):
    with pytest.raises(MeasError, match="missing"):
        main(["10"])


def test_cli_log_without_time(tmp_path, meas_tool):
    copy_case("run_plain.log", tmp_path, "run.log")
    result = meas_tool("cpu", "10", folder=tmp_path)
    assert result.returncode == 1 and "cpu_s" not in result.stdout


def test_ngspice_log(ngspice, meas_tool):
    folder = ngspice(
        "cpu\n"
        "V1 in 0 PULSE(0 1 0 1n 1n 5n 10n)\n"
        "R1 in out 1k\n"
        "C1 out 0 1p\n"
        ".control\n"
        "tran 0.1n 2u\n"
        "rusage all\n"
        ".endc\n"
        ".end\n"
    )
    result = meas_tool("cpu", "1", folder=folder)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert 0 < found["cpu_s"] < 60
    assert "within budget" in result.stdout

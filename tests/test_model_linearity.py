# Model linearity ramp

import subprocess
import sys

import numpy as np
import pytest

from meas.data import MeasError
from model import linearity
from tests.conftest import CASES, ROOT, figures

LINEAR = CASES / "model_params_linear.txt"
SCRIPT = ROOT / "model" / "linearity.py"


def run(tmp_path, *arguments):
    return subprocess.run([sys.executable, str(SCRIPT), "--work", str(tmp_path / "work"), *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


def corner_figures(output, corner):
    """Figures printed on a corner's result line."""
    for line in output.splitlines():
        if line.startswith(f"{corner}: ") and " = " in line:
            return figures(line.split(": ", 1)[1].replace(", ", "\n"))
    raise AssertionError(f"no result line for {corner}:\n{output}")


# DNL of codes with a known answer
def test_dnl_of_an_even_staircase():
    light = np.arange(4000) * 1e-6
    codes = np.arange(4000) // 8 + 100
    largest, per_code, crossed = linearity.dnl(light, codes)
    assert per_code == pytest.approx(8.0)
    assert largest == pytest.approx(0.0, abs=1e-9)
    assert crossed == 498


def test_dnl_of_a_missing_code():
    light = np.arange(800) * 1.0
    codes = np.arange(800) // 8
    codes[codes >= 50] += 1
    largest, _, _ = linearity.dnl(light, codes)
    assert largest == pytest.approx(1.0)


def test_dnl_of_falling_codes_fails():
    codes = np.array([1, 2, 3, 5, 4, 6, 7, 8])
    with pytest.raises(MeasError, match="codes fall"):
        linearity.dnl(np.arange(codes.size, dtype=float), codes)


# Known answer on the model: linear pixel and follower, ideal gains
def test_linear_parameters_give_a_straight_ramp(tmp_path):
    result = run(tmp_path, "--frames", "1", "--top-swing", "0.03125", f"linear={LINEAR}")
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    found = corner_figures(result.stdout, "linear")
    assert found["reads"] == 2048
    assert found["steps_per_code"] == pytest.approx(8.0, rel=0.01)
    assert found["inl_pct"] < 0.001
    assert found["dnl_lsb"] <= 1.5 / found["steps_per_code"]
    assert found["code_error_lsb"] <= 1.0


# Parameter files that cannot be used
@pytest.mark.parametrize("change, message", [
    (("sha_gain = 2", "sha_gain = two"), "not a number"),
    (("reft = 1.8", ""), "missing parameters: reft"),
])
def test_garbled_parameter_file_fails(tmp_path, change, message):
    path = tmp_path / "params.txt"
    path.write_text(LINEAR.read_text().replace(*change))
    result = run(tmp_path, f"tt={path}")
    assert result.returncode == 1
    assert message in result.stderr
    assert "nothing was run" in result.stderr


def test_missing_parameter_file_fails(tmp_path):
    result = run(tmp_path, f"tt={tmp_path / 'none.txt'}")
    assert result.returncode == 1
    assert "parameter file is missing" in result.stderr


def test_page_refuses_parameters_not_fitted(tmp_path):
    page = tmp_path / "linearity.rst"
    result = run(tmp_path, "--doc", str(page), f"tt={LINEAR}")
    assert result.returncode == 1
    assert "no parameters fitted by model.bench at tt" in result.stderr
    assert not page.exists()


def test_page_records_a_failed_corner(tmp_path):
    page = tmp_path / "linearity.rst"
    result = run(tmp_path, "--doc", str(page), f"ss_hot={tmp_path / 'none.txt'}")
    assert result.returncode == 1
    text = page.read_text()
    assert "The run failed: " in text and "parameter file is missing." in text
    assert ["ss_hot", "failed"] in [line.split() for line in text.splitlines()]


def test_page_gives_each_figure_its_run():
    entry = {"corner": "tt", "parameters": "params.txt", "header": ["model parameters fitted by model.bench at tt"],
             "command": "python3 model/linearity.py tt=params.txt", "date": "2026-12-22", "commit": "abc1234",
             "seconds": 75.0, "inl_pct": 0.18, "dnl_lsb": 0.12, "code_error_lsb": 14.5, "steps_per_code": 16.0}
    text = linearity.render([entry], invocation="python3 model/linearity.py --doc page.rst tt=params.txt")
    assert ["tt", "0.1800", "0.120", "14.50", "16.0", "ran"] in [line.split() for line in text.splitlines()]
    assert "``python3 model/linearity.py tt=params.txt`` (75 s wall; commit abc1234, 2026-12-22)" in text
    assert "parameters that the model bench fitted" in text


def test_page_needs_a_fine_ramp(tmp_path):
    result = run(tmp_path, "--frames", "1", "--doc", str(tmp_path / "page.rst"), f"tt={LINEAR}")
    assert result.returncode == 2
    assert "--frames 8 or more" in result.stderr

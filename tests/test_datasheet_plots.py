# Datasheet plots

import math
import subprocess
import sys

import numpy as np
import pytest

from tests.conftest import ROOT

SCRIPT = ROOT / "tools" / "datasheet_plots.py"
BOLTZMANN = 1.380649e-23
PLOTS = ["datasheet_codes.png", "datasheet_inl.png", "datasheet_settle.png", "datasheet_noise.png"]


def model_run(folder):
    folder.mkdir(parents=True)
    swing = np.append(np.linspace(0.0, 0.48, 19), 0.0)
    transistors = 2.0 * (2.0 * swing) - 1.0 + 0.004 * np.sin(math.pi * swing / 0.48)
    model = transistors + 0.0005
    lines = ["read transistor_v model_v error_mv swing_v"]
    for index, (a, b, c) in enumerate(zip(transistors, model, swing)):
        lines.append(f"{index} {a:.6f} {b:.6f} {(b - a) * 1e3:.4f} {c:.6f}")
    (folder / "agreement.csv").write_text("\n".join(lines) + "\n")
    return folder


def step(path, start, final, tau):
    time = np.linspace(0.0, 1.2e-6, 2401)
    volts = np.where(time < start, 0.0, final * (1.0 - np.exp(-(time - start) / tau)))
    path.write_text("".join(f"{t:.6e} {v:.6e}\n" for t, v in zip(time, volts)))


def settle_run(folder):
    folder.mkdir(parents=True)
    step(folder / "settle_pga.txt", 100e-9, 1.0, 10e-9)
    step(folder / "settle_sha.txt", 100e-9, 1.0, 5e-9)
    (folder / "windows.csv").write_text(
        "name file start stop tolerance expected initial\n"
        "pga settle_pga.txt 1e-07 1.1e-06 0.5e-3 1.0 1e-07\n"
        "sha settle_sha.txt 1e-07 1.1e-06 1e-3 1.0 1e-07\n")
    return folder


def noise_run(folder):
    folder.mkdir(parents=True)
    (folder / "noise.csv").write_text(
        "name,kind,value,gain\n"
        "pixel_reset,ktc,4.8e-12,1\n"
        "column_sample,ktc,4e-12,0.85\n"
        "pga_amplify,vrms,0.0005,3.4\n")
    (folder / "run.log").write_text("Doing analysis at TEMP = 70.000000 and TNOM = 27.000000\n")
    kelvin = 70 + 273.15
    total = math.sqrt(BOLTZMANN * kelvin / 4.8e-12 + BOLTZMANN * kelvin / 4e-12 / 0.85**2 + (0.0005 / 3.4) ** 2)
    (folder / "post.log").write_text(f"read_noise_uv = {total * 1e6:.6g}\n")
    return folder


def draw(*args):
    print("running tools/datasheet_plots.py", *args)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


@pytest.fixture
def runs(tmp_path):
    return (model_run(tmp_path / "model" / "tt"), settle_run(tmp_path / "settle" / "tt"),
            noise_run(tmp_path / "noise" / "tt"))


def test_every_plot_is_written(tmp_path, runs):
    model, settle, noise = runs
    result = draw("--model", model, "--settle", settle, "--noise", noise, "--out", tmp_path / "doc")
    assert result.returncode == 0, result.stderr
    for name in PLOTS:
        data = (tmp_path / "doc" / name).read_bytes()
        assert data.startswith(b"\x89PNG"), name

    # PGA: 10 ns ln(1 V / 0.5 mV), SHA: 5 ns ln(1 V / 1 mV)
    assert f"pga: settles to 0.5 mV in {10 * math.log(2000):.1f} ns" in result.stdout
    assert f"sha: settles to 1 mV in {5 * math.log(1000):.1f} ns" in result.stdout
    assert "agrees with read_noise_uv" in result.stdout


@pytest.mark.parametrize("bench, name", [("model", "agreement.csv"), ("settle", "windows.csv"),
                                         ("settle", "settle_sha.txt"), ("noise", "run.log")])
def test_missing_input_fails(tmp_path, runs, bench, name):
    folder = {"model": runs[0], "settle": runs[1], "noise": runs[2]}[bench]
    (folder / name).unlink()
    result = draw(f"--{bench}", folder, "--out", tmp_path / "doc")
    assert result.returncode == 1
    assert name in result.stderr


def test_garbled_agreement_fails(tmp_path, runs):
    path = runs[0] / "agreement.csv"
    lines = path.read_text().splitlines()
    read, transistor, model, error, swing = lines[5].split()
    lines[5] = " ".join([read, model, transistor, error, swing])
    path.write_text("\n".join(lines) + "\n")
    result = draw("--model", runs[0], "--out", tmp_path / "doc")
    assert result.returncode == 1
    assert "error_mv differs" in result.stderr


def test_noise_against_its_post_fails(tmp_path, runs):
    (runs[2] / "post.log").write_text("read_noise_uv = 300\n")
    result = draw("--noise", runs[2], "--out", tmp_path / "doc")
    assert result.returncode == 1
    assert "read_noise_uv = 300" in result.stderr


def test_missing_folder_fails(tmp_path):
    result = draw("--noise", tmp_path / "none", "--out", tmp_path / "doc")
    assert result.returncode == 1
    assert "does not exist" in result.stderr

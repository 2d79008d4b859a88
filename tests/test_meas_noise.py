# Read noise

import math

import numpy as np
import pytest

from conftest import copy_case, figures
from meas.data import MeasError, read_wave
from meas.noise import integrated_rms, ktc_rms, main, total_rms

K = 1.380649e-23


def test_ktc_at_room_temperature():
    # 1 pF at 300 K is the textbook 64 uV
    assert ktc_rms(1e-12, 300 - 273.15) * 1e6 == pytest.approx(64.36, abs=0.01)
    assert ktc_rms(4e-12, 70) == pytest.approx(math.sqrt(K * 343.15 / 4e-12))


def test_ktc_rejects_bad_input():
    with pytest.raises(MeasError):
        ktc_rms(0.0, 27)
    with pytest.raises(MeasError):
        ktc_rms(1e-12, -300)


def test_terms_add_in_power():
    # 300 uV through gain 3 and 40 uV through gain 0.5 give 100 and 80 uV
    assert total_rms([(300e-6, 3.0), (40e-6, 0.5)]) * 1e6 == pytest.approx(math.hypot(100, 80))
    assert total_rms([(300e-6, -3.0)]) * 1e6 == pytest.approx(100)
    with pytest.raises(MeasError):
        total_rms([(300e-6, 0.0)])
    with pytest.raises(MeasError):
        total_rms([])


def test_flat_density_integrates():
    f = np.linspace(0, 1e6, 11)
    assert integrated_rms(f, np.full(f.size, 1e-8)) == pytest.approx(1e-5)


def test_cli_table(run_folder, capsys, monkeypatch):
    copy_case("noise.csv", run_folder)
    monkeypatch.setenv("SIGNOFF_TEMP", "70")
    main([])
    found = figures(capsys.readouterr().out)
    kelvin = 343.15
    terms = {
        "pixel_reset": math.sqrt(K * kelvin / 4.8e-12) / 1.0,
        "column_sample": math.sqrt(K * kelvin / 4e-12) / 0.85,
        "pga_amplify": 500e-6 / 3.4,
        "sha": 170e-6 / 3.4,
    }
    for name, value in terms.items():
        assert found[f"noise_{name}_uv"] == pytest.approx(value * 1e6, rel=1e-5)
    total = math.sqrt(sum(value**2 for value in terms.values()))
    assert found["read_noise_uv"] == pytest.approx(total * 1e6, rel=1e-5)


def test_cli_ktc_needs_temperature(run_folder):
    copy_case("noise.csv", run_folder)
    with pytest.raises(MeasError, match="temperature"):
        main([])


def test_cli_unknown_kind(run_folder):
    (run_folder / "noise.csv").write_text("name,kind,value,gain\npga,onoise,1e-4,3\n")
    with pytest.raises(MeasError, match="neither"):
        main(["--temp", "70"])


def test_cli_empty_file(tmp_path, meas_tool):
    (tmp_path / "noise.csv").write_text("")
    result = meas_tool("noise", "--temp", "70", folder=tmp_path)
    assert result.returncode == 1 and "empty" in result.stderr
    assert "read_noise_uv" not in result.stdout


def test_ngspice_rc_noise(ngspice, tmp_path, monkeypatch, capsys):
    # The resistor's noise on 1 pF integrates to kT/C
    folder = ngspice(
        "ktc\n"
        "V1 in 0 dc 0 ac 1\n"
        "R1 in out 1k\n"
        "C1 out 0 1p\n"
        ".control\n"
        "noise v(out) V1 dec 50 1 1e13\n"
        "echo \"name,kind,value,gain\" > noise.csv\n"
        "echo \"rc,vrms,$&onoise_total,1\" >> noise.csv\n"
        "setplot noise1\n"
        "wrdata density.txt onoise_spectrum\n"
        ".endc\n"
        ".end\n"
    )
    expected = ktc_rms(1e-12, 27.0)
    f, (density,) = read_wave(folder / "density.txt", count=1)
    assert integrated_rms(f, density) == pytest.approx(expected, rel=0.01)

    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    main(["--temp", "27", "--density", "spectrum=density.txt:0.5"])
    found = figures(capsys.readouterr().out)
    assert found["noise_rc_uv"] == pytest.approx(expected * 1e6, rel=0.01)
    assert found["noise_spectrum_uv"] == pytest.approx(2 * expected * 1e6, rel=0.01)
    assert found["read_noise_uv"] == pytest.approx(math.sqrt(5) * expected * 1e6, rel=0.01)

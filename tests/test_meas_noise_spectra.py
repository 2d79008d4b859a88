# Noise spectra: sweep integration, correlated double sampling, band edges

import math

import numpy as np
import pytest

from conftest import figures
from meas.data import MeasError
from meas.noise import edge_shares, main, spectrum_power, terms_from_table


def decades(low, high, per_decade=10):
    count = int(round(math.log10(high / low) * per_decade)) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def write_spectrum(path, frequency, density):
    with open(path, "w") as handle:
        handle.write(" frequency        onoise_spectrum \n")
        for f, d in zip(frequency, density):
            handle.write(f" {f:.10e}  {d:.10e} \n")


def test_flicker_integrates_exactly():
    # K/f over six decades is K ln(1e6), on any sweep
    f = decades(1, 1e6, 5)
    power = spectrum_power(f, np.sqrt(1e-12 / f))
    assert np.sum(power) == pytest.approx(1e-12 * math.log(1e6), rel=1e-9)


def test_white_noise_through_double_sampling():
    # S0 (4 sin^2(pi f T)) from 0 to F is S0 (2 F - sin(2 pi F T) / (pi T)), even on a coarse sweep
    gap, top, level = 3.5e-6, 1e8, 1e-16
    f = np.concatenate(([1e-3], decades(1, top, 10)))
    found = np.sum(spectrum_power(f, np.full(f.size, math.sqrt(level)), gap=gap))
    ripple = (math.sin(2 * math.pi * top * gap) - math.sin(2 * math.pi * 1e-3 * gap)) / (math.pi * gap)
    expected = level * (2 * (top - 1e-3) - ripple)
    assert found == pytest.approx(expected, rel=1e-6)


def test_double_sampling_removes_flicker():
    # 1/f noise up to 10 kHz nearly cancels over 3.5 us (2 K pi^2 gap^2 f^2 against K ln f),
    # white noise far above 1/gap is counted twice
    f = decades(1, 1e4, 20)
    flicker = np.sqrt(1e-10 / f)
    plain = np.sum(spectrum_power(f, flicker))
    cancelled = np.sum(spectrum_power(f, flicker, gap=3.5e-6))
    assert plain == pytest.approx(1e-10 * math.log(1e4), rel=1e-6)
    assert cancelled == pytest.approx(2e-10 * math.pi**2 * 3.5e-6**2 * 1e8, rel=0.02)
    wide = decades(1, 1e9, 20)
    white = np.full(wide.size, 1e-8)
    doubled = 2 * np.sum(spectrum_power(wide, white))
    assert np.sum(spectrum_power(wide, white, gap=3.5e-6)) == pytest.approx(doubled, rel=1e-3)


def test_edge_shares_of_a_flat_spectrum():
    f = decades(1, 1e4, 10)
    low, high = edge_shares(f, spectrum_power(f, np.ones(f.size)))
    assert low == pytest.approx(9 / 9999, rel=1e-9)
    assert high == pytest.approx(9000 / 9999, rel=1e-9)
    with pytest.raises(MeasError, match="two decades"):
        edge_shares(f[:15], spectrum_power(f[:15], np.ones(15)))


def test_bad_spectra_fail():
    f = decades(1, 1e4)
    with pytest.raises(MeasError, match="rise"):
        spectrum_power(f[::-1], np.ones(f.size))
    with pytest.raises(MeasError, match="negative"):
        spectrum_power(f, -np.ones(f.size))
    with pytest.raises(MeasError, match="gap"):
        spectrum_power(f, np.ones(f.size), gap=0.0)


def test_table_value_must_match_its_spectrum():
    f = decades(1, 1e6)
    density = np.full(f.size, 1e-8)
    rms = math.sqrt(1e-16 * (1e6 - 1))
    terms = terms_from_table(["a"], ["vrms"], [rms], [2.0], None, [(f, density)])
    assert terms[0][1] == pytest.approx(rms / 2)
    with pytest.raises(MeasError, match="integrates"):
        terms_from_table(["a"], ["vrms"], [1.1 * rms], [2.0], None, [(f, density)])
    with pytest.raises(MeasError, match="needs a spectrum"):
        terms_from_table(["a"], ["cds"], [3.5e-6], [2.0], None, [None])


def test_cli_with_spectra(run_folder, capsys):
    f = decades(1, 1e10, 10)
    white = np.full(f.size, 1e-8)
    write_spectrum(run_folder / "white.txt", f, white)
    rms = math.sqrt(1e-16 * (1e10 - 1))
    (run_folder / "noise.csv").write_text(
        "name,kind,value,gain,spectrum\n"
        "pixel,ktc,4e-12,1,-\n"
        f"pga,vrms,{rms!r},4,white.txt\n"
        "column,cds,3.5e-6,0.5,white.txt\n"
    )
    main(["--temp", "27"])
    found = figures(capsys.readouterr().out)
    assert found["noise_pga_uv"] == pytest.approx(rms / 4 * 1e6, rel=1e-5)
    # White noise through double sampling is twice its power
    assert found["noise_column_uv"] == pytest.approx(math.sqrt(2) * rms / 0.5 * 1e6, rel=1e-3)
    ktc = math.sqrt(1.380649e-23 * 300.15 / 4e-12)
    total = math.sqrt(ktc**2 + (rms / 4) ** 2 + 2 * (rms / 0.5) ** 2)
    assert found["read_noise_uv"] == pytest.approx(total * 1e6, rel=1e-3)
    assert found["noise_top_decade_pct"] == pytest.approx(90.0, rel=1e-3)
    assert found["noise_bottom_decade_pct"] < 1e-6


def test_cli_missing_spectrum(run_folder):
    (run_folder / "noise.csv").write_text("name,kind,value,gain,spectrum\npga,vrms,1e-4,4,gone.txt\n")
    with pytest.raises(MeasError, match="missing"):
        main(["--temp", "27"])

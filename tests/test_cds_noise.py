import math

import numpy as np
import pytest

from klondike import cds_noise
from klondike.cds_noise import NoiseInputError

T_CDS = 2.1e-6
EULER_GAMMA = 0.5772156649015329


def log_grid(start, stop, per_decade=20):
    count = int(round(per_decade * math.log10(stop / start))) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


# White noise through one pole

@pytest.mark.parametrize("corner", [1e5, 3e5, 1e7])
def test_white_noise_through_one_pole(corner):
    density = 4e-16
    freq = log_grid(1.0, 1e11)
    psd = density / (1 + (freq / corner) ** 2)
    expected = density * math.pi * corner * (1 - math.exp(-2 * math.pi * corner * T_CDS))
    assert cds_noise.cds_variance(freq, psd, T_CDS) == pytest.approx(expected, rel=0.01)


def test_white_noise_sign_of_the_difference_matters():
    # 1 + cos would give 1.7 times this at a 100 kHz pole
    density, corner = 1e-15, 1e5
    freq = log_grid(1.0, 1e11)
    psd = density / (1 + (freq / corner) ** 2)
    summed = density * math.pi * corner * (1 + math.exp(-2 * math.pi * corner * T_CDS))
    assert cds_noise.cds_variance(freq, psd, T_CDS) < 0.7 * summed


# Flicker noise up to a hard band edge

@pytest.mark.parametrize("band_edge", [1e8, 1e9])
def test_flicker_noise_to_a_band_edge(band_edge):
    coefficient = 2e-12
    freq = log_grid(1.0, band_edge)
    psd = coefficient / freq
    x = 2 * math.pi * band_edge * T_CDS
    expected = 2 * coefficient * (EULER_GAMMA + math.log(x))  # Ci(x) is below 1/x here
    assert cds_noise.cds_variance(freq, psd, T_CDS) == pytest.approx(expected, rel=0.01)


def test_flicker_noise_follows_the_sampling_interval():
    coefficient, band_edge = 2e-12, 1e8
    freq = log_grid(1.0, band_edge)
    psd = coefficient / freq
    short = cds_noise.cds_variance(freq, psd, T_CDS)
    long = cds_noise.cds_variance(freq, psd, 2 * T_CDS)
    assert long - short == pytest.approx(2 * coefficient * math.log(2), rel=0.02)


def test_low_frequencies_are_rejected():
    # A density far below 1/T is cancelled by the difference
    freq = log_grid(1.0, 1e3)
    psd = np.full(freq.shape, 1e-10)
    variance = cds_noise.cds_variance(freq, psd, T_CDS)
    expected = 1e-10 * (2 * math.pi * T_CDS) ** 2 * (1e3**3 - 1.0) / 3
    assert variance == pytest.approx(expected, rel=0.01)


# Hold capacitors and the chain gain

def test_hold_kt_over_c():
    variance = cds_noise.hold_variance(1.2e-12, 27.0)
    assert math.sqrt(variance) == pytest.approx(83.1e-6, rel=0.01)


def test_electrons_divide_by_the_gain():
    assert cds_noise.electrons_rms(1e-8, 1e-3) == pytest.approx(0.1)
    with pytest.raises(NoiseInputError):
        cds_noise.electrons_rms(1e-8, 0.0)


# Broken inputs

@pytest.mark.parametrize("freq, psd", [
    ([1.0, 2.0, 3.0], [1e-15, float("nan"), 1e-15]),
    ([1.0, 3.0, 2.0], [1e-15, 1e-15, 1e-15]),
    ([0.0, 1.0, 2.0], [1e-15, 1e-15, 1e-15]),
    ([1.0, 2.0, 3.0], [1e-15, -1e-15, 1e-15]),
    ([1.0], [1e-15]),
    ([1.0, 2.0], [1e-15]),
])
def test_bad_spectra_fail(freq, psd):
    with pytest.raises(NoiseInputError):
        cds_noise.cds_variance(freq, psd, T_CDS)


def test_bad_interval_fails():
    with pytest.raises(NoiseInputError):
        cds_noise.cds_variance([1.0, 2.0], [1e-15, 1e-15], 0.0)


def write_run(folder, spectrum, log):
    (folder / cds_noise.SPECTRUM_FILE).write_text(spectrum)
    (folder / cds_noise.LOG_FILE).write_text(log)


GOOD_LOG = "t_cds_s = 2.1e-06\nhold_cap_f = 1.2e-12\nchain_gain_v_per_e = 1.0e-03\n"


def good_spectrum():
    freq = log_grid(1.0, 1e11)
    density = np.sqrt(4e-16 / (1 + (freq / 1e5) ** 2))
    rows = "\n".join(f"{f:.9e} {d:.9e} {d / 2:.9e}" for f, d in zip(freq, density))
    return "frequency onoise_spectrum onoise_m.xdut.m1\n" + rows + "\n"


def test_whole_run_prints_electrons(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, good_spectrum(), GOOD_LOG)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert cds_noise.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    chain = 4e-16 * math.pi * 1e5 * (1 - math.exp(-2 * math.pi * 1e5 * T_CDS))
    hold = cds_noise.hold_variance(1.2e-12, 27.0)
    assert float(printed["noise_e"]) == pytest.approx(math.sqrt(chain + hold) / 1e-3, rel=0.01)
    assert float(printed["contributor_m_xdut_m1_e"]) == pytest.approx(math.sqrt(chain / 4) / 1e-3, rel=0.01)


@pytest.mark.parametrize("spectrum, log", [
    (None, GOOD_LOG),
    ("frequency onoise_spectrum\n1 1e-9\n2 x\n3 1e-9\n", GOOD_LOG),
    ("frequency onoise_spectrum\n1 1e-9 5\n2 1e-9\n3 1e-9\n", GOOD_LOG),
    ("frequency onoise_m1\n1 1e-9\n2 1e-9\n3 1e-9\n", GOOD_LOG),
    ("", GOOD_LOG),
    ("good", "t_cds_s = 2.1e-06\nhold_cap_f = 1.2e-12\n"),
    ("good", "t_cds_s = 2.1e-06\nhold_cap_f = nan\nchain_gain_v_per_e = 1e-3\n"),
])
def test_broken_runs_fail(tmp_path, monkeypatch, spectrum, log):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    if spectrum is not None:
        write_run(tmp_path, good_spectrum() if spectrum == "good" else spectrum, log)
    else:
        (tmp_path / cds_noise.LOG_FILE).write_text(log)
    assert cds_noise.main([str(tmp_path)]) == 1


def test_missing_temperature_fails(tmp_path, monkeypatch):
    write_run(tmp_path, good_spectrum(), GOOD_LOG)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert cds_noise.main([str(tmp_path)]) == 1

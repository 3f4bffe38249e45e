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


# Leakage shot noise

def test_leakage_shot_noise_is_i_t_over_q():
    # 0.1 pA over 2.1 us is 1.311 electrons of variance
    variance = cds_noise.leakage_variance(1e-13, T_CDS, 1e-3)
    assert variance / 1e-3**2 == pytest.approx(1e-13 * T_CDS / 1.602176634e-19, rel=1e-6)
    assert variance / 1e-3**2 == pytest.approx(1.311, rel=0.001)
    assert cds_noise.leakage_variance(2e-13, T_CDS, 1e-3) == pytest.approx(2 * variance)


@pytest.mark.parametrize("current", [-1e-13, float("nan"), float("inf")])
def test_bad_leakage_fails(current):
    with pytest.raises(NoiseInputError):
        cds_noise.leakage_variance(current, T_CDS, 1e-3)


# Raw files and contributors

def raw_bytes(vectors, points=None, count=None, flags="real"):
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names) if count is None else count}",
             f"No. Points: {table.shape[0] if points is None else points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    return ("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes()


def device_vectors(freq):
    # follower 3, pair 4 (its id source 4 as well), a renumbered core device 1, a bench resistor 2 (V/rtHz)
    ones = np.ones_like(freq)
    return {
        "frequency": freq,
        "onoise_spectrum": np.sqrt(9 + 16 + 1 + 4) * ones,
        "onoise.m.xcore.xpix0.xmsf.msky130_fd_pr__pfet_01v8": 3 * ones,
        "onoise.m.xcore.xamp.xota.xminp.msky130_fd_pr__pfet_01v8_lvt": 4 * ones,
        "onoise.m.xcore.xamp.xota.xminp.msky130_fd_pr__pfet_01v8_lvt.id": 4 * ones,
        "onoise.m.xcore.x17.msky130_fd_pr__nfet_01v8": ones,
        "onoise_rrs0": 2 * ones,
        "onoise_rrs0_thermal": 2 * ones,
    }


def test_raw_file_reads_back(tmp_path):
    freq = np.array([1.0, 10.0, 100.0])
    path = tmp_path / "noise.raw"
    path.write_bytes(raw_bytes({"frequency": freq, "onoise_spectrum": [1.0, 2.0, 3.0]}))
    vectors = cds_noise.read_raw(path)
    assert list(vectors["onoise_spectrum"]) == [1.0, 2.0, 3.0]
    assert list(vectors["frequency"]) == [1.0, 10.0, 100.0]


def test_contributors_group_by_device_path(tmp_path):
    freq = np.array([1.0, 10.0, 100.0])
    path = tmp_path / "noise.raw"
    path.write_bytes(raw_bytes(device_vectors(freq)))
    _, total, groups = cds_noise.read_noise_run(path)
    assert groups["follower"] == pytest.approx(9 * np.ones(3))
    assert groups["ota_pair"] == pytest.approx(16 * np.ones(3))
    assert groups["core"] == pytest.approx(np.ones(3))
    assert groups["rest"] == pytest.approx(4 * np.ones(3))
    assert total == pytest.approx(30 * np.ones(3))


def test_devices_that_miss_the_total_fail(tmp_path):
    freq = np.array([1.0, 10.0, 100.0])
    vectors = device_vectors(freq)
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 1.1
    path = tmp_path / "noise.raw"
    path.write_bytes(raw_bytes(vectors))
    with pytest.raises(NoiseInputError):
        cds_noise.read_noise_run(path)


@pytest.mark.parametrize("damage", ["truncated", "count", "points", "complex", "no_marker", "no_total"])
def test_broken_raw_files_fail(tmp_path, damage):
    freq = np.array([1.0, 10.0, 100.0])
    vectors = device_vectors(freq)
    if damage == "no_total":
        del vectors["onoise_spectrum"]
    data = raw_bytes(vectors, count=len(vectors) + 1 if damage == "count" else None,
                     points=4 if damage == "points" else None,
                     flags="complex" if damage == "complex" else "real")
    if damage == "truncated":
        data = data[:-8]
    if damage == "no_marker":
        data = data.replace(b"Binary:", b"Values:")
    path = tmp_path / "noise.raw"
    path.write_bytes(data)
    with pytest.raises(NoiseInputError):
        cds_noise.read_noise_run(path)


# Whole runs

def write_run(folder, vectors, log):
    (folder / cds_noise.RAW_FILE).write_bytes(raw_bytes(vectors))
    (folder / cds_noise.LOG_FILE).write_text(log)


GOOD_LOG = ("t_cds_s = 2.1e-06\nhold_cap_f = 1.2e-12\nchain_gain_v_per_e = 1.0e-03\n"
            "fd_leak_a = 1e-13\nfd_shot_ratio = 0.03\n")


def good_vectors():
    freq = log_grid(1.0, 1e11)
    density = np.sqrt(4e-16 / (1 + (freq / 1e5) ** 2))
    return {"frequency": freq, "onoise_spectrum": density,
            "onoise.m.xcore.xpix0.xmsf.msky130_fd_pr__pfet_01v8": density / 2,
            "onoise.m.xsrc.xmout1.msky130_fd_pr__pfet_01v8": density * math.sqrt(3) / 2}


def test_whole_run_prints_electrons(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, good_vectors(), GOOD_LOG)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert cds_noise.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    chain = 4e-16 * math.pi * 1e5 * (1 - math.exp(-2 * math.pi * 1e5 * T_CDS))
    hold = cds_noise.hold_variance(1.2e-12, 27.0)
    leak = 1e-13 * T_CDS / 1.602176634e-19 * 1e-3**2
    assert float(printed["noise_e"]) == pytest.approx(math.sqrt(chain + hold + leak) / 1e-3, rel=0.01)
    assert float(printed["noise_leak_e"]) == pytest.approx(math.sqrt(1.311), rel=0.01)
    assert float(printed["contributor_follower_e"]) == pytest.approx(math.sqrt(chain / 4) / 1e-3, rel=0.01)
    assert float(printed["contributor_source_out_e"]) == pytest.approx(math.sqrt(3 * chain / 4) / 1e-3, rel=0.01)


@pytest.mark.parametrize("vectors, log", [
    (None, GOOD_LOG),
    ("good", "t_cds_s = 2.1e-06\nhold_cap_f = 1.2e-12\nfd_leak_a = 1e-13\nfd_shot_ratio = 0.03\n"),
    ("good", GOOD_LOG.replace("hold_cap_f = 1.2e-12", "hold_cap_f = nan")),
    ("good", GOOD_LOG.replace("fd_leak_a = 1e-13\n", "")),
    ("good", GOOD_LOG.replace("fd_leak_a = 1e-13", "fd_leak_a = x")),
    ("good", GOOD_LOG.replace("fd_shot_ratio = 0.03", "fd_shot_ratio = 0.9")),
])
def test_broken_runs_fail(tmp_path, monkeypatch, vectors, log):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    if vectors is not None:
        write_run(tmp_path, good_vectors(), log)
    else:
        (tmp_path / cds_noise.LOG_FILE).write_text(log)
    assert cds_noise.main([str(tmp_path)]) == 1


def test_missing_temperature_fails(tmp_path, monkeypatch):
    write_run(tmp_path, good_vectors(), GOOD_LOG)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert cds_noise.main([str(tmp_path)]) == 1

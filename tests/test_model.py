import json
import math
import re

import numpy as np
import pytest

from klondike import cds_noise, model, model_bench

KT = model.thermal_energy(27.0)


def params(**changes):
    base = dict(follower_gm=20e-6, follower_gain=0.9, c_fd=1e-15, amp_gain=8.0, front_gamma=0.0,
                front_flicker=0.0, front_pole_hz=1e12, amp_white=0.0, amp_flicker=0.0, amp_noise_pole_hz=1e6,
                amp_pole_hz=1e6, hold_cap=1e-12, fd_leak=0.0, t_cds=2e-6, temp_celsius=27.0)
    base.update(changes)
    return model.NoiseParameters(**base)


# ---- noise equations ----

def test_conversion_gain():
    assert model.conversion_gain(1e-15, 0.9, 8.0) == pytest.approx(1.602176634e-4 * 0.9 * 8.0, rel=1e-12)


def test_white_through_pole_and_cds_closed_form():
    density, pole, t_cds = 1e-14, 1e6, 2e-6
    expected = density * math.pi * pole * (1 - math.exp(-2 * math.pi * pole * t_cds))
    assert model.white_cds_variance(density, pole, t_cds) == pytest.approx(expected, rel=1e-12)
    p = params(amp_white=density, amp_noise_pole_hz=pole, t_cds=t_cds, hold_cap=1.0)
    result = model.read_noise(p)
    assert result["amplifier_e"] * result["gain_v_per_e"] == pytest.approx(math.sqrt(expected), rel=0.005)


def test_flicker_through_pole_and_cds_large_bandwidth():
    # 2 pi fp T = 126, where the limit 2 K (gamma_E + ln(2 pi fp T)) holds to 1e-4
    flicker, pole, t_cds = 1e-9, 1e7, 2e-6
    p = params(amp_flicker=flicker, amp_noise_pole_hz=pole, t_cds=t_cds, hold_cap=1.0)
    result = model.read_noise(p)
    variance = (result["amplifier_e"] * result["gain_v_per_e"]) ** 2
    assert variance == pytest.approx(model.flicker_cds_variance_limit(flicker, pole, t_cds), rel=0.003)


def test_front_end_white_is_4kt_gamma_over_gm_times_gain():
    gm, gamma, pole, t_cds = 20e-6, 2.0, 1e6, 2e-6
    p = params(follower_gm=gm, front_gamma=gamma, amp_pole_hz=pole, t_cds=t_cds, hold_cap=1.0)
    result = model.read_noise(p)
    density = 8.0**2 * 4 * KT * gamma / gm
    expected = model.white_cds_variance(density, pole, t_cds)
    assert (result["front_end_e"] * result["gain_v_per_e"]) ** 2 == pytest.approx(expected, rel=0.005)


def test_hold_and_leak_terms():
    p = params(hold_cap=1e-12, fd_leak=1e-13, t_cds=2e-6)
    result = model.read_noise(p)
    assert result["hold_e"] == pytest.approx(math.sqrt(2 * KT / 1e-12) / result["gain_v_per_e"], rel=1e-9)
    assert result["leak_e"] == pytest.approx(math.sqrt(1e-13 * 2e-6 / 1.602176634e-19), rel=1e-9)
    assert result["read_noise_e"] == pytest.approx(math.hypot(result["hold_e"], result["leak_e"]), rel=1e-6)


def test_error_pct_both_sides():
    assert model.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model.error_pct(0.9, 1.0) == pytest.approx(10.0)
    with pytest.raises(model.ModelInputError):
        model.error_pct(1.0, 0.0)


@pytest.mark.parametrize("name, value", [("c_fd", float("nan")), ("c_fd", -1e-15), ("follower_gm", 0.0),
                                         ("front_gamma", -1.0), ("amp_pole_hz", float("inf")),
                                         ("amp_noise_pole_hz", 0.0), ("hold_cap", "1p")])
def test_garbled_noise_parameter_fails(name, value):
    with pytest.raises(model.ModelInputError):
        params(**{name: value})


def test_amplifier_density_passes_its_own_pole():
    # the loop's pole at 2 MHz carries the front end only
    density, pole, t_cds = 1e-13, 5e5, 2e-6
    p = params(amp_white=density, amp_noise_pole_hz=pole, amp_pole_hz=2e6, t_cds=t_cds, hold_cap=1.0)
    result = model.read_noise(p)
    expected = model.white_cds_variance(density, pole, t_cds)
    assert (result["amplifier_e"] * result["gain_v_per_e"]) ** 2 == pytest.approx(expected, rel=0.005)


# the blocks' figures at tt, rounded
TYPICAL = dict(follower_gm=17.4e-6, follower_gain=0.95, c_fd=1.11e-15, amp_gain=7.9, front_gamma=1.15,
               front_flicker=1.16e-9, front_pole_hz=1.4e6, amp_white=5.5e-13, amp_flicker=2.0e-8,
               amp_noise_pole_hz=6.9e5, amp_pole_hz=1.27e6, hold_cap=1.22e-12, fd_leak=8e-16, t_cds=2.1e-6,
               temp_celsius=27.0)


def test_four_times_the_front_end_doubles_its_term():
    before = model.read_noise(model.NoiseParameters(**TYPICAL))
    four = {**TYPICAL, "front_gamma": 4 * TYPICAL["front_gamma"], "front_flicker": 4 * TYPICAL["front_flicker"]}
    after = model.read_noise(model.NoiseParameters(**four))
    assert after["front_end_e"] == pytest.approx(2 * before["front_end_e"], rel=1e-9)
    for part in ("amplifier_e", "hold_e", "leak_e"):
        assert after[part] == pytest.approx(before[part], rel=1e-12)
    # The parts add in power, so the total gains three times the front end's variance. The CDS integral
    # interpolates the summed density in log-log, which leaves a few parts per million.
    expected = math.sqrt(before["read_noise_e"] ** 2 + 3 * before["front_end_e"] ** 2)
    assert after["read_noise_e"] == pytest.approx(expected, rel=1e-4)
    assert model.error_pct(after["read_noise_e"], before["read_noise_e"]) > 20


# ---- multiple sampling ----

# SHR's high time, and as long again after SHS's hold
RESET_WINDOW = (1.5e-6, 2.4e-6)
SIGNAL_WINDOW = (4.5e-6, 5.4e-6)


def test_one_sample_a_side_agrees_with_the_cds_path():
    cds = model.read_noise(model.NoiseParameters(**TYPICAL))
    sampled = model.read_noise(model.NoiseParameters(**TYPICAL, sampling=model.cds_sampling(2.4e-6, 4.5e-6)))
    assert sampled.keys() == cds.keys()
    for name, value in cds.items():
        assert sampled[name] == pytest.approx(value, rel=1e-9), name


def test_one_even_sample_sits_at_the_cds_instants():
    sampling = model.even_sampling(1, RESET_WINDOW, SIGNAL_WINDOW)
    assert sampling == model.cds_sampling(2.4e-6, 4.5e-6)
    assert sampling.reset_weights == sampling.signal_weights == (1.0,)


def test_even_samples_span_their_windows():
    sampling = model.even_sampling(4, RESET_WINDOW, SIGNAL_WINDOW)
    assert sampling.reset_instants == pytest.approx([1.5e-6, 1.8e-6, 2.1e-6, 2.4e-6], rel=1e-12)
    assert sampling.signal_instants == pytest.approx([4.5e-6, 4.8e-6, 5.1e-6, 5.4e-6], rel=1e-12)
    assert sampling.reset_weights == sampling.signal_weights == (0.25,) * 4
    assert list(sampling.coefficients) == [-0.25] * 4 + [0.25] * 4


def white_chain(**changes):
    # the amplifier's white density through a 100 MHz pole, 190 times faster than the sample spacing
    return params(amp_white=1e-13, amp_noise_pole_hz=1e8, amp_pole_hz=1e8, t_cds=2.1e-6, **changes)


def test_noise_falls_with_the_sample_count():
    noise = model.noise_against_m(white_chain(hold_cap=10e-12), (1, 2, 4, 8), RESET_WINDOW, SIGNAL_WINDOW)
    assert list(noise) == [1, 2, 4, 8]
    assert noise[1] > noise[2] > noise[4] > noise[8]
    assert noise[1] == pytest.approx(model.read_noise(white_chain(hold_cap=10e-12))["read_noise_e"], rel=1e-9)


def test_four_independent_samples_halve_the_white_chain_term():
    one = model.read_noise(white_chain(sampling=model.even_sampling(1, RESET_WINDOW, SIGNAL_WINDOW)))
    four = model.read_noise(white_chain(sampling=model.even_sampling(4, RESET_WINDOW, SIGNAL_WINDOW)))
    assert four["amplifier_e"] == pytest.approx(one["amplifier_e"] / 2, rel=0.01)
    assert four["hold_e"] == pytest.approx(one["hold_e"], rel=1e-12)


def test_sampled_leakage_grows_with_the_windows():
    # increments of 0.3 us weigh 1/16, 4/16 and 9/16 on each side, with 2.1 us between the windows
    p = params(fd_leak=1e-13, sampling=model.even_sampling(4, RESET_WINDOW, SIGNAL_WINDOW))
    result = model.read_noise(p)
    spacing = 0.3e-6
    electrons = 1e-13 / 1.602176634e-19 * (2.1e-6 + 2 * spacing * (1 + 4 + 9) / 16)
    assert result["leak_e"] ** 2 == pytest.approx(electrons, rel=1e-9)


@pytest.mark.parametrize("reset_instants, reset_weights, signal_instants, signal_weights", [
    ((), (), (4.5e-6,), (1.0,)),
    ((2.4e-6,), (1.0,), (), ()),
    ((2.4e-6,), (1.0, 0.0), (4.5e-6,), (1.0,)),
    ((2.4e-6,), (-1.0,), (4.5e-6,), (1.0,)),
    ((2.4e-6,), (0.0,), (4.5e-6,), (1.0,)),
    ((-2.4e-6,), (1.0,), (4.5e-6,), (1.0,)),
    ((2.4e-6,), (1.0,), (float("nan"),), (1.0,)),
    ((2.4e-6,), (1.0,), (4.5e-6,), (float("inf"),)),
    ((2.4e-6, 1.4e-6), (0.5, 0.5), (4.5e-6,), (1.0,)),
    ((2.4e-6,), (1.0,), (4.5e-6, 4.5e-6), (0.5, 0.5)),
    ((2.4e-6,), (1.0,), (2.4e-6,), (1.0,)),
    ((4.5e-6,), (1.0,), (2.4e-6,), (1.0,)),
    ((2.4e-6,), ("1",), (4.5e-6,), (1.0,)),
    (2.4e-6, (1.0,), (4.5e-6,), (1.0,)),
])
def test_bad_sampling_fails(reset_instants, reset_weights, signal_instants, signal_weights):
    with pytest.raises(model.ModelInputError):
        model.Sampling(reset_instants, reset_weights, signal_instants, signal_weights)


@pytest.mark.parametrize("m, reset_window, signal_window", [
    (0, RESET_WINDOW, SIGNAL_WINDOW),
    (2.0, RESET_WINDOW, SIGNAL_WINDOW),
    (True, RESET_WINDOW, SIGNAL_WINDOW),
    (2, (2.4e-6, 0.4e-6), SIGNAL_WINDOW),
    (2, RESET_WINDOW, (4.5e-6,)),
    (2, (2.4e-6, 2.4e-6), SIGNAL_WINDOW),
    (2, RESET_WINDOW, (2.0e-6, 4.0e-6)),
    (2, (-0.4e-6, 2.4e-6), SIGNAL_WINDOW),
])
def test_bad_even_sampling_fails(m, reset_window, signal_window):
    with pytest.raises(model.ModelInputError):
        model.even_sampling(m, reset_window, signal_window)


def test_sampling_that_is_not_a_sampling_fails():
    with pytest.raises(model.ModelInputError):
        params(sampling=(2.4e-6, 4.5e-6))


# ---- fits ----

FREQ = np.logspace(0, 9, 181)
FRONT = (1.2e-15, 1.2e-9, 1.3e6)
AMP = (5e-13, 2e-8, 7e5)


def block_density(white, flicker, pole, scale=1.0):
    return scale * (white + flicker / FREQ) / (1 + (FREQ / pole) ** 2)


@pytest.mark.parametrize("known, band", [(FRONT, model_bench.FRONT_BAND_HZ), (AMP, model_bench.AMP_BAND_HZ)])
def test_block_fit_recovers_a_known_density(known, band):
    # the front end's flicker corner (1 MHz) lies near its pole, which a fit below the pole cannot separate
    white, flicker, pole = model.fit_block_density(FREQ, block_density(*known), *band)
    assert (white, flicker, pole) == pytest.approx(known, rel=1e-4)


@pytest.mark.parametrize("scale", [2.0, 0.5])
@pytest.mark.parametrize("known, band", [(FRONT, model_bench.FRONT_BAND_HZ), (AMP, model_bench.AMP_BAND_HZ)])
def test_block_fit_follows_a_factor_of_two(known, band, scale):
    white, flicker, pole = model.fit_block_density(FREQ, block_density(*known, scale=scale), *band)
    assert (white, flicker, pole) == pytest.approx((scale * known[0], scale * known[1], known[2]), rel=1e-4)


def test_block_fit_fails_on_bad_spectra():
    psd = block_density(*AMP)
    broken = psd.copy()
    broken[60] = np.nan
    with pytest.raises(model.ModelInputError):
        model.fit_block_density(FREQ, broken, 1e3, 5e6)
    with pytest.raises(model.ModelInputError):
        model.fit_block_density(FREQ, -psd, 1e3, 5e6)
    with pytest.raises(model.ModelInputError):
        model.fit_block_density(FREQ[:100], psd, 1e3, 5e6)
    # no points in the band, no pole at all, and a pole above the band
    with pytest.raises(model.ModelInputError):
        model.fit_block_density(FREQ, psd, 2e9, 5e9)
    with pytest.raises(model.ModelInputError):
        model.fit_block_density(FREQ, 1e-14 + 1e-9 / FREQ, 1e3, 5e6)
    with pytest.raises(model.ModelInputError):
        model.fit_block_density(FREQ, block_density(5e-13, 2e-8, 2e7), 1e3, 5e6)


# ---- block decks ----

def raw_bytes(vectors):
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    return ("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes()


FRONT_LOG = {"c_fd_f": 1.11e-15, "follower_gain": 0.95, "follower_gm_s": 17.4e-6, "fd_leak_a": 8e-16,
             "col_dc_v": 1.01, "col_current_a": 3.0e-6}
AMP_LOG = {"amp_gain": 7.9, "amp_pole_hz": 1.27e6, "amp_col_dc_v": 1.0102}
HOLD_LOG = {"hold_cap_f": 1.22e-12}


def write_block(folder, log, raw_name=None, density=None):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in log.items()))
    if raw_name:
        (folder / raw_name).write_bytes(raw_bytes({"frequency": FREQ, "onoise_spectrum": np.sqrt(density)}))
    return folder


def block_runs(folder, front_scale=1.0, amp_scale=1.0):
    return (write_block(folder / "front_end", FRONT_LOG, model_bench.FRONT_RAW, block_density(*FRONT, front_scale)),
            write_block(folder / "amplifier", AMP_LOG, model_bench.AMP_RAW, block_density(*AMP, amp_scale)),
            write_block(folder / "hold", HOLD_LOG))


def test_block_parameters_from_their_decks(tmp_path):
    p = model_bench.noise_parameters(*block_runs(tmp_path), 27.0)
    assert p.front_gamma == pytest.approx(FRONT[0] * 17.4e-6 / (4 * KT), rel=1e-4)
    assert (p.front_flicker, p.front_pole_hz) == pytest.approx(FRONT[1:], rel=1e-4)
    assert (p.amp_white, p.amp_flicker, p.amp_noise_pole_hz) == pytest.approx(AMP, rel=1e-4)
    assert (p.follower_gm, p.follower_gain, p.c_fd, p.fd_leak) == (17.4e-6, 0.95, 1.11e-15, 8e-16)
    assert (p.amp_gain, p.amp_pole_hz, p.hold_cap) == (7.9, 1.27e6, 1.22e-12)
    assert p.t_cds == pytest.approx(2.1e-6, rel=1e-12)


def test_block_fits_reproduce_their_spectra(tmp_path):
    front_dir, amp_dir, hold_dir = block_runs(tmp_path)
    p = model_bench.noise_parameters(front_dir, amp_dir, hold_dir, 27.0)
    assert model_bench.fit_errors(front_dir, amp_dir, p) == pytest.approx((0.0, 0.0), abs=0.01)


def test_four_times_the_front_end_density_moves_the_model(tmp_path):
    before = model.read_noise(model_bench.noise_parameters(*block_runs(tmp_path / "once"), 27.0))
    after = model.read_noise(model_bench.noise_parameters(*block_runs(tmp_path / "four", front_scale=4.0), 27.0))
    assert after["front_end_e"] == pytest.approx(2 * before["front_end_e"], rel=1e-4)
    assert after["amplifier_e"] == pytest.approx(before["amplifier_e"], rel=1e-6)
    expected = math.sqrt(before["read_noise_e"] ** 2 + 3 * before["front_end_e"] ** 2)
    assert after["read_noise_e"] == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("scale", [2.0, 0.5])
@pytest.mark.parametrize("block", ["front", "amp"])
def test_a_factor_of_two_in_either_block_density_is_seen(tmp_path, block, scale):
    term = "front_end_e" if block == "front" else "amplifier_e"
    before = model.read_noise(model_bench.noise_parameters(*block_runs(tmp_path / "once"), 27.0))
    after = model.read_noise(model_bench.noise_parameters(
        *block_runs(tmp_path / "scaled", **{f"{block}_scale": scale}), 27.0))
    assert after[term] == pytest.approx(math.sqrt(scale) * before[term], rel=1e-4)


def damage_blocks(front_dir, amp_dir, hold_dir, damage):
    def figure(folder, name, value):
        log = folder / "run.log"
        lines = [line for line in log.read_text().splitlines() if not line.startswith(f"{name} =")]
        log.write_text("\n".join(lines + ([f"{name} = {value}"] if value is not None else [])) + "\n")

    if damage == "no_front_spectrum":
        (front_dir / model_bench.FRONT_RAW).unlink()
    elif damage == "no_amplifier_spectrum":
        (amp_dir / model_bench.AMP_RAW).unlink()
    elif damage == "no_density_vector":
        (amp_dir / model_bench.AMP_RAW).write_bytes(raw_bytes({"frequency": FREQ, "onoise": FREQ}))
    elif damage == "truncated_spectrum":
        data = (front_dir / model_bench.FRONT_RAW).read_bytes()
        (front_dir / model_bench.FRONT_RAW).write_bytes(data[:-8])
    elif damage == "nan_in_spectrum":
        density = block_density(*FRONT)
        density[90] = np.nan
        (front_dir / model_bench.FRONT_RAW).write_bytes(raw_bytes({"frequency": FREQ, "onoise_spectrum": density}))
    elif damage == "flat_amplifier":
        flat = np.full(FREQ.shape, 1e-6)
        (amp_dir / model_bench.AMP_RAW).write_bytes(raw_bytes({"frequency": FREQ, "onoise_spectrum": flat}))
    elif damage == "no_hold_cap":
        figure(hold_dir, "hold_cap_f", None)
    elif damage == "negative_hold_cap":
        figure(hold_dir, "hold_cap_f", "-1.2e-12")
    elif damage == "garbled_gain":
        figure(amp_dir, "amp_gain", "nan")
    elif damage == "garbled_gm":
        figure(front_dir, "follower_gm_s", "x")
    elif damage == "no_leak":
        figure(front_dir, "fd_leak_a", None)


@pytest.mark.parametrize("damage", ["no_front_spectrum", "no_amplifier_spectrum", "no_density_vector",
                                    "truncated_spectrum", "nan_in_spectrum", "flat_amplifier", "no_hold_cap",
                                    "negative_hold_cap", "garbled_gain", "garbled_gm", "no_leak"])
def test_missing_or_garbled_block_inputs_fail(tmp_path, damage):
    folders = block_runs(tmp_path)
    damage_blocks(*folders, damage)
    with pytest.raises((model_bench.BenchError, model.ModelInputError, cds_noise.NoiseInputError)):
        model_bench.noise_parameters(*folders, 27.0)


def test_amplifier_drive_puts_col_behind_the_follower():
    drive = model_bench.amplifier_drive({"follower_gm_s": 2e-5, "col_dc_v": 1.0, "col_current_a": 3e-6})
    assert drive == {"r_follower": "50000", "v_drive": "0.85"}
    for front in ({"follower_gm_s": 0.0, "col_dc_v": 1.0, "col_current_a": 3e-6},
                  {"follower_gm_s": float("nan"), "col_dc_v": 1.0, "col_current_a": 3e-6},
                  {"follower_gm_s": 2e-5, "col_dc_v": 1.0, "col_current_a": 0.0}):
        with pytest.raises(model_bench.BenchError):
            model_bench.amplifier_drive(front)


def test_col_level_is_checked_on_both_sides():
    model_bench.check_col_level(1.005, 1.0)
    model_bench.check_col_level(1.0, 1.005)
    with pytest.raises(model_bench.BenchError):
        model_bench.check_col_level(1.02, 1.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.check_col_level(1.0, 1.02)


def test_t_cds_from_the_line_timing():
    assert model_bench.T_CDS_S == pytest.approx(2.1e-6, rel=1e-12)


# ---- the search ----

LSB4 = model.binary_weights(0.004)
LSB476 = model.binary_weights(0.00476)


def trim(**changes):
    base = dict(dark_mean=0.001, dark_sigma=0.0, weights=LSB4, half=0.002, target=0.060, trip_mean=0.0,
                trip_swapped_mean=0.0, trip_sigma=0.0)
    base.update(changes)
    return model.TrimParameters(**base)


def test_search_of_a_known_offset():
    # levels of 1 mV + (c - 16) 4 mV against 60 mV: code 30 is the last at or below the target
    assert model.cal_sar(0.001, LSB4, 0.060, 0.0) == 30
    assert model.trimmed_level(0.001, 30, LSB4, 0.002, True) - 0.060 == pytest.approx(-0.001)
    assert model.trimmed_level(0.001, 30, LSB4, 0.002, False) - 0.060 == pytest.approx(-0.003)


def test_search_follows_the_comparator_trip():
    # the comparator trips 5 mV above the target, so the search goes two codes higher
    assert model.cal_sar(0.001, LSB4, 0.060, 0.005) == 31
    assert model.cal_sar(0.001, LSB4, 0.060, -0.005) == 29


def test_each_pass_of_a_known_search():
    # 1 mV + (c - 16) 4 mV against 60 mV puts the ideal code at 30.75. A 10 mV trip moves the first
    # pass to floor(30.75 + 2.5) and the second, which sees it turned over, to floor(30.75 - 2.5).
    assert model.cal_sar(0.001, LSB4, 0.060, 0.010) == 33
    assert model.cal_sar(0.001, LSB4, 0.060, -0.010) == 28
    assert model.cal_sar_two_pass(0.001, LSB4, 0.060, 0.010, -0.010) == (31, False)
    assert model.cal_sar_two_pass(0.001, LSB4, 0.060, -0.010, 0.010) == (31, False)


@pytest.mark.parametrize("offset", [0.010, -0.010, 0.0037, -0.0071])
def test_two_pass_cancels_the_comparator_offset(offset):
    # a 4.76 mV LSB, the darks spread over two LSBs, and a comparator offset of either sign
    for dark in np.linspace(-0.010, 0.010, 41):
        code, enabled = model.cal_sar_two_pass(dark, LSB476, 0.060, offset, -offset)
        residual = model.trimmed_level(dark, code, LSB476, 0.00238, enabled) - 0.060
        assert abs(residual) <= 0.00238 + 1e-12
        single = model.trimmed_level(dark, model.cal_sar(dark, LSB476, 0.060, offset), LSB476, 0.00238, True)
        if abs(offset) >= 0.010:
            # a single pass would keep most of a 10 mV offset
            assert abs(single - 0.060) > 0.005


def test_two_pass_rounding_at_even_and_odd_sums():
    # ideal code 30.75: without offset both passes end on 30, an even sum of 60, so 30 with the half unit
    assert model.cal_sar_two_pass(0.001, LSB4, 0.060, 0.0, 0.0) == (30, True)
    # a 4 mV trip moves the first pass one code up: sum 61 rounds up to 31, no half unit
    assert model.cal_sar_two_pass(0.001, LSB4, 0.060, 0.004, 0.0) == (31, False)
    # one code down in the second pass: sum 59 rounds up to 30, no half unit
    assert model.cal_sar_two_pass(0.001, LSB4, 0.060, 0.0, -0.004) == (30, False)
    # sums of 0 and 126 at the rails
    assert model.cal_sar_two_pass(0.5, LSB4, 0.060, 0.0, 0.0) == (0, True)
    assert model.cal_sar_two_pass(-0.5, LSB4, 0.060, 0.0, 0.0) == (63, True)


def test_dac_weights():
    assert LSB4 == pytest.approx((0.004, 0.008, 0.016, 0.032, 0.064, 0.128))
    assert model.dac_level(0b100001, LSB4) == pytest.approx(0.132)
    assert model.held_level(0.001, 16, LSB4) == pytest.approx(0.001)
    assert trim().lsb == pytest.approx(0.004)
    with pytest.raises(model.ModelInputError):
        trim(weights=LSB4[:5])


def test_search_with_the_top_bits_swapped_misses():
    # bit 5 drives 16 units and bit 4 drives 32: trials of bit 5 move the level by only 16 LSB
    swapped = LSB4[:4] + (LSB4[5], LSB4[4])
    code = model.cal_sar(0.001, swapped, 0.060, 0.0)
    residual = model.trimmed_level(0.001, code, swapped, 0.002, True) - 0.060
    assert code != 30
    assert abs(residual) > 0.012
    code, enabled = model.cal_sar_two_pass(0.001, swapped, 0.060, 0.005, -0.005)
    residual = model.trimmed_level(0.001, code, swapped, 0.002, enabled) - 0.060
    assert abs(residual) > 0.012
    residuals, _ = model.trim_draws(trim(weights=swapped, trip_mean=0.005, trip_swapped_mean=-0.005), 20)
    assert np.all(np.abs(residuals) > 0.012)


def test_search_rails():
    assert model.cal_sar(-0.5, LSB4, 0.060, 0.0) == 63
    assert model.cal_sar(0.5, LSB4, 0.060, 0.0) == 0


def test_draws_without_spread_give_one_residual():
    residuals, codes = model.trim_draws(trim(), 50)
    assert np.all(codes == 30)
    assert np.allclose(residuals, -0.001)


def test_draws_offset_enters_the_passes_with_opposite_signs():
    p = trim(trip_mean=0.001, trip_swapped_mean=-0.002, trip_sigma=0.003)
    darks, trips, trips_swapped = model.draw_columns(p, 1000, seed=7)
    assert np.allclose(trips + trips_swapped, -0.001)
    assert float(np.std(trips)) == pytest.approx(0.003, rel=0.1)
    # the same seed draws the same darks and trips as a single-pass model did
    rng = np.random.default_rng(7)
    assert np.array_equal(darks, 0.001 + 0.0 * rng.standard_normal(1000))
    assert np.array_equal(trips, 0.001 + 0.003 * rng.standard_normal(1000))


def test_draws_repeat_with_the_seed_and_cancel_the_comparator():
    p = trim(dark_mean=0.0, dark_sigma=0.010, trip_sigma=0.008)
    first, _ = model.trim_draws(p, 1000, seed=7)
    second, _ = model.trim_draws(p, 1000, seed=7)
    assert np.array_equal(first, second)
    # the two passes round independently and are averaged, which leaves LSB / sqrt(24) and no trace of
    # the comparator's 8 mV
    assert float(np.std(first)) == pytest.approx(0.004 / math.sqrt(24), rel=0.1)
    assert float(np.max(np.abs(first))) <= 0.002 + 1e-12


def test_systematic_trips_leave_the_residual_in_half_an_lsb():
    for trip, trip_swapped in ((0.007, 0.003), (-0.006, -0.009), (0.015, -0.015)):
        residuals, _ = model.trim_draws(trim(dark_sigma=0.004, trip_mean=trip, trip_swapped_mean=trip_swapped,
                                             trip_sigma=0.005), 200)
        # the two trips' mean is left over, within half an LSB
        assert np.all(np.abs(residuals - 0.5 * (trip + trip_swapped)) <= 0.002 + 1e-12)


def test_bad_trim_inputs_fail():
    with pytest.raises(model.ModelInputError):
        trim(dark_mean=float("nan"))
    with pytest.raises(model.ModelInputError):
        trim(weights=(0.0,) * 6)
    for value in (float("nan"), float("inf"), None, "0.0"):
        with pytest.raises(model.ModelInputError):
            trim(trip_swapped_mean=value)
    with pytest.raises(TypeError):
        model.TrimParameters(dark_mean=0.0, dark_sigma=0.0, weights=LSB4, half=0.002, target=0.06, trip_mean=0.0,
                             trip_sigma=0.0)
    with pytest.raises(model.ModelInputError):
        model.trim_draws(trim(), 0)


def test_worst_keeps_the_sign_in_both_orders():
    assert model.worst([1.0, -3.0, 2.0]) == -3.0
    assert model.worst([2.0, -3.0, 1.0]) == -3.0
    assert model.worst([-1.0, 3.0, -2.0]) == 3.0
    assert model.worst([-2.0, 3.0, -1.0]) == 3.0
    with pytest.raises(model.ModelInputError):
        model.worst([])
    with pytest.raises(model.ModelInputError):
        model.worst([1.0, float("nan")])


def test_pelgrom():
    assert model.pelgrom_sigma(5e-3, 4.0, 1.0) == pytest.approx(2.5e-3)
    assert model.pelgrom_sigma(5e-3, 4.0, 1.0, count=4) == pytest.approx(1.25e-3)
    assert model.combined_sigma([(1.0, 3e-3), (0.5, 8e-3)]) == pytest.approx(5e-3)
    with pytest.raises(model.ModelInputError):
        model.pelgrom_sigma(5e-3, 0.0, 1.0)


# ---- comparator offset from the netlist and the operating point ----

COMPARATOR = [
    # name, drain, gate, source, model, W, L, count
    ("xf_p", "vss", "inp1", "fp", "sky130_fd_pr__pfet_01v8_lvt", 16.0, 1.0, 1.0),
    ("xf_n", "vss", "inn1", "fn", "sky130_fd_pr__pfet_01v8_lvt", 16.0, 1.0, 1.0),
    ("xb_p", "fp", "vbp", "vdd", "sky130_fd_pr__pfet_01v8", 4.0, 1.0, 1.0),
    ("xb_n", "fn", "vbp", "vdd", "sky130_fd_pr__pfet_01v8", 4.0, 1.0, 1.0),
    ("xi_p", "xa", "fp", "tail", "sky130_fd_pr__nfet_01v8", 4.0, 1.0, 1.0),
    ("xi_n", "xb", "fn", "tail", "sky130_fd_pr__nfet_01v8", 4.0, 1.0, 1.0),
    ("xt", "tail", "nbias", "vss", "sky130_fd_pr__nfet_01v8", 4.0, 1.0, 1.0),
    ("xl_a", "outa", "outb", "xa", "sky130_fd_pr__nfet_01v8", 1.0, 1.0, 1.0),
    ("xl_b", "outb", "outa", "xb", "sky130_fd_pr__nfet_01v8", 1.0, 1.0, 1.0),
    ("xr", "outa", "clk", "vdd", "sky130_fd_pr__pfet_01v8", 1.0, 0.15, 1.0),
]
TABLE = {"sky130_fd_pr__pfet_01v8_lvt": 8e-3, "sky130_fd_pr__pfet_01v8": 4e-3, "sky130_fd_pr__nfet_01v8": 2e-3}


def comparator_ops(bias_gm):
    ops = {}
    for name, *_ in COMPARATOR:
        ops[(name, "gm")], ops[(name, "gds")], ops[(name, "id")], ops[(name, "vth")] = 10e-6, 0.0, 1e-6, 0.4
    for name in ("xb_p", "xb_n"):
        ops[(name, "gm")] = bias_gm
    return ops


def test_classify_comparator():
    roles, outputs = model_bench.classify_comparator(COMPARATOR, inputs=("inp1", "inn1"))
    assert roles == {"xf_p": "follower", "xf_n": "follower", "xb_p": "follower_bias", "xb_n": "follower_bias",
                     "xi_p": "pair", "xi_n": "pair", "xt": "tail", "xl_a": "latch", "xl_b": "latch"}
    assert outputs == {"xf_p": "fp", "xf_n": "fn"}


# the same comparator with swap switches between the inputs and the follower gates
SWITCH = ("sky130_fd_pr__nfet_01v8", 0.42, 0.5, 1.0)
FOLLOWER_GATE = {"inp1": "gp", "inn1": "gn"}
SWITCHED = [("xs_pp", "inp1", "en", "gp", *SWITCH), ("xs_nn", "gn", "en", "inn1", *SWITCH),
            ("xs_pn", "inp1", "sw", "gn", *SWITCH), ("xs_np", "gp", "sw", "inn1", *SWITCH)]
SWITCHED += [(name, drain, FOLLOWER_GATE.get(gate, gate), source, *rest)
             for name, drain, gate, source, *rest in COMPARATOR]


def test_classify_comparator_with_swap_switches():
    roles, outputs = model_bench.classify_comparator(SWITCHED, inputs=("inp1", "inn1"))
    assert [roles[name] for name in ("xs_pp", "xs_nn", "xs_pn", "xs_np")] == ["switch"] * 4
    assert roles["xf_p"] == roles["xf_n"] == "follower"
    assert roles["xl_a"] == roles["xl_b"] == "latch" and roles["xt"] == "tail"
    assert outputs == {"xf_p": "fp", "xf_n": "fn"}


def test_swap_switches_add_no_offset():
    ops = comparator_ops(5e-6)
    for name, *_ in SWITCHED[:4]:
        ops[(name, "gm")], ops[(name, "gds")], ops[(name, "id")], ops[(name, "vth")] = 1e-5, 1e-4, 0.0, 0.5
    plain = model_bench.comparator_sigma(COMPARATOR, *model_bench.classify_comparator(COMPARATOR, ("inp1", "inn1")),
                                         ops, TABLE, 0.06)
    switched = model_bench.comparator_sigma(SWITCHED, *model_bench.classify_comparator(SWITCHED, ("inp1", "inn1")),
                                            ops, TABLE, 0.06)
    assert switched[0] == pytest.approx(plain[0])
    assert "switch" not in switched[1]


def test_comparator_sigma_known_answer():
    roles, outputs = model_bench.classify_comparator(COMPARATOR, inputs=("inp1", "inn1"))
    total, parts = model_bench.comparator_sigma(COMPARATOR, roles, outputs, comparator_ops(5e-6), TABLE, 0.06)
    assert parts["follower"] == pytest.approx(math.sqrt(2) * 2e-3)
    # bias units at half the follower's gm, 2 mV each
    assert parts["follower_bias"] == pytest.approx(math.sqrt(2) * 0.5 * 2e-3)
    # pair devices through a follower gain of one (no gds)
    assert parts["pair"] == pytest.approx(math.sqrt(2) * 1e-3)
    # tail: target times gm / I of the tail, 0.06 * 10, on 1 mV
    assert parts["tail"] == pytest.approx(0.6e-3)
    # latch: divided by (gm / I) 10 times 0.4 V
    assert parts["latch"] == pytest.approx(math.sqrt(2) * 2e-3 / 4.0)
    assert total == pytest.approx(math.sqrt(sum(v**2 for v in parts.values())))


def test_comparator_sigma_grows_with_the_bias_gm():
    roles, outputs = model_bench.classify_comparator(COMPARATOR, inputs=("inp1", "inn1"))
    low, _ = model_bench.comparator_sigma(COMPARATOR, roles, outputs, comparator_ops(2e-6), TABLE, 0.06)
    high, _ = model_bench.comparator_sigma(COMPARATOR, roles, outputs, comparator_ops(8e-6), TABLE, 0.06)
    assert high > low


def test_comparator_missing_operating_point_fails():
    roles, outputs = model_bench.classify_comparator(COMPARATOR, inputs=("inp1", "inn1"))
    ops = comparator_ops(5e-6)
    del ops[("xb_n", "gm")]
    with pytest.raises(model_bench.BenchError):
        model_bench.comparator_sigma(COMPARATOR, roles, outputs, ops, TABLE, 0.06)
    with pytest.raises(model_bench.BenchError):
        model_bench.comparator_sigma(COMPARATOR, roles, outputs, comparator_ops(5e-6), {}, 0.06)


def test_comparator_without_followers_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.classify_comparator(COMPARATOR[2:], inputs=("inp1", "inn1"))


# ---- netlist and deck handling ----

def test_mos_devices_reads_continuations_and_units(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt strongarm inp1 inn1 vdd vss\n"
                       "XMf_a vss inp1 fa fa sky130_fd_pr__pfet_01v8_lvt L=2 W=28 nf=4\n"
                       "+ ad=1 as=1 mult=1 m=1\n"
                       "X0 vss inn1 fb fb sky130_fd_pr__pfet_01v8_lvt w=28e+06u l=2e+06u\n"
                       "Cw fa vss 3f m=1\n"
                       ".ends\n")
    devices = model_bench.mos_devices(model_bench.subckt_lines(netlist, "strongarm"))
    assert devices == [("xmf_a", "vss", "inp1", "fa", "sky130_fd_pr__pfet_01v8_lvt", 28.0, 2.0, 1.0),
                       ("x0", "vss", "inn1", "fb", "sky130_fd_pr__pfet_01v8_lvt", 28.0, 2.0, 1.0)]
    with pytest.raises(model_bench.BenchError):
        model_bench.subckt_lines(netlist, "nosuch")


def test_prepare_deck_drops_the_core_and_anchors_includes(tmp_path):
    deck = model_bench.BENCHES / "noise.sp"
    out = tmp_path / "run.sp"
    model_bench.prepare_deck(deck, "/h/header.spice", "/h/cells.spice", out)
    lines = out.read_text().splitlines()
    assert lines[0] == deck.read_text().splitlines()[0]
    assert lines[1:3] == [".include /h/header.spice", ".include /h/cells.spice"]
    includes = [line for line in lines if line.startswith(".include")]
    assert not any(line.endswith("cells/core.spice") for line in includes)
    assert f".include {(model_bench.ROOT / 'cells' / 'rows.spice').resolve()}" in includes


def test_block_decks_take_the_drive_and_run_as_noise_decks(tmp_path):
    out = tmp_path / "run.sp"
    drive = model_bench.amplifier_drive({"follower_gm_s": 2e-5, "col_dc_v": 1.0, "col_current_a": 3e-6})
    model_bench.prepare_deck(model_bench.BENCHES / "model" / "amplifier.sp", "/h/header.spice", "/h/cells.spice",
                             out, params=drive)
    text = out.read_text()
    assert re.search(r"(?m)^\.param .*\br_follower=50000 v_drive=0\.85\b", text)
    assert "noisy=0" in re.search(r"(?m)^Rfollower .*$", text).group(0)
    with pytest.raises(model_bench.BenchError):
        model_bench.prepare_deck(model_bench.BENCHES / "model" / "amplifier.sp", "/h/header.spice",
                                 "/h/cells.spice", out, params={"r_nokit": 1})
    # KLU breaks .noise, and FD, inn and the held node need gmin far below the default
    for deck in ("front_end.sp", "amplifier.sp", "hold.sp"):
        options = re.findall(r"(?m)^\.options\b(.*)$", (model_bench.BENCHES / "model" / deck).read_text())
        assert any("gmin=1e-15" in line for line in options), deck
        if deck != "hold.sp":
            assert any("sparse" in line.split() for line in options), deck


def test_missing_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text("dac_lsb_v = 4.7e-3\ndac_half_v = garbled\n")
    assert model_bench.figures(tmp_path, ["dac_lsb_v"]) == {"dac_lsb_v": 4.7e-3}
    with pytest.raises(model_bench.BenchError):
        model_bench.figures(tmp_path, ["dac_half_v"])
    with pytest.raises(model_bench.BenchError):
        model_bench.figures(tmp_path, ["dark_held_v"])


def test_matching_coefficients_from_the_kit_file(tmp_path):
    kit = tmp_path / "models_global.spice"
    kit.write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n")
    header = tmp_path / "header.spice"
    header.write_text(f".include {kit}\n")
    assert model_bench.matching_coefficients(header) == {"sky130_fd_pr__nfet_01v8": 3.356e-3}
    header.write_text("* no models\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.matching_coefficients(header)


def model_cases_script():
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_cases", model_bench.ROOT / "scripts" / "model_cases.py")
    cases = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(cases)
    return cases


def test_model_cases_check_the_run():
    cases = model_cases_script()
    run = {"trim": {"lsb": 0.004, "target": 0.060}, "darks_v": [0.001, 0.5, 0.001, 0.001],
           "trips_v": [0.0, 0.005, 0.010, 0.004], "trips_swapped_v": [0.0, -0.005, -0.010, 0.0]}
    rows = list(cases.cases(run))
    assert [row[-2:] for row in rows] == [(30, 1), (0, 1), (31, 0), (31, 0)]
    assert rows[2][3:5] == pytest.approx((10.0, -10.0))
    run["trips_swapped_v"] = [0.0, -0.005, -0.010]
    with pytest.raises(SystemExit):
        list(cases.cases(run))
    del run["trips_swapped_v"]
    with pytest.raises(SystemExit, match="trips_swapped_v"):
        list(cases.cases(run))
    run["trips_swapped_v"] = []
    run["trips_v"] = run["darks_v"] = []
    with pytest.raises(SystemExit):
        list(cases.cases(run))


def test_model_cases_write_seven_columns(tmp_path, capsys):
    cases = model_cases_script()
    run = {"trim": {"lsb": 0.004, "target": 0.060}, "draws": {"count": 1, "seed": 5},
           "darks_v": [0.001], "trips_v": [0.010], "trips_swapped_v": [-0.010]}
    path = tmp_path / "model.json"
    path.write_text(json.dumps(run))
    cases.main(["model_cases.py", str(path)])
    lines = capsys.readouterr().out.splitlines()
    assert lines[1] == "# dark_mv lsb_mv target_mv trip_mv trip_swapped_mv code half"
    assert lines[2].split() == ["1.0000", "4.0000", "60.0000", "10.0000", "-10.0000", "31", "0"]


# CMS inputs of the model bench

BANK = {"w_r1": 0.251, "w_r2": 0.247, "w_r3": 0.246, "w_r4": 0.254,
        "w_s1": 0.2, "w_s2": 0.2, "w_s3": 0.3, "w_s4": 0.3,
        "t_r1_s": 1.625e-6, "t_r4_s": 2.375e-6, "t_s1_s": 4.5e-6, "t_s4_s": 5.25e-6}


def test_bank_sampling_spaces_the_units_and_refers_the_weights_to_the_gain():
    sampling = model_bench.bank_sampling(BANK)
    assert sampling.reset_instants == pytest.approx((1.625e-6, 1.875e-6, 2.125e-6, 2.375e-6))
    assert sampling.signal_instants == pytest.approx((4.5e-6, 4.75e-6, 5.0e-6, 5.25e-6))
    assert sum(sampling.reset_weights) == pytest.approx(1.0)
    assert sampling.reset_weights[3] == pytest.approx(0.254 / 0.998)
    assert sampling.signal_weights == pytest.approx((0.2, 0.2, 0.3, 0.3))


@pytest.mark.parametrize("damage", [{"t_r4_s": 1.625e-6}, {"w_s1": -0.1}, {"w_r1": 0.0, "w_r2": 0.0, "w_r3": 0.0, "w_r4": 0.0},
                                    {"t_s1_s": 2.0e-6}])
def test_bank_sampling_fails_on_broken_figures(damage):
    with pytest.raises((model_bench.BenchError, model.ModelInputError)):
        model_bench.bank_sampling({**BANK, **damage})


def test_prepare_deck_redefines_included_parameters_last(tmp_path):
    out = tmp_path / "run.sp"
    model_bench.prepare_deck(model_bench.BENCHES / "noise.sp", "/h/header.spice", "/h/cells.spice", out,
                             overrides={"cms": 1})
    lines = out.read_text().splitlines()
    assert lines[-1] == ".end"
    assert ".param cms=1" in lines
    assert lines.index(".param cms=1") > max(index for index, line in enumerate(lines) if line.startswith(".include"))

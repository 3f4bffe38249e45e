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


# Multiple sampling

SHR_HOLD = 2.4e-6


def pole_correlation(density, corner, lag):
    # autocorrelation of a one-sided white density through one pole
    return density * math.pi * corner / 2 * np.exp(-2 * math.pi * corner * np.abs(lag))


def pole_variance(density, corner, coefficients, instants):
    lags = np.subtract.outer(instants, instants)
    return float(np.sum(np.outer(coefficients, coefficients) * pole_correlation(density, corner, lags)))


def paper_samples(m, n, t0):
    # M reset samples at i T0 and M signal samples at (M + N - 1 + i) T0, each weighted 1/M
    weights = np.full(m, 1.0 / m)
    steps = np.arange(m) * t0
    return (cds_noise.cms_coefficients(weights, weights),
            cds_noise.cms_instants(steps, steps + (m + n - 1) * t0))


def test_joined_samples_put_the_reset_side_first():
    coefficients = cds_noise.cms_coefficients([0.75, 0.25], [0.5, 0.5])
    instants = cds_noise.cms_instants([1e-6, 2e-6], [4e-6, 5e-6])
    assert list(coefficients) == [-0.75, -0.25, 0.5, 0.5]
    assert list(instants) == [1e-6, 2e-6, 4e-6, 5e-6]


@pytest.mark.parametrize("corner", [1e5, 1e7])
def test_one_sample_a_side_is_cds_for_white_through_a_pole(corner):
    freq = log_grid(1.0, 1e11)
    psd = 4e-16 / (1 + (freq / corner) ** 2)
    coefficients = cds_noise.cms_coefficients([1.0], [1.0])
    instants = cds_noise.cms_instants([SHR_HOLD], [SHR_HOLD + T_CDS])
    variance = cds_noise.sampled_variance(freq, psd, coefficients, instants)
    assert variance == pytest.approx(cds_noise.cds_variance(freq, psd, T_CDS), rel=1e-9)
    expected = 4e-16 * math.pi * corner * (1 - math.exp(-2 * math.pi * corner * T_CDS))
    assert variance == pytest.approx(expected, rel=0.01)


def test_one_sample_a_side_is_cds_for_flicker_to_a_band_edge():
    coefficient, band_edge = 2e-12, 1e8
    freq = log_grid(1.0, band_edge)
    psd = coefficient / freq
    coefficients = cds_noise.cms_coefficients([1.0], [1.0])
    instants = cds_noise.cms_instants([SHR_HOLD], [SHR_HOLD + T_CDS])
    variance = cds_noise.sampled_variance(freq, psd, coefficients, instants)
    assert variance == pytest.approx(cds_noise.cds_variance(freq, psd, T_CDS), rel=1e-9)
    expected = 2 * coefficient * (EULER_GAMMA + math.log(2 * math.pi * band_edge * T_CDS))
    assert variance == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("m, n", [(1, 3), (2, 1), (2, 3), (4, 2), (4, 5)])
def test_equal_spacing_kernel_is_the_samples_transfer(m, n):
    t0 = 0.5e-6
    coefficients, instants = paper_samples(m, n, t0)
    # whole multiples of 1/T0 and 0 Hz are among them, where the ratio of sines is 0/0
    freq = np.concatenate([[0.0], np.arange(1, 6) / t0, np.linspace(1e3, 2e7, 4001)])
    transfer = np.exp(-2j * np.pi * np.outer(freq, instants)) @ coefficients
    kernel = cds_noise.equal_spacing_kernel(freq, m, n, t0)
    assert kernel == pytest.approx(np.abs(transfer) ** 2, rel=1e-9, abs=1e-12)
    # far below 1/T0 only the distance between the two sides' centres counts
    centres = (m + n - 1) * t0
    assert cds_noise.equal_spacing_kernel(1.0, m, n, t0) == pytest.approx((2 * math.pi * centres) ** 2, rel=1e-6)


@pytest.mark.parametrize("m, n", [(2, 1), (2, 3), (4, 2)])
def test_sampled_variance_follows_the_equal_spacing_kernel(m, n):
    t0, white, flicker, corner = 0.5e-6, 1e-15, 1e-9, 1e6
    coefficients, instants = paper_samples(m, n, t0)
    freq = log_grid(1.0, 1e11)
    psd = (white + flicker / freq) / (1 + (freq / corner) ** 2)
    variance = cds_noise.sampled_variance(freq, psd, coefficients, instants)

    # trapezoids at 5 kHz, about 40 to the kernel's fastest ripple, then 1/f^2 to infinity
    dense = np.concatenate([np.logspace(0.0, 4.0, 401)[:-1], np.arange(1e4, 1e9 + 1.0, 5e3)])
    dense_psd = (white + flicker / dense) / (1 + (dense / corner) ** 2)
    integrand = dense_psd * cds_noise.equal_spacing_kernel(dense, m, n, t0)
    integral = float(np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(dense)))
    integral += 2.0 / m * white * corner**2 / dense[-1]
    assert variance == pytest.approx(integral, rel=0.01)


def test_straight_pieces_are_integrated_exactly():
    # a density that falls to zero at both ends is refined linearly, so even pieces wider than the
    # kernel's ripple are exact
    freq, psd = np.array([1e5, 1e6, 3e6]), np.array([0.0, 1e-15, 0.0])
    coefficients, instants = paper_samples(2, 3, 0.5e-6)
    variance = cds_noise.sampled_variance(freq, psd, coefficients, instants, refine=1)
    dense = np.linspace(1e5, 3e6, 290001)
    integrand = np.interp(dense, freq, psd) * cds_noise.equal_spacing_kernel(dense, 2, 3, 0.5e-6)
    integral = float(np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(dense)))
    assert variance == pytest.approx(integral, rel=1e-6)


@pytest.mark.parametrize("m", [2, 4, 8])
def test_independent_white_samples_give_one_over_m(m):
    # 2 pi fp T0 = 63, so no two samples are correlated
    t0, corner = 0.1e-6, 1e8
    freq = log_grid(1.0, 1e12)
    psd = 1e-16 / (1 + (freq / corner) ** 2)
    coefficients, instants = paper_samples(m, 2, t0)
    reference = cds_noise.cds_variance(freq, psd, T_CDS)
    ratio = cds_noise.sampled_variance(freq, psd, coefficients, instants) / reference
    assert ratio == pytest.approx(1.0 / m, rel=0.02)


@pytest.mark.parametrize("weights", [(0.67, 0.11, 0.11, 0.11), (0.11, 0.11, 0.11, 0.67)])
def test_unequal_weights_of_independent_samples_add_in_power(weights):
    t0, corner = 0.1e-6, 1e8
    freq = log_grid(1.0, 1e12)
    psd = 1e-16 / (1 + (freq / corner) ** 2)
    steps = np.arange(4) * t0
    coefficients = cds_noise.cms_coefficients(weights, weights)
    instants = cds_noise.cms_instants(steps, steps + 10 * t0)
    ratio = cds_noise.sampled_variance(freq, psd, coefficients, instants) / cds_noise.cds_variance(freq, psd, T_CDS)
    assert ratio == pytest.approx(0.67**2 + 3 * 0.11**2, rel=0.02)


@pytest.mark.parametrize("reset, signal", [((0.67, 0.11, 0.11, 0.11), (0.11, 0.11, 0.11, 0.67)),
                                           ((0.11, 0.11, 0.11, 0.67), (0.67, 0.11, 0.11, 0.11))])
def test_unequal_weights_of_correlated_samples(reset, signal):
    # a 50 kHz pole correlates samples 0.5 us apart (exp(-0.16)), so the sign shows in both orders
    density, corner, t0 = 4e-16, 5e4, 0.5e-6
    freq = log_grid(1.0, 1e11)
    psd = density / (1 + (freq / corner) ** 2)
    steps = np.arange(4) * t0
    instants = cds_noise.cms_instants(steps, steps + 6 * t0)
    coefficients = cds_noise.cms_coefficients(reset, signal)
    variance = cds_noise.sampled_variance(freq, psd, coefficients, instants)
    assert variance == pytest.approx(pole_variance(density, corner, coefficients, instants), rel=0.01)

    summed = np.abs(coefficients)
    summed_variance = cds_noise.sampled_variance(freq, psd, summed, instants)
    assert summed_variance == pytest.approx(pole_variance(density, corner, summed, instants), rel=0.01)
    assert summed_variance > 1.8 * variance


def test_weight_order_moves_the_correlated_variance():
    # a 200 kHz pole, where the heavy samples next to the transfer see the shorter lag
    density, corner, t0 = 4e-16, 2e5, 0.5e-6
    freq = log_grid(1.0, 1e11)
    psd = density / (1 + (freq / corner) ** 2)
    steps = np.arange(4) * t0
    instants = cds_noise.cms_instants(steps, steps + 6 * t0)
    near = cds_noise.cms_coefficients((0.11, 0.11, 0.11, 0.67), (0.67, 0.11, 0.11, 0.11))
    far = cds_noise.cms_coefficients((0.67, 0.11, 0.11, 0.11), (0.11, 0.11, 0.11, 0.67))
    assert pole_variance(density, corner, near, instants) < 0.9 * pole_variance(density, corner, far, instants)
    assert cds_noise.sampled_variance(freq, psd, near, instants) == pytest.approx(
        pole_variance(density, corner, near, instants), rel=0.01)
    assert cds_noise.sampled_variance(freq, psd, far, instants) == pytest.approx(
        pole_variance(density, corner, far, instants), rel=0.01)


def test_banked_hold_of_one_unit_a_side_is_cds():
    assert cds_noise.banked_hold_variance([1.0], [1.0], 1.2e-12, 27.0) == cds_noise.hold_variance(1.2e-12, 27.0)


def test_banked_hold_of_equal_units_is_cds():
    quarter = [0.25] * 4
    variance = cds_noise.banked_hold_variance(quarter, quarter, 1.2e-12, 27.0)
    assert variance == pytest.approx(cds_noise.hold_variance(1.2e-12, 27.0), rel=1e-12)


def test_banked_hold_follows_the_joined_share():
    kt_over_c = 1.380649e-23 * 300.15 / 1e-12
    full = cds_noise.banked_hold_variance([0.5, 0.5], [0.67, 0.11, 0.11, 0.11], 1e-12, 27.0)
    assert full == pytest.approx(2 * kt_over_c, rel=1e-12)
    # a unit that never joined adds nothing, and a node that is half DAC capacitance gives half
    dropped = cds_noise.banked_hold_variance([0.5, 0.0], [0.67, 0.11, 0.11, 0.11], 1e-12, 27.0)
    assert dropped == pytest.approx(1.5 * kt_over_c, rel=1e-12)
    assert cds_noise.banked_hold_variance([0.0, 0.5], [0.67, 0.11, 0.11, 0.11], 1e-12, 27.0) == dropped


@pytest.mark.parametrize("reset, signal, cap, temp", [
    ([], [1.0], 1e-12, 27.0),
    ([1.0], [-0.5, 1.5], 1e-12, 27.0),
    ([1.0], [float("nan")], 1e-12, 27.0),
    ([1.0], [float("inf")], 1e-12, 27.0),
    ([0.0, 0.0], [1.0], 1e-12, 27.0),
    ([1.0], [1.0], 0.0, 27.0),
    ([1.0], [1.0], -1e-12, 27.0),
    ([1.0], [1.0], float("nan"), 27.0),
    ([1.0], [1.0], 1e-12, -300.0),
    ([1.0], [1.0], 1e-12, float("nan")),
])
def test_bad_banked_hold_fails(reset, signal, cap, temp):
    with pytest.raises(NoiseInputError):
        cds_noise.banked_hold_variance(reset, signal, cap, temp)


def test_sampled_leakage_of_cds_is_i_t_over_q():
    coefficients = cds_noise.cms_coefficients([1.0], [1.0])
    instants = cds_noise.cms_instants([SHR_HOLD], [SHR_HOLD + T_CDS])
    variance = cds_noise.sampled_leakage_variance(1e-13, coefficients, instants, 1e-3)
    assert variance == pytest.approx(cds_noise.leakage_variance(1e-13, T_CDS, 1e-3), rel=1e-12)
    assert cds_noise.sampled_leakage_variance(2e-13, coefficients, instants, 1e-3) == pytest.approx(2 * variance)
    assert cds_noise.sampled_leakage_variance(1e-13, coefficients, instants, 2e-3) == pytest.approx(4 * variance)


@pytest.mark.parametrize("reset, signal, count", [
    # Samples at 1 and 2 us, then 4 and 5 us, with increments B (1 to 2), C (2 to 4) and D (4 to 5) us.
    # The held difference is a B + C + (1 - b) D, so its variance is (a^2 + 2 + (1 - b)^2) us of I / q.
    ((0.5, 0.5), (0.5, 0.5), 2.5),
    ((0.75, 0.25), (0.25, 0.75), 3.125),
    ((0.25, 0.75), (0.75, 0.25), 2.125),
])
def test_sampled_leakage_of_two_a_side_by_hand(reset, signal, count):
    coefficients = cds_noise.cms_coefficients(reset, signal)
    instants = cds_noise.cms_instants([1e-6, 2e-6], [4e-6, 5e-6])
    variance = cds_noise.sampled_leakage_variance(1.602176634e-13, coefficients, instants, 1.0)
    assert variance == pytest.approx(count, rel=1e-12)


def test_sampled_leakage_origin_drops_out_of_a_difference():
    coefficients = cds_noise.cms_coefficients((0.75, 0.25), (0.25, 0.75))
    early = cds_noise.cms_instants([1e-6, 2e-6], [4e-6, 5e-6])
    assert cds_noise.sampled_leakage_variance(1e-13, coefficients, early + 3e-6, 1e-3) == pytest.approx(
        cds_noise.sampled_leakage_variance(1e-13, coefficients, early, 1e-3), rel=1e-12)


NAN = float("nan")


@pytest.mark.parametrize("reset, signal", [
    ([], [1.0]),
    ([1.0], []),
    ([1.0, -0.1], [1.0]),
    ([1.0], [NAN]),
    ([1.0], [float("inf")]),
    ([0.0], [1.0]),
    ([[1.0]], [1.0]),
])
def test_bad_weights_fail(reset, signal):
    with pytest.raises(NoiseInputError):
        cds_noise.cms_coefficients(reset, signal)


@pytest.mark.parametrize("reset, signal", [
    ([], [4e-6]),
    ([1e-6], []),
    ([-1e-6], [4e-6]),
    ([1e-6], [NAN]),
    ([1e-6, float("inf")], [4e-6]),
    ([2e-6, 1e-6], [4e-6, 5e-6]),
    ([1e-6, 1e-6], [4e-6, 5e-6]),
    ([1e-6, 2e-6], [5e-6, 4e-6]),
    ([1e-6, 4e-6], [4e-6, 5e-6]),
    ([4e-6, 5e-6], [1e-6, 2e-6]),
])
def test_bad_instants_fail(reset, signal):
    with pytest.raises(NoiseInputError):
        cds_noise.cms_instants(reset, signal)


@pytest.mark.parametrize("coefficients, instants", [
    ([-1.0, 1.0], [0.0]),
    ([], []),
    ([-1.0, NAN], [0.0, T_CDS]),
    ([-1.0, 1.0], [0.0, float("inf")]),
    ([-1.0, 1.0], [-1e-6, T_CDS]),
    ([[-1.0, 1.0]], [[0.0, T_CDS]]),
])
def test_bad_samples_fail(coefficients, instants):
    freq = log_grid(1.0, 1e8)
    with pytest.raises(NoiseInputError):
        cds_noise.sampled_variance(freq, 1e-16 * np.ones_like(freq), coefficients, instants)
    with pytest.raises(NoiseInputError):
        cds_noise.sampled_leakage_variance(1e-13, coefficients, instants, 1e-3)


@pytest.mark.parametrize("freq, psd", [
    ([1.0, 2.0, 3.0], [1e-15, NAN, 1e-15]),
    ([1.0, 3.0, 2.0], [1e-15, 1e-15, 1e-15]),
    ([1.0, 2.0, 3.0], [1e-15, -1e-15, 1e-15]),
    ([1.0, 2.0], [1e-15]),
])
def test_bad_spectra_fail_the_sampled_variance(freq, psd):
    with pytest.raises(NoiseInputError):
        cds_noise.sampled_variance(freq, psd, [-1.0, 1.0], [0.0, T_CDS])


@pytest.mark.parametrize("refine", [0, 2.5, None])
def test_bad_refinement_fails(refine):
    with pytest.raises(NoiseInputError):
        cds_noise.sampled_variance([1.0, 2.0], [1e-15, 1e-15], [-1.0, 1.0], [0.0, T_CDS], refine)


@pytest.mark.parametrize("current, gain", [(-1e-13, 1e-3), (NAN, 1e-3), (float("inf"), 1e-3),
                                           (1e-13, 0.0), (1e-13, -1e-3), (1e-13, NAN)])
def test_bad_sampled_leakage_fails(current, gain):
    with pytest.raises(NoiseInputError):
        cds_noise.sampled_leakage_variance(current, [-1.0, 1.0], [0.0, T_CDS], gain)


@pytest.mark.parametrize("m, n, t0", [(0, 1, 1e-6), (2, 0, 1e-6), (2.0, 1, 1e-6), (True, 1, 1e-6),
                                      (2, 1, 0.0), (2, 1, -1e-6), (2, 1, NAN)])
def test_bad_equal_spacing_fails(m, n, t0):
    with pytest.raises(NoiseInputError):
        cds_noise.equal_spacing_kernel([1e5, 1e6], m, n, t0)


def test_equal_spacing_with_a_bad_frequency_fails():
    with pytest.raises(NoiseInputError):
        cds_noise.equal_spacing_kernel([1e5, NAN], 2, 1, 1e-6)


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


# Whole runs through CMS

CMS_RESET = ([0.25] * 4, [1.625e-6 + k * 0.25e-6 for k in range(4)])
CMS_SIGNAL = ([0.25] * 4, [4.5e-6 + k * 0.25e-6 for k in range(4)])


def test_sampled_report_of_one_sample_a_side_is_the_cds_report(tmp_path):
    write_run(tmp_path, good_vectors(), GOOD_LOG)
    sampled = cds_noise.sampled_report(tmp_path, 27.0, ([1.0], [2.4e-6]), ([1.0], [2.4e-6 + T_CDS]))
    assert sampled == cds_noise.report(tmp_path, 27.0)


def test_sampled_report_of_white_samples_apart(tmp_path):
    # a 100 kHz pole correlates samples 0.25 us apart by exp(-2 pi 1e5 0.25e-6) = 0.855
    write_run(tmp_path, good_vectors(), GOOD_LOG)
    printed = dict(line.split(" = ") for line in cds_noise.sampled_report(tmp_path, 27.0, CMS_RESET, CMS_SIGNAL))
    sigma2 = 4e-16 * math.pi * 1e5 / 2
    instants = CMS_RESET[1] + CMS_SIGNAL[1]
    signs = [-0.25] * 4 + [0.25] * 4
    chain = sum(a * b * sigma2 * math.exp(-2 * math.pi * 1e5 * abs(t - u))
                for a, t in zip(signs, instants) for b, u in zip(signs, instants))
    assert float(printed["noise_chain_e"]) == pytest.approx(math.sqrt(chain) / 1e-3, rel=0.01)
    assert float(printed["noise_hold_e"]) == pytest.approx(math.sqrt(cds_noise.hold_variance(1.2e-12, 27.0)) / 1e-3,
                                                          rel=1e-3)
    # the leakage's count between the mean instants plus the spread within each side: 2.5625 us here
    leak = 1e-13 * 2.5625e-6 / 1.602176634e-19
    assert float(printed["noise_leak_e"]) == pytest.approx(math.sqrt(leak), rel=0.001)


def test_sampled_report_needs_the_bench_figures(tmp_path):
    write_run(tmp_path, good_vectors(), GOOD_LOG.replace("hold_cap_f = 1.2e-12\n", ""))
    with pytest.raises(NoiseInputError):
        cds_noise.sampled_report(tmp_path, 27.0, CMS_RESET, CMS_SIGNAL)
    write_run(tmp_path, good_vectors(), GOOD_LOG)
    with pytest.raises(NoiseInputError):
        cds_noise.sampled_report(tmp_path, 27.0, ([0.25] * 4, CMS_RESET[1][:3]), CMS_SIGNAL)

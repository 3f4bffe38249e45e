"""Model of the column's read noise and of its start-up trim."""

import math
import numbers
from dataclasses import dataclass, replace

import numpy as np

from klondike.cds_noise import (banked_hold_variance, cds_variance, cms_coefficients, cms_instants,
                                sampled_leakage_variance, sampled_variance)

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19

# rest and search codes of rtl/cal_sar.sv
REST_CODE = 16
CODE_BITS = 6
CODE_MAX = 2**CODE_BITS - 1


class ModelInputError(ValueError):
    """A block figure that is missing, not a number or outside its physical range."""


def _positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ModelInputError(f"{name} must be a positive number, not {value!r}")
    return float(value)


def _not_negative(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
        raise ModelInputError(f"{name} must be a number of at least zero, not {value!r}")
    return float(value)


def thermal_energy(temp_celsius):
    return BOLTZMANN * (temp_celsius + 273.15)


# ---- Read noise ----

def _series(name, values):
    try:
        values = tuple(values)
    except TypeError:
        raise ModelInputError(f"{name} must be a list of numbers, not {values!r}") from None
    if not values:
        raise ModelInputError(f"{name} need at least one value")
    for value in values:
        if not (isinstance(value, numbers.Real) and not isinstance(value, bool)):
            raise ModelInputError(f"{name} hold {value!r}, which is not a number")
    return tuple(_not_negative(name, float(value)) for value in values)


@dataclass(frozen=True)
class Sampling:
    """Instants (s) and weights of the samples that each hold node averages.

    The instants count from FD's reset. When both sides' weights have the same sum only their differences
    matter, and times on the line's clock will do.
    """
    reset_instants: tuple
    reset_weights: tuple
    signal_instants: tuple
    signal_weights: tuple

    def __post_init__(self):
        for side in ("reset", "signal"):
            instants = _series(f"the {side} instants", getattr(self, f"{side}_instants"))
            weights = _series(f"the {side} weights", getattr(self, f"{side}_weights"))
            if len(instants) != len(weights):
                raise ModelInputError(f"{len(weights)} {side} weights were given for {len(instants)} instants")
            if any(later <= earlier for earlier, later in zip(instants, instants[1:])):
                raise ModelInputError(f"the {side} instants must be strictly rising")
            if not sum(weights) > 0:
                raise ModelInputError(f"the {side} weights are all zero")
            object.__setattr__(self, f"{side}_instants", instants)
            object.__setattr__(self, f"{side}_weights", weights)
        if not self.signal_instants[0] > self.reset_instants[-1]:
            raise ModelInputError("the first signal sample must come after the last reset sample")

    @property
    def coefficients(self):
        return cms_coefficients(self.reset_weights, self.signal_weights)

    @property
    def instants(self):
        return cms_instants(self.reset_instants, self.signal_instants)


def cds_sampling(shr_hold, shs_hold):
    """One sample a side, at SHR's hold and at SHS's hold."""
    return Sampling((shr_hold,), (1.0,), (shs_hold,), (1.0,))


def _window(name, window):
    times = _series(f"the {name} window", window)
    if len(times) != 2 or times[1] < times[0]:
        raise ModelInputError(f"the {name} window must be (start, end), with the end not before the start")
    return times


def even_sampling(m, reset_window, signal_window):
    """M samples of weight 1/M a side, evenly from each window's start to its end (s).

    A single sample sits at the edge next to the transfer, the reset window's end and the signal
    window's start, which are the CDS instants.
    """
    if not (isinstance(m, int) and not isinstance(m, bool) and m >= 1):
        raise ModelInputError(f"the sample count must be a whole number of at least one, not {m!r}")
    reset_start, reset_end = _window("reset", reset_window)
    signal_start, signal_end = _window("signal", signal_window)

    weights = (1.0 / m,) * m
    if m == 1:
        return Sampling((reset_end,), weights, (signal_start,), weights)
    return Sampling(tuple(np.linspace(reset_start, reset_end, m)), weights,
                    tuple(np.linspace(signal_start, signal_end, m)), weights)


@dataclass
class NoiseParameters:
    follower_gm: float          # S, the conductance at COL
    follower_gain: float        # FD to COL
    c_fd: float                 # F
    amp_gain: float             # COL to OUT
    front_gamma: float          # white density at COL is 4 k T gamma / gm
    front_flicker: float        # V^2, density at COL is front_flicker / f
    front_pole_hz: float        # COL's own pole
    amp_white: float            # V^2/Hz at OUT, from the column source, the amplifier and its load
    amp_flicker: float          # V^2 at OUT, the same
    amp_noise_pole_hz: float    # that density's own pole
    amp_pole_hz: float          # closed-loop pole, COL to OUT
    hold_cap: float             # F, each hold capacitor
    fd_leak: float              # A, FD's junction leakage
    t_cds: float                # s, SHR hold to SHS hold
    temp_celsius: float
    sampling: Sampling | None = None    # samples a side, in place of t_cds

    def __post_init__(self):
        for name in ("follower_gm", "follower_gain", "c_fd", "amp_gain", "front_pole_hz", "amp_noise_pole_hz",
                     "amp_pole_hz", "hold_cap", "t_cds"):
            _positive(name, getattr(self, name))
        for name in ("front_gamma", "front_flicker", "amp_white", "amp_flicker", "fd_leak"):
            _not_negative(name, getattr(self, name))
        if not (math.isfinite(self.temp_celsius) and self.temp_celsius > -273.15):
            raise ModelInputError(f"temperature {self.temp_celsius!r} C is not a temperature")
        if not (self.sampling is None or isinstance(self.sampling, Sampling)):
            raise ModelInputError(f"the sampling must be a Sampling or None, not {self.sampling!r}")


def conversion_gain(c_fd, follower_gain, amp_gain):
    """V per electron at OUT: q / C_FD through the follower and the amplifier."""
    return ELECTRON / _positive("c_fd", c_fd) * _positive("follower_gain", follower_gain) \
        * _positive("amp_gain", amp_gain)


def one_pole(freq, pole_hz):
    """Power transfer of a single pole, 1 / (1 + (f / fp)^2)."""
    return 1.0 / (1.0 + (np.asarray(freq, dtype=float) / pole_hz) ** 2)


def front_end_density(freq, p):
    """At COL: (4 k T gamma / gm + K / f) through COL's own pole."""
    freq = np.asarray(freq, dtype=float)
    white = 4.0 * thermal_energy(p.temp_celsius) * p.front_gamma / p.follower_gm
    return (white + p.front_flicker / freq) * one_pole(freq, p.front_pole_hz)


def amplifier_density(freq, p):
    """At OUT: the amplifier block's own (w + K / f) through the pole of that density."""
    freq = np.asarray(freq, dtype=float)
    return (p.amp_white + p.amp_flicker / freq) * one_pole(freq, p.amp_noise_pole_hz)


def output_density(freq, p):
    """At OUT: the front end times A_v^2 through the loop's pole, plus the amplifier block's own.

    The amplifier block's density has a pole of its own, because the column source's part of it passes
    COL's pole as well as the loop's.
    """
    freq = np.asarray(freq, dtype=float)
    return p.amp_gain**2 * front_end_density(freq, p) * one_pole(freq, p.amp_pole_hz) + amplifier_density(freq, p)


def white_cds_variance(density, pole_hz, t_cds):
    """White density through one pole and CDS: S pi fp (1 - exp(-2 pi fp T))."""
    return density * math.pi * pole_hz * (1.0 - math.exp(-2.0 * math.pi * pole_hz * t_cds))


def flicker_cds_variance_limit(flicker, pole_hz, t_cds):
    """K / f through one pole and CDS, for 2 pi fp T >> 1: 2 K (gamma_E + ln(2 pi fp T))."""
    return 2.0 * flicker * (0.5772156649015329 + math.log(2.0 * math.pi * pole_hz * t_cds))


def spectrum_grid(pole_hz):
    """Frequencies for the CDS integral, from 1 Hz to four decades above the highest pole."""
    top = max(1e6, 1e4 * pole_hz)
    return np.logspace(0.0, math.log10(top), int(40 * math.log10(top)) + 1)


def read_noise(p):
    """Read noise in electrons rms and its parts, each as electrons rms.

    With p.sampling the samples it lists are averaged on banked hold nodes, and without it the read is
    CDS over t_cds.
    """
    gain = conversion_gain(p.c_fd, p.follower_gain, p.amp_gain)
    freq = spectrum_grid(max(p.front_pole_hz, p.amp_pole_hz, p.amp_noise_pole_hz))
    amp_only = NoiseParameters(**{**p.__dict__, "front_gamma": 0.0, "front_flicker": 0.0})
    front_only = NoiseParameters(**{**p.__dict__, "amp_white": 0.0, "amp_flicker": 0.0})

    if p.sampling is None:
        def chain_variance(params):
            return cds_variance(freq, output_density(freq, params), p.t_cds)

        hold = 2.0 * thermal_energy(p.temp_celsius) / p.hold_cap
        leak = p.fd_leak * p.t_cds / ELECTRON
    else:
        coefficients, instants = p.sampling.coefficients, p.sampling.instants

        def chain_variance(params):
            return sampled_variance(freq, output_density(freq, params), coefficients, instants)

        hold = banked_hold_variance(p.sampling.reset_weights, p.sampling.signal_weights, p.hold_cap,
                                    p.temp_celsius)
        leak = sampled_leakage_variance(p.fd_leak, coefficients, instants, gain) / gain**2

    chain = chain_variance(p)
    total = math.sqrt((chain + hold) / gain**2 + leak)
    return {
        "read_noise_e": total,
        "front_end_e": math.sqrt(chain_variance(front_only)) / gain,
        "amplifier_e": math.sqrt(chain_variance(amp_only)) / gain,
        "hold_e": math.sqrt(hold) / gain,
        "leak_e": math.sqrt(leak),
        "gain_v_per_e": gain,
    }


def noise_against_m(p, counts, reset_window, signal_window):
    """Read noise (e- rms) for each sample count, the samples spread evenly over the two windows."""
    return {m: read_noise(replace(p, sampling=even_sampling(m, reset_window, signal_window)))["read_noise_e"]
            for m in counts}


def error_pct(model, reference):
    return 100.0 * abs(model - _positive("reference", reference)) / reference


# ---- Fits of the block spectra ----

def _band(freq, psd, f_low, f_high):
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq.shape != psd.shape or freq.ndim != 1:
        raise ModelInputError("a spectrum needs one density for each frequency")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(psd))):
        raise ModelInputError("a spectrum holds a value that is not a finite number")
    keep = (freq >= f_low) & (freq <= f_high)
    if np.count_nonzero(keep) < 4:
        raise ModelInputError(f"fewer than four points between {f_low:g} and {f_high:g} Hz")
    if np.any(psd[keep] <= 0):
        raise ModelInputError("a density in the fitted band is not positive")
    return freq[keep], psd[keep]


def fit_block_density(freq, psd, f_low, f_high):
    """(w, K, fp) of psd = (w + K / f) / (1 + (f / fp)^2), least squares in relative error over the band.

    w and K follow linearly from fp, so fp is searched, on a grid from f_low to ten times f_high and then by
    golden section between the grid points around the best. The band must reach past the pole, because the
    front end's flicker corner lies near its pole and only the roll-off then separates w from the pole.
    """
    band_freq, band_psd = _band(freq, psd, f_low, f_high)
    target = np.ones_like(band_psd)

    def solve(log_pole):
        shape = one_pole(band_freq, math.exp(log_pole)) / band_psd
        rows = np.column_stack([shape, shape / band_freq])
        coefficients, *_ = np.linalg.lstsq(rows, target, rcond=None)
        return float(np.sum((rows @ coefficients - target) ** 2)), coefficients

    grid = np.linspace(math.log(f_low), math.log(10.0 * f_high), 241)
    residuals = [solve(x)[0] for x in grid]
    best = int(np.argmin(residuals))
    if best in (0, grid.size - 1):
        raise ModelInputError(f"the density shows no pole between {f_low:g} and {10 * f_high:g} Hz")
    low, high = grid[best - 1], grid[best + 1]
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if solve(left)[0] < solve(right)[0]:
            high = right
        else:
            low = left
    pole = math.exp(0.5 * (low + high))
    white, flicker = (float(value) for value in solve(math.log(pole))[1])
    if pole > f_high:
        raise ModelInputError(f"the pole at {pole:.3g} Hz lies above the fitted band, which ends at {f_high:g} Hz")
    if not (white > 0 and flicker >= 0):
        raise ModelInputError(f"the fit w = {white:.3g}, K = {flicker:.3g} is not a physical density")
    return white, flicker, pole


# ---- Trim ----

def binary_weights(lsb):
    """Bit weights (V) of an ideal binary DAC, bit 0 first."""
    return tuple(_positive("lsb", lsb) * 2**bit for bit in range(CODE_BITS))


def dac_level(code, weights):
    """Sum of the weights of the bits set in code."""
    return sum(weight for bit, weight in enumerate(weights) if (code >> bit) & 1)


def held_level(dark, code, weights):
    """Held dark level with the plates at code, dark being the level at the rest code."""
    return dark + dac_level(code, weights) - dac_level(REST_CODE, weights)


def cal_sar(dark, weights, target, trip):
    """Code that the search of rtl/cal_sar.sv ends on.

    dark is the held dark CDS level at the rest code and weights the DAC's bit steps at the hold node.
    The comparator answers high (bit cleared) when a trial leaves the level more than trip above the target.
    """
    code = 0
    for bit in reversed(range(CODE_BITS)):
        trial = code | (1 << bit)
        if not held_level(dark, trial, weights) - target > trip:
            code = trial
    return code


def cal_sar_two_pass(dark, weights, target, trip, trip_swapped):
    """Code and half-unit enable that the two-pass search of rtl/cal_sar.sv ends on.

    The first pass searches with the comparator's trip. The second runs with the held pair turned over at
    the comparator's inputs and its answer inverted, and trip_swapped is that pass's trip as the search
    sees it. The two codes' sum S gives the code (S + 1) // 2, with the half unit enabled when S is even.
    """
    total = cal_sar(dark, weights, target, trip) + cal_sar(dark, weights, target, trip_swapped)
    return (total + 1) // 2, total % 2 == 0


def trimmed_level(dark, code, weights, half, half_enabled):
    """Held dark level once INJ drives the code, and the half unit if it is enabled."""
    return held_level(dark, code, weights) + (half if half_enabled else 0.0)


@dataclass
class TrimParameters:
    dark_mean: float            # V, held dark CDS at the rest code
    dark_sigma: float           # V, its mismatch spread
    weights: tuple              # V, the DAC's bit steps at the hold node, bit 0 first
    half: float                 # V
    target: float               # V
    trip_mean: float            # V, comparator trip less the target
    trip_swapped_mean: float    # V, the same with swap up, as the search sees it after inverting cmp
    trip_sigma: float           # V, comparator's input offset spread

    def __post_init__(self):
        for name in ("dark_mean", "target", "trip_mean", "trip_swapped_mean"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise ModelInputError(f"{name} is not a finite number: {value!r}")
        if len(self.weights) != CODE_BITS:
            raise ModelInputError(f"the DAC needs {CODE_BITS} bit weights, not {len(self.weights)}")
        self.weights = tuple(_positive(f"bit {bit} weight", w) for bit, w in enumerate(self.weights))
        for name in ("dark_sigma", "trip_sigma", "half"):
            _not_negative(name, getattr(self, name))

    @property
    def lsb(self):
        return dac_level(CODE_MAX, self.weights) / CODE_MAX


def draw_columns(p, count=1000, seed=20261221):
    """Held dark levels and the trips of both passes (V) of count columns drawn with a fixed seed.

    The swap turns the held signal over but not the comparator, so its offset enters the second pass
    with the opposite sign.
    """
    if not (isinstance(count, int) and count > 0):
        raise ModelInputError(f"the draw count must be a positive integer, not {count!r}")
    rng = np.random.default_rng(seed)
    darks = p.dark_mean + p.dark_sigma * rng.standard_normal(count)
    offsets = p.trip_sigma * rng.standard_normal(count)
    return darks, p.trip_mean + offsets, p.trip_swapped_mean - offsets


def trim_draws(p, count=1000, seed=20261221):
    """Residuals (V) and codes of count drawn columns, each searched as the logic does."""
    darks, trips, trips_swapped = draw_columns(p, count, seed)
    searched = [cal_sar_two_pass(d, p.weights, p.target, t, s) for d, t, s in zip(darks, trips, trips_swapped)]
    codes = np.array([code for code, _ in searched])
    residuals = np.array([trimmed_level(d, code, p.weights, p.half, enabled)
                          for d, (code, enabled) in zip(darks, searched)]) - p.target
    return residuals, codes


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelInputError("no finite values to pick the worst from")
    return float(values[np.argmax(np.abs(values))])


def pelgrom_sigma(coefficient, width_um, length_um, count=1):
    """Threshold mismatch of one device, A / sqrt(W L), with W and L in um."""
    return _positive("coefficient", coefficient) / math.sqrt(
        _positive("width", width_um) * _positive("length", length_um) * _positive("count", count))


def combined_sigma(terms):
    """Root sum of squares of (weight, sigma) pairs."""
    total = 0.0
    for weight, sigma in terms:
        if not (math.isfinite(weight) and math.isfinite(sigma) and sigma >= 0):
            raise ModelInputError(f"a mismatch term ({weight!r}, {sigma!r}) is not finite")
        total += (weight * sigma) ** 2
    return math.sqrt(total)

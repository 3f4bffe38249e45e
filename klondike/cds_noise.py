"""Read noise through correlated double or multiple sampling, from a .noise spectrum at the amplifier output.

A read that weights samples x(t_k) by c_k filters a one-sided output density S(f) by
|sum_k c_k exp(-j 2 pi f t_k)|^2, which is 4 sin^2(pi f T) for CDS over T. The hold capacitors add their
own kT/C, and FD's leakage adds its shot noise, which BSIM4's junctions do not carry in .noise.
Run as `python3 -m klondike.cds_noise [FOLDER]` after the noise bench; FOLDER defaults to $SIGNOFF_DIR.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from klondike.sweep import check_sweep

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
RAW_FILE = "noise_devices.raw"
# FD's current noise in .noise against sqrt(2 q I) of its leakage, above which the shot term is not added
SHOT_RATIO_MAX = 0.5
LOG_FILE = "run.log"


class NoiseInputError(ValueError):
    """A spectrum or bench figure that is missing, garbled or out of range."""


def cds_weight(freq, t_cds):
    return 4.0 * np.sin(np.pi * np.asarray(freq, dtype=float) * t_cds) ** 2


def _check_spectrum(freq, psd):
    freq, psd = check_sweep(freq, psd, NoiseInputError)
    if np.any(psd < 0):
        raise NoiseInputError("a noise density is negative")
    return freq, psd


def _refine(freq, psd, steps):
    """Points between the given ones, log-log where both ends are positive, so that a straight line fits."""
    fraction = np.linspace(0.0, 1.0, steps + 1)[:-1]
    low, high = freq[:-1, None], freq[1:, None]
    fine_freq = low * (high / low) ** fraction
    start, stop = psd[:-1, None], psd[1:, None]
    positive = (start > 0) & (stop > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        logarithmic = start * (stop / start) ** (np.log(fine_freq / low) / np.log(high / low))
    linear = start + (stop - start) * (fine_freq - low) / (high - low)
    fine_psd = np.where(positive, logarithmic, linear)
    return np.append(fine_freq.ravel(), freq[-1]), np.append(fine_psd.ravel(), psd[-1])


def _check_series(name, values, minimum=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 1:
        raise NoiseInputError(f"the {name} need at least one value, in a flat list")
    if not np.all(np.isfinite(values)):
        raise NoiseInputError(f"the {name} hold a value that is not a finite number")
    if minimum is not None and np.any(values < minimum):
        raise NoiseInputError(f"the {name} hold a value below {minimum:g}")
    return values


def _check_samples(coefficients, instants):
    coefficients = _check_series("coefficients", coefficients)
    instants = _check_series("instants", instants, minimum=0.0)
    if coefficients.shape != instants.shape:
        raise NoiseInputError(f"{coefficients.size} coefficients were given for {instants.size} instants")
    return coefficients, instants


def _check_weights(side, weights):
    weights = _check_series(f"{side} weights", weights, minimum=0.0)
    if not np.sum(weights) > 0:
        raise NoiseInputError(f"the {side} weights are all zero, so that side holds nothing")
    return weights


def _check_instants(side, instants):
    instants = _check_series(f"{side} instants", instants, minimum=0.0)
    if np.any(np.diff(instants) <= 0):
        raise NoiseInputError(f"the {side} instants must be strictly rising")
    return instants


def cms_coefficients(reset_weights, signal_weights):
    """Sample weights of the held difference, reset samples first (negative), then signal samples."""
    return np.concatenate([-_check_weights("reset", reset_weights), _check_weights("signal", signal_weights)])


def cms_instants(reset_instants, signal_instants):
    """Sample instants (s) in the order of cms_coefficients, each side rising, the signal after the reset."""
    reset = _check_instants("reset", reset_instants)
    signal = _check_instants("signal", signal_instants)
    if not signal[0] > reset[-1]:
        raise NoiseInputError("the first signal sample must come after the last reset sample")
    return np.concatenate([reset, signal])


def _grouped_lags(coefficients, instants):
    """Distinct lags |t_j - t_k| with the summed weight c_j c_k of every pair at that lag.

    Lags that differ by rounding alone are merged, so equally spaced samples give few groups.
    """
    lags = np.abs(instants[:, None] - instants[None, :]).ravel()
    weights = np.outer(coefficients, coefficients).ravel()
    quantum = 1e-12 * np.max(instants) if np.max(instants) > 0 else 1.0
    _, group, counts = np.unique(np.rint(lags / quantum), return_inverse=True, return_counts=True)
    summed = np.bincount(group, weights=weights)
    centre = np.bincount(group, weights=lags) / counts
    keep = summed != 0
    return centre[keep], summed[keep]


def _cosine_pieces(freq, psd, lag):
    """Integral of S(f) cos(2 pi f lag) over each straight piece of the density, exactly.

    The sums and differences of sines go through their product forms, and cos(h) - sin(h) / h through
    its series for small h, to avoid the cancellation that a narrow piece far below 1 / lag would
    otherwise leave.
    """
    a, b = freq[:-1], freq[1:]
    start, stop = psd[:-1], psd[1:]
    if lag == 0:
        return 0.5 * (start + stop) * (b - a)
    omega = 2.0 * np.pi * lag
    half = 0.5 * omega * (b - a)
    middle = 0.5 * omega * (a + b)
    small = half < 1e-2
    safe = np.where(small, 1.0, half)
    bend = np.where(small, -half**2 / 3 + half**4 / 30 - half**6 / 840, np.cos(safe) - np.sin(safe) / safe)
    return ((start + stop) * np.cos(middle) * np.sin(half) + (stop - start) * np.sin(middle) * bend) / omega


def sampled_variance(freq, psd, coefficients, instants, refine=32):
    """Variance (V^2) of sum_k c_k x(t_k) for a one-sided density psd (V^2/Hz) given at freq (Hz).

    This is sum_jk c_j c_k times the integral of S(f) cos(2 pi f (t_j - t_k)). The density is taken as a
    straight line between refined points and each piece is integrated against each cosine exactly, so
    the kernel's ripple needs no fine grid.
    """
    if not (isinstance(refine, int) and refine >= 1):
        raise NoiseInputError(f"the refinement must be a positive integer, not {refine!r}")
    freq, psd = _check_spectrum(freq, psd)
    coefficients, instants = _check_samples(coefficients, instants)
    freq, psd = _refine(freq, psd, refine)

    pieces = np.zeros(freq.size - 1)
    for lag, weight in zip(*_grouped_lags(coefficients, instants)):
        pieces += weight * _cosine_pieces(freq, psd, lag)
    return float(np.sum(pieces))


def cds_variance(freq, psd, t_cds, refine=32):
    """Variance (V^2) of the CDS difference for a one-sided density psd (V^2/Hz) given at freq (Hz).

    The density is taken as a straight line between refined points, and each piece is integrated
    against 2 (1 - cos(2 pi f T)) exactly, so the kernel's ripple above 1/T needs no fine grid.
    """
    if not (t_cds > 0 and math.isfinite(t_cds)):
        raise NoiseInputError(f"T_CDS must be a positive time, not {t_cds!r}")
    return sampled_variance(freq, psd, (-1.0, 1.0), (0.0, t_cds), refine)


def equal_spacing_kernel(freq, m, n, t0):
    """|H|^2 of M equally weighted samples a side, T0 apart, the signal's first at (M + N - 1) T0.

    This is (4 / M^2) sin^2(w M T0 / 2) / sin^2(w T0 / 2) sin^2(w (M + N - 1) T0 / 2), from section II of
    "A Proposal of Analog Correlated Multiple Sampling with High Density Capacitors for Low Noise CMOS
    Image Sensors" (Kamoshita et al.). The ratio is taken at w T0 / 2 reduced by whole multiples of pi,
    where it tends to M^2.
    """
    for name, value in (("M", m), ("N", n)):
        if not (isinstance(value, int) and not isinstance(value, bool) and value >= 1):
            raise NoiseInputError(f"{name} must be a whole number of at least one, not {value!r}")
    if not (t0 > 0 and math.isfinite(t0)):
        raise NoiseInputError(f"T0 must be a positive time, not {t0!r}")
    freq = np.asarray(freq, dtype=float)
    if not np.all(np.isfinite(freq)):
        raise NoiseInputError("a frequency is not a finite number")

    phase = np.pi * freq * t0
    reduced = phase - np.pi * np.rint(phase / np.pi)
    tiny = np.abs(reduced) < 1e-9
    safe = np.where(tiny, 1.0, reduced)
    ratio = np.where(tiny, float(m * m), (np.sin(m * safe) / np.sin(safe)) ** 2)
    return 4.0 / m**2 * ratio * np.sin((m + n - 1) * phase) ** 2


def hold_variance(hold_cap, temp_celsius):
    """kT/C of both hold capacitors, as seen in the CDS difference (V^2)."""
    if not (hold_cap > 0 and math.isfinite(hold_cap)):
        raise NoiseInputError(f"the hold capacitance must be positive, not {hold_cap!r}")
    return 2.0 * BOLTZMANN * (temp_celsius + 273.15) / hold_cap


def leakage_variance(leak_current, t_cds, gain_v_per_electron):
    """Shot noise of FD's leakage over the CDS interval, I T / q electrons of variance, as V^2 at the output."""
    if not (leak_current >= 0 and math.isfinite(leak_current)):
        raise NoiseInputError(f"FD's leakage must be a current of at least zero, not {leak_current!r}")
    return leak_current * t_cds / ELECTRON * gain_v_per_electron**2


def banked_hold_variance(reset_weights, signal_weights, hold_cap, temp_celsius):
    """kT/C of both hold nodes (V^2) when each is a bank of units joined after sampling.

    Unit k holds the share w_k of the node's capacitance hold_cap and enters the joined node with weight
    w_k, so a node gives (sum_k w_k) kT/C. A unit of weight zero never joined and adds nothing.
    """
    reset = _check_weights("reset", reset_weights)
    signal = _check_weights("signal", signal_weights)
    if not (hold_cap > 0 and math.isfinite(hold_cap)):
        raise NoiseInputError(f"the hold capacitance must be positive, not {hold_cap!r}")
    if not (math.isfinite(temp_celsius) and temp_celsius > -273.15):
        raise NoiseInputError(f"{temp_celsius!r} C is not a temperature")
    return float(np.sum(reset) + np.sum(signal)) * BOLTZMANN * (temp_celsius + 273.15) / hold_cap


def sampled_leakage_variance(leak_current, coefficients, instants, gain_v_per_electron):
    """Shot noise of FD's leakage in sum_k c_k N(t_k), as V^2 at the output.

    N counts the electrons leaked since FD's reset, which comes before every instant, so the variance is
    (I / q) sum_jk c_j c_k min(t_j, t_k) with the instants counted from that reset. When the coefficients
    add up to zero the origin drops out, and any fixed clock will do.
    """
    if not (leak_current >= 0 and math.isfinite(leak_current)):
        raise NoiseInputError(f"FD's leakage must be a current of at least zero, not {leak_current!r}")
    if not (gain_v_per_electron > 0 and math.isfinite(gain_v_per_electron)):
        raise NoiseInputError(f"the chain gain must be positive, not {gain_v_per_electron!r}")
    coefficients, instants = _check_samples(coefficients, instants)
    pairs = np.outer(coefficients, coefficients) * np.minimum(instants[:, None], instants[None, :])
    return leak_current / ELECTRON * float(np.sum(pairs)) * gain_v_per_electron**2


def electrons_rms(variance, gain_v_per_electron):
    if not (gain_v_per_electron > 0 and math.isfinite(gain_v_per_electron)):
        raise NoiseInputError(f"the chain gain must be positive, not {gain_v_per_electron!r}")
    return math.sqrt(variance) / gain_v_per_electron


def read_raw(path):
    """All vectors of an ngspice binary raw file of one real plot, as {name: values}."""
    path = Path(path)
    if not path.is_file():
        raise NoiseInputError(f"no raw file at {path}")
    data = path.read_bytes()
    marker = data.find(b"\nBinary:\n")
    if marker < 0:
        raise NoiseInputError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) < 2 or words[0] != str(len(names)):
                raise NoiseInputError(f"{path}: garbled variable line {line!r}")
            names.append(words[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise NoiseInputError(f"{path} gives no variable or point count") from None
    if fields.get("Flags", "").split() != ["real"]:
        raise NoiseInputError(f"{path} is not a real plot")
    if len(names) != count:
        raise NoiseInputError(f"{path} names {len(names)} variables where it counts {count}")
    body = data[marker + len(b"\nBinary:\n"):]
    if len(body) != 8 * count * points:
        raise NoiseInputError(f"{path} holds {len(body)} bytes of data where {8 * count * points} were expected")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: table[:, column].copy() for column, name in enumerate(names)}


# Contributor groups, first match wins. Names are device paths under the bench. An extracted core
# renumbers its devices, so they all land in "core" there.
CONTRIBUTORS = [
    ("follower", r"xcore\.xpix0\.xmsf\."),
    ("pixel_switches", r"xcore\.xpix\d\."),
    ("ota_pair", r"xcore\.xamp\.xota\.xmin[pn]\."),
    ("ota_sinks", r"xcore\.xamp\.xota\.xms[ab]\d+\."),
    ("ota_load", r"xcore\.xamp\.xota\.xml[cd][ab]\d+\."),
    ("ota_tail", r"xcore\.xamp\.xota\.xmtail"),
    ("ota_bias", r"xcore\.xamp\.xota\."),
    ("core", r"xcore\."),
    ("source_out", r"xsrc\.xmout"),
    ("source_bias", r"xsrc\."),
    ("rest", r""),
]


def device_densities(vectors):
    """Each device's own output density (V^2/Hz), dropping the per-source vectors below it.

    ngspice names a MOS total onoise.m.PATH.MODEL with its sources as onoise.m.PATH.MODEL.id and so
    on, and a resistor onoise_NAME with onoise_NAME_thermal; a name whose parent is also a vector is
    a source.
    """
    devices = {}
    for name, values in vectors.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        parent = re.split(r"[._](?=[^._]*$)", name)[0]
        if parent in vectors:
            continue
        path = name[len("onoise.m."):] if name.startswith("onoise.m.") else name[len("onoise_"):]
        devices[path] = np.asarray(values, dtype=float) ** 2
    return devices


def group_contributors(devices):
    groups = {}
    for path, psd in devices.items():
        group = next(label for label, pattern in CONTRIBUTORS if re.match(pattern, path))
        groups[group] = groups.get(group, 0.0) + psd
    return groups


def read_noise_run(path):
    """Frequency, total output density and the contributor groups (V^2/Hz) of the noise bench's raw file."""
    vectors = read_raw(path)
    for name in ("frequency", "onoise_spectrum"):
        if name not in vectors:
            raise NoiseInputError(f"{path} has no {name} vector")
    freq = vectors["frequency"]
    total = vectors["onoise_spectrum"] ** 2
    _check_spectrum(freq, total)
    devices = device_densities(vectors)
    if not devices:
        raise NoiseInputError(f"{path} lists no device densities")
    summed = sum(devices.values())
    if not np.allclose(summed, total, rtol=0.01, atol=0.0):
        raise NoiseInputError(f"{path}: the devices do not add up to the total density")
    return freq, total, group_contributors(devices)


def read_figures(path, names):
    """The bench's own 'name = number' lines that the integration needs."""
    path = Path(path)
    if not path.is_file():
        raise NoiseInputError(f"no bench log at {path}")
    text = path.read_text(errors="replace")
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
        if not matches:
            raise NoiseInputError(f"{path} prints no '{name} = number'")
        try:
            found[name] = float(matches[-1])
        except ValueError:
            raise NoiseInputError(f"{path}: '{name}' is {matches[-1]!r}, not a number") from None
        if not math.isfinite(found[name]):
            raise NoiseInputError(f"{path}: '{name}' is not finite")
    return found


def _bench_figures(folder, extra=()):
    figures = read_figures(Path(folder) / LOG_FILE,
                           ["hold_cap_f", "chain_gain_v_per_e", "fd_leak_a", "fd_shot_ratio", *extra])
    if not figures["fd_shot_ratio"] < SHOT_RATIO_MAX:
        raise NoiseInputError(f"FD's current noise in .noise is {figures['fd_shot_ratio']:.3g} of its leakage's shot "
                              "noise, so adding I T / q would count it twice")
    return figures


def _report_lines(freq, total, groups, figures, temp_celsius, reset, signal):
    """The estimate and its parts for reset and signal samples, each a (weights, instants) pair."""
    coefficients = cms_coefficients(reset[0], signal[0])
    instants = cms_instants(reset[1], signal[1])
    gain = figures["chain_gain_v_per_e"]

    amplifier = sampled_variance(freq, total, coefficients, instants)
    hold = banked_hold_variance(reset[0], signal[0], figures["hold_cap_f"], temp_celsius)
    leak = sampled_leakage_variance(figures["fd_leak_a"], coefficients, instants, gain)
    lines = [f"noise_e = {electrons_rms(amplifier + hold + leak, gain):.4g}",
             f"noise_chain_e = {electrons_rms(amplifier, gain):.4g}",
             f"noise_hold_e = {electrons_rms(hold, gain):.4g}",
             f"noise_leak_e = {electrons_rms(leak, gain):.4g}"]

    parts = {name: sampled_variance(freq, psd, coefficients, instants) for name, psd in groups.items()}
    for name, variance in sorted(parts.items(), key=lambda item: -item[1]):
        lines.append(f"contributor_{name}_e = {electrons_rms(variance, gain):.3g}")
    return lines


def report(folder, temp_celsius):
    """The CDS estimate of the noise bench's run, SHR holding T_CDS before SHS."""
    figures = _bench_figures(folder, ["t_cds_s"])
    freq, total, groups = read_noise_run(Path(folder) / RAW_FILE)
    t_cds = figures["t_cds_s"]
    if not (t_cds > 0):
        raise NoiseInputError(f"T_CDS must be a positive time, not {t_cds!r}")
    return _report_lines(freq, total, groups, figures, temp_celsius, ([1.0], [0.0]), ([1.0], [t_cds]))


def sampled_report(folder, temp_celsius, reset, signal):
    """The estimate of the noise bench's run for reset and signal samples, each a (weights, instants) pair
    with the instants from the start of the line."""
    figures = _bench_figures(folder)
    freq, total, groups = read_noise_run(Path(folder) / RAW_FILE)
    return _report_lines(freq, total, groups, figures, temp_celsius, reset, signal)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: give the run folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        if "SIGNOFF_TEMP" not in os.environ:
            raise NoiseInputError("SIGNOFF_TEMP is not set, so the hold kT/C has no temperature")
        temp = float(os.environ["SIGNOFF_TEMP"])
        print("\n".join(report(folder, temp)))
    except (NoiseInputError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

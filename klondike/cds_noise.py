"""Read noise through correlated double sampling, from a .noise spectrum at the amplifier output.

The CDS difference of two samples taken T apart filters a one-sided output density S(f) by
|1 - exp(-j 2 pi f T)|^2 = 4 sin^2(pi f T). The hold capacitors add their own kT/C once each.
Run as `python3 -m klondike.cds_noise [FOLDER]` after the noise bench; FOLDER defaults to $SIGNOFF_DIR.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
SPECTRUM_FILE = "noise_spectrum.txt"
LOG_FILE = "run.log"


class NoiseInputError(ValueError):
    """A spectrum or bench figure that is missing, garbled or out of range."""


def cds_weight(freq, t_cds):
    return 4.0 * np.sin(np.pi * np.asarray(freq, dtype=float) * t_cds) ** 2


def _check_spectrum(freq, psd):
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq.ndim != 1 or freq.shape != psd.shape or freq.size < 2:
        raise NoiseInputError("the spectrum needs at least two points, with one density for each frequency")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(psd))):
        raise NoiseInputError("the spectrum holds a value that is not a finite number")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise NoiseInputError("frequencies must be positive and strictly rising")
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


def cds_variance(freq, psd, t_cds, refine=32):
    """Variance (V^2) of the CDS difference for a one-sided density psd (V^2/Hz) given at freq (Hz).

    The density is taken as a straight line between refined points, and each piece is integrated
    against 2 (1 - cos(2 pi f T)) exactly, so the kernel's ripple above 1/T needs no fine grid.
    """
    if not (t_cds > 0 and math.isfinite(t_cds)):
        raise NoiseInputError(f"T_CDS must be a positive time, not {t_cds!r}")
    freq, psd = _check_spectrum(freq, psd)
    freq, psd = _refine(freq, psd, refine)
    omega = 2.0 * np.pi * t_cds
    a, b = freq[:-1], freq[1:]
    start, stop = psd[:-1], psd[1:]
    slope = (stop - start) / (b - a)
    flat = (start + stop) * (b - a)
    ripple = 2.0 * ((stop * np.sin(omega * b) - start * np.sin(omega * a)) / omega
                    + slope * (np.cos(omega * b) - np.cos(omega * a)) / omega**2)
    return float(np.sum(flat - ripple))


def hold_variance(hold_cap, temp_celsius):
    """kT/C of both hold capacitors, as seen in the CDS difference (V^2)."""
    if not (hold_cap > 0 and math.isfinite(hold_cap)):
        raise NoiseInputError(f"the hold capacitance must be positive, not {hold_cap!r}")
    return 2.0 * BOLTZMANN * (temp_celsius + 273.15) / hold_cap


def electrons_rms(variance, gain_v_per_electron):
    if not (gain_v_per_electron > 0 and math.isfinite(gain_v_per_electron)):
        raise NoiseInputError(f"the chain gain must be positive, not {gain_v_per_electron!r}")
    return math.sqrt(variance) / gain_v_per_electron


def read_spectrum(path):
    """Columns written by ngspice's wrdata with wr_singlescale and wr_vecnames: frequency, then densities in V/rtHz."""
    path = Path(path)
    if not path.is_file():
        raise NoiseInputError(f"no spectrum at {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise NoiseInputError(f"{path} holds no spectrum")
    names = lines[0]
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise NoiseInputError(f"{path}:{number}: {len(words)} columns where the header names {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise NoiseInputError(f"{path}:{number}: not a number in {' '.join(words)!r}") from None
    table = np.array(rows)
    freq = table[:, 0]
    densities = {name: table[:, column] ** 2 for column, name in enumerate(names) if column > 0}
    if not any(name.endswith("spectrum") for name in densities):
        raise NoiseInputError(f"{path} has no total output spectrum column")
    for name, psd in densities.items():
        _check_spectrum(freq, psd)
    return freq, densities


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


def label(name):
    return re.sub(r"\W+", "_", re.sub(r"^onoise_", "", name.lower())).strip("_")


def report(folder, temp_celsius):
    folder = Path(folder)
    figures = read_figures(folder / LOG_FILE, ["t_cds_s", "hold_cap_f", "chain_gain_v_per_e"])
    freq, densities = read_spectrum(folder / SPECTRUM_FILE)
    total_name = next(name for name in densities if name.endswith("spectrum"))
    t_cds, gain = figures["t_cds_s"], figures["chain_gain_v_per_e"]

    amplifier = cds_variance(freq, densities[total_name], t_cds)
    hold = hold_variance(figures["hold_cap_f"], temp_celsius)
    lines = [f"noise_e = {electrons_rms(amplifier + hold, gain):.4g}",
             f"noise_chain_e = {electrons_rms(amplifier, gain):.4g}",
             f"noise_hold_e = {electrons_rms(hold, gain):.4g}"]

    parts = {name: cds_variance(freq, psd, t_cds) for name, psd in densities.items() if name != total_name}
    for name, variance in sorted(parts.items(), key=lambda item: -item[1])[:12]:
        lines.append(f"contributor_{label(name)}_e = {electrons_rms(variance, gain):.3g}")
    return lines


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

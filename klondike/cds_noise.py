"""Read noise through correlated double sampling, from a .noise spectrum at the amplifier output.

The CDS difference of two samples taken T apart filters a one-sided output density S(f) by
|1 - exp(-j 2 pi f T)|^2 = 4 sin^2(pi f T). The hold capacitors add their own kT/C once each, and FD's
leakage adds its shot noise, which BSIM4's junctions do not carry in .noise.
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
RAW_FILE = "noise_devices.raw"
# FD's current noise in .noise against sqrt(2 q I) of its leakage, above which the shot term is not added
SHOT_RATIO_MAX = 0.5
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


def leakage_variance(leak_current, t_cds, gain_v_per_electron):
    """Shot noise of FD's leakage over the CDS interval, I T / q electrons of variance, as V^2 at the output."""
    if not (leak_current >= 0 and math.isfinite(leak_current)):
        raise NoiseInputError(f"FD's leakage must be a current of at least zero, not {leak_current!r}")
    return leak_current * t_cds / ELECTRON * gain_v_per_electron**2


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


def report(folder, temp_celsius):
    folder = Path(folder)
    figures = read_figures(folder / LOG_FILE,
                           ["t_cds_s", "hold_cap_f", "chain_gain_v_per_e", "fd_leak_a", "fd_shot_ratio"])
    if not figures["fd_shot_ratio"] < SHOT_RATIO_MAX:
        raise NoiseInputError(f"FD's current noise in .noise is {figures['fd_shot_ratio']:.3g} of its leakage's shot "
                              "noise, so adding I T / q would count it twice")
    freq, total, groups = read_noise_run(folder / RAW_FILE)
    t_cds, gain = figures["t_cds_s"], figures["chain_gain_v_per_e"]

    amplifier = cds_variance(freq, total, t_cds)
    hold = hold_variance(figures["hold_cap_f"], temp_celsius)
    leak = leakage_variance(figures["fd_leak_a"], t_cds, gain)
    lines = [f"noise_e = {electrons_rms(amplifier + hold + leak, gain):.4g}",
             f"noise_chain_e = {electrons_rms(amplifier, gain):.4g}",
             f"noise_hold_e = {electrons_rms(hold, gain):.4g}",
             f"noise_leak_e = {electrons_rms(leak, gain):.4g}"]

    parts = {name: cds_variance(freq, psd, t_cds) for name, psd in groups.items()}
    for name, variance in sorted(parts.items(), key=lambda item: -item[1]):
        lines.append(f"contributor_{name}_e = {electrons_rms(variance, gain):.3g}")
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

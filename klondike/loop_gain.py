"""Loop gain and phase margin of a closed loop, from its closed-loop response.

A loop that feeds its output back to the amplifier's inverting input with a loop gain T(f) makes that
input follow the non-inverting one by

    G = T / (1 + T),   so   T = G / (1 - G).

The core-level loop bench drives the amplifier's non-inverting input alone and records G at the
inverting input, which needs no break in a loop that runs inside the drawn core. The unity-gain
frequency is where |T| first falls through 1, and the phase margin is 180 degrees plus T's phase there,
with the phase unwrapped from the lowest frequency, where a negative-feedback loop has a phase near 0.
Run as `python3 -m klondike.loop_gain [FOLDER]` after the bench; FOLDER defaults to $SIGNOFF_DIR.
"""

import os
import sys
from pathlib import Path

import numpy as np

from klondike.sweep import check_sweep

DATA_FILE = "closed_loop.txt"
# a negative-feedback loop's phase at the lowest frequency, against which a sign slip is refused
LOW_PHASE_MAX_DEG = 30.0


class LoopInputError(ValueError):
    """A response that is missing, garbled, or not that of a negative-feedback loop with a crossover."""


def read_response(path):
    """Frequency and complex response from ngspice's wrdata of one complex vector (header, then f re im)."""
    path = Path(path)
    if not path.is_file():
        raise LoopInputError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or len(lines[0].split()) != 3 or lines[0].split()[0] != "frequency":
        raise LoopInputError(f"{path} does not start with the header 'frequency NAME NAME'")
    freq, resp = [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            f, re_part, im_part = (float(x) for x in fields)
        except ValueError:
            raise LoopInputError(f"{path} line {number} is not three numbers: {line.strip()!r}") from None
        freq.append(f)
        resp.append(complex(re_part, im_part))
    return np.array(freq), np.array(resp)


def loop_from_closed(closed):
    closed = np.asarray(closed, dtype=complex)
    if np.any(closed == 1):
        raise LoopInputError("the closed-loop response is exactly 1, where the loop gain is infinite")
    return closed / (1 - closed)


def _crossing(x, y, level):
    """First index i and fraction a where y falls through level between x[i] and x[i + 1]."""
    for i in range(len(y) - 1):
        if y[i] >= level > y[i + 1]:
            return i, (y[i] - level) / (y[i] - y[i + 1])
    return None


def margins(freq, loop):
    """Unity-gain frequency (Hz), phase margin (deg) and gain margin (dB, None without a -180 crossing)."""
    freq, loop = check_sweep(freq, loop, LoopInputError, dtype=complex)
    mag_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > LOW_PHASE_MAX_DEG:
        raise LoopInputError(
            f"the loop's phase at {freq[0]:g} Hz is {phase[0]:.1f} deg, not near 0: not a negative-feedback loop"
        )
    logf = np.log10(freq)
    cross = _crossing(logf, mag_db, 0.0)
    if cross is None:
        raise LoopInputError("the loop gain never falls through 1 in the swept band")
    i, a = cross
    ugf = 10 ** (logf[i] + a * (logf[i + 1] - logf[i]))
    pm = 180 + phase[i] + a * (phase[i + 1] - phase[i])
    gm = None
    cross = _crossing(logf, phase, -180.0)
    if cross is not None:
        j, b = cross
        gm = -(mag_db[j] + b * (mag_db[j + 1] - mag_db[j]))
    return ugf, pm, gm


def report(folder):
    freq, closed = read_response(Path(folder) / DATA_FILE)
    ugf, pm, gm = margins(freq, loop_from_closed(closed))
    lines = [f"ugf_az_mhz = {ugf / 1e6:.6g}", f"pm_az_deg = {pm:.6g}"]
    if gm is not None:
        lines.append(f"gm_az_db = {gm:.6g}")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: give the run folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        print("\n".join(report(folder)))
    except LoopInputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

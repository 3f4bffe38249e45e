#!/usr/bin/env python3
"""Writes doc/comparator_seeds.md from a `make comparator-seeds` run.

    python3 scripts/comparator_seeds.py RUN_FOLDER COMMAND > doc/comparator_seeds.md
"""

import re
import statistics
import sys
from pathlib import Path

SEEDS = 20
TRIP = re.compile(r"(?m)^trip_mv = (\S+)\s*$")


class SeedRunError(RuntimeError):
    """A seed whose run is missing or printed no trip."""


def trip(folder):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise SeedRunError(f"{log} is missing")
    found = TRIP.findall(log.read_text(errors="replace"))
    if len(found) != 1:
        raise SeedRunError(f"{log} prints {len(found)} trip values, not one")
    try:
        return float(found[0])
    except ValueError:
        raise SeedRunError(f"{log} prints a trip that is not a number ({found[0]})") from None


def seed_folder(runs, swap, seed):
    matches = sorted(Path(runs).glob(f"spec/comparator/tt_*swap_{swap}.0_*_sample_{seed}"))
    if len(matches) != 1:
        raise SeedRunError(f"{len(matches)} run folders for seed {seed} with swap {swap}")
    return matches[0]


def seed_trips(runs, seeds=SEEDS):
    """(seed, trip with swap low, trip with swap high, their mean) in mV for each seed."""
    rows = []
    for seed in range(1, seeds + 1):
        normal = trip(seed_folder(runs, 0, seed))
        swapped = trip(seed_folder(runs, 1, seed))
        rows.append((seed, normal, swapped, (normal + swapped) / 2))
    return rows


def summary(values):
    return statistics.mean(values), statistics.stdev(values), min(values), max(values)


def document(rows, command):
    out = ["# Comparator offset over the mismatch seeds", "",
           "The trim comparator decides the sign of (OUTS - OUTR) - (REFS - REFR), and the search runs once with",
           "its inputs as drawn and once with each pair's two nodes swapped, reading the second answer inverted.",
           "The comparator's own offset moves the two trip points in opposite directions, so the search, which",
           "averages the two codes, sees their mean. The table gives the comparator bench's trip point at tt in",
           "both states for each of the 20 mismatch seeds, with a 0 mV target and OUTR at VCM + 35 mV. The",
           "comparator, the hold pairs, the DAC and the column source are simulated from their schematics.",
           "The runs came from this command (`make comparator-seeds` writes its runs under build/):", "",
           "```", command, "```", "",
           "| seed | trip, swap low | trip, swap high | mean |", "|---|---|---|---|"]
    for seed, normal, swapped, mean in rows:
        out.append(f"| {seed} | {normal:+.2f} mV | {swapped:+.2f} mV | {mean:+.2f} mV |")
    out += ["", "| trip | mean | standard deviation | lowest | highest |", "|---|---|---|---|---|"]
    for label, column in (("swap low", 1), ("swap high", 2), ("mean of the two", 3)):
        mean, sigma, low, high = summary([row[column] for row in rows])
        out.append(f"| {label} | {mean:+.2f} mV | {sigma:.2f} mV | {low:+.2f} mV | {high:+.2f} mV |")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: comparator_seeds.py RUN_FOLDER COMMAND", file=sys.stderr)
        return 2
    try:
        rows = seed_trips(argv[1])
    except SeedRunError as error:
        print(f"comparator_seeds: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(document(rows, " ".join(argv[2].split())))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

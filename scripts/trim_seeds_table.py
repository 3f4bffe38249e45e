#!/usr/bin/env python3
"""Markdown table of trim runs from `signoff sim ... trim` logs: python3 scripts/trim_seeds_table.py LOG..."""

import re
import sys

FIGURES = ("dark_untrimmed_mv", "dark_err_mv", "code", "cal_us")
LIMIT_MV = 12.0


class TableError(ValueError):
    """A log that holds no trim run, or a run line that cannot be read."""


def parse_line(line):
    """(settings, figures) of one bench line 'trim CORNER SETTINGS: name=value, ...'."""
    match = re.match(r"trim (\S+)((?: [^:]+)?): (.*)$", line)
    if not match:
        raise TableError(f"not a trim run line: {line!r}")
    corner, settings, body = match.group(1), match.group(2).split(), match.group(3)
    values = {}
    for item in body.split(", "):
        name, _, value = item.partition("=")
        if name in FIGURES:
            try:
                values[name] = float(value)
            except ValueError:
                raise TableError(f"{name} is {value!r} in {line!r}") from None
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise TableError(f"no {', '.join(missing)} in {line!r}")
    found = dict(item.split("=", 1) for item in settings if "=" in item)
    seed = re.search(r"(?:sample|seed)[=_ ]?(\d+)", " ".join(settings))
    target = float(found.get("target_mv", "60"))
    return {"corner": corner, "seed": int(seed.group(1)) if seed else None, "target_mv": target}, values


def read_runs(paths):
    """The runs of the logs, and the row lines of any run that gave no value."""
    runs, failed = [], []
    for path in paths:
        with open(path, errors="replace") as log:
            for line in log:
                if line.startswith("trim "):
                    runs.append(parse_line(line.rstrip("\n")))
                elif line.startswith("row ") and "not measured" in line:
                    failed.append(line.strip())
    if not runs and not failed:
        raise TableError(f"no trim run in {', '.join(paths)}")
    return runs, failed


def extreme_seeds(runs):
    """Seeds with the highest and the lowest untrimmed output, in that order."""
    seeded = [(settings["seed"], values["dark_untrimmed_mv"]) for settings, values in runs if settings["seed"]]
    if not seeded:
        return None
    highest = max(seeded, key=lambda pair: pair[1])[0]
    lowest = min(seeded, key=lambda pair: pair[1])[0]
    return highest, lowest


def table(runs, failed=()):
    lines = ["| run | target | untrimmed | code | trimmed error | calibration |", "|---|---|---|---|---|---|"]
    order = sorted(runs, key=lambda run: (run[0]["seed"] or 0, run[0]["target_mv"]))
    for settings, values in order:
        name = f"seed {settings['seed']}" if settings["seed"] else f"{settings['corner']} nominal"
        lines.append(f"| {name} | {settings['target_mv']:g} mV | {values['dark_untrimmed_mv']:+.1f} mV | "
                     f"{values['code']:.0f} | {values['dark_err_mv']:+.1f} mV | {values['cal_us']:.1f} us |")
    lines += [f"| run failed | | | | {line} | |" for line in failed]
    if not runs:
        return "\n".join(lines) + "\n"
    errors = [values["dark_err_mv"] for _, values in runs]
    worst = max(errors, key=abs)
    missed = sum(abs(error) > LIMIT_MV for error in errors)
    lines.append("")
    lines.append(f"{len(runs)} runs, trimmed error from {min(errors):+.1f} to {max(errors):+.1f} mV "
                 f"(worst {worst:+.1f} mV), {missed} beyond {LIMIT_MV:g} mV.")
    extremes = extreme_seeds(runs)
    if extremes:
        lines.append(f"Highest untrimmed output: seed {extremes[0]}. Lowest: seed {extremes[1]}.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: trim_seeds_table.py LOG...", file=sys.stderr)
        return 2
    try:
        sys.stdout.write(table(*read_runs(argv)))
    except (TableError, OSError) as error:
        print(f"trim_seeds_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

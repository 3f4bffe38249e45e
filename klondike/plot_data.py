"""Figures, traces and deck timing that the datasheet plots take from a sign-off run folder."""

import json
import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from klondike import cds_noise

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
REQUIRED_CORNER = "tt"

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
               "f": 1e-15}


class PlotInputError(ValueError):
    """A run file, figure or deck line that a plot needs and that is missing or garbled."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise PlotInputError(f"no {path}")
    return path.read_text(errors="replace")


def spice_number(text):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise PlotInputError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def deck_param(deck, name):
    """The one value that the deck's .param lines give a parameter, as a number."""
    values = re.findall(rf"(?im)^\s*\.param\b[^\n]*?\b{re.escape(name)}\s*=\s*([^\s{{}}]+)", deck)
    if not values:
        raise PlotInputError(f"the deck sets no .param {name}")
    numbers = {spice_number(value) for value in values}
    if len(numbers) > 1:
        raise PlotInputError(f"the deck sets .param {name} to several values: {', '.join(values)}")
    return numbers.pop()


def deck_value(deck, token):
    """A source argument: a plain number or a parameter in braces."""
    braced = re.fullmatch(r"\{\s*(\w+)\s*\}", token)
    if braced:
        return deck_param(deck, braced.group(1))
    return spice_number(token)


# ---- Run folders ----

def corner_folders(run, bench):
    """The bench's corner folders in the run, and the corners that the run did not include.

    Only a corner whose folder is absent counts as not included. The typical corner must be there.
    """
    root = Path(run) / "spec" / bench
    found = {corner: root / corner for corner in CORNERS if (root / corner).is_dir()}
    if REQUIRED_CORNER not in found:
        raise PlotInputError(f"no {bench} run at {REQUIRED_CORNER}: {root / REQUIRED_CORNER} is missing")
    return found, [corner for corner in CORNERS if corner not in found]


def figures(folder, names, log="run.log"):
    try:
        return cds_noise.read_figures(Path(folder) / log, names)
    except cds_noise.NoiseInputError as error:
        raise PlotInputError(str(error)) from None


def netlist_note(folder):
    """Which netlist the bench's blocks ran, from the cells.spice that signoff writes into its folder."""
    text = read_text(Path(folder) / "cells.spice")
    if not text.startswith("* The cells of bench"):
        raise PlotInputError(f"{Path(folder) / 'cells.spice'} is not a bench's cell list")
    extracted = re.findall(r"(?m)^\* (\w+), extracted\b", text)
    if not extracted:
        return "every block schematic"
    return f"{', '.join(extracted)} extracted, other blocks schematic"


# ---- Settle bench ----

class SettleTiming(NamedTuple):
    rises: dict         # s, TG's rising edge in the dark and the lit line
    delays: tuple       # s, the two reads of OUT after that edge
    tg_high: float      # s, from the rising edge to the start of the falling one


def settle_timing(deck):
    """TG's rising edge before each of the dark and lit line's reads, and the reads' delays after it.

    The edges come from row 0's TG pulse and the line period, and the reads from the deck's OUT measures.
    Both lines must be read at the same delays.
    """
    line = deck_param(deck, "line")
    pulse = re.search(r"(?im)^vtg0\s+\S+\s+\S+\s+pulse\s*\(([^)]*)\)", deck)
    if not pulse:
        raise PlotInputError("the deck has no PULSE source Vtg0 for TG")
    arguments = pulse.group(1).split()
    if len(arguments) < 7:
        raise PlotInputError(f"Vtg0's PULSE has no period: ({pulse.group(1)})")
    delay = deck_value(deck, arguments[2])
    tg_high = deck_value(deck, arguments[3]) + deck_value(deck, arguments[5])
    if not math.isclose(deck_value(deck, arguments[6]), line, rel_tol=1e-9):
        raise PlotInputError("Vtg0's period is not the line period")

    rises, delays = {}, {}
    for name in ("dark", "lit"):
        instants = []
        for when in ("early", "late"):
            found = re.findall(rf"(?im)^\s*meas\s+tran\s+out_{name}_{when}\s+find\s+v\(out\)\s+at\s*=\s*(\S+)", deck)
            if len(found) != 1:
                raise PlotInputError(f"the deck reads out_{name}_{when} {len(found)} times, not once")
            instants.append(spice_number(found[0]))
        index = math.floor((instants[0] - delay) / line)
        rise = delay + index * line
        if not rise < instants[0] < instants[1] < rise + line:
            raise PlotInputError(f"the {name} line's reads are not both in the line that starts at {rise:.3g} s")
        rises[name] = rise
        delays[name] = tuple(instant - rise for instant in instants)
    if not all(math.isclose(a, b, abs_tol=1e-9) for a, b in zip(delays["dark"], delays["lit"])):
        raise PlotInputError("the dark and lit lines are read at different delays after TG rises")
    return SettleTiming(rises, delays["dark"], tg_high)


def read_wrdata(path):
    """Time and value of an ngspice wrdata file of one vector."""
    text = read_text(path)
    try:
        data = np.loadtxt(text.splitlines(), ndmin=2)
    except ValueError as error:
        raise PlotInputError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise PlotInputError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, "
                             "not time and one vector")
    if not np.all(np.isfinite(data)):
        raise PlotInputError(f"{path} holds a value that is not a finite number")
    if np.any(np.diff(data[:, 0]) < 0):
        raise PlotInputError(f"{path}: time runs backwards")
    return data[:, 0], data[:, 1]


def line_traces(time, level, rises, start, stop, points=1600):
    """Each line's level against the time since its own TG rising edge, from start to stop (s)."""
    grid = np.linspace(start, stop, points)
    traces = {}
    for name, rise in rises.items():
        if rise + start < time[0] or rise + stop > time[-1]:
            raise PlotInputError(f"the trace spans {time[0]:.3g} to {time[-1]:.3g} s, which does not hold the "
                                 f"{name} line from {rise + start:.3g} to {rise + stop:.3g} s")
        traces[name] = np.interp(grid + rise, time, level)
    return grid, traces


# ---- Read bench ----

def read_errors(folder):
    """Each lit line of the read bench as (electrons put in the well, signed charge error in %).

    The lit charges are nlit and 2 nlit from the deck. The bench's own signed errors must agree with its
    nout figures over these charges, which catches a deck that ran other charges than it now says.
    """
    folder = Path(folder)
    nlit = deck_param(read_text(folder / "run.sp"), "nlit")
    if not nlit > 0:
        raise PlotInputError(f"{folder / 'run.sp'}: nlit is {nlit:g}, not a charge")
    found = figures(folder, ["nout1_e", "nout2_e", "err_lit1_signed_pct", "err_lit2_signed_pct"])
    points = []
    for line, charge in ((1, nlit), (2, 2 * nlit)):
        nout, error = found[f"nout{line}_e"], found[f"err_lit{line}_signed_pct"]
        if not math.isclose(100 * (nout / charge - 1), error, abs_tol=0.01):
            raise PlotInputError(f"{folder}: err_lit{line}_signed_pct = {error:g} does not follow from "
                                 f"nout{line}_e = {nout:g} and {charge:g} e-")
        points.append((charge, error))
    return points


# ---- Model bench ----

def model_file(folder):
    path = Path(folder) / "model.json"
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise PlotInputError(f"{path} is not JSON: {error}") from None


def trim_residuals_mv(content, where="model.json"):
    """The trimmed dark errors of the model's drawn columns, in mV."""
    try:
        residuals = np.asarray(content["residuals_v"], dtype=float)
        count = int(content["draws"]["count"])
    except (KeyError, TypeError, ValueError) as error:
        raise PlotInputError(f"{where} has no usable residuals_v and draws count ({error})") from None
    if residuals.ndim != 1 or residuals.size != count or count == 0:
        raise PlotInputError(f"{where} holds {residuals.size} residuals for {count} draws")
    if not np.all(np.isfinite(residuals)):
        raise PlotInputError(f"{where} holds a residual that is not a finite number")
    return 1e3 * residuals


# ---- Trim bench seeds ----

def trim_seed_errors(run, corner=REQUIRED_CORNER):
    """The trim bench's dark error (mV) of each mismatch seed at the corner, empty if the run has none."""
    root = Path(run) / "spec" / "trim"
    pattern = re.compile(rf"{re.escape(corner)}(_[\w.+-]+?)?_sample_(\d+)")
    folders = sorted(folder for folder in root.glob(f"{corner}*") if pattern.fullmatch(folder.name))
    return [figures(folder, ["dark_err_mv"])["dark_err_mv"] for folder in folders]

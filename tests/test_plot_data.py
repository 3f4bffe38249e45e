import json
from pathlib import Path

import numpy as np
import pytest

from klondike import plot_data
from klondike.plot_data import PlotInputError

ROOT = Path(__file__).resolve().parent.parent

SETTLE_DECK = """title
.param line=10u
Vtg0 tg0_src 0 PULSE(0 {vdd} 2.5u 5n 5n 0.195u {line})
.control
meas tran out_dark_early find v(out) at=14.5u
meas tran out_dark_late find v(out) at=19.5u
meas tran out_lit_early find v(out) at=24.5u
meas tran out_lit_late find v(out) at=29.5u
.endc
"""


# SPICE numbers and deck parameters

@pytest.mark.parametrize("text, value", [("10u", 1e-5), ("2.5e-6", 2.5e-6), ("5n", 5e-9), ("1meg", 1e6),
                                         ("3m", 3e-3), ("200", 200.0), ("0.195us", 1.95e-7)])
def test_spice_numbers(text, value):
    assert plot_data.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["{vdd}", "u5", "", "1.2.3"])
def test_garbled_spice_number(text):
    with pytest.raises(PlotInputError):
        plot_data.spice_number(text)


def test_deck_param_among_others():
    deck = ".param nref=200 nlit=350\n.csparam nlit={nlit}\nalterparam nlit = 10\n"
    assert plot_data.deck_param(deck, "nlit") == 350
    assert plot_data.deck_param(deck, "nref") == 200


def test_deck_param_missing_or_ambiguous():
    with pytest.raises(PlotInputError, match="no .param nlit"):
        plot_data.deck_param(".param nref=200\n", "nlit")
    with pytest.raises(PlotInputError, match="several values"):
        plot_data.deck_param(".param nlit=200\n.param nlit=400\n", "nlit")


# Settle bench timing

def test_settle_timing_from_the_deck():
    timing = plot_data.settle_timing(SETTLE_DECK)
    assert timing.rises["dark"] == pytest.approx(12.5e-6)
    assert timing.rises["lit"] == pytest.approx(22.5e-6)
    assert timing.delays == pytest.approx((2e-6, 7e-6))
    assert timing.tg_high == pytest.approx(0.2e-6)


def test_settle_timing_of_the_project_bench():
    deck = (ROOT / "benches" / "settle.sp").read_text() + (ROOT / "benches" / "levels.spice").read_text()
    timing = plot_data.settle_timing(deck)
    assert timing.rises == pytest.approx({"dark": 12.5e-6, "lit": 22.5e-6})
    assert timing.delays == pytest.approx((1.995e-6, 7e-6))


def test_settle_reads_at_other_delays_in_the_two_lines():
    with pytest.raises(PlotInputError, match="different delays"):
        plot_data.settle_timing(SETTLE_DECK.replace("at=24.5u", "at=25u"))


def test_settle_deck_without_a_read():
    deck = "\n".join(line for line in SETTLE_DECK.splitlines() if "out_lit_late" not in line)
    with pytest.raises(PlotInputError, match="out_lit_late"):
        plot_data.settle_timing(deck)


def test_settle_deck_without_tg():
    with pytest.raises(PlotInputError, match="Vtg0"):
        plot_data.settle_timing(SETTLE_DECK.replace("Vtg0", "Vtg9"))


# Traces

def test_line_traces_against_the_rising_edge(tmp_path):
    path = tmp_path / "settle_out.txt"
    time = np.linspace(0, 30e-6, 3001)
    path.write_text("".join(f" {t:.10e}  {t * 1e5:.10e} \n" for t in time))
    time, level = plot_data.read_wrdata(path)
    grid, traces = plot_data.line_traces(time, level, {"dark": 12.5e-6, "lit": 22.5e-6}, -0.5e-6, 7.4e-6, 80)
    assert grid[0] == pytest.approx(-0.5e-6)
    assert traces["dark"] == pytest.approx((grid + 12.5e-6) * 1e5)
    assert traces["lit"] == pytest.approx((grid + 22.5e-6) * 1e5)


def test_trace_that_ends_too_early():
    time = np.linspace(0, 25e-6, 100)
    with pytest.raises(PlotInputError, match="lit"):
        plot_data.line_traces(time, time, {"dark": 12.5e-6, "lit": 22.5e-6}, -0.5e-6, 7.4e-6)


@pytest.mark.parametrize("text", ["0 1\n1e-9 nan\n", "0 1 2 3\n1 1 2 3\n", "0 1\n1e-9 x\n", "0 1\n",
                                  "2e-9 1\n1e-9 1\n"])
def test_garbled_wrdata(tmp_path, text):
    path = tmp_path / "settle_out.txt"
    path.write_text(text)
    with pytest.raises(PlotInputError):
        plot_data.read_wrdata(path)


def test_missing_wrdata(tmp_path):
    with pytest.raises(PlotInputError, match="no "):
        plot_data.read_wrdata(tmp_path / "settle_out.txt")


# Read bench

READ_LOG = """k_uv_per_e = 137.069
nout1_e = 186.784
nout2_e = 374.134
err_lit1_signed_pct = -6.60786
err_lit2_signed_pct = -6.46642
"""


def read_folder(tmp_path, deck=".param nref=200 nlit=200\n", log=READ_LOG):
    folder = tmp_path / "read" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    (folder / "run.log").write_text(log)
    return folder


def test_read_errors(tmp_path):
    points = plot_data.read_errors(read_folder(tmp_path))
    assert points == [(200.0, pytest.approx(-6.60786)), (400.0, pytest.approx(-6.46642))]


def test_read_deck_that_names_other_charges(tmp_path):
    with pytest.raises(PlotInputError, match="does not follow"):
        plot_data.read_errors(read_folder(tmp_path, deck=".param nref=200 nlit=400\n"))


def test_read_log_without_a_figure(tmp_path):
    log = READ_LOG.replace("nout2_e = 374.134\n", "")
    with pytest.raises(PlotInputError, match="nout2_e"):
        plot_data.read_errors(read_folder(tmp_path, log=log))


def test_read_log_with_a_garbled_figure(tmp_path):
    log = READ_LOG.replace("-6.46642", "-6.4e-")
    with pytest.raises(PlotInputError, match="not a number"):
        plot_data.read_errors(read_folder(tmp_path, log=log))


# Corners and netlists

def test_corners_the_run_did_not_include(tmp_path):
    for corner in ("tt", "ff_hot"):
        (tmp_path / "spec" / "read" / corner).mkdir(parents=True)
    found, missing = plot_data.corner_folders(tmp_path, "read")
    assert list(found) == ["tt", "ff_hot"]
    assert missing == ["ss_cold", "ss_hot", "ff_cold"]


def test_typical_corner_is_never_skipped(tmp_path):
    (tmp_path / "spec" / "read" / "ss_cold").mkdir(parents=True)
    with pytest.raises(PlotInputError, match="no read run at tt"):
        plot_data.corner_folders(tmp_path, "read")


def test_netlist_note(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench read\n* core, extracted by the project\n"
                                          ".subckt core a b\n.ends\n* colsrc\n.subckt colsrc a\n.ends\n")
    assert plot_data.netlist_note(tmp_path) == "core extracted, other blocks schematic"
    (tmp_path / "cells.spice").write_text("* The cells of bench read\n* core\n.subckt core a b\n.ends\n")
    assert plot_data.netlist_note(tmp_path) == "every block schematic"


def test_netlist_note_without_a_cell_list(tmp_path):
    with pytest.raises(PlotInputError):
        plot_data.netlist_note(tmp_path)
    (tmp_path / "cells.spice").write_text(".subckt core a b\n.ends\n")
    with pytest.raises(PlotInputError, match="cell list"):
        plot_data.netlist_note(tmp_path)


# Model and trim seeds

def test_trim_residuals_in_millivolts():
    content = {"residuals_v": [0.001, -0.0025], "draws": {"count": 2}}
    assert plot_data.trim_residuals_mv(content) == pytest.approx([1.0, -2.5])


@pytest.mark.parametrize("content", [{"residuals_v": [0.001], "draws": {"count": 2}},
                                     {"residuals_v": [0.001, None], "draws": {"count": 2}},
                                     {"draws": {"count": 2}},
                                     {"residuals_v": [], "draws": {"count": 0}}])
def test_unusable_trim_residuals(content):
    with pytest.raises(PlotInputError):
        plot_data.trim_residuals_mv(content)


def test_model_file_that_is_not_json(tmp_path):
    (tmp_path / "model.json").write_text('{"residuals_v": [0.001,')
    with pytest.raises(PlotInputError, match="not JSON"):
        plot_data.model_file(tmp_path)
    (tmp_path / "model.json").write_text(json.dumps({"residuals_v": [0.001], "draws": {"count": 1}}))
    assert plot_data.trim_residuals_mv(plot_data.model_file(tmp_path)) == pytest.approx([1.0])


def test_trim_seeds(tmp_path):
    for name, value in (("tt_sample_2", -1.5), ("tt_target_mv_0.0_sample_1", 2.0), ("tt", 9.0),
                        ("ss_cold_sample_1", 9.0)):
        folder = tmp_path / "spec" / "trim" / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"dark_err_mv = {value}\n")
    assert sorted(plot_data.trim_seed_errors(tmp_path)) == [-1.5, 2.0]
    assert plot_data.trim_seed_errors(tmp_path / "other") == []


def test_trim_seed_without_its_figure(tmp_path):
    folder = tmp_path / "spec" / "trim" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("cal_us = 30\n")
    with pytest.raises(PlotInputError, match="dark_err_mv"):
        plot_data.trim_seed_errors(tmp_path)

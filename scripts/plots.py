#!/usr/bin/env python3
"""Datasheet plots from a sign-off run: python3 scripts/plots.py [RUN_FOLDER] [PLOT_FOLDER]"""

import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from klondike import cds_noise, model  # noqa: E402
from klondike import plot_data as data  # noqa: E402
from klondike.plot_data import PlotInputError  # noqa: E402

LIMIT_TRIM_MV = 12.0
LIMIT_CHARGE_PCT = 5.0
LIMIT_SETTLE_MV = 1.0
DPI = 100

# settle plot window around TG's rising edge
SETTLE_BEFORE_S = 0.5e-6
SETTLE_AFTER_LAST_READ_S = 0.4e-6


def skipped(plot, missing):
    if missing:
        print(f"plots: {plot}: the run holds no {', '.join(missing)}, drawn without them")


def figure_done(fig, path, note):
    """Writes the figure with its source note under the axes."""
    lines = textwrap.wrap(note, width=int(18 * fig.get_figwidth()))
    fig.text(0.01, 0.012, "\n".join(lines), fontsize=6.5, color="dimgray", ha="left", va="bottom")
    line_height = 6.5 * 1.25 / 72
    fig.tight_layout(rect=(0, (0.05 + line_height * len(lines)) / fig.get_figheight(), 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"wrote {path}")


def corner_list(corners):
    return ", ".join(corners)


# ---- Inputs ----

def load_noise(run):
    folder = run / "spec" / "noise" / data.REQUIRED_CORNER
    model_folder = run / "spec" / "model" / data.REQUIRED_CORNER
    try:
        freq, total, groups = cds_noise.read_noise_run(folder / cds_noise.RAW_FILE)
    except cds_noise.NoiseInputError as error:
        raise PlotInputError(str(error)) from None
    content = data.model_file(model_folder)
    try:
        params = model.NoiseParameters(**content["noise"])
    except (KeyError, TypeError, model.ModelInputError) as error:
        raise PlotInputError(f"{model_folder / 'model.json'} holds no usable noise parameters ({error})") from None
    figures = data.figures(folder, ["t_cds_s", "chain_gain_v_per_e"])
    return {"freq": freq, "total": total, "groups": groups, "model": params,
            "t_cds": figures["t_cds_s"], "gain": figures["chain_gain_v_per_e"],
            "netlist": data.netlist_note(folder), "model_netlist": data.netlist_note(model_folder)}


def load_trim(run):
    folders, missing = data.corner_folders(run, "model")
    residuals = {corner: data.trim_residuals_mv(data.model_file(folder), folder / "model.json")
                 for corner, folder in folders.items()}
    return {"residuals": residuals, "missing": missing, "seeds": data.trim_seed_errors(run),
            "netlist": data.netlist_note(folders[data.REQUIRED_CORNER])}


def load_settle(run):
    folders, missing = data.corner_folders(run, "settle")
    settle = {corner: data.figures(folder, ["settle_mv"])["settle_mv"] for corner, folder in folders.items()}
    corner = max(settle, key=lambda name: abs(settle[name]))
    folder = folders[corner]
    timing = data.settle_timing(data.read_text(folder / "run.sp"))
    time, level = data.read_wrdata(folder / "settle_out.txt")
    last_read = max(timing.delays)
    grid, lines = data.line_traces(time, level, timing.rises, -SETTLE_BEFORE_S,
                                   last_read + SETTLE_AFTER_LAST_READ_S)
    reads = {name: np.interp([rise + delay for delay in timing.delays], time, level)
             for name, rise in timing.rises.items()}
    return {"corner": corner, "settle_mv": settle[corner], "corners": list(folders), "missing": missing,
            "timing": timing, "grid": grid, "lines": lines, "reads": reads, "netlist": data.netlist_note(folder)}


def load_transfer(run):
    folders, missing = data.corner_folders(run, "read")
    points = {corner: data.read_errors(folder) for corner, folder in folders.items()}
    gains = {corner: data.figures(folder, ["k_uv_per_e"])["k_uv_per_e"] for corner, folder in folders.items()}
    return {"points": points, "gains": gains, "missing": missing,
            "netlist": data.netlist_note(folders[data.REQUIRED_CORNER])}


def load_cms(run):
    folders, missing = data.corner_folders(run, "model")
    curves = {}
    for corner, folder in folders.items():
        content = data.model_file(folder)
        try:
            cms = content["cms"]
            counts = sorted(int(count) for count in cms["model_against_m"])
            curves[corner] = {"counts": counts, "model": [cms["model_against_m"][str(count)] for count in counts],
                              "cds": cms["cds_transistor_noise_e"], "cms": cms["transistor_noise_e"],
                              "reset": cms["reset_instants"], "signal": cms["signal_instants"]}
        except (KeyError, TypeError, ValueError) as error:
            raise PlotInputError(f"{folder / 'model.json'} holds no CMS noise ({error})") from None
    return {"curves": curves, "missing": missing, "netlist": data.netlist_note(folders[data.REQUIRED_CORNER])}


# ---- Figures ----

def noise_plot(noise, run, out):
    freq = noise["freq"]
    fig, density = plt.subplots(figsize=(7, 4.4))
    density.loglog(freq, np.sqrt(noise["total"]) * 1e9, color="black", label="total (transistors)")
    for name, psd in sorted(noise["groups"].items(), key=lambda item: -float(np.max(item[1]))):
        density.loglog(freq, np.sqrt(psd) * 1e9, linewidth=0.9, label=name.replace("_", " "))
    density.loglog(freq, np.sqrt(model.output_density(freq, noise["model"])) * 1e9, "k--", linewidth=1.0,
                   label="model")
    density.set_xlim(10, 1e8)
    density.set_ylim(1e-2, 1e5)
    density.set_xlabel("frequency (Hz)")
    density.set_ylabel(r"density at OUT (nV/$\sqrt{\mathrm{Hz}}$)")
    density.grid(True, which="major", alpha=0.3)

    # CDS weighting on its own axis
    weight = density.twinx()
    fine = np.logspace(1, 8, 20000)
    weight.semilogx(fine, cds_noise.cds_weight(fine, noise["t_cds"]), color="tab:gray", alpha=0.45,
                    linewidth=0.6, label=r"CDS weighting $4\,\sin^2(\pi f T_\mathrm{CDS})$ (right axis)")
    weight.set_ylabel(r"CDS power weighting $4\,\sin^2(\pi f T_\mathrm{CDS})$ (V$^2$/V$^2$)", color="dimgray")
    weight.tick_params(axis="y", colors="dimgray")
    weight.set_ylim(0, 8)

    handles, labels = density.get_legend_handles_labels()
    extra_handles, extra_labels = weight.get_legend_handles_labels()
    density.legend(handles + extra_handles, labels + extra_labels, fontsize=6.5, loc="lower left")
    density.set_title(f"Output noise at tt, T_CDS = {noise['t_cds'] * 1e6:.2f} us, "
                      f"chain gain {noise['gain'] * 1e6:.0f} uV/e- at OUT", fontsize=9)
    note = (f"Transistors: noise bench (benches/noise.sp), {noise['netlist']}. Dashed: model, from the "
            f"model bench's block decks ({noise['model_netlist']}). Run {run}, tt.")
    figure_done(fig, out / "noise_density.png", note)


def cms_plot(cms, run, out):
    fig, axis = plt.subplots(figsize=(7, 3.9))
    for index, (corner, curve) in enumerate(cms["curves"].items()):
        color = f"C{index}"
        axis.plot(curve["counts"], curve["model"], "-o", color=color, markersize=3, linewidth=1.0,
                  label=f"{corner}, model")
        axis.plot([1, 4], [curve["cds"], curve["cms"]], "s", color=color, markersize=6, fillstyle="none",
                  label=f"{corner}, transistors (CDS at M = 1, CMS at M = 4)")
    axis.set_xscale("log", base=2)
    axis.set_xticks([1, 2, 4, 8], ["1", "2", "4", "8"])
    axis.set_xlabel("samples a side, M")
    axis.set_ylabel("read noise (e- rms, estimate)")
    axis.set_ylim(bottom=0)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=6, ncol=2, loc="lower left")
    tt = cms["curves"][data.REQUIRED_CORNER]
    axis.set_title(f"Read noise against M: reset samples {tt['reset'][0] * 1e6:.2f} to {tt['reset'][-1] * 1e6:.2f} us, "
                   f"signal samples {tt['signal'][0] * 1e6:.2f} to {tt['signal'][-1] * 1e6:.2f} us", fontsize=9)
    note = (f"Model: model bench, the samples spread evenly over the CMS windows, M = 1 at the windows' inner "
            f"ends. Squares: the transistors' estimates, CDS (T_CDS = 2.1 us) at M = 1 and CMS at M = 4 with "
            f"the bank-weight bench's weights, {cms['netlist']}. Run {run}.")
    figure_done(fig, out / "cms_noise.png", note)


def trim_plot(trim, run, out):
    fig, axis = plt.subplots(figsize=(7, 3.9))
    every = np.concatenate([*trim["residuals"].values(), trim["seeds"]])
    reach = max(LIMIT_TRIM_MV + 3.0, np.ceil(np.max(np.abs(every))) + 1.0)
    bins = np.arange(-reach, reach + 0.25, 0.5)
    for corner, residuals in trim["residuals"].items():
        axis.hist(residuals, bins=bins, histtype="step", label=f"model, {corner}")
    if trim["seeds"]:
        axis.plot(trim["seeds"], np.full(len(trim["seeds"]), 2.0), "k|", markersize=12,
                  label=f"trim bench, {len(trim['seeds'])} seeds, tt")
    for edge in (-LIMIT_TRIM_MV, LIMIT_TRIM_MV):
        axis.axvline(edge, color="red", linestyle=":")
        axis.annotate(f"limit {edge:+.0f} mV", xy=(edge, 1.0), xycoords=("data", "axes fraction"),
                      xytext=(3 if edge > 0 else -3, -4), textcoords="offset points", rotation=90,
                      ha="left" if edge > 0 else "right", va="top", fontsize=7, color="red")
    axis.set_xlabel("trimmed dark level minus target (mV)")
    axis.set_ylabel("columns in 0.5 mV bins")
    axis.set_xlim(bins[0], bins[-1])
    right_limit = (LIMIT_TRIM_MV - bins[0]) / (bins[-1] - bins[0])
    axis.legend(fontsize=7, loc="upper right", bbox_to_anchor=(right_limit - 0.01, 1.0))
    counts = sorted({residuals.size for residuals in trim["residuals"].values()})
    axis.set_title(f"Trim residual, model of {' and '.join(f'{count:,}' for count in counts)} drawn columns "
                   f"per corner", fontsize=9)
    seeds = " Ticks: trim bench (benches/trim.sp) on transistors." if trim["seeds"] else ""
    note = (f"Model: model bench, with the DAC, dark level and comparator from block decks "
            f"({trim['netlist']}).{seeds} Run {run}, {corner_list(trim['residuals'])}.")
    figure_done(fig, out / "trim_residuals.png", note)


def settle_plot(settle, run, out):
    grid = settle["grid"] * 1e6
    lines = settle["lines"]
    delays = [delay * 1e6 for delay in settle["timing"].delays]
    fig, axis = plt.subplots(figsize=(7, 4.4))
    axis.axvspan(0, settle["timing"].tg_high * 1e6, color="gold", alpha=0.3, label="TG high")
    for name, trace in lines.items():
        axis.plot(grid, trace, label=f"OUT, {name} line")
        axis.plot(delays, settle["reads"][name], "o", color=axis.lines[-1].get_color(), markersize=4)
    top = max(np.max(trace) for trace in lines.values())
    axis.set_ylim(0, 1.3 * top)
    axis.set_xlabel("time after TG's rising edge (us)")
    axis.set_ylabel("OUT (V)")

    # lit minus dark, against its value at the last read
    step = axis.twinx()
    final = settle["reads"]["lit"][-1] - settle["reads"]["dark"][-1]
    difference = 1e3 * (lines["lit"] - lines["dark"] - final)
    step.plot(grid, difference, color="black", linewidth=0.9,
              label=f"lit - dark, less its value at read {len(delays)} (right axis)")
    read_differences = 1e3 * (settle["reads"]["lit"] - settle["reads"]["dark"] - final)
    step.plot(delays, read_differences, "ko", markersize=4)
    for edge in (-LIMIT_SETTLE_MV, LIMIT_SETTLE_MV):
        step.axhline(edge, color="red", linestyle=":", linewidth=0.8)
    step.annotate(f"settling limit \u00b1{LIMIT_SETTLE_MV:g} mV at read 1", xy=(grid[-1], -LIMIT_SETTLE_MV),
                  xytext=(-3, -2), textcoords="offset points", ha="right", va="top", fontsize=7, color="red")
    step.set_ylim(-3, 3)
    step.set_ylabel("lit - dark, from its value at the last read (mV)")

    for number, delay in enumerate(delays, start=1):
        axis.axvline(delay, color="gray", linestyle="--", linewidth=0.8)
        axis.annotate(f"read {number}, TG + {delay:g} us", xy=(delay, 0.02), xycoords=("data", "axes fraction"),
                      xytext=(-3, 0), textcoords="offset points", rotation=90, ha="right", va="bottom",
                      fontsize=7, color="dimgray")
    handles, labels = axis.get_legend_handles_labels()
    extra_handles, extra_labels = step.get_legend_handles_labels()
    axis.legend(handles + extra_handles, labels + extra_labels, fontsize=7, loc="upper right", ncol=2)
    axis.set_title(f"Settling at {settle['corner']}, the worst corner of the run: "
                   f"{settle['settle_mv']:.3g} mV between the reads", fontsize=9)
    rises = ", ".join(f"{name} {rise * 1e6:g} us" for name, rise in settle["timing"].rises.items())
    note = (f"Settle bench (benches/settle.sp), {settle['netlist']}. TG rises at {rises}. "
            f"Run {run}, {corner_list(settle['corners'])}.")
    figure_done(fig, out / "settling.png", note)


def transfer_plot(transfer, run, out):
    fig, axis = plt.subplots(figsize=(6, 4))
    charges = []
    for corner, points in transfer["points"].items():
        charge, error = zip(*points)
        charges += charge
        axis.plot(charge, error, "o-", markersize=4,
                  label=f"{corner} (k = {transfer['gains'][corner]:.0f} uV/e- at COL)")
    errors = [error for points in transfer["points"].values() for _, error in points]
    reach = max(LIMIT_CHARGE_PCT + 1.5, 1.15 * max(abs(error) for error in errors))
    axis.set_xlim(0, 1.2 * max(charges))
    axis.set_ylim(-reach, reach)
    for edge in (-LIMIT_CHARGE_PCT, LIMIT_CHARGE_PCT):
        axis.axhline(edge, color="red", linestyle=":")
        axis.annotate(f"limit {edge:+.0f} %", xy=(0, edge), xycoords=("axes fraction", "data"), xytext=(4, 2),
                      textcoords="offset points", ha="left", va="bottom", fontsize=7, color="red")
    axis.axhline(0, color="gray", linewidth=0.6)
    axis.set_xticks([0, *sorted(set(charges))])
    axis.set_xlabel("electrons put in the well, N (lit lines N1 and 2 N1)")
    axis.set_ylabel("charge error, N_out / N - 1 (%)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="best")
    axis.set_title("Read transfer: charge read back through CDS against charge put in", fontsize=9)
    note = (f"Read bench (benches/read.sp), {transfer['netlist']}. "
            f"Run {run}, {corner_list(transfer['points'])}.")
    figure_done(fig, out / "read_transfer.png", note)


def main(argv):
    if len(argv) > 3:
        print("usage: plots.py [RUN_FOLDER] [PLOT_FOLDER]", file=sys.stderr)
        return 2
    run = Path(argv[1]) if len(argv) > 1 else Path("build/signoff/column")
    out = Path(argv[2]) if len(argv) > 2 else Path("doc/plots")
    if not (run / "spec").is_dir():
        print(f"plots: no {run / 'spec'}, so {run} is no sign-off run of signoff/column.toml", file=sys.stderr)
        return 1

    # every input is read before the first figure is written
    loads = {"noise_density.png": load_noise, "trim_residuals.png": load_trim, "settling.png": load_settle,
             "read_transfer.png": load_transfer, "cms_noise.png": load_cms}
    inputs = {}
    for name, load in loads.items():
        try:
            inputs[name] = load(run)
        except PlotInputError as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            return 1
    noise, trim, settle, transfer, cms = inputs.values()

    if not trim["seeds"]:
        print(f"plots: trim_residuals.png: the run holds no trim bench seeds at {data.REQUIRED_CORNER}, "
              "drawn without them")
    skipped("trim_residuals.png", trim["missing"])
    skipped("settling.png", settle["missing"])
    skipped("read_transfer.png", transfer["missing"])
    skipped("cms_noise.png", cms["missing"])

    out.mkdir(parents=True, exist_ok=True)
    noise_plot(noise, run, out)
    trim_plot(trim, run, out)
    settle_plot(settle, run, out)
    transfer_plot(transfer, run, out)
    cms_plot(cms, run, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

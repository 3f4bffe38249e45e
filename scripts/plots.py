#!/usr/bin/env python3
"""Datasheet plots from a sign-off run of signoff/column.toml.

    python3 scripts/plots.py [RUN_FOLDER] [PLOT_FOLDER]

RUN_FOLDER defaults to build/signoff/column and PLOT_FOLDER to doc/plots.
"""

import csv
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from klondike import cds_noise, model  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
LIMIT_TRIM_MV = 12.0
# TG's falling edge in lines 1 (dark) and 2 (lit) of the settle bench
SETTLE_TG_FALL = {"dark": 12.7e-6, "lit": 22.7e-6}
SETTLE_SPAN = 7.3e-6


def values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"plots: no {path}; run signoff on signoff/column.toml first")
    with open(path) as handle:
        return list(csv.DictReader(handle))


def row_values(table, row):
    return {entry["where"]: float(entry["value"]) for entry in table if entry["row"] == row}


def bench_figure(folder, name):
    return cds_noise.read_figures(folder / "run.log", [name])[name]


def figure_done(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
    print(f"wrote {path}")


def noise_plot(run, out):
    folder = run / "spec" / "noise" / "tt"
    freq, total, groups = cds_noise.read_noise_run(folder / cds_noise.RAW_FILE)
    t_cds = bench_figure(folder, "t_cds_s")
    gain = bench_figure(folder, "chain_gain_v_per_e")

    fig, density = plt.subplots(figsize=(7, 4.2))
    density.loglog(freq, np.sqrt(total) * 1e9, color="black", label="total (transistors)")
    for name, psd in sorted(groups.items(), key=lambda item: -float(np.max(item[1]))):
        density.loglog(freq, np.sqrt(psd) * 1e9, linewidth=0.9, label=name.replace("_", " "))
    model_file = run / "spec" / "model" / "tt" / "model.json"
    if model_file.is_file():
        params = model.NoiseParameters(**json.loads(model_file.read_text())["noise"])
        density.loglog(freq, np.sqrt(model.output_density(freq, params)) * 1e9, "k--", linewidth=1.0,
                       label="model")
    density.set_xlim(10, 1e8)
    density.set_ylim(1e-2, 1e5)
    density.set_xlabel("frequency (Hz)")
    density.set_ylabel("density at OUT (nV/sqrt(Hz))")
    density.grid(True, which="major", alpha=0.3)
    weight = density.twinx()
    fine = np.logspace(1, 8, 20000)
    weight.semilogx(fine, cds_noise.cds_weight(fine, t_cds), color="tab:gray", alpha=0.4, linewidth=0.6)
    weight.set_ylabel("CDS weight 4 sin^2(pi f T)")
    weight.set_ylim(0, 8)
    density.legend(fontsize=7, loc="lower left")
    density.set_title(f"Output noise at tt, extracted core, T_CDS = {t_cds * 1e6:.2f} us, "
                      f"{gain * 1e6:.0f} uV/e-", fontsize=9)
    figure_done(fig, out / "noise_density.png")


def trim_plot(run, out, table):
    fig, axis = plt.subplots(figsize=(7, 3.8))
    bins = np.arange(-15, 15.25, 0.5)
    for corner in CORNERS:
        path = run / "spec" / "model" / corner / "model.json"
        if path.is_file():
            residuals = 1e3 * np.array(json.loads(path.read_text())["residuals_v"])
            axis.hist(residuals, bins=bins, histtype="step", label=f"model {corner}")
    seeds = list(row_values(table, "dark_trim_seeds").values())
    if seeds:
        axis.plot(seeds, np.full(len(seeds), 2.0), "k|", markersize=12, label="20 seeds (transistors, tt)")
    for edge in (-LIMIT_TRIM_MV, LIMIT_TRIM_MV):
        axis.axvline(edge, color="red", linestyle=":")
    axis.set_xlabel("trimmed dark level minus target (mV)")
    axis.set_ylabel("draws of 1,000")
    axis.legend(fontsize=7)
    axis.set_title("Trim residual, model draws per corner", fontsize=9)
    figure_done(fig, out / "trim_residuals.png")


def settle_plot(run, out, table):
    settling = row_values(table, "settling")
    corner = max(settling, key=lambda where: abs(settling[where]))
    data = np.loadtxt(run / "spec" / "settle" / corner / "settle_out.txt")
    time, level = data[:, 0], data[:, 1]
    fig, axis = plt.subplots(figsize=(7, 3.8))
    grid = np.linspace(-0.3e-6, SETTLE_SPAN, 800)
    lines = {name: np.interp(grid + start, time, level) for name, start in SETTLE_TG_FALL.items()}
    step = axis.twinx()
    for name, trace in lines.items():
        axis.plot(grid * 1e6, trace, label=f"OUT, {name} line")
    difference = 1e3 * (lines["lit"] - lines["dark"])
    step.plot(grid * 1e6, difference - difference[-1], color="black", linewidth=0.9,
              label="lit - dark, less its value at +7 us")
    step.set_ylim(-3, 3)
    step.set_ylabel("difference from final (mV)")
    for marker in (2.0, 7.0):
        axis.axvline(marker, color="gray", linestyle=":")
    axis.set_xlabel("time after TG falls (us)")
    axis.set_ylabel("OUT (V)")
    axis.legend(fontsize=7, loc="upper right")
    step.legend(fontsize=7, loc="lower right")
    axis.set_title(f"Settling at {corner} ({settling[corner]:.3g} mV), extracted core", fontsize=9)
    figure_done(fig, out / "settling.png")


def transfer_plot(run, out):
    fig, axis = plt.subplots(figsize=(5.5, 4))
    for corner in CORNERS:
        folder = run / "spec" / "read" / corner
        deck = (folder / "run.sp").read_text()
        nlit = float(re.search(r"nlit=([0-9.eE+-]+)", deck).group(1))
        points = [0.0, bench_figure(folder, "nout1_e"), bench_figure(folder, "nout2_e")]
        axis.plot([0.0, nlit, 2 * nlit], points, "o-", label=corner, markersize=4)
    top = axis.get_xlim()[1]
    axis.plot([0, top], [0, top], "k:", linewidth=0.8, label="N_out = N")
    axis.set_xlabel("electrons in the well, N")
    axis.set_ylabel("electrons read, N_out")
    axis.legend(fontsize=7)
    axis.set_title("Read transfer, extracted core", fontsize=9)
    figure_done(fig, out / "read_transfer.png")


def main(argv):
    run = Path(argv[1]) if len(argv) > 1 else Path("build/signoff/column")
    out = Path(argv[2]) if len(argv) > 2 else Path("doc/plots")
    out.mkdir(parents=True, exist_ok=True)
    table = values(run)
    noise_plot(run, out)
    trim_plot(run, out, table)
    settle_plot(run, out, table)
    transfer_plot(run, out)


if __name__ == "__main__":
    main(sys.argv)

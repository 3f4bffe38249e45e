"""Model bench: block simulations at the corner, then the model against the transistors.

Run by signoff as a command bench with $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR and $SIGNOFF_TEMP set.
"""

import json
import math
from dataclasses import replace
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from klondike import cds_noise, model

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# bank weights and sample instants that benches/banks.sp prints, unit 1 first
BANK_UNITS = 4
WEIGHT_NAMES = [f"w_{side}{unit}" for side in "rs" for unit in range(1, BANK_UNITS + 1)]
INSTANT_NAMES = ["t_r1_s", "t_r4_s", "t_s1_s", "t_s4_s"]
# sample counts of the model's noise against M
SAMPLE_COUNTS = (1, 2, 4, 8)

# the column's dark target, VTGT - VCM in benches/levels.spice and the decks
TARGET_V = 0.060
DRAWS = 1000
DRAW_SEED = 20261221

# Line timing of the column: SHR holds 0.1 us before TG rises at 2.5 us, and SHS holds 2.0 us after it
SHR_HOLD_S = 2.4e-6
SHS_HOLD_S = 4.5e-6
T_CDS_S = SHS_HOLD_S - SHR_HOLD_S

# Fit bands of the block densities, through their poles near 1 MHz. OUT's starts at 1 kHz, below which the
# amplifier's flicker noise bends away from 1 / f.
FRONT_BAND_HZ = (100.0, 5e6)
AMP_BAND_HZ = (1e3, 5e6)

# COL in the amplifier's deck must land where the follower holds it
COL_LEVEL_TOLERANCE_V = 0.010

# spectra that the block decks write
FRONT_RAW = "col_noise.raw"
AMP_RAW = "out_noise.raw"


class BenchError(RuntimeError):
    """A block simulation that did not run to its end or printed no figure."""


# ---- Decks ----

def prepare_deck(deck, header, netlist, out_path, control=None, params=None, overrides=None):
    """The deck with the corner's header and netlist first, its own includes made absolute, and the
    hand-written core dropped (the netlist carries the core that the corner simulates). params sets the
    values of parameters that the deck's .param lines define, and overrides redefines parameters of its
    included files after the deck's own lines, where ngspice takes the last definition."""
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise BenchError(f"{deck} is empty")
    text = [lines[0], f".include {header}", f".include {netlist}"]
    unset = dict(params or {})
    for line in lines[1:]:
        if re.match(r"\s*\.param\b", line, re.IGNORECASE):
            for name in list(unset):
                line, found = re.subn(rf"\b{re.escape(name)}\s*=\s*[^\s{{}}]+", f"{name}={unset[name]}", line)
                if found:
                    del unset[name]
        include = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if include:
            target = include.group(1).replace("$ROOT", str(ROOT))
            path = (Path(deck).parent / target).resolve()
            if path == (ROOT / "cells" / "core.spice").resolve():
                continue
            line = f".include {path}"
        if line.strip().lower() == ".end":
            text.extend(f".param {name}={value}" for name, value in (overrides or {}).items())
            if control:
                text.extend(control)
        text.append(line)
    if unset:
        raise BenchError(f"{deck} defines no parameter {', '.join(sorted(unset))}")
    Path(out_path).write_text("\n".join(text) + "\n")


def run_deck(deck, folder, header, netlist, control=None, params=None, overrides=None):
    """Runs one deck in its own folder and returns the folder; a failed run raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    prepare_deck(deck, header, netlist, folder / "run.sp", control, params, overrides)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice ended with {result.returncode} on {deck} (see {folder / 'run.log'})")
    errors = [line for line in text.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if errors:
        raise BenchError(f"{deck}: {errors[0].strip()}")
    return folder


def figures(folder, names):
    try:
        return cds_noise.read_figures(Path(folder) / "run.log", names)
    except cds_noise.NoiseInputError as error:
        raise BenchError(str(error)) from None


# ---- Netlist ----

def subckt_lines(netlist, name):
    """Device lines of one subcircuit, continuation lines joined."""
    text = Path(netlist).read_text(errors="replace")
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s+(.*?)^\.ends", text)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {name}")
    joined = re.sub(r"\n\+", " ", match.group(1))
    return joined.splitlines()[1:]


def _size(value):
    value = value.strip("'\"")
    scale = 1e-6 if value.lower().endswith("u") else 1.0
    return float(value.rstrip("uU")) * scale


def mos_devices(lines):
    """(name, drain, gate, source, model, W um, L um, count) of each kit MOS in the lines."""
    devices = []
    for line in lines:
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        model_name = words[5].lower()
        if not re.match(r"sky130_fd_pr__[np]fet_", model_name):
            continue
        params = dict(re.findall(r"\b(w|l|mult|m)\s*=\s*(\S+)", line.lower()))
        if "w" not in params or "l" not in params:
            raise BenchError(f"device {words[0]} gives no W or L")
        count = _size(params.get("mult", "1")) * _size(params.get("m", "1"))
        devices.append((words[0].lower(), words[1].lower(), words[2].lower(), words[3].lower(), model_name,
                        _size(params["w"]), _size(params["l"]), count))
    return devices


def matching_coefficients(header):
    """The kit's threshold matching coefficients (V um) by device name, from models_global.spice."""
    text = Path(header).read_text(errors="replace")
    match = re.search(r"(?m)^\.include\s+(\S*models_global\.spice)", text)
    if not match:
        raise BenchError("the header includes no models_global.spice")
    table = {}
    for name, value in re.findall(r"sw_mm_vth0_(sky130_fd_pr__\w+)\s*=\s*([-+0-9.eE]+)",
                                  Path(match.group(1)).read_text(errors="replace")):
        table[name.lower()] = float(value)
    if not table:
        raise BenchError("models_global.spice gives no threshold matching coefficient")
    return table


def coefficient(table, model_name):
    if model_name not in table:
        raise BenchError(f"the kit gives no matching coefficient for {model_name}")
    return table[model_name]


# ---- Comparator offset ----

def classify_comparator(devices, inputs=("inp1", "inn1", "inp2", "inn2")):
    """Role of each comparator device in its input offset: switch, follower, follower_bias, pair, tail, latch.

    A device with its channel on an input is a swap switch, and the node on its other side is a
    follower gate. Switches carry no DC current, so they add no offset.
    """
    roles = {}
    follower_out = {}
    gates = set(inputs)
    for name, drain, gate, source, *_ in devices:
        if drain in inputs or source in inputs:
            roles[name] = "switch"
            gates.add(source if drain in inputs else drain)
    for name, drain, gate, source, *_ in devices:
        if name not in roles and gate in gates:
            roles[name] = "follower"
            follower_out[name] = source
    outputs = set(follower_out.values())
    pair_sources = set()
    for name, drain, gate, source, *_ in devices:
        if name in roles:
            continue
        if gate in outputs:
            roles[name] = "pair"
            pair_sources.add(source)
        elif (drain in outputs or source in outputs) and gate not in outputs:
            roles[name] = "follower_bias"
    drain_gate = {(drain, gate) for name, drain, gate, source, *_ in devices}
    for name, drain, gate, source, *_ in devices:
        if name in roles:
            continue
        if drain in pair_sources:
            roles[name] = "tail"
        elif (gate, drain) in drain_gate:
            roles[name] = "latch"
    if not follower_out or "pair" not in roles.values():
        raise BenchError("the comparator shows no input followers or no input pair")
    return roles, follower_out


def comparator_sigma(devices, roles, follower_out, ops, table, target):
    """Input-referred offset sigma (V) of the comparator and each role's part.

    Followers count one to one. A bias unit moves its follower by gm_b / gm_f times its threshold step.
    A pair device counts through the follower's gain. A tail unit changes its pair's gain, which matters
    in proportion to the target. A latch device is divided by the pair's gain during evaluation, taken as
    (gm / I) of the pair times the latch device's threshold.
    """
    by_node = {}
    for name, node in follower_out.items():
        by_node[node] = name
    node_of = {name: (drain, gate, source) for name, drain, gate, source, *_ in devices}

    def op(name, key):
        value = ops.get((name, key))
        if value is None or not math.isfinite(value):
            raise BenchError(f"the comparator's operating point gives no {key} for {name}")
        return value

    def follower_gain(follower):
        node = follower_out[follower]
        load = op(follower, "gds") + sum(op(n, "gds") for n, r in roles.items()
                                          if r == "follower_bias" and node in node_of[n][::2])
        return op(follower, "gm") / (op(follower, "gm") + load)

    pairs = [n for n, r in roles.items() if r == "pair"]
    pair_gm_over_id = np.mean([op(n, "gm") / abs(op(n, "id")) for n in pairs])
    tail_current = {}
    for name, role in roles.items():
        if role == "tail":
            tail_current[node_of[name][0]] = tail_current.get(node_of[name][0], 0.0) + abs(op(name, "id"))

    parts = {}
    for name, drain, gate, source, model_name, width, length, count in devices:
        role = roles.get(name)
        if role in (None, "switch"):
            continue
        sigma = model.pelgrom_sigma(coefficient(table, model_name), width, length, count)
        if role == "follower":
            weight = 1.0
        elif role == "follower_bias":
            follower = by_node[drain if drain in by_node else source]
            weight = op(name, "gm") / op(follower, "gm")
        elif role == "pair":
            weight = 1.0 / follower_gain(by_node[gate])
        elif role == "tail":
            weight = target * op(name, "gm") / tail_current[drain]
        else:
            weight = 1.0 / (pair_gm_over_id * abs(op(name, "vth")))
        parts.setdefault(role, []).append((weight, sigma))
    sigmas = {role: model.combined_sigma(terms) for role, terms in parts.items()}
    return math.sqrt(sum(s**2 for s in sigmas.values())), sigmas


def comparator_op_control(devices, instance="xhold.xcmp"):
    lines = [".control", "op"]
    for name, *_rest in devices:
        model_name = _rest[3]
        for key in ("gm", "gds", "id", "vth"):
            lines.append(f"print @m.{instance}.{name}.m{model_name}[{key}]")
    lines.append(".endc")
    return lines


def read_ops(folder, devices, instance="xhold.xcmp"):
    text = (Path(folder) / "run.log").read_text(errors="replace")
    ops = {}
    for name, *_rest in devices:
        model_name = _rest[3]
        for key in ("gm", "gds", "id", "vth"):
            vector = f"@m.{instance}.{name}.m{model_name}[{key}]"
            match = re.search(rf"(?m)^{re.escape(vector)}\s*=\s*(\S+)", text)
            if not match:
                raise BenchError(f"the operating point prints no {vector}")
            ops[(name, key)] = float(match.group(1))
    return ops


# ---- The bench ----

def column_tg(netlist):
    """W and L (um) and model of row 0's transfer gate, the core's MOS whose gate is tg0."""
    for name, drain, gate, source, model_name, width, length, count in mos_devices(subckt_lines(netlist, "core")):
        if gate == "tg0":
            return model_name, width, length, count
    for name, drain, gate, source, model_name, width, length, count in mos_devices(subckt_lines(netlist, "pixel")):
        if gate == "tg":
            return model_name, width, length, count
    raise BenchError("no transfer gate found on tg0 in the core")


def block_spectrum(folder, raw_name):
    """Frequency and density (V^2/Hz) of a block deck's .noise run."""
    vectors = cds_noise.read_raw(Path(folder) / raw_name)
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise BenchError(f"{raw_name} lacks the frequency or the density")
    return vectors["frequency"], vectors["onoise_spectrum"] ** 2


def amplifier_drive(front):
    """Parameters of the amplifier's deck: the follower's 1/gm, from a source below COL by its current's drop."""
    gm = front["follower_gm_s"]
    if not (gm > 0 and math.isfinite(gm)):
        raise BenchError(f"the follower's gm is {gm!r} S, so the amplifier's deck has no source impedance")
    if not front["col_current_a"] > 0:
        raise BenchError(f"the column current is {front['col_current_a']!r} A")
    return {"r_follower": f"{1.0 / gm:.6g}", "v_drive": f"{front['col_dc_v'] - front['col_current_a'] / gm:.6g}"}


def check_col_level(amplifier_col, follower_col):
    if abs(amplifier_col - follower_col) > COL_LEVEL_TOLERANCE_V:
        raise BenchError(f"COL sits at {amplifier_col:.4g} V in the amplifier's deck and at {follower_col:.4g} V "
                         "behind the follower")


def noise_parameters(front_dir, amp_dir, hold_dir, temp):
    """The model's parameters, each from the deck of its own block."""
    front = figures(front_dir, ["fd_leak_a", "c_fd_f", "follower_gain", "follower_gm_s"])
    amp = figures(amp_dir, ["amp_gain", "amp_pole_hz"])
    hold = figures(hold_dir, ["hold_cap_f"])

    front_white, front_flicker, front_pole = model.fit_block_density(
        *block_spectrum(front_dir, FRONT_RAW), *FRONT_BAND_HZ)
    amp_white, amp_flicker, amp_noise_pole = model.fit_block_density(
        *block_spectrum(amp_dir, AMP_RAW), *AMP_BAND_HZ)
    gamma = front_white * front["follower_gm_s"] / (4.0 * model.thermal_energy(temp))

    return model.NoiseParameters(
        follower_gm=front["follower_gm_s"], follower_gain=front["follower_gain"], c_fd=front["c_fd_f"],
        amp_gain=amp["amp_gain"], front_gamma=gamma, front_flicker=front_flicker, front_pole_hz=front_pole,
        amp_white=amp_white, amp_flicker=amp_flicker, amp_noise_pole_hz=amp_noise_pole,
        amp_pole_hz=amp["amp_pole_hz"], hold_cap=hold["hold_cap_f"], fd_leak=front["fd_leak_a"], t_cds=T_CDS_S,
        temp_celsius=temp)


def fit_errors(front_dir, amp_dir, params):
    """Signed rms error (%) of each fitted block density against its own spectrum, both through CDS.

    The front end is compared as it reaches OUT, through the amplifier's gain and pole.
    """
    freq, col = block_spectrum(front_dir, FRONT_RAW)
    through = params.amp_gain**2 * model.one_pole(freq, params.amp_pole_hz)
    front = (cds_noise.cds_variance(freq, through * model.front_end_density(freq, params), params.t_cds)
             / cds_noise.cds_variance(freq, through * col, params.t_cds))
    freq, out = block_spectrum(amp_dir, AMP_RAW)
    amp = (cds_noise.cds_variance(freq, model.amplifier_density(freq, params), params.t_cds)
           / cds_noise.cds_variance(freq, out, params.t_cds))
    return 100.0 * (math.sqrt(front) - 1.0), 100.0 * (math.sqrt(amp) - 1.0)


def bank_sampling(bank):
    """The CMS sampling of the bank-weight deck's figures: the units of a side hold evenly spaced from its
    first instant to its last.

    Each side's weights are divided by their sum, the bank's CMS gain, so that the noise is referred to
    the input through the gain that the signal sees.
    """

    def side(name):
        weights = [bank[f"w_{name}{unit}"] for unit in range(1, BANK_UNITS + 1)]
        gain = sum(weights)
        if not gain > 0:
            raise BenchError(f"the {name} bank's weights {weights} have no positive sum")
        weights = tuple(weight / gain for weight in weights)
        first, last = bank[f"t_{name}1_s"], bank[f"t_{name}{BANK_UNITS}_s"]
        if not last > first:
            raise BenchError(f"the {name} bank's last instant {last!r} s is not after its first {first!r} s")
        instants = tuple(first + (last - first) * unit / (BANK_UNITS - 1) for unit in range(BANK_UNITS))
        return weights, instants
    (reset_weights, reset_instants), (signal_weights, signal_instants) = side("r"), side("s")
    return model.Sampling(reset_instants=reset_instants, reset_weights=reset_weights,
                          signal_instants=signal_instants, signal_weights=signal_weights)


def run_noise_blocks(header, netlist, work):
    """Runs the hold, front-end and amplifier decks and returns their folders."""
    hold_dir = run_deck(BENCHES / "model" / "hold.sp", work / "hold", header, netlist)
    front_dir = run_deck(BENCHES / "model" / "front_end.sp", work / "front_end", header, netlist)
    front = figures(front_dir, ["follower_gm_s", "col_dc_v", "col_current_a"])
    amp_dir = run_deck(BENCHES / "model" / "amplifier.sp", work / "amplifier", header, netlist,
                       params=amplifier_drive(front))
    check_col_level(figures(amp_dir, ["amp_col_dc_v"])["amp_col_dc_v"], front["col_dc_v"])
    return front_dir, amp_dir, hold_dir


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        work = Path(os.environ["SIGNOFF_DIR"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 2

    try:
        lines = run(header, netlist, work, temp)
    except (BenchError, model.ModelInputError, cds_noise.NoiseInputError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def run(header, netlist, work, temp):
    out = []

    # the transistors' estimate, as the noise bench makes it, and nothing else from that run
    noise_dir = run_deck(BENCHES / "noise.sp", work / "noise", header, netlist)
    transistor = cds_noise.report(noise_dir, temp)
    transistor_e = float(re.match(r"noise_e = (\S+)", transistor[0]).group(1))

    # model noise from the decks of its blocks
    front_dir, amp_dir, hold_dir = run_noise_blocks(header, netlist, work)
    noise_params = noise_parameters(front_dir, amp_dir, hold_dir, temp)
    noise = model.read_noise(noise_params)
    front_fit_err, amp_fit_err = fit_errors(front_dir, amp_dir, noise_params)
    out += [f"transistor_noise_e = {transistor_e:.4g}",
            f"model_noise_e = {noise['read_noise_e']:.4g}",
            f"noise_err_pct = {model.error_pct(noise['read_noise_e'], transistor_e):.3g}",
            f"model_front_end_e = {noise['front_end_e']:.3g}",
            f"model_amplifier_e = {noise['amplifier_e']:.3g}",
            f"model_hold_e = {noise['hold_e']:.3g}",
            f"model_leak_e = {noise['leak_e']:.3g}",
            f"conversion_gain_uv_per_e = {1e6 * noise['gain_v_per_e']:.4g}",
            f"model_cg_col_uv_per_e = {1e6 * noise['gain_v_per_e'] / noise_params.amp_gain:.4g}",
            f"follower_gm_us = {1e6 * noise_params.follower_gm:.4g}",
            f"col_current_ua = {1e6 * figures(front_dir, ['col_current_a'])['col_current_a']:.4g}",
            f"c_fd_ff = {1e15 * noise_params.c_fd:.4g}",
            f"front_gamma = {noise_params.front_gamma:.3g}",
            f"front_flicker_v2 = {noise_params.front_flicker:.4g}",
            f"front_pole_mhz = {1e-6 * noise_params.front_pole_hz:.3g}",
            f"amp_gain = {noise_params.amp_gain:.4g}",
            f"amp_pole_mhz = {1e-6 * noise_params.amp_pole_hz:.3g}",
            f"amp_white_v2_per_hz = {noise_params.amp_white:.4g}",
            f"amp_flicker_v2 = {noise_params.amp_flicker:.4g}",
            f"amp_noise_pole_mhz = {1e-6 * noise_params.amp_noise_pole_hz:.3g}",
            f"hold_cap_pf = {1e12 * noise_params.hold_cap:.4g}",
            f"t_cds_us = {1e6 * noise_params.t_cds:.3g}",
            f"fd_leak_fa = {1e15 * noise_params.fd_leak:.4g}",
            f"front_fit_err_pct = {front_fit_err:.3g}",
            f"amp_fit_err_pct = {amp_fit_err:.3g}"]

    # CMS: the transistors' estimate for the printed weights and instants, against the CDS one
    sampling = bank_sampling(figures(run_deck(BENCHES / "banks.sp", work / "banks", header, netlist),
                                     WEIGHT_NAMES + INSTANT_NAMES))
    cms_dir = run_deck(BENCHES / "noise.sp", work / "noise_cms", header, netlist, overrides={"cms": 1})
    cms = cds_noise.sampled_report(cms_dir, temp, (sampling.reset_weights, sampling.reset_instants),
                                   (sampling.signal_weights, sampling.signal_instants))
    cms_transistor_e = float(re.match(r"noise_e = (\S+)", cms[0]).group(1))

    # and the model's, from the same block decks with the weights and instants
    cms_model = model.read_noise(replace(noise_params, sampling=sampling))
    reset_window = (sampling.reset_instants[0], sampling.reset_instants[-1])
    signal_window = (sampling.signal_instants[0], sampling.signal_instants[-1])
    against_m = model.noise_against_m(noise_params, SAMPLE_COUNTS, reset_window, signal_window)
    out += [f"cms_transistor_noise_e = {cms_transistor_e:.4g}",
            f"cms_noise_ratio = {cms_transistor_e / transistor_e:.4g}",
            f"cms_model_noise_e = {cms_model['read_noise_e']:.4g}",
            f"cms_noise_err_pct = {model.error_pct(cms_model['read_noise_e'], cms_transistor_e):.3g}",
            f"cms_model_hold_e = {cms_model['hold_e']:.3g}",
            f"cms_model_leak_e = {cms_model['leak_e']:.3g}"]
    out += [f"cms_transistor_{line}" for line in cms[1:4]]
    out += [f"model_noise_m{count}_e = {value:.4g}" for count, value in against_m.items()]

    # trim: the DAC, the held dark level and the comparator
    bit_names = [f"dac_bit{bit}_v" for bit in range(model.CODE_BITS)]
    dac = figures(run_deck(BENCHES / "model" / "dac.sp", work / "dac", header, netlist),
                  bit_names + ["dac_half_v"])
    dark = figures(run_deck(BENCHES / "model" / "dark.sp", work / "dark", header, netlist),
                   ["dark_held_v", "tg_gate_weight"])
    trip = figures(run_deck(BENCHES / "comparator.sp", work / "comparator", header, netlist), ["trip_mv"])
    trip_swapped = figures(run_deck(BENCHES / "comparator.sp", work / "comparator_swapped", header, netlist,
                                    params={"swap": 1}), ["trip_mv"])

    table = matching_coefficients(header)
    devices = mos_devices(subckt_lines(netlist, "strongarm"))
    roles, follower_out = classify_comparator(devices)
    ops_dir = run_deck(BENCHES / "model" / "comparator_op.sp", work / "comparator_op", header, netlist,
                       control=comparator_op_control(devices))
    ops = read_ops(ops_dir, devices)
    trip_sigma, role_sigmas = comparator_sigma(devices, roles, follower_out, ops, table, TARGET_V)

    tg_model, tg_width, tg_length, tg_count = column_tg(netlist)
    tg_sigma = model.pelgrom_sigma(coefficient(table, tg_model), tg_width, tg_length, tg_count)
    dark_sigma = abs(dark["tg_gate_weight"]) * tg_sigma

    trim_params = model.TrimParameters(
        dark_mean=dark["dark_held_v"], dark_sigma=dark_sigma, weights=tuple(dac[name] for name in bit_names),
        half=dac["dac_half_v"],
        target=TARGET_V, trip_mean=1e-3 * trip["trip_mv"], trip_swapped_mean=1e-3 * trip_swapped["trip_mv"],
        trip_sigma=trip_sigma)
    residuals, codes = model.trim_draws(trim_params, DRAWS, DRAW_SEED)
    darks, trips, trips_swapped = model.draw_columns(trim_params, DRAWS, DRAW_SEED)
    railed = np.count_nonzero((codes == 0) | (codes == model.CODE_MAX))

    worst = model.worst(residuals)
    out += [f"trim_worst_mv = {1e3 * abs(worst):.4g}",
            f"trim_worst_signed_mv = {1e3 * worst:.4g}",
            f"trim_mean_mv = {1e3 * float(np.mean(residuals)):.3g}",
            f"trim_3sigma_mv = {3e3 * float(np.std(residuals)):.3g}",
            f"trim_railed_pct = {100.0 * railed / DRAWS:.3g}",
            f"trim_code_min = {int(codes.min())}",
            f"trim_code_max = {int(codes.max())}",
            f"dac_lsb_mv = {1e3 * trim_params.lsb:.4g}",
            f"dac_half_mv = {1e3 * trim_params.half:.4g}",
            f"dac_bit5_lsb = {trim_params.weights[5] / trim_params.lsb:.4g}",
            f"dac_bit4_lsb = {trim_params.weights[4] / trim_params.lsb:.4g}",
            f"dark_untrimmed_mv = {1e3 * (trim_params.dark_mean - TARGET_V):.4g}",
            f"dark_sigma_mv = {1e3 * dark_sigma:.3g}",
            f"dark_untrimmed_3sigma_mv = {3e3 * dark_sigma:.3g}",
            f"comparator_trip_mv = {trip['trip_mv']:.3g}",
            f"comparator_trip_swapped_mv = {trip_swapped['trip_mv']:.3g}",
            f"comparator_sigma_mv = {1e3 * trip_sigma:.3g}"]
    out += [f"comparator_sigma_{role}_mv = {1e3 * sigma:.3g}" for role, sigma in sorted(role_sigmas.items())]

    # what the plots and the logic's case generator read
    (work / "model.json").write_text(json.dumps({
        "noise": {key: value for key, value in noise_params.__dict__.items() if key != "sampling"},
        "cms": {"reset_instants": list(sampling.reset_instants), "reset_weights": list(sampling.reset_weights),
                "signal_instants": list(sampling.signal_instants), "signal_weights": list(sampling.signal_weights),
                "transistor_noise_e": cms_transistor_e, "cds_transistor_noise_e": transistor_e,
                "model_noise_e": cms_model["read_noise_e"],
                "model_against_m": {str(count): value for count, value in against_m.items()}},
        "trim": {**trim_params.__dict__, "lsb": trim_params.lsb},
        "draws": {"count": DRAWS, "seed": DRAW_SEED},
        "darks_v": darks.tolist(), "trips_v": trips.tolist(), "trips_swapped_v": trips_swapped.tolist(),
        "residuals_v": residuals.tolist(), "codes": codes.tolist()}, indent=1))
    return out


if __name__ == "__main__":
    sys.exit(main())

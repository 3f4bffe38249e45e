import json
import math

import numpy as np
import pytest

from klondike import model, model_bench

KT = model.thermal_energy(27.0)


def params(**changes):
    base = dict(follower_gm=20e-6, follower_gain=0.9, c_fd=1e-15, amp_gain=8.0, front_gamma=0.0,
                front_flicker=0.0, front_pole_hz=1e12, amp_white=0.0, amp_flicker=0.0, amp_pole_hz=1e6,
                hold_cap=1e-12, fd_leak=0.0, t_cds=2e-6, temp_celsius=27.0)
    base.update(changes)
    return model.NoiseParameters(**base)


# ---- noise equations ----

def test_conversion_gain():
    assert model.conversion_gain(1e-15, 0.9, 8.0) == pytest.approx(1.602176634e-4 * 0.9 * 8.0, rel=1e-12)


def test_white_through_pole_and_cds_closed_form():
    density, pole, t_cds = 1e-14, 1e6, 2e-6
    expected = density * math.pi * pole * (1 - math.exp(-2 * math.pi * pole * t_cds))
    assert model.white_cds_variance(density, pole, t_cds) == pytest.approx(expected, rel=1e-12)
    p = params(amp_white=density, amp_pole_hz=pole, t_cds=t_cds, hold_cap=1.0)
    result = model.read_noise(p)
    assert result["amplifier_e"] * result["gain_v_per_e"] == pytest.approx(math.sqrt(expected), rel=0.005)


def test_flicker_through_pole_and_cds_large_bandwidth():
    # 2 pi fp T = 126, where the limit 2 K (gamma_E + ln(2 pi fp T)) holds to 1e-4
    flicker, pole, t_cds = 1e-9, 1e7, 2e-6
    p = params(amp_flicker=flicker, amp_pole_hz=pole, t_cds=t_cds, hold_cap=1.0)
    result = model.read_noise(p)
    variance = (result["amplifier_e"] * result["gain_v_per_e"]) ** 2
    assert variance == pytest.approx(model.flicker_cds_variance_limit(flicker, pole, t_cds), rel=0.003)


def test_front_end_white_is_4kt_gamma_over_gm_times_gain():
    gm, gamma, pole, t_cds = 20e-6, 2.0, 1e6, 2e-6
    p = params(follower_gm=gm, front_gamma=gamma, amp_pole_hz=pole, t_cds=t_cds, hold_cap=1.0)
    result = model.read_noise(p)
    density = 8.0**2 * 4 * KT * gamma / gm
    expected = model.white_cds_variance(density, pole, t_cds)
    assert (result["front_end_e"] * result["gain_v_per_e"]) ** 2 == pytest.approx(expected, rel=0.005)


def test_hold_and_leak_terms():
    p = params(hold_cap=1e-12, fd_leak=1e-13, t_cds=2e-6)
    result = model.read_noise(p)
    assert result["hold_e"] == pytest.approx(math.sqrt(2 * KT / 1e-12) / result["gain_v_per_e"], rel=1e-9)
    assert result["leak_e"] == pytest.approx(math.sqrt(1e-13 * 2e-6 / 1.602176634e-19), rel=1e-9)
    assert result["read_noise_e"] == pytest.approx(math.hypot(result["hold_e"], result["leak_e"]), rel=1e-6)


def test_error_pct_both_sides():
    assert model.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model.error_pct(0.9, 1.0) == pytest.approx(10.0)
    with pytest.raises(model.ModelInputError):
        model.error_pct(1.0, 0.0)


@pytest.mark.parametrize("name, value", [("c_fd", float("nan")), ("c_fd", -1e-15), ("follower_gm", 0.0),
                                         ("front_gamma", -1.0), ("amp_pole_hz", float("inf")),
                                         ("hold_cap", "1p")])
def test_garbled_noise_parameter_fails(name, value):
    with pytest.raises(model.ModelInputError):
        params(**{name: value})


# ---- fits ----

def test_fit_white_flicker_recovers_both():
    freq = np.logspace(1, 6, 101)
    white, flicker = 3e-14, 2e-9
    fit = model.fit_white_flicker(freq, white + flicker / freq, 100, 3e5)
    assert fit[0] == pytest.approx(white, rel=1e-6)
    assert fit[1] == pytest.approx(flicker, rel=1e-6)


def test_fit_pole_recovers_the_pole():
    freq = np.logspace(1, 8, 141)
    white, flicker, pole = 3e-14, 2e-9, 1.2e6
    psd = (white + flicker / freq) / (1 + (freq / pole) ** 2)
    assert model.fit_pole(freq, psd, white, flicker, 3e5) == pytest.approx(pole, rel=0.01)


def test_fit_fails_on_bad_spectra():
    freq = np.logspace(1, 6, 51)
    psd = 1e-14 + 1e-9 / freq
    broken = psd.copy()
    broken[20] = np.nan
    with pytest.raises(model.ModelInputError):
        model.fit_white_flicker(freq, broken, 100, 3e5)
    with pytest.raises(model.ModelInputError):
        model.fit_white_flicker(freq, psd, 1e7, 1e8)
    with pytest.raises(model.ModelInputError):
        model.fit_pole(freq, psd, 1e-14, 1e-9, 1e3)


# ---- the search ----

LSB4 = model.binary_weights(0.004)
LSB476 = model.binary_weights(0.00476)


def trim(**changes):
    base = dict(dark_mean=0.001, dark_sigma=0.0, weights=LSB4, half=0.002, target=0.060, trip_mean=0.0,
                trip_swapped_mean=0.0, trip_sigma=0.0)
    base.update(changes)
    return model.TrimParameters(**base)


def test_search_of_a_known_offset():
    # levels of 1 mV + (c - 16) 4 mV against 60 mV: code 30 is the last at or below the target
    assert model.cal_sar(0.001, LSB4, 0.060, 0.0) == 30
    assert model.trimmed_level(0.001, 30, LSB4, 0.002, True) - 0.060 == pytest.approx(-0.001)
    assert model.trimmed_level(0.001, 30, LSB4, 0.002, False) - 0.060 == pytest.approx(-0.003)


def test_search_follows_the_comparator_trip():
    # the comparator trips 5 mV above the target, so the search goes two codes higher
    assert model.cal_sar(0.001, LSB4, 0.060, 0.005) == 31
    assert model.cal_sar(0.001, LSB4, 0.060, -0.005) == 29


def test_each_pass_of_a_known_search():
    # 1 mV + (c - 16) 4 mV against 60 mV puts the ideal code at 30.75. A 10 mV trip moves the first
    # pass to floor(30.75 + 2.5) and the second, which sees it turned over, to floor(30.75 - 2.5).
    assert model.cal_sar(0.001, LSB4, 0.060, 0.010) == 33
    assert model.cal_sar(0.001, LSB4, 0.060, -0.010) == 28
    assert model.cal_sar_two_pass(0.001, LSB4, 0.060, 0.010, -0.010) == (31, False)
    assert model.cal_sar_two_pass(0.001, LSB4, 0.060, -0.010, 0.010) == (31, False)


@pytest.mark.parametrize("offset", [0.010, -0.010, 0.0037, -0.0071])
def test_two_pass_cancels_the_comparator_offset(offset):
    # a 4.76 mV LSB, the darks spread over two LSBs, and a comparator offset of either sign
    for dark in np.linspace(-0.010, 0.010, 41):
        code, enabled = model.cal_sar_two_pass(dark, LSB476, 0.060, offset, -offset)
        residual = model.trimmed_level(dark, code, LSB476, 0.00238, enabled) - 0.060
        assert abs(residual) <= 0.00238 + 1e-12
        single = model.trimmed_level(dark, model.cal_sar(dark, LSB476, 0.060, offset), LSB476, 0.00238, True)
        if abs(offset) >= 0.010:
            # a single pass would keep most of a 10 mV offset
            assert abs(single - 0.060) > 0.005


def test_two_pass_rounding_at_even_and_odd_sums():
    # ideal code 30.75: without offset both passes end on 30, an even sum of 60, so 30 with the half unit
    assert model.cal_sar_two_pass(0.001, LSB4, 0.060, 0.0, 0.0) == (30, True)
    # a 4 mV trip moves the first pass one code up: sum 61 rounds up to 31, no half unit
    assert model.cal_sar_two_pass(0.001, LSB4, 0.060, 0.004, 0.0) == (31, False)
    # one code down in the second pass: sum 59 rounds up to 30, no half unit
    assert model.cal_sar_two_pass(0.001, LSB4, 0.060, 0.0, -0.004) == (30, False)
    # sums of 0 and 126 at the rails
    assert model.cal_sar_two_pass(0.5, LSB4, 0.060, 0.0, 0.0) == (0, True)
    assert model.cal_sar_two_pass(-0.5, LSB4, 0.060, 0.0, 0.0) == (63, True)


def test_dac_weights():
    assert LSB4 == pytest.approx((0.004, 0.008, 0.016, 0.032, 0.064, 0.128))
    assert model.dac_level(0b100001, LSB4) == pytest.approx(0.132)
    assert model.held_level(0.001, 16, LSB4) == pytest.approx(0.001)
    assert trim().lsb == pytest.approx(0.004)
    with pytest.raises(model.ModelInputError):
        trim(weights=LSB4[:5])


def test_search_with_the_top_bits_swapped_misses():
    # bit 5 drives 16 units and bit 4 drives 32: trials of bit 5 move the level by only 16 LSB
    swapped = LSB4[:4] + (LSB4[5], LSB4[4])
    code = model.cal_sar(0.001, swapped, 0.060, 0.0)
    residual = model.trimmed_level(0.001, code, swapped, 0.002, True) - 0.060
    assert code != 30
    assert abs(residual) > 0.012
    code, enabled = model.cal_sar_two_pass(0.001, swapped, 0.060, 0.005, -0.005)
    residual = model.trimmed_level(0.001, code, swapped, 0.002, enabled) - 0.060
    assert abs(residual) > 0.012
    residuals, _ = model.trim_draws(trim(weights=swapped, trip_mean=0.005, trip_swapped_mean=-0.005), 20)
    assert np.all(np.abs(residuals) > 0.012)


def test_search_rails():
    assert model.cal_sar(-0.5, LSB4, 0.060, 0.0) == 63
    assert model.cal_sar(0.5, LSB4, 0.060, 0.0) == 0


def test_draws_without_spread_give_one_residual():
    residuals, codes = model.trim_draws(trim(), 50)
    assert np.all(codes == 30)
    assert np.allclose(residuals, -0.001)


def test_draws_offset_enters_the_passes_with_opposite_signs():
    p = trim(trip_mean=0.001, trip_swapped_mean=-0.002, trip_sigma=0.003)
    darks, trips, trips_swapped = model.draw_columns(p, 1000, seed=7)
    assert np.allclose(trips + trips_swapped, -0.001)
    assert float(np.std(trips)) == pytest.approx(0.003, rel=0.1)
    # the same seed draws the same darks and trips as a single-pass model did
    rng = np.random.default_rng(7)
    assert np.array_equal(darks, 0.001 + 0.0 * rng.standard_normal(1000))
    assert np.array_equal(trips, 0.001 + 0.003 * rng.standard_normal(1000))


def test_draws_repeat_with_the_seed_and_cancel_the_comparator():
    p = trim(dark_mean=0.0, dark_sigma=0.010, trip_sigma=0.008)
    first, _ = model.trim_draws(p, 1000, seed=7)
    second, _ = model.trim_draws(p, 1000, seed=7)
    assert np.array_equal(first, second)
    # the two passes round independently and are averaged, which leaves LSB / sqrt(24) and no trace of
    # the comparator's 8 mV
    assert float(np.std(first)) == pytest.approx(0.004 / math.sqrt(24), rel=0.1)
    assert float(np.max(np.abs(first))) <= 0.002 + 1e-12


def test_systematic_trips_leave_the_residual_in_half_an_lsb():
    for trip, trip_swapped in ((0.007, 0.003), (-0.006, -0.009), (0.015, -0.015)):
        residuals, _ = model.trim_draws(trim(dark_sigma=0.004, trip_mean=trip, trip_swapped_mean=trip_swapped,
                                             trip_sigma=0.005), 200)
        # the two trips' mean is left over, within half an LSB
        assert np.all(np.abs(residuals - 0.5 * (trip + trip_swapped)) <= 0.002 + 1e-12)


def test_bad_trim_inputs_fail():
    with pytest.raises(model.ModelInputError):
        trim(dark_mean=float("nan"))
    with pytest.raises(model.ModelInputError):
        trim(weights=(0.0,) * 6)
    for value in (float("nan"), float("inf"), None, "0.0"):
        with pytest.raises(model.ModelInputError):
            trim(trip_swapped_mean=value)
    with pytest.raises(TypeError):
        model.TrimParameters(dark_mean=0.0, dark_sigma=0.0, weights=LSB4, half=0.002, target=0.06, trip_mean=0.0,
                             trip_sigma=0.0)
    with pytest.raises(model.ModelInputError):
        model.trim_draws(trim(), 0)


def test_worst_keeps_the_sign_in_both_orders():
    assert model.worst([1.0, -3.0, 2.0]) == -3.0
    assert model.worst([2.0, -3.0, 1.0]) == -3.0
    assert model.worst([-1.0, 3.0, -2.0]) == 3.0
    assert model.worst([-2.0, 3.0, -1.0]) == 3.0
    with pytest.raises(model.ModelInputError):
        model.worst([])
    with pytest.raises(model.ModelInputError):
        model.worst([1.0, float("nan")])


def test_pelgrom():
    assert model.pelgrom_sigma(5e-3, 4.0, 1.0) == pytest.approx(2.5e-3)
    assert model.pelgrom_sigma(5e-3, 4.0, 1.0, count=4) == pytest.approx(1.25e-3)
    assert model.combined_sigma([(1.0, 3e-3), (0.5, 8e-3)]) == pytest.approx(5e-3)
    with pytest.raises(model.ModelInputError):
        model.pelgrom_sigma(5e-3, 0.0, 1.0)


# ---- comparator offset from the netlist and the operating point ----

COMPARATOR = [
    # name, drain, gate, source, model, W, L, count
    ("xf_p", "vss", "inp1", "fp", "sky130_fd_pr__pfet_01v8_lvt", 16.0, 1.0, 1.0),
    ("xf_n", "vss", "inn1", "fn", "sky130_fd_pr__pfet_01v8_lvt", 16.0, 1.0, 1.0),
    ("xb_p", "fp", "vbp", "vdd", "sky130_fd_pr__pfet_01v8", 4.0, 1.0, 1.0),
    ("xb_n", "fn", "vbp", "vdd", "sky130_fd_pr__pfet_01v8", 4.0, 1.0, 1.0),
    ("xi_p", "xa", "fp", "tail", "sky130_fd_pr__nfet_01v8", 4.0, 1.0, 1.0),
    ("xi_n", "xb", "fn", "tail", "sky130_fd_pr__nfet_01v8", 4.0, 1.0, 1.0),
    ("xt", "tail", "nbias", "vss", "sky130_fd_pr__nfet_01v8", 4.0, 1.0, 1.0),
    ("xl_a", "outa", "outb", "xa", "sky130_fd_pr__nfet_01v8", 1.0, 1.0, 1.0),
    ("xl_b", "outb", "outa", "xb", "sky130_fd_pr__nfet_01v8", 1.0, 1.0, 1.0),
    ("xr", "outa", "clk", "vdd", "sky130_fd_pr__pfet_01v8", 1.0, 0.15, 1.0),
]
TABLE = {"sky130_fd_pr__pfet_01v8_lvt": 8e-3, "sky130_fd_pr__pfet_01v8": 4e-3, "sky130_fd_pr__nfet_01v8": 2e-3}


def comparator_ops(bias_gm):
    ops = {}
    for name, *_ in COMPARATOR:
        ops[(name, "gm")], ops[(name, "gds")], ops[(name, "id")], ops[(name, "vth")] = 10e-6, 0.0, 1e-6, 0.4
    for name in ("xb_p", "xb_n"):
        ops[(name, "gm")] = bias_gm
    return ops


def test_classify_comparator():
    roles, outputs = model_bench.classify_comparator(COMPARATOR, inputs=("inp1", "inn1"))
    assert roles == {"xf_p": "follower", "xf_n": "follower", "xb_p": "follower_bias", "xb_n": "follower_bias",
                     "xi_p": "pair", "xi_n": "pair", "xt": "tail", "xl_a": "latch", "xl_b": "latch"}
    assert outputs == {"xf_p": "fp", "xf_n": "fn"}


# the same comparator with swap switches between the inputs and the follower gates
SWITCH = ("sky130_fd_pr__nfet_01v8", 0.42, 0.5, 1.0)
FOLLOWER_GATE = {"inp1": "gp", "inn1": "gn"}
SWITCHED = [("xs_pp", "inp1", "en", "gp", *SWITCH), ("xs_nn", "gn", "en", "inn1", *SWITCH),
            ("xs_pn", "inp1", "sw", "gn", *SWITCH), ("xs_np", "gp", "sw", "inn1", *SWITCH)]
SWITCHED += [(name, drain, FOLLOWER_GATE.get(gate, gate), source, *rest)
             for name, drain, gate, source, *rest in COMPARATOR]


def test_classify_comparator_with_swap_switches():
    roles, outputs = model_bench.classify_comparator(SWITCHED, inputs=("inp1", "inn1"))
    assert [roles[name] for name in ("xs_pp", "xs_nn", "xs_pn", "xs_np")] == ["switch"] * 4
    assert roles["xf_p"] == roles["xf_n"] == "follower"
    assert roles["xl_a"] == roles["xl_b"] == "latch" and roles["xt"] == "tail"
    assert outputs == {"xf_p": "fp", "xf_n": "fn"}


def test_swap_switches_add_no_offset():
    ops = comparator_ops(5e-6)
    for name, *_ in SWITCHED[:4]:
        ops[(name, "gm")], ops[(name, "gds")], ops[(name, "id")], ops[(name, "vth")] = 1e-5, 1e-4, 0.0, 0.5
    plain = model_bench.comparator_sigma(COMPARATOR, *model_bench.classify_comparator(COMPARATOR, ("inp1", "inn1")),
                                         ops, TABLE, 0.06)
    switched = model_bench.comparator_sigma(SWITCHED, *model_bench.classify_comparator(SWITCHED, ("inp1", "inn1")),
                                            ops, TABLE, 0.06)
    assert switched[0] == pytest.approx(plain[0])
    assert "switch" not in switched[1]


def test_comparator_sigma_known_answer():
    roles, outputs = model_bench.classify_comparator(COMPARATOR, inputs=("inp1", "inn1"))
    total, parts = model_bench.comparator_sigma(COMPARATOR, roles, outputs, comparator_ops(5e-6), TABLE, 0.06)
    assert parts["follower"] == pytest.approx(math.sqrt(2) * 2e-3)
    # bias units at half the follower's gm, 2 mV each
    assert parts["follower_bias"] == pytest.approx(math.sqrt(2) * 0.5 * 2e-3)
    # pair devices through a follower gain of one (no gds)
    assert parts["pair"] == pytest.approx(math.sqrt(2) * 1e-3)
    # tail: target times gm / I of the tail, 0.06 * 10, on 1 mV
    assert parts["tail"] == pytest.approx(0.6e-3)
    # latch: divided by (gm / I) 10 times 0.4 V
    assert parts["latch"] == pytest.approx(math.sqrt(2) * 2e-3 / 4.0)
    assert total == pytest.approx(math.sqrt(sum(v**2 for v in parts.values())))


def test_comparator_sigma_grows_with_the_bias_gm():
    roles, outputs = model_bench.classify_comparator(COMPARATOR, inputs=("inp1", "inn1"))
    low, _ = model_bench.comparator_sigma(COMPARATOR, roles, outputs, comparator_ops(2e-6), TABLE, 0.06)
    high, _ = model_bench.comparator_sigma(COMPARATOR, roles, outputs, comparator_ops(8e-6), TABLE, 0.06)
    assert high > low


def test_comparator_missing_operating_point_fails():
    roles, outputs = model_bench.classify_comparator(COMPARATOR, inputs=("inp1", "inn1"))
    ops = comparator_ops(5e-6)
    del ops[("xb_n", "gm")]
    with pytest.raises(model_bench.BenchError):
        model_bench.comparator_sigma(COMPARATOR, roles, outputs, ops, TABLE, 0.06)
    with pytest.raises(model_bench.BenchError):
        model_bench.comparator_sigma(COMPARATOR, roles, outputs, comparator_ops(5e-6), {}, 0.06)


def test_comparator_without_followers_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.classify_comparator(COMPARATOR[2:], inputs=("inp1", "inn1"))


# ---- netlist and deck handling ----

def test_mos_devices_reads_continuations_and_units(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt strongarm inp1 inn1 vdd vss\n"
                       "XMf_a vss inp1 fa fa sky130_fd_pr__pfet_01v8_lvt L=2 W=28 nf=4\n"
                       "+ ad=1 as=1 mult=1 m=1\n"
                       "X0 vss inn1 fb fb sky130_fd_pr__pfet_01v8_lvt w=28e+06u l=2e+06u\n"
                       "Cw fa vss 3f m=1\n"
                       ".ends\n")
    devices = model_bench.mos_devices(model_bench.subckt_lines(netlist, "strongarm"))
    assert devices == [("xmf_a", "vss", "inp1", "fa", "sky130_fd_pr__pfet_01v8_lvt", 28.0, 2.0, 1.0),
                       ("x0", "vss", "inn1", "fb", "sky130_fd_pr__pfet_01v8_lvt", 28.0, 2.0, 1.0)]
    with pytest.raises(model_bench.BenchError):
        model_bench.subckt_lines(netlist, "nosuch")


def test_prepare_deck_drops_the_core_and_anchors_includes(tmp_path):
    deck = model_bench.BENCHES / "noise.sp"
    out = tmp_path / "run.sp"
    model_bench.prepare_deck(deck, "/h/header.spice", "/h/cells.spice", out)
    lines = out.read_text().splitlines()
    assert lines[0] == deck.read_text().splitlines()[0]
    assert lines[1:3] == [".include /h/header.spice", ".include /h/cells.spice"]
    includes = [line for line in lines if line.startswith(".include")]
    assert not any(line.endswith("cells/core.spice") for line in includes)
    assert f".include {(model_bench.ROOT / 'cells' / 'rows.spice').resolve()}" in includes


def test_missing_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text("dac_lsb_v = 4.7e-3\ndac_half_v = garbled\n")
    assert model_bench.figures(tmp_path, ["dac_lsb_v"]) == {"dac_lsb_v": 4.7e-3}
    with pytest.raises(model_bench.BenchError):
        model_bench.figures(tmp_path, ["dac_half_v"])
    with pytest.raises(model_bench.BenchError):
        model_bench.figures(tmp_path, ["dark_held_v"])


def test_matching_coefficients_from_the_kit_file(tmp_path):
    kit = tmp_path / "models_global.spice"
    kit.write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n")
    header = tmp_path / "header.spice"
    header.write_text(f".include {kit}\n")
    assert model_bench.matching_coefficients(header) == {"sky130_fd_pr__nfet_01v8": 3.356e-3}
    header.write_text("* no models\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.matching_coefficients(header)


def model_cases_script():
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_cases", model_bench.ROOT / "scripts" / "model_cases.py")
    cases = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(cases)
    return cases


def test_model_cases_check_the_run():
    cases = model_cases_script()
    run = {"trim": {"lsb": 0.004, "target": 0.060}, "darks_v": [0.001, 0.5, 0.001, 0.001],
           "trips_v": [0.0, 0.005, 0.010, 0.004], "trips_swapped_v": [0.0, -0.005, -0.010, 0.0]}
    rows = list(cases.cases(run))
    assert [row[-2:] for row in rows] == [(30, 1), (0, 1), (31, 0), (31, 0)]
    assert rows[2][3:5] == pytest.approx((10.0, -10.0))
    run["trips_swapped_v"] = [0.0, -0.005, -0.010]
    with pytest.raises(SystemExit):
        list(cases.cases(run))
    del run["trips_swapped_v"]
    with pytest.raises(SystemExit, match="trips_swapped_v"):
        list(cases.cases(run))
    run["trips_swapped_v"] = []
    run["trips_v"] = run["darks_v"] = []
    with pytest.raises(SystemExit):
        list(cases.cases(run))


def test_model_cases_write_seven_columns(tmp_path, capsys):
    cases = model_cases_script()
    run = {"trim": {"lsb": 0.004, "target": 0.060}, "draws": {"count": 1, "seed": 5},
           "darks_v": [0.001], "trips_v": [0.010], "trips_swapped_v": [-0.010]}
    path = tmp_path / "model.json"
    path.write_text(json.dumps(run))
    cases.main(["model_cases.py", str(path)])
    lines = capsys.readouterr().out.splitlines()
    assert lines[1] == "# dark_mv lsb_mv target_mv trip_mv trip_swapped_mv code half"
    assert lines[2].split() == ["1.0000", "4.0000", "60.0000", "10.0000", "-10.0000", "31", "0"]

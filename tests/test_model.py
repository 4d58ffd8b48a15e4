import copy
import json
import math
import subprocess
import sys

import pytest

from bench_support import CASES, ROOT, load_bench

sys.path.insert(0, str(ROOT / "model"))

import calibration  # noqa: E402
import habchop_model as model  # noqa: E402

bench = load_bench("model")

MODEL = ROOT / "model" / "habchop_model.py"
UNIT_F = 2e-15 * (6.92 + 0.15) ** 2


def params():
    return json.loads((CASES / "model_params.json").read_text())


def gain_db(table):
    return model.evaluate(table)["model_gain_db"]


def linear_ota(table, stage, gain):
    table[stage]["ota_gain"] = gain
    table[stage]["ota_in_v"] = [out / gain for out in table[stage]["ota_out_v"]]


# gain

def test_ideal_ratios_give_60_db():
    assert gain_db(params()) == pytest.approx(60.0, abs=1e-6)


def test_doubled_feedback_capacitor_is_caught():
    table = params()
    for side in table["stage2"]["sides"]:
        side["cf_f"] *= 2
    assert gain_db(table) == pytest.approx(60.0 - 20 * math.log10(2), abs=1e-6)


def test_finite_loop_gain_known_answer():
    table = params()
    linear_ota(table, "stage1", 1000.0)
    figures = model.evaluate(table)
    # beta = 100 / 10100, so the stage loses 1 + 101 / 1000
    assert figures["stage1_gain_db"] == pytest.approx(20 * math.log10(100 / 1.101), abs=1e-6)


def test_cross_and_partner_capacitors():
    table = params()
    for side in table["stage1"]["sides"]:
        side["cross_in_f"] = 100e-15
        side["cross_f_f"] = 1e-15
        side["partner_f"] = 50e-15
    linear_ota(table, "stage1", 1000.0)
    total = 10000 + 100 + 100 + 1 + 2 * 50
    expected = (9900 / 99) / (1 + total / (99 * 1000))
    assert model.evaluate(table)["stage1_gain_db"] == pytest.approx(20 * math.log10(expected), abs=1e-6)


def test_large_signal_gain_takes_the_chord():
    table = params()
    table["stage2"]["ota_gain"] = 1e4
    table["stage2"]["ota_in_v"] = [-5e-4, -2e-5, 0.0, 2e-5, 5e-4]
    # stage 2 swings 3.2 mV differentially, on the 5000 V/V chord
    assert model.large_signal_gain(table["stage2"], 0.032) == pytest.approx(5000)
    table["stage2"]["ota_in_v"] = [-5e-4, -2e-5, 0.0, 1e-5, 5e-4]
    # either way round is averaged, whichever side is the softer
    assert model.large_signal_gain(table["stage2"], 0.1) == pytest.approx(0.1 / 1.5e-5)


def test_feedback_leak_tilts_the_gain():
    table = params()
    table["stage1"]["switch_amps"] = [-3e-12, -1e-12, 1e-12, 3e-12]
    figures = model.evaluate(table)
    # 10 pS across 100 fF, weighted over the window: its RC kernel has its mean
    # tau - Tw beta / (1 - beta) before the close at 23.4375 us, 4.93 us past the
    # middle of the half period
    beta = math.exp(-18.75 / 8)
    past_middle = (23.4375 - 8 + 18.75 * beta / (1 - beta) - 12.5) * 1e-6
    assert past_middle == pytest.approx(4.928e-6, abs=1e-9)
    assert figures["stage1_gain_db"] == pytest.approx(40 + 20 * math.log10(1 - 1e-11 * past_middle / 1e-13), abs=1e-5)


def test_settling_weighted_over_the_window():
    table = params()
    table["stage1"]["ota_gbw_hz"] = 1e7
    found = model.gain(table)
    # the settled fraction 1 - exp(-a t) under the kernel exp(-(end - t) / tau) / (tau (1 - beta))
    rate = 2 * math.pi * found["stage1"]["bandwidth_hz"]
    opening, end, tau = 4.6875e-6, 23.4375e-6, 8e-6
    beta = math.exp(-(end - opening) / tau)
    left = (math.exp(-rate * end) - beta * math.exp(-rate * opening)) / ((1 - beta) * (1 - rate * tau))
    assert left > 1e-3
    assert found["stage1"]["gain"] == pytest.approx(100 * (1 - left), rel=1e-4)


def test_short_rc_weights_only_the_close():
    table = params()
    table["demod"]["tau_s"] = 1e-12
    times, weights = model.window_weights(table)
    assert weights[-1] == pytest.approx(1.0)
    assert times[-1] == pytest.approx(23.4375e-6 - 18.75e-6 / 128)


def test_window_past_the_chopper_edge_refused():
    table = params()
    table["demod"]["open_s"] = 7e-6
    with pytest.raises(model.ModelError, match="after the next chopper edge"):
        model.evaluate(table)


def test_hold_charge_sharing_known_answer():
    table = params()
    table["hold"]["bottom_f"] = 10e-15
    assert model.evaluate(table)["hold_gain_db"] == pytest.approx(20 * math.log10(1 + 10 / 4000), abs=1e-9)


def test_sides_in_either_order_with_unequal_counts():
    table = params()
    table["stage1"]["sides"][1]["cin_f"] = 103 * 1e-13
    table["stage1"]["sides"][1]["cin_units"] = 103
    swapped = copy.deepcopy(table)
    swapped["stage1"]["sides"].reverse()
    first, second = model.evaluate(table), model.evaluate(swapped)
    assert first["model_gain_db"] == pytest.approx(second["model_gain_db"], abs=1e-12)
    assert first["stage1_side_mismatch_pct"] == pytest.approx(second["stage1_side_mismatch_pct"])
    assert first["stage1_side_mismatch_pct"] == pytest.approx(100 * 3 / 103)


# trim and offsets

def test_trim_step_and_span():
    figures = model.evaluate(params())
    # two 25 nA units through 100 kOhm, over 1000
    assert figures["trim_step_uv"] == pytest.approx(5.0)
    assert figures["trim_span_uv"] == pytest.approx(157.5)


def test_injection_offset_sign():
    table = params()
    table["hold"]["bottom_f"] = 10e-15
    expected = 0.18 * 10e-15 / 2e-12 / (1000 * (1 + 10 / 4000)) * 1e6
    assert model.evaluate(table)["injection_offset_uv"] == pytest.approx(expected)
    table["hold"]["ref_v"], table["hold"]["vcm_v"] = table["hold"]["vcm_v"], table["hold"]["ref_v"]
    assert model.evaluate(table)["injection_offset_uv"] == pytest.approx(-expected)


def test_steered_current_known_answer():
    units = [1.0] * 64
    assert calibration.steered(units, 32, True, 6) == 0
    assert calibration.steered(units, 32, False, 6) == 1
    assert calibration.steered(units, 0, False, 6) == -63
    assert calibration.steered(units, 63, False, 6) == 63
    # a heavier half cell moves only the codes that use it
    units[-1] = 1.5
    assert calibration.steered(units, 32, True, 6) == -0.5
    assert calibration.steered(units, 32, False, 6) == 1


def test_steered_current_seven_bits():
    units = [1.0] * 128
    assert calibration.steered(units, 64, True, 7) == 0
    assert calibration.steered(units, 0, False, 7) == -127
    assert calibration.steered(units, 127, False, 7) == 127


def trimmed(offset_out, comparator=0.0):
    """Code and residual at out for an offset at out, 2.5 mV a unit."""
    units = [2.5e-3] * 64

    def out(code, half):
        return offset_out + calibration.steered(units, code, half, 6)

    code = calibration.search(lambda trial, bit: out(trial, True) + comparator, 6)
    return code, out(code, False)


@pytest.mark.parametrize("offset, code, residual", [(49e-3, 22, 1.5e-3), (-49e-3, 41, -1.5e-3)])
def test_search_moves_against_the_offset(offset, code, residual):
    found, left = trimmed(offset)
    assert found == code
    assert left == pytest.approx(residual)


def test_comparator_offset_sign():
    # the comparator sees out 3 mV high, so it stops one code early and leaves out low
    code, left = trimmed(49e-3, comparator=3e-3)
    assert code == 21
    assert left == pytest.approx(-3.5e-3)


def test_worst_in_either_order():
    assert calibration.worst([3.0, -7.0]) == 7.0
    assert calibration.worst([-7.0, 3.0]) == 7.0
    with pytest.raises(model.ModelError):
        calibration.worst([])


def test_quiet_calibration_stays_within_half_a_step():
    before, after, codes = calibration.run(params(), draws=50, noisy=False)
    step = model.evaluate(params())["trim_step_uv"]
    # unit mismatch of a few percent widens the half step a little
    assert calibration.worst(after) < 0.6 * step + 3 * model.evaluate(params())["comparator_offset_sigma_uv"]
    assert calibration.worst(before) > calibration.worst(after)


# held-output noise

def wide_stages(table):
    for stage in ("stage1", "stage2"):
        table[stage]["ota_gbw_hz"] = 1e12


def test_point_sample_folds_the_stage_bandwidth():
    table = params()
    wide_stages(table)
    table["stage1"]["ota_gbw_hz"] = 1e7
    table["demod"]["tau_s"] = 1e-9
    found = model.gain(table)
    density = model.noise(table, found["stage1"], found["stage2"])
    # one pole: noise bandwidth pi/2 f, folded into one held value a period
    folded = math.sqrt(math.pi / 2 * found["stage1"]["bandwidth_hz"] / 20e3)
    assert density["held_ratio"] == pytest.approx(folded, rel=0.01)


def test_window_average_known_answer():
    table = params()
    wide_stages(table)
    tau, window, period = 8e-6, 15.625e-6, 50e-6
    table["demod"] = {"window_s": window, "open_s": 4.6875e-6, "tau_s": tau}
    table["noise"]["ota_corner_hz"] = 0.0
    table["noise"]["ota_chop_v2_hz"] = 4e-16
    found = model.gain(table)
    density = model.noise(table, found["stage1"], found["stage2"])
    beta = math.exp(-window / tau)
    assert density["beta"] == pytest.approx(beta)
    assert density["held_ratio"] == pytest.approx(math.sqrt(period * (1 + beta) / (4 * tau * (1 - beta))), rel=0.01)
    # each decision sees half of one capacitor's variance, white / (4 tau) over two
    assert density["held_v"] == pytest.approx(math.sqrt(density["white_v2_hz"] / (8 * tau)), rel=0.01)
    assert density["held_flicker_v"] == 0


def test_longer_rc_lowers_the_ratio_and_slows_the_step():
    short, long = params(), params()
    long["demod"]["tau_s"] = 2 * short["demod"]["tau_s"]
    first, second = model.evaluate(short), model.evaluate(long)
    assert second["held_noise_ratio"] < first["held_noise_ratio"]
    assert second["step_periods"] > first["step_periods"]
    # beta = exp(-18.75 / 8) = 0.096, so three samples of a bank reach 0.1 %
    assert first["step_periods"] == 6


def test_flicker_weight_of_the_plain_window():
    # 2 sinc^2 of 6 of 16 clk periods at the chopper frequency
    assert model.flicker_weight(18.75e-6, math.inf, 20e3) == pytest.approx(1.2300, abs=1e-4)
    # a point sample at the close passes the fundamental's full amplitude
    assert model.flicker_weight(18.75e-6, 1e-12, 20e3) == pytest.approx(2.0, rel=1e-6)
    # a very long RC weights the window evenly
    assert model.flicker_weight(18.75e-6, 1.0, 20e3) == pytest.approx(1.2300, abs=1e-4)


def test_flicker_weight_with_the_window_rc():
    # by quadrature of the kernel exp(-(Tw - t) / tau) over the window
    window, tau, omega = 18.75e-6, 7e-6, 2 * math.pi * 20e3
    points = 20000
    step = window / points
    kernel = [math.exp(-(window - (k + 0.5) * step) / tau) for k in range(points)]
    total = sum(kernel)
    real = sum(w * math.cos(omega * (k + 0.5) * step) for k, w in enumerate(kernel)) / total
    imag = sum(w * math.sin(omega * (k + 0.5) * step) for k, w in enumerate(kernel)) / total
    assert model.flicker_weight(window, tau, 20e3) == pytest.approx(2 * (real ** 2 + imag ** 2), rel=1e-5)
    assert model.flicker_weight(window, tau, 20e3) == pytest.approx(1.434, abs=2e-3)


def test_flicker_weight_refuses_an_empty_window():
    with pytest.raises(model.ModelError, match="must be positive"):
        model.flicker_weight(0.0, 7e-6, 20e3)


def test_delivered_density_known_answer():
    table = params()
    wide_stages(table)
    figures = model.evaluate(table)
    # 4e-16 V^2/Hz through a noise gain of 1.01: 20.2 nV/rtHz white, with a 3 kHz corner
    white = 20e-9 * 1.01
    assert figures["white_nv_rthz"] == pytest.approx(1e9 * white, rel=1e-9)
    flicker = white * math.sqrt(3000 / 20e3)
    assert figures["flicker_20k_nv_rthz"] == pytest.approx(1e9 * flicker, rel=1e-9)
    weight = model.flicker_weight(18.75e-6, 8e-6, 20e3)
    assert figures["flicker_weight"] == pytest.approx(weight)
    ratio = figures["held_noise_ratio"]
    expected = math.sqrt((white * ratio) ** 2 + weight * flicker ** 2)
    assert figures["delivered_nv"] == pytest.approx(1e9 * expected, rel=1e-9)
    # with the flicker gone only the held white density is left
    table["noise"]["ota_corner_hz"] = 0.0
    table["noise"]["ota_chop_v2_hz"] = 4e-16
    quiet = model.evaluate(table)
    assert quiet["delivered_nv"] == pytest.approx(quiet["held_density_nv_rthz"], rel=1e-9)
    assert quiet["delivered_nv"] < figures["delivered_nv"]


def test_held_ratio_at_40_db_is_higher():
    table = params()
    table["stage1"]["ota_gbw_hz"] = 1e9
    table["stage2"]["ota_gbw_hz"] = 1e8
    for side in table["stage2"]["sides"]:
        side["plate_f"] = 9e-13
        side["plate_units"] = 9
    figures = model.evaluate(table)
    # the plates in the loop raise stage 2's feedback factor and with it its band
    assert figures["held_noise_ratio_g40"] > figures["held_noise_ratio"]
    for side in table["stage2"]["sides"]:
        side["plate_f"] = 0.0
    same = model.evaluate(table)
    assert same["held_noise_ratio_g40"] == pytest.approx(same["held_noise_ratio"])


def test_demod_window_must_be_positive():
    table = params()
    table["demod"]["tau_s"] = 0.0
    with pytest.raises(model.ModelError, match="window and RC"):
        model.evaluate(table)


# parameter file

def test_missing_parameter_file(tmp_path):
    with pytest.raises(model.ModelError, match="no parameter file"):
        model.load(tmp_path / "none.json")


def test_garbled_parameter_file():
    with pytest.raises(model.ModelError, match="not valid JSON"):
        model.load(CASES / "model_garbled.json")


def test_incomplete_parameter_file():
    with pytest.raises(model.ModelError, match="hold.bank_f"):
        model.load(CASES / "model_incomplete.json")


@pytest.mark.parametrize("case", ["model_garbled.json", "model_incomplete.json", "model_none.json"])
def test_model_command_exits_nonzero(case):
    result = subprocess.run([sys.executable, str(MODEL), str(CASES / case)], capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "habchop_model:" in result.stderr


def test_model_command_prints_figures():
    result = subprocess.run([sys.executable, str(MODEL), str(CASES / "model_params.json")],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "model_gain_db = 60\n" in result.stdout


def test_bad_values_refused():
    table = params()
    table["stage1"]["sides"][0]["cf_units"] = 0
    with pytest.raises(model.ModelError, match="no MIM unit"):
        model.check(table)
    table = params()
    table["trim"]["unit_a"] = "25n"
    with pytest.raises(model.ModelError, match="not a number"):
        model.check(table)
    table = params()
    table["stage2"]["switch_volts"] = [0.1, 0.2, 0.3, 0.4]
    with pytest.raises(model.ModelError, match="both signs"):
        model.check(table)


def test_swing_beyond_table_refused():
    table = params()
    table["stage2"]["ota_out_v"] = [-0.1, -0.01, 0.0, 0.01, 0.1]
    with pytest.raises(model.ModelError, match="outside a table"):
        model.evaluate(table)


# netlist reading

def read(case):
    path = CASES / case
    return bench.parse_netlist(path.read_text(), str(path)), str(path)


def test_capacitors_by_nets():
    subckts, source = read("model_flat.spice")
    sump, sumn = bench.stage_caps(subckts, "stage1", 2e-15, 0.15, source)
    assert sump["cin_units"] == 4 and sumn["cin_units"] == 3
    assert sump["cf_units"] == 1 and sumn["cf_units"] == 1
    assert sump["cin_f"] == pytest.approx(4 * UNIT_F)
    assert sump["cross_in_f"] == pytest.approx(3e-15)
    # the midpoint folds 2 fF x 6 fF / 10 fF across the feedback and 2 x 2 / 10 to ground
    assert sump["cf_f"] == pytest.approx(UNIT_F + 2e-15 + 1.2e-15)
    assert sump["cross_f_f"] == pytest.approx(1e-15)
    assert sump["partner_f"] == pytest.approx(5e-15)
    assert sump["ground_f"] == pytest.approx(10e-15 + 0.4e-15)
    assert sumn["ground_f"] == pytest.approx(4e-15)
    assert sumn["partner_f"] == pytest.approx(5e-15)


def test_fewest_units_in_either_order():
    subckts, source = read("model_flat.spice")
    sides = bench.stage_caps(subckts, "stage1", 2e-15, 0.15, source)
    assert bench.fewest(sides, "cin_units") == 3
    assert bench.fewest(list(reversed(sides)), "cin_units") == 3


def test_netlist_without_feedback_units_fails():
    subckts, source = read("model_no_feedback_mim.spice")
    with pytest.raises(bench.BenchError, match="no MIM unit between sump and outn"):
        bench.stage_caps(subckts, "stage1", 2e-15, 0.15, source)


def test_garbled_capacitor_value_fails():
    path = CASES / "model_flat.spice"
    text = path.read_text().replace("Cw4 sump vss 10f", "Cw4 sump vss ten")
    with pytest.raises(bench.BenchError, match="cw4 has no numeric value"):
        bench.stage_caps(bench.parse_netlist(text, "garbled"), "stage1", 2e-15, 0.15, "garbled")


def test_switches_by_nets():
    subckts, source = read("model_flat.spice")
    flat = bench.flatten(subckts, "stage1", source)
    # the reset switch and both pseudo-resistor halves; the input device has only its gate there
    assert sorted(item.name for item in bench.switches(flat, "stage1")) == ["x10", "x11", "x12"]


def test_fold_keeps_the_series_value():
    elements = [("a", "m", 2j, False), ("m", "b", 2j, False)]
    folded = bench.fold_floating(elements, ("m",))
    assert folded == [("a", "b", 1j, False)]


@pytest.mark.parametrize("text, value", [("0.5f", 0.5e-15), ("2.1e-15", 2.1e-15), ("1.2meg", 1.2e6),
                                         ("10p", 10e-12), ("4.7k", 4.7e3), ("abc", None)])
def test_spice_numbers(text, value):
    assert bench.spice_number(text) == (pytest.approx(value) if value is not None else None)


def test_kit_matching_constants(tmp_path):
    # the bench finds the kit's file by its name among the header's includes
    header = tmp_path / "header.spice"
    kit = tmp_path / "models_global.spice"
    kit.write_text((CASES / "model_global.spice").read_text())
    header.write_text(f".include {kit}\n")
    constants = bench.kit_mismatch(header)
    assert constants["sky130_fd_pr__pfet_01v8_lvt"] == pytest.approx(1.089e-2)
    with pytest.raises(bench.BenchError, match="nfet_01v8_lvt"):
        bench.matching(constants, "sky130_fd_pr__nfet_01v8_lvt")
    header.write_text("* no kit\n")
    with pytest.raises(bench.BenchError, match="no threshold matching constants"):
        bench.kit_mismatch(header)


# cells with parameters

def test_sized_cells_flatten_as_stubs():
    subckts, source = read("model_sized_cells.spice")
    sump, sumn = bench.stage_caps(bench.opaque_sized_cells(subckts, source), "stage1", 2e-15, 0.15, source)
    assert sump["cin_units"] == 1 and sumn["cf_units"] == 1
    assert sump["ground_f"] == 0


def test_sized_instance_flattens_through_its_stub():
    text = (CASES / "model_sized_cells.spice").read_text().replace("cmc ib ota_fc", "cmc ib ota_fc w=40")
    subckts = bench.parse_netlist(text, "case")
    sump, sumn = bench.stage_caps(bench.opaque_sized_cells(subckts, "case"), "stage1", 2e-15, 0.15, "case")
    assert sump["cin_units"] == 1 and sumn["cf_units"] == 1


def test_sized_cell_with_a_switch_on_a_summing_node_fails():
    text = (CASES / "model_sized_cells.spice").read_text().replace("foldn inp tail", "inp foldn tail")
    subckts = bench.parse_netlist(text, "case")
    with pytest.raises(bench.BenchError, match="xota in stage1 has a capacitor or a switch on sump"):
        bench.opaque_sized_cells(subckts, "case")


# stage 2's own load

def test_stage2_load_from_its_netlist():
    subckts, source = read("model_stage2_load.spice")
    # 0.6 pF to vss, 1 pF across counted twice and a 15 fF wire; the feedback unit does not count
    load = bench.output_load(subckts, subckts["top"], "stage2", 2e-15, 0.0, source, source)
    assert load == pytest.approx(0.6e-12 + 2 * 1.0e-12 + 15e-15, rel=1e-3)


def test_stage2_load_needs_its_instance():
    subckts, source = read("model_stage2_load.spice")
    text = (CASES / "model_stage2_load.spice").read_text().replace("xs2 ", "* xs2 ")
    with pytest.raises(bench.BenchError, match="expected one instance of stage2, found 0"):
        bench.output_load(bench.parse_netlist(text, "case"), bench.parse_netlist(text, "case")["top"], "stage2",
                          2e-15, 0.0, "case", "case")


def test_stage2_bandwidth_scales_with_its_load():
    table = params()
    table["stage2"]["ota_gbw_hz"] = 1e8
    narrow = copy.deepcopy(table)
    narrow["stage2"]["load_f"] = 2.6e-12
    wide, slow = model.gain(table)["stage2"], model.gain(narrow)["stage2"]
    assert slow["bandwidth_hz"] == pytest.approx(wide["bandwidth_hz"] / 2.6)
    # beta of stage 2 is 100 / 1100 with ideal capacitors
    assert wide["bandwidth_hz"] == pytest.approx(1e8 / 11)


def test_stage_load_must_be_positive():
    table = params()
    table["stage2"]["load_f"] = 0.0
    with pytest.raises(model.ModelError, match="stage2: the OTA's load"):
        model.check(table)


# the transistor run

def test_transistor_gain_from_four_holds():
    holds = {"hold_a_plus": 0.33, "hold_b_plus": 0.31, "hold_a_minus": -0.31, "hold_b_minus": -0.33}
    total, bank_a, bank_b = bench.transistor_gain(holds, 0.32e-3)
    assert total == pytest.approx(20 * math.log10(1.28 / (4 * 0.32e-3)))
    assert bank_a == pytest.approx(20 * math.log10(0.64 / 0.64e-3))
    assert bank_b == pytest.approx(bank_a)


def test_inverted_path_fails():
    holds = {"hold_a_plus": -0.3, "hold_b_plus": -0.3, "hold_a_minus": 0.3, "hold_b_minus": 0.3}
    with pytest.raises(bench.BenchError, match="broken or inverted"):
        bench.transistor_gain(holds, 0.32e-3)


# decks and logic counts

def test_plain_decks_carry_their_parameters():
    blocks = bench.deck_params("blocks")
    assert blocks == {"side1": 6.92, "side2": 22.21}
    path = bench.deck_params("path")
    assert path["vsig"] == pytest.approx(0.32e-3)
    assert path["tstart"] == pytest.approx(6e-6)
    # the last read ends 45 us into period 8
    assert path["tstop"] >= path["tstart"] + 8 * 50e-6 + 45e-6 - 1e-12


def test_missing_deck_fails():
    with pytest.raises(bench.BenchError, match="no deck"):
        bench.deck_params("nodeck")


LOGIC_CASE = """localparam logic [3:0] SA_FIRST = 4'd2;
localparam logic [3:0] SA_LAST = 4'd7;
localparam logic [3:0] SB_FIRST = 4'd10;
localparam logic [3:0] SB_LAST = 4'd15;
localparam logic [3:0] BANK_COUNT = 4'd1;
always_ff @(negedge clk or negedge arst_n) begin
    if (!arst_n)
        chop <= 1'b0;
    else if (run && count[2:0] == 3'd0)
        chop <= ~count[3];
end
"""


def test_logic_timing_known_answer():
    timing = bench.logic_timing(LOGIC_CASE, "case")
    # windows open one and a half clk periods after the falling edge in count 0
    assert timing == {"chop": 0.5, "sa": 2, "sb": 10, "width": 6, "bank": 1, "open": 1.5}
    # and two after the rising edge that enters count 0
    rising = bench.logic_timing(LOGIC_CASE.replace("negedge clk", "posedge clk").replace("~count[3]", "~count_next[3]"),
                                "case")
    assert rising == {"chop": 0.0, "sa": 2, "sb": 10, "width": 6, "bank": 1, "open": 2.0}
    assert bench.logic_timing(bench.RTL.read_text(), "rtl") == rising


def test_logic_timing_refuses_a_register_a_clk_period_late():
    # ~count[3] on the rising edge flips as the count enters 1 and 9
    with pytest.raises(bench.BenchError, match="does not flip as the count enters 0 and 8"):
        bench.logic_timing(LOGIC_CASE.replace("negedge clk", "posedge clk"), "case")


def test_logic_timing_refuses_what_it_cannot_place():
    with pytest.raises(bench.BenchError, match="no chopper register"):
        bench.logic_timing(LOGIC_CASE.replace("~count[3]", "count[3]"), "case")
    with pytest.raises(bench.BenchError, match="sb opens 7 clk periods after sa"):
        bench.logic_timing(LOGIC_CASE.replace("4'd10", "4'd9").replace("SB_LAST = 4'd15", "SB_LAST = 4'd14"), "case")
    with pytest.raises(bench.BenchError, match="crosses a chopper edge"):
        bench.logic_timing(LOGIC_CASE.replace("4'd2;", "4'd0;").replace("4'd10;", "4'd8;"), "case")
    with pytest.raises(bench.BenchError, match="swaps at count 4, inside a window"):
        bench.logic_timing(LOGIC_CASE.replace("BANK_COUNT = 4'd1", "BANK_COUNT = 4'd4"), "case")
    with pytest.raises(bench.BenchError, match="no count BANK_COUNT"):
        bench.logic_timing(LOGIC_CASE.replace("BANK_COUNT", "BANK_AT"), "case")


def test_stimulus_follows_the_counts():
    lines = bench.stimulus({"chop": 0.5, "sa": 2, "sb": 10, "width": 6, "bank": 1, "open": 1.5})
    text = "\n".join(lines)
    assert "vchop chop_s 0 pulse(0 {vdd} {tstart + 0.5*tclk}" in text
    assert "vsa sa_s 0 pulse(0 {vdd} {tstart + 2*tclk} 150p 150p {6*tclk - 150e-12}" in text
    assert "vsb sb_s 0 pulse(0 {vdd} {tstart + 10*tclk}" in text
    assert "vbank bank_s 0 pulse(0 {vdd} {tstart + 1*tclk}" in text
    # the sign flips at the start of period 4, and track is high in periods 0, 1, 4 and 5
    assert "{tstart + 64*tclk + 1u} {-vsig}" in text
    assert "{tstart + 32*tclk + 150p} 0 {tstart + 64*tclk} 0" in text


def test_logic_window_from_the_counts():
    assert bench.logic_window(bench.RTL.read_text(), "rtl") == 6
    text = ("localparam logic [3:0] SA_FIRST = 4'd2;\nlocalparam logic [3:0] SA_LAST = 4'd6;\n"
            "localparam logic [3:0] SB_FIRST = 4'd10;\nlocalparam logic [3:0] SB_LAST = 4'd13;\n")
    with pytest.raises(bench.BenchError, match="span 5 and 4"):
        bench.logic_window(text, "case")
    with pytest.raises(bench.BenchError, match="no count SA_FIRST"):
        bench.logic_window(text.replace("SA_FIRST", "SA_START"), "case")


def test_bench_outside_signoff_exits_nonzero(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1


# each stage's own OTA sizes

def sizes_case(tmp_path, old=None, new=None):
    text = (CASES / "model_stage_sizes.spice").read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "stages.spice"
    path.write_text(text)
    return path, bench.parse_netlist(text, str(path))


def test_stage_sizes_from_its_instance_lines(tmp_path):
    path, cells = sizes_case(tmp_path)
    first = bench.instance_sizes(path, "stage1", cells)
    assert first["ota"] == {"tail_w": "320", "pair_w": "320", "cmsink_w": "4.9", "cmsink_l": "20"}
    assert first["cmfb"] == {"tail_w": "10", "load_w": "4.9", "load_l": "20"}
    # an instance that sets nothing takes the defaults
    assert bench.instance_sizes(path, "stage2", cells) == {"ota": {}, "cmfb": {}}


def test_stage_sizes_reach_the_deck(tmp_path):
    path, cells = sizes_case(tmp_path)
    sizes = {stage: bench.instance_sizes(path, stage, cells) for stage in ("stage1", "stage2")}
    lines = bench.ota_lines(sizes, {"stage1": 2.4e-12, "stage2": 2.6e-12})
    assert lines[0] == ".param cl_ota1 = 2.400000e-12"
    assert lines[1].startswith("xota1 vdd 0 oin1_p oin1_n oout1_p oout1_n ocmc1 ib_ota1 ota_fc tail_w=320 pair_w=320")
    assert lines[2].endswith("ib_cm1 cmfb tail_w=10 load_w=4.9 load_l=20")
    assert lines[4] == "xota2 vdd 0 oin2_p oin2_n oout2_p oout2_n ocmc2 ib_ota2 ota_fc"


@pytest.mark.parametrize("old, new, message", [
    ("cmc ib_ota ota_fc\n+ tail_w", "cmc ib_ota ota_fx\n+ tail_w", "expected one instance of ota_fc in stage1, found 0"),
    ("tail_w=320 pair_w=320", "tail_w=320 pair_w=wide", "sets pair_w to 'wide', not a positive number"),
    ("tail_w=320 pair_w=320", "tail_w=320 pair_w=", "sets pair_w to 'cmsink_w=4.9'"),
    ("tail_w=320 pair_w=320", "tail_w=320 pairw=320", "sets pairw, which ota_fc does not take"),
    ("tail_w=320 pair_w=320", "tail_w=320 pair_w=320 tail_w=300", "sets tail_w twice"),
    ("cmfb tail_w=10 load_w=4.9", "cmfb tail_w=10 load_w=12.7", "the mirror is not one to one"),
    ("xcmfb vdd vss outp outn vcm cmc", "xcmfb vdd vss outp outn cmc", "xcmfb has 6 nodes, cmfb has 7 ports"),
])
def test_garbled_stage_sizes_fail(tmp_path, old, new, message):
    path, cells = sizes_case(tmp_path, old, new)
    with pytest.raises(bench.BenchError, match=message):
        bench.instance_sizes(path, "stage1", cells)


def test_second_instance_of_a_sized_cell_fails(tmp_path):
    extra = "xota2 vdd vss sump sumn outp outn cmc ib_ota ota_fc\n.ends\n\n.subckt stage2"
    path, cells = sizes_case(tmp_path, ".ends\n\n.subckt stage2", extra)
    with pytest.raises(bench.BenchError, match="expected one instance of ota_fc in stage1, found 2"):
        bench.instance_sizes(path, "stage1", cells)


def test_missing_stage_file_fails(tmp_path):
    _, cells = sizes_case(tmp_path)
    with pytest.raises(bench.BenchError, match="no cell file"):
        bench.instance_sizes(tmp_path / "none.spice", "stage1", cells)


def test_stage1_load_counts_the_next_input(tmp_path):
    path, cells = sizes_case(tmp_path)
    unit = 2e-15 * 10 * 10
    # its own 1 unit to vss, stage 2's two input units, twice the unit across them, a 15 fF wire
    load = bench.output_load(cells, cells["top"], "stage1", 2e-15, 0.0, str(path), str(path), "stage2")
    assert load == pytest.approx(unit + 2 * unit + 2 * unit + 15e-15)
    alone = bench.output_load(cells, cells["top"], "stage1", 2e-15, 0.0, str(path), str(path))
    assert alone == pytest.approx(unit + 15e-15)


def test_cmfb_capacitors_of_a_flat_stage_are_not_its_load(tmp_path):
    text = (CASES / "model_stage_sizes.spice").read_text()
    path, cells = sizes_case(tmp_path)
    assert bench.private_nets(path, "stage1") == ({"cmc"}, ("xota_", "xcmfb_"))
    # the flattened CMFB's feed-forward unit to cmc and a wire to an inner net stay out
    flat = text.replace("xccmn outn vss", "xcffp cmc outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n"
                        "cw1 outp xcmfb_s1 5f\nxccmn outn vss")
    flat_path = tmp_path / "flat.spice"
    flat_path.write_text(flat)
    flat_cells = bench.parse_netlist(flat, str(flat_path))
    args = (flat_cells, flat_cells["top"], "stage1", 2e-15, 0.0, str(flat_path), str(flat_path), "stage2")
    unit = 2e-15 * 10 * 10
    assert bench.output_load(*args, bench.private_nets(path, "stage1")) == pytest.approx(5 * unit + 15e-15)
    assert bench.output_load(*args) == pytest.approx(5 * unit + 15e-15 + (unit + 5e-15) / 2)


def test_switch_noise_adds_to_the_floor():
    table = params()
    wide_stages(table)
    plain = model.evaluate(table)
    # 2.4 kOhm of switches at 300 K, 6.3 nV/rtHz, beside 20.2 nV/rtHz from the OTA
    table["noise"]["switch_v2_hz"] = 4 * 1.380649e-23 * 300 * 2400
    noisy = model.evaluate(table)
    assert noisy["switch_nv_rthz"] == pytest.approx(6.31, abs=0.01)
    assert noisy["white_nv_rthz"] == pytest.approx(math.hypot(20.2, 6.31), abs=0.01)
    # the flicker at 20 kHz is the OTA's excess there, 0.6e-16 V^2/Hz through the noise gain
    assert noisy["flicker_20k_nv_rthz"] == pytest.approx(plain["flicker_20k_nv_rthz"])
    assert plain["flicker_20k_nv_rthz"] == pytest.approx(1e9 * math.sqrt(0.6e-16) * 1.01)
    assert noisy["noise_nv_rthz"] == pytest.approx(math.hypot(noisy["white_nv_rthz"], noisy["flicker_20k_nv_rthz"]))


def test_chopper_density_below_the_floor_refused():
    table = params()
    table["noise"]["ota_chop_v2_hz"] = 3e-16
    with pytest.raises(model.ModelError, match="below the OTA's white floor"):
        model.evaluate(table)

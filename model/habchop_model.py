#!/usr/bin/env python3
"""habchop channel model: gain, trim, offsets, ripple and noise from a bench's parameter file."""

import cmath
import json
import math
import sys
from pathlib import Path

import numpy as np

# what the parameter file must hold, section by section
REQUIRED = {
    "corner": ("vdd_v",),
    "chopper": ("frequency_hz", "clock_hz", "input_v"),
    "stage1": ("sides", "ota_gain", "ota_gbw_hz", "ota_load_f", "load_f", "gate_f", "plates_in_loop",
               "switch_volts", "switch_amps", "ota_out_v", "ota_in_v"),
    "stage2": ("sides", "ota_gain", "ota_gbw_hz", "ota_load_f", "load_f", "gate_f", "plates_in_loop",
               "switch_volts", "switch_amps", "ota_out_v", "ota_in_v"),
    "hold": ("bank_f", "bottom_f", "top_f", "xn_f", "load_f", "vcm_v", "ref_v"),
    "buffer": ("gain", "gbw_hz", "trim_transresistance_ohm", "load_gm_s", "tail_gm_s"),
    "trim": ("bits", "unit_a", "units", "unit_gm_s"),
    "comparator": ("preamp_gain", "preamp_noise_v"),
    "noise": ("ota_white_v2_hz", "ota_corner_hz", "ota_chop_v2_hz", "switch_v2_hz"),
    "demod": ("window_s", "open_s", "tau_s"),
    "mismatch": ("buffer_pair_v", "buffer_load_v", "buffer_tail_v", "preamp_v", "latch_v", "dac_unit_v"),
}
SIDE_KEYS = ("cin_f", "cin_units", "cross_in_f", "cf_f", "cf_units", "cross_f_f", "partner_f",
             "plate_f", "plate_units", "ground_f")

# points of the window at which the gain is weighted
WINDOW_POINTS = 64

# frequency grid of the held-output noise, fine enough for the 10 kHz ripple of the
# two-period bank memory and wide enough for the stages' tails
NOISE_STEP_HZ = 25.0
NOISE_TOP_HZ = 40e6

# a held value within 0.1 % of an input step
SETTLED = 1e-3


class ModelError(Exception):
    pass


# parameter file

def number(section, key, value, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{section}.{key} is not a number: {value!r}")
    if positive and value < 0:
        raise ModelError(f"{section}.{key} is negative: {value!r}")
    return float(value)


def load(path):
    """Reads and checks a parameter file; refuses a missing, garbled or incomplete one."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no parameter file {path}")
    try:
        params = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(params, dict):
        raise ModelError(f"{path} does not hold a table of sections")
    check(params)
    return params


def check(params):
    for section, keys in REQUIRED.items():
        table = params.get(section)
        if not isinstance(table, dict):
            raise ModelError(f"the parameter file has no section {section}")
        for key in keys:
            if key not in table:
                raise ModelError(f"the parameter file has no {section}.{key}")
            if key == "sides":
                check_sides(section, table[key])
            elif key in ("switch_volts", "switch_amps"):
                check_table(section, table, "switch_volts", "switch_amps")
            elif key in ("ota_out_v", "ota_in_v"):
                check_table(section, table, "ota_out_v", "ota_in_v")
            elif key == "plates_in_loop":
                if not isinstance(table[key], bool):
                    raise ModelError(f"{section}.{key} is not true or false")
            else:
                number(section, key, table[key])
    for section in ("stage1", "stage2"):
        if params[section]["ota_gain"] <= 1:
            raise ModelError(f"{section}.ota_gain must be above 1")
        if params[section]["ota_load_f"] <= 0 or params[section]["load_f"] <= 0:
            raise ModelError(f"{section}: the OTA's load and the stage's own must be positive")
    if params["hold"]["bank_f"] <= 0 or params["trim"]["units"] < 2:
        raise ModelError("the hold bank and the DAC must not be empty")


def check_table(section, table, across, along):
    """A table of two lists, the first rising through zero."""
    xs, ys = table.get(across), table.get(along)
    if not isinstance(xs, list) or not isinstance(ys, list) or len(xs) != len(ys) or len(xs) < 4:
        raise ModelError(f"{section}.{across} and {along} must be lists of one length, at least 4")
    for key, values in ((across, xs), (along, ys)):
        for value in values:
            number(section, key, value, positive=False)
    if any(second <= first for first, second in zip(xs, xs[1:])):
        raise ModelError(f"{section}.{across} must rise")
    if xs[0] >= 0 or xs[-1] <= 0:
        raise ModelError(f"{section}.{across} must span both signs")


def check_sides(section, sides):
    if not isinstance(sides, list) or len(sides) != 2:
        raise ModelError(f"{section}.sides must list the two summing nodes")
    for index, side in enumerate(sides):
        if not isinstance(side, dict):
            raise ModelError(f"{section}.sides[{index}] is not a table")
        for key in SIDE_KEYS:
            if key not in side:
                raise ModelError(f"the parameter file has no {section}.sides[{index}].{key}")
            number(f"{section}.sides[{index}]", key, side[key])
        if side["cin_units"] < 1 or side["cf_units"] < 1:
            raise ModelError(f"{section}.sides[{index}] has no MIM unit at its input or in its feedback")


# gain

def interpolate(xs, ys, x):
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise ModelError(f"{x:.4g} V lies outside a table of the parameter file ({xs[0]:g} to {xs[-1]:g} V)")


def switch_conductance(table, swing):
    """Large-signal conductance of the feedback switches at the output's swing either way."""
    volts, amps = table["switch_volts"], table["switch_amps"]
    return (abs(interpolate(volts, amps, swing)) + abs(interpolate(volts, amps, -swing))) / (2 * swing)


def large_signal_gain(table, output):
    """The OTA's gain over a differential output step from zero, either way.

    The closed-loop error at a held output is the input the OTA needs to hold
    it there, so we take the chord to that point rather than the slope at zero,
    which would miss a cascode that runs out of headroom on the swing.
    """
    outs, ins = table["ota_out_v"], table["ota_in_v"]
    rest = interpolate(outs, ins, 0.0)
    error = (abs(interpolate(outs, ins, output) - rest) + abs(interpolate(outs, ins, -output) - rest)) / 2
    if output <= 0 or error <= 0:
        return table["ota_gain"]
    return min(output / error, table["ota_gain"])


def half_circuit(side, ota_gain, gate_f, plates_in_loop, leak_s):
    """Closed-loop gain, ideal ratio and feedback factor of one summing node.

    The far plates of the input and feedback capacitors swing with the signal;
    a capacitor to the opposite input or output works against it, and one to
    the partner summing node loads the node twice, because the partner moves
    the other way. leak_s is the conductance across the feedback capacitor
    times how far the sample lies past the middle of the chopped half period,
    which is what the high-pass tilt costs.
    """
    cin = side["cin_f"] - side["cross_in_f"]
    cf = side["cf_f"] - side["cross_f_f"] + (side["plate_f"] if plates_in_loop else 0.0)
    total = (side["cin_f"] + side["cross_in_f"] + side["cf_f"] + side["cross_f_f"]
             + 2 * side["partner_f"] + side["plate_f"] + side["ground_f"] + gate_f)
    if cin <= 0 or cf <= 0:
        raise ModelError(f"{side.get('node', 'a summing node')}: the cross capacitors outweigh the input or feedback")
    beta = cf / total
    ratio = cin / cf
    tilt = 1 - leak_s / cf
    return ratio * tilt / (1 + 1 / (ota_gain * beta)), ratio, beta


def stage(params, name, settle_s, input_v):
    """Gain of a stage: the mean of its two half circuits, sampled settle_s after each chopper edge.

    Each side of the output swings by half the differential output, and that
    swing sets how much the pseudo-resistors leak.
    """
    table = params[name]
    tilt_s = settle_s - 1 / (4 * params["chopper"]["frequency_hz"])

    def half_circuits(ota_gain, leak_s):
        return [half_circuit(side, ota_gain, table["gate_f"], table["plates_in_loop"], leak_s)
                for side in table["sides"]]

    output = input_v * sum(half[1] for half in half_circuits(table["ota_gain"], 0.0)) / 2
    swing = output / 2
    ota_gain = large_signal_gain(table, output)
    halves = half_circuits(ota_gain, switch_conductance(table, swing) * tilt_s)
    gain = sum(half[0] for half in halves) / 2
    beta = sum(half[2] for half in halves) / 2
    # the OTA's gain-bandwidth scales from the load it was measured with to the stage's own
    bandwidth = beta * table["ota_gbw_hz"] * table["ota_load_f"] / table["load_f"]
    settled = 1 - math.exp(-2 * math.pi * bandwidth * settle_s)
    ratios = [half[1] for half in halves]
    return {
        "gain": gain * settled,
        "ratio": sum(ratios) / 2,
        "side_mismatch": abs(ratios[0] - ratios[1]) / max(ratios),
        "beta": beta,
        "bandwidth_hz": bandwidth,
        "swing_v": swing,
        "ota_gain": ota_gain,
    }


def hold_gain(params):
    """Demodulator bank in hold around the buffer.

    The bottom plates sampled the negative output, half a signal below the
    common mode, and are dragged to the buffer's virtual ground at xn, which
    adds their charge to the held signal.
    """
    hold = params["hold"]
    bank = hold["bank_f"]
    sharing = 1 + hold["bottom_f"] / (2 * bank)
    beta = bank / (bank + hold["bottom_f"] + hold["xn_f"])
    return sharing / (1 + 1 / (params["buffer"]["gain"] * beta))


def window_weights(params, points=WINDOW_POINTS):
    """Times after the chopper edge across the sample window, and the weight of each in the held value.

    A hold capacitor charges through the window's RC, so what it keeps of the
    output at time t decays as exp(-(end - t) / RC) to the window's close.
    """
    demod = params["demod"]
    window, opening, tau = demod["window_s"], demod["open_s"], demod["tau_s"]
    if not (window > 0 and tau > 0):
        raise ModelError("the demodulator's window and RC must be positive")
    half = 1 / (2 * params["chopper"]["frequency_hz"])
    if opening + window > half:
        raise ModelError(f"the window closes {1e6 * (opening + window - half):.3g} us after the next chopper edge")
    times = [opening + (index + 0.5) * window / points for index in range(points)]
    # relative to the last point, so that a short RC cannot underflow every weight
    weights = [math.exp(-(times[-1] - time) / tau) for time in times]
    total = sum(weights)
    return times, [weight / total for weight in weights]


def gain(params):
    """Gain through both stages and the hold, weighted over the sample window."""
    signal = params["chopper"]["input_v"]
    times, weights = window_weights(params)
    first_gain = second_gain = total = 0.0
    for time, weight in zip(times, weights):
        first = stage(params, "stage1", time, signal)
        second = stage(params, "stage2", time, signal * first["gain"])
        first_gain += weight * first["gain"]
        second_gain += weight * second["gain"]
        total += weight * first["gain"] * second["gain"]
    first = dict(first, gain=first_gain)
    second = dict(second, gain=second_gain)
    held = hold_gain(params)
    return {"stage1": first, "stage2": second, "hold": held, "total": total * held}


# trim and offset

def trim(params, total_gain):
    """Code step and range ends referred to the input.

    A code step moves two units from one side of the buffer's input pair to
    the other, so the step at out is twice the unit current through the
    degeneration's transresistance. The half cell is one unit.
    """
    table = params["trim"]
    unit_out = table["unit_a"] * params["buffer"]["trim_transresistance_ohm"]
    step = 2 * unit_out / total_gain
    code_units = table["units"] - 1
    return {"unit_out_v": unit_out, "step_v": step, "span_v": code_units / 2 * step}


def offsets(params, total_gain):
    """Static and random offsets, all referred to the input."""
    hold = params["hold"]
    mismatch = params["mismatch"]
    buffer = params["buffer"]
    transresistance = buffer["trim_transresistance_ohm"]
    root2 = math.sqrt(2)

    # the bottom plates' charge, the same in both banks
    injection_out = hold["bottom_f"] * (hold["ref_v"] - hold["vcm_v"]) / hold["bank_f"]

    # buffer: pair threshold directly, mirror and split tails as currents through the degeneration
    buffer_out = math.sqrt((root2 * mismatch["buffer_pair_v"]) ** 2
                           + (transresistance * root2 * buffer["load_gm_s"] * mismatch["buffer_load_v"]) ** 2
                           + (transresistance * root2 * buffer["tail_gm_s"] * mismatch["buffer_tail_v"]) ** 2)

    # comparator: preamplifier pair, and the latch pair behind its gain
    comparator_out = math.sqrt((root2 * mismatch["preamp_v"]) ** 2
                               + (root2 * mismatch["latch_v"] / params["comparator"]["preamp_gain"]) ** 2)

    unit_sigma = params["trim"]["unit_gm_s"] / params["trim"]["unit_a"] * mismatch["dac_unit_v"]
    return {
        "injection_v": injection_out / total_gain,
        "buffer_sigma_v": buffer_out / total_gain,
        "comparator_sigma_v": comparator_out / total_gain,
        "dac_unit_sigma": unit_sigma,
    }


# noise and ripple

def noise(params, stage1, stage2):
    """Input-referred noise of the first stage and what the held output carries.

    The OTA's noise reaches the input multiplied by the stage's noise gain,
    total over input capacitance, and the chopper's switches add their own
    thermal noise there. We take the OTA's density at the chopper frequency
    as simulated, because its flicker falls more slowly than 1/f, so the
    corner fitted at 100 Hz would read about 4 % low at 20 kHz. The corner
    still shapes the flicker below the chopper frequency. Each hold capacitor averages its phase through
    the window's RC, starting from what it held two periods before, so a sample
    is beta times the old value plus the new phase weighted by the window kernel
    K(f), after both stages' band limits H(f). A held value is half the
    difference of the A and B samples half a period apart (the chopper's own
    cancellation, sin^2(pi f T / 2)), and the bank memory adds 1 / |1 - beta
    e^(-j 4 pi f T)|^2. The white density that the held output carries at low
    frequency is sqrt(T var_new) / (1 - beta), where var_new is the fresh
    white noise of one sample; we give it over the first stage's white floor.

    The first stage's flicker near the chopper frequency is demodulated to DC
    by the window's fundamental. A window that weights the output by k(t),
    normalised to one, passes it with 2 |K(f_chop)|^2, where K is the Fourier
    transform of k, and adds that to the white part of what out delivers.
    """
    gain_ratio = 1 / (stage1["beta"] * stage1["ratio"])
    table = params["noise"]
    ota_white = table["ota_white_v2_hz"] * gain_ratio ** 2
    white = ota_white + table["switch_v2_hz"]
    corner = table["ota_corner_hz"]
    chop = params["chopper"]["frequency_hz"]
    if table["ota_chop_v2_hz"] < table["ota_white_v2_hz"]:
        raise ModelError("noise.ota_chop_v2_hz is below the OTA's white floor")
    flicker_at_chop = (table["ota_chop_v2_hz"] - table["ota_white_v2_hz"]) * gain_ratio ** 2
    period = 1 / chop
    window = params["demod"]["window_s"]
    tau = params["demod"]["tau_s"]
    if not (window > 0 and tau > 0):
        raise ModelError("the demodulator's window and RC must be positive")
    beta = math.exp(-window / tau)

    freqs = np.arange(NOISE_STEP_HZ / 2, NOISE_TOP_HZ, NOISE_STEP_HZ)
    stages = 1 / (1 + (freqs / stage1["bandwidth_hz"]) ** 2) / (1 + (freqs / stage2["bandwidth_hz"]) ** 2)
    kernel = (np.abs(1 - beta * np.exp(2j * np.pi * freqs * window)) ** 2
              / (1 + (2 * np.pi * freqs * tau) ** 2))
    memory = 1 / np.abs(1 - beta * np.exp(-4j * np.pi * freqs * period)) ** 2
    difference = np.sin(np.pi * freqs * period / 2) ** 2
    fresh = float(np.sum(white * stages * kernel)) * NOISE_STEP_HZ
    shape = stages * kernel * memory * difference
    held_white = float(np.sum(white * shape)) * NOISE_STEP_HZ
    held_flicker = float(np.sum(ota_white * corner / freqs * shape)) * NOISE_STEP_HZ
    held_density = math.sqrt(period * fresh) / (1 - beta)
    weight = flicker_weight(window, tau, chop)
    delivered = math.sqrt(held_density ** 2 + weight * flicker_at_chop)
    return {
        "white_v2_hz": white,
        "corner_hz": corner,
        "density_at_chop": math.sqrt(white + flicker_at_chop),
        "switch_v2_hz": table["switch_v2_hz"],
        "beta": beta,
        "held_density": held_density,
        "held_ratio": held_density / math.sqrt(white),
        "held_v": math.sqrt(held_white + held_flicker),
        "held_flicker_v": math.sqrt(held_flicker),
        "flicker_at_chop": math.sqrt(flicker_at_chop),
        "flicker_weight": weight,
        "flicker_weight_plain": flicker_weight(window, math.inf, chop),
        "delivered": delivered,
        "step_periods": 2 * math.ceil(math.log(SETTLED) / math.log(beta)) if beta > 0 else 2,
    }


def flicker_weight(window, tau, frequency):
    """2 |K(f)|^2 of the window's RC kernel exp(-(Tw - t) / tau) / (tau (1 - beta)) over 0..Tw.

    An infinite tau is the plain window, 2 sinc^2(f Tw), 1.23 for 6 of the 16
    clk periods.
    """
    if not (window > 0 and tau > 0 and frequency > 0):
        raise ModelError("the window, its RC and the chopper frequency must be positive")
    omega = 2 * math.pi * frequency
    if math.isinf(tau):
        return 2 * (math.sin(omega * window / 2) / (omega * window / 2)) ** 2
    beta = math.exp(-window / tau)
    transform = (cmath.exp(-1j * omega * window) - beta) / ((1 - beta) * (1 - 1j * omega * tau))
    return 2 * abs(transform) ** 2


def ripple(params, total_gain):
    """Step at out when a bank's top plates meet out, before the buffer recovers.

    The top plates left the positive output of stage 2 at the common mode plus
    half the signal, and out sits at ref plus the whole signal.
    """
    hold = params["hold"]
    signal_out = total_gain * params["chopper"]["input_v"]
    jump = hold["ref_v"] - hold["vcm_v"] + signal_out / 2
    return abs(jump) * hold["top_f"] / (hold["load_f"] + hold["top_f"])


def ripple_lines(params, total_gain, harmonics):
    """Peak amplitudes of the ripple's lines at the chopper frequency and its harmonics.

    The step recurs once a period and decays with the buffer's closed-loop time
    constant, so line k of the exponential train is 2 A tau / T / |1 + j 2 pi k tau / T|.
    """
    step = ripple(params, total_gain)
    period = 1 / params["chopper"]["frequency_hz"]
    tau = 1 / (2 * math.pi * params["buffer"]["gbw_hz"])
    return [2 * step * tau / period / abs(complex(1, 2 * math.pi * k * tau / period))
            for k in range(1, harmonics + 1)]


def stage2_at_40db(params, first, signal):
    """Stage 2 with its switched plates in the feedback, as g20 low sets it, at the window's close."""
    table = dict(params)
    table["stage2"] = dict(params["stage2"], plates_in_loop=True)
    demod = params["demod"]
    return stage(table, "stage2", demod["open_s"] + demod["window_s"], signal * first["gain"])


def evaluate(params):
    found = gain(params)
    total = found["total"]
    steps = trim(params, total)
    offset = offsets(params, total)
    density = noise(params, found["stage1"], found["stage2"])
    density_40 = noise(params, found["stage1"],
                       stage2_at_40db(params, found["stage1"], params["chopper"]["input_v"]))
    comparator_noise = params["comparator"]["preamp_noise_v"] / total
    decision = math.sqrt(density["held_v"] ** 2 + comparator_noise ** 2)
    return {
        "model_gain_db": 20 * math.log10(total),
        "stage1_gain_db": 20 * math.log10(found["stage1"]["gain"]),
        "stage2_gain_db": 20 * math.log10(found["stage2"]["gain"]),
        "hold_gain_db": 20 * math.log10(found["hold"]),
        "stage1_ratio": found["stage1"]["ratio"],
        "stage1_side_mismatch_pct": 100 * found["stage1"]["side_mismatch"],
        "stage1_loop_gain_db": 20 * math.log10(found["stage1"]["ota_gain"] * found["stage1"]["beta"]),
        "stage2_loop_gain_db": 20 * math.log10(found["stage2"]["ota_gain"] * found["stage2"]["beta"]),
        "stage2_ratio": found["stage2"]["ratio"],
        "stage1_bandwidth_khz": found["stage1"]["bandwidth_hz"] / 1e3,
        "trim_step_uv": 1e6 * steps["step_v"],
        "trim_span_uv": 1e6 * steps["span_v"],
        "injection_offset_uv": 1e6 * offset["injection_v"],
        "offset_sigma_uv": 1e6 * offset["buffer_sigma_v"],
        "comparator_offset_sigma_uv": 1e6 * offset["comparator_sigma_v"],
        "dac_unit_sigma_pct": 100 * offset["dac_unit_sigma"],
        "decision_noise_uv": 1e6 * decision,
        "noise_nv_rthz": 1e9 * density["density_at_chop"],
        "white_nv_rthz": 1e9 * math.sqrt(density["white_v2_hz"]),
        "switch_nv_rthz": 1e9 * math.sqrt(density["switch_v2_hz"]),
        "held_noise_ratio": density["held_ratio"],
        "held_noise_ratio_g40": density_40["held_ratio"],
        "flicker_20k_nv_rthz": 1e9 * density["flicker_at_chop"],
        "flicker_weight": density["flicker_weight"],
        "flicker_weight_plain": density["flicker_weight_plain"],
        "delivered_nv": 1e9 * density["delivered"],
        "stage2_bandwidth_khz": found["stage2"]["bandwidth_hz"] / 1e3,
        "held_density_nv_rthz": 1e9 * density["held_density"],
        "held_flicker_uv": 1e6 * density["held_flicker_v"],
        "hold_beta": density["beta"],
        "step_periods": density["step_periods"],
        "corner_hz": density["corner_hz"],
        "ripple_mv": 1e3 * ripple(params, total),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: habchop_model.py PARAMETERS.json", file=sys.stderr)
        return 2
    try:
        figures = evaluate(load(argv[1]))
    except ModelError as error:
        print(f"habchop_model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

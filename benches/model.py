"""Model of the sensor fitted at the corner, against seven transistor conversions."""

import math
import os
from pathlib import Path

import numpy as np

import conversion
from conversion import ConversionError, emit, read_figures, run_all, run_failed, script, simulate
from model import dac as dac_model
from model import decay, diode, host, mismatch, netlist
from model import sensor as sensor_model
from sweep import TEMPS_C

ROOT = Path(__file__).resolve().parent.parent
IV_TEMPS_C = (-40, -15, 10, 35, 60, 85, 110, 125)
CAP_LEVELS_V = (0.3, 0.4, 0.5, 0.6)
SHARE_LEVELS_V = (0.45, 0.65, 0.85)
SHARE_CASES = [("base", 0, 0)] + [(f"bit{bit}", 1 << bit, 0) for bit in range(10)] + [("step", 0, 1)]
TIMEOUT_S = 600
TWO_PI_MHZ = 2 * math.pi * 1e6


def run_deck(name, source, lines=(), control=()):
    """One ngspice run of a bench deck in its own folder; returns its folder and printout."""
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    body = list(lines)
    if control:
        body += [".control", "set num_threads=1", *control, ".endc"]
    text, _ = simulate(folder, lambda deck: deck.write_text(conversion.deck_text(source, "", body)),
                       run_failed, TIMEOUT_S)
    return folder, text


def figure(figures, name):
    if name not in figures or not math.isfinite(figures[name]):
        raise ConversionError(f"the model's runs printed no {name}")
    return figures[name]


# DIODE

def fit_diode():
    control = ["set wr_singlescale", "set wr_vecnames"]
    for temp_c in IV_TEMPS_C:
        control += [f"option temp={temp_c}", "dc vemitter 0.2 1.0 5m", "let current = -i(vemitter)",
                    f"wrdata iv_{temp_c} current"]
    folder, _ = run_deck("iv", "model_iv.sp", control=control)
    try:
        sweeps = {temp_c: diode.read_sweep(folder / f"iv_{temp_c}") for temp_c in IV_TEMPS_C}
        return diode.fit(sweeps)
    except diode.SweepError as error:
        raise ConversionError(str(error)) from None


# CAPACITANCES

def wire_lines():
    wires = netlist.wire_capacitance(ROOT / "cells" / "ammdiodethermal.spice", ("cap_a", "cap_b", "dac_top"))
    return [f".param wire_{net}={farads:.6g}" for net, farads in wires.items()]


def decay_capacitance():
    """C(V) of cap_a and cap_b while their cores decay."""
    control = []
    for index, level in enumerate(CAP_LEVELS_V):
        control += [f"alterparam level = {level}", "reset", "ac lin 1 1meg 1meg"]
        for core in ("a", "b"):
            control += [f"let c_{core} = (imag(1/v(cap_{core})) + 1/{TWO_PI_MHZ:.9g})/{TWO_PI_MHZ:.9g}",
                        f'echo "c_{core}_{index} = $&c_{core}"']
    _, text = run_deck("capacitance", "model_caps.sp", wire_lines(), control)
    figures = read_figures(text)
    curves = []
    for core in ("a", "b"):
        farads = [figure(figures, f"c_{core}_{index}") for index in range(len(CAP_LEVELS_V))]
        curves.append((decay.capacitance_curve(CAP_LEVELS_V, farads), farads))
    return curves


def share_ratios():
    """The DAC's ratios from charge sharing at each level: base, each bit alone and the step."""
    control = ["option reltol=1e-6"]
    for index, level in enumerate(SHARE_LEVELS_V):
        for label, code, step in SHARE_CASES:
            control += [f"alterparam level = {level}", f"alterparam code = {code}", f"alterparam step = {step}",
                        "reset", "tran 1n 0.9u 0 5n", "let v_held = -1", "let v_shared = -1",
                        "meas tran v_held find v(cap_a) at=0.49u", "meas tran v_shared find v(cap_a) at=0.88u",
                        f'echo "held_{label}_{index} = $&v_held"', f'echo "shared_{label}_{index} = $&v_shared"']
    _, text = run_deck("share", "model_share.sp", wire_lines(), control)
    figures = read_figures(text)
    levels, base, weights, step = [], [], [], []
    for index in range(len(SHARE_LEVELS_V)):
        ratio, shared = {}, {}
        for label, _, _ in SHARE_CASES:
            held = figure(figures, f"held_{label}_{index}")
            shared[label] = figure(figures, f"shared_{label}_{index}")
            if held <= 0 or shared[label] <= 0:
                raise ConversionError(f"the sharing run at level {index} read no voltage for {label}")
            ratio[label] = held / shared[label] - 1
        levels.append(shared["base"])
        base.append(ratio["base"])
        weights.append(tuple(ratio[f"bit{bit}"] - ratio["base"] for bit in range(10)))
        step.append(ratio["step"] - ratio["base"])
    return dac_model.Dac(tuple(levels), tuple(base), tuple(weights), tuple(step))


CAP_CORNERS = {"typ": "typical", "low": "low", "high": "high"}  # signoff's cap parameter


def mim_groups(cap_a_farads):
    """Relative sigma and share of each MIM group, from the netlist's unit counts."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    corner = CAP_CORNERS.get(os.environ.get("SIGNOFF_CAP", "").lower())
    if corner is None:
        raise ConversionError(f"unknown cap corner {os.environ.get('SIGNOFF_CAP')!r}")
    pair = netlist.mim_groups(text, "sense_pair")
    cdac = netlist.mim_groups(text, "cdac")
    groups = {}
    for core in ("a", "b"):
        units, size = netlist.units_on(pair, f"cap_{core}", "vss")
        groups[f"core_{core}"] = (netlist.mim_sigma(size, units, corner),
                                  netlist.mim_capacitance(size, units, corner) / cap_a_farads)
    for name, bottom in [("offset", "vss"), ("step", "bot_step")] + [(f"bit{b}", f"bot{b}") for b in range(1, 10)]:
        units, size = netlist.units_on(cdac, "top", bottom)
        groups[name] = (netlist.mim_sigma(size, units, corner),
                        netlist.mim_capacitance(size, units, corner) / cap_a_farads)
    units, size = netlist.units_on(cdac, "top", "mid0")
    groups["bit0"] = (netlist.mim_sigma(size, units, corner) / math.sqrt(2),
                      netlist.mim_capacitance(size, units, corner) / 2 / cap_a_farads)
    return groups


def stop_steps(sensor):
    """Step of each held voltage when the bases lift, at the model's own V_A and V_B of each point."""
    # reset restores the deck's temperature, so the temperature is set after it
    control = []
    for index, temp_c in enumerate(TEMPS_C):
        v_a, v_b = sensor_model.decayed_voltages(sensor, temp_c)
        control += [f"alterparam level_a = {v_a:.6f}", f"alterparam level_b = {v_b:.6f}", "reset",
                    f"option temp={temp_c}", "tran 1n 0.6u 0 2n", "let v_a = -1", "let v_b = -1",
                    "meas tran v_a find v(cap_a) at=0.58u", "meas tran v_b find v(cap_b) at=0.58u",
                    f"let step_a = v_a - {v_a:.6f}", f"let step_b = v_b - {v_b:.6f}",
                    f'echo "held_a_{index} = $&v_a"', f'echo "held_b_{index} = $&v_b"',
                    f'echo "step_a_{index} = $&step_a"', f'echo "step_b_{index} = $&step_b"']
    _, text = run_deck("stop", "model_stop.sp", wire_lines(), ["option reltol=1e-6"] + control)
    figures = read_figures(text)
    steps = {"a": [], "b": []}
    for index in range(len(TEMPS_C)):
        for core in ("a", "b"):
            if figure(figures, f"held_{core}_{index}") <= 0:
                raise ConversionError(f"the stop run read no voltage on cap_{core} at {TEMPS_C[index]} C")
            steps[core].append(figure(figures, f"step_{core}_{index}"))
    return sensor.with_changes(stop_c=tuple(float(t) for t in TEMPS_C), stop_a=tuple(steps["a"]),
                               stop_b=tuple(steps["b"]))


# NOISE

def noise_figures():
    _, text = run_deck("noise", "noise.sp")
    figures = read_figures(text)
    for name in ("total_uv", "ktc_uv", "comparator_uv", "t_noise_c"):
        figure(figures, name)
    if figures["t_noise_c"] >= 1e3:
        raise ConversionError("the .noise run voided its own estimate")
    return figures


# FIGURES

def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner_c = float(os.environ["SIGNOFF_TEMP"])

    fitted, fit_error = fit_diode()
    (cap_a, cap_a_farads), (cap_b, _) = decay_capacitance()
    dac = share_ratios()
    sensor = stop_steps(sensor_model.Sensor(fitted, fitted, cap_a, cap_b, dac, vdd))
    noise = noise_figures()
    results = run_all([(f"t{temp}", temp) for temp in TEMPS_C])
    if any(result is None for result in results):
        raise ConversionError("a transistor conversion gave no result")

    emit("n", fitted.ideality)
    emit("is_a", fitted.saturation)
    emit("ne", fitted.recombination_ideality)
    emit("ise_a", fitted.recombination)
    emit("eg_ev", fitted.gap)
    emit("xti", fitted.xti)
    emit("iv_fit_error_pct", 100 * fit_error)
    cap_mid = float(np.interp(0.6, CAP_LEVELS_V, cap_a_farads))
    emit("cap_a_pf", cap_mid * 1e12)

    # agreement at the seven points
    model_points = sensor_model.sweep(sensor, TEMPS_C)
    model_full = [r["full"] for r in model_points]
    transistor_full = [r["full"] for r in results]
    model_reading = sensor_model.trimmed_readings(TEMPS_C, model_full)
    transistor_reading = sensor_model.trimmed_readings(TEMPS_C, transistor_full)
    for temp, m, t, mr, tr in zip(TEMPS_C, model_points, results, model_full, transistor_full):
        label = f"m{-temp}" if temp < 0 else f"{temp}"
        emit(f"code_{label}", mr)
        emit(f"code_difference_{label}", mr - tr)
        emit(f"ratio_difference_{label}_lsb", (m["ratio"] - t["ratio"]) / host.LSB_PER_CA)
    emit("agreement_c", sensor_model.worst(model_reading - transistor_reading))

    # 1 C sweep
    sweep = sensor_model.sweep(sensor, sensor_model.SWEEP_C)
    readings = sensor_model.trimmed_readings(sensor_model.SWEEP_C, [r["full"] for r in sweep])
    emit("inaccuracy_c", sensor_model.worst(readings - sensor_model.SWEEP_C))
    ratios = [r["ratio"] for r in sweep]
    alpha, curvature = sensor_model.best_alpha(sensor_model.SWEEP_C, ratios)
    emit("alpha", alpha)
    emit("curvature_c", curvature)
    emit("curvature_host_alpha_c",
         sensor_model.worst(sensor_model.trimmed_errors_from_ratio(sensor_model.SWEEP_C, ratios, host.ALPHA)))
    line = sensor_model.host_line(sensor)
    emit("step_lsb", line["step_lsb"])
    emit("offset_lsb", line["offset_lsb"])
    emit("lsb_per_ca", line["lsb_per_ca"])

    # window
    cold, hot = sensor_model.window_margins(sensor)
    emit("window_cold_codes", cold)
    emit("window_hot_codes", hot)
    emit("window_margin_codes", min(cold, hot))

    # noise and mismatch
    slope = sensor_model.sensitivity(sensor, corner_c)
    emit("sens_mv_per_k", slope * 1e3)
    emit("noise_c", noise["total_uv"] * 1e-6 / slope)
    emit("noise_ktc_c", noise["ktc_uv"] * 1e-6 / slope)
    emit("noise_comparator_c", noise["comparator_uv"] * 1e-6 / slope)
    sigma, parts = mismatch.sigma_c(sensor, mim_groups(cap_mid))
    emit("mismatch_sigma_c", sigma)
    emit("mismatch_pnp_c", math.hypot(parts["pnp_a"], parts["pnp_b"]))
    offset_sigma = sensor_model.offset_sigma_c(sensor, sensor_model.OFFSET_3SIGMA_V / 3)
    emit("offset_sigma_c", offset_sigma)
    return 0


if __name__ == "__main__":
    script("model", main)
